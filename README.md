# girquad

girquad is a 2.5 GHz four-phase receive clock PLL for a SerDes macro on SKY130, at 1.8 V ±5% from -40 to 125 °C. One PLL serves four lanes whose phase interpolators need accurate quadrature. An integer-N loop (N = 16) locks a current-reuse LC VCO to a 156.25 MHz reference. The VCO is tapped through a capacitive divider into a linear buffer that drives a single-stage RC-CR polyphase filter, and self-biased limiting inverters square its four outputs (I, Q, Ib, Qb) up for the lanes. The loop is dual-path: a proportional pump into Rp and a ripple capacitor, and an integral pump onto a 15 pF MIM capacitor, each with its own varactor port.

```
 ref 156.25M ──► refbuf ──► PFD ─┬─ up/dn ─► prop pump ─► vprop (Rp to vref, Cr)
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

The monitor, the control logic (`ctrl`) and the C++ loop model are not built yet (see Status).

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from one run of `bash .ci/run` (which ends in `signoff run signoff/girquad.toml`) in a clean clone of commit 69982c5 with CI's settings (an earlier run on 42997fd gave the same figures). Later commits changed only documents. The model rows, the monitor rows and the logic rows have no bench yet.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| band_low | at most 2.45 GHz | 2.237 | 2.152 | 2.320 | vco | met |
| band_high | at least 2.55 GHz | 2.935 | 2.846 | 3.021 | vco | met |
| band_overlap | at least 25% | 89.9 | 88.6 | 91.1 | vco | met |
| tune_down (searched band) | at least 1% | 4.41 (band 8) | 4.47 (band 5) | 4.01 (band 11) | vco | met |
| tune_up (searched band) | at least 1% | 5.68 | 5.77 | 5.88 | vco | met |
| iq_spacing, worst of 25 samples | at most 3 deg at ss | | 12.81 | | quadrature | unmet |
| duty, worst of 25 samples | at most 2% at ss | | 0.59 | | quadrature | met |
| lock_tt, lock: peak to peak, last 32 cycles | at most 10 ps | 5.90 | 0.28 | 0.68 | loop | met |
| lock_step: error at the start | at least 200 ps | 256.8 | 258.0 | 256.5 | loop | met |
| power in lock | at most 48 mW at tt | 33.3 | | | loop | met |
| ref_spur (stretch) | at most -45 dBc | -83.6 | -79.5 | -93.6 | pump | met |

Project rows beside the locked ones (design-review findings R1, R6 and R7):

| Row | Limit | tt | ss | ff | Crossings | Status |
|---|---|---|---|---|---|---|
| vco_kvp, _cold, _hot | 34 to 46 MHz/V | 38.9 | 39.0 | 38.9 | 44.0 slow-cold, 39.3 fast-hot | met |
| vco_kvi (window average) | at least 150 MHz/V | 181 | 203 | 165 | | met |
| vco_swing_cold | at least 0.8 V at slow-cold | | | | 1.55 | met |
| vco_tail_hot (Vds less Vdsat) | at least 0 V at fast-hot 1.71 V | | | | 0.075 | met |
| buffer_h3 | at most 1% | 1.54 | 1.33 | 2.31 | | unmet |
| filter_spacing | at most 1 deg | 2.00 | 2.21 | 3.18 | | unmet |
| iq_spacing_nominal | at most 3 deg | 0.24 | | 6.22 | | unmet at ff |
| duty_nominal | at most 2% | 0.16 | | 0.78 | | met |
| divider_ratio | 156.2 to 156.3 MHz | 156.25 | 156.25 | 156.25 | | met |
| pfd_reset | at least 100 ps | 280 | 391 | 212 | | met |

The loop settles the 257 ps step with about 60 ps of undershoot near 0.5 µs (`doc/lock_tt.png`). Its static phase offset at the end is -12.9, +22.0 and -17.7 ps at tt, ss and ff, which the bring-up traced to the pumps' dynamic up/down mismatch (`doc/bringup.md`), and at tt the offset still drifts by 0.2 ps a cycle over the last 32 cycles, which is most of the 5.9 ps. The PLL draws 33.3 mW at tt in lock, from its own supply, with the limiter drivers and their loads' gate charge included (31.1 mW at ss and 36.7 mW at ff).

Other figures of the same run: Ip·Rp is 5.00, 4.76 and 5.24 V at tt, ss and ff, vprop carries 0.70, 0.72 and 0.68 pF, and the quadrature path (buffer and quadgen) draws 24.6 mW at tt.

Run times on this 8-core machine, one ngspice thread a run: the VCO bench takes about 4 minutes of one core a corner, the quadrature bench about 1 minute a run (28 runs), the pump bench 1.5 to 2.5 minutes, the divider bench about 1.3 and the PFD bench about 0.6. The loop bench takes about 33 minutes at tt, of which the locked 1.5 µs run is 26 (24 to 27 over the corners), with KLU. The whole CI took 40 minutes of wall time with 8 jobs (44 in the earlier run, with other jobs on the machine); on 2 cores it was not run.


## Blocks

Every block is one subcircuit in one file under `analog/`, with the reason for each size beside the device.

| Block | File | Ports (besides vdd, vss) |
|---|---|---|
| Bias, V/R pump reference | `bias.spice` | `ib_vco ib_buf ib_cpp ib_cpi vmid vref en` |
| Coil model (never drawn) | `coil.spice` | `a b` (and vss) |
| VCO (parent) | `lcvco.spice` | `tp tn vint vprop band0..band3 ib_vco` |
| Cross-coupled pairs and tail | `vco_core.spice` | `tp tn ib_vco` |
| 4-bit MIM band bank | `vco_capbank.spice` | `tp tn band0..band3` |
| Proportional and integral varactors | `vco_varprop.spice`, `vco_varint.spice` | `tp tn vprop`, `tp tn vint` |
| VCO buffer with capacitive tap | `vco_buffer.spice` | `inp inn outp outn ib_buf` |
| Quadrature generator (parent) | `quadgen.spice` | `inp inn i q ib qb` |
| RC-CR polyphase | `polyphase.spice` | `inp inn i q ib qb` |
| Differential limiter and drivers, one for each complementary pair | `limiter.spice` | `inp inn outp outn` |
| TSPC divide by 16, dummy input | `divider.spice`, `divider_dummy.spice` | `clk div`, `clk` |
| Reference receiver | `refbuf.spice` | `in out` |
| TSPC PFD with delayed reset | `pfd.spice` | `ref div up upb dn dnb` |
| Proportional and integral pumps | `pump_prop.spice`, `pump_int.spice` | `up upb dn dnb out ib_cp en` |
| Loop filter and hold gate | `loop_filter.spice` | `vprop vint vref vmid hold` |
| PLL core (parent) | `pll_core.spice` | `ref_in i q ib qb tp tn vprop vint band0..band3 hold en pump_en` |

Band codes add capacitance as they rise, so code 0 is the fastest band. Frequency rises with vint and vprop, the pumps source current while up is high, and the PFD raises up when the reference leads.

The VCO's pairs and tail are sized by inversion coefficient from gm/ID curves that the project extracts from the kit's nfet_01v8_lvt and pfet_01v8 (`benches/gmid.sh`, `tools/gmid.cpp`, described in `doc/gmid.md`).

## Using it

Two commands set everything up on a fresh machine and run it:

| Command | What it does |
|---|---|
| `make lock-tt` | Builds the tools and runs the whole transistor loop at typical (`signoff sim signoff/girquad.toml loop --corner tt`). |
| `bash .ci/run` | Installs the packages, builds, runs the unit tests (`make test`, ctest) and the whole sign-off (`make signoff`), as CI does. |

`make vco CORNER=ss` (or `quadrature`, `pump`, `divider`, `pfd`, `loop`) runs one bench at one corner, `make crossings` runs the short block benches at the slow-cold and fast-hot 1.71 V crossings, `make behavioural` runs the loop on ideal blocks, and `make plots` redraws the PNGs in `doc/` from the last runs.

The project needs `signoff`, the machine's sign-off command, which runs every bench at the corners of `signoff/girquad.limits.toml` and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, and CI prints it. It also needs ngspice, CMake and a C++17 compiler.

## Status

The whole transistor loop locks at typical in ngspice, every analog block of the loop is a first-cut transistor schematic with junction areas and estimated wire loads, and the block benches run at tt, ss and ff. The quadrature path misses its spacing and harmonic rows, and the monitor, the control logic, the C++ loop model, the layout of `quadgen`, the logic's flow, the four planted faults and the datasheet are not built yet. `signoff/pending` lists each of them with its figure or reason.

The loop bench starts the whole deck from the VCO bench's band and vint at the corner. Four short runs of the same deck with the pumps off (20 ns each) first refine that preset. The first finds the running value of the AC-coupled varactor gates, whose bias settles with a time constant near 270 ns after the tank's swing builds up; a loop that has just finished band search starts with them settled, so every later run presets them there. The next two refine vint by a step along Kvi and a secant step, with the frequency referred back to vprop = vref through Kvp, and the fourth checks the result and finds the first divided edge and the reference buffer's delay. The locked run then starts with the reference 250 ps ahead of the first divided edge and runs 1.5 µs at 8 ps maximum step with KLU. `girmeas phase` gives the phase error of every reference cycle at the PFD's inputs.

The bring-up from ideal blocks to the whole transistor deck is recorded in `doc/bringup.md`, the design failures met on the way in `doc/failures.md`, the review of the plan in `doc/design_review.rst`, and the gm/ID extraction in `doc/gmid.md`.

Known departures from the plan:
- The bias block has ports `ib_cpp` and `ib_cpi` (one V/R reference for each pump) and no `ib_amp`; the pumps bias their replica amplifiers themselves. `pll_core` has a separate `pump_en`, as the control logic's port list has.
- The limiter is a differential block for each complementary pair (`limiter inp inn outp outn`): an AC-coupled nfet preamplifier ahead of two self-biased inverter chains.
- The proportional varactors load vprop with about 0.53 pF, so vprop carries 0.68 to 0.72 pF in all rather than 0.3 pF, and the ripple pole sits near 4.8 MHz.
- The VCO's integral gain at the lock point is about 1.45 times its average over the pump window (the curve is flat below 0.55 V), more than the 0.6 to 1.3 the loop budget assumed.

