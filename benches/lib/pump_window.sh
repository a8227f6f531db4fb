#!/bin/bash
# Pump compliance window: output swept with up held, then with dn held, references from the bias block
# usage: pump_window.sh [pump_int|pump_prop]
set -euo pipefail

block=${1:-pump_int}
dir=${SIGNOFF_DIR:?}/${block}_window
vdd=${SIGNOFF_VDD:?}
ngspice=${NGSPICE:-ngspice}

fail() {
  echo "pump_window.sh: $*" >&2
  exit 1
}

case "$block" in
  pump_int) ref=ib_cpi prefix="" current=ii ;;
  pump_prop) ref=ib_cpp prefix=prop_ current=ip ;;
  *) fail "unknown block $block" ;;
esac
mkdir -p "$dir"
rm -f "$dir/sweep.txt" "$dir/window.log"

# out ramps from 0 to vdd between 3 us and 23 us
diode="sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
cat > "$dir/window.cir" <<EOT
* $block compliance window, corner ${SIGNOFF_CORNER:-unknown}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap
vsupply vdd 0 $vdd
ven en 0 $vdd
vhigh high 0 $vdd

* up held on a, dn held on b
xbias_a vco_a buf_a quad_a cpp_a cpi_a vmid_a vref_a en vdd 0 bias
xbias_b vco_b buf_b quad_b cpp_b cpi_b vmid_b vref_b en vdd 0 bias
xpump_a high 0 0 high out_a ${ref/ib_/}_a en 0 vdd 0 $block
xpump_b 0 high high 0 out_b ${ref/ib_/}_b en 0 vdd 0 $block

* the other references into diodes like their consumers
EOT
for side in a b; do
  for output in vco buf quad cpp cpi; do
    [ "ib_$output" = "$ref" ] && continue
    echo "xload_${output}_$side ${output}_$side ${output}_$side 0 0 $diode" >> "$dir/window.cir"
  done
done
cat >> "$dir/window.cir" <<EOT

vout_a out_a 0 pwl(0 0 3u 0 23u $vdd)
vout_b out_b 0 pwl(0 0 3u 0 23u $vdd)

.control
tran 50n 23u 0 50n
let sweep = v(out_a)
let up = i(vout_a)
let down = -i(vout_b)
wrdata $dir/sweep.txt sweep up down
.endc
.end
EOT

(cd "$dir" && "$ngspice" -b window.cir > window.log 2>&1) || fail "ngspice failed, see $dir/window.log"
if grep -Eiq "aborted|timestep too small|singular matrix|no such vector|^error" "$dir/window.log"; then
  fail "simulation trouble in $dir/window.log"
fi
[ -s "$dir/sweep.txt" ] || fail "no sweep data in $dir"

# widest window around vdd/2 where both currents stay within 10% of their mid values and 5% of each other
awk -v vdd="$vdd" -v prefix="$prefix" -v current="$current" '
  NF != 6 { bad = 1; next }
  $1 + 0 < 3e-6 { next }
  { n++; v[n] = $2; up[n] = $4; down[n] = $6 }
  END {
    if (bad || n < 300 || v[n] < 0.99 * vdd) { print "truncated or garbled sweep" > "/dev/stderr"; exit 1 }
    mid = 1
    for (k = 1; k <= n; k++) if ((v[k] - vdd / 2) ^ 2 < (v[mid] - vdd / 2) ^ 2) mid = k
    up0 = up[mid]; down0 = down[mid]
    if (up0 <= 0 || down0 <= 0) { print "no current at mid-supply" > "/dev/stderr"; exit 1 }
    for (k = 1; k <= n; k++) {
      good[k] = up[k] > 0 && down[k] > 0 &&
        (up[k] / up0 - 1) ^ 2 <= 0.01 && (down[k] / down0 - 1) ^ 2 <= 0.01 &&
        (2 * (up[k] - down[k]) / (up[k] + down[k])) ^ 2 <= 0.0025
    }
    if (!good[mid]) { print "no window: currents disagree at mid-supply" > "/dev/stderr"; exit 1 }
    low = mid; while (low > 1 && good[low - 1]) low--
    high = mid; while (high < n && good[high + 1]) high++
    printf "%scompliance_low_v = %.4f\n", prefix, v[low]
    printf "%scompliance_high_v = %.4f\n", prefix, v[high]
    printf "%s_up_ua = %.3f\n", current, up0 * 1e6
    printf "%s_dn_ua = %.3f\n", current, down0 * 1e6
  }' "$dir/sweep.txt" || fail "window measurement failed on $dir/sweep.txt"
