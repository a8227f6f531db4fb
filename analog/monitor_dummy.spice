* monitor_dummy: clocked gates that give every edge of every phase the commutators' load
.subckt monitor_dummy i q ib qb vdd vss

* A gate loads its phase only while its clock is high. Commutator A loads the rising edges of q and qb
* and commutator B the falling edges of i and ib, so q by ib, qb by i, i by qb and ib by q complete the set.
XMnda1 q ib da vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ same gates as the commutators
XMpda1 q i da vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnda2 qb i da vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpda2 qb ib da vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMndb1 i qb db vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpdb1 i q db vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMndb2 ib q db vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMpdb2 ib qb db vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nodes equal to the real ones
XRda da davg vss sky130_fd_pr__res_high_po w=0.35 l=100
XRdb db davg vss sky130_fd_pr__res_high_po w=0.35 l=100
XCdavg davg vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Cwda da vss 5f
Cwdb db vss 5f
.ends monitor_dummy
