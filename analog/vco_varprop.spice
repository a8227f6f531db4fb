* vco_varprop: proportional-path MOS varactors, AC-coupled
.subckt vco_varprop tp tn vprop vdd vss

* gate bias divider
xrt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=15
xrb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* coupling caps
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* gate bias resistors
xrgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactors, source and drain on vprop
xvp vprop gp vprop vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xvn vprop gn vprop vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends vco_varprop
