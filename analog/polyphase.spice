* polyphase: two-stage RC quadrature filter
.subckt polyphase inp inn i q ib qb vdd vss

* stage 1, RC-CR: exact 90 degrees, amplitudes apart by omega*R*C
XR1i inp si vss sky130_fd_pr__res_high_po w=5.73 l=16.3  $ 1 kOhm, wide so head and body mismatch stay near 0.3%
XR1ib inn sib vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XC1i si vss sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49  $ 64 fF, omega*R*C = 1 at 2.5 GHz at tt
XC1ib sib vss sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1q inn sq sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1qb inp sqb sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XR1q sq vss vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XR1qb sqb vss vss sky130_fd_pr__res_high_po w=5.73 l=16.3

* stage 2, polyphase
* Each output takes R from its own phase and C from the phase 90 degrees behind. This passes the wanted
* sequence and cuts the other, which holds the I/Q amplitude ratio to about 0.5 dB where R*C is 1.37x or 0.72x.
XR2i si i vss sky130_fd_pr__res_high_po w=5.73 l=16.3  $ same R and C as stage 1
XR2q sq q vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XR2ib sib ib vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XR2qb sqb qb vss sky130_fd_pr__res_high_po w=5.73 l=16.3
XC2i sq i sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC2q sib q sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC2ib sqb ib sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC2qb si qb sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
.ends polyphase
