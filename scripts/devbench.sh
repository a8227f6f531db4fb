#!/bin/bash
# Runs a command bench outside signoff, the way signoff runs it: its own folder, the corner's header and the leaf cells.
# usage: devbench.sh SCRIPT CORNER [SEED] [TEMP] [VDD]   e.g. devbench.sh benches/vco.sh tt
# Output goes to /tmp/girquad-dev/NAME/CORNER unless RUN_DIR is set. QUADGEN=schematic or extracted adds
# quadgen for the benches that take it from the netlist (extracted needs `make extracted`).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
script=${1:?bench script}
corner=${2:?corner}
seed=${3:-0}
name=$(basename "$script" .sh)
dir=${RUN_DIR:-/tmp/girquad-dev/$name/$corner${3:+_s$seed}}
mkdir -p "$dir"
"$root/scripts/devheader.sh" "$corner" "$seed" ${4:+"$4"} ${5:+"$5"} > "$dir/header.spice"

# leaf cells: every block file except the parents, which the benches include themselves
: > "$dir/cells.spice"
for file in "$root"/analog/*.spice; do
  case "$(basename "$file" .spice)" in
    lcvco|quadgen|pll_core|girquad_top|coil) ;;
    *) cat "$file" >> "$dir/cells.spice" ;;
  esac
done
case ${QUADGEN:-} in
  "") ;;
  schematic) cat "$root/analog/quadgen.spice" >> "$dir/cells.spice" ;;
  extracted) cat "$root/build/extracted/quadgen_merged.spice" >> "$dir/cells.spice" ;;
  *) echo "devbench.sh: QUADGEN is schematic or extracted, not $QUADGEN" >&2; exit 2 ;;
esac

export SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice
export SIGNOFF_CORNER=$corner SIGNOFF_SEED=$([ "$seed" = 0 ] && echo "" || echo "$seed")
export SIGNOFF_VDD=$(awk '/^.param vdd=/{sub(/.*=/,"");print}' "$dir/header.spice")
export SIGNOFF_TEMP=$(awk '/^.temp/{print $2}' "$dir/header.spice")
export SPICE_USERINIT_DIR=$root/scripts/spiceinit
cd "$root"
exec bash -e -o pipefail "$script"
