* Tail and pump references from en low: bias, VCO core on a held tank, both pumps parked
.include setup.spice

* supplies
vdd vdd 0 {vdd}

* en and rst_n rise together at t_en; ctrl holds fast_start from reset to the end of the bias wait
ven en 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
vfast fast_start 0 pwl(0 {vdd} {t_en + wait_s} {vdd} {t_en + wait_s + 100p} 0)

* bias, with the buffer and quadrature references into stand-ins for their input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd 0 bias
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* The tank is held at mid-supply, so the tail's DC current is read without the cycle's ripple.
vtank tank 0 {vdd / 2}
xcore tank tank ib_vco fast_start vdd 0 vco_core

* pumps off with the PFD idle, outputs on the filter's rest voltages
xpump_prop 0 vdd 0 vdd vprop ib_cpp 0 fast_start vdd 0 pump_prop
xpump_int 0 vdd 0 vdd vint ib_cpi 0 fast_start vdd 0 pump_int
vprop vprop 0 {vdd * 0.48}
vint vint 0 {vdd / 2}

.options method=trap
.save @m.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id] v(xpump_prop.amp) v(xpump_int.amp)
.save @m.xpump_prop.xps.msky130_fd_pr__pfet_01v8[id] @m.xpump_int.xps.msky130_fd_pr__pfet_01v8[id]
.tran 2n {stop_s} 0 5n
.control
run
write startup_tail.raw
echo figure done = 1
quit
.endc
.end
