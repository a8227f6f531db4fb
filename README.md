# girquad

girquad is a 2.5 GHz four-phase receive clock PLL for a SerDes macro on SKY130, at 1.8 V ±5% from -40 to 125 °C. One PLL serves four lanes whose phase interpolators need accurate quadrature. An integer-N loop (N = 16) locks a current-reuse LC VCO to a 156.25 MHz reference. The VCO is tapped through a capacitive divider into a linear buffer that drives a single-stage RC-CR polyphase filter, and limiters (a preamplifier, four current-steering stages and self-biased inverters) square its four outputs (I, Q, Ib, Qb) up for the lanes. The loop is dual-path: a 250 µA proportional pump into a 20 kΩ Rp, and a 20 µA integral pump onto a 15 pF MIM capacitor, each with its own varactor port. A monitor reads the quadrature spacing and the four duty cycles against a ratiometric DAC. A small controller (`ctrl`, SystemVerilog at 78.125 MHz) runs start-up, band search, lock detection and the monitor's conversions, and an event-driven C++ model with the Verilated `ctrl` inside describes the loop at each corner from that corner's block benches.

```
 ref 156.25M ──► refbuf ──► PFD ─┬─ up/dn ─► prop pump ─► vprop (Rp to vref)    
                            ▲    └─ up/dn ─► int pump ──► vint (Ci, hold gate to vmid)
                            │                                  │ vprop, vint
                  div 156.25M         band[3:0]                ▼
                 ┌──────────┴──┐    ┌────────────────────────────────┐  coil (pi model,
                 │ TSPC /2 x4  │◄─I─│ LC VCO: NMOS+PMOS pairs, tail, │◄─ outside every
                 └─────────────┘    │ MIM bank, prop and int varactors│   block)
                                    └──────────────┬─────────────────┘
                                                   ▼ 1:4 capacitive tap
                                           linear buffer
                                                   ▼
                                 RC-CR polyphase, self-biased limiters, drivers ──► I Q Ib Qb
                                 (each phase: 4 x 15 fF interpolator inputs + 150 fF wire)
```

The quadrature generator (`quadgen`: the polyphase filter, its tail reference and both limiters) is drawn in Magic, signed off alone on its extracted netlist, and simulated from that netlist in the quadrature and loop benches. The rest of the PLL is simulated as schematics, and `ctrl` is taken through the stock OpenROAD flow.

![quadgen layout](doc/quadgen_layout.png)

## Results

Every figure below comes from one run of `bash .ci/run` in a clean clone of commit 08b1fed with CI's settings (`make signoff`, 8 jobs), unless a row names another run. Model rows come from the C++ model with that run's block benches at the same corner. "Extracted" marks a bench whose deck holds `quadgen` as the netlist that Magic extracts from its layout (capacitance only), each device's fingers merged into one instance, with every other block as its schematic. The datasheet (`doc/datasheet.md`) gives the same results with power and jitter by source.

| Row | Limit | tt | ss | ff | Bench, source | Status |
|---|---|---|---|---|---|---|
| band_low (GHz) | at most 2.45 | 2.186 | 2.103 | 2.266 | vco, schematic | met |
| band_high (GHz) | at least 2.55 | 2.871 | 2.766 | 2.965 | vco, schematic | met |
| band_overlap (%) | at least 25 | 91.2 | 89.2 | 92.4 | vco, schematic | met |
| tune_down (%), searched band | at least 1 | 5.97 (band 7) | 5.86 (band 4) | 5.53 (band 10) | vco, schematic | met |
| tune_up (%), searched band | at least 1 | 4.93 | 4.62 | 5.53 | vco, schematic | met |
| iq_spacing (deg), worst of 25 samples | at most 3 at ss | | 5.51 | | quadrature, extracted | unmet |
| duty (%), worst of 25 samples | at most 2 at ss | | 1.59 | | quadrature, extracted | met |
| spacing (deg), quadgen alone | at most 3 | 0.22 | 2.26 | 0.30 | phases in `quadgen.toml`, extracted | met |
| monitor_accuracy (deg), skews -8 to +8 | within 1.5 | 0.50 | 1.00 | 0.50 | monitor, schematic, CI run of 2379806 | met |
| monitor_mismatch (deg), 8 samples at -8 and +8 | within 1.5 | 1.33 | | | monitor, schematic, CI run of 2379806 | met on that run's 8 samples; another draw of 8 read beyond 1.5, so 1.33 is no bound on the spread |
| monitor_conversion (deg), whole conversion with the RTL at +8 | within 1.5 | 0.00 | 1.00 | 0.00 | monitor_conversion, schematic, CI run of 2379806 | met |
| bandwidth (MHz) | 2 to 4 | 2.41 | 2.47 | 2.39 | model | met |
| peaking (dB) | at most 2 | 0.69 | 0.53 | 0.76 | model | met |
| jitter (ps rms, 10 kHz to 40 MHz) | at most 1.5 at tt (stretch 1.2) | 1.00 | | | model, estimate | met |
| cold_start (µs, from `en`) | at most 15 | 10.97 | 10.97 | 10.97 | model with the RTL and the startup bench | met |
| lock_tt, lock (ps peak to peak, last 32 cycles) | at most 10 | 6.17 | 5.27 | 6.19 | loop, extracted | met |
| lock_step (ps) | at least 200 | 249.8 | 249.7 | 249.2 | loop, extracted | met |
| model_agreement (%) | at most 20 | 11.8 | 13.1 | 2.3 | loop, model against extracted | met |
| power (mW) in lock, analog with `ctrl`'s 0.75 mW allowance | at most 48 at tt | 47.996 | 42.53 | 54.94 | loop, extracted analog of the CI run of 48fd0cb plus the allowance (ss and ff as the stretch row power_corners) | met at tt |
| ctrl_power (mW, routed `ctrl` in lock, monitor converting back to back) | at most 0.75 at tt | 0.730 | | | flow, tt Liberty, simulated lock window, development run | met |
| logic_failures, logic_cases | 0, at least 6 | 0 of 34 | | | logic, RTL in the model and Icarus | met |
| reset_unknown | 0 | 0 | | | logic, Icarus | met |
| slack_slow, slack_fast (ns, 5% derate) | at least 0 | 0.306, 0.128 | | | flow, routed `ctrl` | met |
| route_violations, flow_derate (%), logic_period (ns) | 0, at least 5, at most 12.8 | 0, 5.00, 12.8 | | | flow | met |
| ref_spur (dBc, stretch) | at most -45 | -88.6 | -86.4 | -86.9 | pump, schematic | met |

The jitter is an estimate from simulated sensitivities and device noise (impulse sensitivity from 24 charge kicks and `.noise` at 16 bias points of the cycle, each source through its own transfer function), with the reference's own noise excluded; `doc/jitter.md` gives the method. The cold start is the worst of 8 seeds with ±1 count of synchroniser jitter at every window boundary, counted from `en`: the VCO stands still until the startup bench's divided clock runs and is then pushed by the tail's measured deficit. The quadrature rows moved when they came to be judged extracted with the monitor's own front end on the phases: `iq_spacing` went from 3.62 to 7.45 deg and `duty` from 1.30 to 2.07% (clean-clone run of f4f7242). The limiter's driver pfets then went from 36 to 35 um, which brought `duty` back to 1.53% (clean-clone run of 293610d). With the fingers merged, each device draws one mismatch sample for its whole area in place of one a finger, so the 25 samples are new draws of the same spread: `iq_spacing` read 6.54 deg, `duty` 1.28% and the random skew 1.05 deg rms (clean-clone run of 523b620), against 5.53 deg, 1.53% and 1.00 deg rms on Magic's finger netlist. The samples moved again when the VCO and pumps gained their fast-start devices: 7.28 deg, 1.47% and 1.02 deg rms. With the constant-swing limiter tails, the balanced filter loads and the redrawn limiter they read 5.51 deg (17 of 25 samples above 3, from 1.20 to 5.51), 1.59% and 1.10 deg rms, with 2.57 deg of the spacing already there without mismatch.

Project rows beside the locked ones:

| Row | Limit | tt | ss | ff | Crossings | Status |
|---|---|---|---|---|---|---|
| vco_kvp, _cold, _hot (MHz/V, step in one transient) | 34 to 46 | 39.8 | 41.6 | 37.8 | 42.5 slow-cold, 38.8 fast-hot | met |
| vco_kvi (MHz/V, step at the lock point) | at least 150 | 188 | 196 | 165 | | met |
| vco_swing_cold (V) | at least 0.8 at slow-cold | | | | 1.03 | met |
| vco_tail_hot (V, lowest Vds less Vdsat in the cycle) | at least 0 at fast-hot 1.71 V | | | | 0.091 | met |
| vco_device_voltage (V, largest gate-drain, gate-source or drain-source of a VCO device, bits all off and all on, both ends of the window) | at most 1.95 at ff | | | 2.64 | | unmet |
| vco_inversion (measured over stated IC, worst device) | 0.5 to 2 | 0.807 | 0.679 | 0.815 | | met |
| pump_prop_gain (charge per ps of error over Ip) | 0.95 to 1.05 | 0.898 | 0.917 | 0.892 | | unmet |
| pump_int_gain | 0.95 to 1.05 | 1.057 | 1.070 | 1.038 | | unmet at tt, ss |
| pump_prop_offset, pump_int_offset (ps) | within ±5 | -1.5, -4.1 | 2.8, 3.0 | -1.4, -0.2 | | met |
| pump_prop_off, pump_int_off (fC a cycle, pump_en low) | within ±0.32, ±0.1 | 0.000 | 0.000 | 0.001 | | met |
| pump_ripple_pole (MHz) | at least 10 | 13.6 | 11.3 | 16.3 | | met |
| pfd_reset (ps, shorter pulse under both pumps) | at least 100 | 238 | 332 | 177 | | met |
| divider_ratio (MHz) | 156.2 to 156.3 | 156.25 | 156.25 | 156.25 | | met |
| divider_dummy_skew (deg) | at most 0.2 | 0.153 | 0.173 | 0.133 | | met |
| monitor_conversion_cold (deg), whole conversion with the RTL at -8 and +8, schematic | within 1.5 | | | | 1.00 and 1.00 slow-cold (CI run of 48fd0cb) | met |
| buffer_h3 (%), extracted | at most 0.6 | 1.25 | 1.09 | 1.57 | 0.65 slow-cold, 2.32 fast-hot (not judged) | unmet |
| filter_spacing (deg), extracted | at most 1 | 0.94 | 0.77 | 1.33 | 0.21 slow-cold, 2.19 fast-hot (not judged) | unmet at ff |
| iq_spacing_nominal, _cold, _hot (deg), extracted | at most 3 | 0.45 | | 1.07 | 1.93 slow-cold, 1.99 fast-hot | met |
| iq_spacing_nominal_ss (deg), extracted | at most 1.2 at ss | | 2.57 | | | unmet |
| duty_nominal, _cold, _hot (%), extracted | at most 2 | 0.35 | | 0.17 | 1.18 slow-cold, 1.58 fast-hot | met |
| missed_cycles, slope_missed_cycles, _cold, _hot (edges missed or added) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 at both | met |
| limiter_slope, _cold, _hot (deg/dB) | at most 0.25 | 0.02 | 0.22 | 0.14 | 0.09 slow-cold, 0.40 fast-hot | unmet at fast-hot |
| iq_skew_random (deg rms over 25 ss samples), extracted | at most 0.5 | | 1.10 | | | unmet |
| quad_power (mW), extracted | at most 30 at tt | 32.35 | | | | unmet |
| div_clock_period (ns, the divided clock the flow times) | at most 5.39 | 5.00 | | | | met |
| startup_tail (µs from `en`, tail within 1%) | at most 1.37, the bias wait | 0.371 | 0.576 | 0.234 | 0.720 slow-cold, 0.315 fast-hot | met |
| startup_clock (µs from `en`, divided clock within 1% of its rate) | at most 1.37 | 0.400 | 0.427 | 0.355 | 0.919 slow-cold, 0.250 fast-hot | met |
| startup_replica (µs from `en`, pump amplifiers within 1%) | at most 1.37 | 0.404 | 0.462 | 0.341 | 1.041 slow-cold, 0.254 fast-hot | met |
| startup_tail_open (%, tail 1 µs after `fast_start` falls) | at most 0.1 | 0.017 | 0.003 | 0.031 | 0.008 slow-cold, 0.009 fast-hot | met |

Ip·Rp is 5.00, 4.75 and 5.24 V at tt, ss and ff, the V/R reference making it follow vdd. Ii is 20.7, 16.3 and 26.2 µA. The analog part draws 47.25 mW at tt in lock, with the limiter drivers, their loads' gate charge and the monitor's phase buffers (3.6 mW) included, and the routed `ctrl`, its idle registers clock-gated, 0.730 mW with the monitor converting back to back; the power row counts `ctrl` at its 0.75 mW allowance, 47.996 mW in all. The quadrature path takes 32.4 mW, 2.4 mW over its 30 mW share, so the analog part sits 1.25 mW over the 46 mW planned.

The transistor loop starts from a settled VCO: the pumps are held off for 40 ns after a 100 fC kick on the tank, then enabled half a reference cycle ahead of a 250 ps step. Its step response stays within 11.8%, 13.1% and 2.3% (tt, ss, ff) of the model's, cycle by cycle, so the loop's gain is the sum of its parts as the block benches measure them (`doc/loop_gain.md`, with `doc/lock_tt.png`). The run stops once the model's error stays within 7 ps over every 32-cycle window, at 0.51 to 0.52 µs at every corner.

## CI time

The clean-clone `bash .ci/run` of commit 48fd0cb, which added the slow-cold conversion rows, passed in 102 minutes on a machine where every bench ran two to three times slower than in the run of 2379806 described below (the loop bench took 4385 CPU seconds against 1317, the flow 801 against 315). Its five conversion runs took 12570 CPU seconds, the longest 3147 at ff, about 50 minutes of wall time, which leaves little margin to CI's two hours on such a machine, so the conversion bench's cost is the first to cut. The clean-clone `bash .ci/run` of commit 2379806 (empty HOME, CI=true, `../shared` beside it), passed in 38 minutes of wall time on this 8-core machine with nothing else running, over the 35 minutes aimed at: ctest 27 of 27 (28 tests now, with `test_flow_power`), girquad SIGNOFF OPEN with every failure pending and all three of its faults caught, quadgen SIGNOFF PASS with its layout fault caught. The new `monitor_conversion` bench made it longer. Its three runs took 3038 CPU seconds (1265 at ff), they started about 9 minutes in, behind the locked rows, and the rows ended about 31 minutes in, with the faults 7.4 minutes after them. The run of 08b1fed before it, without that bench, took 30 minutes, and an earlier run of 87451bb took 52 minutes while other simulations shared the machine, so the wall time depends on a quiet machine.

The locked rows start the longest benches first, so the three loop benches start with the run. The girquad and quadgen benches take `quadgen` with each device's fingers merged (71 devices in place of Magic's 287, every wiring capacitor kept), which cut the tt lock run from 1603 to 1101 CPU-seconds with the same figures, and the loop bench times its step from one settling run and takes the start error from the lock run itself. The VCO bench sweeps its bands in two halves side by side, and the model bench runs the noise bench and the startup lane beside the other block benches. The startup bench itself runs only at the two crossings.

CPU seconds of each bench in that run, from the table that `.ci/run` prints at its end (`scripts/bench_cpu.sh`, from the time each bench leaves in its run folder; the gm/ID bench keeps none):

| Bench | Runs | CPU s | Longest run |
|---|---|---|---|
| monitor_conversion | 3 | 3038 | 1265 (ff) |
| loop | 3 | 1317 | 466 (ff) |
| model | 3 | 1040 | 364 (tt) |
| quadrature | 30 | 640 | 29 (ff, 125 °C, 1.71 V) |
| monitor | 37 | 567 | 34 (ff, zero skew) |
| startup (crossings) | 2 | 529 | 415 (slow-cold) |
| vco | 3 | 384 | 137 (ff) |
| flow | 1 | 315 | 315 |
| pump | 3 | 260 | 94 (ff) |
| divider | 3 | 102 | 38 (ff) |
| vco_lock (crossings) | 2 | 99 | 50 (slow-cold) |
| pfd | 3 | 61 | 21 (tt) |
| logic | 1 | 29 | 29 |
| all girquad benches | | 8380 | |
| phases (quadgen) | 3 | 87 | 31 (ff) |

That is 140 core-minutes, of which the whole conversion takes 51. The table predates the slow-cold conversion rows and the DAC's low-threshold trees. Those rows add two runs of the conversion bench, and development runs of that bench took 2200 to 3200 CPU seconds each with seven other runs on the machine, so its time-out is 90 minutes.

The README's main command was also run as a new user would, on a fresh clone with an empty HOME: `make lock-tt` at commit 523b620 built the tools, drew, extracted and merged `quadgen`, and ended with exit 0 in 19.0 minutes on an otherwise idle machine, with the tt lock figures (hold 5.89 ps, step 249.8 ps, model agreement 12.1%, power 45.2 mW). The same command at 659211e, before the single settling run, took 24.4 minutes.

## Blocks

Every block is one subcircuit in one file under `analog/`, with the reason for each size beside the device.

| Block | File | Ports (besides vdd, vss) |
|---|---|---|
| Bias, V/R pump reference | `bias.spice` | `ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en` |
| Coil model (never drawn) | `coil.spice` | `a b` (and vss) |
| VCO (parent) | `lcvco.spice` | `tp tn vint vprop band0..band3 ib_vco fast_start` |
| Cross-coupled pairs, filtered tail mirror with its fast-start bypass | `vco_core.spice` | `tp tn ib_vco fast_start` |
| 4-bit MIM band bank | `vco_capbank.spice` | `tp tn band0..band3` |
| Proportional and integral varactors, two staggered sections each | `vco_varprop.spice`, `vco_varint.spice` | `tp tn vprop`, `tp tn vint` |
| VCO buffer with capacitive tap | `vco_buffer.spice` | `inp inn outp outn ib_buf` |
| Quadrature generator (parent) | `quadgen.spice` | `inp inn i q ib qb ib_quad` |
| RC-CR polyphase | `polyphase.spice` | `inp inn i q ib qb` |
| Limiter tail bias | `quad_bias.spice` | `ib_quad vtail` |
| Differential limiter and drivers, one for each complementary pair | `limiter.spice` | `inp inn outp outn vtail` |
| TSPC divide by 16, dummy input | `divider.spice`, `divider_dummy.spice` | `clk div`, `clk` |
| Reference receiver | `refbuf.spice` | `in out` |
| TSPC PFD with delayed reset | `pfd.spice` | `ref div up upb dn dnb` |
| Proportional and integral pumps, amplifier preset for the fast start | `pump_prop.spice`, `pump_int.spice` | `up upb dn dnb out ib_cp en fast_start` |
| Loop filter and hold gate, vint's start divider | `loop_filter.spice` | `vprop vint vref vmid hold fast_start` |
| PLL core (parent) | `pll_core.spice` | `ref_in i q ib qb tp tn vprop vint band0..band3 hold en pump_en fast_start refp div` |
| Reference divide by two for `ctrl`'s clock, divided clock buffer | `ref_divider.spice`, `div_buffer.spice` | `clk out`, `in out` |
| Analog top level (parent): core, monitor, clocks for `ctrl` | `girquad_top.spice` | see below |
| Monitor (parent) | `monitor.spice` | `i q ib qb sel0..sel2 swap cmp_clk dac0..dac4 cmp` |
| Front end on the phases (buffers, spacing and duty averagers) | `monitor_front.spice` | `i q ib qb avg avgm ai aq aib aqb` |
| Phase buffer, spacing commutators and averager, duty averager | `monitor_buffer.spice`, `monitor_spacing.spice`, `monitor_average.spice` | `in out`, `i q ib qb avg`, `in out` |
| Channel mux, 180-unit DAC with mirror tap, offset-swapped comparator | `monitor_mux.spice`, `monitor_dac.spice`, `monitor_comparator.spice` | see `doc/monitor.md` |

`girquad_top` joins `pll_core` (with `quadgen` inside it), the monitor, the reference divider and the divided clock buffer. `ctrl` connects to it pin for pin:

| Pin | Direction | Function | Levels |
|---|---|---|---|
| `ref_in` | in | 156.25 MHz reference into the reference receiver | 1.8 V CMOS or a rail-to-rail sine |
| `i`, `q`, `ib`, `qb` | out | the four 2.5 GHz phases to the lanes | 1.8 V CMOS |
| `band0` to `band3`, `hold`, `pump_en` | in | band code, vint held at vmid, pumps on, from `ctrl` | 1.8 V CMOS |
| `en` | in | bias enable | 1.8 V CMOS, high |
| `fast_start` | in | filter bypass, pump amplifier presets and vint start divider, from `ctrl` | 1.8 V CMOS, high |
| `sel0` to `sel2`, `swap`, `cmp_clk`, `dac0` to `dac4` | in | monitor channel, comparator swap and clock, DAC code, from `ctrl` | 1.8 V CMOS |
| `cmp` | out | comparator decision to `ctrl` | 1.8 V CMOS |
| `clk_ref` | out | the reference divided by two, 78.125 MHz, `ctrl`'s clock | 1.8 V CMOS |
| `clk_div` | out | the PLL's divided clock, 156.25 MHz in lock, `ctrl`'s count input | 1.8 V CMOS |
| `vdd`, `vss` | supply | 1.8 V ±5% and ground | |

`quadgen` is drawn by `layout/quadgen.tcl` (with `layout/common.tcl` and one script for each child cell) in Magic from the kit's device generators, and `make layout` builds its GDS into `build/gds` (`doc/quadgen_layout.md`). The control logic `ctrl` is SystemVerilog under `rtl/` (`doc/ctrl.md` has its ports and registers), and the event-driven loop model, which runs the Verilated `ctrl` inside, is C++ under `model/` (`model/README.md`).

Band codes add capacitance as they rise, so code 0 is the fastest band. Frequency rises with vint and vprop, the pumps source current while up is high, and the PFD raises up when the reference leads.

## Using it

Two commands set everything up on a fresh machine and run it:

| Command | What it does |
|---|---|
| `make lock-tt` | Builds the tools, draws `quadgen` and merges the fingers of its extracted netlist (`make extracted`), then runs the loop bench at typical (`signoff sim signoff/girquad.toml loop --corner tt`): the block benches, the model and the whole transistor PLL on the same phase step. It judges that bench's rows at tt (lock_tt, lock, lock_step, model_agreement, power) and names what it did not judge. |
| `bash .ci/run` | Installs the packages, builds, runs the unit tests (`make test`, ctest) and the whole sign-off on every configuration in `signoff/` (`make signoff`), as CI does. |

`make vco CORNER=ss` (or `vco_lock`, `quadrature`, `pump`, `divider`, `pfd`, `model`, `loop`, `startup`) runs one bench at one corner, `make lock-lag` runs the loop bench at tt with the reference lagging by 250 ps (outside CI; its `lock_step` row always misses, because that row expects a leading step, and `build/signoff/lock_lag.txt` keeps the step and `step_mismatch_pct`), `make flow` takes `ctrl` through the stock OpenROAD flow into `build/flow` (`doc/flow.md`), `make monitor CORNER=tt` needs a skew (`signoff sim signoff/girquad.toml monitor --corner tt --at skew_deg=2.5`), `make layout` draws `quadgen`, `make extracted` extracts it and merges its fingers into `build/extracted/quadgen_merged.spice` (every bench target does this first), `make logic` runs the logic bench, `make crossings` runs the short block benches at the slow-cold and fast-hot 1.71 V crossings, `make behavioural` runs the loop on ideal blocks, and `make plots` redraws the PNGs in `doc/` from the last runs (it needs matplotlib).

The project needs `signoff`, the machine's sign-off command, which runs every bench at the corners of `signoff/girquad.limits.toml` and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, and CI prints it. The project also needs ngspice, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its flow scripts, Yosys and OpenSTA (which the machine provides), and CMake and a C++17 compiler (which `.ci/run` installs).

## Status

The loop locks on transistors at tt, ss and ff from a settled start with the drawn quadrature generator's extracted netlist in its deck, and agrees with the model within the row's 20% of the step. The model meets bandwidth, peaking, jitter and cold start at every corner with the RTL calibrating it, the cold start counted from `en` with the start-up that the startup bench measures, and the logic bench passes all 34 of its cases, among them the recovery from a stopped divided clock, a corrupted trial count and a band out of reach. With `fast_start` the tail, the divided clock and the pump amplifiers settle within the 1.37 µs bias wait at tt, ss, ff and both crossings, the slowest being the slow-cold crossing (divided clock at 0.92 µs, pump amplifiers at 1.04 µs). The limiters' tails come from a constant-swing reference, and every phase toggles once a VCO cycle at every corner and both crossings. `ctrl` goes through the kit's stock OpenROAD flow with no routing violation and positive slack at the slow and fast corners with a 5% derate (`doc/flow.md`). The quadrature rows are judged on `quadgen`'s extracted netlist, with the monitor's own front end on the phases. `iq_spacing` is missed through the limiters' random skew (1.10 deg rms) on 2.57 deg of systematic error at ss, the VCO buffer's third harmonic is over its 0.6%, the limiter slope is 0.40 deg/dB at the fast-hot crossing, and the quadrature path draws 32.4 mW against its 30 mW share. The monitor meets `monitor_accuracy`, `monitor_mismatch` (on its run's eight samples) and the whole conversion as `ctrl` drives it (`monitor_conversion`, and `monitor_conversion_cold` at -8 and +8 deg at the slow-cold crossing, where the DAC's trees need low-threshold gates), on the schematic. The VCO puts up to 2.64 V across thin-oxide devices at ff (an off bank switch's gate to drain, against the kit's 1.95 V), and its project row `vco_device_voltage` stays pending after three attempts that met it but left the ff lock with a larger static phase offset than the model shows. All four faults are built and caught: the logic fault (`tests/faults/logic_running_sum.patch`, logic bench), the layout fault (`tests/faults/quadgen_long_fi.patch`, `phases` bench), a VCO reference filter resistor drawn a hundredth of its length (`tests/faults/vco_filter_resistor.patch`, the model's `jitter` row) and a divider dummy at half width (`tests/faults/divider_dummy_narrow.patch`, `divider_dummy_skew`). `signoff/pending` lists every row that is not met, with its figure and reason. The datasheet is `doc/datasheet.md`.

The bring-up from ideal blocks to the whole transistor deck is recorded in `doc/bringup.md`, the design failures and every recorded attempt in `doc/failures.md`, the review of the plan and of the first loop in `doc/design_review.rst`, the loop's gain against its parts in `doc/loop_gain.md`, the jitter estimate in `doc/jitter.md`, the control logic in `doc/ctrl.md` and its flow in `doc/flow.md`, the monitor in `doc/monitor.md`, the layout of `quadgen` in `doc/quadgen_layout.md`, and the gm/ID extraction in `doc/gmid.md`.

Known departures from the plan:
- The bias block has one V/R reference for each pump (`ib_cpp`, `ib_cpi`) and a third for the limiters' tails (`ib_quad`), which puts vx across 14 units of the steering stages' load resistor so that their swing is a fixed fraction of vdd. The VCO and the buffer still take their currents from the beta multiplier.
- The proportional pump's window is about 0.25 V to vdd - 0.45 V, narrower than the planned 0.35 V to vdd - 0.35 V at its top, which still holds vprop around vref.
- The VCO's tail reference is filtered at about 80 kHz (200 kΩ and 10 pF) ahead of a second mirror, which brought the jitter estimate from 2.82 to 0.91 ps. `fast_start` bypasses that filter, presets the pump amplifiers and drives vint to mid-supply while `ctrl` waits 107 cycles (1.37 µs) for bias, and the `startup` bench measures the start from `en`.
- The monitor draws about 3.7 mW, not the planned 0.5 mW, almost all of it in the four phase buffers, which must run continuously because the averagers take about 500 ns to settle. Sleep between conversions is not built.
- The loop deck and the `phases` bench carry the monitor without its DAC (`benches/monitor_held.spice`), because the DAC's 441 static devices doubled the loop deck's run time. The quadrature bench carries the monitor's front end (`analog/monitor_front.spice`), the part that loads the phases.
- Ii is 20 µA, not 25, so that the ff corner's higher integral zero (res and cap both low) settles the lock run as soon as tt does.
- The VCO bench reads every band at three vint levels (the pump window's ends and vmid), not five, which cuts its run time by about 40%. The model runs the lock band at the step-measured Kvi within 20 mV of its lock point, so the table's coarse points only place the band.
- Both configurations simulate `quadgen` as Magic's extraction with each device's parallel fingers merged into one nf= instance (`tools/mergefingers`, `make extracted`), which signoff matches against the schematic and Magic's capacitance. Magic writes every finger as a device of its own, 287 in place of 71, which made the lock run 1.5 times as long. The layout fault's build redraws, extracts and merges the block again.
- The model bench's noise lane reads the limiter's schematic at its switching point, an operating point that the extracted limiters do not hold. Its startup lane runs the drawn `quadgen`, as the startup bench does.
- The loop bench runs at ngspice's default reltol, because no high-impedance AC-coupled node is left in the frequency path (the varactor gates recover within a few ns). The VCO bench keeps reltol = 1e-4.
- The monitor's DAC trees have low-threshold gates, but its channel mux keeps standard-threshold gates. Low-threshold mux gates read the same conversion codes at the slow-cold crossing and at tt, ss and ff, and moved two of the 16 tt mismatch readings by half a step past 1.5 deg with X - Y unchanged (failure notes, Monitor). The mux output's own settling at the slow-cold crossing has not been measured apart.
- At the slow-cold crossing the quadrature bench's slope deck fails (the limiter fed 3 dB above the smaller filter output misses cycles); the crossing is outside CI and the case stays open in `doc/failures.md`.
