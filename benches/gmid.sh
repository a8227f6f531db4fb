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
      "$bin/gmid" --raw "$dir/gmid_$device.raw" --current "i(vs_l${length}_vds$vds)" \
        --w 5 --l "$(awk "BEGIN{print $length/100}")" --temp "$temp" \
        --targets "$targets" --name "$name" --csv "$dir/gmid_$name.csv"
    done
  done
done
