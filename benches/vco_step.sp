* VCO gains at the lock point: a small vprop step, then a small vint step, in one transient
.include vco_param.sp
.include vco_fixture.sp

* steps at 60 ns (vprop) and 140 ns (vint), each with a 100 ps edge
vprop vprop 0 pwl(0 {vref_v} 60n {vref_v} 60.1n {vref_v + prop_step_v})
vint vint 0 pwl(0 {vint_lock_v} 140n {vint_lock_v} 140.1n {vint_lock_v + int_step_v})

.save v(tp) v(tn) v(xvco.xcore.tail) i(vsup) i(vprop) i(vint)
.save @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id]

.control
tran 5p 220n 0 5p

* swing, tail and supply over the 20 ns before the first step
let vd = v(tp) - v(tn)
let tail_margin = v(xvco.xcore.tail) - @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran step_vd_max max vd from=40n to=60n
meas tran step_vd_min min vd from=40n to=60n
meas tran step_margin_min min tail_margin from=40n to=60n
meas tran step_tail_vds avg v(xvco.xcore.tail) from=40n to=60n
meas tran step_tail_vdsat avg @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=40n to=60n
meas tran step_tail_id avg @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id] from=40n to=60n
meas tran step_supply avg i(vsup) from=40n to=60n

* charge into each control port, averaged over many cycles to drop the tank's ripple
let qprop = integ(i(vprop))
let qint = integ(i(vint))
meas tran step_qprop_before avg qprop from=40n to=60n
meas tran step_qprop_after avg qprop from=100n to=140n
meas tran step_qint_before avg qint from=120n to=140n
meas tran step_qint_after avg qint from=180n to=220n

echo figure vd_max_v = $&step_vd_max
echo figure vd_min_v = $&step_vd_min
echo figure tail_margin_min_v = $&step_margin_min
echo figure tail_vds_v = $&step_tail_vds
echo figure tail_vdsat_v = $&step_tail_vdsat
echo figure tail_a = $&step_tail_id
echo figure supply_a = $&step_supply
echo figure qprop_before_c = $&step_qprop_before
echo figure qprop_after_c = $&step_qprop_after
echo figure qint_before_c = $&step_qint_before
echo figure qint_after_c = $&step_qint_after
write vco_step.raw v(tp) v(tn)
.endc
.end
