* VCO band: the searched band alone over the five vint levels
.include vco_param.sp
.include vco_fixture.sp
.include vco_levels.sp

.control
tran 6p 100n 0 6p
write vco_band v(tp) v(tn)
.endc
.end
