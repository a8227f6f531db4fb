* vco_varint: integral-path MOS varactors, AC-coupled, two sections on staggered gate biases
.subckt vco_varint tp tn vint vdd vss

* The two sections' C-V steps sit about 0.7 V apart in vint, so that their sum tunes nearly
* linearly across the pump window and Kvi at the lock point stays close to its window average.
* Each gate recovers through about 1.4 kOhm against 3.4 pF, a pole near 33 MHz at tt and 24 MHz
* at ss, where the resistors and capacitors run high, more than ten times the loop's crossover.

* upper section, lvt, gates at vdd
xcap tp gap sky130_fd_pr__cap_mim_m3_1 w=37.1 l=37.1 $ 2.75 pF, 2.3 times the varactor's inversion capacitance
xcan tn gan sky130_fd_pr__cap_mim_m3_1 w=37.1 l=37.1
xrap gap vdd vss sky130_fd_pr__res_high_po w=1.41 l=4.65 $ 1.35 kOhm
xran gan vdd vss sky130_fd_pr__res_high_po w=1.41 l=4.65
xvap vint gap vint vss sky130_fd_pr__nfet_01v8_lvt w=282 l=0.5 nf=42 ad=40.87 as=42.81 pd=294 ps=308 $ lvt puts the step near 1.2 V of vint
xvan vint gan vint vss sky130_fd_pr__nfet_01v8_lvt w=282 l=0.5 nf=42 ad=40.87 as=42.81 pd=294 ps=308

* lower section, gates at vlow
xcbp tp gbp sky130_fd_pr__cap_mim_m3_1 w=37.1 l=37.1 $ 2.75 pF
xcbn tn gbn sky130_fd_pr__cap_mim_m3_1 w=37.1 l=37.1
xrbp gbp vlow vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 0.8 kOhm, plus twice the follower's output resistance
xrbn gbn vlow vss sky130_fd_pr__res_high_po w=1.41 l=2.26
xvbp vint gbp vint vss sky130_fd_pr__nfet_01v8 w=282 l=0.5 nf=42 ad=40.87 as=42.81 pd=294 ps=308 $ step near 0.5 V of vint with the gates at 1 V
xvbn vint gbn vint vss sky130_fd_pr__nfet_01v8 w=282 l=0.5 nf=42 ad=40.87 as=42.81 pd=294 ps=308

* vlow follower, about 250 uA
* A pfet follower in its own n-well holds vlow within about 0.3 kOhm. A diode-connected replica
* shifts the divider tap down by about the follower's Vsg, so vlow stays within 0.1 V of 0.56 vdd
* from -40 to 125 C, where the follower alone moved by 0.5 V.
xrf1 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 15.5 kOhm, 50 uA
xrf2 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ 20.5 kOhm
xmr vfg vfg vr vr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xmf at 3.3 uA
xrfd vfg vss vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kOhm, so the replica runs near the follower's current density
xrfu vdd vlow vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ 3.3 kOhm pull-up
xmf vss vfg vlow vlow sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ moderate inversion, gm about 3 mS
xcf vlow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against the gates' RF common mode
.ends vco_varint
