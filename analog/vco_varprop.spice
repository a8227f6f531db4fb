* vco_varprop: proportional-path MOS varactors, AC-coupled
.subckt vco_varprop tp tn vprop vdd vss

* coupling caps
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ 0.69 pF, 2.3 times the varactor's inversion capacitance
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* gate bias resistors, to vdd
* Gates at vdd put the varactors just above their C-V step at vref. That held Kvp within 11%
* over tt, ss, ff and both crossings, against 20% with the gates at 0.85 vdd as in vco_varint.
xrgp gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kOhm, far above the tank's 160 Ohm a side
xrgn gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=40

* varactors, source and drain on vprop
xvp vprop gp vprop vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ 35 um2 for 40 MHz/V at vref
xvn vprop gn vprop vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
.ends vco_varprop
