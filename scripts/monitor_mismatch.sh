#!/bin/bash
# Threshold mismatch of the monitor's spacing path, one device at a time, as a table of contributions to X - Y.
# usage: monitor_mismatch.sh [CORNER] [SKEW_DEG]   (default tt and 8), into RUN_DIR, on the schematic
#        monitor_mismatch.sh --table SHIFTS        the table alone, from lines "device group w l sigma_v shift+ shift-"
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# table from the shifts, vdd from the environment (the corner's supply)
# Each device's contribution is half the difference of its two shifts. Their mean is what is not
# linear, and it is printed beside it.
table() {
  awk -v vdd="${VDD:?}" '
    NF != 7 || $5 !~ /^[0-9.eE+-]+$/ || $6 !~ /^[0-9.eE+-]+$/ || $7 !~ /^[0-9.eE+-]+$/ {
      print "monitor_mismatch.sh: unreadable shift line: " $0 > "/dev/stderr"; bad = 1; exit 1
    }
    {
      degree = -90 / vdd
      contribution = degree * ($6 - $7) / 2
      bend = degree * ($6 + $7) / 2
      printf "device %s %s w=%s l=%s sigma_mv=%.2f deg=%+.4f bend_deg=%+.4f\n", $1, $2, $3, $4, 1e3 * $5, contribution, bend
      if (!($2 in variance)) order[++groups] = $2
      variance[$2] += contribution ^ 2
      count[$2]++
      total += contribution ^ 2
    }
    END {
      if (bad) exit 1
      if (NR == 0) { print "monitor_mismatch.sh: no shifts" > "/dev/stderr"; exit 1 }
      for (k = 1; k <= groups; k++)
        printf "group %s devices=%d deg_rms=%.4f share_pct=%.1f\n", order[k], count[order[k]], sqrt(variance[order[k]]), 100 * variance[order[k]] / total
      printf "rss_deg = %.4f\n", sqrt(total)
    }'
}

if [ "${1:-}" = --table ]; then
  table < "${2:?shift file}"
  exit
fi

corner=${1:-tt}
skew=${2:-8}
workers=${JOBS:-4}
dir=${RUN_DIR:?RUN_DIR names the run folder}
mkdir -p "$dir"
export SIGNOFF_DIR=$dir
bench=monitor_mismatch.sh
source "$root/benches/lib/common.sh"

"$root/scripts/devheader.sh" "$corner" 0 > "$dir/header.spice"
vdd=$(awk '/^.param vdd=/ { sub(/.*=/, ""); print }' "$dir/header.spice")
: > "$dir/cells.spice"
for file in "$root"/analog/*.spice; do
  case "$(basename "$file" .spice)" in
    lcvco|quadgen|pll_core|girquad_top|coil) ;;
    *) cat "$file" >> "$dir/cells.spice" ;;
  esac
done

# the monitor bench's own parameters
{
  echo "* monitor mismatch table parameters, corner $corner, written by scripts/monitor_mismatch.sh"
  echo ".param skew_deg=$skew period=400p edge=30p tclk=0.1n"
  echo ".param skew={skew_deg/360*period}"
  echo ".param preset_avg={vdd*(90-skew_deg)/180} preset_avgm={vdd*(90+skew_deg)/180}"
  echo ".param preset_i={vdd/2} preset_q={vdd/2} preset_ib={vdd/2} preset_qb={vdd/2}"
} > "$dir/monitor_params.sp"

# Pelgrom constants of the kit's threshold mismatch
global=$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
slope() {
  awk -v name="sw_mm_vth0_sky130_fd_pr__$1" '$2 == name && $3 == "=" { print $4; found = 1 } END { exit !found }' "$global" ||
    fail "no $1 threshold mismatch constant in $global"
}
slope_n=$(slope nfet_01v8)
slope_p=$(slope pfet_01v8)

# Every device of the buffers and commutators, with its group and sigma. The kit's nfet_01v8 scales
# its whole threshold shift, mismatch included, by a factor of its l and w (3.2 at 0.6 by 0.15 um),
# which is copied here from its subcircuit. The pfet's mismatch term is not scaled.
devices() {
  local cell=$1 instances=$2
  awk -v instances="$instances" -v sn="$slope_n" -v sp="$slope_p" -v cell="$cell" '
    tolower($1) ~ /^xm/ {
      name = tolower($1); type = ($6 ~ /nfet/) ? "n" : "p"
      for (k = 7; k <= NF; k++) { split($k, pair, "="); value[pair[1]] = pair[2] }
      w = value["w"]; l = value["l"]
      if (type == "n") sigma = sn / sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
      else sigma = sp / sqrt(w * l)
      if (cell == "buffer") group = "buffer_stage" substr(name, length(name))
      else group = "commutator_" substr(name, 4, 1) "_" type "fets"
      count = split(instances, list, " ")
      for (k = 1; k <= count; k++)
        printf "m.xmon.xfront.%s.%s.msky130_fd_pr__%sfet_01v8 %s %s %s %.6g\n", list[k], name, type, group, w, l, sigma
    }' "$root/analog/monitor_$cell.spice"
}
{
  devices buffer "xbuf_i xbuf_q xbuf_ib xbuf_qb"
  devices spacing "xspacing xspacingm"
} > "$dir/devices.txt"
[ "$(wc -l < "$dir/devices.txt")" -eq 40 ] || fail "$(wc -l < "$dir/devices.txt") devices found, 40 expected (24 buffer, 16 commutator)"

# one ngspice run a worker, devices dealt out in turn
pids=()
for ((worker = 0; worker < workers; worker++)); do
  folder=$dir/worker$worker
  mkdir -p "$folder"
  awk -v n="$workers" -v k="$worker" '(NR - 1) % n == k' "$dir/devices.txt" > "$folder/devices.txt"
  {
    echo "set devices = ( $(awk '{ printf "%s ", $1 }' "$folder/devices.txt"))"
    echo "compose sigmas values $(awk '{ printf "%s ", $5 }' "$folder/devices.txt")"
  } > "$folder/monitor_mismatch_devices.sp"
  {
    echo "* monitor mismatch table, worker $worker, skew $skew deg, corner $corner"
    echo ".include $dir/header.spice"
    echo ".include $dir/cells.spice"
    echo ".include $root/analog/monitor_front.spice"
    echo ".include $root/analog/monitor.spice"
    echo ".include $root/benches/phase_load.spice"
    echo ".include $dir/monitor_params.sp"
    echo ".include $root/benches/monitor_fixture.sp"
    echo ".include $root/benches/monitor_mismatch.sp"
    echo ".end"
  } > "$folder/mismatch.cir"
  (cd "$folder" && "$ngspice" -b mismatch.cir > run.log 2>&1) &
  pids+=($!)
done
for ((worker = 0; worker < workers; worker++)); do
  wait "${pids[$worker]}" || fail "ngspice failed in $dir/worker$worker, see run.log"
  check_log "$dir/worker$worker/run.log"
  grep -q "^figure done = 1" "$dir/worker$worker/run.log" || fail "worker $worker did not finish, see $dir/worker$worker/run.log"
done

# shifts beside each device's group, size and sigma
for ((worker = 0; worker < workers; worker++)); do
  awk 'FNR == NR { row[$1] = $2 " " $3 " " $4 " " $5; next }
    $1 == "figure" && $2 == "shift" { shift[$3, $4] = $5; seen[$3] = 1 }
    END {
      for (device in row) {
        if (!(device in seen) || !((device, 1) in shift) || !((device, -1) in shift)) {
          print "monitor_mismatch.sh: no shift for " device > "/dev/stderr"; exit 1
        }
        print device, row[device], shift[device, 1], shift[device, -1]
      }
    }' "$dir/worker$worker/devices.txt" "$dir/worker$worker/run.log" || fail "shifts missing in $dir/worker$worker/run.log"
done | sort -k2,2 -k1,1 > "$dir/shifts.txt"
echo "corner = $corner"
echo "skew_deg = $skew"
echo "commit = $(git -C "$root" rev-parse --short HEAD)$(git -C "$root" diff --quiet HEAD -- analog benches || echo "+changes")"
VDD=$vdd table < "$dir/shifts.txt"
