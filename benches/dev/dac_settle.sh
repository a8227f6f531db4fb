#!/bin/bash
# Monitor DAC settling after a code change, the comparator as the taps' load (development only)
# usage: scripts/devbench.sh benches/dev/dac_settle.sh ss 0 -40 1.71
set -euo pipefail
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}

# one deck a move: the code changes at 1 ns through the logic's 1 kOhm, cmp_clk stays low,
# and X and Y sit 0.1 V apart at mid-supply
for move in "31 16" "0 16" "15 16" "16 15" "7 8" "23 24"; do
  set -- $move
  deck=$dir/dac_settle_$1_$2.sp
  {
    echo "* monitor DAC settling, code $1 to $2"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "vdd vdd 0 $vdd"
    echo "vsig sig 0 {$vdd / 2 + 0.05}"
    echo "vsigm sigm 0 {$vdd / 2 - 0.05}"
    echo "vclk clk 0 0"
    echo "vswap swap 0 0"
    for bit in 0 1 2 3 4; do
      from=$(( ($1 >> bit) & 1 )); to=$(( ($2 >> bit) & 1 ))
      echo "vdac$bit dac${bit}_src 0 pwl(0 {$from * $vdd} 1n {$from * $vdd} 1.05n {$to * $vdd})"
      echo "rdac$bit dac${bit}_src dac$bit 1k"
    done
    echo "xdac dac0 dac1 dac2 dac3 dac4 tap tapm vdd 0 monitor_dac"
    echo "xcmp sig sigm tap tapm swap clk cmp vdd 0 monitor_comparator"
    echo ".options method=trap"
    echo ".control"
    echo "tran 20p 40n"
    echo "let error = v(tap) - v(tapm) - $vdd * (2 * $2 - 33) / 180"
    echo "meas tran cycle_error find error at=13.85n"
    echo "let magnitude = abs(error)"
    echo "meas tran settled when magnitude=1e-3 fall=last"
    echo "let settle_ns = (settled - 1.05e-9) * 1e9"
    echo "let cycle_error_mv = cycle_error * 1e3"
    echo "echo figure move_$1_$2_settle_ns = \$&settle_ns"
    echo "echo figure move_$1_$2_cycle_error_mv = \$&cycle_error_mv"
    echo ".endc"
    echo ".end"
  } > "$deck"
  (cd "$dir" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) || { echo "dac_settle.sh: ngspice failed, see ${deck%.sp}.log" >&2; exit 1; }
  grep -Eq "^Error|failed" "${deck%.sp}.log" && { echo "dac_settle.sh: a measure failed in ${deck%.sp}.log" >&2; exit 1; }
  sed -n 's/^figure //p' "${deck%.sp}.log"
done
