#!/bin/bash
# I/Q spacing of the drawn quadrature generator alone, fed as from the VCO buffer
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

bench=phases.sh
source "$(dirname "$0")/lib/common.sh"

need_tools girmeas

# Loaded level and single-ended swing at the filter input, from the quadrature bench (schematic) at each
# corner: common mode and half the peak-to-peak of bufp over its measured window.
case $corner in
  tt) level=1.213 swing=0.161 ;;
  ss) level=1.022 swing=0.125 ;;
  ff) level=1.410 swing=0.194 ;;
  *) fail "no buffer levels for corner $corner" ;;
esac

{
  echo "* phases bench, corner $corner"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/bias.spice"
  echo ".include $root/benches/phase_load.spice"
  for part in buffer spacing average mux comparator; do echo ".include $root/analog/monitor_$part.spice"; done
  echo ".include $root/benches/monitor_held.spice"
  echo ".param common_mode=$level loaded_swing=$swing swing=$swing freq=2.5e9"
  echo ".include $root/benches/phases.sp"
  echo ".end"
} > "$dir/phases.cir"
simulate phases
grep -q "^figure done = 1" "$dir/phases.log" || fail "phases.cir did not finish, see $dir/phases.log"
inputs=$(sed -n 's/^figure //p' "$dir/phases.log")

# The loaded swing must come out as asked, or the drive was not the buffer's.
awk -v p="$(figure input_swing_p_v "$inputs")" -v n="$(figure input_swing_n_v "$inputs")" -v s="$swing" \
  'BEGIN { exit !(p / 2 > 0.95 * s && p / 2 < 1.05 * s && n / 2 > 0.95 * s && n / 2 < 1.05 * s) }' ||
  fail "loaded swing $(figure input_swing_p_v "$inputs") V peak to peak against $swing V asked"

lanes=$("$bin/girmeas" quad "$dir/phases.raw" --i "v(i)" --q "v(q)" --ib "v(ib)" --qb "v(qb)" --vdd "$vdd" \
  --from 12.4n --to 24.4n) || fail "girmeas quad failed on $dir/phases.raw"
cycles=$(figure cycles "$lanes")
[ "$cycles" -ge 28 ] || fail "only $cycles cycles of i in $dir/phases.raw"

echo "spacing_error_deg = $(figure spacing_error_deg "$lanes")"
echo "spacing_rise_error_deg = $(figure spacing_rise_error_deg "$lanes")"
echo "spacing_fall_error_deg = $(figure spacing_fall_error_deg "$lanes")"
echo "duty_error_pct = $(figure duty_error_pct "$lanes")"
echo "open_swing_v = $(figure open_swing_v "$inputs")"
awk -v v="$(figure input_swing_p_v "$inputs")" 'BEGIN { printf "input_swing_mv = %.1f\n", v * 500 }'
echo "input_level_v = $(figure input_level_v "$inputs")"
