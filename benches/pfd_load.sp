* Reference buffer and PFD driving both pumps, as pll_core has them, at a set phase error
.include setup.spice

vsupply vdd 0 {vdd}
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference and divided clock, 50 ps edges through 200 Ohm; div passes a second refbuf like the divider's output stage
vref_source ref_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
vdiv_source div_source 0 pulse(0 {vdd} {first+error} 50p 50p {period/2-50p} {period})
rref_source ref_source ref_in 200
rdiv_source div_source div_in 200
xrefbuf ref_in refp vdd 0 refbuf
xdivbuf div_in div vdd 0 refbuf
xpfd refp div up upb dn dnb vdd 0 pfd

* both pumps enabled into the filter, hold low
xpump_prop up upb dn dnb vprop ib_cpp vdd 0 vdd 0 pump_prop
xpump_int up upb dn dnb vint ib_cpi vdd 0 vdd 0 pump_int
xfilter vprop vint vref vmid 0 0 vdd 0 loop_filter

* wire, as in pll_core
cw_refp refp 0 10f
cw_div div 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vprop vprop 0 10f
cw_vint vint 0 10f

* the second cycle is measured, from half a period before its ref edge
.param first=1.5n period=6.4n
.csparam from={first+period/2}
.csparam to={first+1.5*period}
.csparam half={vdd/2}
.csparam supply={vdd}
.options method=trap
.ic v(vint)={vdd/2}
.save v(up) v(upb) v(dn) v(dnb) v(xpfd.f_up) v(xpfd.f_dn) v(xpfd.rst)
.tran 2p {first+1.5*period} 0 2p

.control
run
meas tran up_on when v(up)=$&half rise=1 td=$&from
meas tran up_off when v(up)=$&half fall=1 td=$&from
meas tran dn_on when v(dn)=$&half rise=1 td=$&from
meas tran dn_off when v(dn)=$&half fall=1 td=$&from
meas tran upb_on when v(upb)=$&half fall=1 td=$&from
meas tran upb_off when v(upb)=$&half rise=1 td=$&from
meas tran dnb_on when v(dnb)=$&half fall=1 td=$&from
meas tran dnb_off when v(dnb)=$&half rise=1 td=$&from
meas tran flag_up_on when v(xpfd.f_up)=$&half rise=1 td=$&from
meas tran flag_dn_on when v(xpfd.f_dn)=$&half rise=1 td=$&from
meas tran rst_on when v(xpfd.rst)=$&half rise=1 td=$&from
meas tran up_area integ v(up) from=$&from to=$&to
meas tran dn_area integ v(dn) from=$&from to=$&to
let up_width = (up_off - up_on)*1e12
let dn_width = (dn_off - dn_on)*1e12
let last_flag = flag_up_on
if flag_dn_on > flag_up_on
  let last_flag = flag_dn_on
end
let reset_delay = (rst_on - last_flag)*1e12
let skew_up_on = (upb_on - up_on)*1e12
let skew_up_off = (upb_off - up_off)*1e12
let skew_dn_on = (dnb_on - dn_on)*1e12
let skew_dn_off = (dnb_off - dn_off)*1e12
let net = (up_area - dn_area)/supply*1e12
echo figure up_width_ps = $&up_width
echo figure dn_width_ps = $&dn_width
echo figure reset_delay_ps = $&reset_delay
echo figure skew_up_on_ps = $&skew_up_on
echo figure skew_up_off_ps = $&skew_up_off
echo figure skew_dn_on_ps = $&skew_dn_on
echo figure skew_dn_off_ps = $&skew_dn_off
echo figure net_ps = $&net
echo figure done = 1
quit
.endc
.end
