* limiter: AC-coupled self-biased inverter chain and phase driver
.subckt limiter in out vdd vss

* stage 1
XCc1 in a1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF, 4x the gate so the filter loses little signal
XRf1 a1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm self-bias, high-pass corner far below 2.5 GHz
XMn1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small, to load the filter node lightly
XMp1 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 2.4x the nfet, trip point near mid-supply

* stage 2
XCc2 b1 a2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XRf2 a2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fanout of one for the most gain at 2.5 GHz
XMp2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* stage 3
XCc3 b2 a3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XRf3 a3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3 b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* taper
XMn4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ fanout of 3.3 from stage 3
XMp4 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* driver
XMn5 out b4 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34  $ drives 220 fF of lane load with edges near 40 ps
XMp5 out b4 vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=11 ad=6.802 as=6.802 pd=50.389 ps=50.389
.ends limiter
