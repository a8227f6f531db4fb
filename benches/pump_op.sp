* Bias operating point with the pumps and filter, enabled and disabled, and Rp alone
.include setup.spice

vbias vdd_bias 0 {vdd}
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vco buf quad cpp cpi vmid vref en vdd_bias 0 bias
vsense_vco vco vco_load 0
xload_vco vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf buf buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad quad quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold is high because vint has no other DC path
xpump_prop 0 vdd 0 vdd vprop cpp vdd 0 vdd 0 pump_prop
xpump_int 0 vdd 0 vdd vint cpi vdd 0 vdd 0 pump_int
xfilter vprop vint vref vmid vdd 0 vdd 0 loop_filter

* Rp alone, 0.1 V across it
xrp rp_top rp_int rp_bottom rp_bottom vdd 0 vdd 0 loop_filter
vrp_top rp_top 0 1.0
vrp_bottom rp_bottom 0 0.9

.control
op
let ib_vco = 1e6*i(vsense_vco)
echo figure ib_vco_ua = $&ib_vco
let power = -1e3*vdd*i(vbias)
echo figure bias_power_mw = $&power
echo figure vref_v = $&v(vref)
echo figure vmid_v = $&v(vmid)
let rp = 0.1/i(vrp_bottom)
echo figure rp_ohm = $&rp
alter ven dc = 0
op
let off = -1e6*i(vbias)
echo figure bias_off_ua = $&off
echo figure done = 1
.endc
.end
