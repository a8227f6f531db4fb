* Pump path: net charge in the first reference cycle at a set phase error
.include setup.spice
.include pump_path.sp

* The cycle runs from half a period before the first ref edge to half a period after it.
.param first=4n
.save i(vsense_prop) i(vsense_int) v(vprop) v(vint)
.tran 5p {first+period/2+50p} 0 5p
.csparam from={first-period/2}
.csparam to={first+period/2}

.control
run
meas tran q_prop integ i(vsense_prop) from=$&from to=$&to
meas tran q_int integ i(vsense_int) from=$&from to=$&to
meas tran vprop_start find v(vprop) at=$&from
meas tran vint_start find v(vint) at=$&from
echo figure done = 1
quit
.endc
.end
