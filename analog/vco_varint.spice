* vco_varint: integral-path MOS varactors, AC-coupled
.subckt vco_varint tp tn vint vdd vss

* gate bias, about 0.85 vdd
* This puts the middle of the C-V step, smeared by the gate swing, near vmid.
xrt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kOhm
xrb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 90 kOhm, 17 uA through the divider

* coupling caps
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=45.4 l=45.4 $ 4.1 pF, 2.3 times the varactor's inversion capacitance
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=45.4 l=45.4

* gate bias resistors
xrgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kOhm, far above the tank's 160 Ohm a side
xrgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactors, source and drain on vint
xvp vint gp vint vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9 $ 210 um2 gives at least 150 MHz/V over the window at every corner
xvn vint gn vint vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=84 ad=60.9 as=62.35 pd=444.4 ps=454.9
.ends vco_varint
