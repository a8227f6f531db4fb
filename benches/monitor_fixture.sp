* Monitor on four phases from limiter-like drivers, with the lanes on every phase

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

* controls from the logic: static levels through a cell's output resistance, and the comparator clock
vsel0 sel0_src 0 dc 0
vsel1 sel1_src 0 dc 0
vsel2 sel2_src 0 dc 0
vswap swap_src 0 dc 0
vdac0 dac0_src 0 dc 0
vdac1 dac1_src 0 dc 0
vdac2 dac2_src 0 dc 0
vdac3 dac3_src 0 dc 0
vdac4 dac4_src 0 dc 0
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rswap swap_src swap 1k
rdac0 dac0_src dac0 1k
rdac1 dac1_src dac1 1k
rdac2 dac2_src dac2 1k
rdac3 dac3_src dac3 1k
rdac4 dac4_src dac4 1k
vclk clk_src 0 pulse(0 {vdd} {tclk} 50p 50p 10n 20n)
rclk clk_src cmp_clk 1k

* monitor on its own supply, cmp into a flop
vmon vddm 0 {vdd}
xmon i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vddm 0 monitor
ccmp cmp 0 5f

* averagers start at their settled values
.ic v(xmon.avg)={preset_avg} v(xmon.avgm)={preset_avgm}
.ic v(xmon.ai)={preset_i} v(xmon.aq)={preset_q} v(xmon.aib)={preset_ib} v(xmon.aqb)={preset_qb}

.options method=trap
