#!/bin/bash
# Quadrature generation from the LC VCO to the lanes: spacing, duty, buffer harmonics, filter spacing and power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
ngspice=${NGSPICE:-ngspice}

fail() {
  echo "quadrature.sh: $*" >&2
  exit 1
}

[ -x "$bin/girmeas" ] || fail "$bin/girmeas is not built"

# one figure from name = value lines, checked to be a number
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' <<<"$2") ||
    fail "no $1 in: $2"
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number: $value"
  echo "$value"
}

measure() {
  "$bin/girmeas" "$@" || fail "girmeas $1 failed on $2"
}

# operating point of the VCO: band and vint from the vco bench, run at this corner in a folder of its own,
# unless QUAD_BAND and QUAD_VINT preset them
if [ -n "${QUAD_BAND:-}" ] && [ -n "${QUAD_VINT:-}" ]; then
  band=$QUAD_BAND
  vint=$QUAD_VINT
else
  search=$dir/vco
  mkdir -p "$search"
  vco=$(SIGNOFF_DIR=$search bash "$root/benches/vco.sh" 2> "$search/vco.err") || fail "benches/vco.sh failed, see $search/vco.err"
  echo "$vco" > "$search/vco.out"
  band=$(figure band_chosen "$vco")
  vint=$(figure vint_lock_v "$vco")
fi
[[ $band =~ ^[0-9]+$ ]] && ((band <= 15)) || fail "band $band is not a 4-bit code"
[[ $vint =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "vint $vint is not a voltage"

bits=()
for bit in 0 1 2 3; do
  if ((band >> bit & 1)); then bits+=("$vdd"); else bits+=(0); fi
done

# settling: 20 ns for the tank to reach its swing, then 25 cycles measured at 200 steps a cycle
from=20n
to=30n

cat > "$dir/quadrature.cir" <<EOF
* quadrature bench, corner $corner, band $band, vint $vint V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/analog/coil.spice
.include $root/analog/lcvco.spice
.include $root/analog/quadgen.spice
.include $root/benches/phase_load.spice

* supplies: the buffer and quadgen alone on vquad, so their power can be read
vsup vdd 0 {vdd}
vquad vddq 0 {vdd}
vlane vddl 0 {vdd}

* bias, with the pump reference currents into stand-ins for the pumps' input diodes
xbias ib_vco ib_buf ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO at the searched band, vprop at vref as the loop filter holds it in lock
vband0 band0 0 ${bits[0]}
vband1 band1 0 ${bits[1]}
vband2 band2 0 ${bits[2]}
vband3 band3 0 ${bits[3]}
vint vint 0 $vint
xvco tp tn vint vref band0 band1 band2 band3 ib_vco vdd 0 lcvco

* buffer and quadrature generator
xbuf tp tn bufp bufn ib_buf vddq 0 vco_buffer
xquad bufp bufn i q ib qb vddq 0 quadgen

* lanes on every phase
xlane_i i vddl 0 phase_load
xlane_q q vddl 0 phase_load
xlane_ib ib vddl 0 phase_load
xlane_qb qb vddl 0 phase_load

* The loop hangs the divider on i and dummy divider inputs on q, ib and qb. We stand for them with 10 fF on each phase.
cdiv_i i 0 10f
cdiv_q q 0 10f
cdiv_ib ib 0 10f
cdiv_qb qb 0 10f

* start-up kick
.ic v(tp)=1.0 v(tn)=0.9
.options method=trap
.save v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad)
.save v(xquad.fi) v(xquad.fq) v(xquad.fib) v(xquad.fqb)
.save v(xquad.xlimi.a1) v(xquad.xlimq.a1) v(xquad.xlimib.a1) v(xquad.xlimqb.a1)

.control
tran 2p $to 0 2p
meas tran quad_in_i pp v(xquad.xlimi.a1) from=$from to=$to
meas tran quad_in_q pp v(xquad.xlimq.a1) from=$from to=$to
meas tran quad_in_ib pp v(xquad.xlimib.a1) from=$from to=$to
meas tran quad_in_qb pp v(xquad.xlimqb.a1) from=$from to=$to
echo figure in_i_v = \$&quad_in_i
echo figure in_q_v = \$&quad_in_q
echo figure in_ib_v = \$&quad_in_ib
echo figure in_qb_v = \$&quad_in_qb
* each limiter is AC-coupled, so the filter outputs are taken about their own means
meas tran quad_dc_i avg v(xquad.fi) from=$from to=$to
meas tran quad_dc_q avg v(xquad.fq) from=$from to=$to
meas tran quad_dc_ib avg v(xquad.fib) from=$from to=$to
meas tran quad_dc_qb avg v(xquad.fqb) from=$from to=$to
echo figure dc_i_v = \$&quad_dc_i
echo figure dc_q_v = \$&quad_dc_q
echo figure dc_ib_v = \$&quad_dc_ib
echo figure dc_qb_v = \$&quad_dc_qb
let filter_i = v(xquad.fi) - quad_dc_i
let filter_q = v(xquad.fq) - quad_dc_q
let filter_ib = v(xquad.fib) - quad_dc_ib
let filter_qb = v(xquad.fqb) - quad_dc_qb
write $dir/quadrature.raw v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad) filter_i filter_q filter_ib filter_qb
.endc
.end
EOF

if ! (cd "$dir" && "$ngspice" -b quadrature.cir > quadrature.log 2>&1); then
  fail "ngspice failed on $dir/quadrature.cir, see quadrature.log"
fi
# ngspice keeps going after a failed analysis inside .control, so its log is checked too
if grep -Eiq "aborted|timestep too small|singular matrix|no such vector|^error" "$dir/quadrature.log"; then
  fail "simulation trouble in $dir/quadrature.log"
fi
raw=$dir/quadrature.raw
inputs=$(sed -n 's/^figure //p' "$dir/quadrature.log")

window=(--from "$from" --to "$to")
freq=$(measure freq "$raw" --p "v(tp)" --n "v(tn)" "${window[@]}")
lanes=$(measure quad "$raw" --i "v(i)" --q "v(q)" --ib "v(ib)" --qb "v(qb)" --vdd "$vdd" "${window[@]}")
filter=$(measure quad "$raw" --i filter_i --q filter_q --ib filter_ib --qb filter_qb --level 0 "${window[@]}")
h3=$(measure harmonic "$raw" --p "v(bufp)" --n "v(bufn)" --k 3 "${window[@]}")
power=$(measure power "$raw" --source vquad --vdd "$vdd" "${window[@]}")

cycles=$(figure cycles "$lanes")
[ "$cycles" -ge 20 ] || fail "only $cycles cycles of i in $raw"

# first-stage input amplitudes, peak, of the four limiters
amplitudes=$(for phase in i q ib qb; do figure "in_${phase}_v" "$inputs"; done)
for phase in i q ib qb; do figure "dc_${phase}_v" "$inputs" > /dev/null; done

echo "band = $band"
echo "vint_v = $vint"
awk -v f="$(figure freq_hz "$freq")" 'BEGIN { printf "freq_ghz = %.4f\n", f / 1e9 }'
echo "spacing_error_deg = $(figure spacing_error_deg "$lanes")"
echo "duty_error_pct = $(figure duty_error_pct "$lanes")"
echo "buffer_h3_pct = $(figure h3_pct "$h3")"
echo "filter_spacing_error_deg = $(figure spacing_error_deg "$filter")"
awk '{ v = $1 * 500; if (NR == 1 || v < lo) lo = v; if (NR == 1 || v > hi) hi = v }
  END { printf "limiter_in_min_mv = %.1f\nlimiter_in_max_mv = %.1f\n", lo, hi }' <<<"$amplitudes"
echo "quad_power_mw = $(figure power_mw "$power")"
