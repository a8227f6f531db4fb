#!/bin/bash
# Pumps, bias and loop filter: compliance, Ip*Rp, bias operating point and start-up, ripple at zero phase error
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
ngspice=${NGSPICE:-ngspice}

bench=pump.sh
source "$root/benches/lib/common.sh"

# pump decks also fail on a measurement that found nothing
simulate_checked() {
  simulate "$1"
  if grep -Eiq "measurement.*failed" "$dir/$1.log"; then
    fail "a measurement failed in $dir/$1.log"
  fi
}

# every figure a deck echoes as "figure name = value", each one required
deck_figures() {
  local log=$1 name
  shift
  for name in "$@"; do
    figure "$name" "$(sed -n 's/^figure //p' "$log")" > /dev/null
  done
  sed -n 's/^figure //p' "$log"
}

header() {
  echo "* $1, corner ${SIGNOFF_CORNER:-unknown}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".options method=trap"
}

diode="sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"

# proportional pump window
window=$(bash "$root/benches/lib/pump_window.sh" pump_prop) || fail "pump window failed"
ip_up=$(figure ip_up_ua "$window")
ip_dn=$(figure ip_dn_ua "$window")
echo "ip_up_ua = $ip_up"
echo "ip_dn_ua = $ip_dn"
echo "prop_compliance_low_v = $(figure prop_compliance_low_v "$window")"
echo "prop_compliance_high_v = $(figure prop_compliance_high_v "$window")"

# bias operating point, enabled and disabled, and Rp
# hold is high in both filters because vint has no other DC path
{
  header "bias operating point and Rp"
  cat <<EOT
vbias vdd_bias 0 $vdd
vsupply vdd 0 $vdd
ven en 0 $vdd
xbias vco buf quad cpp cpi vmid vref en vdd_bias 0 bias
vsense_vco vco vco_load 0
xload_vco vco_load vco_load 0 0 $diode
xload_buf buf buf 0 0 $diode
xpump_prop 0 vdd 0 vdd vprop cpp vdd vdd 0 pump_prop
xpump_int 0 vdd 0 vdd vint cpi vdd vdd 0 pump_int
xfilter vprop vint vref vmid vdd vdd 0 loop_filter

* Rp alone, 0.1 V across it
xrp rp_top rp_int rp_bottom rp_bottom vdd vdd 0 loop_filter
vrp_top rp_top 0 1.0
vrp_bottom rp_bottom 0 0.9
.control
op
let ib_vco = 1e6*i(vsense_vco)
echo figure ib_vco_ua = \$&ib_vco
let power = -1e3*$vdd*i(vbias)
echo figure bias_power_mw = \$&power
echo figure vref_v = \$&v(vref)
echo figure vmid_v = \$&v(vmid)
let rp = 1e-3*0.1/i(vrp_bottom)
echo figure rp_kohm = \$&rp
alter ven dc = 0
op
let off = -1e6*i(vbias)
echo figure bias_off_ua = \$&off
.endc
.end
EOT
} > "$dir/pump_op.cir"
simulate_checked pump_op
op=$(deck_figures "$dir/pump_op.log" ib_vco_ua bias_power_mw vref_v vmid_v rp_kohm bias_off_ua)
for name in ib_vco_ua bias_power_mw vref_v vmid_v bias_off_ua; do
  printf "%s = %.4g\n" "$name" "$(figure $name "$op")"
done
rp=$(figure rp_kohm "$op")
awk -v up="$ip_up" -v dn="$ip_dn" -v rp="$rp" 'BEGIN { printf "ip_rp_v = %.4f\n", (up + dn) / 2 * 1e-6 * rp * 1e3 }'

# small-signal capacitance on vprop: Cr, the idle proportional pump and the varactors on a tank held at mid-supply
{
  header "vprop capacitance"
  cat <<EOT
vsupply vdd 0 $vdd
ven en 0 $vdd
xbias vco buf quad cpp cpi vmid vref en vdd 0 bias
xload_vco vco vco 0 0 $diode
xload_buf buf buf 0 0 $diode
xload_cpi cpi cpi 0 0 $diode
vprop_source vprop 0 dc $(figure vref_v "$op") ac 1
xpump_prop 0 vdd 0 vdd vprop cpp en vdd 0 pump_prop
xfilter vprop vint vref vmid vdd vdd 0 loop_filter
vtank tank 0 {vdd/2}
xvarprop tank tank vprop vdd 0 vco_varprop
.control
ac lin 1 10meg 10meg
let cap = -1e12*imag(i(vprop_source))/(2*pi*10e6)
echo figure vprop_cap_pf = \$&cap
.endc
.end
EOT
} > "$dir/pump_cap.cir"
simulate_checked pump_cap
cap=$(deck_figures "$dir/pump_cap.log" vprop_cap_pf)
printf "vprop_cap_pf = %.4g\n" "$(figure vprop_cap_pf "$cap")"

# start-up: vdd ramps in 1 us with en tied to it, the time until every reference is within 5% of its final value
{
  header "bias start-up"
  cat <<EOT
vbias vdd_bias 0 pwl(0 0 1u $vdd)
ren vdd_bias en 10k
xbias vco buf quad cpp cpi vmid vref en vdd_bias 0 bias
vsense_vco vco vco_load 0
xload_vco vco_load vco_load 0 0 $diode
xload_buf buf buf 0 0 $diode
vsense_cpp cpp cpp_load 0
xload_cpp cpp_load cpp_load 0 0 $diode
.control
tran 1n 6u 0 5n
meas tran vco_final find i(vsense_vco) at=6u
meas tran cpp_final find i(vsense_cpp) at=6u
meas tran vref_final find v(vref) at=6u
let vco_low = 0.95*vco_final
let cpp_low = 0.95*cpp_final
let vref_low = 0.95*vref_final
meas tran vco_settled when i(vsense_vco)=\$&vco_low rise=last
meas tran cpp_settled when i(vsense_cpp)=\$&cpp_low rise=last
meas tran vref_settled when v(vref)=\$&vref_low rise=last
let start = 1e6*max(max(vco_settled, cpp_settled), vref_settled)
let vco_ua = 1e6*vco_final
echo figure bias_start_us = \$&start
echo figure bias_start_vco_ua = \$&vco_ua
.endc
.end
EOT
} > "$dir/pump_start.cir"
simulate_checked pump_start
start=$(deck_figures "$dir/pump_start.log" bias_start_us bias_start_vco_ua)
# a reference that never comes up leaves no crossing, or one that is still far from the operating point
vco_start=$(figure bias_start_vco_ua "$start")
ib_vco=$(figure ib_vco_ua "$op")
awk -v a="$vco_start" -v b="$ib_vco" 'BEGIN { exit !(a > 0.9 * b && a < 1.1 * b) }' ||
  fail "ib_vco after start-up is $vco_start uA against $ib_vco uA at the operating point"
printf "bias_start_us = %.4g\n" "$(figure bias_start_us "$start")"

# ripple: refbuf and PFD drive both pumps into the filter at zero phase error for 40 reference cycles
# div comes through a second refbuf from an identical source, so its edges reach the PFD with the same delay
period=6.4e-9
first=10e-9
stop=$(awk -v p=$period -v f=$first 'BEGIN { printf "%.6g", f + 40 * p }')
from=$(awk -v p=$period -v s="$stop" 'BEGIN { printf "%.6g", s - 10 * p }')
inside=$(awk -v f="$from" 'BEGIN { printf "%.6g", f + 20e-12 }')
half=$(awk -v p=$period 'BEGIN { printf "%.6g", p / 2 - 40e-12 }')
{
  header "pumps and filter at zero phase error"
  cat <<EOT
vsupply vdd 0 $vdd
ven en 0 $vdd
xbias vco buf quad cpp cpi vmid vref en vdd 0 bias
xload_vco vco vco 0 0 $diode
xload_buf buf buf 0 0 $diode

* reference and divided clock, 40 ps edges through 200 Ohm
vref_source ref_source 0 pulse(0 $vdd $first 40p 40p $half $period)
vdiv_source div_source 0 pulse(0 $vdd $first 40p 40p $half $period)
rref_source ref_source ref_in 200
rdiv_source div_source div_in 200
xrefbuf ref_in refp vdd 0 refbuf
xdivbuf div_in div vdd 0 refbuf
xpfd refp div up upb dn dnb vdd 0 pfd

* pumps and filter, hold released at 5 ns
vhold hold_source 0 pwl(0 $vdd 4n $vdd 5n 0)
rhold hold_source hold 1k
xpump_prop up upb dn dnb vprop cpp en vdd 0 pump_prop
xpump_int up upb dn dnb vint cpi en vdd 0 pump_int
xfilter vprop vint vref vmid hold vdd 0 loop_filter

* varactors on a tank held at mid-supply
vtank tank 0 {vdd/2}
xvarprop tank tank vprop vdd 0 vco_varprop
xvarint tank tank vint vdd 0 vco_varint

* estimated wire loads, about 100 um of routing each at 0.1 fF/um
cw_refp refp 0 10f
cw_div div 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vprop vprop 0 10f
cw_vint vint 0 10f

.control
tran 2p $stop $from 20p
meas tran ripple_pp pp v(vprop) from=$from to=$stop
meas tran vprop_mean avg v(vprop) from=$from to=$stop
meas tran vint_start find v(vint) at=$inside
meas tran vint_stop find v(vint) at=$stop
let pp = 1e3*ripple_pp
let drift = 1e3*(vint_stop - vint_start)
echo figure vprop_ripple_mv = \$&pp
echo figure vprop_mean_v = \$&vprop_mean
echo figure vint_drift_mv = \$&drift

* fundamental over exactly 10 cycles on an even time grid
linearize v(vprop)
let phase = 2*pi*(time - $from)/$period
let ac = v(vprop) - mean(v(vprop))
let in_phase = mean(ac*cos(phase))
let quadrature = mean(ac*sin(phase))
let fund = 2e3*sqrt(in_phase^2 + quadrature^2)
echo figure vprop_ripple_fund_mv = \$&fund
.endc
.end
EOT
} > "$dir/pump_ripple.cir"
simulate_checked pump_ripple
ripple=$(deck_figures "$dir/pump_ripple.log" vprop_ripple_mv vprop_ripple_fund_mv vint_drift_mv)
for name in vprop_ripple_mv vprop_ripple_fund_mv vint_drift_mv; do
  printf "%s = %.4g\n" "$name" "$(figure $name "$ripple")"
done

# Kvp on the band the search would pick, vint at vmid and vprop at vref +- 0.1 V
[ -x "$bin/girmeas" ] || fail "$bin/girmeas is not built"
vref=$(figure vref_v "$op")
vmid=$(figure vmid_v "$op")
declare -A measured

vco_run() {
  local name=$1 code=$2 vprop=$3 bit result cycles
  {
    echo "* VCO for Kvp, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    echo ".include $root/benches/pump_vco.sp"
    echo ".save v(tp) v(tn)"
    echo ".control"
    for bit in 0 1 2 3; do
      echo "alter vband$bit dc = $(( code >> bit & 1 ? 1 : 0 ))"
    done
    echo "alter vint dc = $vmid"
    echo "alter vprop dc = $vprop"
    echo "tran 4p 18n 0 4p"
    echo "write $dir/$name.raw v(tp) v(tn)"
    echo ".endc"
    echo ".end"
  } | sed "s/dc = 1$/dc = $vdd/" > "$dir/$name.cir"
  rm -f "$dir/$name.raw"
  simulate_checked "$name"
  result=$("$bin/girmeas" freq "$dir/$name.raw" --p "v(tp)" --n "v(tn)" --from 8n --to 18n) || fail "girmeas failed on $name.raw"
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 20 ] || fail "only $cycles cycles in $name.raw"
  figure freq_hz "$result"
}

band_frequency() {
  [ -n "${measured[$1]:-}" ] || measured[$1]=$(vco_run "pump_vco_band$1" "$1" "$vref")
  echo "${measured[$1]}"
}

# the last band at or above 2.5 GHz, then the nearer of it and its slower neighbour
code=0
for bit in 8 4 2 1; do
  trial=$((code | bit))
  measured[$trial]=$(vco_run "pump_vco_band$trial" "$trial" "$vref")
  awk -v f="${measured[$trial]}" 'BEGIN { exit !(f >= 2.5e9) }' && code=$trial
done
measured[$code]=$(band_frequency "$code")
if [ "$code" -lt 15 ]; then
  slower=$((code + 1))
  measured[$slower]=$(band_frequency "$slower")
  awk -v a="${measured[$code]}" -v b="${measured[$slower]}" \
    'BEGIN { exit !((b - 2.5e9) ^ 2 < (a - 2.5e9) ^ 2) }' && code=$slower
fi
f_minus=$(vco_run pump_vco_minus "$code" "$(awk -v r="$vref" 'BEGIN { printf "%.4f", r - 0.1 }')")
f_plus=$(vco_run pump_vco_plus "$code" "$(awk -v r="$vref" 'BEGIN { printf "%.4f", r + 0.1 }')")
fundamental=$(figure vprop_ripple_fund_mv "$ripple")
awk -v fm="$f_minus" -v fp="$f_plus" -v a1="$fundamental" -v code="$code" 'BEGIN {
  kvp = (fp - fm) / 0.2
  if (kvp <= 0) exit 1
  printf "spur_band = %d\n", code
  printf "spur_kvp_mhz_per_v = %.2f\n", kvp / 1e6
  printf "ref_spur_dbc = %.2f\n", 20 * log(kvp * a1 * 1e-3 / (2 * 156.25e6)) / log(10)
}' || fail "Kvp is not positive ($f_minus Hz to $f_plus Hz)"
