# Loop bring-up

We closed the loop on ideal blocks first and then swapped the blocks for transistors one group at a time, at tt. Every step runs the same experiment: the loop starts from the VCO bench's band and vint with the reference 250 ps ahead of the first divided edge, runs 1.5 µs at 8 ps maximum step, and `girmeas phase` reports the phase error of each reference cycle (divided edge minus reference edge). The decks are `benches/dev/loop_behavioural.sp` and `benches/dev/bringup.sh` (steps 1 to 3, with the behavioural blocks in `benches/dev/behavioural.spice`), and the last step is the sign-off bench `benches/loop.sh`. The behavioural VCO integrates phase from f = 2.5 GHz + Kvp (vprop - vref) + Kvi (vint - vint0), with Kvp, Kvi, vref and vint0 from the VCO bench at tt (37.9 MHz/V, 185 MHz/V, 0.862 V, 0.839 V).

| Step | Transistor blocks | Step at start (ps) | Peak to peak, last 32 cycles (ps) | Error at the end (ps) | What it showed |
|---|---|---|---|---|---|
| 0 | none | 249 | 1.4 | -0.7 | The plan's loop (Ip·Rp = 5 V, Kvp 40 MHz/V, 0.3 pF on vprop, Ci 15 pF, Ii 25 µA) settles a 250 ps step with 21 ps of undershoot. A 0.1% preset error in frequency still leaves 4 ps peak to peak. |
| 1 | refbuf, PFD | 258 | 1.5 | -12.6 | The TSPC PFD works in the loop. Its 280 ps reset pulse and the unequal paths of ref and div leave a small static offset. |
| 2 | + bias, both pumps, loop filter | 259 | 3.7 | -86.5 | The pumps' dynamic up/down mismatch needs about 0.34 µA of net integral current to cancel, which the loop holds with 87 ps of static phase offset. The integral path settles that offset with a time constant near 1 µs, so the last 32 cycles still drift. |
| 3 | + divider | 266 | 6.4 | -81.5 | The TSPC divider clocked by the behavioural 2.5 GHz phase locks the same way. |
| 4 | + VCO, buffer, quadrature generator, phase loads (`benches/loop.sh`), first run | 276 | 5.2 | -26.5 | The whole transistor deck locks, but the error first grows to 373 ps and swings to -458 ps before it settles. The PFD started with dn asserted, and the VCO drifted 0.56% over the first microsecond as its AC-coupled varactor gates settled (see `doc/failures.md`). |
| 4 | the same, with the PFD, varactor gates and vint preset | 257 | 0.9 | -30.0 | The loop settles a 257 ps step like the ideal loop, with 60 ps of undershoot at 0.45 µs. At ss (1.71 V, 125 °C) the same bench gives 259 ps, 0.18 ps and -13.0 ps. |

The last row is a run of `benches/loop.sh` through `scripts/devbench.sh` at tt on the schematic, made while the quadrature generator still had a two-stage polyphase filter; it measured 33.3 mW from the PLL's supply in lock. The sign-off run of the final blocks (README, Results) gave 256.8 ps, 5.9 ps and -12.9 ps at tt, with the same 60 ps undershoot and a slower drift of the static offset, and drew `doc/lock_tt.png`. Step 0 used an ideal filter. Steps 2 and 3 load vprop with 0.18 pF for the varactors, as the filter's Cr was sized, while the real proportional varactors put about 0.53 pF there (pump bench, `vprop_cap_pf`), so the ripple pole of the whole deck sits near 4.8 MHz rather than 10.
