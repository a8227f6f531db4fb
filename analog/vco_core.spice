* vco_core: current-reuse cross-coupled pairs on one tail
.subckt vco_core tp tn ib_vco vdd vss

* cross-coupled pairs
* Inversion coefficients are at the DC bias of 2.25 mA a side, from the tt specific currents of
* benches/gmid.sh (nfet_01v8_lvt 1.36 uA and pfet_01v8 110 nA a square at L = 0.15).
xmn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ IC 2.5, gm/ID about 11; wide for a low Vgs that leaves the tail its headroom
xmn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ matched to xmn1
xmp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ IC 13, gm/ID about 7; wider would add tank capacitance for little drop in Vsg
xmp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5 $ matched to xmp1

* tail mirror, 1:45 from ib_vco
xmd ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ input diode, 100 uA
xmt tail ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.5 nf=144 ad=104.4 as=105.8 pd=761.8 ps=772.3 $ 4.5 mA at IC 3.2 (0.98 uA a square at L = 0.5), Vdsat about 0.14 V

* wire to the buffer, estimate
cwp tp vss 50f
cwn tn vss 50f
.ends vco_core
