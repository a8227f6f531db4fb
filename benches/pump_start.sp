* Bias start-up: vdd ramps in 1 us with en tied to it
.include setup.spice

vbias vdd_bias 0 pwl(0 0 1u {vdd})
ren vdd_bias en 10k
xbias vco buf quad cpp cpi vmid vref en vdd_bias 0 bias
vsense_vco vco vco_load 0
xload_vco vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf buf buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_quad quad quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_cpp cpp cpp_load 0
xload_cpp cpp_load cpp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.options method=trap

.control
tran 1n 6u 0 5n
meas tran vco_final find i(vsense_vco) at=6u
meas tran cpp_final find i(vsense_cpp) at=6u
meas tran vref_final find v(vref) at=6u
let vco_low = 0.95*vco_final
let cpp_low = 0.95*cpp_final
let vref_low = 0.95*vref_final
meas tran vco_settled when i(vsense_vco)=$&vco_low rise=last
meas tran cpp_settled when i(vsense_cpp)=$&cpp_low rise=last
meas tran vref_settled when v(vref)=$&vref_low rise=last
let start = 1e6*max(max(vco_settled, cpp_settled), vref_settled)
let vco_ua = 1e6*vco_final
echo figure bias_start_us = $&start
echo figure bias_start_vco_ua = $&vco_ua
echo figure done = 1
.endc
.end
