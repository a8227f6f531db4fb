* Monitor conversion: one spacing conversion as ctrl_monitor drives it, from preset averagers
.include monitor_conversion_params.sp
.include phase_load.spice
.include ../analog/monitor_front.spice
.include ../analog/monitor.spice
.include monitor_phases.sp
.include monitor_ctrl_fixture.sp

.control
save v(valid) v(low0) v(low1) v(low2) v(low3) v(low4) v(high0) v(high1) v(high2) v(high3) v(high4)
save v(xmon.avg) v(xmon.avgm) v(cmp) v(cmp_clk) v(swap) v(sel0) v(dac4) v(i) v(q)
tran $conversion_step $conversion_stop 0 $conversion_step

* result and the time it was reported
meas tran conversion_valid when v(valid)=$&conversion_half rise=1
let conversion_valid_ns = conversion_valid * 1e9
echo figure valid_ns = $&conversion_valid_ns
foreach bit 0 1 2 3 4
  meas tran conversion_level find v(low$bit) at=$conversion_stop
  echo figure low{$bit}_v = $&conversion_level
  meas tran conversion_level find v(high$bit) at=$conversion_stop
  echo figure high{$bit}_v = $&conversion_level
end

* averagers over the conversion, and X - Y at every decision
let conversion_xy = v(xmon.avg) - v(xmon.avgm)
foreach rise 1 2 3 4 5 6 7 8 9 10
  meas tran conversion_level find conversion_xy when v(cmp_clk)=$&conversion_half rise=$rise
  echo figure decision{$rise}_xy_v = $&conversion_level
end
write monitor_conversion.raw v(xmon.avg) v(xmon.avgm) v(cmp) v(cmp_clk) v(swap) v(dac4) v(valid)
meas tran conversion_avg find v(xmon.avg) at=$conversion_stop
meas tran conversion_avgm find v(xmon.avgm) at=$conversion_stop
echo figure end_avg_v = $&conversion_avg
echo figure end_avgm_v = $&conversion_avgm
echo figure done = 1
.endc
.end
