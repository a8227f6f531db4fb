* Loop filter: Rp on vprop, Ci on vint, hold preset to vmid
.subckt loop_filter vprop vint vref vmid hold fast_start vdd vss

* proportional path
* No ripple capacitor: the proportional varactors and the pump already put about 0.6 pF on vprop, which
* with 20 kOhm sets the ripple pole near 13 MHz, over five times the crossover.
XRp1 vprop rp1 vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ 10 kOhm segment, matched to the bias V/R resistor
XRp2 rp1 vref vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ Rp = 20 kOhm

* integral path
XCi vint vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ 15 pF

* hold preset
Xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
Xhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static
Xtn vint hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt conducts at mid-supply where the pfet cannot, about 2 kOhm
Xtp vint holdb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ completes the gate near the top of the window

* fast start: vint and vmid driven to mid-supply while fast_start is high
* With en low the bias leaves vmid at vdd, so Ci starts there and settles through vmid's 20 kOhm with
* about 0.35 us: vint is still 60 mV high 1 us after en, 0.5% on the VCO. A stiff copy of the bias's
* 1:1 string brings both within a few mV in about 0.2 us, and leaves nothing on vint once open.
XRs1 vdd fs1 vss sky130_fd_pr__res_high_po w=0.35 l=4.9 $ 5 kOhm, a short copy of the bias's 40 kOhm vmid resistor
XRs2 fs1 fs2 vss sky130_fd_pr__res_high_po w=0.35 l=4.9 $ matched to XRs1
Xfb fs2 fast_start vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 180 uA at under 5 mV, so fs1 sits within 2.5 mV of vmid
Xfv vint fast_start fs1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt conducts at mid-supply, about 500 Ohm onto Ci
.ends loop_filter
