#!/bin/bash
# Divide-by-16 at 2.5 GHz from limiter-like drivers, then its highest and lowest working input frequency ("delay": the 2.5 GHz run alone)
set -euo pipefail

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
scope=${1:-full}

bench="divider.sh $scope"
source "$(dirname "$0")/lib/common.sh"
case "$scope" in
  full | delay) ;;
  *) fail "unknown scope $scope (full, or delay for the 2.5 GHz run alone)" ;;
esac

# the "figure name = value" lines of a log
log_figures() { sed -n 's/^figure //p' "$1"; }

# A sweep point whose measure finds no edge is a divider that stopped, judged by its figures, so
# unlike common.sh's simulate this check lets a failed measure through.
simulate_tolerant() {
  (cd "$dir" && "$ngspice" -b "$1.cir" > "$1.log" 2>&1) || fail "ngspice failed on $dir/$1.cir, see $1.log"
  if grep -Ei "aborted|timestep too small|singular matrix|^error" "$dir/$1.log" | grep -Eivq "measure|rhs|no such variable"; then
    fail "simulation trouble in $dir/$1.log"
  fi
  grep -q "^figure done = 1" "$dir/$1.log" || fail "$1 did not finish"
}

# Preset used by every deck: all q low and clk low, so div rises on clk edges 1, 17, 33 and so on.
preset() {
  for stage in 1 2 3 4; do
    echo ".ic v(xdiv.q$stage)=0 v(xdiv.a$stage)={vdd} v(xdiv.b$stage)={vdd}"
  done
}

# Limiter-like driver: a pulse through 200 ohm into two kit inverters, sized for 30 to 40 ps edges on a lane load.
driver() {
  local name=$1 delay=$2 period=$3 edge=$4
  cat <<EOF
vsrc_$name src_$name 0 pulse(0 {vdd} $delay $edge $edge {$period/2-$edge} $period)
rsrc_$name src_$name in_$name 200
xpa_$name mid_$name in_$name vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_$name mid_$name in_$name 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_$name $name mid_$name vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xnb_$name $name mid_$name 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
EOF
}

# levels for the measures (.control takes no parameter expressions)
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
edge_low=$(awk -v v="$vdd" 'BEGIN { print 0.2 * v }')
edge_high=$(awk -v v="$vdd" 'BEGIN { print 0.8 * v }')

# 2.5 GHz: four phases, each with its lane load, the divider on i and a dummy on q, ib and qb
period=400p
{
  cat <<EOF
* divider at 2.5 GHz, corner $corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/phase_load.spice

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vlane vdd_lane 0 {vdd}

EOF
  driver i 100p $period 40p
  driver q 200p $period 40p
  driver ib 300p $period 40p
  driver qb 400p $period 40p
  cat <<EOF

xlane_i i vdd_lane 0 phase_load
xlane_q q vdd_lane 0 phase_load
xlane_ib ib vdd_lane 0 phase_load
xlane_qb qb vdd_lane 0 phase_load

xdiv i div vdd_div 0 divider
xdummy_q q vdd 0 divider_dummy
xdummy_ib ib vdd 0 divider_dummy
xdummy_qb qb vdd 0 divider_dummy

* PFD div input and its wire (estimate)
xpfd_p pfd_p div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_n pfd_n div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_div div 0 20f

EOF
  preset
  cat <<EOF

.options method=trap
.control
tran 2p 21n
meas tran div_t2 when v(div)=$half rise=2
meas tran div_t4 when v(div)=$half rise=4
let div_freq = 2 / (div_t4 - div_t2) / 1e6
echo figure div_freq_mhz = \$&div_freq
meas tran div_delay trig v(i) val=$half rise=33 targ v(div) val=$half rise=3
let div_delay_ps = div_delay * 1e12
echo figure div_delay_ps = \$&div_delay_ps
meas tran div_supply avg i(vdiv) from=div_t2 to=div_t4
let div_power = -div_supply * $vdd * 1e3
echo figure div_power_mw = \$&div_power
meas tran clk_low when v(i)=$edge_low rise=40
meas tran clk_high when v(i)=$edge_high rise=40
let clk_edge_ps = (clk_high - clk_low) * 1e12
echo figure clk_edge_ps = \$&clk_edge_ps
* phases cross 100 ps apart when the dummies load q, ib and qb exactly like the divider loads i
meas tran skew_q trig v(i) val=$half rise=40 targ v(q) val=$half rise=40
meas tran skew_ib trig v(i) val=$half rise=40 targ v(ib) val=$half rise=40
meas tran skew_qb trig v(i) val=$half rise=40 targ v(qb) val=$half rise=40
let skew_q_ps = skew_q * 1e12 - 100
let skew_ib_ps = skew_ib * 1e12 - 200
let skew_qb_ps = skew_qb * 1e12 - 300
echo figure skew_q_ps = \$&skew_q_ps
echo figure skew_ib_ps = \$&skew_ib_ps
echo figure skew_qb_ps = \$&skew_qb_ps
meas tran skew_fall_q trig v(i) val=$half fall=40 targ v(q) val=$half fall=40
meas tran skew_fall_ib trig v(i) val=$half fall=40 targ v(ib) val=$half fall=40
meas tran skew_fall_qb trig v(i) val=$half fall=40 targ v(qb) val=$half fall=40
let skew_fall_q_ps = skew_fall_q * 1e12 - 100
let skew_fall_ib_ps = skew_fall_ib * 1e12 - 200
let skew_fall_qb_ps = skew_fall_qb * 1e12 - 300
echo figure skew_fall_q_ps = \$&skew_fall_q_ps
echo figure skew_fall_ib_ps = \$&skew_fall_ib_ps
echo figure skew_fall_qb_ps = \$&skew_fall_qb_ps
echo figure done = 1
.endc
.end
EOF
} > "$dir/divider_nominal.cir"
simulate_tolerant divider_nominal
log=$(log_figures "$dir/divider_nominal.log")

freq=$(figure div_freq_mhz "$log")
delay=$(figure div_delay_ps "$log")
power=$(figure div_power_mw "$log")
edge=$(figure clk_edge_ps "$log")
skews=$(for phase in q ib qb fall_q fall_ib fall_qb; do figure "skew_${phase}_ps" "$log"; done)

if [ "$scope" = delay ]; then
  echo "div_freq_mhz = $freq"
  echo "div_delay_ps = $delay"
  exit 0
fi

# One input frequency: true when div has a full swing and exactly 16 input periods in each of two cycles.
divides() {
  local name=$1 hz=$2 period edge
  period=$(awk -v f="$hz" 'BEGIN { printf "%.6g", 1 / f }')
  edge=$(awk -v p="$period" 'BEGIN { e = p / 10; if (e > 40e-12) e = 40e-12; printf "%.4g", e }')
  {
    cat <<EOF
* divider at $hz Hz, corner $corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/phase_load.spice

vsup vdd 0 {vdd}
EOF
    driver i "$(awk -v p="$period" 'BEGIN { print p / 4 }')" "$period" "$edge"
    cat <<EOF
xlane_i i vdd 0 phase_load
xdiv i div vdd 0 divider
xpfd_p pfd_p div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_n pfd_n div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_div div 0 20f

EOF
    preset
    cat <<EOF

.options method=trap
.control
tran $(awk -v p="$period" 'BEGIN { printf "%.4g %.4g", p / 100, p * 52 }')
echo figure done = 1
meas tran sweep_t2 when v(div)=$half rise=2
meas tran sweep_t3 when v(div)=$half rise=3
meas tran sweep_t4 when v(div)=$half rise=4
meas tran sweep_high max v(div) from=sweep_t2 to=sweep_t4
meas tran sweep_low min v(div) from=sweep_t2 to=sweep_t4
echo figure first = \$&sweep_t2
echo figure second = \$&sweep_t3
echo figure third = \$&sweep_t4
echo figure high = \$&sweep_high
echo figure low = \$&sweep_low
.endc
.end
EOF
  } > "$dir/$name.cir"
  simulate_tolerant "$name"
  # a missing edge is a divider that stopped, not a failed run
  local first second third high low
  first=$(awk '$1 == "figure" && $2 == "first" { print $4 }' "$dir/$name.log")
  second=$(awk '$1 == "figure" && $2 == "second" { print $4 }' "$dir/$name.log")
  third=$(awk '$1 == "figure" && $2 == "third" { print $4 }' "$dir/$name.log")
  high=$(awk '$1 == "figure" && $2 == "high" { print $4 }' "$dir/$name.log")
  low=$(awk '$1 == "figure" && $2 == "low" { print $4 }' "$dir/$name.log")
  local number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
  [[ $first =~ $number && $second =~ $number && $third =~ $number && $high =~ $number && $low =~ $number ]] || return 1
  awk -v a="$first" -v b="$second" -v c="$third" -v hi="$high" -v lo="$low" -v p="$period" -v v="$vdd" \
    'BEGIN { ok = (b - a) / p > 15.9 && (b - a) / p < 16.1 && (c - b) / p > 15.9 && (c - b) / p < 16.1
             ok = ok && hi > 0.9 * v && lo < 0.1 * v; exit !ok }'
}

# bounded sweeps from 2.5 GHz outwards, stopping at the first point that fails
fmax=2.5
for ghz in 3 3.5 4 4.5 5 5.5 6 7 8; do
  if divides "divider_fmax_$ghz" "${ghz}e9"; then fmax=$ghz; else break; fi
done
fmin=2.5
for ghz in 1 0.5 0.2 0.1 0.05 0.02; do
  if divides "divider_fmin_$ghz" "${ghz}e9"; then fmin=$ghz; else break; fi
done

echo "div_freq_mhz = $freq"
echo "div_delay_ps = $delay"
echo "div_power_mw = $power"
echo "div_fmax_ghz = $fmax"
echo "div_fmin_ghz = $fmin"
echo "clk_edge_ps = $edge"
# both edges of every phase, in degrees of the 2.5 GHz clock
awk '{ v = $1 < 0 ? -$1 : $1; if (v > worst) worst = v }
  END { printf "dummy_skew_ps = %.3f\ndummy_skew_deg = %.3f\n", worst, worst * 0.9 }' <<<"$skews"
