* Small-signal capacitance on vprop and vint at 10 MHz, idle pumps, with and without the varactors
.include setup.spice

vsupply vdd 0 {vdd}
xbias_a vco_a buf_a quad_a cpp_a cpi_a vmid_a vref_a vdd vdd 0 bias
xbias_b vco_b buf_b quad_b cpp_b cpi_b vmid_b vref_b vdd vdd 0 bias
xload_vco_a vco_a vco_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_a buf_a buf_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad_a quad_a quad_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vco_b vco_b vco_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_b buf_b buf_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad_b quad_b quad_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a: pumps, filter and wire; b: the same with the VCO's varactors on a tank at its common mode
vprop_a vprop_a 0 dc {vref_v} ac 1
vint_a vint_a 0 dc {vmid_v} ac 1
xpump_prop_a 0 vdd 0 vdd vprop_a cpp_a vdd 0 vdd 0 pump_prop
xpump_int_a 0 vdd 0 vdd vint_a cpi_a vdd 0 vdd 0 pump_int
xfilter_a vprop_a vint_a vref_a vmid_a 0 0 vdd 0 loop_filter
cw_vprop_a vprop_a 0 10f
cw_vint_a vint_a 0 10f
vprop_b vprop_b 0 dc {vref_v} ac 1
vint_b vint_b 0 dc {vmid_v} ac 1
xpump_prop_b 0 vdd 0 vdd vprop_b cpp_b vdd 0 vdd 0 pump_prop
xpump_int_b 0 vdd 0 vdd vint_b cpi_b vdd 0 vdd 0 pump_int
xfilter_b vprop_b vint_b vref_b vmid_b 0 0 vdd 0 loop_filter
cw_vprop_b vprop_b 0 10f
cw_vint_b vint_b 0 10f
vtank tank 0 {vdd/2}
xvarprop tank tank vprop_b vdd 0 vco_varprop
xvarint tank tank vint_b vdd 0 vco_varint

.control
ac lin 1 10meg 10meg
let cprop_filter = -imag(i(vprop_a))/(2*pi*10e6)
let cprop_total = -imag(i(vprop_b))/(2*pi*10e6)
let ci = -imag(i(vint_a))/(2*pi*10e6)
let cint_total = -imag(i(vint_b))/(2*pi*10e6)
echo figure cprop_filter_f = $&cprop_filter
echo figure cprop_total_f = $&cprop_total
echo figure ci_f = $&ci
echo figure cint_total_f = $&cint_total
echo figure done = 1
.endc
.end
