# girquad datasheet

girquad is a 2.5 GHz four-phase clock PLL for the receive side of a SerDes macro on SKY130. It locks a current-reuse LC VCO to a 156.25 MHz reference with a fixed divide-by-16, and delivers four phases (I, Q, Ib, Qb) to the lanes' phase interpolators through an RC-CR polyphase filter and limiters. A monitor reads the quadrature spacing and the four duty cycles, and a small controller (`ctrl`) calibrates the band, detects lock and runs the monitor. It works from 1.8 V ±5% over -40 to 125 °C.

```
 ref 156.25M ──► refbuf ──► PFD ─┬─ up/dn ─► prop pump ─► vprop (Rp to vref)
                            ▲    └─ up/dn ─► int pump ──► vint (Ci, hold gate to vmid)
                            │                                  │ vprop, vint
                  div 156.25M         band[3:0]                ▼
                 ┌──────────┴──┐    ┌────────────────────────────────┐  coil (pi model,
                 │ TSPC /2 x4  │◄─I─│ LC VCO: NMOS+PMOS pairs, tail, │◄─ outside every
                 └─────────────┘    │ MIM bank, prop and int varactors│   block)
                                    └──────────────┬─────────────────┘
        ctrl (78.125M) ◄── cmp ──┐                 ▼ 1:4 capacitive tap
          registers, start-up,   │         linear buffer
          band search, lock,  monitor ◄──          ▼
          monitor search      (commutators,  quadgen: RC-CR polyphase, limiters,
                               averagers,    drivers ──► I Q Ib Qb
                               DAC, cmp)     (each: 4 x 15 fF + 150 fF wire)
```

The loop is type II with two paths. A 250 µA proportional pump drives vprop, which sits on a 20 kΩ Rp to vref and tunes a small varactor port (about 40 MHz/V). A 20 µA integral pump charges a 15 pF MIM capacitor on vint, which tunes a larger varactor port (about 190 MHz/V). The closed-loop bandwidth is about 2.4 MHz with under 1 dB of peaking. A 4-bit MIM bank sets 16 bands, and code 0 is the fastest band.

## Pins

The analog top level (`analog/girquad_top.spice`) joins the core (`pll_core`, with `quadgen` inside it), the monitor, a TSPC divide-by-two of the buffered reference and a buffer on the divided clock. The logic (`rtl/ctrl.sv`) is delivered as a block of its own and connects to the top level pin for pin.

| Pin | Block | Direction | Description |
|---|---|---|---|
| `vdd`, `vss` | all | supply | 1.8 V ±5% and ground |
| `ref_in` | top | in | 156.25 MHz reference, CMOS levels or a rail-to-rail sine |
| `i`, `q`, `ib`, `qb` | top | out | 2.5 GHz phases, rail to rail, for 4 x 15 fF + 150 fF each |
| `band0` to `band3` | top | in | band code from `ctrl` |
| `hold`, `pump_en`, `en` | top | in | vint tied to vmid while `hold` is high, pumps enabled, bias enabled |
| `fast_start` | top | in | from `ctrl`: bypasses the VCO tail's reference filter, presets the pump amplifiers and drives vint to mid-supply |
| `sel0` to `sel2`, `swap`, `cmp_clk`, `dac0` to `dac4` | top | in | monitor channel, comparator swap and clock, DAC code from `ctrl` |
| `cmp` | top | out | comparator decision to `ctrl` |
| `clk_ref`, `clk_div` | top | out | the reference divided by two (78.125 MHz) and the divided clock, to `ctrl`'s clock and count inputs |
| `clk_ref`, `clk_div`, `rst_n` | ctrl | in | logic clock, divided clock, reset |
| `fast_start` | ctrl | out | high in reset and through the bias wait |
| `reg_write`, `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_rdata[15:0]` | ctrl | in, out | register port, synchronous to `clk_ref` |
| `locked`, `lol`, `cal_done`, `cal_fail` | ctrl | out | status |

`tp`, `tn`, `vprop` and `vint` stay inside the top level. The registers (CONTROL, SEQUENCE, FREQ_WINDOW, five monitor windows, STATUS, COUNT, LOCK and five monitor codes) are described bit by bit in the control logic's document (Registers).

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Junction temperature | -40 to 125 °C |
| Reference | 156.25 MHz, 50 Ω source, edges of 50 ps or faster; its own phase noise adds to the output jitter and is not counted below |
| Load on each phase | four interpolator inputs of 15 fF and 150 fF of wire, equal on all four phases |
| Corners signed off | tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, -40 °C, low R and C) |

## Start-up

`en` and `rst_n` may rise together. `ctrl` holds `fast_start` high in reset and through its bias wait, which lasts `bias_cycles` logic cycles (107 by default, 1.37 µs) and 4 more for its reset synchroniser and state change. While `fast_start` is high, a switch pair bypasses the VCO tail's 200 kΩ reference filter, both pump amplifiers are preset from a replica stack, and a stiff divider drives vint to mid-supply. When it falls, the 80 kHz filter is exactly as before and `ctrl` searches the band from the MSB down. Each trial waits 0.2 µs and counts divided edges over 128 reference cycles (256 for the last bit), and the chosen band and its slower neighbour are compared once more over 256 cycles. `hold` then drops, the pumps start and `cal_done` is asserted. `locked` follows after five 64-cycle windows whose running sums agree within one count.

The wait was set from the slowest settling measured from `en` (the integral pump's amplifier at the slow-cold crossing, 1.07 µs) with 0.3 µs of margin. The times below come from the startup bench, which starts bias, VCO, buffer, `quadgen`, divider and pumps from `en` low with `fast_start` driven as `ctrl` drives it (schematic blocks with the drawn `quadgen`, clean-clone CI run of 08b1fed; at tt, ss and ff from the model bench's own startup run).

| Time from `en` (µs) | tt | ss | ff | slow-cold | fast-hot | Limit |
|---|---|---|---|---|---|---|
| VCO tail current within 1% of its final value | 0.371 | 0.576 | 0.234 | 0.720 | 0.315 | 1.37 |
| Divided clock within 1% of its final rate | 0.400 | 0.427 | 0.355 | 0.919 | 0.250 | 1.37 |
| Pump replica amplifiers within 1% | 0.404 | 0.462 | 0.341 | 1.041 | 0.254 | 1.37 |
| Tail current error 1 µs after `fast_start` falls (%) | 0.017 | 0.003 | 0.031 | 0.008 | 0.009 | 0.1 |
| `locked` (model with the RTL, worst of 8 seeds) | 10.97 | 10.97 | 10.97 | | | 15 |

The slow-cold crossing (ss, 1.71 V, -40 °C) is the slowest start. There the limiters begin to switch about 0.8 µs after `en`, once the tail reference has settled, and the divided clock is at its rate 0.92 µs after `en`, inside the wait.

`cal_fail` is set at `cal_done` whenever the final band's 256-cycle count lies more than `cal_reach` (6 counts, 2.7%) from 256, at any band, and the loop is still released on that band. If `locked` has not come 16 track windows (6.55 µs) after `cal_done`, `ctrl` sets `lock_timeout` (STATUS bit 10), which holds until `clear` or `restart`. With `timeout_restart` (CONTROL bit 7) set, the timeout also runs the band search again, without a new bias wait. `lock_wait` (SEQUENCE bits 15:12) sets the timeout in fours of track windows, and 0 turns it off. A loop that locks on a band flagged by `cal_fail` keeps the flag and is not timed out. In the model with the RTL, a start whose divided clock was stopped through the first two trials and whose lock band is 12 timed out, searched again and locked 26.4 µs after reset (logic bench, same CI run).

## Results

Every figure below comes from one run of `bash .ci/run` in a clean clone of commit 08b1fed with CI's settings, unless a row names another run. "Model" figures come from the C++ loop model built from the block benches of the same run at the same corner, "schematic" from transistor-level simulation of the schematics, and "extracted" from a deck in which `quadgen` is the netlist that Magic extracts from its layout (capacitance only, each device's fingers merged into one instance) and every other block is its schematic.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Lowest band's low end (GHz) | at most 2.45 | 2.186 | 2.103 | 2.266 | schematic | met |
| Highest band's high end (GHz) | at least 2.55 | 2.871 | 2.766 | 2.965 | schematic | met |
| Band overlap (%) | at least 25 | 91.2 | 89.2 | 92.4 | schematic | met |
| Tuning down, up from lock on the integral port (%) | at least 1 | 5.97, 4.93 | 5.86, 4.62 | 5.53, 5.53 | schematic | met |
| I/Q spacing error, worst of 25 samples (deg) | at most 3 at ss | | 5.51 | | extracted | not met |
| Duty error, worst of 25 samples (%) | at most 2 at ss | | 1.59 | | extracted | met |
| I/Q spacing error without mismatch (deg) | at most 3 (1.2 at ss) | 0.45 | 2.57 | 1.07 | extracted | not met at ss |
| I/Q spacing error without mismatch at slow-cold, fast-hot (deg) | at most 3 | | | | extracted | met, 1.93 and 1.99 |
| Duty error without mismatch (%) | at most 2 | 0.35 | 1.11 | 0.17 | extracted | met; 1.18 slow-cold, 1.58 fast-hot |
| Missed or extra phase edges, lanes and slope limiters | 0 | 0 | 0 | 0 | extracted | met, 0 at both crossings |
| I/Q spacing error of `quadgen` alone (deg) | at most 3 | 0.22 | 2.26 | 0.30 | extracted | met |
| Monitor reading error, skews -8 to +8 deg (deg) | within 1.5 | 0.50 | 1.00 | 0.50 | schematic, CI run of 2379806 | met |
| Monitor reading error, 8 samples at -8 and +8 deg (deg) | within 1.5 | 1.33 | | | schematic, CI run of 2379806 | met on that run's 8 samples; another draw of 8 read beyond 1.5, so 1.33 is no bound on the spread |
| Monitor code as `ctrl` reports it after a whole conversion, +8 deg (deg) | within 1.5 | 0.00 | 1.00 | 0.00 | schematic with the RTL, CI run of 2379806 | met |
| The same at the slow-cold crossing (ss, 1.71 V, -40 °C), -8 and +8 deg (deg) | within 1.5 | | | | schematic with the RTL, CI run of 48fd0cb | met, 1.00 at both |
| Closed-loop bandwidth (MHz) | 2 to 4 | 2.41 | 2.47 | 2.39 | model | met |
| Peaking (dB) | at most 2 | 0.69 | 0.53 | 0.76 | model | met |
| Jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 at tt | 1.00 | | | model, estimate | met |
| Cold start to lock from `en` (µs) | at most 15 | 10.97 | 10.97 | 10.97 | model with the RTL and the startup bench | met |
| Phase error in lock, last 32 cycles (ps peak to peak) | at most 10 | 6.17 | 5.27 | 6.19 | extracted | met |
| Phase step at the start of the lock run (ps) | at least 200 | 249.8 | 249.7 | 249.2 | extracted | met |
| Model against transistors on that step (%) | at most 20 | 11.8 | 13.1 | 2.3 | model, extracted | met |
| Power in lock, analog part with `ctrl`'s 0.75 mW allowance (mW) | at most 48 at tt | 48.00 (47.996) | 42.53 | 54.94 | extracted analog, CI run of 48fd0cb, plus the allowance | met at tt |
| Analog power in lock (mW) | | 47.25 | 41.78 | 54.19 | extracted, CI run of 48fd0cb | |
| `ctrl` in lock, monitor converting back to back (mW) | at most 0.75 at tt | 0.730 | | | routed `ctrl`, tt Liberty, simulated lock window, development run of the flow bench | met |
| Reference spur (dBc, stretch) | at most -45 | -88.6 | -86.4 | -86.9 | schematic | met |
| Logic: worst slack at the slow, fast Liberty corner (ns) | at least 0 | 0.306, 0.128 | | | routed `ctrl`, 5% derate | met |
| Logic: violations after routing | 0 | 0 | | | routed `ctrl` | met |
| Largest voltage across a VCO device (V) | at most 1.95 at ff | | | 2.64 | schematic | not met |
| Start-up from `en`: tail, divided clock, pump amplifiers within the 1.37 µs bias wait (µs, worst) | at most 1.37 | 0.40 | 0.58 | 0.36 | schematic with the drawn `quadgen` | met; 1.04 slow-cold, 0.32 fast-hot |

Power is judged at tt only. The ss and ff figures are printed beside it for integration, and ff (1.89 V, -40 °C) draws the most.

The jitter is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so each source is measured with `.noise` at its operating point and carried to the output through its own transfer function. The jitter document gives the method.

## Power by block

| Block | Power at tt (mW) | Run |
|---|---|---|
| Quadrature path (VCO buffer, polyphase filter, limiters and drivers with their loads) | 32.4 | quadrature bench, extracted |
| VCO core | 8.5 | VCO bench, schematic |
| Monitor (the phase buffers nearly all of it) | 3.7 | monitor bench, schematic, development run of 9ea96d0 |
| Bias, pumps, PFD, divider and reference buffer | about 2.5, by difference | |
| Analog part in lock | 47.25 | loop bench, extracted, CI run of 48fd0cb |
| `ctrl` in lock (clock network 0.358, flip-flops 0.297, logic 0.075) | 0.730 | flow bench, routed, development run |
| IP in lock, the two measured parts | 47.98 | |
| IP in lock as judged, the analog part with `ctrl`'s 0.75 mW allowance | 48.00 (47.996) | |

The quadrature path's share is 30 mW, so that the PLL keeps 2 mW of margin under the 48 mW limit. It draws 32.4 mW with the constant-swing limiter tails and their drawn wiring, so the analog part sits at 47.25 mW and leaves `ctrl` 0.75 mW, which its clock gating meets (0.730 mW).

## Jitter by source

The estimate at tt, from the model bench with its noise bench (schematic), in the same CI run. The reference is excluded.

| Source | ps rms, 10 kHz to 40 MHz |
|---|---|
| VCO tail reference, by pushing | 0.93 |
| Proportional pump | 0.26 |
| Integral pump | 0.18 |
| Integral varactor gate bias | 0.14 |
| Rp and vref | 0.09 |
| VCO devices and coil | 0.07 |
| Limiters, divider, proportional varactor bias, reference buffer and PFD | 0.02 to 0.03 each |
| Root sum square | 1.00 |

![Output phase noise by source at tt](phase_noise_tt.png)

The plot was drawn by `scripts/plot_noise.py` from `girnoise jitter` on the model bench's parameters and noise table at tt in the same CI run. Its own sum is 0.95 ps, against the 1.00 ps that the model bench prints with the model's loop, so the table above gives the model bench's split and the plot gives the shape.

## Plots

The tuning curves and the lock transient were drawn by `scripts/plot_tuning.py` and `scripts/plot_lock.py` from the vco and loop benches at tt of the CI run above, and the pictures of the layouts by their generators, from `quadgen`'s GDS at commit 57fd5cd (its drawing has not changed since) and from `make flow` at commit e470a52 (`ctrl`).

![Band tuning curves at tt](tuning_tt.png)

![Lock transient at tt, transistors against the model](lock_tt.png)

![quadgen layout](quadgen_layout.png)

![ctrl routed on sky130hd, metal1 to metal5](ctrl_layout.png)

## Integration notes

- Load every phase equally. The spacing figures hold for four 15 fF interpolator inputs and 150 fF of wire on each phase, with the divider's clock on `i` balanced by dummies on the other three and the monitor's front end on all four.
- Keep the coil outside every drawn block and route it symmetrically. The tank is modelled as a 2 nH pi section with Q of 10 at 2.5 GHz.
- The reference's phase noise reaches the output inside the loop bandwidth (about 2.4 MHz) and is not part of the jitter figure above.
- The quadrature path draws most of the power, and its drivers switch the lanes' load at 2.5 GHz, so give `vdd` low-impedance decoupling at the drivers.

## Rows not met

| Row | Best figure | Reason |
|---|---|---|
| I/Q spacing error, worst of 25 samples | 5.51 deg at ss (extracted) against 3 | random skew between the limiters, 1.10 deg rms against 0.5 budgeted, on 2.57 deg without mismatch |
| Limiter slope at fast-hot, buffer third harmonic, filter spacing, spacing without mismatch at ss, quadrature power (project rows) | 0.40 deg/dB, 1.57% against 0.6, 1.33 deg at ff, 2.57 deg against 1.2, 32.4 mW against 30 | see the failure notes |
| VCO device voltages (project row) | 2.64 V at ff, gate to drain of an off bank switch, against the kit's 1.95 V | an off bit lifts its switch nodes to vdd and the tank's swing rides on them; in three attempts a bias near vdd/2 met the row (1.916 V) but left the ff lock with a larger static phase offset than the model shows, see the failure notes |
| Pump charge gains (project rows) | 0.89 proportional, 1.070 integral, against 0.95 to 1.05 | the model carries the measured charge table, so the loop's figures include them |

`signoff/pending` lists every row that is not met, with its figure and reason.
