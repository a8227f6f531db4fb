* vco_core: current-reuse cross-coupled pairs on one tail
.subckt vco_core tp tn ib_vco fast_start vdd vss

* cross-coupled pairs
* Inversion coefficients are at the bias of 2.25 mA a side in oscillation, from the tt specific currents of
* benches/gmid.sh (nfet_01v8_lvt 1.36 uA and pfet_01v8 110 nA a square at L = 0.15). The row vco_inversion
* holds each device within a factor of two of its stated IC at the DC operating point, where the tail sits
* in triode (Vds about 0.18 V, 3.7 mA at tt) until the swing lifts it.
xmn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ IC 2.5, gm/ID about 11; wide for a low Vgs that leaves the tail its headroom
xmn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ matched to xmn1
xmp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ IC 13, gm/ID about 7; wider would add tank capacitance for little drop in Vsg
xmp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ matched to xmp1

* reference filter, 80 kHz
* The filter sits ahead of a second mirror rather than on the tail's gate. On the tail's gate it would
* take the tail's Cgd kick when the swing builds up (about 7 mV) and hold it for microseconds.
xmd ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ input diode, 100 uA
xrf ib_vco filt vss sky130_fd_pr__res_high_po w=0.35 l=196 $ 200 kOhm
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF; with xrf a corner at 80 kHz, under the 250 kHz or so that the jitter budget allows
xmi pgate filt vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matched to xmd

* fast start across xrf
* Two switches in series bypass the resistor while fast_start is high, about 2 kOhm against its 200 kOhm,
* so the filter follows the bias in tens of ns. Once open, the middle node is tied to the diode side, so
* the switch on filt holds zero volts and leaks nothing, and a half-width dummy on filt takes back the
* channel charge that switch leaves there.
xfsi fsb fast_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter for the dummy and the tie
xfsn fsb fast_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xfa ib_vco fast_start fmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm at the diode's 0.62 V
xfb fmid fast_start filt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xfa; the only switch on filt
xft fmid fsb ib_vco vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties the middle node to the diode side while open
xfd filt fsb filt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, half of xfb, source and drain on filt

* turn-around mirror, 100 uA
xpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ Vsg near 1.2 V at 100 uA, so xmi's Vds matches xmd's and xpm's matches xpd's
xpm gate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matched to xpd

* tail mirror, 1:45
xmg gate gate vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ tail's diode, recovers from the start-up kick in about 10 ns
xmt tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1080 l=0.5 nf=216 ad=156.6 as=158.05 pd=1142.6 ps=1153.2 $ 4.5 mA at IC 2.1 (0.98 uA a square at L = 0.5 and Vds 0.9 V, 0.93 at 0.3 V); wide for headroom at twice the current in the fast-hot corner

* wire to the buffer, estimate
cwp tp vss 50f
cwn tn vss 50f
.ends vco_core
