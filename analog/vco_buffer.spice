* vco_buffer: linear tank buffer, 1:4 capacitive tap into a source-degenerated pair
.subckt vco_buffer inp inn outp outn ib_buf vdd vss

* tank tap
XCtp inp gp sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ 286 fF series arm; the tank sees about 215 fF a side
XCtn inn gn sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ 836 fF shunt arm, which with the pair's gate sets 1:4
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3

* gate bias
XRgp gp ib_buf vss sky130_fd_pr__res_high_po w=0.35 l=4  $ about 5 kOhm, 100x the tap impedance at 2.5 GHz
XRgn gn ib_buf vss sky130_fd_pr__res_high_po w=0.35 l=4
XCbias ib_buf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 820 fF keeps supply noise off the gates
XRbias ib_buf nref vss sky130_fd_pr__res_high_po w=0.69 l=6  $ 3.3 kOhm lifts the gates 0.33 V above the mirror for tail headroom
XMref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the 100 uA reference, long for mirror accuracy

* tails
XMtp sp nref vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=17.74 ps=23.66  $ 15x the reference, 1.5 mA a side
XMtn sn nref vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=17.74 ps=23.66

* degenerated pair
XM1 outn gp sp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87  $ moderate inversion at 1.5 mA for gain
XM2 outp gn sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87
XRs sp sn vss sky130_fd_pr__res_high_po w=5.73 l=1.2  $ 140 Ohm, third harmonic of the pair itself about 0.3% at 1.2 V tank swing

* loads
XRLp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.5  $ 440 Ohm, a 0.66 V drop that keeps the pair saturated at ss
XRLn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.5
XCLp outp vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6  $ 120 fF, a pole near 3 GHz against the tank's third harmonic
XCLn outn vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends vco_buffer
