# Shared by the command benches: paths, failure, figure parsing and checked ngspice runs.
# The sourcing script sets bench, its name for messages, before it sources this file.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
ngspice=${NGSPICE:-ngspice}

# The loop bench's lock run is the longest chain of a whole sign-off run, so every other bench
# runs at a lower priority and gives way to it. The loop bench exports loop_priority=1 before it
# starts its block benches.
[ "${loop_priority:-0}" = 1 ] || renice -n 10 -p $$ > /dev/null

# CPU seconds of the bench and every process it waited for, kept in its run folder for the CI record
record_cpu() {
  times > "$dir/cpu_bench.time"
  awk '{ for (k = 1; k <= 2; k++) { split($k, part, "m"); total += part[1] * 60 + part[2] } }
    END { printf "%.1f\n", total }' "$dir/cpu_bench.time" > "$dir/cpu_bench.txt"
}
trap record_cpu EXIT

fail() {
  echo "$bench: $*" >&2
  exit 1
}

# project tools that a bench calls
need_tools() {
  local tool
  for tool in "$@"; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is not built"
  done
}

# one figure from name = value lines, checked to be a number
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' <<<"$2") ||
    fail "no $1 in: $2"
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number: $value"
  echo "$value"
}

# ngspice keeps going after a failed analysis inside .control, so its log is checked too
simulate() {
  local name=$1
  if ! (cd "$dir" && "$ngspice" -b "$name.cir" > "$name.log" 2>&1); then
    fail "ngspice failed on $dir/$name.cir, see $name.log"
  fi
  if grep -Eiq "aborted|timestep too small|singular matrix|no such vector|^error" "$dir/$name.log"; then
    fail "simulation trouble in $dir/$name.log"
  fi
}

# a plain deck's log: no analysis trouble and no failed measurement
check_log() {
  if grep -Eiq "aborted|timestep too small|singular matrix|no such vector|^error|measurement.*failed" "$1"; then
    fail "simulation trouble in $1"
  fi
}

# a plain deck run in its own folder beside its setup.spice, log checked, "figure done" required
run_in_folder() {
  local folder=$1 deck=$2
  (cd "$folder" && "$ngspice" -b "$deck" > run.log 2>&1) || fail "ngspice failed on $deck, see $folder/run.log"
  check_log "$folder/run.log"
  grep -q "^figure done = 1" "$folder/run.log" || fail "$deck did not finish, see $folder/run.log"
}
