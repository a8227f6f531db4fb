# Loop gain: transistors against the sum of the parts

The loop's gain is the product of a few block figures: the charge that the PFD and both pumps deliver per reference cycle against phase error, Rp and the capacitance on vprop (which set the ripple pole), Ci, and the VCO's gains Kvp and Kvi as the loop sees them. Each block bench measures its own figure at the corner, the C++ model is built from those figures alone, and the whole transistor PLL and the model then take the same 250 ps phase step. If the two responses agree cycle by cycle, the transistor loop's gain is the sum of its parts. If they do not, the difference says which part is missing.

## How the two benches run

`benches/model.sh` serves two sign-off benches. As `model` it runs the VCO bench in one lane and the pump, PFD, divider and (at tt) noise benches in another, each in its own sub-folder, writes `params.txt` for the model and runs `girmodel`. As `loop` it goes on to the whole transistor deck (`benches/loop_pll.sp`, with a generated `.param` include for each run). Each block bench runs only the part that the model takes: the pump bench stops after its charge table (`charge`), the PFD bench after the reset pulse (`reset`) and the divider bench after its 2.5 GHz run (`delay`). The model's cold start needs every band, so `model` sweeps all 16. The loop's step needs the searched band alone, so `loop` runs the VCO bench as `lock`: the logic's search at vmid from 28 ns runs, then the three-level sweep of the chosen band (the window's ends and vmid) and the steps.

| Model parameter | Taken from |
|---|---|
| `kvp_hz_per_v`, `kvi_hz_per_v` | VCO bench: a 50 mV vprop step and a 20 mV vint step at the lock point, in one transient with the gates settled |
| `cprop_f` | pump bench `cprop_filter_f` plus VCO bench `cvprop_varactor_f` |
| `ci_f` | pump bench `ci_f` plus VCO bench `cvint_varactor_f` |
| `rp_ohm`, `ip_a`, `ii_a` | pump bench (Ii is 20 µA since the ff lock was shortened, see the failure notes) |
| charge against phase error | pump bench `charge.csv` (reference buffer, PFD and both pumps as in the loop) |
| band curves, band and vint at lock | VCO bench `bands.csv` (every band for `model`, the searched band for `loop`), `band_chosen`, `vint_lock_v` |
| `pfd_reset_s`, `div_delay_s` | PFD bench `reset_pulse_ps`, divider bench `div_delay_ps` |

The model takes Kvi from the step and the band table only to place the bands. On the lock band it runs at the step's Kvi within 20 mV of the point where the band meets 2.5 GHz, and the difference to the table fades out over the next 100 mV, so the band search and the cold start still see the measured points. A table of three points a band gives only secants near the lock point. With the ff inputs of the clean-clone run of 7100ea2 cut to three points, the table reads 177 MHz/V below vmid and 195 MHz/V above it, and the lock point lies 0.1 mV below vmid, against 165 MHz/V from the step.

The transistor step starts from a settled VCO. The deck kicks the tank with 100 fC at t = 0 and holds `pump_en` low while the tank, the varactor gates and vprop settle (40 ns). The reference runs from the start, and its delay is chosen so that a reference edge reaches the PFD 250 ps ahead of the first divided edge at least 3.5 ns after the settling time. `pump_en` rises half a reference cycle before that edge, so never before 40 ns. The model starts the same way: pumps enabled at the step, vprop at vref, and the VCO off 2.5 GHz by the error that the lock run itself shows over 30 to 40 ns with its pumps still off (`--start-ppm`).

Before the locked run, one settling run of the same deck with the pumps off (53 ns) starts from the VCO bench's vint. If it lands more than 100 ppm off 2.5 GHz, the lock run starts from a step along Kvi, and the divided edge that times the step is moved by the same frequency ratio (at tt a 198 ppm step moved it by 8.8 ps, against 9.0 ps predicted, and the step came out at 249.8 ps). A lock run whose own start is still more than 100 ppm off is run once more from a secant step. Before commit 54934db a second settling run confirmed the step along Kvi ahead of the lock run, which cost about 105 CPU-seconds on the bench's longest chain.

The locked run stops once the model says that the step has settled: `girstep` finds the first 32-cycle window after which the model's error stays within 7 ps peak to peak (0.7 of the lock limit), and the run ends one and a half cycles after that window. `hold_pp_ps` is then read over the last 32 cycles of the transistor run.

`step_mismatch_pct` is the largest difference between the two responses, cycle by cycle from the step's reference edge, in percent of the step. It is computed by `girmodel --compare` on the CSV that `girmeas phase` writes from the lock run.

## Simulator settings

The lock deck runs with trapezoidal integration, KLU, an 8 ps maximum step (50 steps a VCO cycle) and ngspice's default reltol of 1e-3. A 20 ns piece of the deck takes 2553 time points, so the step count is set by the 8 ps limit and the run time by the length of the run. reltol = 1e-4 was needed while the varactor gates recovered through 40 kΩ, because their charge drifted with the time step. The gates now recover through 2.2 kΩ and 6 kΩ (a few ns), so no AC-coupled high-impedance node is left in the frequency path. We compared the two settings on the same 53 ns settling run at tt (band 7, vint 0.867 V, pumps off):

| reltol | CPU time | Frequency, 30 to 40 ns | Drift to 40 to 50 ns |
|---|---|---|---|
| 1e-3 | 73 s | 2479.040 MHz | +9 ppm |
| 1e-4 | 148 s | 2480.640 MHz | +7 ppm |

The tighter setting costs 2.0 to 2.2 times the CPU time (164 against 76 s in a second pair of runs). It moves the settled frequency by 640 ppm, but it does not change the drift, and the offset is static: the settling runs and the locked run share the setting, so vint is refined against the same offset that the locked run sees.

## What the parts predict at tt

These figures come from one `signoff sim` run of the loop bench at tt on the schematic at commit 0fd557d, whose block benches fed the model.

| Part | Figure | Bench |
|---|---|---|
| Proportional pump | Ip 249.7 µA, charge gain 0.889 of Ip·e | pump |
| Integral pump | Ii 26.0 µA, charge gain 1.04 of Ii·e | pump |
| Rp, capacitance on vprop | 20.0 kΩ, 0.547 pF (0.466 pF of it varactor), ripple pole 14.5 MHz | pump, VCO |
| Ci | 18.0 pF (2.96 pF of it varactor) | pump, VCO |
| Kvp | 39.9 MHz/V after settling, 37.4 MHz/V in the first nanoseconds, tail 3.2 ns | VCO |
| Kvi | 189 MHz/V after settling, 171 MHz/V at first, tail 5.6 ns | VCO |

With these the model gives a crossover of 1.98 MHz, a zero at 0.22 MHz, 76° of phase margin, 2.63 MHz of closed-loop bandwidth and 0.80 dB of peaking. Its answer to the 250 ps step crosses zero near 0.2 µs and undershoots by 16.5 ps, which then decays with the integral zero's time constant (about 0.7 µs). A 32-cycle window of that tail stays within 5 ps only from 0.68 µs on, so a 5 ps bound would run the transistor deck for 0.93 µs. The bench takes 7 ps, which the model reaches at the bottom of the undershoot (0.24 µs) and holds from then on.

## What the transistors did

With the pumps' start from `pump_en` low mended (their sources stay on and steer into park while disabled), one `signoff sim` run of the loop bench at tt on the schematic (commit 2a847ba with that pump change in the tree) gave:

| Figure | tt |
|---|---|
| step_ps (first cycle) | 250.0 |
| hold_pp_ps, last 32 cycles | 5.60 |
| final_ps | 3.36 |
| step_mismatch_pct, 69 cycles | 8.79 |
| power_mw in lock | 39.7 |
| start error of the settled VCO | -2.8 ppm after two settling runs |
| lock run | 0.49 µs, 852 s of CPU |

The transistor step stays within 8.8% of the step (22 ps) of the model's, cycle by cycle over 69 cycles, so at tt the loop's gain is the sum of its parts as the block benches measure them: the pump path's charge gain (0.89 of Ip·e), the dynamic Kvp and Kvi, the 14.5 MHz ripple pole and the settled start. The first settled-start run failed because the pumps started badly from `pump_en` low (the failure notes have it). A 150 ns run with `pump_en` high from the operating point and an unsettled VCO had decayed 0.8 times as fast as the model, which the settled start removes. The CI-settings run below covers ss and ff.

## Run time

CPU seconds of one thread for each part of the loop bench at tt, from the same run (the machine carried five to seven other ngspice runs at the time):

| Part | CPU time |
|---|---|
| VCO bench | 395 s |
| pump, PFD and divider benches (the second lane) | 206, 76 and 86 s |
| settling runs, 53 ns each (two) | 98 and 96 s |
| model | 2.6 s |
| lock run, 0.93 µs (first run) | 1571 s |
| lock run, 0.49 µs (second run) | 852 s |

The deck costs about 1.7 s a nanosecond with the monitor's loads (1.4 s without them), 13 ms for each of its 8 ps steps. The bench prints these as `cpu_vco_s`, `cpu_pump_s`, `cpu_pfd_s`, `cpu_divider_s`, `cpu_model_s`, `cpu_settle_s` and `cpu_lock_s`. The VCO bench and the settling runs lie on the critical path (about 10 minutes), the other block benches run beside them, and the lock run follows. With the 7 ps bound the tt lock run would end near 0.5 µs (about 14 minutes), for about 25 minutes of wall time in all.

The `model` bench at ss (one `signoff sim` run at commit 6343858) took 7 minutes of wall time: 415 s for the VCO bench, 270, 66 and 89 s for the pump, PFD and divider benches, and 2.4 s for the model. It gave 2.67 MHz of bandwidth, 0.62 dB of peaking and a 10.1 µs cold start.

## Every corner

One run of `bash .ci/run` with CI's settings (8 jobs, clean clone of commit 91f27b9, schematic, with the monitor's phase buffers on the loop deck and Ii at 20 µA) gave the loop bench's figures at all three corners:

| Figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 250.1 | 250.0 | 250.0 |
| hold_pp_ps, last 32 cycles | 5.89 | 6.21 | 5.23 |
| step_mismatch_pct | 10.0 | 10.3 | 3.3 |
| power_mw in lock | 43.5 | 40.9 | |
| model bandwidth (MHz), peaking (dB) | 2.43, 0.69 | 2.48, 0.56 | 2.43, 0.84 |
| proportional, integral charge gain | 0.90, 1.06 | 0.92, 1.07 | 0.89, 1.04 |
| lock run (µs) | 0.52 | 0.51 | 0.52 |

At every corner the transistor step stays within 11% of the step of the model's, so the loop's gain is the sum of its parts at each corner. The transistors settle a little slower than the model and undershoot less (about -5 ps against -22 ps at tt, `doc/lock_tt.png`), which is where most of the difference lies. With Ii at 25 µA the ff lock ran 0.90 µs (run of b7fd659: hold 4.28 ps, agreement 3.6%), because the ff corner's integral zero sits about 21% higher and the undershoot's recovery moved a 32-cycle window by up to 9.9 ps. At 20 µA the model's window holds from 0.46 µs at every corner, and the bandwidth stays at least 21% above its 2 MHz floor.
