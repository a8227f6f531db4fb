* monitor_spacing: two commutators into one averager
.subckt monitor_spacing i q ib qb avg vdd vss

* commutator A: q while i is high, qb while ib is high
* Its output falls at the switching edges, where commutator B's rises, so equal resistors into one
* node cancel the switches' delay.
XMna1 q i ca vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ as strong as the pfet, so A's falling and B's rising switch edges take equal time
XMpa1 q ib ca vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 1 kOhm on, for a node time constant well under the 100 ps pulses
XMna2 qb ib ca vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpa2 qb i ca vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* commutator B: i while q is high, ib while qb is high
XMnb1 i q cb vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpb1 i qb cb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnb2 ib qb cb vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpb2 ib q cb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* averager
XRa ca avg vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm each, 50 kOhm in parallel
XRb cb avg vss sky130_fd_pr__res_high_po w=0.35 l=100
XCavg avg vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF, 100 ns with the two resistors, 1 mV of ripple
Cwa ca vss 5f  $ wire, estimate
Cwb cb vss 5f
.ends monitor_spacing
