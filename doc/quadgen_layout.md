# Quadrature generator layout

`quadgen` is the one drawn block of the PLL. It holds the RC-CR polyphase filter, the tail reference `quad_bias` and two `limiter` instances, one for each complementary pair. The filter sits in the middle, limI above it and limQ below it as its mirror image about the filter's horizontal axis, and quad_bias to the left. The coil and the monitor stay outside.

![quadgen layout](quadgen_layout.png)

The picture is written by `tools/layout_png.py` from the built GDS.

## Building it

`make layout` runs `layout/quadgen.tcl` in batch Magic. The script sources the cell scripts (`polyphase.tcl`, `quad_bias.tcl`, `limiter.tcl`), draws every cell in one session from Magic's SKY130 device generators and writes `build/gds/quadgen.gds`. Its log, `build/gds/quadgen.log`, ends with Magic's own DRC count. The GDS is never committed, so CI runs `make layout` before `signoff run signoff/quadgen.toml`. Each cell script also runs alone, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/polyphase.tcl`, and then writes its own GDS under `build/gds`.

The scripts share `layout/common.tcl`. A device is placed with `lay::place_device`, which returns its terminals as points, and wires are drawn with `lay::wire` and `lay::via` between those points. Note that a MOSFET's `w` there is one finger's width, as in Magic's generator, while the schematics give the total.

## Filter

The filter is one row of resistors above one row of MIM capacitors, six columns at a 10 um pitch: a dummy, then the ib, qb, q and i arms, then a dummy. Each column holds one arm's resistor and capacitor, and the arm's output is their junction. The left half is the mirror image of the right, so Ri and Rib, Rq and Rqb and the matching capacitors share the array's centroid. The dummies have every terminal on vss.

The outputs leave through a channel between the two rows. The low-pass outputs (i, ib) run up at y = 1.5 um and the high-pass outputs (q, qb) run down at y = -1.5 um, all four through the gaps at x = ±10 um. From the channel to the limiters every output wire has the same shape, 33 um of metal2 up or down and 25 um across. inp feeds Ri and the top plate of Cqb, and inn feeds Rib and the top plate of Cq.

Splitting each resistor in two for a full common centroid was not done. Each half brings its own heads, which would raise the 1 kOhm arms by about 7% by the kit's model.

## Ports

Every port is labelled in the top cell. Positions are in um from the filter's centre.

| Port | Metal | Position |
|---|---|---|
| inp, inn | metal3 | (32, 10), (-32, 10) |
| i, ib | metal3 | (17.3, 160.7), (-17.3, 160.7) |
| q, qb | metal3 | (17.3, -160.7), (-17.3, -160.7) |
| ib_quad | metal2 | (-70.8, 23) |
| vdd, vss | metal4 | straps at x = -33.4 and -31.7 |

## Sign-off

`signoff run signoff/quadgen.toml` checks DRC (the kit's KLayout deck and Magic's full rules), LVS against `analog/quadgen.spice` and its children, and the `phases` row on the netlist that Magic extracts with capacitance only. The `phases` bench (`benches/phases.sh`) drives the block alone. Each input is the VCO buffer's own load resistor and capacitor behind a 2.5 GHz sine. An AC run scales that sine until the loaded swing at the filter equals what the quadrature bench sees there (161, 125 and 194 mV at 1.213, 1.022 and 1.410 V for tt, ss and ff). Four `phase_load` lanes and the monitor are placed on the outputs, and `girmeas quad` reads 30 cycles after 12.4 ns.

The figures come from `make signoff` in a clean clone of commit 91f27b9 with CI's settings (`bash .ci/run`), where the outputs carry the monitor itself (`benches/monitor_held.spice`). The schematic figure comes from an earlier `signoff sim` of `phases` with `--schematic`, with the monitor's first planned loads.

| Check | Result | Run |
|---|---|---|
| DRC | no violation | signoff run, quadgen configuration |
| LVS | 169 devices and 9 ports match | same |
| spacing_error_deg, extracted | 0.43 at tt, 2.50 at ss, 1.08 at ff (limit 3) | same |
| spacing_error_deg, schematic | 1.46 at ss | signoff sim of phases with --schematic |
| Layout fault (fi routed round limI) | caught | same |
| Wiring | 1436 fF | signoff run in a clean clone of 78885ed |

The extracted filter alone changes the ss figure by less than 0.01 deg, so nearly all of the step from 1.46 to 2.39 deg comes from the limiters' wiring.
