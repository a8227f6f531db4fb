# gm/ID extraction for the VCO

The VCO's cross-coupled pairs (nfet_01v8_lvt and pfet_01v8) and its tail are sized by inversion coefficient, following the gm/ID method of "A micro-power MICS-band (402–405 MHz) integer-N PLL for a retinal prosthesis, 65 nm CMOS", section II-B. We do not take n and Ispec from the kit documentation. We extract them ourselves from DC sweeps of the kit's own models, so the numbers match exactly the models that signoff uses.

## How the extraction works

The gmid bench sweeps VGS (VSG for the pfet) from -0.6 V to 1.95 V in 2 mV steps at a fixed |VDS| of 0.9 V, with a second set of devices at 0.3 V for the tail. Every device is a single 5 um finger, which is also the finger width used in the VCO, because the kit bins its models by width. Lengths are 0.15, 0.25, 0.5 and 1 um. The current is read at the source, whose junction has no bias, so the drain junction's leakage does not flatten gm/ID at low current.

`tools/gmid` differentiates ID against VGS with central differences and works on every point above 0.1 pA:

1. The weak-inversion plateau is the largest gm/ID, and n = 1 / (UT · max gm/ID), with UT taken at the corner's temperature.
2. In the charge-based EKV model, gm/ID = (1 / (n UT)) · 2 / (1 + sqrt(1 + 4 IC)), which is half its plateau at IC = 2. The current where the measured gm/ID falls to half the plateau therefore gives Ispec = ID / (2 W/L), the specific current of one square.
3. The measured gm/ID is then read at IC = 1, 3, 10 and 30, where IC = ID / (Ispec · W/L). The tail rows at 0.3 V stop at IC 10, because at the slow corner the device leaves saturation before IC 30.

The tool fails rather than guessing when the sweep has no weak-inversion plateau, never falls to half the plateau, or does not reach a requested IC.

## Results at tt

These come from `benches/gmid.sh` at tt (27 °C) on the schematic, which takes about 2 s. gm/ID is in 1/V and Ispec is per square.

| Device | L (um) | n | Ispec (nA) | gm/ID at IC 1 | IC 3 | IC 10 | IC 30 |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 | 1.503 | 1361 | 16.2 | 10.7 | 4.8 | 1.8 |
| nfet_01v8_lvt | 0.25 | 1.395 | 1095 | 17.0 | 11.8 | 6.1 | 2.7 |
| nfet_01v8_lvt | 0.5 | 1.357 | 983 | 17.3 | 12.3 | 6.8 | 3.5 |
| nfet_01v8_lvt | 1 | 1.269 | 759 | 18.2 | 13.3 | 7.9 | 4.4 |
| pfet_01v8 | 0.15 | 1.413 | 110 | 14.9 | 12.6 | 8.6 | 5.1 |
| pfet_01v8 | 0.25 | 1.327 | 110 | 15.6 | 13.6 | 9.6 | 5.8 |
| pfet_01v8 | 0.5 | 1.269 | 121 | 16.6 | 14.1 | 9.6 | 5.8 |
| pfet_01v8 | 1 | 1.286 | 134 | 16.4 | 13.9 | 9.4 | 5.6 |

At |VDS| = 0.3 V (the tail rows, printed with the suffix `_vds03`) n is unchanged and Ispec is somewhat lower:

| Device | L (um) | n | Ispec (nA) | gm/ID at IC 1 | IC 3 | IC 10 |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 | 1.502 | 1199 | 16.3 | 10.6 | 4.5 |
| nfet_01v8_lvt | 0.25 | 1.394 | 994 | 17.2 | 11.7 | 5.7 |
| nfet_01v8_lvt | 0.5 | 1.357 | 932 | 17.5 | 12.2 | 6.5 |
| nfet_01v8_lvt | 1 | 1.269 | 749 | 18.3 | 13.2 | 7.6 |
| pfet_01v8 | 0.15 | 1.413 | 104 | 14.9 | 12.6 | 8.4 |
| pfet_01v8 | 0.25 | 1.327 | 109 | 15.8 | 13.5 | 9.2 |
| pfet_01v8 | 0.5 | 1.269 | 115 | 16.6 | 14.1 | 9.5 |
| pfet_01v8 | 1 | 1.286 | 130 | 16.4 | 13.8 | 9.3 |

![gm/ID against IC at tt](gmid.png)

The plot is made by `scripts/plot_gmid.py` from the curve files of the tt run. Solid lines are measured and dashed lines are the EKV expression with the extracted n.

## Using the numbers

Pick the IC from the gm/ID you need, then W/L = ID / (IC · Ispec). For example, an nfet_01v8_lvt pair device at L = 0.15 um carrying 2.25 mA at IC = 2.5 needs W/L = 2.25 mA / (2.5 · 1.361 uA) = 661, so W is about 100 um (20 fingers of 5 um). Its gm/ID then sits between the IC 1 and IC 3 columns, at about 11.7 1/V.

Use the measured gm/ID columns rather than the EKV expression above IC 3. The short nfet_01v8_lvt loses much of its gm/ID to velocity saturation (4.8 1/V measured at IC 10 and L = 0.15 um, against 6.9 from EKV).

The pfet_01v8 model has a shoulder in weak inversion. Its gm/ID drops from the plateau (about 27 1/V at L = 0.15 um) to about 14 to 17 1/V well below IC 1 and stays there until moderate inversion, so at IC 1 it reads below EKV and above IC 3 it reads above. At L = 0.15 um the shoulder comes within 4% of half the plateau. For that reason the tool takes the last half-plateau crossing, coming down from strong inversion, so that a shoulder that dips further at another corner cannot move Ispec by orders of magnitude.

## Corners

Ispec is per square at the corner's own temperature (ss at 125 °C, ff at -40 °C), and it carries UT², so a fixed bias current lands at a different IC in every corner. n hardly moves.

| Device | L (um) | n tt | n ss | n ff | Ispec tt (nA) | Ispec ss (nA) | Ispec ff (nA) |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 | 1.503 | 1.496 | 1.512 | 1361 | 1658 | 1034 |
| nfet_01v8_lvt | 0.25 | 1.395 | 1.386 | 1.404 | 1095 | 1383 | 841 |
| nfet_01v8_lvt | 0.5 | 1.357 | 1.357 | 1.357 | 983 | 1302 | 707 |
| nfet_01v8_lvt | 1 | 1.269 | 1.269 | 1.270 | 759 | 1049 | 519 |
| pfet_01v8 | 0.15 | 1.413 | 1.387 | 1.483 | 110 | 139 | 106 |
| pfet_01v8 | 0.25 | 1.327 | 1.322 | 1.335 | 110 | 181 | 82 |
| pfet_01v8 | 0.5 | 1.269 | 1.266 | 1.274 | 121 | 191 | 92 |
| pfet_01v8 | 1 | 1.286 | 1.285 | 1.291 | 134 | 203 | 105 |

The gm/ID values at every corner are printed by the bench. No mismatch runs were made, since the extraction is meant for nominal sizing.

## Running it

```
cmake -S . -B build && cmake --build build -j2
scripts/devbench.sh benches/gmid.sh tt
python3 scripts/plot_gmid.py /tmp/girquad-dev/gmid/tt
```

The bench writes the decks, raw files, ngspice logs and one curve file a device (`gmid_nlvt_l015.csv` and so on, with VGS, ID, IC, measured and EKV gm/ID) into its run folder. `doc/gmid.png` is generated by `scripts/plot_gmid.py` and is committed with it. The VCO core's devices are marked on the plot at their DC operating point, which the bench writes to `gmid_op.csv`, and the row `vco_inversion` holds each of them within a factor of two of the IC stated beside it in `analog/vco_core.spice`.
