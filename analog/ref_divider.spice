* ref_divider: TSPC divide by two of the buffered reference, the logic's clock
.subckt ref_divider clk out vdd vss

* There is no reset: the toggle stage starts in either state, which only sets the logic clock's phase.

* toggle stage at 156.25 MHz, stage 3 of the VCO divider
xp1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the VCO divider's 625 MHz stage, far faster than this clock needs
xp2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xp1
xn3 a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one nmos against the two-pmos stack
xp4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges b in the low phase
xn5 b a e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, same width as the precharge
xn6 e1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn5
xp7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls q up against the feedback and the output inverter
xn8 q clk e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges q through a two-high stack
xn9 e2 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn8

* output to the logic's clock pin
* The dynamic nodes hold for a half period of 3.2 ns, under a microsecond's leakage even at 125 C.
xpo1 qo q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the dynamic stage
xno1 qo q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2:1 for a mid-rail threshold
xpo2 out qo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock tree root and about 100 um of wire, 50 fF, in about 100 ps
xno2 out qo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
.ends ref_divider
