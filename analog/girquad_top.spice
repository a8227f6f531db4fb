* girquad_top: the analog top level, PLL core, monitor and the logic's two clocks
.subckt girquad_top ref_in i q ib qb band0 band1 band2 band3 hold en pump_en fast_start
+ sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp clk_ref clk_div vdd vss

* PLL, quadgen inside it
xcore ref_in i q ib qb tp tn vprop vint band0 band1 band2 band3 hold en pump_en fast_start refp div vdd vss pll_core

* monitor on the four phases
xmonitor i q ib qb sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp vdd vss monitor

* logic clocks: the buffered reference divided by two, and the divided VCO clock
xrefdiv refp clk_ref vdd vss ref_divider
xdivbuf div clk_div vdd vss div_buffer

* estimated wire loads to the logic, about 100 um each at 0.1 fF/um
cw_clk_ref clk_ref vss 10f
cw_clk_div clk_div vss 10f
.ends girquad_top
