#!/bin/bash
# Quadrature generation from the LC VCO to the lanes at the lock point: spacing, duty, limiter slope, harmonics and power
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

bench=quadrature.sh
source "$(dirname "$0")/lib/common.sh"

need_tools girmeas

measure() {
  "$bin/girmeas" "$@" || fail "girmeas $1 failed on $2"
}

# wrapper of a fixture: models, cells, the run's parameters and the fixture decks
deck() {
  local title=$1 band=$2 vint=$3 bit
  shift 3
  echo "* $title, corner $corner"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/coil.spice"
  echo ".include $root/analog/lcvco.spice"
  echo ".param vint=$vint band=$band"
  for bit in 0 1 2 3; do echo ".param band$bit=$((band >> bit & 1))"; done
  echo ".include $root/benches/quadrature_vco.sp"
  for file in "$@"; do echo ".include $root/$file"; done
}

# vmid from the bias block
{
  deck "quadrature bench, bias operating point" 0 0.9
  echo "xtail ib_quad vtail vddq 0 quad_bias"
  echo ".control"
  echo "op"
  echo "echo figure vmid_v = \$&v(vmid)"
  echo "echo figure ib_quad_ua = \$&@m.xbias.xqc.msky130_fd_pr__pfet_01v8[id]"
  echo ".endc"
  echo ".end"
} > "$dir/quad_op.cir"
simulate quad_op
op=$(sed -n 's/^figure //p' "$dir/quad_op.log")
vmid=$(printf "%.4f" "$(figure vmid_v "$op")")

# frequency of one band at one vint, with the polyphase filter and the limiters' coupling capacitors as the buffer's load
frequency() {
  local band=$1 vint=$2 name result cycles
  name=quad_band${band}_$(printf "%.0f" "$(awk -v v="$vint" 'BEGIN { print v * 1e4 }')")
  {
    deck "quadrature bench, band $band at vint $vint" "$band" "$vint"
    echo "xpoly bufp bufn fi fq fib fqb vddq 0 polyphase"
    echo "cli fi 0 20f"
    echo "clq fq 0 20f"
    echo "clib fib 0 20f"
    echo "clqb fqb 0 20f"
    echo ".save v(tp) v(tn)"
    echo ".control"
    echo "tran 5p 10n 0 5p"
    echo "write $dir/$name.raw v(tp) v(tn)"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.cir"
  simulate "$name"
  result=$(measure freq "$dir/$name.raw" --p "v(tp)" --n "v(tn)" --from 4n --to 10n)
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 12 ] || fail "only $cycles cycles in $dir/$name.raw"
  figure freq_hz "$result"
}

# band search at vmid for the slowest band at or above 2.5 GHz, then the nearer of it and its slower neighbour
# The walk starts at the band that the corner's nominal run finds, so a mismatch sample usually takes two
# runs where a search from the MSB takes four. The bands' frequencies are monotonic, so both find the same band.
target=2.5e9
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

# quadgen's limiter inputs: an extracted quadgen is flat, so xlimi.gp becomes xlimi_gp
if grep -qi "xlimi_gp" "$SIGNOFF_NETLIST"; then inner=_; else inner=.; fi

# settling: 12 ns for the tank and the coupling nodes, then 21 cycles measured
# The step is 3 ps (133 a cycle), fewer than the usual 200 for edge timing. Against 2 ps it moved the
# spacing, the I to Q skew and the duty by at most 0.003 deg and 0.001% on the ss nominal run and two
# ss samples, and each of the 25 mismatch samples runs about a quarter faster.
from=12n
to=20.5n
{
  deck "quadrature bench, band $band, vint $vint V" "$band" "$vint" benches/quadrature_path.sp
  echo ".include $root/benches/phase_load.spice"
  echo ".include $root/analog/monitor_front.spice"
  # the divider has no reset, so its state is preset with i low
  for stage in 1 2 3 4; do echo ".ic v(xdiv.q$stage)=0 v(xdiv.a$stage)=$vdd v(xdiv.b$stage)=$vdd"; done
  cat <<EOF
.save v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad)
.save v(xquad.fi) v(xquad.fq) v(xquad.fib) v(xquad.fqb)
.save v(xquad.xlimi${inner}gp) v(xquad.xlimq${inner}gp) v(xquad.xlimi${inner}gn) v(xquad.xlimq${inner}gn)

.control
tran 3p $to 0 3p
let in_i = v(xquad.xlimi${inner}gp) - v(xquad.xlimi${inner}gn)
let in_q = v(xquad.xlimq${inner}gp) - v(xquad.xlimq${inner}gn)
meas tran quad_in_i pp in_i from=$from to=$to
meas tran quad_in_q pp in_q from=$from to=$to
echo figure in_i_v = \$&quad_in_i
echo figure in_q_v = \$&quad_in_q
* Each limiter sees its pair differentially, so the filter is read the same way: the common mode still
* drifts as the tank settles, and the high-pass arms sit at vss while the low-pass arms sit at the buffer's.
let filter_di = v(xquad.fib) - v(xquad.fi)
let filter_dq = v(xquad.fqb) - v(xquad.fq)
meas tran quad_dc_i avg filter_di from=$from to=$to
meas tran quad_dc_q avg filter_dq from=$from to=$to
echo figure dc_i_v = \$&quad_dc_i
echo figure dc_q_v = \$&quad_dc_q
* girmeas removes each pair's mean over its own whole cycles, as the AC-coupled limiter does
let filter_i = filter_di
let filter_q = filter_dq
let filter_ib = -filter_di
let filter_qb = -filter_dq
meas tran quad_buffer_level avg v(bufp) from=$from to=$to
meas tran quad_buffer_swing pp v(bufp) from=$from to=$to
echo figure buffer_level_v = \$&quad_buffer_level
echo figure buffer_swing_v = \$&quad_buffer_swing
meas tran quad_filter_i pp filter_di from=$from to=$to
meas tran quad_filter_q pp filter_dq from=$from to=$to
echo figure filter_i_v = \$&quad_filter_i
echo figure filter_q_v = \$&quad_filter_q
write $dir/quadrature.raw v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad) filter_i filter_q filter_ib filter_qb
.endc
.end
EOF
} > "$dir/quadrature.cir"
simulate quadrature
raw=$dir/quadrature.raw
inputs=$(sed -n 's/^figure //p' "$dir/quadrature.log")
for name in in_i_v in_q_v dc_i_v dc_q_v buffer_level_v buffer_swing_v; do figure "$name" "$inputs" > /dev/null; done

window=(--from "$from" --to "$to")
freq=$(measure freq "$raw" --p "v(tp)" --n "v(tn)" "${window[@]}")
lanes=$(measure quad "$raw" --i "v(i)" --q "v(q)" --ib "v(ib)" --qb "v(qb)" --vdd "$vdd" "${window[@]}")
filter=$(measure quad "$raw" --i filter_i --q filter_q --ib filter_ib --qb filter_qb --remove-dc cycles "${window[@]}")
h3=$(measure harmonic "$raw" --p "v(bufp)" --n "v(bufn)" --k 3 "${window[@]}")
power=$(measure power "$raw" --source vquad --vdd "$vdd" "${window[@]}")

cycles=$(figure cycles "$lanes")
[ "$cycles" -ge 20 ] || fail "only $cycles cycles of i in $raw"

echo "band = $band"
echo "vint_v = $vint"
awk -v f="$(figure freq_hz "$freq")" 'BEGIN { printf "freq_ghz = %.4f\n", f / 1e9 }'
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
low=$(awk -v a="$(figure filter_i_v "$inputs")" -v b="$(figure filter_q_v "$inputs")" 'BEGIN { print (a < b ? a : b) / 2 }')
level_db=3
{
  echo "* quadrature bench, limiter slope, corner $corner"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/benches/phase_load.spice"
  echo ".param amplitude=$low level_db=$level_db freq=2.5e9 rsource=700"
  echo ".include $root/benches/quadrature_slope.sp"
  echo ".save v(lowo) v(lowob) v(higho) v(highob)"
  echo ".control"
  echo "tran 2p 11n 0 2p"
  echo "write $dir/quadrature_slope.raw v(lowo) v(lowob) v(higho) v(highob)"
  echo ".endc"
  echo ".end"
} > "$dir/quadrature_slope.cir"
simulate quadrature_slope
levels=$(measure quad "$dir/quadrature_slope.raw" --i "v(lowo)" --q "v(higho)" --ib "v(lowob)" --qb "v(highob)" --vdd "$vdd" \
  --from 5n --to 11n)
slope=$(awk -v a="$(figure spacing_rise_iq_deg "$levels")" -v b="$(figure spacing_fall_iq_deg "$levels")" \
  -v c="$(figure spacing_rise_qib_deg "$levels")" -v d="$(figure spacing_fall_qib_deg "$levels")" -v db="$level_db" \
  'BEGIN { printf "%.4f", (a + b - c - d) / 4 / db }')

echo "limiter_slope_deg_per_db = ${slope#-}"
echo "limiter_slope_signed_deg_per_db = $slope"
