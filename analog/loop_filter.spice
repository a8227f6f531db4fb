* Loop filter: Rp and Cr on vprop, Ci on vint, hold preset to vmid
.subckt loop_filter vprop vint vref vmid hold vdd vss

* proportional path
XRp1 vprop rp1 vss sky130_fd_pr__res_high_po w=0.69 l=25.39 $ 12.5 kOhm segment, matched to the bias V/R resistor
XRp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.69 l=25.39 $ Rp segment
XRp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.69 l=25.39 $ Rp segment
XRp4 rp3 vref vss sky130_fd_pr__res_high_po w=0.69 l=25.39 $ Rp = 50 kOhm
XCr vprop vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 0.1 pF, with 0.18 pF of varactor and 0.02 pF of pump drain makes 0.3 pF

* integral path
XCi vint vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ 15 pF

* hold preset
Xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
Xhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static
Xtn vint hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt conducts at mid-supply where the pfet cannot, about 2 kOhm
Xtp vint holdb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ completes the gate near the top of the window
.ends loop_filter
