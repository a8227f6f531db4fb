#!/bin/bash
# Whole transistor loop at one corner, from the VCO bench's band and vint, with a phase step
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
ngspice=${NGSPICE:-ngspice}
step_ps=250
stop=1.5u

bench=loop.sh
source "$root/benches/lib/common.sh"

[ -x "$bin/girmeas" ] || fail "$bin/girmeas is not built"

# preset from the VCO bench at this corner
mkdir -p "$dir/vco"
SIGNOFF_DIR=$dir/vco bash "$root/benches/vco.sh" > "$dir/vco/figures.txt" || fail "the VCO bench failed, see $dir/vco"
vco=$(cat "$dir/vco/figures.txt")
band=$(figure band_chosen "$vco")
vint=$(figure vint_lock_v "$vco")
vref=$(figure vref_v "$vco")
[[ $band =~ ^[0-9]+$ ]] && [ "$band" -le 15 ] || fail "band_chosen is not a band code: $band"

# deck: NAME PUMP_EN REF_DELAY STOP [MEASURES]
deck() {
  local name=$1 pump_en=$2 delay=$3 tstop=$4 measures=${5:-} bit
  {
    echo "* girquad loop, ${SIGNOFF_CORNER:-unknown}, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/analog/coil.spice"
    echo ".include $root/analog/lcvco.spice"
    echo ".include $root/analog/quadgen.spice"
    echo ".include $root/analog/pll_core.spice"
    echo ".include $root/benches/phase_load.spice"
    echo
    echo "* supplies: the lanes' inputs have their own"
    echo "vdd vdd 0 $vdd"
    echo "vlanes vdd_lanes 0 $vdd"
    echo
    echo "* controls from the logic, through its output resistance"
    for bit in 0 1 2 3; do
      echo "vband$bit band${bit}_drive 0 $( (( (band >> bit) & 1 )) && echo "$vdd" || echo 0)"
      echo "rband$bit band${bit}_drive band$bit 1k"
    done
    echo "vhold hold_drive 0 0"
    echo "rhold hold_drive hold 1k"
    echo "ven en_drive 0 $vdd"
    echo "ren en_drive en 1k"
    echo "vpump pump_drive 0 $pump_en"
    echo "rpump pump_drive pump_en 1k"
    echo
    echo "* reference, 50 ohm source with 50 ps edges"
    echo "vsource ref_drive 0 pulse(0 $vdd $delay 50p 50p 3.15n 6.4n)"
    echo "rsource ref_drive ref_in 50"
    echo
    echo "x1 ref_in i q ib qb tp tn vprop vint band0 band1 band2 band3 hold en pump_en vdd 0 pll_core"
    echo "xload_i i vdd_lanes 0 phase_load"
    echo "xload_q q vdd_lanes 0 phase_load"
    echo "xload_ib ib vdd_lanes 0 phase_load"
    echo "xload_qb qb vdd_lanes 0 phase_load"
    echo
    echo "* preset: vint from the VCO bench, a differential kick on the tank, the divider at its sixteenth edge"
    echo ".ic v(vint)=$vint v(vprop)=$vref v(tp)={$vdd/2+0.05} v(tn)={$vdd/2-0.05}"
    echo ".ic v(x1.xdiv.q1)=$vdd v(x1.xdiv.q2)=$vdd v(x1.xdiv.q3)=$vdd v(x1.xdiv.q4)=$vdd"
    echo ".ic v(x1.xdiv.a1)=0 v(x1.xdiv.a2)=0 v(x1.xdiv.a3)=0 v(x1.xdiv.a4)=0 v(x1.xdiv.b2)=0 v(x1.xdiv.b3)=0 v(x1.xdiv.b4)=0"
    echo "* the PFD in its reset state: ref low and armed, div high and not yet armed"
    echo ".ic v(x1.xpfd.a_up)=$vdd v(x1.xpfd.b_up)=$vdd v(x1.xpfd.f_up)=0 v(x1.xpfd.a_dn)=0 v(x1.xpfd.b_dn)=$vdd v(x1.xpfd.f_dn)=0"
    echo ".ic v(x1.xpfd.rst)=0 v(x1.up)=0 v(x1.dn)=0"
    [ -z "$gates" ] || echo ".ic $gates"
    echo ".options method=trap klu"
    echo ".save v(x1.refp) v(x1.div) v(vprop) v(vint) v(tp) v(tn) v(x1.vref) i(vdd) $gate_nodes"
    echo ".tran 8p $tstop 0 8p"
    echo ".control"
    echo "run"
    [ -z "$measures" ] || echo "$measures"
    echo "write $name.raw"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.cir"
}

# runs with the pumps off: the VCO's own frequency in this deck, the first divided edge and the reference buffer's delay
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
kvi=$(figure kvi_mhz_per_v "$vco")
measured() { figure "$1" "$(sed 's/^\(\w*\) *= *\(\S*\).*/\1 = \2/' "$dir/$2.log")"; }
# The tank's swing also lifts vprop by up to 0.3 V as it builds up, which Rp returns to vref within
# about 100 ns, so the frequency of a short run is referred back to vprop = vref through Kvp.
kvp=$(figure kvp_mhz_per_v "$vco")
prerun() {
  local raw_freq
  deck "$1" 0 1n 20n "meas tran div_first when v(x1.div)=$half rise=1
meas tran refp_first when v(x1.refp)=$half rise=1
meas tran vprop_mean avg v(vprop) from=8n to=20n
meas tran vref_mean avg v(x1.vref) from=8n to=20n
$prerun_measures"
  simulate "$1"
  "$bin/girmeas" freq "$dir/$1.raw" --p "v(tp)" --n "v(tn)" --from 8n --to 20n > "$dir/$1.freq" ||
    fail "girmeas freq failed on $dir/$1.raw"
  raw_freq=$(figure freq_hz "$(cat "$dir/$1.freq")")
  awk -v f="$raw_freq" -v k="$kvp" -v p="$(measured vprop_mean "$1")" -v r="$(measured vref_mean "$1")" \
    'BEGIN { printf "%.1f", f - k * 1e6 * (p - r) }'
}

# The varactor gates are AC-coupled with a time constant near 270 ns, and the tank's swing shifts their mean
# as it builds up. A real loop starts after band search, with those gates long settled, so every run below
# starts them at their running value: the operating point less the shift that the first run shows.
gates=""
gate_nodes=""
gate_measures=""
for node in x1.xvco.xint.gp x1.xvco.xint.gn x1.xvco.xprop.gp x1.xvco.xprop.gn; do
  tag=$(tr -c 'a-z0-9\n' '_' <<<"${node#x1.xvco.x}")
  gate_nodes+=" v($node)"
  gate_measures+="meas tran ${tag}_run avg v($node) from=10n to=20n
let ${tag}_op_value = v($node)[0]
echo ${tag}_op = \$&${tag}_op_value
"
done
prerun_measures=$gate_measures
freq_start=$(prerun prerun1)
for node in x1.xvco.xint.gp x1.xvco.xint.gn x1.xvco.xprop.gp x1.xvco.xprop.gn; do
  tag=$(tr -c 'a-z0-9\n' '_' <<<"${node#x1.xvco.x}")
  gates+=" v($node)=$(awk -v op="$(measured "${tag}_op" prerun1)" -v run="$(measured "${tag}_run" prerun1)" 'BEGIN { printf "%.5f", 2 * op - run }')"
done
prerun_measures=""

# the block bench's vint, then a step along Kvi and a secant step, since this deck loads the tank a little differently
vint_bench=$vint
freq_bench=$(prerun prerun2)
vint=$(awk -v v="$vint" -v f="$freq_bench" -v k="$kvi" 'BEGIN { printf "%.5f", v - (f - 2.5e9) / (k * 1e6) }')
vint_first=$vint
freq_first=$(prerun prerun3)
vint=$(awk -v v0="$vint_bench" -v f0="$freq_bench" -v v1="$vint" -v f1="$freq_first" \
  'BEGIN { if (f1 == f0) { printf "%.5f", v1 } else { printf "%.5f", v1 - (f1 - 2.5e9) * (v1 - v0) / (f1 - f0) } }')
awk -v v="$vint" -v lo="$(figure compliance_low_v "$vco")" -v hi="$(figure compliance_high_v "$vco")" 'BEGIN { exit !(v > lo && v < hi) }' ||
  fail "the preset vint $vint lies outside the pump window"
freq_preset=$(prerun prerun4)

div_first=$(measured div_first prerun4)
refp_first=$(measured refp_first prerun4)
delay=$(awk -v d="$div_first" -v r="$refp_first" -v s="$step_ps" 'BEGIN { printf "%.6e", 1e-9 + d - s * 1e-12 - r }')
awk -v d="$delay" 'BEGIN { exit !(d > 0.5e-9) }' || fail "the first divided edge at $div_first s leaves no room for the reference"

# locked run from the phase step
deck lock "$vdd" "$delay" "$stop"
start=$(date +%s)
simulate lock
echo "lock run: $(( $(date +%s) - start )) s wall, $(grep -c . "$dir/lock.log") log lines" > "$dir/runtime.txt"

# phase error per reference cycle, power in lock
"$bin/girmeas" phase "$dir/lock.raw" --ref "v(x1.refp)" --div "v(x1.div)" --level "$half" --from 2n --last 32 \
  --csv "$dir/phase.csv" > "$dir/phase.txt" || fail "girmeas phase failed on $dir/lock.raw"
"$bin/girmeas" power "$dir/lock.raw" --source vdd --vdd "$vdd" --from 1.3u --to "$stop" > "$dir/power.txt" ||
  fail "girmeas power failed on $dir/lock.raw"
phase=$(cat "$dir/phase.txt")
power=$(cat "$dir/power.txt")
echo "step_ps = $(figure step_ps "$phase")"
echo "hold_pp_ps = $(figure hold_pp_ps "$phase")"
echo "final_ps = $(figure final_ps "$phase")"
echo "power_mw = $(figure power_mw "$power")"
echo "preset_band = $band"
echo "preset_vint_v = $vint"
echo "bench_vint_v = $vint_bench"
echo "start_error_pct = $(awk -v f="$freq_start" 'BEGIN { printf "%.4f", (f / 2.5e9 - 1) * 100 }')"
echo "bench_vint_error_pct = $(awk -v f="$freq_bench" 'BEGIN { printf "%.4f", (f / 2.5e9 - 1) * 100 }')"
echo "preset_error_pct = $(awk -v f="$freq_preset" 'BEGIN { printf "%.4f", (f / 2.5e9 - 1) * 100 }')"
