* LC VCO on the bias block with the buffer, at band {band} and vint {vint}

* supplies: the buffer and quadgen alone on vquad, so their power can be read
vsup vdd 0 {vdd}
vquad vddq 0 {vdd}

* bias, with the pump reference currents into stand-ins for the pumps' input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO, vprop on vref as the loop filter holds it in lock
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
vband3 band3 0 {band3 * vdd}
vint vint 0 {vint}
xvco tp tn vint vref band0 band1 band2 band3 ib_vco 0 vdd 0 lcvco
xbuf tp tn bufp bufn ib_buf vddq 0 vco_buffer

* start-up kick
ikick tn tp pulse(0 2m 0 20p 20p 50p 1)

* At ff with bank switches on, the default operating point fails and ngspice falls back to a transient op
* that runs the oscillator for minutes. A larger gmin and more iterations, and the bank's switch nodes
* started at 0 V, let gmin stepping converge.
.options method=trap gmin=1e-10 itl1=300 klu
.nodeset v(xvco.xbank.x0)=0 v(xvco.xbank.y0)=0 v(xvco.xbank.x1)=0 v(xvco.xbank.y1)=0
+ v(xvco.xbank.x2)=0 v(xvco.xbank.y2)=0 v(xvco.xbank.x3)=0 v(xvco.xbank.y3)=0
