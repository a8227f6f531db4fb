#!/bin/bash
# LC VCO: 16 bands at the pump window's ends and vmid with the varactor gates settled, then Kvp, Kvi, swing and tail at the lock point.
# With "lock" the bands are searched at vmid as the logic does and only the searched band is swept.
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
scope=${1:-full}

bench="vco.sh $scope"
source "$(dirname "$0")/lib/common.sh"
case "$scope" in
  full | lock) ;;
  *) fail "unknown scope $scope (full or lock)" ;;
esac

need_tools girmeas vcoband

prop_step=0.05
int_step=0.02

# the decks' parameter include, rewritten as the bench learns each value
params() {
  {
    echo "* VCO bench parameters, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    echo ".param code = ${code:-0}"
    echo ".param vint_search_v = ${vmid:-0.9}"
    echo ".param vref_v = ${vref:-0.9} vint_lock_v = ${vlock:-0.9}"
    echo ".param prop_step_v = $prop_step int_step_v = $int_step"
    for k in 0 1 2; do
      echo ".param vint${k}_v = ${points[k]:-0.9}"
    done
  } > "$dir/vco_param.sp"
}

# The decks include vco_param.sp from the run folder and vco_fixture.sp from beside themselves.
run_deck() {
  if ! (cd "$dir" && "$ngspice" -b "$root/benches/$1.sp" > "$1.log" 2>&1); then
    fail "ngspice failed on benches/$1.sp in $dir, see $1.log"
  fi
  check_log "$dir/$1.log"
}

check_log() {
  if grep -Eiq "aborted|timestep too small|singular matrix|no such vector|^error|measurement .* failed" "$1"; then
    fail "simulation trouble in $1"
  fi
  # With bank switches on in the cold, ngspice may fall back to a transient operating point without an error.
  op_fallbacks=$((op_fallbacks + $(grep -ci "transient op" "$1" || true)))
}
op_fallbacks=0

deck_figures() { sed -n 's/^figure //p' "$dir/$1.log"; }

# frequency of one window of a raw file, with a cycle count that catches a cut-short run
frequency() {
  local result cycles
  result=$("$bin/girmeas" freq "$1" --p "v(tp)" --n "v(tn)" --from "$2" --to "$3") || fail "girmeas failed on $1"
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge "$4" ] || fail "only $cycles cycles in $1 from $2 to $3"
  figure freq_hz "$result"
}

# pump compliance window
window=$(cd "$root" && bash benches/lib/pump_window.sh) || fail "benches/lib/pump_window.sh failed"
low=$(printf "%.4f" "$(figure compliance_low_v "$window")")
high=$(printf "%.4f" "$(figure compliance_high_v "$window")")
awk -v l="$low" -v h="$high" 'BEGIN { exit !(h > l) }' || fail "empty compliance window $low to $high"
echo "compliance_low_v = $low"
echo "compliance_high_v = $high"

# bias operating point
params
run_deck vco_op
op=$(deck_figures vco_op)
vmid=$(printf "%.4f" "$(figure vmid_v "$op")")
vref=$(printf "%.4f" "$(figure vref_v "$op")")
awk -v l="$low" -v h="$high" -v m="$vmid" 'BEGIN { exit !(m > l && m < h) }' || fail "vmid $vmid lies outside the window"
echo "vmid_v = $vmid"
echo "vref_v = $vref"

# the window's low end, vmid and the high end
points=("$low" "$vmid" "$high")

# Each level is read over its last 4 ns, and once more over the 4 ns that end 5 ns earlier, to show
# that the gates settled.
level_end=(21 40 57)
table=$dir/vco_bands.txt
echo "# band vint_v freq_hz, corner ${SIGNOFF_CORNER:-unknown}, vprop at $vref" > "$table"
echo "band,vint_v,freq_hz" > "$dir/bands.csv"
settle_worst=0
read_levels() {
  local code=$1 raw=$2 k end hz early
  [ -s "$raw" ] || fail "no raw file for band $code"
  for k in 0 1 2; do
    end=${level_end[k]}
    hz=$(frequency "$raw" "$((end - 4))n" "${end}n" 7)
    early=$(frequency "$raw" "$((end - 9))n" "$((end - 5))n" 7)
    settle_worst=$(awk -v a="$hz" -v b="$early" -v w="$settle_worst" 'BEGIN { d = (a - b) / a * 100; d = d < 0 ? -d : d; print (d > w ? d : w) }')
    echo "$code ${points[k]} $hz" >> "$table"
    echo "$code,${points[k]},$hz" >> "$dir/bands.csv"
  done
}

if [ "$scope" = full ]; then
  params

  # VCO devices with their terminals as raw-file vectors, flattened from the run's netlist
  # ngspice's expanded listing was not used, because it cuts long lines and once cut a device's
  # gate and source.
  devices=$dir/vco_devices.txt
  awk -v top=xvco -f "$root/benches/lib/flatten_mos.awk" "$SIGNOFF_NETLIST" "$root/analog/lcvco.spice" \
    "$root/benches/vco_fixture.sp" > "$devices" || fail "no VCO device list from the netlist"
  {
    echo ".control"
    echo "set device_nodes = ( $(awk '{ for (k = 2; k <= 4; ++k) if ($k != "0") print $k }' "$devices" | sort -u | tr '\n' ' '))"
    echo ".endc"
  } > "$dir/vco_device_nodes.sp"

  # The sweep runs in two halves side by side, each in a folder of its own, because it is the
  # longest part of the bench and the model bench waits on it.
  rm -f "$dir"/vco_band[0-9]*
  half_jobs=()
  for first in 0 8; do
    half=$dir/bands$first
    rm -rf "$half"
    mkdir -p "$half"
    cp "$dir/vco_param.sp" "$dir/vco_device_nodes.sp" "$half/"
    echo ".param band_first = $first band_stop = $((first + 8))" > "$half/vco_band_range.sp"
    (cd "$half" && "$ngspice" -b "$root/benches/vco_bands.sp" > vco_bands.log 2>&1) &
    half_jobs+=($!)
  done
  for first in 0 8; do
    job=${half_jobs[$((first / 8))]}
    wait "$job" || fail "ngspice failed on benches/vco_bands.sp in $dir/bands$first, see vco_bands.log"
    check_log "$dir/bands$first/vco_bands.log"
    mv "$dir/bands$first"/vco_band[0-9]* "$dir/"
  done
  for code in $(seq 0 15); do
    read_levels "$code" "$dir/vco_band$code"
  done

  # largest terminal-pair voltage, every bit off and every bit on, at both ends of the window
  stress_volts=-1
  for code in 0 15; do
    for k in 0 2; do
      end=${level_end[k]}
      result=$("$bin/girmeas" stress "$dir/vco_band$code" --devices "$devices" --worst "$dir/stress_worst.txt" \
        --from "$((end - 4))n" --to "${end}n") || fail "girmeas stress failed on band $code"
      volts=$(figure device_voltage_max_v "$result")
      if awk -v a="$volts" -v b="$stress_volts" 'BEGIN { exit !(a > b) }'; then
        stress_volts=$volts
        stress_band=$code
        stress_vint=${points[k]}
        read -r stress_device stress_pair _ < "$dir/stress_worst.txt"
      fi
    done
  done
  case "$stress_pair" in
    gd) stress_pair="gate-drain" ;;
    gs) stress_pair="gate-source" ;;
    ds) stress_pair="drain-source" ;;
  esac
  printf "device_voltage_max_v = %.4f\n" "$stress_volts"
  echo "device_voltage_band = $stress_band"
  echo "device_voltage_vint_v = $stress_vint"
  echo "device_voltage_devices = $(wc -l < "$devices")"
  echo "# device_voltage_max_v: $stress_device, $stress_pair, band $stress_band, vint $stress_vint V"

  # band set, the searched band and its lock point
  status=0
  bands=$("$bin/vcoband" --table "$table" --low "$low" --high "$high" --vmid "$vmid" --curves) || status=$?
  [ "$status" = 0 ] || fail "vcoband failed on $table"
  sed 's/^kvi_mhz_per_v /kvi_window_mhz_per_v /' <<<"$bands"
  code=$(figure band_chosen "$bands")
else
  # The logic's search at vmid: bits from the MSB down, a bit kept at or above 2.5 GHz, then the
  # slower neighbour if it lands nearer.
  declare -A searched
  search_run() {
    [ -n "${searched[$1]:-}" ] && return 0
    code=$1
    params
    rm -f "$dir/vco_search"
    run_deck vco_search
    searched[$1]=$(frequency "$dir/vco_search" 20n 28n 16)
  }
  chosen=0
  for bit in 8 4 2 1; do
    trial=$((chosen | bit))
    search_run "$trial"
    awk -v f="${searched[$trial]}" 'BEGIN { exit !(f >= 2.5e9) }' && chosen=$trial
  done
  if [ "$chosen" -lt 15 ]; then
    slower=$((chosen + 1))
    search_run "$chosen"
    search_run "$slower"
    awk -v a="${searched[$chosen]}" -v b="${searched[$slower]}" \
      'BEGIN { exit !((b - 2.5e9) ^ 2 < (a - 2.5e9) ^ 2) }' && chosen=$slower
  fi
  code=$chosen
  echo "search_runs = ${#searched[@]}"
  echo "band_chosen = $code"

  params
  rm -f "$dir/vco_band"
  run_deck vco_band
  read_levels "$code" "$dir/vco_band"
  status=0
  bands=$("$bin/vcoband" --table "$table" --low "$low" --high "$high" --vmid "$vmid" --band "$code") || status=$?
  [ "$status" = 0 ] || fail "vcoband failed on $table"
  sed 's/^kvi_mhz_per_v /kvi_window_mhz_per_v /' <<<"$bands"
fi
printf "band_settle_pct = %.4f\n" "$settle_worst"
echo "op_fallbacks = $op_fallbacks"
vlock=$(figure vint_lock_v "$bands")
kvi_window=$(figure kvi_mhz_per_v "$bands")

# steps at the lock point: vprop by 50 mV at 60 ns, vint by 20 mV at 140 ns
params
run_deck vco_step
step=$(deck_figures vco_step)
raw=$dir/vco_step.raw

# frequency in 4 ns windows, 20 ns before each step and 76 ns after it
step_windows() {
  local at=$1 file=$2 start k
  : > "$file"
  for k in 5 4 3 2 1; do
    start=$(awk -v a="$at" -v k="$k" 'BEGIN { print a - 4 * k }')
    echo "$(awk -v s="$start" -v a="$at" 'BEGIN { printf "%.4e", (s + 2 - a) * 1e-9 }') $(frequency "$raw" "${start}n" "$((start + 4))n" 7)" >> "$file"
  done
  for k in $(seq 0 18); do
    start=$(awk -v a="$at" -v k="$k" 'BEGIN { print a + 0.5 + 4 * k }')
    echo "$(awk -v s="$start" -v a="$at" 'BEGIN { printf "%.4e", (s + 2 - a) * 1e-9 }') $(frequency "$raw" "${start}n" "$(awk -v s="$start" 'BEGIN { print s + 4 }')n" 7)" >> "$file"
  done
}
step_windows 60 "$dir/vco_step_prop.txt"
step_windows 140 "$dir/vco_step_int.txt"
prop=$("$bin/vcoband" --step "$dir/vco_step_prop.txt" --size "$prop_step") || fail "vcoband failed on the vprop step"
int=$("$bin/vcoband" --step "$dir/vco_step_int.txt" --size "$int_step") || fail "vcoband failed on the vint step"

awk -v f0="$(awk 'NR == 5 { print $2 }' "$dir/vco_step_prop.txt")" \
  -v kvp="$(figure gain_mhz_per_v "$prop")" -v kvp_fast="$(figure fast_gain_mhz_per_v "$prop")" \
  -v prop_settle="$(figure settle_ns "$prop")" -v prop_drift="$(figure late_drift_mhz_per_v "$prop")" \
  -v kvi="$(figure gain_mhz_per_v "$int")" -v kvi_fast="$(figure fast_gain_mhz_per_v "$int")" \
  -v int_settle="$(figure settle_ns "$int")" -v int_drift="$(figure late_drift_mhz_per_v "$int")" \
  -v kvi_window="$kvi_window" -v dp="$prop_step" -v di="$int_step" \
  -v qpb="$(figure qprop_before_c "$step")" -v qpa="$(figure qprop_after_c "$step")" \
  -v qib="$(figure qint_before_c "$step")" -v qia="$(figure qint_after_c "$step")" \
  -v hi="$(figure vd_max_v "$step")" -v lo="$(figure vd_min_v "$step")" \
  -v id="$(figure tail_a "$step")" -v vds="$(figure tail_vds_v "$step")" -v vdsat="$(figure tail_vdsat_v "$step")" \
  -v margin="$(figure tail_margin_min_v "$step")" -v isup="$(figure supply_a "$step")" -v vdd="$vdd" 'BEGIN {
  printf "f_lock_ghz = %.5f\n", f0 / 1e9
  printf "kvp_mhz_per_v = %.2f\n", kvp
  printf "kvp_fast_mhz_per_v = %.2f\n", kvp_fast
  printf "prop_settle_ns = %.2f\n", prop_settle
  printf "prop_late_drift_mhz_per_v = %.2f\n", prop_drift
  printf "kvi_mhz_per_v = %.2f\n", kvi
  printf "kvi_fast_mhz_per_v = %.2f\n", kvi_fast
  printf "int_settle_ns = %.2f\n", int_settle
  printf "int_late_drift_mhz_per_v = %.2f\n", int_drift
  printf "kvi_lock_over_window = %.3f\n", kvi / kvi_window
  printf "cvprop_varactor_f = %.4g\n", -(qpa - qpb) / dp
  printf "cvint_varactor_f = %.4g\n", -(qia - qib) / di
  printf "swing_v = %.3f\n", (hi - lo) / 2
  printf "tail_ma = %.3f\n", id * 1e3
  printf "tail_vds_v = %.3f\n", vds
  printf "tail_vdsat_v = %.3f\n", vdsat
  printf "tail_sat_margin_v = %.3f\n", margin
  printf "vco_power_mw = %.2f\n", -isup * vdd * 1e3
}'
