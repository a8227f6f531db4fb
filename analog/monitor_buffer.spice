* monitor_buffer: inverting three-stage buffer from a phase to the commutators
.subckt monitor_buffer in out vdd vss
XMn1 a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ threshold mismatch here leads the reading's spread, so wider; about 12 fF on the phase, on both edges alike
XMp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2 b a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fanout of 3 a stage
XMp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
XMn3 out b vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16  $ 20 fF of commutator gates and channels with sharp edges at ss
XMp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=4 ad=3.263 as=4.894 pd=24.45 ps=36.68
Cw out vss 5f  $ wire, estimate
.ends monitor_buffer
