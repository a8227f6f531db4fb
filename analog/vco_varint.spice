* vco_varint: integral-path MOS varactors, AC-coupled, two sections on staggered gate biases
.subckt vco_varint tp tn vint vdd vss

* The two sections' C-V steps sit near 0.5 and 0.9 V of vint, so that their sum tunes the lower
* three quarters of the pump window nearly linearly. The upper gates cannot sit higher: their
* bias plus their share of the tank's swing must stay under 1.95 V above the window's low end,
* and the top of the window tunes about a fifth as steeply as the middle.
* Each gate recovers through about 1.4 kOhm against 2.7 pF, a pole near 42 MHz at tt and 30 MHz
* at ss, where the resistors and capacitors run high, more than ten times the loop's crossover.

* upper section, lvt, gates at vhigh
xcap tp gap sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, 2.3 times the varactor's inversion capacitance
xcan tn gan sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
xrap gap vhigh vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 0.8 kOhm, plus twice the follower's output resistance
xran gan vhigh vss sky130_fd_pr__res_high_po w=1.41 l=2.26
xvap vint gap vint vss sky130_fd_pr__nfet_01v8_lvt w=228.3 l=0.5 nf=34 ad=33.1 as=35.05 pd=238.1 ps=252.1 $ lvt puts the step near 0.9 V of vint with the gates at 1.45 V
xvan vint gan vint vss sky130_fd_pr__nfet_01v8_lvt w=228.3 l=0.5 nf=34 ad=33.1 as=35.05 pd=238.1 ps=252.1

* lower section, gates at vlow
xcbp tp gbp sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF
xcbn tn gbn sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
xrbp gbp vlow vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 0.8 kOhm, plus twice the follower's output resistance
xrbn gbn vlow vss sky130_fd_pr__res_high_po w=1.41 l=2.26
xvbp vint gbp vint vss sky130_fd_pr__nfet_01v8 w=228.3 l=0.5 nf=34 ad=33.1 as=35.05 pd=238.1 ps=252.1 $ step near 0.5 V of vint with the gates at 1 V
xvbn vint gbn vint vss sky130_fd_pr__nfet_01v8 w=228.3 l=0.5 nf=34 ad=33.1 as=35.05 pd=238.1 ps=252.1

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

* vhigh follower, about 250 uA
* The upper gates carry about 0.5 V of the tank's swing at ff, so their bias sits near 0.8 vdd,
* where its peak stays under 1.95 V above the pump window's low end. The follower is built as the
* vlow one, because a divider as stiff would draw about three times its current.
xrh1 vdd vrh vss sky130_fd_pr__res_high_po w=0.35 l=3.93 $ 5.3 kOhm, 50 uA
xrh2 vrh vss vss sky130_fd_pr__res_high_po w=0.35 l=30.07 $ 30 kOhm; the tap sits at 0.85 vdd because the replica's Vsg runs about 80 mV above the follower's
xmrh vfh vfh vrh vrh sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xmfh at 3.3 uA
xrhd vfh vss vss sky130_fd_pr__res_high_po w=0.35 l=205 $ 200 kOhm, as xrfd for a gate near 0.65 V
xrhu vdd vhigh vss sky130_fd_pr__res_high_po w=1.41 l=6.35 $ 1.6 kOhm pull-up across the 0.4 V that is left above vhigh
xmfh vss vfh vhigh vhigh sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ as xmf
xch vhigh vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
.ends vco_varint
