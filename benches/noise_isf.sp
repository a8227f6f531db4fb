* VCO impulse sensitivity from charge kicks, with the lock point and pushing
.include noise_param.sp
.include noise_fixture.sp

* kicks, a 10 ps triangle each, from the bench's table
.include noise_kicks.spice

* current pushed into the tail's reference
ipush 0 ib_vco dc 0
.save v(tp) v(tn) v(vmid) v(vref) v(xvco.xcore.gate)

.csparam supply = {vdd}
.csparam preset_band = {preset_band}
.csparam preset_vint = {preset_vint}
.csparam kick_end = {kick_start + kicks * kick_spacing + 1n}

.control

* bias
op
let value = v(vmid)
set vmid = "$&value"
let value = v(vref)
set vref = "$&value"
echo figure vmid_v = $vmid
echo figure vref_v = $vref
alter vprop dc = $vref
alter vint dc = $vmid

* The band is searched from the top bit down on vint = vmid, as the start-up sequence does, unless
* the bench presets it. Each trial reads 10 cycles from 8 ns on, once the swing has built up.
if preset_band >= 0
  foreach bit 0 1 2 3
    if floor(preset_band / 2 ^ $bit) - 2 * floor(preset_band / 2 ^ ($bit + 1)) > 0
      alter vband$bit dc = supply
    end
  end
  set band = "$&preset_band"
else
  set band = 0
  set f_band = 2.5e9
  foreach bit 3 2 1 0
    alter vband$bit dc = supply
    tran 5p 14n 0 5p
    let vd = v(tp) - v(tn)
    meas tran search{$bit}_a when vd=0 rise=20
    meas tran search{$bit}_b when vd=0 rise=30
    let f = 10 / (search{$bit}_b - search{$bit}_a)
    if f > 2.5e9
      let value = $band + 2 ^ $bit
      set band = "$&value"
      set f_band = "$&f"
    else
      alter vband$bit dc = 0
    end
    destroy all
  end

  * the slower neighbour when it lands nearer, as the start-up sequence decides
  if $band < 15
    let code = $band + 1
    foreach bit 0 1 2 3
      let level = supply * (floor(code / 2 ^ $bit) - 2 * floor(code / 2 ^ ($bit + 1)))
      alter vband$bit dc = level
    end
    tran 5p 14n 0 5p
    let vd = v(tp) - v(tn)
    meas tran slower_a when vd=0 rise=20
    meas tran slower_b when vd=0 rise=30
    let f = 10 / (slower_b - slower_a)
    if abs(f - 2.5e9) < abs($f_band - 2.5e9)
      let value = $band + 1
      set band = "$&value"
    else
      let code = $band
      foreach bit 0 1 2 3
        let level = supply * (floor(code / 2 ^ $bit) - 2 * floor(code / 2 ^ ($bit + 1)))
        alter vband$bit dc = level
      end
    end
    destroy all
  end
end
echo figure band = $band

* lock point, interpolated between vmid - 0.15 V and vmid + 0.15 V unless preset
if preset_vint > 0
  set vlock = "$&preset_vint"
else
  let value = $vmid - 0.15
  set v_low = "$&value"
  alter vint dc = $v_low
  tran 5p 14n 0 5p
  let vd = v(tp) - v(tn)
  meas tran vint_low_a when vd=0 rise=20
  meas tran vint_low_b when vd=0 rise=30
  let value = 10 / (vint_low_b - vint_low_a)
  set f_low = "$&value"
  destroy all

  let value = $vmid + 0.15
  set v_high = "$&value"
  alter vint dc = $v_high
  tran 5p 14n 0 5p
  let vd = v(tp) - v(tn)
  meas tran vint_high_a when vd=0 rise=20
  meas tran vint_high_b when vd=0 rise=30
  let value = 10 / (vint_high_b - vint_high_a)
  set f_high = "$&value"
  destroy all

  let value = $v_low + (2.5e9 - $f_low) * ($v_high - $v_low) / ($f_high - $f_low)
  if value < 0.35
    let value = 0.35
  end
  if value > supply - 0.35
    let value = supply - 0.35
  end
  set vlock = "$&value"
end
echo figure vint_lock_v = $vlock
alter vint dc = $vlock

* Pushing by the tail's reference current, 5 uA either way of its 100 uA. The bench refers the
* tail gate's noise back to a current at ib_vco through the same steps' DC transresistance, so
* that a filter between the two is counted.
alter ipush dc = -5u
tran 5p 22n 0 5p
let vd = v(tp) - v(tn)
meas tran push_low_a when vd=0 rise=10
meas tran push_low_b when vd=0 rise=50
meas tran push_low_v avg v(xvco.xcore.gate) from=push_low_a to=push_low_b
let value = 40 / (push_low_b - push_low_a)
echo figure push_low_hz = $&value
echo figure push_low_v = $&push_low_v
destroy all

alter ipush dc = 5u
tran 5p 22n 0 5p
let vd = v(tp) - v(tn)
meas tran push_high_a when vd=0 rise=10
meas tran push_high_b when vd=0 rise=50
meas tran push_high_v avg v(xvco.xcore.gate) from=push_high_a to=push_high_b
let value = 40 / (push_high_b - push_high_a)
echo figure push_high_hz = $&value
echo figure push_high_v = $&push_high_v
destroy all

* kicked run
alter ipush dc = 0
tran 2p $&kick_end 0 2p
write noise_isf.raw v(tp) v(tn)
.endc
.end
