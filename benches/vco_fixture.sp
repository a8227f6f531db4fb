* LC VCO on the bias block, with the buffer and quadrature generator as its load; each deck sets vint and vprop

* supplies: the VCO alone on vsup, so its power can be read
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* bias block, reference currents into stand-ins for their consumers' input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdda vdda 0 bias
xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* band code, bit by bit, from the parameter file's code
vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
vband1 band1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vband2 band2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vband3 band3 0 {vdd * floor(code / 8)}

* oscillator, buffer and polyphase filter
xvco tp tn vint vprop band0 band1 band2 band3 ib_vco 0 vdd 0 lcvco
xbuf tp tn bufp bufn ib_buf vdda 0 vco_buffer
xpoly bufp bufn fi fq fib fqb vdda 0 polyphase

* The limiters are left out because their edges set the time step and triple the run time.
* Their AC-coupled inputs load each phase with about 10 fF.
cli fi 0 10f
clq fq 0 10f
clib fib 0 10f
clqb fqb 0 10f

* start-up kick: 100 fC across the tank in the first 90 ps
* A .ic kick is not used, because with it the transient operating point at ff and -40 C
* falls back to ngspice's slow transient op whenever a large bank switch is on.
ikick tn tp pulse(0 2m 0 20p 20p 50p 1)

* The varactor gates and the bank's switch nodes are AC-coupled, and at the default reltol they
* drift by about a millivolt with a sign that follows the time step. At -40 C with bank bits 2
* or 3 on, gmin and source stepping fail from ngspice's first guess, and its fallback, a
* transient operating point that runs the oscillator, takes minutes. Starting the switch nodes
* at 0 V, with a larger gmin and more iterations, lets gmin stepping converge for every band.
.options method=trap reltol=1e-4 gmin=1e-10 itl1=300
.nodeset v(xvco.xbank.x0)=0 v(xvco.xbank.y0)=0 v(xvco.xbank.x1)=0 v(xvco.xbank.y1)=0
+ v(xvco.xbank.x2)=0 v(xvco.xbank.y2)=0 v(xvco.xbank.x3)=0 v(xvco.xbank.y3)=0
