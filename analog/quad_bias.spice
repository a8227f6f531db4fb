* quad_bias: tail gate for the limiters' current-steering stages from the bias block's ib_quad
.subckt quad_bias ib_quad vtail vdd vss
XMref ib_quad ib_quad vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ a fifth of each steering tail, 12.5 uA/um
XRf ib_quad vtail vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm and 1 pF keep the tails' switching kicks off the diode
XCf vtail vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends quad_bias
