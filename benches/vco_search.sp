* VCO at vmid on one band, for the band search
.include vco_param.sp
.include vco_fixture.sp

* Started from the operating point, the frequency still rises by 0.35% over the first 20 ns as the
* swing pumps the varactor gates, so the reading is taken from 20 to 28 ns.
vint vint 0 {vint_search_v}
vprop vprop 0 {vref_v}
.save v(tp) v(tn)

.control
tran 6p 28n 0 6p
write vco_search v(tp) v(tn)
.endc
.end
