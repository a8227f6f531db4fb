* vco_core: current-reuse cross-coupled pairs on one tail
.subckt vco_core tp tn ib_vco vdd vss

* cross-coupled pairs
xmn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
xmp2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* tail mirror 1:45
xmd ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmt tail ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.5 nf=144 ad=104.4 as=105.8 pd=761.8 ps=772.3

* route to the buffer, estimate
cwp tp vss 50f
cwn tn vss 50f
.ends vco_core
