* Quadrature bench: VCO, buffer, quadgen, lanes, divider and monitor front end at the lock point
.include quadrature_param.sp
.include quadrature_vco.sp
.include quadrature_path.sp
.include phase_load.spice
.include ../analog/monitor_front.spice

* the divider has no reset, so its state is preset with i low
.ic v(xdiv.q1)=0 v(xdiv.a1)={vdd} v(xdiv.b1)={vdd}
.ic v(xdiv.q2)=0 v(xdiv.a2)={vdd} v(xdiv.b2)={vdd}
.ic v(xdiv.q3)=0 v(xdiv.a3)={vdd} v(xdiv.b3)={vdd}
.ic v(xdiv.q4)=0 v(xdiv.a4)={vdd} v(xdiv.b4)={vdd}

.control
* The limiters' gates are xlimi.gp in the schematic quadgen and xlimi_gp in the flat extracted one,
* so the parameter file sets inner to the separator.
save v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad)
save v(xquad.fi) v(xquad.fq) v(xquad.fib) v(xquad.fqb)
save v(xquad.xlimi{$inner}gp) v(xquad.xlimq{$inner}gp) v(xquad.xlimi{$inner}gn) v(xquad.xlimq{$inner}gn)
tran 3p $stop 0 3p

* limiter inputs
let in_i = v(xquad.xlimi{$inner}gp) - v(xquad.xlimi{$inner}gn)
let in_q = v(xquad.xlimq{$inner}gp) - v(xquad.xlimq{$inner}gn)
meas tran quad_in_i pp in_i from=$settle to=$stop
meas tran quad_in_q pp in_q from=$settle to=$stop
echo figure in_i_v = $&quad_in_i
echo figure in_q_v = $&quad_in_q

* Each limiter sees its pair differentially, so the filter is read the same way: the common mode still
* drifts as the tank settles, and the high-pass arms sit at vss while the low-pass arms sit at the buffer's.
let filter_di = v(xquad.fib) - v(xquad.fi)
let filter_dq = v(xquad.fqb) - v(xquad.fq)
meas tran quad_dc_i avg filter_di from=$settle to=$stop
meas tran quad_dc_q avg filter_dq from=$settle to=$stop
echo figure dc_i_v = $&quad_dc_i
echo figure dc_q_v = $&quad_dc_q

* girmeas removes each pair's mean over its own whole cycles, as the AC-coupled limiter does
let filter_i = filter_di
let filter_q = filter_dq
let filter_ib = -filter_di
let filter_qb = -filter_dq

* buffer and filter levels
meas tran quad_buffer_level avg v(bufp) from=$settle to=$stop
meas tran quad_buffer_swing pp v(bufp) from=$settle to=$stop
echo figure buffer_level_v = $&quad_buffer_level
echo figure buffer_swing_v = $&quad_buffer_swing
meas tran quad_filter_i pp filter_di from=$settle to=$stop
meas tran quad_filter_q pp filter_dq from=$settle to=$stop
echo figure filter_i_v = $&quad_filter_i
echo figure filter_q_v = $&quad_filter_q

write quadrature.raw v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad) filter_i filter_q filter_ib filter_qb
echo figure done = 1
.endc
.end
