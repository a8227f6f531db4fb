* VCO bands: every band over five vint levels across the pump window, vprop at vref
.include vco_param.sp
.include vco_fixture.sp

* The first level is held 28 ns and the others 18 ns, which lets the varactor gates settle to
* within about 0.02% of f before the last 5 ns of each level are read.
vint vint 0 pwl(0 {vint0_v} 28n {vint0_v} 28.1n {vint1_v} 46n {vint1_v} 46.1n {vint2_v}
+ 64n {vint2_v} 64.1n {vint3_v} 82n {vint3_v} 82.1n {vint4_v})
vprop vprop 0 {vref_v}
.save v(tp) v(tn)

.control
let band = 0
while band < 16
  alterparam code = $&band
  reset
  tran 6p 100n 0 6p
  set tag = $&band
  set file = "vco_band$tag"
  write $file v(tp) v(tn)
  destroy all
  let band = band + 1
end
.endc
.end
