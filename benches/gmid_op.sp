* VCO core at its DC operating point on the bias block
* The coil shorts the tank at DC, so each side carries half the tail current.
vsup vdd 0 {vdd}
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xcoil tp tn 0 coil
xcore tp tn ib_vco 0 vdd 0 vco_core

* stand-ins for the input diodes of the bias block's other consumers
xload_ib_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
