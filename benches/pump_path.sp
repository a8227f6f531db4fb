* Reference buffer, PFD, both pumps and the loop filter as pll_core has them, with the VCO's varactors
* Parameters: error (positive when ref leads), pump_en (volts), first (first ref edge).

vsupply vdd 0 {vdd}
ven en 0 {pump_en}
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference and divided clock, 50 ps edges through 200 Ohm
* div passes a second refbuf, which stands in for the divider's output stage so both paths match.
vref_source ref_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
vdiv_source div_source 0 pulse(0 {vdd} {first+error} 50p 50p {period/2-50p} {period})
rref_source ref_source ref_in 200
rdiv_source div_source div_in 200
xrefbuf ref_in refp vdd 0 refbuf
xdivbuf div_in div vdd 0 refbuf
xpfd refp div up upb dn dnb vdd 0 pfd

* pumps into the filter, current sensed on the way
* hold ties vint to vmid for the operating point and lets go before the first edge
vhold hold_source 0 pwl(0 {vdd} 0.3n {vdd} 0.5n 0)
rhold hold_source hold 1k
xpump_prop up upb dn dnb prop_pump ib_cpp en 0 vdd 0 pump_prop
xpump_int up upb dn dnb int_pump ib_cpi en 0 vdd 0 pump_int
vsense_prop prop_pump vprop 0
vsense_int int_pump vint 0
xfilter vprop vint vref vmid hold 0 vdd 0 loop_filter

* varactors on a tank held at its common mode
vtank tank 0 {vdd/2}
xvarprop tank tank vprop vdd 0 vco_varprop
xvarint tank tank vint vdd 0 vco_varint

* wire, as in pll_core
cw_refp refp 0 10f
cw_div div 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vprop vprop 0 10f
cw_vint vint 0 10f

.param period=6.4n
.options method=trap reltol=1e-4
