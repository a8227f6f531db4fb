#!/bin/bash
# gm/ID extraction of nfet_01v8_lvt and pfet_01v8 at the corner's models
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
temp=${SIGNOFF_TEMP:?}
[ -x "$bin/gmid" ] || { echo "gmid.sh: $bin/gmid is not built" >&2; exit 1; }

# gate sweeps
# The sweep starts at -0.6 V because the short pfet_01v8 only reaches its subthreshold plateau
# below VSG = 0 at VDS = 0.9 V. It ends at 1.95 V, above every corner's supply, so that the slow
# corner still reaches IC 30.
for device in nlvt pfet; do
  deck=$dir/gmid_$device.cir
  rm -f "$dir/gmid_$device.raw"
  cat > "$deck" <<EOF
* gm/ID sweep, $device, corner ${SIGNOFF_CORNER:-unknown}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/gmid_$device.sp
.control
dc vg -0.6 1.95 0.002
write $dir/gmid_$device.raw
.endc
.end
EOF
  if ! (cd "$dir" && ngspice -b "$deck" > "$dir/gmid_$device.log" 2>&1); then
    echo "gmid.sh: ngspice failed on $deck, see $dir/gmid_$device.log" >&2
    exit 1
  fi
  [ -s "$dir/gmid_$device.raw" ] || { echo "gmid.sh: $deck wrote no raw file" >&2; exit 1; }
done

# extraction per device, length and drain voltage
extraction=""
for device in nlvt pfet; do
  for length in 015 025 050 100; do
    for vds in 09 03; do
      name=${device}_l$length
      targets=1,3,10,30
      # A tail at 0.3 V is in triode long before IC 30 at the slow corner, so it stops at IC 10.
      if [ "$vds" = 03 ]; then
        name=${name}_vds03
        targets=1,3,10
      fi
      extraction+=$("$bin/gmid" --raw "$dir/gmid_$device.raw" --current "i(vs_l${length}_vds$vds)" \
        --w 5 --l "$(awk "BEGIN{print $length/100}")" --temp "$temp" \
        --targets "$targets" --name "$name" --csv "$dir/gmid_$name.csv")$'\n'
    done
  done
done
printf "%s" "$extraction"

# VCO core devices that state the IC they were sized for ("IC 2.5" in the comment beside them)
core=$root/analog/vco_core.spice
mapfile -t sized < <(awk '/^x/ && /\$/ && match($0, /\$.*IC [0-9.]+/) {
  split(substr($0, RSTART), words, /IC /); split(words[2], value, /[^0-9.]/)
  model = $6; sub(/^sky130_fd_pr__/, "", model)
  print $1, model, value[1] }' "$core")
[ "${#sized[@]}" -ge 3 ] || { echo "gmid.sh: fewer than three sized devices in $core" >&2; exit 1; }

# their currents at the core's DC operating point on the bias block
# At -40 C ngspice can fall back to a transient operating point without an error, so the log is
# checked for it.
deck=$dir/gmid_op.cir
{
  echo "* VCO core operating point, corner ${SIGNOFF_CORNER:-unknown}"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/analog/coil.spice"
  echo ".include $root/benches/gmid_op.sp"
  echo ".control"
  echo "op"
  for line in "${sized[@]}"; do
    read -r instance model stated <<<"$line"
    path="@m.xcore.$instance.msky130_fd_pr__$model"
    for parameter in id vds w l; do
      echo "let ${parameter}_$instance = $path[$parameter]"
    done
    echo "echo device $instance $model $stated \$&id_$instance \$&vds_$instance \$&w_$instance \$&l_$instance"
  done
  echo ".endc"
  echo ".end"
} > "$deck"
if ! (cd "$dir" && ngspice -b "$deck" > "$dir/gmid_op.log" 2>&1); then
  echo "gmid.sh: ngspice failed on $deck, see $dir/gmid_op.log" >&2
  exit 1
fi
if grep -Eiq "stepping failed|transient op|no such vector|^error" "$dir/gmid_op.log"; then
  echo "gmid.sh: no clean operating point in $dir/gmid_op.log" >&2
  exit 1
fi

# each device against the specific current of its type, length and nearer drain voltage
arguments=()
curves=()
for line in "${sized[@]}"; do
  read -r instance _ <<<"$line"
  read -r _ _ model stated current vds width length < <(grep "^device $instance " "$dir/gmid_op.log") ||
    { echo "gmid.sh: no operating point for $instance in $dir/gmid_op.log" >&2; exit 1; }
  case "$model" in
    nfet_01v8_lvt) type=nlvt ;;
    pfet_01v8) type=pfet ;;
    *) echo "gmid.sh: no extraction for $model ($instance)" >&2; exit 1 ;;
  esac
  sweep=$(awk -v l="$length" 'BEGIN { um = l * 1e6
    for (k = split("0.15 0.25 0.5 1", swept, " "); k > 0; k--)
      if (um > swept[k] * 0.999 && um < swept[k] * 1.001) { printf "l%03d", swept[k] * 100; exit }
    exit 1 }') || { echo "gmid.sh: $instance is $length m long, a length the sweeps do not cover" >&2; exit 1; }
  name=${type}_$sweep
  awk -v v="$vds" 'BEGIN { exit !(v * v < 0.36) }' && name=${name}_vds03
  ispec=$(awk -v n="${name}_ispec_na" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' <<<"$extraction") ||
    { echo "gmid.sh: no ${name}_ispec_na for $instance" >&2; exit 1; }
  echo "vco_${instance}_vds_v = $vds"
  arguments+=(--device "vco_$instance,$current,$width,$length,$ispec,$stated")
  curves+=("$instance,$name")
done
result=$("$bin/gmid" op "${arguments[@]}")
echo "$result"

# operating points for scripts/plot_gmid.py
{
  echo "device,curve,ic"
  for line in "${curves[@]}"; do
    echo "$line,$(awk -v n="vco_${line%%,*}_ic" '$1 == n { print $3 }' <<<"$result")"
  done
} > "$dir/gmid_op.csv"
