* vco_varprop: proportional-path MOS varactors, AC-coupled
.subckt vco_varprop tp tn vprop vdd vss

* coupling caps
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

* gate bias resistors
xrgp gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgn gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactors, source and drain on vprop
xvp vprop gp vprop vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=9.57 as=11.16 pd=69.48 ps=81.06
xvn vprop gn vprop vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=9.57 as=11.16 pd=69.48 ps=81.06
.ends vco_varprop
