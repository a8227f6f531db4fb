#!/bin/bash
# Pumps, bias and loop filter: window, Ip*Rp, node capacitances, net charge against phase error, ripple and spur.
# With "charge" it stops after what the loop model takes: currents, Rp, capacitances and the charge table.
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
scope=${1:-full}

bench="pump.sh $scope"
source "$(dirname "$0")/lib/common.sh"
need_tools girmeas
case "$scope" in
  full | charge) ;;
  *) fail "unknown scope $scope (full or charge)" ;;
esac

# run DECK in its own folder NAME under a generated setup.spice, then check its log
run_deck() {
  local name=$1 deck=$2 line
  shift 2
  mkdir -p "$dir/$name"
  {
    echo "* $name, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    for line in "$@"; do echo ".param $line"; done
  } > "$dir/$name/setup.spice"
  run_in_folder "$dir/$name" "$root/benches/$deck"
}

# figures echoed as "figure name = value" and measures printed as "name = value from= ..."
deck_figures() { sed -n 's/^figure //p' "$dir/$1/run.log"; }
measures() { awk 'NF >= 3 && $2 == "=" { print $1, "=", $3 }' "$dir/$1/run.log"; }

# compliance windows and static currents, each output held on in turn
prop_window=$(bash "$root/benches/lib/pump_window.sh" pump_prop) || fail "proportional pump window failed"
int_window=$(bash "$root/benches/lib/pump_window.sh" pump_int) || fail "integral pump window failed"
ip=$(awk -v u="$(figure ip_up_ua "$prop_window")" -v d="$(figure ip_dn_ua "$prop_window")" 'BEGIN { printf "%.3f", (u + d) / 2 }')
ii=$(awk -v u="$(figure ii_up_ua "$int_window")" -v d="$(figure ii_dn_ua "$int_window")" 'BEGIN { printf "%.3f", (u + d) / 2 }')
echo "$prop_window"
echo "$int_window"
echo "ip_ua = $ip"
echo "ii_ua = $ii"

# bias operating point and Rp
run_deck op pump_op.sp
op=$(deck_figures op)
for name in ib_vco_ua bias_power_mw vref_v vmid_v bias_off_ua; do
  printf "%s = %.4g\n" "$name" "$(figure $name "$op")"
done
rp=$(figure rp_ohm "$op")
vref=$(figure vref_v "$op")
vmid=$(figure vmid_v "$op")
printf "rp_ohm = %.1f\n" "$rp"
awk -v i="$ip" -v r="$rp" 'BEGIN { printf "ip_rp_v = %.4f\n", i * 1e-6 * r }'

# capacitance on vprop and vint, and the ripple pole with the varactors
run_deck cap pump_cap.sp "vref_v=$vref" "vmid_v=$vmid"
cap=$(deck_figures cap)
for name in cprop_filter_f cprop_total_f ci_f cint_total_f; do
  printf "%s = %.4g\n" "$name" "$(figure $name "$cap")"
done
awk -v r="$rp" -v c="$(figure cprop_total_f "$cap")" 'BEGIN { printf "ripple_pole_mhz = %.3f\n", 1e-6 / (2 * 3.14159265 * r * c) }'

# bias start-up; a reference that never comes up leaves no crossing, or one far from the operating point
if [ "$scope" = full ]; then
  run_deck start pump_start.sp
  start=$(deck_figures start)
  awk -v a="$(figure bias_start_vco_ua "$start")" -v b="$(figure ib_vco_ua "$op")" 'BEGIN { exit !(a > 0.9 * b && a < 1.1 * b) }' ||
    fail "ib_vco after start-up is off its operating point"
  printf "bias_start_us = %.4g\n" "$(figure bias_start_us "$start")"
fi

# net charge in one reference cycle against phase error
errors=(-300 -200 -100 -50 -20 -10 0 10 20 50 100 200 300)
echo "phase_ps,q_prop_c,q_int_c" > "$dir/charge.csv"
for error in "${errors[@]}"; do
  run_deck "charge_$error" pump_charge.sp "error=${error}p" "pump_en=$vdd"
  result=$(measures "charge_$error")
  echo "$error,$(figure q_prop "$result"),$(figure q_int "$result")" >> "$dir/charge.csv"
done

# gain: least-squares slope over +-100 ps divided by the static current; offset: charge at zero error
awk -F, -v ip="$ip" -v ii="$ii" 'NR > 1 {
    n++; if ($1 >= -100 && $1 <= 100) { m++; x = $1 * 1e-12; sx += x; sxx += x * x; sp += x * $2; si += x * $3; qp += $2; qi += $3 }
    if ($1 == 0) { zp = $2; zi = $3; zero = 1 }
  }
  END {
    if (n != 13 || m != 9 || !zero) exit 1
    den = m * sxx - sx * sx
    printf "prop_gain = %.4f\n", (m * sp - sx * qp) / den / (ip * 1e-6)
    printf "int_gain = %.4f\n", (m * si - sx * qi) / den / (ii * 1e-6)
    printf "prop_offset_ps = %.2f\n", zp / (ip * 1e-6) * 1e12
    printf "int_offset_ps = %.2f\n", zi / (ii * 1e-6) * 1e12
  }' "$dir/charge.csv" || fail "charge.csv is incomplete"
[ "$scope" = full ] || exit 0

# the same with the pumps disabled while the PFD runs
off=""
for error in -300 0 300; do
  run_deck "off_$error" pump_charge.sp "error=${error}p" "pump_en=0"
  result=$(measures "off_$error")
  off+="$error $(figure q_prop "$result") $(figure q_int "$result")"$'\n'
done

# off charge: the largest in size of the three cases, with its sign
awk 'NF == 3 { n++; if ($2 ^ 2 > p ^ 2) p = $2; if ($3 ^ 2 > q ^ 2) q = $3 }
  END { if (n != 3) exit 1; printf "prop_off_fc = %.4f\nint_off_fc = %.4f\n", p * 1e15, q * 1e15 }' <<<"$off" ||
  fail "off charge incomplete"

# ripple at zero phase error
run_deck ripple pump_ripple.sp "error=0" "pump_en=$vdd"
ripple=$(deck_figures ripple)
fundamental=$(figure vprop_ripple_fund_mv "$ripple")
printf "vprop_ripple_fund_mv = %.4g\n" "$fundamental"
printf "vprop_ripple_mv = %.4g\n" "$(awk '$1 == "ripple_pp" { print $3 * 1e3 }' "$dir/ripple/run.log")"

# Kvp on the band the search would pick, vint at vmid and vprop at vref +- 0.1 V
declare -A measured
vco_run() {
  local name=$1 code=$2 vprop=$3 result cycles
  rm -f "$dir/$name/pump_vco.raw"
  run_deck "$name" pump_vco.sp "code=$code" "vint_v=$vmid" "vprop_v=$vprop" > /dev/null
  result=$("$bin/girmeas" freq "$dir/$name/pump_vco.raw" --p "v(tp)" --n "v(tn)" --from 8n --to 18n) ||
    fail "girmeas failed on $name"
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 20 ] || fail "only $cycles cycles in $name"
  figure freq_hz "$result"
}

# the last band at or above 2.5 GHz, then the nearer of it and its slower neighbour
code=0
for bit in 8 4 2 1; do
  trial=$((code | bit))
  measured[$trial]=$(vco_run "vco_band$trial" "$trial" "$vref")
  awk -v f="${measured[$trial]}" 'BEGIN { exit !(f >= 2.5e9) }' && code=$trial
done
[ -n "${measured[$code]:-}" ] || measured[$code]=$(vco_run "vco_band$code" "$code" "$vref")
if [ "$code" -lt 15 ]; then
  slower=$((code + 1))
  [ -n "${measured[$slower]:-}" ] || measured[$slower]=$(vco_run "vco_band$slower" "$slower" "$vref")
  awk -v a="${measured[$code]}" -v b="${measured[$slower]}" \
    'BEGIN { exit !((b - 2.5e9) ^ 2 < (a - 2.5e9) ^ 2) }' && code=$slower
fi
f_minus=$(vco_run vco_minus "$code" "$(awk -v r="$vref" 'BEGIN { printf "%.4f", r - 0.1 }')")
f_plus=$(vco_run vco_plus "$code" "$(awk -v r="$vref" 'BEGIN { printf "%.4f", r + 0.1 }')")
awk -v fm="$f_minus" -v fp="$f_plus" -v a1="$fundamental" -v code="$code" 'BEGIN {
  kvp = (fp - fm) / 0.2
  if (kvp <= 0) exit 1
  printf "spur_band = %d\n", code
  printf "spur_kvp_mhz_per_v = %.2f\n", kvp / 1e6
  printf "ref_spur_dbc = %.2f\n", 20 * log(kvp * a1 * 1e-3 / (2 * 156.25e6)) / log(10)
}' || fail "Kvp is not positive ($f_minus Hz to $f_plus Hz)"
