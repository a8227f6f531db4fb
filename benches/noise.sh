#!/bin/bash
# Noise sources at the lock point: VCO impulse sensitivity and device noise, pumps, filter and bias, edges
set -euo pipefail

vdd=${SIGNOFF_VDD:?}

bench=noise.sh
source "$(dirname "$0")/lib/common.sh"

need_tools girnoise

target_hz=2.5e9
kicks=24
kick_charge=50e-15
kick_start=10e-9
kick_spacing=3e-9
bias_points=16
flicker_hz=1e5
sense_ohm=1e6
table="1e4 3e4 1e5 3e5 1e6 3e6 1e7 3e7 1e8"

deck_head() {
  echo "* $1, corner ${SIGNOFF_CORNER:-unknown}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
}

run_figures() {
  sed -n 's/^figure //p' "$dir/$1.log"
}

# a failed measurement is never a figure, and a noise analysis must not run on KLU
simulate_noise() {
  simulate "$1"
  if grep -Eiq "measurement.*failed" "$dir/$1.log"; then
    fail "a measurement failed in $dir/$1.log"
  fi
  if grep -q "^noise " "$dir/$1.cir" && grep -q "Using KLU" "$dir/$1.log"; then
    fail "a noise analysis ran on KLU in $dir/$1.log"
  fi
}

# one instance of a block, each port on the net of its own name unless mapped (port=net)
instance() {
  local name=$1 cell=$2 file=$root/analog/$2.spice port net map
  shift 2
  [ -f "$file" ] || fail "no $file"
  local ports
  ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { for (k = 3; k <= NF; k++) print $k; exit }' "$file")
  [ -n "$ports" ] || fail "no subcircuit $cell in $file"
  printf "%s" "$name"
  for port in $ports; do
    net=$port
    [ "$port" = vss ] && net=0
    for map in "$@"; do
      [ "${map%%=*}" = "$port" ] && net=${map#*=}
    done
    printf " %s" "$net"
  done
  printf " %s\n" "$cell"
}

# bias block with a kit diode on every reference output that the deck does not use itself
# Arguments are the outputs in use and any port=net mapping.
bias_block() {
  local port used name maps=()
  for name in "$@"; do [[ $name == *=* ]] && maps+=("$name"); done
  instance xbias bias "${maps[@]}"
  for port in $(awk 'tolower($1) == ".subckt" && $2 == "bias" { for (k = 3; k <= NF; k++) print $k; exit }' \
    "$root/analog/bias.spice"); do
    case "$port" in ib_*) ;; *) continue ;; esac
    used=0
    for name in "$@"; do [ "$name" = "$port" ] && used=1; done
    [ "$used" = 1 ] || echo "xload_$port $port $port 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
  done
}

# the varactor gates of one port, as nodes of the whole VCO (xvco.INSTANCE.GATE)
# A varactor is a MOS device with drain and source on the port, and its gate is the second node.
varactor_gates() {
  local cell=$1 port=$2 inst
  inst=$(awk -v cell="$cell" '$NF == cell && tolower($1) ~ /^x/ { print $1; exit }' "$root/analog/lcvco.spice")
  [ -n "$inst" ] || fail "no $cell instance in analog/lcvco.spice"
  awk -v port="$port" -v inst="$inst" 'tolower($1) ~ /^x/ && $2 == port && $4 == port && $6 ~ /fet/ {
    print "xvco." inst "." $3 }' "$root/analog/$cell.spice"
}

# the gate of the VCO's tail device (the MOS whose drain is the core's tail node), as a node of the deck
tail_gate() {
  local gate
  gate=$(awk 'tolower($1) ~ /^x/ && $2 == "tail" && $6 ~ /fet/ { print $3; exit }' "$root/analog/vco_core.spice")
  [ -n "$gate" ] || fail "no tail device in analog/vco_core.spice"
  if [ "$gate" = ib_vco ]; then echo ib_vco; else echo "xvco.xcore.$gate"; fi
}
tail=$(tail_gate)

# VCO with its bias, buffer and polyphase filter, band and tuning set from each deck's control
# The polyphase outputs carry the limiters' AC-coupled inputs, about 10 fF each. The limiters themselves
# are left out because their edges would set the time step.
vco_fixture() {
  echo ".include $root/analog/coil.spice"
  echo ".include $root/analog/lcvco.spice"
  echo "vsup vdd 0 $vdd"
  echo "vaux vdda 0 $vdd"
  bias_block ib_vco ib_buf en=vdda vdd=vdda
  echo "vband0 band0 0 0"
  echo "vband1 band1 0 0"
  echo "vband2 band2 0 0"
  echo "vband3 band3 0 0"
  echo "vint vint 0 0.9"
  echo "vprop vprop 0 0.9"
  instance xvco lcvco
  instance xbuf vco_buffer inp=tp inn=tn outp=bufp outn=bufn vdd=vdda
  instance xpoly polyphase inp=bufp inn=bufn i=fi q=fq ib=fib qb=fqb vdd=vdda
  for phase in fi fq fib fqb; do echo "xc$phase $phase 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2"; done
  echo "ikick tn tp pulse(0 2m 0 20p 20p 50p 1)"
  echo ".options method=trap reltol=1e-4"
}

band_levels() {
  local bit
  for bit in 0 1 2 3; do
    if (($1 >> bit & 1)); then echo "alter vband$bit dc = $vdd"; else echo "alter vband$bit dc = 0"; fi
  done
}

# kicks: 10 ps triangles, each a little later in the cycle than the one before
awk -v n="$kicks" -v q="$kick_charge" -v t0="$kick_start" -v step="$kick_spacing" 'BEGIN {
  width = 5e-12
  printf "ikicks tn tp pwl(0 0"
  for (k = 0; k < n; k++) {
    t = t0 + k * step + k * 400e-12 / n
    printf " %.6e 0 %.6e %.6e %.6e 0", t - width, t, q / width, t + width
    printf "%.6e\n", t > "/dev/stderr"
  }
  printf ")\n"
}' > "$dir/noise_kicks.spice" 2> "$dir/noise_kicks.txt"

# lock point and the kicked run
# The band is searched from the top bit down on vint = vmid, as the start-up sequence does, unless
# NOISE_BAND and NOISE_VINT give the VCO bench's figures from the same run. Each trial reads 10 cycles
# from 8 ns on, once the swing has built up.
kick_end=$(awk -v n="$kicks" -v t0="$kick_start" -v step="$kick_spacing" 'BEGIN { printf "%.4e", t0 + n * step + 1e-9 }')
{
  deck_head "VCO impulse sensitivity from charge kicks"
  vco_fixture
  echo ".include $dir/noise_kicks.spice"
  echo "ipush 0 ib_vco dc 0"
  echo ".save v(tp) v(tn) v(vmid) v(vref) v($tail)"
  echo ".control"
  echo "op"
  echo "let value = v(vmid)"
  echo "set vmid = \"\$&value\""
  echo "let value = v(vref)"
  echo "set vref = \"\$&value\""
  echo "echo figure vmid_v = \$vmid"
  echo "echo figure vref_v = \$vref"
  echo "alter vprop dc = \$vref"
  echo "alter vint dc = \$vmid"
  if [ -n "${NOISE_BAND:-}" ]; then
    for bit in 0 1 2 3; do
      if ((NOISE_BAND >> bit & 1)); then echo "alter vband$bit dc = $vdd"; fi
    done
    echo "set band = $NOISE_BAND"
  else
    echo "set band = 0"
    echo "set f_band = $target_hz"
    for bit in 3 2 1 0; do
      echo "alter vband$bit dc = $vdd"
      echo "tran 5p 14n 0 5p"
      echo "let vd = v(tp) - v(tn)"
      echo "meas tran search${bit}_a when vd=0 rise=20"
      echo "meas tran search${bit}_b when vd=0 rise=30"
      echo "let f = 10 / (search${bit}_b - search${bit}_a)"
      echo "if f > $target_hz"
      echo "  let value = \$band + $((1 << bit))"
      echo "  set band = \"\$&value\""
      echo "  set f_band = \"\$&f\""
      echo "else"
      echo "  alter vband$bit dc = 0"
      echo "end"
      echo "destroy all"
    done

    # the slower neighbour when it lands nearer, as the start-up sequence decides
    echo "if \$band < 15"
    for code in $(seq 0 14); do
      echo "  if \$band eq $code"
      band_levels $((code + 1)) | sed 's/^/    /'
      echo "  end"
    done
    echo "  tran 5p 14n 0 5p"
    echo "  let vd = v(tp) - v(tn)"
    echo "  meas tran slower_a when vd=0 rise=20"
    echo "  meas tran slower_b when vd=0 rise=30"
    echo "  let f = 10 / (slower_b - slower_a)"
    echo "  if abs(f - $target_hz) < abs(\$f_band - $target_hz)"
    echo "    let value = \$band + 1"
    echo "    set band = \"\$&value\""
    echo "  else"
    for code in $(seq 0 14); do
      echo "    if \$band eq $code"
      band_levels "$code" | sed 's/^/      /'
      echo "    end"
    done
    echo "  end"
    echo "  destroy all"
    echo "end"
  fi
  echo "echo figure band = \$band"
  if [ -n "${NOISE_VINT:-}" ]; then
    echo "set vlock = $NOISE_VINT"
  else
    for side in low high; do
      if [ "$side" = low ]; then echo "let value = \$vmid - 0.15"; else echo "let value = \$vmid + 0.15"; fi
      echo "set v_$side = \"\$&value\""
      echo "alter vint dc = \$v_$side"
      echo "tran 5p 14n 0 5p"
      echo "let vd = v(tp) - v(tn)"
      echo "meas tran vint_${side}_a when vd=0 rise=20"
      echo "meas tran vint_${side}_b when vd=0 rise=30"
      echo "let value = 10 / (vint_${side}_b - vint_${side}_a)"
      echo "set f_$side = \"\$&value\""
      echo "destroy all"
    done
    echo "let value = \$v_low + ($target_hz - \$f_low) * (\$v_high - \$v_low) / (\$f_high - \$f_low)"
    echo "if value < 0.35"
    echo "  let value = 0.35"
    echo "end"
    echo "if value > $vdd - 0.35"
    echo "  let value = $vdd - 0.35"
    echo "end"
    echo "set vlock = \"\$&value\""
  fi
  echo "echo figure vint_lock_v = \$vlock"
  echo "alter vint dc = \$vlock"

  # frequency pushing by the tail's reference current, 5 uA either way of its 100 uA
  # The tail gate's noise is referred back to a current at ib_vco through the same steps' DC
  # transresistance, so that a filter between the two is counted.
  for side in low high; do
    if [ "$side" = low ]; then echo "alter ipush dc = -5u"; else echo "alter ipush dc = 5u"; fi
    echo "tran 5p 22n 0 5p"
    echo "let vd = v(tp) - v(tn)"
    echo "meas tran push_${side}_a when vd=0 rise=10"
    echo "meas tran push_${side}_b when vd=0 rise=50"
    echo "meas tran push_${side}_v avg v($tail) from=push_${side}_a to=push_${side}_b"
    echo "let value = 40 / (push_${side}_b - push_${side}_a)"
    echo "echo figure push_${side}_hz = \$&value"
    echo "echo figure push_${side}_v = \$&push_${side}_v"
    echo "destroy all"
  done
  echo "alter ipush dc = 0"
  echo "tran 2p $kick_end 0 2p"
  echo "write $dir/noise_isf.raw v(tp) v(tn)"
  echo ".endc"
  echo ".end"
} > "$dir/noise_isf.cir"
rm -f "$dir/noise_isf.raw"
simulate_noise noise_isf
lock=$(run_figures noise_isf)
band=$(figure band "$lock")
vlock=$(figure vint_lock_v "$lock")
vmid=$(figure vmid_v "$lock")
vref=$(figure vref_v "$lock")
push_hz_per_a=$(awk -v a="$(figure push_low_hz "$lock")" -v b="$(figure push_high_hz "$lock")" \
  'BEGIN { printf "%.6e", (b - a) / 10e-6 }')
push_ohm=$(awk -v a="$(figure push_low_v "$lock")" -v b="$(figure push_high_v "$lock")" \
  'BEGIN { printf "%.6e", (b - a) / 10e-6 }')
awk -v z="$push_ohm" 'BEGIN { exit !(z > 0) }' || fail "the tail's gate does not rise with the current pushed into ib_vco"
echo "noise_band = $band"
echo "noise_vint_v = $vlock"

# bias points over the cycle before the first kick
"$bin/girnoise" points --raw "$dir/noise_isf.raw" --before "$kick_start" --count "$bias_points" \
  > "$dir/noise_points.txt" || fail "girnoise points failed"
[ "$(wc -l < "$dir/noise_points.txt")" -eq "$bias_points" ] || fail "expected $bias_points bias points"
carrier=$("$bin/girmeas" freq "$dir/noise_isf.raw" --p "v(tp)" --n "v(tn)" --from 3n --to "$kick_start") ||
  fail "girmeas failed on noise_isf.raw"
carrier_hz=$(figure freq_hz "$carrier")

mapfile -t prop_gates < <(varactor_gates vco_varprop vprop)
mapfile -t int_gates < <(varactor_gates vco_varint vint)
[ "${#prop_gates[@]}" -ge 2 ] && [ "${#int_gates[@]}" -ge 2 ] || fail "varactor gates not found in analog/vco_var*.spice"

# device noise at each bias point, tank nodes held by sources whose currents are sensed
# The sense resistors are noiseless (noisy=0), so that only the circuit is read.
# The tail's gate and the varactor gates are read once, at the first point, on their bias networks.
{
  deck_head "VCO device noise at bias points across the cycle"
  vco_fixture
  echo ".include $root/benches/noise_tank.sp"
  echo ".param sense_ohm = $sense_ohm"
  echo ".options sparse"
  echo ".control"
  band_levels "$band"
  echo "alter vint dc = $vlock"
  echo "alter vprop dc = $vref"
  while read -r index phase vtp vtn; do
    echo "alter vholdp dc = $vtp"
    echo "alter vholdn dc = $vtn"
    echo "noise v(sense) vholdp lin 1 $carrier_hz $carrier_hz"
    echo "write $dir/point_${index}_carrier.raw"
    echo "destroy all"
    echo "noise v(sense) vholdp lin 1 $flicker_hz $flicker_hz 1"
    echo "write $dir/point_${index}_flicker.raw"
    echo "destroy all"
    if [ "$index" = 0 ]; then
      echo "noise v($tail) vholdp dec 10 1e3 1e9"
      echo "setplot noise1"
      echo "write $dir/tail_reference.raw"
      echo "destroy all"
      for gate in "${prop_gates[@]}" "${int_gates[@]}"; do
        echo "noise v($gate) vholdp dec 10 1e3 1e9"
        echo "setplot noise1"
        echo "write $dir/gate_$gate.raw"
        echo "destroy all"
      done
    fi
  done < "$dir/noise_points.txt"
  echo ".endc"
  echo ".end"
} > "$dir/noise_vco.cir"
rm -f "$dir"/point_*.raw "$dir"/gate_*.raw "$dir/tail_reference.raw"
simulate_noise noise_vco

vco=$("$bin/girnoise" vco --raw "$dir/noise_isf.raw" --kicks "$dir/noise_kicks.txt" --charge "$kick_charge" \
  --points "$dir/noise_points.txt" --noise-dir "$dir" --sense-ohm "$sense_ohm" --flicker-hz "$flicker_hz" \
  --exclude m.xbias. --exclude m.xvco.xcore.xmd.) ||
  fail "girnoise vco failed"

# pumps, loop filter and bias with vprop at vref and vint at the lock point
# Both switches of both pumps conduct, as in the reset pulse, then neither. The difference is the pumps'
# own noise, and the second run alone is the filter's and the bias's through Rp.
{
  deck_head "pumps, loop filter and bias, noise at the lock point"
  echo ".param sense_ohm = $sense_ohm"
  echo "vsupply vdd 0 $vdd"
  echo "ven en 0 $vdd"
  echo "vpump pump_en 0 $vdd"
  echo "vhold hold 0 0"
  echo "vup up 0 $vdd"
  echo "vupb upb 0 0"
  echo "vdn dn 0 $vdd"
  echo "vdnb dnb 0 0"
  bias_block ib_cpp ib_cpi
  instance xprop pump_prop out=vprop ib_cp=ib_cpp en=pump_en
  instance xint pump_int out=vint ib_cp=ib_cpi en=pump_en
  instance xfilter loop_filter
  echo ".param vprop_dc = $vref vint_dc = $vlock"
  echo ".include $root/benches/noise_loop.sp"
  echo ".options sparse"
  echo ".control"
  for state in on off; do
    if [ "$state" = off ]; then
      echo "alter vup dc = 0"
      echo "alter vupb dc = $vdd"
      echo "alter vdn dc = 0"
      echo "alter vdnb dc = $vdd"
    fi
    for node in prop int; do
      echo "noise v(sense_$node) vholdprop dec 10 1e3 1e9"
      echo "setplot noise1"
      echo "write $dir/loop_${node}_$state.raw"
      echo "destroy all"
    done
  done
  echo ".endc"
  echo ".end"
} > "$dir/noise_loop.cir"
rm -f "$dir"/loop_*.raw
simulate_noise noise_loop

# edges: the quadrature path from the tank to one output, and the reference buffer into the PFD
# Both sit at their switching point: every stage of the quadrature path is AC-coupled and self-biased,
# and the reference buffer's input is set where its output crosses mid-supply.
read -r tank_cm tank_slope < <(awk -v f="$carrier_hz" -v n="$bias_points" '
  { vd[$1] = $3 - $4; cm += ($3 + $4) / 2 }
  END { printf "%.6f %.6e\n", cm / n, (vd[1] - vd[n - 1]) / (2 / (n * f)) }' "$dir/noise_points.txt")
awk -v s="$tank_slope" 'BEGIN { exit !(s > 0) }' || fail "the tank's differential voltage does not rise at phase 0"
{
  deck_head "quadrature path at its switching point"
  echo "vsupply vdd 0 $vdd"
  echo "ven en 0 $vdd"
  bias_block ib_buf ib_quad
  echo "vtankp tp 0 dc $tank_cm ac 1"
  echo "vtankn tn 0 dc $tank_cm"
  instance xbuffer vco_buffer inp=tp inn=tn outp=bufp outn=bufn
  instance xquad quadgen inp=bufp inn=bufn
  for phase in i q ib qb; do echo "xload_$phase $phase vdd 0 phase_load"; done
  echo ".include $root/analog/quadgen.spice"
  echo ".include $root/benches/phase_load.spice"
  echo ".options sparse"
  echo ".control"
  echo "op"
  echo "echo figure limiter_i_v = \$&v(i)"
  echo "echo figure limiter_ib_v = \$&v(ib)"
  echo "noise v(i) vtankp dec 10 1e3 1e10"
  echo "setplot noise1"
  echo "write $dir/edge_limiter.raw"
  echo ".endc"
  echo ".end"
} > "$dir/noise_limiter.cir"
{
  deck_head "reference buffer at its switching point"
  echo "vsupply vdd 0 $vdd"
  echo "vrefin refin 0 dc 0.9 ac 1"
  instance xrefbuf refbuf in=refin out=refout
  # The PFD's ref input (two clocked gates) and its wire, about 30 fF. A PFD instance here would
  # make every point of the DC sweep a gmin-stepping run.
  echo "xload refout 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9"
  echo ".options sparse"
  echo ".control"
  echo "dc vrefin 0 $vdd 1m"
  echo "meas dc refbuf_trip when v(refout)=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') cross=1"
  echo "echo figure refbuf_trip_v = \$&refbuf_trip"
  echo "let value = refbuf_trip"
  echo "set trip = \"\$&value\""
  echo "destroy all"
  echo "alter vrefin dc = \$trip"
  echo "noise v(refout) vrefin dec 10 1e3 1e10"
  echo "setplot noise1"
  echo "write $dir/edge_refbuf.raw"
  echo ".endc"
  echo ".end"
} > "$dir/noise_refbuf.cir"
rm -f "$dir"/edge_*.raw
simulate_noise noise_limiter
simulate_noise noise_refbuf
edges=$(run_figures noise_limiter)
echo "limiter_i_v = $(figure limiter_i_v "$edges")"
echo "limiter_ib_v = $(figure limiter_ib_v "$edges")"
echo "refbuf_trip_v = $(figure refbuf_trip_v "$(run_figures noise_refbuf)")"

# noise.txt for the loop model
freqs=()
for hz in $table; do freqs+=(--freq "$hz"); done
spectrum() {
  "$bin/girnoise" spectrum "$@" "${freqs[@]}" || fail "girnoise spectrum $* failed"
}
timing() {
  "$bin/girnoise" timing "$@" "${freqs[@]}" || fail "girnoise timing $* failed"
}
sense_scale=$(awk -v r="$sense_ohm" 'BEGIN { printf "%.6e", 1 / (r * r) }')
reference_slope=$(awk -v v="$vdd" 'BEGIN { printf "%.6e", v / 100e-12 }')

# The gates of a port are referred to it as the mean of their spectra, which bounds both the
# correlated case (a shared bias) and the uncorrelated one.
gate_port() {
  local name=$1 gate
  shift
  for gate in "$@"; do spectrum --raw "$dir/gate_$gate.raw" --name "$name"; done |
    awk -v n="$#" '{ sum[$1] += $3; if (!($1 in order)) { order[$1] = ++count; key[count] = $1 } }
      END { for (k = 1; k <= count; k++) printf "%s = %.6e\n", key[k], sum[key[k]] / n }'
}

{
  echo "$vco"
  echo "vco_push_hz_per_a = $push_hz_per_a"
  echo "vco_tail_gate_ohm = $push_ohm"
  spectrum --raw "$dir/tail_reference.raw" --name vco_bias_a2_per_hz \
    --scale "$(awk -v z="$push_ohm" 'BEGIN { printf "%.6e", 1 / (z * z) }')"
  spectrum --raw "$dir/loop_prop_on.raw" --minus "$dir/loop_prop_off.raw" --name pump_prop_on_a2_per_hz \
    --scale "$sense_scale"
  spectrum --raw "$dir/loop_int_on.raw" --minus "$dir/loop_int_off.raw" --name pump_int_on_a2_per_hz \
    --scale "$sense_scale"
  spectrum --raw "$dir/loop_prop_off.raw" --name filter_prop_a2_per_hz --scale "$sense_scale"
  spectrum --raw "$dir/loop_int_off.raw" --name filter_int_a2_per_hz --scale "$sense_scale"
  gate_port varactor_prop_v2_per_hz "${prop_gates[@]}"
  gate_port varactor_int_v2_per_hz "${int_gates[@]}"
  timing --raw "$dir/edge_limiter.raw" --name limiter_timing_s2_per_hz --slope "$tank_slope" \
    --carrier-hz "$carrier_hz"
  # The PFD's three switching stages and the divider's eight are taken at half the reference
  # buffer's two-inverter figure each.
  timing --raw "$dir/edge_refbuf.raw" --name pfd_timing_s2_per_hz --slope "$reference_slope" \
    --edge-hz 156.25e6 --gain-hz 1e6 --stages 2.5
  timing --raw "$dir/edge_refbuf.raw" --name divider_timing_s2_per_hz --slope "$reference_slope" \
    --edge-hz 156.25e6 --gain-hz 1e6 --stages 4
} > "$dir/noise.txt"

# the same figures on stdout, each one checked to be a number
while read -r name equals value; do
  [ "$equals" = "=" ] || fail "garbled line in noise.txt: $name $equals $value"
  figure "$name" "$name = $value" > /dev/null
done < "$dir/noise.txt"
cat "$dir/noise.txt"
