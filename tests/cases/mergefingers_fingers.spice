* quadgen, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4 as=0.1 ps=1 w=2 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.15
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=4 l=0.15
X4 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=4 l=0.3
X5 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=4 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a b vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a b 1e-16
.ends cell
