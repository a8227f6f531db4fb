* phases: the quadrature generator alone, fed through the VCO buffer's loads, with the lanes and the monitor

vsup vdd 0 {vdd}
vquad vddq 0 {vdd}
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias

* buffer outputs
* Each output is the buffer's own load resistor and capacitor behind a sine of its open-circuit swing,
* which the control block scales until the loaded swing at the filter equals the quadrature bench's.
vbufp srcp 0 sin({common_mode} {swing} {freq} 0 0 0) ac 1
vbufn srcn 0 sin({common_mode} {-swing} {freq} 0 0 0) ac 1 180
XRLp srcp bufp 0 sky130_fd_pr__res_high_po w=5.73 l=6.5
XRLn srcn bufn 0 sky130_fd_pr__res_high_po w=5.73 l=6.5
XCLp bufp 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCLn bufn 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* vtarget only carries loaded_swing into the control block
vtarget target 0 {loaded_swing}

xquad bufp bufn i q ib qb ib_quad vddq 0 quadgen

* lanes
vlane vddl 0 {vdd}
xlane_i i vddl 0 phase_load
xlane_q q vddl 0 phase_load
xlane_ib ib vddl 0 phase_load
xlane_qb qb vddl 0 phase_load

* monitor
xmonitor i q ib qb vddl 0 monitor_held

.save v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) v(target)

.control
op
let wanted = v(target)
ac lin 1 2.5e9 2.5e9
let ratio = mag(v(bufp) - v(bufn)) / 2
let open = op1.wanted / ratio
echo figure open_swing_v = $&open
alterparam swing = $&open
reset
* The limiters' self-biased inverters take about 12 ns to settle at ss, so 30 cycles after that are read.
tran 2p 24.4n 0 2p
meas tran phases_swing_p pp v(bufp) from=12.4n to=24.4n
meas tran phases_swing_n pp v(bufn) from=12.4n to=24.4n
meas tran phases_level_p avg v(bufp) from=12.4n to=24.4n
echo figure input_swing_p_v = $&phases_swing_p
echo figure input_swing_n_v = $&phases_swing_n
echo figure input_level_v = $&phases_level_p
write phases.raw v(bufp) v(bufn) v(i) v(q) v(ib) v(qb)
echo figure done = 1
.endc
