* Proportional charge pump, 100 uA
.subckt pump_prop up upb dn dnb out ib_cp en vdd vss

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static
Xoffn ib_cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the reference gate, sinks the 25 uA from bias
Xoffa amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the amplifier output low so vbp rises
Xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds every pfet source off

* reference input, low-voltage cascode mirror
Xnci ib_cp vcn nci vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as the stack cascodes
Xnsi nci ib_cp vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ unit sink, 1 uA per square for a low Vdsat

* cascode gate biases
Xbcn vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the vcp branch current, so vcn never waits for the replica loop
Xdcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode sets vcn about 0.2 V above the cascode Vgs
Xbcp vcp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the nfet unit, about 6 uA
Xdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode sets vcp about 0.2 V below the cascode gate

* pfet gate driven from the replica amplifier
Xgx vbp amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transconductor, about 6 uA at mid swing
Xdx vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the pfet unit

* replica stack at a quarter of Ip
Xrps rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet unit, 0.5 uA per square for a low Vdsat
Xrpc rep vcp rps vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet cascode unit
Xrnc rep vcn rns vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ nfet cascode unit
Xrns rns ib_cp vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ nfet unit
XRrep rep vx vss sky130_fd_pr__res_high_po w=0.35 l=99.4 $ 100 kOhm, lowers the replica node pole, no current at balance

* replica amplifier
* The replica is balanced at mid-supply (vx), not at out, because no input pair in this kit works from
* 0.35 V to vdd - 0.35 V at 1.71 V. The cascodes keep both currents flat across the window instead.
Xa1 ad vx at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair keeps the tail saturated at mid-supply
Xa2 amp rep at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xa1
Xl1 ad ad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide load keeps the pair drains above 0.4 V at ss
Xl2 amp ad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xl1
Xat at ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail about 0.5 uA, low gm for a slow loop
XCc amp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF dominant pole, loop crossover near 3 MHz

* output stacks
Xps pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 4 pfet units, Ip = 100 uA
Xpc pu vcp pm vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 4 pfet cascode units
Xnc pd vcn nm vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 4 nfet cascode units
Xns nm ib_cp vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 4 nfet units, Ip = 100 uA

* output switches
Xsun pu up out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the up current at the low end, 4 x the integral pump
Xsup pu upb out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ carries the up current at the high end of the window
Xsdn out dn pd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries the down current at the low end
Xsdp out dnb pd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ carries the down current at the high end

* steering to the park node while off
* Off currents keep flowing into park, a mid-supply node, so pu and pd stay near out and little charge is
* shared onto out at turn-on.
Xkun pu upb park vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches Xsun
Xkup pu up park vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches Xsup
Xkdn park dnb pd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches Xsdn
Xkdp park dn pd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches Xsdp

* mid-supply references
XRx1 vdd vx vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kOhm
XRx2 vx xb vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kOhm, stiff enough that rep cannot drag vx out of the pair's range
Xxs xb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 uA, drop under 1 mV
XCx vx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF filter
XRk1 vdd park vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm
XRk2 park kb vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm
Xks kb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 22 uA, drop under 2 mV
XCk park vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds park through one-sided pulses
.ends pump_prop
