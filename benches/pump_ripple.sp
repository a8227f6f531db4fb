* Pump path at zero phase error: vprop ripple over the last three of seven reference cycles
.include setup.spice
.include pump_path.sp

.param first=4n
.save v(vprop) v(vint)
.tran 5p {first+7*period} 0 5p
.csparam from={first+4*period}
.csparam to={first+7*period}
.csparam cycle={period}

.control
run
meas tran ripple_pp pp v(vprop) from=$&from to=$&to
meas tran vprop_mean avg v(vprop) from=$&from to=$&to

* fundamental over whole cycles
let vprop_cos = v(vprop)*cos(2*pi*time/cycle)
let vprop_sin = v(vprop)*sin(2*pi*time/cycle)
meas tran in_phase integ vprop_cos from=$&from to=$&to
meas tran quadrature integ vprop_sin from=$&from to=$&to
let fundamental = 2e3*sqrt(in_phase^2 + quadrature^2)/(to - from)
echo figure vprop_ripple_fund_mv = $&fundamental
echo figure done = 1
quit
.endc
.end
