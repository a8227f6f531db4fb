#!/bin/bash
# Noise sources at the lock point: VCO impulse sensitivity and device noise, pumps, filter and bias, edges
set -euo pipefail

vdd=${SIGNOFF_VDD:?}

bench=noise.sh
source "$(dirname "$0")/lib/common.sh"

need_tools girnoise girmeas

kicks=24
kick_charge=50e-15
kick_start=10e-9
kick_spacing=3e-9
bias_points=16
flicker_hz=1e5
sense_ohm=1e6
table="1e4 3e4 1e5 3e5 1e6 3e6 1e7 3e7 1e8"

# the decks' parameter include, rewritten as the bench learns each value
params() {
  {
    echo "* noise bench parameters, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param kicks = $kicks kick_start = $kick_start kick_spacing = $kick_spacing"
    echo ".param bias_points = $bias_points flicker_hz = $flicker_hz sense_ohm = $sense_ohm"
    echo ".param preset_band = ${NOISE_BAND:--1} preset_vint = ${NOISE_VINT:-0}"
    echo ".param band_code = ${band:-0} vint_lock_v = ${vlock:-0.9} vref_v = ${vref:-0.9}"
    echo ".param tank_cm_v = ${tank_cm:-0}"
  } > "$dir/noise_param.sp"
}

# The decks include noise_param.sp from the run folder and their fixtures from beside themselves.
# A failed measurement is never a figure, and a noise analysis must not run on KLU.
run_deck() {
  local log=$dir/$1.log
  if ! (cd "$dir" && "$ngspice" -b "$root/benches/$1.sp" > "$1.log" 2>&1); then
    fail "ngspice failed on benches/$1.sp in $dir, see $1.log"
  fi
  check_log "$log"
  if grep -Eq "^ *noise " "$root/benches/$1.sp" && grep -q "Using KLU" "$log"; then
    fail "a noise analysis ran on KLU in $log"
  fi
}

deck_figures() { sed -n 's/^figure //p' "$dir/$1.log"; }

# kicks: 10 ps triangles, each a little later in the cycle than the one before
awk -v n="$kicks" -v q="$kick_charge" -v t0="$kick_start" -v step="$kick_spacing" 'BEGIN {
  width = 5e-12
  printf "ikicks tn tp pwl(0 0"
  for (k = 0; k < n; k++) {
    t = t0 + k * step + k * 400e-12 / n
    printf " %.6e 0 %.6e %.6e %.6e 0", t - width, t, q / width, t + width
    printf "%.6e\n", t > "/dev/stderr"
  }
  printf ")\n"
}' > "$dir/noise_kicks.spice" 2> "$dir/noise_kicks.txt"

# lock point, pushing and the kicked run
# NOISE_BAND and NOISE_VINT preset the band and vint, for example to the VCO bench's figures from
# the same run, in place of the deck's own search.
params
rm -f "$dir/noise_isf.raw"
run_deck noise_isf
lock=$(deck_figures noise_isf)
band=$(figure band "$lock")
vlock=$(figure vint_lock_v "$lock")
vmid=$(figure vmid_v "$lock")
vref=$(figure vref_v "$lock")
push_hz_per_a=$(awk -v a="$(figure push_low_hz "$lock")" -v b="$(figure push_high_hz "$lock")" \
  'BEGIN { printf "%.6e", (b - a) / 10e-6 }')
push_ohm=$(awk -v a="$(figure push_low_v "$lock")" -v b="$(figure push_high_v "$lock")" \
  'BEGIN { printf "%.6e", (b - a) / 10e-6 }')
awk -v z="$push_ohm" 'BEGIN { exit !(z > 0) }' || fail "the tail's gate does not rise with the current pushed into ib_vco"
echo "noise_band = $band"
echo "noise_vint_v = $vlock"

# bias points over the cycle before the first kick
"$bin/girnoise" points --raw "$dir/noise_isf.raw" --before "$kick_start" --count "$bias_points" \
  > "$dir/noise_points.txt" || fail "girnoise points failed"
[ "$(wc -l < "$dir/noise_points.txt")" -eq "$bias_points" ] || fail "expected $bias_points bias points"
awk 'NF != 4 || $1 != NR - 1 { exit 1 }' "$dir/noise_points.txt" || fail "bias points out of order in noise_points.txt"
carrier=$("$bin/girmeas" freq "$dir/noise_isf.raw" --p "v(tp)" --n "v(tn)" --from 3n --to "$kick_start") ||
  fail "girmeas failed on noise_isf.raw"
carrier_hz=$(figure freq_hz "$carrier")

# The points go to the deck as text, because ngspice prints a vector with six digits.
{
  echo "* bias points over the cycle before the first kick, and the carrier"
  echo ".control"
  echo "set carrier_hz = \"$carrier_hz\""
  awk '{ tp = tp sep "\"" $3 "\""; tn = tn sep "\"" $4 "\""; sep = " " }
    END { print "set point_tp = ( " tp " )"; print "set point_tn = ( " tn " )" }' "$dir/noise_points.txt"
  echo ".endc"
} > "$dir/noise_points.sp"

# device noise at each bias point, at the lock point
params
rm -f "$dir"/point_*.raw "$dir"/gate_*.raw "$dir/tail_reference.raw"
run_deck noise_vco
mapfile -t prop_gates < <(awk '$1 == "varactor_gate" && $2 == "prop" { print $3 }' "$dir/noise_vco.log")
mapfile -t int_gates < <(awk '$1 == "varactor_gate" && $2 == "int" { print $3 }' "$dir/noise_vco.log")
[ "${#prop_gates[@]}" -ge 2 ] && [ "${#int_gates[@]}" -ge 2 ] || fail "varactor gates not listed in noise_vco.log"

vco=$("$bin/girnoise" vco --raw "$dir/noise_isf.raw" --kicks "$dir/noise_kicks.txt" --charge "$kick_charge" \
  --points "$dir/noise_points.txt" --noise-dir "$dir" --sense-ohm "$sense_ohm" --flicker-hz "$flicker_hz" \
  --exclude m.xbias. --exclude m.xvco.xcore.xmd.) ||
  fail "girnoise vco failed"

# pumps, loop filter and bias with vprop at vref and vint at the lock point
rm -f "$dir"/loop_*.raw
run_deck noise_loop

# edges: the quadrature path from the tank to one output, and the reference buffer into the PFD
tank=$("$bin/girnoise" tank --points "$dir/noise_points.txt" --count "$bias_points" --carrier-hz "$carrier_hz") ||
  fail "girnoise tank failed"
tank_cm=$(figure tank_cm_v "$tank")
tank_slope=$(figure tank_slope_v_per_s "$tank")
awk -v s="$tank_slope" 'BEGIN { exit !(s > 0) }' || fail "the tank's differential voltage does not rise at phase 0"
params
rm -f "$dir"/edge_*.raw
run_deck noise_limiter
run_deck noise_refbuf
edges=$(deck_figures noise_limiter)
echo "limiter_i_v = $(figure limiter_i_v "$edges")"
echo "limiter_ib_v = $(figure limiter_ib_v "$edges")"
echo "refbuf_trip_v = $(figure refbuf_trip_v "$(deck_figures noise_refbuf)")"

# noise.txt for the loop model
freqs=()
for hz in $table; do freqs+=(--freq "$hz"); done
spectrum() {
  "$bin/girnoise" spectrum "$@" "${freqs[@]}" || fail "girnoise spectrum $* failed"
}
timing() {
  "$bin/girnoise" timing "$@" "${freqs[@]}" || fail "girnoise timing $* failed"
}
sense_scale=$(awk -v r="$sense_ohm" 'BEGIN { printf "%.6e", 1 / (r * r) }')
reference_slope=$(awk -v v="$vdd" 'BEGIN { printf "%.6e", v / 100e-12 }')

# The gates of a port are referred to it as the mean of their spectra, which bounds both the
# correlated case (a shared bias) and the uncorrelated one.
gate_port() {
  local name=$1 gate
  shift
  for gate in "$@"; do spectrum --raw "$dir/gate_$gate.raw" --name "$name"; done |
    awk -v n="$#" '{ sum[$1] += $3; if (!($1 in order)) { order[$1] = ++count; key[count] = $1 } }
      END { for (k = 1; k <= count; k++) printf "%s = %.6e\n", key[k], sum[key[k]] / n }'
}

{
  echo "$vco"
  echo "vco_push_hz_per_a = $push_hz_per_a"
  echo "vco_tail_gate_ohm = $push_ohm"
  spectrum --raw "$dir/tail_reference.raw" --name vco_bias_a2_per_hz \
    --scale "$(awk -v z="$push_ohm" 'BEGIN { printf "%.6e", 1 / (z * z) }')"
  spectrum --raw "$dir/loop_prop_on.raw" --minus "$dir/loop_prop_off.raw" --name pump_prop_on_a2_per_hz \
    --scale "$sense_scale"
  spectrum --raw "$dir/loop_int_on.raw" --minus "$dir/loop_int_off.raw" --name pump_int_on_a2_per_hz \
    --scale "$sense_scale"
  spectrum --raw "$dir/loop_prop_off.raw" --name filter_prop_a2_per_hz --scale "$sense_scale"
  spectrum --raw "$dir/loop_int_off.raw" --name filter_int_a2_per_hz --scale "$sense_scale"
  gate_port varactor_prop_v2_per_hz "${prop_gates[@]}"
  gate_port varactor_int_v2_per_hz "${int_gates[@]}"
  timing --raw "$dir/edge_limiter.raw" --name limiter_timing_s2_per_hz --slope "$tank_slope" \
    --carrier-hz "$carrier_hz"
  # The PFD's three switching stages and the divider's eight are taken at half the reference
  # buffer's two-inverter figure each.
  timing --raw "$dir/edge_refbuf.raw" --name pfd_timing_s2_per_hz --slope "$reference_slope" \
    --edge-hz 156.25e6 --gain-hz 1e6 --stages 2.5
  timing --raw "$dir/edge_refbuf.raw" --name divider_timing_s2_per_hz --slope "$reference_slope" \
    --edge-hz 156.25e6 --gain-hz 1e6 --stages 4
} > "$dir/noise.txt"

# the same figures on stdout, each one checked to be a number
while read -r name equals value; do
  [ "$equals" = "=" ] || fail "garbled line in noise.txt: $name $equals $value"
  figure "$name" "$name = $value" > /dev/null
done < "$dir/noise.txt"
cat "$dir/noise.txt"
