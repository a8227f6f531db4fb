#!/bin/bash
# Start-up from en low with fast_start as ctrl drives it: tail, divided clock, pump references, pushing
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

bench=startup.sh
source "$(dirname "$0")/lib/common.sh"
need_tools girmeas

measure() {
  "$bin/girmeas" "$@" || fail "girmeas $1 failed on $2"
}

# bias wait: ctrl's reset value of bias_cycles, at 12.8 ns a cycle of the reference divided by two
line="localparam logic \[7:0\] BIAS_CYCLES_RESET = 8'd([0-9]+);"
cycles=$(sed -nE "s/^[[:space:]]*$line[[:space:]]*(\/\/.*)?$/\1/p" "$root/rtl/ctrl.sv")
[ -n "$cycles" ] || fail "no BIAS_CYCLES_RESET line in rtl/ctrl.sv"
[ "$(wc -l <<<"$cycles")" = 1 ] || fail "more than one BIAS_CYCLES_RESET line in rtl/ctrl.sv"
[ "$cycles" -ge 1 ] && [ "$cycles" -le 255 ] || fail "BIAS_CYCLES_RESET = $cycles does not fit the 8-bit register"
# ctrl drops fast_start 4 cycles after the wait's count, behind its reset synchroniser and state change
wait_s=$(awk -v n="$cycles" 'BEGIN { printf "%.6e", (n + 4) * 12.8e-9 }')

# en rises at t_en in every start-up run
t_en=10e-9
open_s=$(awk -v a="$t_en" -v w="$wait_s" 'BEGIN { printf "%.6e", a + w }')

# run DECK in its own folder NAME under a generated setup.spice, then check its log
run_deck() {
  local name=$1 deck=$2 line
  shift 2
  mkdir -p "$dir/$name"
  {
    echo "* $name, corner $corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    echo ".include $root/benches/phase_load.spice"
    for line in "$@"; do echo ".param $line"; done
  } > "$dir/$name/setup.spice"
  run_in_folder "$dir/$name" "$root/benches/$deck"
}

# Run 1, long and cheap: bias, vco_core on a held tank and both pumps parked, to 10 us after fast_start
# falls, so the last microsecond gives the settled values.
stop_s=$(awk -v o="$open_s" 'BEGIN { printf "%.6e", o + 10e-6 }')
final="--final-from $(awk -v s="$stop_s" 'BEGIN { printf "%.6e", s - 1.01e-6 }') --final-to $(awk -v s="$stop_s" 'BEGIN { printf "%.6e", s - 10e-9 }')"
run_deck tail startup_tail.sp "t_en=$t_en" "wait_s=$wait_s" "stop_s=$stop_s"
raw=$dir/tail/startup_tail.raw
tail_vector="i(@m.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id])"
tail=$(measure settle "$raw" --signal "$tail_vector" --tol 0.01 $final --start "$t_en" \
  --at "$(awk -v o="$open_s" 'BEGIN { printf "%.6e", o + 1e-6 }')" --csv "$dir/startup_tail.csv")
# The replica amplifiers' outputs (amp) are read against 1% of their final voltage. The pump currents
# they set are printed beside them, because the preset leaves them 1 to 2.5% off until it is released.
replica=$(measure settle "$raw" --signal "v(xpump_prop.amp)" --signal "v(xpump_int.amp)" --tol 0.01 $final --start "$t_en")
currents=$(measure settle "$raw" --signal "i(@m.xpump_prop.xps.msky130_fd_pr__pfet_01v8[id])" \
  --signal "i(@m.xpump_int.xps.msky130_fd_pr__pfet_01v8[id])" --tol 0.01 $final --start "$t_en")

# figures of the first run, printed before the chain so that a chain that never runs still leaves them
printf "bias_cycles = %d\n" "$cycles"
awk -v n="$cycles" 'BEGIN { printf "bias_wait_us = %.4f\n", n * 0.0128 }'
awk -v s="$(figure settle_s "$tail")" 'BEGIN { printf "tail_settle_us = %.4f\n", s * 1e6 }'
printf "tail_final_ma = %.4f\n" "$(awk -v f="$(figure final "$tail")" 'BEGIN { print f * 1e3 }')"
printf "tail_open_error_pct = %.4f\n" "$(figure error_at_pct "$tail")"
printf "tail_open_error_signed_pct = %.4f\n" "$(figure error_at_signed_pct "$tail")"
awk -v s="$(figure settle_s "$replica")" 'BEGIN { printf "replica_settle_us = %.4f\n", s * 1e6 }'
awk -v s="$(figure settle_s "$currents")" 'BEGIN { printf "pump_current_settle_us = %.4f\n", s * 1e6 }'

# Runs 2 and 3: pushing on band 8, the same run with and without 1 uA (1%) more tail reference, read
# over the same window so that the tank's own drift after the kick cancels
for step in 0 1u; do
  run_deck "push_$step" startup_push.sp "step_a=$step" "stop_s=100n"
done
before=$(measure freq "$dir/push_0/startup_push.raw" --p "v(tp)" --n "v(tn)" --from 60n --to 100n)
after=$(measure freq "$dir/push_1u/startup_push.raw" --p "v(tp)" --n "v(tn)" --from 60n --to 100n)
tail_before=$(awk '$1 == "push_tail" && $2 == "=" { print $3 }' "$dir/push_0/run.log")
tail_after=$(awk '$1 == "push_tail" && $2 == "=" { print $3 }' "$dir/push_1u/run.log")
[ -n "$tail_before" ] && [ -n "$tail_after" ] || fail "no tail current measure in the pushing runs' logs"

awk -v f0="$(figure freq_hz "$before")" -v f1="$(figure freq_hz "$after")" -v i0="$tail_before" -v i1="$tail_after" '
  BEGIN {
    if (!(i1 > i0) || f0 <= 0) exit 1
    printf "pushing_ppm_per_pct = %.2f\n", (f1 / f0 - 1) * 1e6 / ((i1 / i0 - 1) * 100)
  }' || fail "the tail step did not raise the tail current"

# Run 4, short: the whole clock chain on band 8, read at the logic's clk_div pin. Every VCO cycle
# costs, so it stops 150 ns after the tail has settled (at least 450 ns after en), which leaves the
# divided clock's last 8 periods, the final rate, at the settled tail. A clock that starts later than
# that is run again to 120 ns past the bias wait, so that a start inside the wait is still measured.
chain_s=$(awk -v a="$t_en" -v s="$(figure settle_s "$tail")" 'BEGIN { t = s + 150e-9; if (t < 450e-9) t = 450e-9; printf "%.6e", a + t }')
run_deck chain startup_chain.sp "t_en=$t_en" "wait_s=$wait_s" "stop_s=$chain_s"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
chain=chain
if ! "$bin/girmeas" clockrun "$dir/chain/startup_chain.raw" --p "v(clk_div)" --level "$half" --tol 0.01 --last 8 \
    --start "$t_en" > /dev/null 2>&1; then
  chain=chain_wait
  run_deck "$chain" startup_chain.sp "t_en=$t_en" "wait_s=$wait_s" \
    "stop_s=$(awk -v o="$open_s" 'BEGIN { printf "%.6e", o + 120e-9 }')"
fi
echo "chain_runs = $([ "$chain" = chain ] && echo 1 || echo 2)"
clock=$(measure clockrun "$dir/$chain/startup_chain.raw" --p "v(clk_div)" --level "$half" --tol 0.01 --last 8 --start "$t_en")
logic_clock=$(measure freq "$dir/$chain/startup_chain.raw" --p "v(clk_ref)" --level "$half" --from 100n)

# figures of the chain
awk -v s="$(figure run_s "$clock")" 'BEGIN { printf "clock_run_us = %.4f\n", s * 1e6 }'
awk -v p="$(figure period_s "$clock")" 'BEGIN { printf "clock_final_mhz = %.3f\n", 1e-6 / p }'
awk -v f="$(figure freq_hz "$logic_clock")" 'BEGIN { printf "clk_ref_mhz = %.4f\n", f * 1e-6 }'
