#!/bin/bash
# Control logic: reset test in Icarus, then ctrl's loops closed around the loop model
set -euo pipefail

bench=logic.sh
source "$(dirname "$0")/lib/common.sh"
cases=$root/tests/cases/logic

for tool in iverilog vvp cmake verilator; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for corner in tt ss ff; do
  for file in params.txt bands.csv charge.csv; do
    [ -s "$cases/$corner/$file" ] || fail "$cases/$corner/$file is missing"
  done
done

# reset test, fixed seed for the random inputs
iverilog -g2012 -o "$dir/reset.vvp" "$root"/rtl/*.sv "$root/tests/rtl/ctrl_reset_tb.sv" > "$dir/iverilog.log" 2>&1 ||
  fail "iverilog failed, see $dir/iverilog.log"
vvp -n "$dir/reset.vvp" +seed=1 > "$dir/reset.log" 2>&1 || fail "vvp failed, see $dir/reset.log"
reset=$(cat "$dir/reset.log")
samples=$(figure reset_samples "$reset")
[ "$samples" -gt 0 ] || fail "the reset test sampled no outputs"
unknown=$(figure reset_unknown_outputs "$reset")
echo "reset_samples = $samples"
echo "reset_unknown_outputs = $unknown"

# start sequence test on a divided clock with a gap between bands 7 and 8
iverilog -g2012 -o "$dir/start.vvp" "$root"/rtl/*.sv "$root/tests/rtl/ctrl_start_tb.sv" >> "$dir/iverilog.log" 2>&1 ||
  fail "iverilog failed on the start test, see $dir/iverilog.log"
vvp -n "$dir/start.vvp" > "$dir/start.log" 2>&1 || fail "vvp failed, see $dir/start.log"
start=$(cat "$dir/start.log")
rtl_cases=$(figure rtl_cases "$start")
rtl_failures=$(figure rtl_failures "$start")
[ "$rtl_cases" -gt 0 ] || fail "the start test judged no cases"

# ctrl and the bench are built here from this tree's RTL, so that the RTL
# under test is always the one beside this script, patched or not
cmake -S "$root" -B "$dir/build" -DCMAKE_BUILD_TYPE=Release > "$dir/build.log" 2>&1 ||
  fail "cmake configure failed, see $dir/build.log"
cmake --build "$dir/build" --target logic_bench -j 2 >> "$dir/build.log" 2>&1 ||
  fail "the logic bench did not build, see $dir/build.log"

# closed-loop cases
"$dir/build/bin/logic_bench" --cases "$cases" > "$dir/bench.log" 2>&1 || {
  cat "$dir/bench.log" >&2
  fail "logic_bench failed, see $dir/bench.log"
}
result=$(cat "$dir/bench.log")
grep '^case ' <<<"$start"
grep '^case ' <<<"$result"
echo "cases = $(( $(figure cases "$result") + rtl_cases ))"
echo "failures = $(( $(figure failures "$result") + rtl_failures ))"
