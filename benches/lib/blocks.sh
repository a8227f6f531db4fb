# Block benches run from a parent bench, each in its own sub-folder, with their CPU time.
# The sourcing script sets root, dir and bench, and sources common.sh first.

# user plus system seconds of one command and everything it waited for, written to a file
timed() {
  local out=$1 status=0
  shift
  local TIMEFORMAT='%3U %3S'
  { time "$@" 2>&3; } 3>&2 2> "$out.time" || status=$?
  awk 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { printf "%.1f\n", $1 + $2; found = 1 } END { exit !found }' \
    "$out.time" > "$out" || { echo "no CPU time in $out.time" >&2; return 1; }
  return $status
}

# block_run NAME [ARGUMENT...]: benches/NAME.sh in $dir/NAME, its figures, stderr, CPU time and exit status there
block_run() {
  local name=$1
  shift
  rm -rf "${dir:?}/$name"
  mkdir -p "$dir/$name"
  if [ ! -f "$root/benches/$name.sh" ]; then
    echo "benches/$name.sh is missing" > "$dir/$name/stderr.txt"
    echo 1 > "$dir/$name/status"
    return 0
  fi
  if (export SIGNOFF_DIR=$dir/$name; timed "$dir/$name/cpu.txt" bash "$root/benches/$name.sh" "$@" \
      > "$dir/$name/figures.txt" 2> "$dir/$name/stderr.txt"); then
    echo 0 > "$dir/$name/status"
  else
    echo 1 > "$dir/$name/status"
  fi
}

# block_check NAME...: fail on any bench that failed or left no figures
block_check() {
  local name
  for name in "$@"; do
    [ -f "$dir/$name/status" ] || fail "the $name bench left no status"
    [ "$(cat "$dir/$name/status")" = 0 ] ||
      fail "the $name bench failed: $(tail -n 3 "$dir/$name/stderr.txt" | tr '\n' ' ')"
    [ -s "$dir/$name/figures.txt" ] || fail "the $name bench printed no figures"
  done
}

# block_figure NAME FIGURE: one figure of a finished block bench
block_figure() {
  figure "$2" "$(cat "$dir/$1/figures.txt")"
}

block_cpu() {
  cat "$dir/$1/cpu.txt"
}

# a background job and every process under it
kill_tree() {
  local child
  for child in $(pgrep -P "$1" 2> /dev/null); do
    kill_tree "$child"
  done
  kill "$1" 2> /dev/null || true
}
