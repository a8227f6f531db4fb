* girquad PLL core: every analog block of the loop
.subckt pll_core ref_in i q ib qb tp tn vprop vint band0 band1 band2 band3 hold en pump_en fast_start refp div vdd vss

* bias and references
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd vss bias

* oscillator, buffer, quadrature
xvco tp tn vint vprop band0 band1 band2 band3 ib_vco fast_start vdd vss lcvco
xbuffer tp tn bufp bufn ib_buf vdd vss vco_buffer
xquad bufp bufn i q ib qb ib_quad vdd vss quadgen

* divider on i, equal dummies on the other phases
xdiv i div vdd vss divider
xdummy_q q vdd vss divider_dummy
xdummy_ib ib vdd vss divider_dummy
xdummy_qb qb vdd vss divider_dummy

* reference receiver and detector
xrefbuf ref_in refp vdd vss refbuf
xpfd refp div up upb dn dnb vdd vss pfd

* pumps and filter
xpump_prop up upb dn dnb vprop ib_cpp pump_en fast_start vdd vss pump_prop
xpump_int up upb dn dnb vint ib_cpi pump_en fast_start vdd vss pump_int
xfilter vprop vint vref vmid hold fast_start vdd vss loop_filter

* estimated wire loads: about 100 um of routing each at 0.1 fF/um
cw_div div vss 10f
cw_refp refp vss 10f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_vprop vprop vss 10f
cw_vint vint vss 10f
.ends pll_core
