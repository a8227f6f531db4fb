#!/bin/bash
# Reference buffer and PFD under both pumps' load: reset pulse, complement skew and net up-minus-dn time
set -euo pipefail

scope=${1:-full}
bench="pfd.sh $scope"
source "$(dirname "$0")/lib/common.sh"
case "$scope" in
  full | reset) ;;
  *) fail "unknown scope $scope (full, or reset for the reset pulse alone)" ;;
esac

# run pfd_load.sp in its own folder at one phase error (ps, positive when ref leads)
run_case() {
  local name=$1 error=$2
  mkdir -p "$dir/$name"
  {
    echo "* pfd $name, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param error=${error}p"
  } > "$dir/$name/setup.spice"
  run_in_folder "$dir/$name" "$root/benches/pfd_load.sp"
  sed -n 's/^figure //p' "$dir/$name/run.log"
}

zero=$(run_case zero 0)
up=$(figure up_width_ps "$zero")
dn=$(figure dn_width_ps "$zero")
awk -v u="$up" -v d="$dn" 'BEGIN { printf "reset_pulse_ps = %.2f\nup_dn_skew_ps = %.2f\n", (u < d ? u : d), u - d }'
printf "up_width_ps = %.2f\ndn_width_ps = %.2f\n" "$up" "$dn"
printf "reset_delay_ps = %.2f\n" "$(figure reset_delay_ps "$zero")"
for edge in up_on up_off dn_on dn_off; do figure "skew_${edge}_ps" "$zero"; done |
  awk '{ v = $1 < 0 ? -$1 : $1; if (v > worst) worst = v; n++ } END { if (n != 4) exit 1; printf "complement_skew_ps = %.2f\n", worst }'
printf "net_zero_ps = %.3f\n" "$(figure net_ps "$zero")"
[ "$scope" = full ] || exit 0

for case in p50:50 m50:-50; do
  result=$(run_case "${case%%:*}" "${case#*:}")
  printf "net_%s_ps = %.3f\n" "${case%%:*}" "$(figure net_ps "$result")"
done
