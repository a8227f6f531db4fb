* Monitor on four phases from limiter-like drivers, with the lanes on every phase

.include monitor_phases.sp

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
