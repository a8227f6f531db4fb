* Integral charge pump, 20 uA
.subckt pump_int up upb dn dnb out ib_cp en fast_start vdd vss

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static
* The sources, the replica loop and vx stay on with en low and steer into park, so that enabling moves
* only the switches. Started from off, vbp slewed for about 35 ns and the nfet sink pulled vprop down 0.4 V.

* switch drivers
* One gate per switch gate, gated by en, so no switch moves while the pump is disabled. gup is
* nand(up, en) and gun is nor(upb, enb): the PFD matches up and upb, and the two gates are mirror
* images (pfets 2.5 times the nfets), so the n and p switches turn on and off together.
Xua1 gup up vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ nand(up, en); this pull-up and Xub3 are weaker than the mirror sizing
Xua2 gup en vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66
Xua3 gup up uxa vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xua4 uxa en vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=5.83 ps=5.83
Xub1 uxb upb vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66 $ nor(upb, enb)
Xub2 gun enb uxb vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
Xub3 gun upb vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ so the up switches open about 10 ps late, which cancels the charge pu and pd keep
Xub4 gun enb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xda1 gdp dn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ the same for dn
Xda2 gdp en vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66
Xda3 gdp dn dxa vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xda4 dxa en vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=5.83 ps=5.83
Xdb1 dxb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66
Xdb2 gdn enb dxb vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
Xdb3 gdn dnb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdb4 gdn enb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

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

* replica stack at Ii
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

* fast start: amp preset while fast_start is high
* From en the amplifier slews amp down by about 0.6 V on its 0.5 uA tail, about 5 us into 5 pF, and a
* larger tail rings the loop. We preset amp instead: a diode-connected copy of the replica stack gives
* the vbp the loop settles to, and a copy of Xdx and Xgx at that vbp gives amp's own settled voltage.
Xqps qs vq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of Xrps, same density and Vsd
Xqpc vq vcp qs vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of Xrpc; its drain is the diode, so Xqps sits where Xrps does
Xqnc qe vcn qn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of Xrnc
Xqns qn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of Xrns
Xqe vq fslow qe vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack off with fast_start low; on the cascode drain, so its drop moves no current
Xfp pre vq vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 8 x Xdx
Xfd pre pre vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 $ 8 x Xgx in its own 2 um fingers, drain near vbp as Xgx's is; eight times the gm takes the amplifier's push
Xfs amp fast_start pre vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch, its charge on 5 pF is under 0.2 mV
* The stack fades over about 100 ns after Xfs has opened. Cut at once, the preset branch kicked ib_cp
* through its Cgd and moved Ii by 12% for 10 ns.
XRf fast_start fslow vss sky130_fd_pr__res_high_po w=0.35 l=99.4 $ 100 kOhm
XCf fslow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 100 ns with XRf

* output stacks
Xps pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet unit, Ii = 20 uA
Xpc pu vcp pm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pfet cascode unit
Xnc pd vcn nm vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ nfet cascode unit
Xns nm ib_cp vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ nfet unit, Ii = 20 uA

* output switches
Xsun pu gun out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: the charge pu and pd gather between the edges grows with the switches, most at -40 C
Xsup pu gup out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the up current at the high end of the window
Xsdn out gdn pd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the down current at the low end
Xsdp out gdp pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the down current at the high end

* steering to the park node while off
* Off currents keep flowing into park, a mid-supply node, so pu and pd stay near out and little charge is
* shared onto out at turn-on.
Xkun pu gup park vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xsun
Xkup pu gun park vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xsup
Xkdn park gdp pd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xsdn
Xkdp park gdn pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xsdp

* mid-supply references
* The park divider stays on with en low. Switched off, it let park rise to vdd, and at 125 C the p switches
* then leaked about 0.3 uA from pu and pd into out at zero Vsg.
XRx1 vdd vx vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kOhm
XRx2 vx xb vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kOhm, stiff enough that rep cannot drag vx out of the pair's range
Xxs xb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 uA, drop under 1 mV
XCx vx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF filter
XRk1 vdd park vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm
XRk2 park vss vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm, 22 uA
XCk park vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds park through one-sided pulses
.ends pump_int
