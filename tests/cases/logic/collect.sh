#!/bin/bash
# Writes the logic bench's loop-model inputs for one corner from bench runs:
#   collect.sh CORNER MODEL_RUN [VCO_RUN [bands-only]]
# MODEL_RUN is the folder of a model bench run (signoff sim signoff/girquad.toml model),
# which holds params.txt, vco/bands.csv and pump/charge.csv. With VCO_RUN, the folder
# of a vco bench run at CORNER, the band curves and the VCO's own figures come from
# that run and the pump, filter, PFD and divider figures from MODEL_RUN. With
# bands-only, only the band curves come from VCO_RUN.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
corner=${1:?corner}
model=${2:?model bench run folder}
vco=${3:-}
only=${4:-}

for file in params.txt vco/bands.csv pump/charge.csv; do
  [ -s "$model/$file" ] || { echo "collect.sh: $model/$file is missing" >&2; exit 1; }
done
mkdir -p "$here/$corner"
cp "$model/pump/charge.csv" "$here/$corner/charge.csv"

if [ -z "$vco" ]; then
  cp "$model/params.txt" "$here/$corner/params.txt"
  cp "$model/vco/bands.csv" "$here/$corner/bands.csv"
  exit 0
fi

[ -s "$vco/bands.csv" ] || { echo "collect.sh: $vco/bands.csv is missing" >&2; exit 1; }
cp "$vco/bands.csv" "$here/$corner/bands.csv"
if [ "$only" = bands-only ]; then
  cp "$model/params.txt" "$here/$corner/params.txt"
  exit 0
fi
[ -z "$only" ] || { echo "collect.sh: unknown option $only" >&2; exit 1; }
figures=$vco/command.log
[ -s "$figures" ] || figures=$vco/figures.txt

# the VCO's names in params.txt, from its own bench at this corner
awk -v figures="$figures" '
  BEGIN {
    while ((getline line < figures) > 0) {
      split(line, part, " ")
      if (part[2] == "=") vco[part[1]] = part[3]
    }
    take["vref_v"] = "vref_v"; take["vmid_v"] = "vmid_v"
    take["compliance_low_v"] = "compliance_low_v"; take["compliance_high_v"] = "compliance_high_v"
    take["vint_lock_v"] = "vint_lock_v"; take["band_lock"] = "band_chosen"
    scale["kvp_hz_per_v"] = "kvp_mhz_per_v"; scale["kvi_hz_per_v"] = "kvi_mhz_per_v"
    for (name in take) if (!(take[name] in vco)) { print "collect.sh: no " take[name] " in " figures > "/dev/stderr"; failed = 1; exit 1 }
    for (name in scale) if (!(scale[name] in vco)) { print "collect.sh: no " scale[name] " in " figures > "/dev/stderr"; failed = 1; exit 1 }
  }
  $2 == "=" && ($1 in take) { print $1 " = " vco[take[$1]]; next }
  $2 == "=" && ($1 in scale) { print $1 " = " vco[scale[$1]] * 1e6; next }
  { print }
  END { exit failed }
' "$model/params.txt" > "$here/$corner/params.txt"
