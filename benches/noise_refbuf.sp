* Reference buffer at its switching point
.include noise_param.sp

vsupply vdd 0 {vdd}
vrefin refin 0 dc 0.9 ac 1
xrefbuf refin refout vdd 0 refbuf

* The PFD's ref input (two clocked gates) and its wire, about 30 fF. A PFD instance here would
* make every point of the DC sweep a gmin-stepping run.
xload refout 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
.options sparse

.csparam supply = {vdd}
.csparam half = {vdd / 2}

.control

* input where the output crosses mid-supply
dc vrefin 0 $&supply 1m
meas dc refbuf_trip when v(refout)=$&half cross=1
echo figure refbuf_trip_v = $&refbuf_trip
let value = refbuf_trip
set trip = "$&value"
destroy all

alter vrefin dc = $trip
noise v(refout) vrefin dec 10 1e3 1e10
setplot noise1
write edge_refbuf.raw
.endc
.end
