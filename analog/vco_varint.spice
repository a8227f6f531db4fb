* vco_varint: integral-path MOS varactors, AC-coupled
.subckt vco_varint tp tn vint vdd vss

* gate bias divider
xrt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=15
xrb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* coupling caps
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* gate bias resistors
xrgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactors, source and drain on vint
xvp vint gp vint vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.9 ps=391.5
xvn vint gn vint vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=72 ad=52.2 as=53.65 pd=380.9 ps=391.5
.ends vco_varint
