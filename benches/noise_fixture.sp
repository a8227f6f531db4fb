* VCO on its bias block with the buffer and polyphase filter, for the noise decks

.include ../analog/coil.spice
.include ../analog/lcvco.spice

* supplies
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* bias block, the references that the fixture does not use into stand-ins for their input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdda vdda 0 bias
xload_ib_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band and tuning, set by each deck's control
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vint vint 0 0.9
vprop vprop 0 0.9

* oscillator, buffer and polyphase filter
xvco tp tn vint vprop band0 band1 band2 band3 ib_vco 0 vdd 0 lcvco
xbuf tp tn bufp bufn ib_buf vdda 0 vco_buffer
xpoly bufp bufn fi fq fib fqb vdda 0 polyphase

* The limiters are left out because their edges would set the time step. Their AC-coupled
* inputs load each phase with about 10 fF.
xcfi fi 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcfq fq 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcfib fib 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcfqb fqb 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* start-up kick
ikick tn tp pulse(0 2m 0 20p 20p 50p 1)
.options method=trap reltol=1e-4
