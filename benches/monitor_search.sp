* Monitor conversions: averagers preset from the phases, then the logic's 5-bit search with swap low and high

.control
set noaskquit
let search_half = search_vdd / 2

* phases for the reference reading, and what drives each averager
* An averager settles where its resistors carry no mean current, so its final value is the mean of
* what drives it over whole cycles. The commutator nodes take two cycles to lose the operating
* point's state, so the means start at 0.8 ns. The averagers' load moves each mean by about 3% of
* its distance from the skew's own value (ss), nearly alike in both pairs, so X - Y moves by 3% of
* its own error before the comparator (0.6 mV at ss and -8 deg).
tran 2p 2n
write monitor_phases.raw v(i) v(q) v(ib) v(qb)
meas tran phase_ca avg v(xmon.xfront.xspacing.ca) from=0.8n to=2n
meas tran phase_cb avg v(xmon.xfront.xspacing.cb) from=0.8n to=2n
meas tran phase_ma avg v(xmon.xfront.xspacingm.ca) from=0.8n to=2n
meas tran phase_mb avg v(xmon.xfront.xspacingm.cb) from=0.8n to=2n
meas tran phase_i avg v(i) from=0.8n to=2n
meas tran phase_q avg v(q) from=0.8n to=2n
meas tran phase_ib avg v(ib) from=0.8n to=2n
meas tran phase_qb avg v(qb) from=0.8n to=2n
meas tran phase_power avg i(vmon) from=0.8n to=2n
let power = -phase_power * search_vdd * 1e3
echo figure mean_ca_v = $&phase_ca
echo figure mean_cb_v = $&phase_cb
echo figure mean_ma_v = $&phase_ma
echo figure mean_mb_v = $&phase_mb
echo figure mean_i_v = $&phase_i
echo figure monitor_power_mw = $&power

* averagers preset to those means
let preset = (phase_ca + phase_cb) / 2
alterparam preset_avg = $&preset
let preset = (phase_ma + phase_mb) / 2
alterparam preset_avgm = $&preset
alterparam preset_i = $&phase_i
alterparam preset_q = $&phase_q
alterparam preset_ib = $&phase_ib
alterparam preset_qb = $&phase_qb
reset

* searches on the spacing channel (sel 0), and the duty of i (sel 1) where it is asked for
* Every decision starts from the preset averagers with its code in place, since the logic sets
* the code a whole cycle ahead of cmp_clk. cmp is read 0.55 ns after the clock's rising edge, or
* 2.6 ns after it when by then the StrongARM has not split or cmp does not yet follow it (the logic
* reads it a cycle later).
foreach channel 0 1
  if $channel gt search_duty
    break
  end
  let search_level = $channel * search_vdd
  alter vsel0 dc = $&search_level
  foreach swap 0 1
    let search_level = $swap * search_vdd
    alter vswap dc = $&search_level
    set code = 0
    foreach weight 16 8 4 2 1
      let search_trial = $code + $weight
      let search_level = (search_trial - 2 * floor(search_trial / 2)) * search_vdd
      alter vdac0 dc = $&search_level
      let search_level = (floor(search_trial / 2) - 2 * floor(search_trial / 4)) * search_vdd
      alter vdac1 dc = $&search_level
      let search_level = (floor(search_trial / 4) - 2 * floor(search_trial / 8)) * search_vdd
      alter vdac2 dc = $&search_level
      let search_level = (floor(search_trial / 8) - 2 * floor(search_trial / 16)) * search_vdd
      alter vdac3 dc = $&search_level
      let search_level = floor(search_trial / 16) * search_vdd
      alter vdac4 dc = $&search_level
      tran 10p $&search_read
      let search_outp = v(xmon.xcmp.outp)[length(time) - 1]
      let search_outn = v(xmon.xcmp.outn)[length(time) - 1]
      let search_cmp = v(cmp)[length(time) - 1]
      let search_split = abs(search_outp - search_outn)
      let search_done = (search_split gt search_half) * (abs(search_cmp - search_half) gt 0.3 * search_vdd)
      let search_done = search_done * ((search_cmp gt search_half) eq (search_outp gt search_outn))
      if search_done eq 0
        tran 10p $&search_late
        let search_split = abs(v(xmon.xcmp.outp)[length(time) - 1] - v(xmon.xcmp.outn)[length(time) - 1])
        let search_cmp = v(cmp)[length(time) - 1]
      end
      echo figure decision_split_v = $&search_split
      let search_high = search_cmp gt search_half
      if search_high ne $swap
        let search_trial = $code + $weight
        set code = "$&search_trial"
      end
    end
    echo figure code_$channel$swap = $code
  end
end

* DAC settling from code 31 to 16, the largest move at the start of a search
* The phases stop after their first edge here, since their edges would set the time step. The
* averagers then drift and pull both taps by about 1 mV through the comparator's inputs, alike, so
* the settling is read on tap - tapm, which the comparator compares. Its final value is read two
* logic cycles after the change, so a difference still moving at one cycle shows. The comparator
* clock stays low, as the logic holds it while it sets a code.
alter @vsrc_i[pulse] = [ 0 $&search_vdd 0 30p 30p 1u 2u ]
alter @vsrc_ib[pulse] = [ $&search_vdd 0 0 30p 30p 1u 2u ]
alter @vsrc_q[pulse] = [ 0 $&search_vdd 0 30p 30p 1u 2u ]
alter @vsrc_qb[pulse] = [ $&search_vdd 0 0 30p 30p 1u 2u ]
alter @vclk[pulse] = [ 0 0 0 50p 50p 10n 20n ]
alter vdac4 dc = $&search_vdd
alter @vdac0[pulse] = [ $&search_vdd 0 0.2n 50p 50p 40n 80n ]
alter @vdac1[pulse] = [ $&search_vdd 0 0.2n 50p 50p 40n 80n ]
alter @vdac2[pulse] = [ $&search_vdd 0 0.2n 50p 50p 40n 80n ]
alter @vdac3[pulse] = [ $&search_vdd 0 0.2n 50p 50p 40n 80n ]
tran 50p 26n
let dac_difference = v(xmon.tap) - v(xmon.tapm)
meas tran dac_final find dac_difference at=25.6n
let dac_error = abs(dac_difference - dac_final)
meas tran dac_settle when dac_error=1e-3 fall=last
let dac_settle_ns = (dac_settle - 0.2e-9) * 1e9
echo figure dac_settle_ns = $&dac_settle_ns
echo figure done = 1
.endc
