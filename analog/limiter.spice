* limiter: a complementary pair through one linear preamplifier and two self-biased inverter chains, latched before the drivers
.subckt limiter inp inn outp outn vdd vss

* input bias
XRb1 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=16  $ 16k over 20k puts vb near 0.55 vdd
XRb2 vb vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF holds vb still against the gate ripple
XCgp inp gp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32  $ 40 fF, about 3x the pair's gate
XCgn inn gn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XRgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm, high-pass corner near 200 MHz
XRgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=20

* preamplifier
* The pair stays linear over the filter's whole range, so its delay does not move with amplitude
* and the I and Q chains behind it start from swings several times larger.
XMa on gp st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ about 8 mS at 0.5 mA
XMb op gn st vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRt st vss vss sky130_fd_pr__res_high_po w=2.85 l=2.4  $ 300 Ohm tail, 1 mA at ss
XRLp vdd on vss sky130_fd_pr__res_high_po w=1.41 l=5.6  $ 1.4 kOhm, gain near 5 a side with the pole above 4 GHz
XRLn vdd op vss sky130_fd_pr__res_high_po w=1.41 l=5.6

* stage 1
XCc1p on a1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, 4x the gate
XCc1n op a1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRf1p a1p b1p vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm self-bias, high-pass corner far below 2.5 GHz
XRf1n a1n b1n vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn1p b1p a1p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24  $ 6x the first cut, since drive mismatch sets the I/Q skew
XMp1p b1p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12  $ 2.4x the nfet, trip point near mid-supply
XMn1n b1n a1n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp1n b1n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12

* stage 2
XCc2p b1p a2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc2n b1n a2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRf2p a2p b2p vss sky130_fd_pr__res_high_po w=0.35 l=100
XRf2n a2n b2n vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn2p b2p a2p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24  $ fanout of one for the most gain at 2.5 GHz
XMp2p b2p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12
XMn2n b2n a2n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp2n b2n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12

* stage 3
XCc3p b2p a3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc3n b2n a3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRf3p a3p b3p vss sky130_fd_pr__res_high_po w=0.35 l=100
XRf3n a3n b3n vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn3p b3p a3p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp3p b3p a3p vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12
XMn3n b3n a3n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp3n b3n a3n vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12

* taper
XMn4p b4p b3p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ fanout near 1.8 into the drivers
XMp4p b4p b3p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMn4n b4n b3n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMp4n b4n b3n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* cross-coupled pair
* The taper outputs are held complementary, so an edge that comes early on one side and late on the other
* meets in the middle. This cancels the duty error both chains share.
XMnxp b4n b4p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 15% of the taper, too weak to hold an edge
XMpxp b4n b4p vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMnxn b4p b4n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpxn b4p b4n vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* drivers
XMn5p outp b4p vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34  $ drives 220 fF of lane load with edges near 40 ps
XMp5p outp b4p vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=11 ad=6.802 as=6.802 pd=50.389 ps=50.389
XMn5n outn b4n vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34
XMp5n outn b4n vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=11 ad=6.802 as=6.802 pd=50.389 ps=50.389
.ends limiter
