* VCO bands: bands band_first to band_stop - 1 at three vint levels across the pump window
.include vco_param.sp
.include vco_band_range.sp
.include vco_fixture.sp
.include vco_levels.sp
.include vco_device_nodes.sp
.csparam band_first={band_first}
.csparam band_stop={band_stop}

.control
let band = band_first
while band < band_stop
  alterparam code = $&band
  reset
  * every bit off and every bit on keep the device nodes too
  if (band = 0) | (band = 15)
    save $device_nodes
  else
    save v(tp) v(tn)
  end
  tran 6p 57n 0 6p
  set tag = $&band
  set file = "vco_band$tag"
  write $file
  destroy all
  delete all
  let band = band + 1
end
.endc
.end
