* polyphase: single-stage RC-CR quadrature filter
.subckt polyphase inp inn i q ib qb vdd vss

* low-pass arms
XRi inp i vss sky130_fd_pr__res_high_po w=5.73 l=16.3  $ 1 kOhm, wide so head and body mismatch stay near 0.3%
XRib inn ib vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XCi i vss sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49  $ 64 fF, omega*R*C = 1 at 2.5 GHz at tt
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49

* high-pass arms
* The resistors return to vss rather than a mid-rail node, which is harmless because every limiter is AC-coupled.
XCq inn q sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XCqb inp qb sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XRq q vss vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XRqb qb vss vss sky130_fd_pr__res_high_po w=5.73 l=16.3
.ends polyphase
