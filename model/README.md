# Loop model

The loop model runs the PLL as a sequence of events: reference edges, divided edges (after the divider's delay), PFD resets, the ends of pump pulses and the control logic's clock edges. Between two events the pump currents are constant, so the filter nodes, the varactor states and the VCO phase follow the exact solution of a small linear system, which we get from a matrix exponential. The band curve is taken as linear around the start of each interval. The control logic is `rtl/ctrl.sv` itself, compiled by Verilator into the model, so cold start, band search and lock detection run the real RTL.

## Equations

Between two events the model integrates

```
dvprop/dt = (vref - vprop) / (Rp Cprop) + ip / Cprop
dvint/dt  = ii / Ci - hold (vint - vmid) / (Rhold Ci)
dphi/dt   = s(t) [ F(band, vint) + Kvp (vprop - vref) ]
s(t)      = 0 before clock_run, 1 + P 1e-4 e(t) after it (1 without a start from en)
```

where ip and ii are the pump currents now flowing (0 or ±Ip, ±Ii), F is the band curve, P is the pushing in ppm per % and e the tail's fractional error. With slow varactor tails, each port's gain goes from its fast to its settled value through a first-order state with the bench's time constant. A divided edge leaves the divider each time phi passes N/2 and N (in VCO cycles) and reaches the PFD `div_delay_s` later. The linear loop used for the `linear_*` figures and the jitter is

```
G(s) = [ Ip Rp Kvp / (1 + s Rp Cprop) + Ii Kvi / (s Ci) ] / (N s)
```

## Blocks

The loop is built from each corner's block benches:

- The PFD raises up or down on the first edge and resets `pfd_reset_s` after the second. Edges that arrive during the reset are lost, as in the TSPC circuit.
- While one PFD output is high alone, both pumps run at their own current (Ip, Ii). When the cycle completes, the net charge that `charge.csv` gives for that phase error, less what has already flowed, follows as a pulse of the pump current. Beyond the table's ±300 ps the pumps add their full current, because the switching losses that the table holds come with the edges and not with the width.
- The proportional pump drives Rp to vref with the whole vprop capacitance (ripple pole). The integral pump charges Ci, and `hold` ties vint to vmid through about 1 kΩ. The time at which vprop or vint reaches a compliance limit is found from the node's closed form inside an interval. The node then stays on the limit while its pump pushes outward, because the pump leaves saturation there (a long up or down pulse in acquisition would otherwise drive vprop several volts past its rail).
- The VCO frequency is the band curve at vint (vprop = vref) plus Kvp (vprop - vref). Both are the gains once a step has settled. When the VCO bench reports a slow tail (`prop_settle_s`, `int_settle_s`) and params.txt also gives the gain right after the step (`kvp_fast_hz_per_v`, `kvi_fast_hz_per_v`), the port starts at the fast gain and settles to the other with that time constant. Without the fast gain the tail is taken as too small to see.
- From `en`, the VCO stands still until the startup bench's `clock_run_us` and then runs at f·(1 + P·10⁻⁴·e(t)), where f is the frequency above, P is `pushing_ppm_per_pct` and e(t) is the tail's fractional error from `startup_tail.csv` (linear between rows, negative while the tail is short). From `tail_settle_us` on, e is zero, which drops a residue of at most 1% of the tail (P·10⁻⁴·0.01 of the frequency). The factor is taken at the start of each interval, and no interval is longer than a reference cycle.
- On `band_lock` the loop runs at `kvi_hz_per_v` within 20 mV of the point where the band meets N·fref, through the table's own frequency there. The VCO bench's step at the lock point is the gain that the loop sees, and the band table's few points only place the band. With three points a band the table's slope at the lock point is a secant to a window end, and vmid, where its two segments meet, can lie right at the lock point (0.1 mV from it at ff in the clean-clone run of 7100ea2). Over the next 100 mV on each side the difference to the table fades out, so the points further out keep their measured frequency for the band search, the cold start and acquisition. The other bands run as measured, and so does a lock band that meets N·fref only outside the compliance window. `Loop::bands()` gives the curves as the loop runs them.

`girmodel` checks the table's slope at the lock point against `kvi_hz_per_v` and refuses a run where they differ by more than a factor of 2, or where the table's charge slope is not within 0.3 to 3 times the pump current (wrong units or a swapped sign).

## girmodel

```
girmodel --params params.txt --bands bands.csv --charge charge.csv [--noise noise.txt]
         [--startup figures.txt --startup-tail startup_tail.csv]
         [--step-ps 250] [--step-csv FILE] [--start-ppm 0] [--compare phase.csv] [--seeds 8]
         [--transfer-csv FILE]
```

| Figure | How it is made |
|---|---|
| `bandwidth_mhz`, `peaking_db` | Loop in lock on `band_lock`, hold low, reference phase modulated by 20 ps. The divided edges are fitted to a sine at the modulation frequency over whole periods, 16 frequencies from 0.1 to 30 MHz, then a golden-section search around the peak and a bisection for the -3 dB point. `--transfer-csv` writes every point beside the linear loop's. |
| `lock_time_us` | Worst of `--seeds` cold starts (reset released, ctrl's band search, acquisition, until `locked`), each with its own start phase. Every clk_div edge that ctrl sees is moved by up to ±100 ps, so edges next to a clk_ref edge land on either side of it (±1 count at each window boundary). An unlocked run counts as the 60 µs horizon and is counted in `cold_start_unlocked`. |
| `cold_start_from_en` | 1 when `--startup` was given: `en` and `rst_n` rise together at time zero, the VCO is held and pushed as above, and `lock_time_us` counts from `en`. 0 when the cold start began from a settled VCO, counted from reset release. The model bench fails unless it reads 1. |
| `replica_margin_us` | Earliest `pump_en` over the seeds less the startup bench's `replica_settle_us`, negative when ctrl starts the pumps before their replica amplifiers have settled. The model does not cover that case. |
| `settle_us`, `step_final_ps` | Phase step of `--step-ps` at the reference, pumps enabled with it, from a settled VCO at N·fref, or `--start-ppm` away from it to match the transistor run's preset. A negative step makes the reference lag. Settled means within `settle_band_ps` (1 ps) of the mean of the last 64 cycles. `step_undershoot_ps` is the largest error past zero on the side away from the step. |
| `model_step_cpu_s` | CPU time of the step run. |
| `step_mismatch_pct` | Largest difference of the model's and the transistor's step responses, paired cycle by cycle from the step's edge, in % of the step. |
| `jitter_ps` and its parts | The noise estimate (`noise.hpp`) with the linear loop and the table's charge gains. It is an estimate from simulated sensitivities and device noise. |
| `linear_*` | The s-domain dual-path loop: crossover Ip·Rp·Kvp/N, zero Ii·Kvi/(Ci·Ip·Rp·Kvp), ripple pole 1/(Rp·Cprop), the unity-gain frequency, phase margin, bandwidth and peaking. `linear_table_*` repeats the last two with the pumps scaled by the table's charge gains. |

The model bench runs the startup bench at its own corner as one more lane beside the block benches, passes its `figures.txt` and `startup_tail.csv` to girmodel, and fails when the startup bench fails. The logic bench builds its own runs and does not read the start-up inputs.

girmodel refuses start-up inputs that lack one of the six figures, have a garbled or cut line, end before the tail has settled or before 1 µs after the bias wait, or give a bias wait other than the reset value of `bias_cycles` in the Verilated ctrl (read through the register port) times 12.8 ns.

The step CSV (`time_s,phase_error_ps`) has one row for each reference edge, time from the step's edge, error = divided edge minus reference edge at the PFD (positive when the divided clock lags), as `girmeas phase` writes it for the transistor run.

## Using the library

`girmodel_lib` holds the model without a main file. A testbench builds a `girmodel::Loop` from the three inputs and drives it through these calls (`loop.hpp` has the details):

| Call | Effect |
|---|---|
| `use_rtl(true)`, `release_reset()`, `assert_reset()` | ctrl drives band, hold and pump_en, rst_n low until released. ctrl ignores register writes for the two clk_ref cycles of its reset synchroniser. |
| `set_band`, `set_hold`, `set_pump_enable` | Manual control, when ctrl is not used. |
| `preset_nodes(vprop, vint)`, `align_divider(t)` | Node presets, and the next divided edge at the PFD at time t. |
| `start_reference(t)`, `set_reference_offset_ppm`, `shift_reference`, `set_reference_modulation`, `drop_reference(from, to)` | Reference edges, a frequency offset on the period, a phase step, sinusoidal phase modulation and dropouts. |
| `slip(n)` | The divider drops n edges (inserts them when n is negative). |
| `hold_vco(t)`, `set_frequency_error(f)` | Start-up from `en`: no divided edges before t, then the VCO's frequency times 1 + f(time). `align_divider` goes first. |
| `set_sync_jitter(window, seed)` | Random timing of ctrl's clk_div edges (the PFD keeps the true edge). |
| `set_bands(curves)` | New band curves in the middle of a run, for a temperature move after lock. |
| `set_comparator(f)` | The monitor comparator, `cmp = f(dac, swap, mon_sel)`, evaluated on each rising cmp_clk. |
| `write_register`, `read_register` | The register port, clocked on clk_ref (up to three logic cycles each). |
| `run_until`, `run_for`, `controls()`, `history()`, `on_logic_clock(f)` | Running, and band, hold, pump_en, locked, lol, cal_done and cal_fail now, at every change, or at every clk_ref edge. |
| `record_edges(true)`, `ref_edges()`, `div_edges()`, `phase_errors(...)` | Edge times at the PFD and the error per reference cycle. |

## Tests

`tests/test_model_*.cpp` run the model against known answers. With straight band curves and ideal pumps at ζ = 0.71, the bandwidth and peaking agree with the second-order closed form within 1.2% and 0.01 dB, and the step response within 0.7% of the step at every reference cycle. A lock band with twice Kvi, or with half Kvi below and twice Kvi above a corner 0.1 mV over the lock point, gives the bandwidth of Kvi (1.2% above the closed form, where doubling Kvi would move it by more than 10%), and a reference 500 ppm slower or faster moves vint by 1.25 MHz / Kvi within 0.05 mV across that corner. Doubling Ip doubles the crossover (2.001), a swapped pump sign never settles and never reports lock, and a 500 ppm reference offset moves vint by the amount the curve predicts. On the planned values (`tests/cases/model_params.txt`, written by `tests/cases/model_make.py`) the model gives 2.72 MHz and 0.74 dB against 2.70 MHz and 0.74 dB from the linear loop, and ctrl locks from a cold start in 10.1 µs on band 7. Missing, truncated and garbled parameter, band, charge, noise and response files are refused.

A lagging reference (-250 ps) gives the leading step's response with its sign turned round, within 0.34 ps at every cycle on the planned values, and the comparison is judged against the step's size whatever its sign. The start-up case (`tests/cases/startup_*`, written by `tests/cases/startup_make.py`) has a tail in straight pieces on its 50 ns grid: no current until 0.3 µs, -20% at 0.8 µs, settled at 1.6 µs, with -300 ppm per % of pushing and the clock running from 0.4 µs. The reader returns its values exactly, and the divided period reads 0.3% fast at 1.2 µs within 40 ppm and exact once the tail has settled. With no pushing, 0.2 µs more of `clock_run_us` moves every divided edge by exactly 0.2 µs, and a clock that starts before the first trial's window opens leaves the lock time alone (10.11 µs from `en` at 0.4 and at 0.6 µs). A clock that only runs from 5 µs, after the first trials, has not locked by 60 µs (design review, finding R23).
