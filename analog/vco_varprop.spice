* vco_varprop: proportional-path MOS varactors, AC-coupled, two sections on staggered gate biases
.subckt vco_varprop tp tn vprop vdd vss

* The sections' C-V steps sit about 0.3 V either side of vref, so that vref falls in the flat
* middle of their sum and Kvp moves little when thresholds and swing move with the corner.
* Each gate recovers through about 5.8 kOhm against 0.6 pF, a pole near 45 MHz.

* upper section, gates at vdd
xcap tp gap sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.4 pF, 2.3 times the varactor's inversion capacitance
xcan tn gan sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrap gap vdd vss sky130_fd_pr__res_high_po w=0.69 l=11.2 $ 5.8 kOhm
xran gan vdd vss sky130_fd_pr__res_high_po w=0.69 l=11.2
xvap vprop gap vprop vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=10 ad=6.09 as=7.31 pd=44.9 ps=53.88 $ 21 um2 for half of 40 MHz/V
xvan vprop gan vprop vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=10 ad=6.09 as=7.31 pd=44.9 ps=53.88

* lower section, gates at vpl
xcbp tp gbp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.4 pF
xcbn tn gbn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrbp gbp vpl vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.8 kOhm, plus twice the divider's 2 kOhm
xrbn gbn vpl vss sky130_fd_pr__res_high_po w=0.69 l=2.7
xvbp vprop gbp vprop vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=10 ad=6.09 as=7.31 pd=44.9 ps=53.88
xvbn vprop gbn vprop vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=10 ad=6.09 as=7.31 pd=44.9 ps=53.88

* vpl divider, 0.57 vdd, 220 uA
xrpt vdd vpl vss sky130_fd_pr__res_high_po w=1.41 l=14 $ 3.5 kOhm
xrpb vpl vss vss sky130_fd_pr__res_high_po w=1.41 l=18.8 $ 4.6 kOhm
.ends vco_varprop
