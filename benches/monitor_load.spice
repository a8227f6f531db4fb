* monitor_load: the monitor's commutators, their clocked dummies and the per-phase averagers, as the phases see them
.subckt monitor_load i q ib qb vdd vss

* commutator A: q while i is high, qb while ib is high
XMna1 q i ca vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa1 q ib ca vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna2 qb ib ca vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa2 qb i ca vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* commutator B: i while q is high, ib while qb is high
XMnb1 i q cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb1 i qb cb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb2 ib qb cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 ib q cb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* spacing averager through equal resistors, about 100 ns
XRa ca avg vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb cb avg vss sky130_fd_pr__res_high_po w=0.35 l=100
XCavg avg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Cwa ca vss 5f  $ wire, estimate
Cwb cb vss 5f

* clocked dummies: each edge of every phase meets a channel onto an equal node
* The gates load a phase only while their clock is high, so q by ib, qb by i, i by qb and ib by q
* complete what the commutators leave.
XMnda1 q ib da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpda1 q i da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnda2 qb i da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpda2 qb ib da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndb1 i qb db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdb1 i q db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndb2 ib q db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdb2 ib qb db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRda da davg vss sky130_fd_pr__res_high_po w=0.35 l=100
XRdb db davg vss sky130_fd_pr__res_high_po w=0.35 l=100
XCdavg davg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Cwda da vss 5f
Cwdb db vss 5f

* duty averagers, one on each phase
XRi i ai vss sky130_fd_pr__res_high_po w=0.35 l=100
XRq q aq vss sky130_fd_pr__res_high_po w=0.35 l=100
XRib ib aib vss sky130_fd_pr__res_high_po w=0.35 l=100
XRqb qb aqb vss sky130_fd_pr__res_high_po w=0.35 l=100
XCi ai vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCq aq vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCib aib vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCqb aqb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends monitor_load
