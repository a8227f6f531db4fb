* Four phases of known skew from limiter-like drivers, with the lanes on every phase

* phase sources with 50% duty and real edges, q and qb late by the skew
vsup vdd 0 {vdd}
vsrc_i src_i 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsrc_ib src_ib 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
vsrc_q src_q 0 pulse(0 {vdd} {period/4+skew} {edge} {edge} {period/2-edge} {period})
vsrc_qb src_qb 0 pulse({vdd} 0 {period/4+skew} {edge} {edge} {period/2-edge} {period})

* the limiter's taper and output driver on each phase
.subckt phase_driver src out vdd vss
rsrc src in 200
XMnt mid in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMpt mid in vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
XMnd out mid vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.2 ps=22.7
XMpd out mid vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.3 ps=47.9
.ends phase_driver
xdrv_i src_i i vdd 0 phase_driver
xdrv_q src_q q vdd 0 phase_driver
xdrv_ib src_ib ib vdd 0 phase_driver
xdrv_qb src_qb qb vdd 0 phase_driver

* lanes
xlane_i i vdd 0 phase_load
xlane_q q vdd 0 phase_load
xlane_ib ib vdd 0 phase_load
xlane_qb qb vdd 0 phase_load
