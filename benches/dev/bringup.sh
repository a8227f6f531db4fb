#!/bin/bash
# Loop bring-up: behavioural blocks swapped for transistors one step at a time (development only)
# usage: scripts/devbench.sh benches/dev/bringup.sh tt   with BRINGUP_STEP=1, 2 or 3 and VCO_FIGURES=figures of benches/vco.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=${GIRQUAD_BIN:-$root/build/bin}
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
step=${BRINGUP_STEP:?}
vco=$(cat "${VCO_FIGURES:?}")
value() { awk -v name="$1" '$1 == name { print $3; found = 1 } END { exit !found }' <<<"$vco"; }
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

# behavioural vco fitted to the VCO bench
vco_line="xvco vprop vint clk div vdd 0 beh_vco f0=2.5e9 kvp=$(value kvp_mhz_per_v)e6 kvi=$(value kvi_mhz_per_v)e6 vref=$(value vref_v) vint0=$(value vint_lock_v)"

deck() {
  local name=$1 delay=$2 tstop=$3
  {
    echo "* girquad bring-up step $step, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/benches/dev/behavioural.spice"
    echo "vdd vdd 0 $vdd"
    echo "vsource ref_drive 0 pulse(0 $vdd $delay 50p 50p 3.15n 6.4n)"
    echo "rsource ref_drive ref_in 50"
    echo "xrefbuf ref_in refp vdd 0 refbuf"
    echo "xpfd refp divp up upb dn dnb vdd 0 pfd"
    if [ "$step" -ge 3 ]; then
      echo "$vco_line divphase=0"
      echo "xdiv clk divp vdd 0 divider"
      echo ".ic v(xdiv.q1)=$vdd v(xdiv.q2)=$vdd v(xdiv.q3)=$vdd v(xdiv.q4)=$vdd v(xdiv.a1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0 v(xdiv.b2)=0 v(xdiv.b3)=0 v(xdiv.b4)=0"
    else
      echo "$vco_line"
      echo "rdiv div divp 1"
    fi
    if [ "$step" -ge 2 ]; then
      echo "xbias ib_vco ib_buf ib_cpp ib_cpi vmid vref vdd vdd 0 bias"
      echo "rvco ib_vco 0 9k"
      echo "rbuf ib_buf 0 9k"
      echo "xpp up upb dn dnb vprop ib_cpp vdd 0 vdd 0 pump_prop"
      echo "xpi up upb dn dnb vint ib_cpi vdd 0 vdd 0 pump_int"
      echo "xfilter vprop vint vref vmid 0 0 vdd 0 loop_filter"
      echo "* the proportional varactors' load, as the filter's Cr assumes"
      echo "cvaractor vprop 0 0.18p"
    else
      echo "vvref vref 0 $(value vref_v)"
      echo "xpumps up dn vprop vint vdd 0 beh_pumps"
      echo "xfilter vprop vint vref 0 beh_filter"
    fi
    echo ".ic v(vint)=$(value vint_lock_v) v(vprop)=$(value vref_v) v(up)=0 v(dn)=0 v(xvco.phase)=0"
    echo ".options method=trap"
    echo ".tran 8p $tstop 0 8p"
    echo ".control"
    echo "run"
    echo "meas tran div_first when v(divp)=$half rise=1"
    echo "meas tran refp_first when v(refp)=$half rise=1"
    echo "write $name.raw v(refp) v(divp) v(vprop) v(vint)"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.cir"
  (cd "$dir" && ngspice -b "$name.cir" > "$name.log" 2>&1)
}

# reference far away first, to find the first divided edge; then the reference 250 ps ahead of it
deck prerun 100n 12n
div_first=$(awk '$1 == "div_first" { print $3 }' "$dir/prerun.log")
delay=$(awk -v d="$div_first" 'BEGIN { printf "%.6e", d - 250e-12 - 100e-12 }')
deck lock "$delay" 1.5u
"$bin/girmeas" phase "$dir/lock.raw" --ref "v(refp)" --div "v(divp)" --level "$half" --from 2n --last 32 --csv "$dir/phase.csv"
