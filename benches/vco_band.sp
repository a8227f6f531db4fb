* VCO band: the searched band alone at the three vint levels
.include vco_param.sp
.include vco_fixture.sp
.include vco_levels.sp

.control
tran 6p 57n 0 6p
write vco_band v(tp) v(tn)
.endc
.end
