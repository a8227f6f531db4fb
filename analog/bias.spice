* Bias: beta multiplier for the VCO and buffer, V/R references for the pumps and the limiter tails
.subckt bias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd vss

* enable
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static
Xoffp vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core pfet gates to vdd
Xoffn vgn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core nfet gates to vss
Xoffr vgr en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ V/R pfet gates to vdd
Xoffq vgq en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference gate to vdd

* beta multiplier, 25 uA a side
X1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, 5 uA per square
X2 vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ K = 4
XRs nr vss vss sky130_fd_pr__res_high_po w=0.69 l=6 $ sets 25 uA at tt
X3 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ pfet unit, 25 uA at 1.25 uA per square
X4 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to X3

* start-up
Xsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
Xsd st vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the pull-up once the core runs
Xsi vgp st vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects current into the core while st is high
Xsr st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds st low while disabled

* pfet cascode gate
Xcn vcasp vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 uA slice of X1
Xcp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ narrow diode leaves about 0.2 V across the mirror sources

* VCO and buffer references, 100 uA each
Xvs vs vgp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4 x X3
Xvc ib_vco vcasp vs vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode, same density
Xbs bs vgp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4 x X3
Xbc ib_buf vcasp bs vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode, same density

* quadrature limiter tails: vx across 14 units of the steering stages' load, 51 uA at 1.8 V and tt
* The stages' swing is then a fixed fraction of vdd at every corner and temperature. The loop is a
* copy of the pumps' reference, so the pumps' own loop and its start-up are left as they were.
Xus us vgq vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ same density as Xrs
Xuc uy vcasp us vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ cascode, same density
XRu1 uy u1 vss sky130_fd_pr__res_high_po w=1.41 l=4.5 $ the steering stages' load unit, 1.31 kOhm at tt
XRu2 u1 u2 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu3 u2 u3 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu4 u3 u4 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu5 u4 u5 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu6 u5 u6 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu7 u6 u7 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu8 u7 u8 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu9 u8 u9 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu10 u9 u10 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu11 u10 u11 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu12 u11 u12 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu13 u12 u13 vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XRu14 u13 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.5
Xu1 ud uy ut vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xq1
Xu2 vgq vx ut vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xu1
Xu3 ud ud vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xq3
Xu4 vgq ud vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xu3
Xut ut vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA tail
XCu vdd vgq sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF dominant pole, referred to vdd
Xqs qs vgq vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 2.13 x Xus, 100 uA at tt
Xqc ib_quad vcasp qs vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ cascode, same density

* mid-supply string, 25 units of the Rp segment
XRa1 s1 sb vss sky130_fd_pr__res_high_po w=0.69 l=25.39 $ 12.5 kOhm
XRa2 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa3 s3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa4 s4 s3 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa5 s5 s4 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa6 s6 s5 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa7 s7 s6 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa8 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa9 s9 s8 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa10 s10 s9 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa11 s11 s10 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa12 vr s11 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa13 vx vr vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa14 s14 vx vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa15 s15 s14 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa16 s16 s15 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa17 s17 s16 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa18 s18 s17 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa19 s19 s18 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa20 s20 s19 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa21 s21 s20 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa22 s22 s21 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa23 s23 s22 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa24 s24 s23 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
XRa25 vdd s24 vss sky130_fd_pr__res_high_po w=0.69 l=25.39
Xas sb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.8 uA, drop under 1 mV

* V/R pump references: vx across three 10 kOhm Rp segments, 31 uA at 1.8 V
Xrs rs vgr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 0.78 uA per square, Vsd near 0.2 V
Xrc ry vcasp rs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ cascode, same density
XRb1 ry rb1 vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ Rp segment
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ Rp segment
XRb3 rb2 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ Rp segment
Xq1 qd ry qt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair keeps the tail saturated at 0.52 vdd
Xq2 vgr vx qt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xq1
Xq3 qd qd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide load keeps the pair drains up at ss
Xq4 vgr qd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xq3
Xqt qt vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA tail
XCq vdd vgr sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF dominant pole, referred to vdd
Xps ps vgr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to Xrs, the proportional pump takes 8 x
Xpc ib_cpp vcasp ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to Xrc
Xis is vgr vdd vdd sky130_fd_pr__pfet_01v8 w=11.84 l=0.5 nf=4 ad=1.717 as=2.575 pd=13 ps=19.5 $ 0.59 of Xrs, Ii = 20 uA keeps the ff loop zero near 0.21 MHz
Xic ib_cpi vcasp is vdd sky130_fd_pr__pfet_01v8 w=11.84 l=0.5 nf=4 ad=1.717 as=2.575 pd=13 ps=19.5 $ 0.59 of Xrc

* vref follower
Xw1 wd vr wt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA a side
Xw2 vref vref wt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xw1
Xw3 wd wd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide load keeps Xw1 saturated at ss
Xw4 vref wd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xw3
Xwt wt vgn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA tail, above the largest current through Rp
XCr vref vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF against the pump pulses through Rp

* vmid
XRm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm
XRm2 vmid mb vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kOhm, 20 kOhm source for the preset
Xms mb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 22 uA, drop under 2 mV
XCm vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
.ends bias
