* LC VCO on the bias block for the spur estimate, with the buffer and polyphase filter as its load
.include setup.spice

vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* bias block, reference currents into stand-ins for their consumers' input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdda vdda 0 bias
xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band code bit by bit, vint and vprop from the parameter file
vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
vband1 band1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vband2 band2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vband3 band3 0 {vdd * floor(code / 8)}
vint vint 0 {vint_v}
vprop vprop 0 {vprop_v}

* oscillator, buffer and polyphase filter
xvco tp tn vint vprop band0 band1 band2 band3 ib_vco 0 vdd 0 lcvco
xbuf tp tn bufp bufn ib_buf vdda 0 vco_buffer
xpoly bufp bufn fi fq fib fqb vdda 0 polyphase

* AC-coupled limiter inputs, about 10 fF a phase
cli fi 0 10f
clq fq 0 10f
clib fib 0 10f
clqb fqb 0 10f

* A 50 ps current kick starts the oscillator. An .ic on the tank would do the same, but with the bias
* block in the deck it sends the ff operating point into a transient op that does not finish.
ikick 0 tp pulse(0 200u 10p 10p 10p 50p 1)
.options method=trap
.save v(tp) v(tn)

.control
tran 4p 18n 0 4p
write pump_vco.raw v(tp) v(tn)
echo figure done = 1
.endc
.end
