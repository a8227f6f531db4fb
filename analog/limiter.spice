* limiter: one complementary pair through a linear preamplifier, four current-steering stages and two inverter chains
.subckt limiter inp inn outp outn vtail vdd vss

* input bias
XRb1 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=13  $ 13k over 20k puts vb near 0.6 vdd, headroom for the preamplifier tail
XRb2 vb vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF holds vb still against the gate ripple
XRs1 vdd vs vss sky130_fd_pr__res_high_po w=0.35 l=9  $ 9k over 20k, about 0.69 vdd, keeps the steering tails saturated at ss and 125 C
XRs2 vs vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XCs vs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCgp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, about twice the pair's gate with Miller
XCgn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm, high-pass corner near 80 MHz
XRgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=20

* preamplifier
* It stays nearly linear over the filter's whole range, so its delay barely moves with amplitude,
* and the coupling capacitors behind it remove its offset.
XMa on gp st vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ gm near 7 mS at 0.5 mA
XMb op gn st vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMt0 st vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61  $ 5x the reference, 12.5 uA/um keeps it saturated at ss and 125 C
XRLp vdd on vss sky130_fd_pr__res_high_po w=1.41 l=7  $ 1.9 kOhm, nearly linear at the largest input
XRLn vdd op vss sky130_fd_pr__res_high_po w=1.41 l=7

* current-steering stage 1
XCs1p on s1gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF against 12 fF of gate
XCs1n op s1gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs1p s1gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs1n s1gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM1a s1n s1gp s1t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ switches fully on about 0.15 V
XM1b s1p s1gn s1t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt1 s1t vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61  $ 0.5 mA
XRL1p vdd s1n vss sky130_fd_pr__res_high_po w=1.41 l=4.5  $ 1.3 kOhm, 0.65 V swing
XRL1n vdd s1p vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* current-steering stage 2
XCs2p s1n s2gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs2n s1p s2gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs2p s2gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs2n s2gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM2a s2n s2gp s2t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM2b s2p s2gn s2t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt2 s2t vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61
XRL2p vdd s2n vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRL2n vdd s2p vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* current-steering stage 3
XCs3p s2n s3gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs3n s2p s3gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs3p s3gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs3n s3gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM3a s3n s3gp s3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM3b s3p s3gn s3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt3 s3t vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61
XRL3p vdd s3n vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRL3n vdd s3p vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* current-steering stage 4, a wider pair and a larger load for the inverter's gate
XCs4p s3n s4gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs4n s3p s4gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRs4p s4gp vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs4n s4gn vs vss sky130_fd_pr__res_high_po w=0.35 l=20
XM4a s4n s4gp s4t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM4b s4p s4gn s4t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMt4 s4t vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61  $ 0.5 mA
XRL4p vdd s4n vss sky130_fd_pr__res_high_po w=2.85 l=9.8  $ 1.4 kOhm, 0.7 V swing toggles inverter 1 at ss and -40 C with its drawn load
XRL4n vdd s4p vss sky130_fd_pr__res_high_po w=2.85 l=9.8

* inverter 1, self-biased
* The self-bias must recover from an offset step (start-up, a band change) within a few cycles, or the chain
* misses cycles while its input sits off the trip point. 20 kOhm on 200 fF recovers in about 4 ns.
XCc1p s4p a1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, 3x the gate
XCc1n s4n a1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRf1p a1p b1p vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm self-bias
XRf1n a1n b1n vss sky130_fd_pr__res_high_po w=0.35 l=20
XMn1p b1p a1p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24  $ toggles the chain at ss and -40 C
XMp1p b1p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12  $ 2.4x the nfet, trip point near mid-supply
XMn1n b1n a1n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp1n b1n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12

* inverter 2, self-biased
XCc2p b1p a2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc2n b1n a2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRf2p a2p b2p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRf2n a2n b2n vss sky130_fd_pr__res_high_po w=0.35 l=20
XMn2p b2p a2p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp2p b2p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12
XMn2n b2n a2n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.958 pd=10.16 ps=15.24
XMp2n b2n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 nf=6 ad=3.132 as=4.176 pd=23.34 ps=31.12

* taper
XMn4p b4p b2p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32  $ fanout near 1.8 into the drivers
XMp4p b4p b2p vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
XMn4n b4n b2n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMp4n b4n b2n vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54

* cross-coupled pair
* The taper outputs are held complementary, so an edge that comes early on one side and late on the other
* meets in the middle. This cancels the duty error both chains share.
XMnxp b4n b4p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 37% of the taper, pulls the chains to complementary duty at ss and -40 C
XMpxp b4n b4p vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMnxn b4p b4n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpxn b4p b4n vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56

* drivers
XMn5p outp b4p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.2 ps=22.7  $ about 230 fF of lane, divider and monitor load
XMp5p outp b4p vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=8 ad=5.075 as=6.344 pd=37.3 ps=46.6  $ 2.5x the nfet; 36 um left the extracted ss duty 1.25% high with the monitor on the phases
XMn5n outn b4n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.2 ps=22.7
XMp5n outn b4n vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=8 ad=5.075 as=6.344 pd=37.3 ps=46.6
.ends limiter
