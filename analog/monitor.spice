* monitor: quadrature and duty monitor on the four phases
.subckt monitor i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vdd vss

* averagers
xspacing i q ib qb avg vdd vss monitor_spacing
xdummy i q ib qb vdd vss monitor_dummy
xduty_i i ai vss monitor_average
xduty_q q aq vss monitor_average
xduty_ib ib aib vss monitor_average
xduty_qb qb aqb vss monitor_average

* conversion
xmux avg ai aq aib aqb sel0 sel1 sel2 sig vdd vss monitor_mux
xdac dac0 dac1 dac2 dac3 dac4 ref vdd vss monitor_dac
xcmp sig ref swap cmp_clk cmp vdd vss monitor_comparator
.ends monitor
