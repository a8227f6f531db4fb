* Pumps, loop filter and bias, noise at the lock point
.include noise_param.sp

* supplies and controls, both switches of both pumps on
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpump pump_en 0 {vdd}
vhold hold 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* bias block, the references that the deck does not use into stand-ins for their input diodes
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd 0 bias
xload_ib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pumps and filter
xprop up upb dn dnb vprop ib_cpp pump_en 0 vdd 0 pump_prop
xint up upb dn dnb vint ib_cpi pump_en 0 vdd 0 pump_int
xfilter vprop vint vref vmid hold 0 vdd 0 loop_filter

* vprop at vref and vint at the lock point, each node's short-circuit current sensed. The sense
* resistors are noiseless (noisy=0), so that only the circuit is read.
vholdprop vprop 0 dc {vref_v} ac 1
vholdint vint 0 dc {vint_lock_v}
fsenseprop sense_prop 0 vholdprop 1
rsenseprop sense_prop 0 {sense_ohm} noisy=0
fsenseint sense_int 0 vholdint 1
rsenseint sense_int 0 {sense_ohm} noisy=0
.options sparse

.csparam supply = {vdd}

.control

* Both switches of both pumps conduct, as in the reset pulse, then neither. The difference is the
* pumps' own noise, and the second run alone is the filter's and the bias's through Rp.
foreach node prop int
  noise v(sense_$node) vholdprop dec 10 1e3 1e9
  setplot noise1
  write loop_{$node}_on.raw
  destroy all
end

alter vup dc = 0
alter vupb dc = supply
alter vdn dc = 0
alter vdnb dc = supply
foreach node prop int
  noise v(sense_$node) vholdprop dec 10 1e3 1e9
  setplot noise1
  write loop_{$node}_off.raw
  destroy all
end
.endc
.end
