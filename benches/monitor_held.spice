* monitor_held: the monitor on the four phases in lock, with the logic's controls held low
* The DAC's string and tap trees (180 resistors and 258 transistors, all static with cmp_clk low)
* doubled the loop deck's run time, and no phase reaches them, so two dividers hold the taps at
* mid-supply through about the string's own 23 kOhm instead.
.include ../analog/monitor_front.spice

.subckt monitor_held i q ib qb vdd vss
xfront i q ib qb avg avgm ai aq aib aqb vdd vss monitor_front
xmux avg avgm ai aq aib aqb tapm sel0 sel1 sel2 sig sigm vdd vss monitor_mux
xcmp sig sigm tap tapm swap cmp_clk cmp vdd vss monitor_comparator

* taps at mid-supply
xrtap_h vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=8
xrtap_l tap vss vss sky130_fd_pr__res_high_po w=0.35 l=8
xrtapm_h vdd tapm vss sky130_fd_pr__res_high_po w=0.35 l=8
xrtapm_l tapm vss vss sky130_fd_pr__res_high_po w=0.35 l=8

* controls through a cell's output resistance
rsel0 sel0 vss 1k
rsel1 sel1 vss 1k
rsel2 sel2 vss 1k
rswap swap vss 1k
rclk cmp_clk vss 1k
ccmp cmp vss 5f
.ends monitor_held
