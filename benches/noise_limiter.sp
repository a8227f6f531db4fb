* Quadrature path at its switching point
.include noise_param.sp

* Every stage from the tank to the outputs is AC-coupled and self-biased, so the path sits at its
* switching point with the tank held at its mean common mode.
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias block, the references that the deck does not use into stand-ins for their input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd 0 bias
xload_ib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank, buffer and quadrature generator with the phases' loads
vtankp tp 0 dc {tank_cm_v} ac 1
vtankn tn 0 dc {tank_cm_v}
xbuffer tp tn bufp bufn ib_buf vdd 0 vco_buffer
xquad bufp bufn i q ib qb ib_quad vdd 0 quadgen
xload_i i vdd 0 phase_load
xload_q q vdd 0 phase_load
xload_ib ib vdd 0 phase_load
xload_qb qb vdd 0 phase_load
.include ../analog/quadgen.spice
.include phase_load.spice
.options sparse

.control
op
echo figure limiter_i_v = $&v(i)
echo figure limiter_ib_v = $&v(ib)
noise v(i) vtankp dec 10 1e3 1e10
setplot noise1
write edge_limiter.raw
.endc
.end
