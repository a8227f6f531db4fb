* Monitor with its controls from ctrl_monitor, running in Icarus through d_cosim

* logic clock, reset and a one-cycle start
vclk clk_src 0 pulse(0 {vdd} 6.4n 50p 50p {6.4n-50p} 12.8n)
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
vstart start_src 0 pwl(0 0 10n 0 10.05n {vdd} 22.8n {vdd} 22.85n 0)
aclock [clk_src rst_src start_src cmp] [clk rst_n start cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* The vvp file must be compiled into the run folder, where ngspice runs. A simulation runs once in a
* process, so the deck has one transient.
actrl [clk rst_n start cmp_d]
+ [sel0_d sel1_d sel2_d swap_d cmp_clk_d dac0_d dac1_d dac2_d dac3_d dac4_d valid_d
+  low0_d low1_d low2_d low3_d low4_d high0_d high1_d high2_d high3_d high4_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl_monitor_cosim.vvp"] delay=100p

* controls through a cell's output resistance
acontrol [sel0_d sel1_d sel2_d swap_d cmp_clk_d dac0_d dac1_d dac2_d dac3_d dac4_d]
+ [sel0_src sel1_src sel2_src swap_src cmp_clk_src dac0_src dac1_src dac2_src dac3_src dac4_src] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rswap swap_src swap 1k
rclk cmp_clk_src cmp_clk 1k
rdac0 dac0_src dac0 1k
rdac1 dac1_src dac1 1k
rdac2 dac2_src dac2 1k
rdac3 dac3_src dac3 1k
rdac4 dac4_src dac4 1k

* result for the bench
aresult [valid_d low0_d low1_d low2_d low3_d low4_d high0_d high1_d high2_d high3_d high4_d]
+ [valid low0 low1 low2 low3 low4 high0 high1 high2 high3 high4] logic_out

* monitor on its own supply
vmon vddm 0 {vdd}
xmon i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vddm 0 monitor
ccmp cmp 0 5f

* averagers start at their settled values
.ic v(xmon.avg)={preset_avg} v(xmon.avgm)={preset_avgm}
.ic v(xmon.ai)={preset_i} v(xmon.aq)={preset_q} v(xmon.aib)={preset_ib} v(xmon.aqb)={preset_qb}

.options method=trap klu
