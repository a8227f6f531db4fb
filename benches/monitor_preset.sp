* Monitor conversion, first run: the phases and the averagers' settled values, with every control low
.include monitor_conversion_params.sp
.include phase_load.spice
.include ../analog/monitor_front.spice
.include ../analog/monitor.spice
.include monitor_fixture.sp

.control
* An averager settles at the mean of what drives it over whole cycles, from 0.8 ns on, as on the
* monitor bench. The conversion run presets them to these means.
tran 2p 2n
write monitor_phases.raw v(i) v(q) v(ib) v(qb)
meas tran phase_ca avg v(xmon.xfront.xspacing.ca) from=0.8n to=2n
meas tran phase_cb avg v(xmon.xfront.xspacing.cb) from=0.8n to=2n
meas tran phase_ma avg v(xmon.xfront.xspacingm.ca) from=0.8n to=2n
meas tran phase_mb avg v(xmon.xfront.xspacingm.cb) from=0.8n to=2n
meas tran phase_i avg v(i) from=0.8n to=2n
meas tran phase_q avg v(q) from=0.8n to=2n
meas tran phase_ib avg v(ib) from=0.8n to=2n
meas tran phase_qb avg v(qb) from=0.8n to=2n
let preset_avg = (phase_ca + phase_cb) / 2
let preset_avgm = (phase_ma + phase_mb) / 2
echo figure preset_avg = $&preset_avg
echo figure preset_avgm = $&preset_avgm
echo figure preset_i = $&phase_i
echo figure preset_q = $&phase_q
echo figure preset_ib = $&phase_ib
echo figure preset_qb = $&phase_qb
echo figure done = 1
.endc
.end
