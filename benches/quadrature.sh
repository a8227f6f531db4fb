#!/bin/bash
# Quadrature generation from the LC VCO to the lanes: spacing, duty, buffer harmonics, filter spacing and power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
ngspice=${NGSPICE:-ngspice}

bench=quadrature.sh
source "$root/benches/lib/common.sh"

[ -x "$bin/girmeas" ] || fail "$bin/girmeas is not built"

measure() {
  "$bin/girmeas" "$@" || fail "girmeas $1 failed on $2"
}

# VCO on the bias block with the buffer, as every deck here uses it
vco_part() {
  local band=$1 vint=$2 bit
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/coil.spice"
  echo ".include $root/analog/lcvco.spice"
  echo ""
  echo "* supplies: the buffer and quadgen alone on vquad, so their power can be read"
  echo "vsup vdd 0 {vdd}"
  echo "vquad vddq 0 {vdd}"
  echo ""
  echo "* bias, with the pump reference currents into stand-ins for the pumps' input diodes"
  echo "xbias ib_vco ib_buf ib_cpp ib_cpi vmid vref vdd vdd 0 bias"
  echo "xcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
  echo "xcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
  echo ""
  echo "* VCO, vprop on vref as the loop filter holds it in lock"
  for bit in 0 1 2 3; do
    if ((band >> bit & 1)); then echo "vband$bit band$bit 0 $vdd"; else echo "vband$bit band$bit 0 0"; fi
  done
  echo "vint vint 0 $vint"
  echo "xvco tp tn vint vref band0 band1 band2 band3 ib_vco vdd 0 lcvco"
  echo "xbuf tp tn bufp bufn ib_buf vddq 0 vco_buffer"
  echo ""
  echo "* start-up kick"
  echo "ikick tn tp pulse(0 2m 0 20p 20p 50p 1)"
  echo ""
  echo "* At ff with bank switches on, the default operating point fails and ngspice falls back to a transient op"
  echo "* that runs the oscillator for minutes. A larger gmin and more iterations let source stepping converge."
  echo ".options method=trap gmin=1e-10 itl1=300"
}

# vmid from the bias block
{
  echo "* quadrature bench, bias operating point, corner $corner"
  vco_part 0 0.9
  echo ".control"
  echo "op"
  echo "echo figure vmid_v = \$&v(vmid)"
  echo ".endc"
  echo ".end"
} > "$dir/quad_op.cir"
simulate quad_op
vmid=$(printf "%.4f" "$(figure vmid_v "$(sed -n 's/^figure //p' "$dir/quad_op.log")")")

# frequency of one band at vmid, the polyphase filter and the limiters' coupling capacitors as the buffer's load
band_frequency() {
  local name=quad_band$1 result cycles
  {
    echo "* quadrature bench, band $1 at vmid, corner $corner"
    vco_part "$1" "$vmid"
    echo "xpoly bufp bufn fi fq fib fqb vddq 0 polyphase"
    echo "cli fi 0 10f"
    echo "clq fq 0 10f"
    echo "clib fib 0 10f"
    echo "clqb fqb 0 10f"
    echo ".save v(tp) v(tn)"
    echo ".control"
    echo "tran 5p 10n 0 5p"
    echo "write $dir/$name.raw v(tp) v(tn)"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.cir"
  simulate "$name"
  result=$(measure freq "$dir/$name.raw" --p "v(tp)" --n "v(tn)" --from 4n --to 10n)
  cycles=$(figure cycles "$result")
  [ "$cycles" -ge 12 ] || fail "only $cycles cycles in $dir/$name.raw"
  figure freq_hz "$result"
}

# band search from the MSB for the slowest band at or above 2.5 GHz, then the nearer of it and its slower neighbour
target=2.5e9
declare -A hz
band=0
for bit in 3 2 1 0; do
  trial=$((band | 1 << bit))
  hz[$trial]=$(band_frequency "$trial")
  if awk -v f="${hz[$trial]}" -v t="$target" 'BEGIN { exit !(f >= t) }'; then band=$trial; fi
done
if ((band < 15)); then
  slower=$((band + 1))
  [ -n "${hz[$band]:-}" ] || hz[$band]=$(band_frequency "$band")
  [ -n "${hz[$slower]:-}" ] || hz[$slower]=$(band_frequency "$slower")
  if awk -v a="${hz[$band]}" -v b="${hz[$slower]}" -v t="$target" 'BEGIN { exit !(t - b < a - t) }'; then
    band=$slower
  fi
fi
vint=$vmid

# settling: 20 ns for the tank to reach its swing, then 25 cycles measured at 200 steps a cycle
from=20n
to=30n

cat > "$dir/quadrature.cir" <<EOF
* quadrature bench, corner $corner, band $band, vint $vint V
$(vco_part "$band" "$vint")
.include $root/analog/quadgen.spice
.include $root/benches/phase_load.spice
vlane vddl 0 {vdd}

* quadrature generator, lanes on every phase
xquad bufp bufn i q ib qb vddq 0 quadgen
xlane_i i vddl 0 phase_load
xlane_q q vddl 0 phase_load
xlane_ib ib vddl 0 phase_load
xlane_qb qb vddl 0 phase_load

* The loop hangs the divider on i and dummy divider inputs on q, ib and qb. We stand for them with 10 fF on each phase.
cdiv_i i 0 10f
cdiv_q q 0 10f
cdiv_ib ib 0 10f
cdiv_qb qb 0 10f

.save v(tp) v(tn) v(bufp) v(bufn) v(i) v(q) v(ib) v(qb) i(vquad)
.save v(xquad.fi) v(xquad.fq) v(xquad.fib) v(xquad.fqb)
.save v(xquad.xlimi.gp) v(xquad.xlimq.gp) v(xquad.xlimi.gn) v(xquad.xlimq.gn)

.control
tran 2p $to 0 2p
meas tran quad_in_i pp v(xquad.xlimi.gp) from=$from to=$to
meas tran quad_in_q pp v(xquad.xlimq.gp) from=$from to=$to
meas tran quad_in_ib pp v(xquad.xlimi.gn) from=$from to=$to
meas tran quad_in_qb pp v(xquad.xlimq.gn) from=$from to=$to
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

simulate quadrature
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

# peak amplitudes at the limiters' preamplifier gates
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
