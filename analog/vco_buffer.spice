* vco_buffer: linear tank buffer, 1:4 capacitive tap into two degenerated stages with a low-pass ladder between them
.subckt vco_buffer inp inn outp outn ib_buf vdd vss

* tank tap
XCtp inp gp sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ 286 fF series arm; the tank sees about 215 fF a side
XCtn inn gn sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3  $ 836 fF shunt arm, which with the first pair's gate sets 1:4
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3

* gate bias
XRgp gp ib_buf vss sky130_fd_pr__res_high_po w=0.35 l=4  $ about 5 kOhm, 100x the tap impedance at 2.5 GHz
XRgn gn ib_buf vss sky130_fd_pr__res_high_po w=0.35 l=4
XCbias ib_buf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 820 fF keeps supply noise off the gates
XRbias ib_buf nref vss sky130_fd_pr__res_high_po w=0.69 l=6  $ 3.3 kOhm lifts the gates 0.33 V above the mirror for tail headroom
XMref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the 100 uA reference, long for mirror accuracy

* first stage
* Its drains carry no filter load, so the ladder behind them gives two poles near f0 for little loss.
* Together they cut the tank's third harmonic about four times against the fundamental.
XMt1p s1p nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=6.29 ps=12.58  $ 6x the reference, 0.6 mA a side
XMt1n s1n nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=6.29 ps=12.58
XM1 d1n gp s1p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87  $ the tap's gate load, kept as drawn for the tank
XM2 d1p gn s1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87
XRs1 s1p s1n vss sky130_fd_pr__res_high_po w=5.73 l=4.01  $ 300 Ohm, linear at the ff tank swing
XRL1p vdd d1p vss sky130_fd_pr__res_high_po w=5.73 l=16.37  $ 1 kOhm, a 0.6 V drop that sets the second stage's gates
XRL1n vdd d1n vss sky130_fd_pr__res_high_po w=5.73 l=16.37

* ladder
XC1p d1p vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ 70 fF, first pole near 2 GHz with the drain load
XC1n d1n vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XRmp d1p g2p vss sky130_fd_pr__res_high_po w=1.41 l=3.14  $ 1 kOhm, no DC current
XRmn d1n g2n vss sky130_fd_pr__res_high_po w=1.41 l=3.14
XC2p g2p vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ 70 fF, second pole near f0 with the second stage's gate
XC2n g2n vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75

* second stage
* The tails sit near 0.25 V, below saturation, so their current follows the first stage's drop and the supply.
XMt2p s2p nref vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=14.58 ps=21.87
XMt2n s2n nref vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=14.58 ps=21.87
XM3 outp g2n s2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87
XM4 outn g2p s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87
XRs2 s2p s2n vss sky130_fd_pr__res_high_po w=11.5 l=1.5  $ 80 Ohm
XRLp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=13.90  $ 860 Ohm, so the filter takes most of the signal current
XRLn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=13.90
.ends vco_buffer
