* monitor: quadrature and duty monitor on the four phases
.subckt monitor i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vdd vss

* buffers and averagers on the phases
xfront i q ib qb avg avgm ai aq aib aqb vdd vss monitor_front

* conversion
xmux avg avgm ai aq aib aqb tapm sel0 sel1 sel2 sig sigm vdd vss monitor_mux
xdac dac0 dac1 dac2 dac3 dac4 tap tapm vdd vss monitor_dac
xcmp sig sigm tap tapm swap cmp_clk cmp vdd vss monitor_comparator
.ends monitor
