* vco_varprop: proportional-path MOS varactors, AC-coupled, two sections on staggered gate biases
.subckt vco_varprop tp tn vprop vdd vss

* The sections' C-V steps sit about 0.3 V either side of vref, so that vref falls in the flat
* middle of their sum and Kvp moves little when thresholds and swing move with the corner.
* Each gate recovers through about 5.8 kOhm against 0.6 pF, a pole near 45 MHz.

* upper section, lvt, gates at vph
* The gates carry about 0.5 V of the tank's swing, and vprop may reach the pump's low compliance
* near 0.25 V, so their bias sits near 0.83 vdd and not at vdd. lvt keeps the step where vdd put it.
xcap tp gap sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.42 pF, 2.3 times the varactor's inversion capacitance
xcan tn gan sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xrap gap vph vss sky130_fd_pr__res_high_po w=0.69 l=7.2 $ 3.75 kOhm, plus twice the divider's 1 kOhm
xran gan vph vss sky130_fd_pr__res_high_po w=0.69 l=7.2
xvap vprop gap vprop vss sky130_fd_pr__nfet_01v8_lvt w=44.5 l=0.5 nf=10 ad=6.455 as=7.746 pd=47.42 ps=56.9 $ 22 um2 for half of 40 MHz/V with the upper gates below vdd
xvan vprop gan vprop vss sky130_fd_pr__nfet_01v8_lvt w=44.5 l=0.5 nf=10 ad=6.455 as=7.746 pd=47.42 ps=56.9

* lower section, gates at vpl
xcbp tp gbp sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.42 pF
xcbn tn gbn sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xrbp gbp vpl vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.8 kOhm, plus twice the divider's 2 kOhm
xrbn gbn vpl vss sky130_fd_pr__res_high_po w=0.69 l=2.7
xvbp vprop gbp vprop vss sky130_fd_pr__nfet_01v8 w=44.5 l=0.5 nf=10 ad=6.455 as=7.746 pd=47.42 ps=56.9
xvbn vprop gbn vprop vss sky130_fd_pr__nfet_01v8 w=44.5 l=0.5 nf=10 ad=6.455 as=7.746 pd=47.42 ps=56.9

* vph and vpl divider, about 0.83 and 0.55 vdd, 220 uA
xrpt vdd vph vss sky130_fd_pr__res_high_po w=1.41 l=4.9 $ 1.2 kOhm
xrpm vph vpl vss sky130_fd_pr__res_high_po w=1.41 l=9.1 $ 2.3 kOhm
xrpb vpl vss vss sky130_fd_pr__res_high_po w=1.41 l=18.8 $ 4.6 kOhm
.ends vco_varprop
