#!/bin/bash
# Quadrature generation from the LC VCO to the lanes at the lock point: spacing, duty, missed cycles, limiter slope, harmonics and power
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

bench=quadrature.sh
source "$(dirname "$0")/lib/common.sh"

need_tools girmeas

measure() {
  "$bin/girmeas" "$@" || fail "girmeas $1 failed on $2"
}

# The main deck settles for 12 ns (the tank and the coupling nodes) and 21 cycles are measured. Its step
# is 3 ps (133 a cycle), fewer than the usual 200 for edge timing. Against 2 ps it moved the spacing,
# the I to Q skew and the duty by at most 0.003 deg and 0.001% on the ss nominal run and two ss
# samples, and each of the 25 mismatch samples runs about a quarter faster.
target=2.5e9
settle=12n
stop=20.5n
level_db=3

# An extracted quadgen is flat, so the limiters' gates xlimi.gp become xlimi_gp.
if grep -qi "xlimi_gp" "$SIGNOFF_NETLIST"; then inner=_; else inner=.; fi

# the decks' parameter include: models, cells, the VCO's parents and the run's values
params() {
  local band=$1 vint=$2 bit
  {
    echo "* quadrature bench parameters, corner $corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    echo ".param vint=$vint band=$band"
    for bit in 0 1 2 3; do echo ".param band$bit=$((band >> bit & 1))"; done
    echo ".param amplitude=${amplitude:-0} level_db=$level_db freq=$target"
    echo ".control"
    echo "set settle = \"$settle\""
    echo "set stop = \"$stop\""
    echo "set inner = \"$inner\""
    echo ".endc"
  } > "$dir/quadrature_param.sp"
}

# A deck runs in the run folder, where it finds quadrature_param.sp, with its fixtures from beside itself.
run_deck() {
  local deck=$1 log=$dir/${2:-$1}.log
  if ! (cd "$dir" && "$ngspice" -b "$root/benches/$deck.sp" > "$log" 2>&1); then
    fail "ngspice failed on benches/$deck.sp in $dir, see $log"
  fi
  check_log "$log"
  grep -q "^figure done = 1" "$log" || fail "benches/$deck.sp did not finish, see $log"
}

# vmid from the bias block
params 0 0.9
run_deck quadrature_op
op=$(sed -n 's/^figure //p' "$dir/quadrature_op.log")
vmid=$(printf "%.4f" "$(figure vmid_v "$op")")

# frequency of one band at one vint, with the polyphase filter and the limiters' coupling capacitors as the buffer's load
frequency() {
  local band=$1 vint=$2 name result cycles
  name=quad_band${band}_$(printf "%.0f" "$(awk -v v="$vint" 'BEGIN { print v * 1e4 }')")
  params "$band" "$vint"
  rm -f "$dir/quadrature_band.raw"
  run_deck quadrature_band "$name"
  mv "$dir/quadrature_band.raw" "$dir/$name.raw"
  result=$(measure freq "$dir/$name.raw" --p "v(tp)" --n "v(tn)" --from 4n --to 10n)
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 12 ] || fail "only $cycles cycles in $dir/$name.raw"
  figure freq_hz "$result"
}

# band search at vmid for the slowest band at or above 2.5 GHz, then the nearer of it and its slower neighbour
# The walk starts at the band that the corner's nominal run finds, so a mismatch sample usually takes two
# runs where a search from the MSB takes four. The bands' frequencies are monotonic, so both find the same band.
declare -A hz
above() { awk -v f="$1" -v t="$target" 'BEGIN { exit !(f >= t) }'; }
case $corner in
  tt) band=6 ;;
  ss) band=3 ;;
  ff) band=10 ;;
  *) band=8 ;;
esac
hz[$band]=$(frequency "$band" "$vmid")
if above "${hz[$band]}"; then
  while ((band < 15)); do
    hz[$((band + 1))]=$(frequency "$((band + 1))" "$vmid")
    above "${hz[$((band + 1))]}" || break
    band=$((band + 1))
  done
else
  while ((band > 0)) && ! above "${hz[$band]}"; do
    band=$((band - 1))
    hz[$band]=$(frequency "$band" "$vmid")
  done
fi
if ((band < 15)); then
  slower=$((band + 1))
  [ -n "${hz[$band]:-}" ] || hz[$band]=$(frequency "$band" "$vmid")
  [ -n "${hz[$slower]:-}" ] || hz[$slower]=$(frequency "$slower" "$vmid")
  if awk -v a="${hz[$band]}" -v b="${hz[$slower]}" -v t="$target" 'BEGIN { exit !(t - b < a - t) }'; then
    band=$slower
  fi
fi

# lock point: vint for 2.5 GHz on that band, a step along a typical Kvi and then a secant step
vint_a=$vmid
hz_a=${hz[$band]}
vint_b=$(awk -v v="$vint_a" -v f="$hz_a" -v t="$target" 'BEGIN { printf "%.4f", v + (t - f) / 180e6 }')
hz_b=$(frequency "$band" "$vint_b")
vint=$(awk -v a="$vint_a" -v fa="$hz_a" -v b="$vint_b" -v fb="$hz_b" -v t="$target" \
  'BEGIN { if (fb == fa) { print b; exit } v = b + (t - fb) * (b - a) / (fb - a == 0 ? 1 : fb - fa); printf "%.4f", v }')
awk -v v="$vint" -v d="$vdd" 'BEGIN { exit !(v > 0.1 && v < d - 0.1) }' || fail "lock point vint $vint lies outside the supply"

# lanes, filter, buffer and power at the lock point
params "$band" "$vint"
run_deck quadrature_main quadrature
raw=$dir/quadrature.raw
inputs=$(sed -n 's/^figure //p' "$dir/quadrature.log")
for name in in_i_v in_q_v dc_i_v dc_q_v buffer_level_v buffer_swing_v; do figure "$name" "$inputs" > /dev/null; done

window=(--from "$settle" --to "$stop")
freq=$(measure freq "$raw" --p "v(tp)" --n "v(tn)" "${window[@]}")
filter=$(measure quad "$raw" --i filter_i --q filter_q --ib filter_ib --qb filter_qb --remove-dc cycles "${window[@]}")
h3=$(measure harmonic "$raw" --p "v(bufp)" --n "v(bufn)" --k 3 "${window[@]}")
power=$(measure power "$raw" --source vquad --vdd "$vdd" "${window[@]}")

# every phase once a VCO cycle
phases=(--clock "v(i)" --clock "v(q)" --clock "v(ib)" --clock "v(qb)")
counts=$(measure cycles "$raw" --ref-p "v(tp)" --ref-n "v(tn)" "${phases[@]}" --vdd "$vdd" "${window[@]}")
cycles=$(figure cycles "$counts")
[ "$cycles" -ge 18 ] || fail "only $cycles VCO cycles judged in $raw"

# Spacing and duty need one edge of every phase in every cycle. Phases that miss or add cycles leave
# them out, with the reason on stderr, so that their rows fail as unmeasured beside the missed-cycle row.
# lanes_read prints girmeas quad's figures, or nothing when the missed cycles explain its failure.
lanes_read() {
  local raw=$1 missed=$2 result
  shift 2
  if result=$("$bin/girmeas" quad "$raw" "$@" 2> "$dir/quad.err"); then
    echo "$result"
  elif [ "$missed" -gt 0 ]; then
    echo "$bench: $missed missed or extra cycles in $raw, so no spacing is read from it: $(head -1 "$dir/quad.err")" >&2
  else
    fail "girmeas quad failed on $raw: $(head -1 "$dir/quad.err")"
  fi
}
lanes=$(lanes_read "$raw" "$(figure missed_cycles "$counts")" --i "v(i)" --q "v(q)" --ib "v(ib)" --qb "v(qb)" --vdd "$vdd" \
  "${window[@]}")
if [ -n "$lanes" ]; then
  lane_cycles=$(figure cycles "$lanes")
  [ "$lane_cycles" -ge 20 ] || fail "only $lane_cycles cycles of i in $raw"
fi

echo "band = $band"
echo "vint_v = $vint"
awk -v f="$(figure freq_hz "$freq")" 'BEGIN { printf "freq_ghz = %.4f\n", f / 1e9 }'
if [ -n "$lanes" ]; then
  echo "spacing_error_deg = $(figure spacing_error_deg "$lanes")"
  echo "spacing_rise_error_deg = $(figure spacing_rise_error_deg "$lanes")"
  echo "spacing_fall_error_deg = $(figure spacing_fall_error_deg "$lanes")"
  for pair in iq qib ibqb qbi; do
    for edge in rise fall; do
      awk -v v="$(figure "spacing_${edge}_${pair}_deg" "$lanes")" -v n="spacing_${edge}_${pair}_signed_deg" \
        'BEGIN { printf "%s = %.4f\n", n, v - 90 }'
    done
  done
  echo "duty_error_pct = $(figure duty_error_pct "$lanes")"
fi
echo "missed_cycles = $(figure missed_cycles "$counts")"
for phase in i q ib qb; do echo "missed_cycles_$phase = $(figure "missed_cycles_$phase" "$counts")"; done
echo "buffer_h3_pct = $(figure h3_pct "$h3")"
echo "filter_spacing_error_deg = $(figure spacing_error_deg "$filter")"
awk -v a="$(figure in_i_v "$inputs")" -v b="$(figure in_q_v "$inputs")" -v fi="$(figure filter_i_v "$inputs")" \
  -v fq="$(figure filter_q_v "$inputs")" 'BEGIN {
    printf "limiter_in_i_mv = %.1f\nlimiter_in_q_mv = %.1f\n", a * 500, b * 500
    printf "filter_i_mv = %.1f\nfilter_q_mv = %.1f\n", fi * 500, fq * 500
    printf "limiter_in_ratio_db = %.2f\n", 20 * log(a / b) / log(10) }'
awk -v l="$(figure buffer_level_v "$inputs")" -v s="$(figure buffer_swing_v "$inputs")" \
  'BEGIN { printf "buffer_level_v = %.4f\nbuffer_swing_v = %.4f\n", l, s / 2 }'
echo "quad_power_mw = $(figure power_mw "$power")"
echo "ib_quad_ua = $(awk -v i="$(figure ib_quad_ua "$op")" 'BEGIN { printf "%.2f", (i < 0 ? -i : i) * 1e6 }')"

# A mismatch sample serves the spacing, duty and random skew rows; the slope is judged on the corners.
[ -z "${SIGNOFF_SEED:-}" ] || exit 0

# limiter slope: two limiters on sines 3 dB apart, the smaller at the smaller filter output and the larger
# a quarter cycle later, read as the I to Q spacing of their outputs
amplitude=$(awk -v a="$(figure filter_i_v "$inputs")" -v b="$(figure filter_q_v "$inputs")" 'BEGIN { print (a < b ? a : b) / 2 }')
params "$band" "$vint"
run_deck quadrature_slope
raw=$dir/quadrature_slope.raw
limiters=(--clock "v(lowo)" --clock "v(lowob)" --clock "v(higho)" --clock "v(highob)")
counts=$(measure cycles "$raw" --ref-p "v(lowp)" --ref-n "v(lown)" "${limiters[@]}" --vdd "$vdd" --from 5n --to 11n)
missed=$(figure missed_cycles "$counts")
echo "slope_missed_cycles = $missed"

# A slope read from limiters that miss cycles means nothing. It is printed whenever it can be read and
# the missed-cycle row fails that run; when the missed cycles leave no spacing to read, it is left out.
levels=$(lanes_read "$raw" "$missed" --i "v(lowo)" --q "v(higho)" --ib "v(lowob)" --qb "v(highob)" --vdd "$vdd" \
  --from 5n --to 11n)
[ -n "$levels" ] || exit 0
slope=$(awk -v a="$(figure spacing_rise_iq_deg "$levels")" -v b="$(figure spacing_fall_iq_deg "$levels")" \
  -v c="$(figure spacing_rise_qib_deg "$levels")" -v d="$(figure spacing_fall_qib_deg "$levels")" -v db="$level_db" \
  'BEGIN { printf "%.4f", (a + b - c - d) / 4 / db }')

echo "limiter_slope_deg_per_db = ${slope#-}"
echo "limiter_slope_signed_deg_per_db = $slope"
