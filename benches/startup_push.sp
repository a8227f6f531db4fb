* VCO pushing on band 8: run twice, with and without 1% more tail reference, vint on vmid and vprop on vref
.include setup.spice

* supplies
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

* bias block, reference currents into stand-ins for their consumers' input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdda vdda 0 bias
xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* band 8
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}

xvco tp tn vmid vref band0 band1 band2 band3 ib_vco 0 vdd 0 lcvco
xbuf tp tn bufp bufn ib_buf vdda 0 vco_buffer
xpoly bufp bufn fi fq fib fqb vdda 0 polyphase
cli fi 0 10f
clq fq 0 10f
clib fib 0 10f
clqb fqb 0 10f

* start-up kick, and step_a more reference current into the VCO's input diode from the start
ikick tn tp pulse(0 2m 0 20p 20p 50p 1)
istep vdda ib_vco {step_a}

* bank switch nodes started at 0 V, as in the VCO bench, for the operating point at -40 C
.options method=trap reltol=1e-4 gmin=1e-10 itl1=300
.nodeset v(xvco.xbank.x0)=0 v(xvco.xbank.y0)=0 v(xvco.xbank.x1)=0 v(xvco.xbank.y1)=0
+ v(xvco.xbank.x2)=0 v(xvco.xbank.y2)=0 v(xvco.xbank.x3)=0 v(xvco.xbank.y3)=0

.save v(tp) v(tn) @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 5p {stop_s} 0 5p
.meas tran push_tail avg @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id] from={stop_s - 40n} to={stop_s}
.control
run
write startup_push.raw
echo figure done = 1
quit
.endc
.end
