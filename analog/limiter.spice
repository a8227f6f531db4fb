* limiter: one complementary pair through a linear preamplifier, two current-steering stages and two self-biased inverter chains
.subckt limiter inp inn outp outn vtail vdd vss

* input bias
XRb1 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=16  $ 16k over 20k puts vb near 0.55 vdd
XRb2 vb vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF holds vb still against the gate ripple
XRs1 vdd vs vss sky130_fd_pr__res_high_po w=0.35 l=12  $ 12k over 20k, about 0.64 vdd, keeps the steering tails out of triode
XRs2 vs vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XCs vs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCgp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, about 3x the pair's gate with Miller
XCgn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm, high-pass corner near 80 MHz
XRgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=20

* preamplifier
* Linear over the filter's whole range, so its delay does not move with amplitude. Its offset meets
* the slowest edge in the chain, which is why the pair is wide.
XMa on gp st vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61  $ gm near 11 mS at 1 mA
XMb op gn st vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
XMt0 st vtail vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=7.975 pd=52.9 ps=58.19  $ 10x the 100 uA reference
XRLp vdd on vss sky130_fd_pr__res_high_po w=1.41 l=4.5  $ 1 kOhm, gain near 5 with the pole near 5 GHz
XRLn vdd op vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* current-steering stage 1
XCs1p on s1gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF against 12 fF of gate
XCs1n op s1gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs1p s1gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs1n s1gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM1a s1n s1gp s1t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ switches fully on about 0.15 V
XM1b s1p s1gn s1t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt1 s1t vtail vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=4.35 pd=26.45 ps=31.74  $ 0.5 mA
XRL1p vdd s1n vss sky130_fd_pr__res_high_po w=1.41 l=3.6  $ 800 Ohm, 0.4 V swing and under 20 ps with its load
XRL1n vdd s1p vss sky130_fd_pr__res_high_po w=1.41 l=3.6

* current-steering stage 2
XCs2p s1n s2gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs2n s1p s2gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs2p s2gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs2n s2gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM2a s2n s2gp s2t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM2b s2p s2gn s2t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt2 s2t vtail vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=4.35 pd=26.45 ps=31.74
XRL2p vdd s2n vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XRL2n vdd s2p vss sky130_fd_pr__res_high_po w=1.41 l=3.6

* current-steering stage 3
XCs3p s2n s3gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs3n s2p s3gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs3p s3gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs3n s3gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM3a s3n s3gp s3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM3b s3p s3gn s3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt3 s3t vtail vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=3.625 as=4.35 pd=26.45 ps=31.74
XRL3p vdd s3n vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XRL3n vdd s3p vss sky130_fd_pr__res_high_po w=1.41 l=3.6

* current-steering stage 4, twice the current for the inverter's gate
XCs4p s3n s4gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs4n s3p s4gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs4p s4gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs4n s4gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM4a s4n s4gp s4t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM4b s4p s4gn s4t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMt4 s4t vtail vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=7.975 pd=52.9 ps=58.19  $ 1 mA
XRL4p vdd s4n vss sky130_fd_pr__res_high_po w=2.85 l=3.3  $ 400 Ohm, 0.4 V swing and under 20 ps into the inverter
XRL4n vdd s4p vss sky130_fd_pr__res_high_po w=2.85 l=3.3

* inverter 1, self-biased
XCc1p s4p a1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, 3x the gate
XCc1n s4n a1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRf1p a1p b1p vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm self-bias, high-pass corner far below 2.5 GHz
XRf1n a1n b1n vss sky130_fd_pr__res_high_po w=0.35 l=100
XMn1p b1p a1p vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.653 as=1.305 pd=5.08 ps=10.16  $ small, since its gate is the last stage's load
XMp1p b1p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=3 ad=1.566 as=2.088 pd=11.67 ps=15.56  $ 2.4x the nfet, trip point near mid-supply
XMn1n b1n a1n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.653 as=1.305 pd=5.08 ps=10.16
XMp1n b1n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=3 ad=1.566 as=2.088 pd=11.67 ps=15.56

* inverter 2, driven rail to rail
XMn2p b2p b1p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMp2p b2p b1p vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34
XMn2n b2n b1n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMp2n b2n b1n vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34

* taper
XMn4p b4p b2p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ fanout near 1.8 into the drivers
XMp4p b4p b2p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMn4n b4n b2n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMp4n b4n b2n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* cross-coupled pair
* The taper outputs are held complementary, so an edge that comes early on one side and late on the other
* meets in the middle. This cancels the duty error both chains share.
XMnxp b4n b4p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 15% of the taper, too weak to hold an edge
XMpxp b4n b4p vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMnxn b4p b4n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpxn b4p b4n vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* drivers
XMn5p outp b4p vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34  $ lane, divider and monitor loads with edges near 40 ps
XMp5p outp b4p vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=11 ad=6.802 as=6.802 pd=50.389 ps=50.389
XMn5n outn b4n vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34
XMp5n outn b4n vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=11 ad=6.802 as=6.802 pd=50.389 ps=50.389
.ends limiter
