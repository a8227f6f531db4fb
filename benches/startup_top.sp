* The analog top level at its operating point with en and fast_start high, as ctrl starts it
.include setup.spice
.include ../analog/pll_core.spice
.include ../analog/monitor_front.spice
.include ../analog/monitor.spice
.include ../analog/girquad_top.spice

vdd vdd 0 {vdd}

* controls from the logic at the start of the bias wait: band 8, hold, pumps off, monitor idle
ven en 0 {vdd}
vfast fast_start 0 {vdd}
vhold hold 0 {vdd}
vpump pump_en 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vswap swap 0 0
vcmp_clk cmp_clk 0 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
vref_in ref_in 0 0

xtop ref_in i q ib qb band0 band1 band2 band3 hold en pump_en fast_start
+ sel0 sel1 sel2 swap cmp_clk dac0 dac1 dac2 dac3 dac4 cmp clk_ref clk_div vdd 0 girquad_top
xload_i i vdd 0 phase_load
xload_q q vdd 0 phase_load
xload_ib ib vdd 0 phase_load
xload_qb qb vdd 0 phase_load

.options gmin=1e-10 itl1=300
.control
op
let top_supply_ma = -1000 * i(vdd)
echo "top_supply_ma = $&top_supply_ma" > top.txt
echo "figure done = 1"
.endc
.end
