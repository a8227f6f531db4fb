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

RESULTS_TABLE

## Blocks

Every block is one subcircuit in one file under `analog/`, with the reason for each size beside the device.

| Block | File | Ports (besides vdd, vss) |
|---|---|---|
| Bias, V/R pump reference | `bias.spice` | `ib_vco ib_buf ib_cpp ib_cpi vmid vref en` |
| Coil model (never drawn) | `coil.spice` | `a b` |
| VCO (parent) | `lcvco.spice` | `tp tn vint vprop band0..band3 ib_vco` |
| Cross-coupled pairs and tail | `vco_core.spice` | `tp tn ib_vco` |
| 4-bit MIM band bank | `vco_capbank.spice` | `tp tn band0..band3` |
| Proportional and integral varactors | `vco_varprop.spice`, `vco_varint.spice` | `tp tn vprop`, `tp tn vint` |
| VCO buffer with capacitive tap | `vco_buffer.spice` | `inp inn outp outn ib_buf` |
| Quadrature generator (parent) | `quadgen.spice` | `inp inn i q ib qb` |
| RC-CR polyphase | `polyphase.spice` | `inp inn i q ib qb` |
| Limiter and driver | `limiter.spice` | `in out` |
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

The loop bench starts the whole deck from the VCO bench's band and vint at the corner. Three short runs of the same deck with the pumps off (20 ns each) first refine that preset. The first finds the running value of the AC-coupled varactor gates, whose bias settles with a time constant near 270 ns after the tank's swing builds up; a loop that has just finished band search starts with them settled, so every later run presets them there. The next two refine vint by a step along Kvi and a secant step, with the frequency referred back to vprop = vref through Kvp. The locked run then starts with the reference 250 ps ahead of the first divided edge and runs 1.5 µs at 8 ps maximum step with KLU. `girmeas phase` gives the phase error of every reference cycle at the PFD's inputs.

The bring-up from ideal blocks to the whole transistor deck is recorded in `doc/bringup.md`, the design failures met on the way in `doc/failures.md`, the review of the plan in `doc/design_review.rst`, and the gm/ID extraction in `doc/gmid.md`.

Known departures from the plan:
- The bias block has ports `ib_cpp` and `ib_cpi` (one V/R reference for each pump) and no `ib_amp`; the pumps bias their replica amplifiers themselves. `pll_core` has a separate `pump_en`, as the control logic's port list has.
- The limiter is a differential block for each complementary pair (`limiter inp inn outp outn`): an AC-coupled nfet preamplifier ahead of two self-biased inverter chains.
- The proportional varactors load vprop with about 0.53 pF, so vprop carries 0.64 to 0.69 pF in all rather than 0.3 pF, and the ripple pole sits near 4.8 MHz.
- The VCO's integral gain at the lock point is about 1.45 times its average over the pump window (the curve is flat below 0.55 V), more than the 0.6 to 1.3 the loop budget assumed.

