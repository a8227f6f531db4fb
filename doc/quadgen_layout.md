# Quadrature generator layout

`quadgen` is the one drawn block of the PLL. It holds the RC-CR polyphase filter, the tail reference `quad_bias` and two `limiter` instances, one for each complementary pair. The filter sits in the middle, limI above it and limQ below it as its mirror image about the filter's horizontal axis, and quad_bias to the left. The coil and the monitor stay outside.

![quadgen layout](quadgen_layout.png)

The picture is written by `tools/layout_png.py` from the built GDS.

## Building it

`make layout` runs `layout/quadgen.tcl` in batch Magic. The script sources the cell scripts (`polyphase.tcl`, `quad_bias.tcl`, `limiter.tcl`), draws every cell in one session from Magic's SKY130 device generators and writes `build/gds/quadgen.gds`. Its log, `build/gds/quadgen.log`, ends with Magic's own DRC count. The GDS is never committed, so CI runs `make layout` before `signoff run signoff/quadgen.toml`. Each cell script also runs alone, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/polyphase.tcl`, and then writes its own GDS under `build/gds`.

The scripts share `layout/common.tcl`. A device is placed with `lay::place_device`, which returns its terminals as points, and wires are drawn with `lay::wire` and `lay::via` between those points. Note that a MOSFET's `w` there is one finger's width, as in Magic's generator, while the schematics give the total.

## Filter

The filter is one row of resistors above one row of MIM capacitors, six columns at a 10 um pitch: a dummy, then the ib, qb, q and i arms, then a dummy. Each column holds one arm's resistor and capacitor, and the arm's output is their junction. The left half is the mirror image of the right, so Ri and Rib, Rq and Rqb and the matching capacitors share the array's centroid.

The outputs leave through a channel between the two rows. The low-pass outputs (i, ib) run up at y = 1.5 um and the high-pass outputs (q, qb) run down at y = -1.5 um, all four through the gaps at x = ±10 um. From the channel to the limiters every output wire has the same shape, 33 um of metal2 up or down and 25 um across.

Each input runs on metal3 from its resistor's upper head to the middle of the array, down the 3 um gap between Rqb and Rq, and across on metal4 to the top plate of its high-pass capacitor (inp to Cqb, inn to Cq). The two crossings sit 0.8 um apart just below the channel. Both inputs therefore pass the same outputs at the same distances, and neither passes the supply straps at the block's left edge.

Splitting each resistor in two for a full common centroid was not done. Each half brings its own heads, which would raise the 1 kOhm arms by about 7% by the kit's model.

### Output loads

The RC-CR is exact only when every output carries the same capacitance, because the low-pass and high-pass arms then share one pole. The devices themselves are not symmetric. A high-pass output sits on its capacitor's bottom plate (metal3), which has about 1.9 fF to the substrate, while a low-pass output sits on a top plate with about 0.5 fF (Magic's extraction of one capacitor of this size alone, a development run). With nothing done about it the high-pass outputs carried 1.3 to 1.8 fF more than the low-pass ones, which moved the I to Q spacing by about 0.4 deg.

Three things balance them:

- Each end dummy capacitor has both plates tied to the low-pass output beside it (fib on the left, fi on the right) by a short metal4 bridge from the arm's top plate. Ci, Cib and the dummies are turned so that the dummy's bottom-plate contact faces the arm. LVS drops the dummies as shorted devices, and their resistors stay on vss.
- A shorted dummy brings its top plate's fringe as well as its bottom plate, about 1.1 fF more than a bottom plate alone. Each high-pass output therefore carries a metal2 stub at the foot of its riser (y = -16 um), whose length (13 um) was set from the extraction.
- The inputs are routed as above. The earlier routing ran inn beside the vss and vdd straps and gave inp and inn different branch heights.

`scripts/filter_loads.py` reads an extracted netlist (build/extracted/quadgen_merged.spice by default) and prints the total wiring capacitance on each output and input, with `--detail` for the share of each neighbouring net. The figures below are from that script after `make extracted`, extracted layout, capacitance only.

| Node | d78decb (fF) | 51958c6 (fF) | b47f7f3 (fF) |
|---|---|---|---|
| fi | 19.57 | 22.25 | 22.25 |
| fib | 19.87 | 22.27 | 22.27 |
| fq | 21.39 | 22.24 | 22.24 |
| fqb | 21.19 | 22.24 | 22.23 |
| inp | 13.61 | 10.73 | 10.73 |
| inn | 15.09 | 10.76 | 10.76 |

The four outputs now lie within 0.04 fF and the inputs within 0.03 fF. The low-pass outputs also lost most of their coupling to their own input (0.42 fF from fib to inn before, 0.12 fF now). Such coupling gives a low-pass output a small phase lead.

## Limiter and tail reference

Each limiter is drawn as a left half and its mirror image, with the current-steering tails on the axis. Every row holds one stage with its supply rails at the row's foot (vss) and head (vdd). In a steering row the pair stands beside the axis, and its load resistor, gate-bias fold and coupling capacitor lie further out. The tail reference `quad_bias` holds the diode, the 20 kOhm fold and the 1 pF filter capacitor.

With the constant-swing tails the drawing changed as follows:

- Every tail (the preamplifier's and the four steering stages') is 8 fingers of 5 um. Because the axis then holds a drain strip, the vtail via sits just above the gate strap.
- The last stage's load (2.85 um by 9.8 um) needs a taller row, so that row grows from 11 to 15.8 um, the rows above it move up by 4.8 um, and the limiter is 129.6 um tall.
- The inverters' self-bias resistors are folds of four 5.94 um legs, as the gate-bias resistors are (19.99 um extracted). The divider legs are 4.19 um (Rb1, 12.99 um extracted) and 3.19 um (Rs1, 8.99 um).
- The cross-coupled pair has a 3 um nfet and a pfet of two 3.6 um fingers, whose centre moves out to 1.55 um from the axis.
- The tail reference's diode is two 4 um fingers. Its sources reach the frame on metal2, and one metal1 strap joins the gates to the ib_quad spine.

## Ports

Every port is labelled in the top cell. Positions are in um from the filter's centre.

| Port | Metal | Position |
|---|---|---|
| inp, inn | metal3 | (15, 23.15), (-15, 23.15), on the resistors' upper heads |
| i, ib | metal3 | (17.3, 165.5), (-17.3, 165.5) |
| q, qb | metal3 | (17.3, -165.5), (-17.3, -165.5) |
| ib_quad | metal2 | (-70.4, 23) |
| vdd, vss | metal4 | straps at x = -33.4 and -31.7 |

## Sign-off

`signoff run signoff/quadgen.toml` checks DRC (the kit's KLayout deck and Magic's full rules), LVS against `analog/quadgen.spice` and its children, and the `phases` row on the netlist that Magic extracts with capacitance only. The `phases` bench (`benches/phases.sh`) drives the block alone. Each input is the VCO buffer's own load resistor and capacitor behind a 2.5 GHz sine. An AC run scales that sine until the loaded swing at the filter equals what the quadrature bench sees there (161, 125 and 194 mV at 1.213, 1.022 and 1.410 V for tt, ss and ff). Four `phase_load` lanes and the monitor are placed on the outputs, and `girmeas quad` reads 30 cycles after 12.4 ns.

The figures come from `signoff run signoff/quadgen.toml -j 2` on commits 51958c6 (balanced filter outputs) and b47f7f3 (the constant-swing tails and the last stage at 0.5 mA drawn). The first column is a `--only spec` run of the same configuration on d78decb. The schematic figure comes from an earlier `signoff sim` of `phases` with `--schematic`, with the monitor's first planned loads.

| Check | d78decb | 51958c6 | b47f7f3 |
|---|---|---|---|
| DRC | not run | no violation | no violation |
| LVS | not run | 169 devices and 9 ports match | 169 devices and 9 ports match |
| spacing_error_deg, extracted (limit 3) | 0.43 at tt, 2.46 at ss, 1.07 at ff | 0.22 at tt, 2.90 at ss, 0.65 at ff | 0.22 at tt, 2.26 at ss, 0.30 at ff |
| duty_error_pct, extracted | 0.87 at tt, 0.81 at ss, 0.90 at ff | 0.87 at tt, 0.81 at ss, 0.90 at ff | 0.27 at tt, 1.03 at ss, 0.11 at ff |
| spacing_error_deg, schematic | 1.46 at ss (earlier run) | not run | not run |
| Layout fault (fi routed round limI) | not run | caught, 5.33 deg at ss | caught, 4.59 deg at ss |
| Wiring | not run | 1435 fF | 1477 fF |

## Quadrature bench

The quadrature bench was run on the extracted block at tt and ss, nominal and without mismatch (`QUADGEN=extracted scripts/devbench.sh benches/quadrature.sh`): on d78decb, on 51958c6 with the filter's outputs balanced, and on b47f7f3 with the constant-swing tails and the last stage at 0.5 mA drawn.

| Figure | tt, d78decb | tt, 51958c6 | tt, b47f7f3 | ss, d78decb | ss, 51958c6 | ss, b47f7f3 |
|---|---|---|---|---|---|---|
| spacing_error_deg | 0.81 | 0.41 | 0.45 | 2.61 | 3.04 | 2.57 |
| I to Q rising spacing, signed (deg) | 0.81 | 0.41 | 0.45 | -1.43 | -1.86 | -1.58 |
| duty_error_pct | 0.99 | 0.99 | 0.35 | 0.74 | 0.74 | 1.11 |
| filter_spacing_error_deg | 1.30 | 0.94 | 0.94 | 1.09 | 0.77 | 0.77 |
| filter outputs I and Q (mV) | 136.7, 139.8 | 135.1, 140.1 | 133.7, 138.6 | 85.0, 119.6 | 84.1, 119.9 | 84.5, 120.5 |
| limiter_slope_deg_per_db | 0.14 | 0.15 | 0.02 | 0.42 | 0.43 | 0.22 |

Balancing the loads moves every spacing by about 0.4 deg in the same direction, and the filter's own outputs come closer to quadrature at both corners. At tt that halves the error. At ss it made the error larger, because there the limiters' outputs sat 1.9 deg (rising) to 3.0 deg (falling) short of 90 deg, and the heavier high-pass outputs of the old drawing used to offset about 0.4 deg of that. Most of that ss error follows from the 3.1 dB between the limiter inputs at ss (55 and 80 mV) and the limiter's slope at that small input. The limiter of b47f7f3 halves the ss slope (0.22 deg/dB), which brings the ss spacing error to 2.57 deg with balanced outputs. Its duty error falls to 0.35% at tt and rises to 1.11% at ss.
