* monitor_spacing: two commutators into one averager
.subckt monitor_spacing i q ib qb avg vdd vss

* commutator A: q while i is high, qb while ib is high
* Its output falls at the switching edges, where commutator B's rises, so through equal resistors
* into one node their switching delays enter with opposite signs.
XMna1 q i ca vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small, since the gates' own capacitance sets the node's speed
XMpa1 q ib ca vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08  $ as strong as the nfet
XMna2 qb ib ca vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpa2 qb i ca vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08

* commutator B: i while q is high, ib while qb is high
XMnb1 i q cb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpb1 i qb cb vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08
XMnb2 ib qb cb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpb2 ib q cb vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08

* averager
* Each 100 kOhm is split so that only a short piece's capacitance sits on the fast node.
XRa1 ca ra vss sky130_fd_pr__res_high_po w=0.35 l=8
XRa2 ra avg vss sky130_fd_pr__res_high_po w=0.35 l=92
XRb1 cb rb vss sky130_fd_pr__res_high_po w=0.35 l=8
XRb2 rb avg vss sky130_fd_pr__res_high_po w=0.35 l=92
XCavg avg vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF, 100 ns with the two resistors, 1 mV of ripple
Cwa ca vss 2f  $ wire, estimate for 10 um beside the gates
Cwb cb vss 2f
.ends monitor_spacing
