* monitor: quadrature and duty monitor on the four phases
.subckt monitor i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vdd vss

* local phases, inverted, so each phase carries only an inverter's gate
xbuf_i i ni vdd vss monitor_buffer
xbuf_q q nq vdd vss monitor_buffer
xbuf_ib ib nib vdd vss monitor_buffer
xbuf_qb qb nqb vdd vss monitor_buffer

* spacing averagers, nib standing for i and so on
* With q and qb exchanged the second pair reads the complement. The comparator takes the difference,
* in which the switches' delays and any duty error shared by a complementary pair cancel.
xspacing nib nqb ni nq avg vdd vss monitor_spacing
xspacingm nib nq ni nqb avgm vdd vss monitor_spacing

* duty averagers
xduty_i i ai vss monitor_average
xduty_q q aq vss monitor_average
xduty_ib ib aib vss monitor_average
xduty_qb qb aqb vss monitor_average

* conversion
xmux avg avgm ai aq aib aqb tapm sel0 sel1 sel2 sig sigm vdd vss monitor_mux
xdac dac0 dac1 dac2 dac3 dac4 tap tapm vdd vss monitor_dac
xcmp sig sigm tap tapm swap cmp_clk cmp vdd vss monitor_comparator
.ends monitor
