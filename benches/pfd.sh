#!/bin/bash
# Reference buffer and PFD at 156.25 MHz: reset pulse, up/dn match and net up-minus-dn time against phase error
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
ngspice=${NGSPICE:-ngspice}

fail() {
  echo "pfd.sh: $*" >&2
  exit 1
}

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name && $3 == "=" { print $4; found = 1 } END { exit !found }' "$2") ||
    fail "no $1 in $2"
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number in $2: $value"
  echo "$value"
}

period=6.4e-9
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Phase error cases, positive when ref leads. Every case gets its own refbuf and PFD, so one run covers all.
cases=(zero:0 p50:50e-12 m50:-50e-12 p1000:1e-9 m1000:-1e-9 p3000:3e-9 m3000:-3e-9)

# ref edges at 4 ns plus whole periods; the third cycle, centred on its ref edge, is measured
edge=4e-9
from=$(awk -v e="$edge" -v p="$period" 'BEGIN { printf "%.6g", e + 1.5 * p }')
to=$(awk -v e="$edge" -v p="$period" 'BEGIN { printf "%.6g", e + 2.5 * p }')
stop=$(awk -v t="$to" 'BEGIN { printf "%.6g", t + 0.5e-9 }')

{
  cat <<EOF
* refbuf and pfd, corner $corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsup vdd 0 {vdd}

EOF
  for entry in "${cases[@]}"; do
    name=${entry%%:*}
    error=${entry#*:}
    div_edge=$(awk -v e="$edge" -v x="$error" 'BEGIN { printf "%.6g", e + x }')
    cat <<EOF
* case $name: reference through 100 ps edges and 200 ohm into refbuf
vref_$name sref_$name 0 pulse(0 {vdd} $edge 100p 100p {$period/2-100p} $period)
rref_$name sref_$name inref_$name 200
xbuf_$name inref_$name ref_$name vdd 0 refbuf
* div through a second refbuf, which stands in for the divider's output inverters so both paths match
vdiv_$name sdiv_$name 0 pulse(0 {vdd} $div_edge 100p 100p {$period/2-100p} $period)
rdiv_$name sdiv_$name indiv_$name 200
xdivbuf_$name indiv_$name div_$name vdd 0 refbuf
xpfd_$name ref_$name div_$name up_$name upb_$name dn_$name dnb_$name vdd 0 pfd
* pump switch gates
cup_$name up_$name 0 15f
cupb_$name upb_$name 0 15f
cdn_$name dn_$name 0 15f
cdnb_$name dnb_$name 0 15f

EOF
  done
  cat <<EOF
.options method=trap
.control
tran 5p $stop
echo figure done = 1

* zero error: pulse widths, their difference, complement alignment and reset delay
meas tran zero_up_on when v(up_zero)=$half rise=1 td=$from
meas tran zero_up_off when v(up_zero)=$half fall=1 td=$from
meas tran zero_dn_on when v(dn_zero)=$half rise=1 td=$from
meas tran zero_dn_off when v(dn_zero)=$half fall=1 td=$from
meas tran zero_upb_on when v(upb_zero)=$half fall=1 td=$from
meas tran zero_upb_off when v(upb_zero)=$half rise=1 td=$from
meas tran zero_dnb_on when v(dnb_zero)=$half fall=1 td=$from
meas tran zero_dnb_off when v(dnb_zero)=$half rise=1 td=$from
meas tran zero_flag_on when v(xpfd_zero.f_up)=$half rise=1 td=$from
meas tran zero_rst_on when v(xpfd_zero.rst)=$half rise=1 td=$from
let up_width = (zero_up_off - zero_up_on) * 1e12
let dn_width = (zero_dn_off - zero_dn_on) * 1e12
echo figure up_width_ps = \$&up_width
echo figure dn_width_ps = \$&dn_width
let complement_up_on = (zero_upb_on - zero_up_on) * 1e12
let complement_up_off = (zero_upb_off - zero_up_off) * 1e12
let complement_dn_on = (zero_dnb_on - zero_dn_on) * 1e12
let complement_dn_off = (zero_dnb_off - zero_dn_off) * 1e12
echo figure complement_up_on = \$&complement_up_on
echo figure complement_up_off = \$&complement_up_off
echo figure complement_dn_on = \$&complement_dn_on
echo figure complement_dn_off = \$&complement_dn_off
let reset_delay = (zero_rst_on - zero_flag_on) * 1e12
echo figure reset_delay_ps = \$&reset_delay
EOF
  # net up-minus-dn time of each case over one period, as the pumps would integrate it
  for entry in "${cases[@]}"; do
    name=${entry%%:*}
    cat <<EOF
meas tran ${name}_up_area integ v(up_$name) from=$from to=$to
meas tran ${name}_dn_area integ v(dn_$name) from=$from to=$to
let ${name}_net = (${name}_up_area - ${name}_dn_area) / $vdd * 1e12
echo figure net_${name}_ps = \$&${name}_net
EOF
  done
  cat <<EOF
.endc
.end
EOF
} > "$dir/pfd.cir"

(cd "$dir" && "$ngspice" -b pfd.cir > pfd.log 2>&1) || fail "ngspice failed on $dir/pfd.cir, see pfd.log"
log=$dir/pfd.log
if grep -Ei "aborted|timestep too small|singular matrix|^error" "$log" | grep -Eivq "measure|rhs|no such variable"; then
  fail "simulation trouble in $log"
fi
[ "$(figure done "$log")" = 1 ] || fail "pfd.cir did not finish"

up=$(figure up_width_ps "$log")
dn=$(figure dn_width_ps "$log")
awk -v u="$up" -v d="$dn" 'BEGIN { printf "reset_pulse_ps = %.2f\nup_dn_skew_ps = %.3f\n", (u + d) / 2, u - d }'
echo "up_width_ps = $up"
echo "dn_width_ps = $dn"
echo "reset_delay_ps = $(figure reset_delay_ps "$log")"
for edge_name in up_on up_off dn_on dn_off; do figure "complement_$edge_name" "$log"; done |
  awk '{ v = $1 < 0 ? -$1 : $1; if (v > worst) worst = v } END { printf "complement_skew_ps = %.2f\n", worst }'
for entry in "${cases[@]}"; do
  name=${entry%%:*}
  echo "net_${name}_ps = $(figure "net_${name}_ps" "$log")"
done
