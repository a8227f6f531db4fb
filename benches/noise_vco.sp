* VCO device noise at bias points across the cycle
.include noise_param.sp
.include noise_fixture.sp

* Tank nodes held at one bias point, differential short-circuit current sensed on v(sense). The
* sense resistor is noiseless (noisy=0), so that only the circuit is read.
vholdp tp 0 dc 0 ac 1
vholdn tn 0 dc 0
fsensep sense 0 vholdp 0.5
fsensen sense 0 vholdn -0.5
rsense sense 0 {sense_ohm} noisy=0
.options sparse

* bias points and the carrier from the kicked run
.include noise_points.sp

.csparam supply = {vdd}
.csparam band_code = {band_code}
.csparam vint_lock = {vint_lock_v}
.csparam vprop_lock = {vref_v}
.csparam bias_points = {bias_points}
.csparam flicker_hz = {flicker_hz}

.control

* lock point
* The lock point goes to alter as text, as the kicked run printed it, so that every source holds
* exactly the value that run found.
foreach bit 0 1 2 3
  if floor(band_code / 2 ^ $bit) - 2 * floor(band_code / 2 ^ ($bit + 1)) > 0
    alter vband$bit dc = $&supply
  else
    alter vband$bit dc = 0
  end
end
alter vint dc = $&vint_lock
alter vprop dc = $&vprop_lock

* varactor gates, as nodes of the whole VCO
set prop_gates = ( xvco.xprop.gap xvco.xprop.gan xvco.xprop.gbp xvco.xprop.gbn )
set int_gates = ( xvco.xint.gap xvco.xint.gan xvco.xint.gbp xvco.xint.gbn )

* The tail's gate and the varactor gates are read once, at the first point, on their bias networks.
let point = 0
while point < bias_points
  let item = point + 1
  set entry = "$&item"
  set index = "$&point"
  alter vholdp dc = $point_tp[$entry]
  alter vholdn dc = $point_tn[$entry]
  noise v(sense) vholdp lin 1 $carrier_hz $carrier_hz
  write point_{$index}_carrier.raw
  destroy all
  noise v(sense) vholdp lin 1 $&flicker_hz $&flicker_hz 1
  write point_{$index}_flicker.raw
  destroy all
  if point = 0
    noise v(xvco.xcore.gate) vholdp dec 10 1e3 1e9
    setplot noise1
    write tail_reference.raw
    destroy all
    foreach gate $prop_gates
      echo varactor_gate prop $gate
    end
    foreach gate $int_gates
      echo varactor_gate int $gate
    end
    foreach gate $prop_gates $int_gates
      noise v($gate) vholdp dec 10 1e3 1e9
      setplot noise1
      write gate_{$gate}.raw
      destroy all
    end
  end
  let point = point + 1
end
.endc
.end
