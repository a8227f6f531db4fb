#!/bin/bash
# LC VCO: 16 bands across the pump window, then Kvp, swing and tail on the searched band
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
ngspice=${NGSPICE:-ngspice}

bench=vco.sh
source "$root/benches/lib/common.sh"

for tool in girmeas vcoband; do
  [ -x "$bin/$tool" ] || fail "$bin/$tool is not built"
done

deck_head() {
  echo "* $1, corner ${SIGNOFF_CORNER:-unknown}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/coil.spice"
  echo ".include $root/analog/lcvco.spice"
  echo ".include $root/benches/vco_fixture.sp"
}

# frequency over the last 8 ns of one raw file, with a cycle count that catches a cut-short run
frequency() {
  local result cycles
  result=$("$bin/girmeas" freq "$1" --p "v(tp)" --n "v(tn)" --from 4n --to 12n) || fail "girmeas failed on $1"
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 15 ] || fail "only $cycles cycles in $1"
  figure freq_hz "$result"
}

band_levels() {
  local bit
  for bit in 0 1 2 3; do
    if (($1 >> bit & 1)); then
      echo "alter vband$bit dc = $vdd"
    else
      echo "alter vband$bit dc = 0"
    fi
  done
}

# pump compliance window
window=$(cd "$root" && bash benches/lib/pump_window.sh) || fail "benches/lib/pump_window.sh failed"
low=$(printf "%.4f" "$(figure compliance_low_v "$window")")
high=$(printf "%.4f" "$(figure compliance_high_v "$window")")
awk -v l="$low" -v h="$high" 'BEGIN { exit !(h > l) }' || fail "empty compliance window $low to $high"
echo "compliance_low_v = $low"
echo "compliance_high_v = $high"

# bias operating point: vmid for the search, vref for vprop
{
  deck_head "VCO bias operating point"
  echo ".control"
  echo "op"
  echo "echo figure vmid_v = \$&v(vmid)"
  echo "echo figure vref_v = \$&v(vref)"
  echo ".endc"
  echo ".end"
} > "$dir/vco_op.cir"
simulate vco_op
op=$(sed -n 's/^figure //p' "$dir/vco_op.log")
vmid=$(printf "%.4f" "$(figure vmid_v "$op")")
vref=$(printf "%.4f" "$(figure vref_v "$op")")
awk -v l="$low" -v h="$high" -v m="$vmid" 'BEGIN { exit !(m > l && m < h) }' || fail "vmid $vmid lies outside the window"
echo "vmid_v = $vmid"
echo "vref_v = $vref"

# every band at five points across the window, vmid among them, all in one run
points=($(awk -v l="$low" -v m="$vmid" -v h="$high" 'BEGIN { printf "%.4f %.4f %.4f %.4f %.4f", l, (l + m) / 2, m, (m + h) / 2, h }'))
{
  deck_head "VCO bands"
  echo ".save v(tp) v(tn)"
  echo ".control"
  echo "alter vprop dc = $vref"
  for code in $(seq 0 15); do
    band_levels "$code"
    for k in "${!points[@]}"; do
      echo "alter vint dc = ${points[k]}"
      echo "tran 5p 12n 0 5p"
      echo "write $dir/vco_band${code}_$k.raw v(tp) v(tn)"
      echo "destroy all"
    done
  done
  echo ".endc"
  echo ".end"
} > "$dir/vco_bands.cir"
rm -f "$dir"/vco_band*_?.raw
simulate vco_bands

table=$dir/vco_bands.txt
echo "# band vint_v freq_hz, corner ${SIGNOFF_CORNER:-unknown}" > "$table"
for code in $(seq 0 15); do
  for k in "${!points[@]}"; do
    hz=$(frequency "$dir/vco_band${code}_$k.raw")
    echo "$code ${points[k]} $hz" >> "$table"
  done
done

# band set and the searched band
status=0
bands=$("$bin/vcoband" --table "$table" --low "$low" --high "$high" --vmid "$vmid" --curves) || status=$?
echo "$bands"
[ "$status" = 0 ] || fail "vcoband failed on $table"
chosen=$(figure band_chosen "$bands")
vlock=$(figure vint_lock_v "$bands")

# Kvp, swing, tail and power on that band at the lock point
tail_device=m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt
vprops=($(awk -v r="$vref" 'BEGIN { printf "%.4f %.4f %.4f", r - 0.1, r, r + 0.1 }'))
{
  deck_head "VCO at the lock point"
  echo ".save v(tp) v(tn) v(xvco.xcore.tail) i(vsup) @$tail_device[id] @$tail_device[vdsat]"
  echo ".control"
  band_levels "$chosen"
  echo "alter vint dc = $vlock"
  for k in 0 1 2; do
    echo "alter vprop dc = ${vprops[k]}"
    echo "tran 5p 12n 0 5p"
    echo "write $dir/vco_lock_$k.raw v(tp) v(tn)"
    if [ "$k" = 1 ]; then
      echo "let vd = v(tp) - v(tn)"
      echo "meas tran lock_vd_max max vd from=4n to=12n"
      echo "meas tran lock_vd_min min vd from=4n to=12n"
      echo "meas tran lock_tail_id avg @$tail_device[id] from=4n to=12n"
      echo "meas tran lock_tail_vds avg v(xvco.xcore.tail) from=4n to=12n"
      echo "meas tran lock_tail_vdsat avg @$tail_device[vdsat] from=4n to=12n"
      echo "meas tran lock_supply avg i(vsup) from=4n to=12n"
      echo "echo figure vd_max_v = \$&lock_vd_max"
      echo "echo figure vd_min_v = \$&lock_vd_min"
      echo "echo figure tail_a = \$&lock_tail_id"
      echo "echo figure tail_vds_v = \$&lock_tail_vds"
      echo "echo figure tail_vdsat_v = \$&lock_tail_vdsat"
      echo "echo figure supply_a = \$&lock_supply"
    fi
    echo "destroy all"
  done
  echo ".endc"
  echo ".end"
} > "$dir/vco_lock.cir"
rm -f "$dir"/vco_lock_?.raw
simulate vco_lock

f_minus=$(frequency "$dir/vco_lock_0.raw")
f_lock=$(frequency "$dir/vco_lock_1.raw")
f_plus=$(frequency "$dir/vco_lock_2.raw")
lock=$(sed -n 's/^figure //p' "$dir/vco_lock.log")
vd_max=$(figure vd_max_v "$lock")
vd_min=$(figure vd_min_v "$lock")
tail_a=$(figure tail_a "$lock")
tail_vds=$(figure tail_vds_v "$lock")
tail_vdsat=$(figure tail_vdsat_v "$lock")
supply=$(figure supply_a "$lock")

awk -v fm="$f_minus" -v f0="$f_lock" -v fp="$f_plus" -v hi="$vd_max" -v lo="$vd_min" \
  -v id="$tail_a" -v vds="$tail_vds" -v vdsat="$tail_vdsat" -v isup="$supply" -v vdd="$vdd" 'BEGIN {
  printf "f_lock_ghz = %.4f\n", f0 / 1e9
  printf "kvp_mhz_per_v = %.2f\n", (fp - fm) / 0.2 / 1e6
  printf "swing_v = %.3f\n", (hi - lo) / 2
  printf "tail_ma = %.3f\n", id * 1e3
  printf "tail_vds_v = %.3f\n", vds
  printf "tail_vdsat_v = %.3f\n", vdsat
  printf "tail_sat_margin_v = %.3f\n", vds - vdsat
  printf "vco_power_mw = %.2f\n", -isup * vdd * 1e3
}'
