# Jitter estimate

The rms jitter of the outputs from 10 kHz to 40 MHz is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so we measure each noise source with `.noise` at its own operating point, simulate how strongly it moves the phase, and carry it to the output through its own transfer function in the linear loop model. The reference's own phase noise is not a source here, because it belongs to whatever clock the SerDes supplies. The specification asks for at most 1.5 ps rms at tt (1.2 ps as a stretch).

`benches/noise.sh` measures the sources at tt and writes `noise.txt`. The model bench runs it beside the other block benches and passes it to the model, which calls `estimate_jitter()` in `model/noise.cpp` with the loop quantities of the same run. `girnoise jitter --params params.txt --noise noise.txt --table table.csv` does the same on its own and prints `jitter_ps` with one `jitter_SOURCE_ps` line for each source.

The bench's simulations are five plain decks: `benches/noise_isf.sp` (lock point, pushing and the kicked run), `noise_vco.sp` (bias points), `noise_loop.sp` (pumps, filter and bias), `noise_limiter.sp` and `noise_refbuf.sp` (edges). The script writes `noise_param.sp` into the run folder and rewrites it as it learns the band, the lock point and the tank's common mode, and every deck includes it. The bias points and the carrier go to `noise_vco.sp` in a second include (`noise_points.sp`) as control-language strings, because a vector that ngspice substitutes into a command keeps only six digits. Two small steps are still worked out in the script: the pushing gain and the tail gate's transresistance from the two pushed runs, and the mean of each port's varactor-gate spectra.

## VCO

The VCO's own phase noise comes from its impulse sensitivity function (ISF). One transient at the lock point kicks the tank 24 times with 50 fC, 3 ns apart, each kick a little later in the cycle than the one before. Straight lines through the zero crossings before each kick and after it has settled give the phase shift it caused. The band and vint are found first in the same run, from the top bit down with the slower neighbour kept when it lands nearer, as the start-up sequence does. The ISF peaks at the zero crossings.

The noise comes from `.noise` at 16 bias points across one cycle. At each point the tank nodes are held at that instant's voltages by two sources, and the differential current that the pairs, the tail, the coil's loss, the bank switches, the varactors and the buffer push into them is sensed. The white part at the carrier gives the 1/f² region, S = mean(h² S_i) / (2π f)². Each device's flicker at 100 kHz is weighted by the ISF's average over the cycle and gives the 1/f³ region. The common-mode part of the noise is left out.

The tail's reference current needs a path of its own. Its noise steers between the two sides with the sign of the swing, so the ISF's average does not describe it. It acts by pushing instead: the same run steps the current into `ib_vco` by 5 µA either way and reads the frequency and the tail's gate voltage. `.noise` gives the noise at the tail's gate, which is referred back to a current at `ib_vco` through that DC step, so a filter between the two counts.

## Loop and other sources

| Source | Measured as | Reaches the output through |
|---|---|---|
| VCO devices and coil | ISF and bias-point noise, above | 1/(1+G) |
| VCO tail reference | pushing and the noise at the tail's gate | Kpush/f, then 1/(1+G) |
| Proportional and integral pumps | short-circuit noise at vprop and vint with both switches on, less both off | the filter's transimpedance and Kv/s, then 1/(1+G) |
| Rp and vref, vint hold gate | the same with the pumps off | the same |
| Varactor gate bias | noise at each gate, referred to its port | Kv/s, then 1/(1+G) |
| Reference buffer and PFD, divider | input-referred noise at the buffer's trip point over the reference edge (1.8 V in 100 ps) | G/(1+G) |
| Buffer, polyphase filter and limiters | input-referred noise at the carrier, from the tank to `i`, over the tank's slope | directly |

The pumps are on only during the PFD's reset pulse, so their white noise is scaled by the duty (reset pulse times fref) and their slower noise by its square. The loop gain is G(s) = [Ip·Zp(s)·Kvp + Ii·Kvi/(s·Ci)] / (s·N) with Zp = Rp / (1 + s·Rp·Cprop) and Kv in Hz/V, which is the continuous-time form (the crossover is about fref/50). The PFD is taken as three switching stages and the divider as eight, each at half the reference buffer's two-inverter figure, which is the roughest part of the estimate. It is also among the smallest.

## Results at tt

These figures come from the model bench at tt in one run of `signoff run signoff/girquad.toml` with CI's settings on commit b7fd659, every block a schematic. Its loop had Ip = 250 µA, Rp = 20 kΩ, Kvp = 39.7 MHz/V and Kvi = 188 MHz/V, 2.50 MHz of bandwidth with 0.83 dB of peaking, and a 238 ps reset pulse. They are estimates from simulated sensitivities and device noise.

| Source | rms jitter, 10 kHz to 40 MHz |
|---|---|
| VCO tail reference, by pushing | 0.82 ps |
| Proportional pump | 0.26 ps |
| Integral pump | 0.19 ps |
| Integral varactor gate bias | 0.15 ps |
| Rp and vref | 0.09 ps |
| VCO devices and coil | 0.07 ps |
| Quadrature path, divider, proportional varactor gate bias, reference buffer and PFD | about 0.02 ps each |
| vint hold gate | below 0.01 ps |
| Root sum square | 0.91 ps |

The VCO itself is quiet (L = -122.7 dBc/Hz at 1 MHz from its own devices and coil). Its tail mirror copies the bias block's noise at `ib_vco` 45 times, and the tail current pushes the frequency by about -20 MHz/mA, so the tail's reference is filtered at about 80 kHz (200 kΩ and 10 pF) in `vco_core`, ahead of a second mirror, so that the tail's own start-up kick stays off the filter. Without the filter the same estimate read 2.82 ps, 2.79 ps of it from the tail's reference (model bench at tt on commit 852822e). The remaining tail part comes mostly from the second mirror's own noise and from the filter resistor.

The plot below was drawn by `girnoise jitter` from the same run's `params.txt` and `noise.txt`. It reads 0.87 ps, because `params.txt` carries neither the pumps' charge gains (0.90 and 1.06 in this run) nor the integral port's pole-zero pair, which the model adds.

![Output phase noise by source at tt](phase_noise_tt.png)

The plot is drawn by `scripts/plot_noise.py` from the table that `girnoise jitter --table` writes, and it uses matplotlib where python3 has it and ImageMagick otherwise. With the model bench's folder in `run` (`build/signoff/girquad.sim.model/spec/model/tt` after `signoff sim`), it is redrawn by:

```
build/bin/girnoise jitter --params $run/params.txt --noise $run/noise/noise.txt --table table.csv > jitter.txt
python3 scripts/plot_noise.py table.csv --jitter jitter.txt --run "signoff sim, model bench at tt, commit ..."
```
