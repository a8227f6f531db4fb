#!/bin/bash
# CPU seconds of each bench in a sign-off run folder, from the cpu_bench.txt that each run leaves
set -euo pipefail
run=${1:?usage: bench_cpu.sh build/signoff/NAME}
[ -d "$run/spec" ] || { echo "bench_cpu.sh: no spec folder in $run" >&2; exit 1; }

# one line a run: bench, point, seconds; nested block benches are inside their parent's time
find "$run/spec" -mindepth 3 -maxdepth 3 -name cpu_bench.txt | sort | while read -r file; do
  point=${file#"$run/spec/"}
  point=${point%/cpu_bench.txt}
  echo "${point%%/*} ${point#*/} $(cat "$file")"
done | awk '
  $3 !~ /^[0-9.]+$/ { print "bench_cpu.sh: no CPU time for " $1 " " $2 > "/dev/stderr"; bad = 1; next }
  { runs[$1]++; total[$1] += $3; if ($3 > most[$1]) { most[$1] = $3; where[$1] = $2 } ; all += $3 }
  END {
    printf "%-12s %5s %10s %10s  %s\n", "bench", "runs", "CPU s", "longest", "at"
    for (name in runs) printf "%-12s %5d %10.1f %10.1f  %s\n", name, runs[name], total[name], most[name], where[name] | "sort -k3 -nr"
    close("sort -k3 -nr")
    printf "%-12s %5s %10.1f\n", "all", "", all
    exit bad
  }'
