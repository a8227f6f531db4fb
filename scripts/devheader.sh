#!/bin/bash
# Model header for development runs outside signoff, with the same files that signoff's own header uses.
# usage: devheader.sh CORNER [SEED] [TEMP] [VDD]   (CORNER is tt, ss or ff; SEED 0 means no mismatch)
set -euo pipefail
corner=${1:?corner}
seed=${2:-0}
case "$corner" in
  tt) fet=tt; rc=nom; rescap=res_typical__cap_typical; temp=27; vdd=1.8 ;;
  ss) fet=ss; rc=high; rescap=res_high__cap_high; temp=125; vdd=1.71 ;;
  ff) fet=ff; rc=low; rescap=res_low__cap_low; temp=-40; vdd=1.89 ;;
  *) echo "devheader.sh: unknown corner $corner" >&2; exit 2 ;;
esac
temp=${3:-$temp}
vdd=${4:-$vdd}
lib=$PDK_ROOT/sky130A/libs.tech/combined
echo "* $corner seed $seed"
echo ".param MC_MM_SWITCH=$([ "$seed" = 0 ] && echo 0 || echo 1)"
echo ".param MC_PR_SWITCH=0"
echo ".param corner_factor=1"
echo ".param process_mc_factor=1"
echo ".param mismatch_factor=1"
for part in parameters_fet_$fet parameters_res_$rc parameters_cap_$rc models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
  echo ".include $lib/continuous/$part.spice"
done
echo ".include $lib/corners/$fet.spice"
echo ".include $lib/corners/$fet/specialized_cells.spice"
echo ".include $lib/rescap/$rescap.spice"
echo ".include $lib/rescap/${rescap}__lin.spice"
[ "$seed" = 0 ] || echo ".option seed=$seed"
echo ".temp $temp"
echo ".param vdd=$vdd"
