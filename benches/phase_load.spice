* phase_load: four interpolator inputs and the clock wire on one phase
.subckt phase_load in vdd vss

* interpolator inputs, 15 fF of gate each (charge over a full swing, tt)
XMn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18
XMp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96
XMn2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18
XMp2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96
XMn3 o3 in vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18
XMp3 o3 in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96
XMn4 o4 in vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18
XMp4 o4 in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.22 as=2.44 pd=8.98 ps=17.96

* clock wire to the four lanes (estimate)
Cwire in vss 150f
.ends phase_load
