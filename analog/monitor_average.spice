* monitor_average: duty averager on one phase
.subckt monitor_average in out vss
XR in out vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kOhm, the same load on every phase as the commutators' resistors
XC out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, 100 ns
.ends monitor_average
