* vco_capbank: 4-bit binary MIM bank with differential nfet switches
.subckt vco_capbank tp tn band0 band1 band2 band3 vdd vss

* fixed tank capacitance
xcfp tp vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6 $ 1.1 pF, puts band 8 at 2.5 GHz at tt with vint near vmid
xcfn tn vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6

* band drive inverters
* A bit that is off lifts its switch nodes to vdd, which reverse-biases the switch junctions and
* cuts their capacitance.
xip0 off0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xin0 off0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 off1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 off1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 off2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 off2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 off3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 off3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0
xc0p tp x0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF a side, about 1.1% of f
xc0n tn y0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs0 x0 band0 y0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt for a lower Ron at the same junction area; 5 um fingers, width scales with the bit so every bit has the same Q
xr0p x0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm, far above the unit's 600 Ohm reactance
xr0n y0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 1
xc1p tp x1 sky130_fd_pr__cap_mim_m3_1 w=7 l=14 $ 2 units
xc1n tn y1 sky130_fd_pr__cap_mim_m3_1 w=7 l=14
xs1 x1 band1 y1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr1p x1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr1n y1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 2
xc2p tp x2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 4 units
xc2n tn y2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xs2 x2 band2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xr2p x2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2n y2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 3
xc3p tp x3 sky130_fd_pr__cap_mim_m3_1 w=14 l=28 $ 8 units
xc3n tn y3 sky130_fd_pr__cap_mim_m3_1 w=14 l=28
xs3 x3 band3 y3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xr3p x3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3n y3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends vco_capbank
