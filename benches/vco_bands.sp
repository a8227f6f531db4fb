* VCO bands: every band at three vint levels across the pump window
.include vco_param.sp
.include vco_fixture.sp
.include vco_levels.sp

.control
let band = 0
while band < 16
  alterparam code = $&band
  reset
  tran 6p 57n 0 6p
  set tag = $&band
  set file = "vco_band$tag"
  write $file v(tp) v(tn)
  destroy all
  let band = band + 1
end
.endc
.end
