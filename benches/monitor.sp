* Monitor bench: the monitor on four phases of known skew, with the logic's search
.include monitor_params.sp
.include ../analog/monitor_front.spice
.include ../analog/monitor.spice
.include phase_load.spice
.include monitor_fixture.sp
.include monitor_search.sp
.end
