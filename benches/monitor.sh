#!/bin/bash
# Quadrature and duty monitor on phases of known skew: the logic's search on the spacing and i duty channels
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

bench=monitor.sh
source "$(dirname "$0")/lib/common.sh"
source "$(dirname "$0")/lib/monitor.sh"

need_tools girmeas
skew=$(monitor_skew)

# The duty of i is searched at zero skew only, where the datasheet takes it from.
duty=$(awk -v s="$skew" 'BEGIN { print (s == 0) }')

# parameters, with the run's models and cells
{
  echo "* monitor bench parameters, corner $corner, written by benches/monitor.sh"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".param skew_deg=$skew period=400p edge=30p tclk=0.1n"
  echo ".param skew={skew_deg/360*period}"
  echo ".param preset_avg={vdd*(90-skew_deg)/180} preset_avgm={vdd*(90+skew_deg)/180}"
  echo ".param preset_i={vdd/2} preset_q={vdd/2} preset_ib={vdd/2} preset_qb={vdd/2}"
  echo ".csparam search_vdd={vdd} search_duty=$duty"
  echo ".csparam search_read={tclk+0.55n} search_late={tclk+2.6n}"
} > "$dir/monitor_params.sp"

# The deck runs in the run folder, where it finds monitor_params.sp, with its fixtures from beside itself.
(cd "$dir" && "$ngspice" -b "$root/benches/monitor.sp" > monitor.log 2>&1) || fail "ngspice failed on the monitor deck, see $dir/monitor.log"
check_log "$dir/monitor.log"
log=$(sed -n 's/^figure //p' "$dir/monitor.log")
[ "$(figure done "$log")" = 1 ] || fail "the search did not finish, see $dir/monitor.log"
decisions=$(grep -c "^decision_split_v = " <<<"$log" || true)
[ "$decisions" -eq $((10 + 10 * duty)) ] || fail "$decisions comparator decisions in $dir/monitor.log, $((10 + 10 * duty)) expected"
settle=$(figure dac_settle_ns "$log")
awk -v t="$settle" 'BEGIN { exit !(t > 0 && t < 12.8) }' || fail "the DAC tap took $settle ns to settle, the logic gives it 12.8 ns"
split=$(awk '$1 == "decision_split_v" { if (min == "" || $3 < min) min = $3 } END { print min }' <<<"$log")
awk -v s="$split" -v v="$vdd" 'BEGIN { exit !(s > v / 2) }' || fail "the comparator left a decision unresolved ($split V apart)"

# reference reading on the same phases
phases=$(monitor_phases)
truth=$(monitor_reference "$phases")

# code sums
sum_spacing=$(($(figure code_00 "$log") + $(figure code_01 "$log")))
reading=$(monitor_reading "$sum_spacing")
error=$(awk -v r="$reading" -v t="$truth" 'BEGIN { printf "%.4f", r - t }')

# each commutator alone and each pair, from the means of their own outputs
commutator() {
  awk -v m="$1" -v v="$vdd" -v t="$truth" 'BEGIN { printf "%.4f", 90 - 180 * m / v - t }'
}
pair=$(awk -v a="$(figure mean_ca_v "$log")" -v b="$(figure mean_cb_v "$log")" 'BEGIN { print (a + b) / 2 }')
pairm=$(awk -v a="$(figure mean_ma_v "$log")" -v b="$(figure mean_mb_v "$log")" 'BEGIN { print (a + b) / 2 }')
analog=$(awk -v x="$pair" -v y="$pairm" -v v="$vdd" -v t="$truth" 'BEGIN { printf "%.4f", 90 - 90 * (x - y + v) / v - t }')

echo "skew_deg = $skew"
echo "spacing_deg = $truth"
echo "reading_deg = $reading"
echo "read_error_deg = ${error#-}"
echo "read_error_signed_deg = $error"
echo "code_low = $(figure code_00 "$log")"
echo "code_high = $(figure code_01 "$log")"
echo "code_sum = $sum_spacing"
echo "read_a_error_deg = $(commutator "$(figure mean_ca_v "$log")")"
echo "read_b_error_deg = $(commutator "$(figure mean_cb_v "$log")")"
echo "read_pair_error_deg = $(commutator "$pair")"
echo "read_pairm_error_deg = $(commutator "$(awk -v p="$pairm" -v v="$vdd" 'BEGIN { print v - p }')")"
echo "read_analog_error_deg = $analog"
echo "duty_i_pct = $(figure duty_i_pct "$phases")"
echo "duty_mean_pct = $(awk -v m="$(figure mean_i_v "$log")" -v v="$vdd" 'BEGIN { printf "%.4f", 100 * m / v }')"
echo "phase_duty_error_pct = $(figure duty_error_pct "$phases")"
if [ "$duty" = 1 ]; then
  sum_duty=$(($(figure code_10 "$log") + $(figure code_11 "$log")))
  duty_reading=$(awk -v s="$sum_duty" 'BEGIN { printf "%.4f", (74 + s / 2) / 180 * 100 }')
  duty_error=$(awk -v r="$duty_reading" -v t="$(figure duty_i_pct "$phases")" 'BEGIN { printf "%.4f", r - t }')
  echo "duty_reading_pct = $duty_reading"
  echo "duty_read_error_pct = ${duty_error#-}"
  echo "duty_read_error_signed_pct = $duty_error"
  echo "duty_code_sum = $sum_duty"
fi
echo "decision_split_v = $split"
echo "dac_settle_ns = $settle"
echo "monitor_power_mw = $(awk -v p="$(figure monitor_power_mw "$log")" 'BEGIN { printf "%.4f", p }')"
