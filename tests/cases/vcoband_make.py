#!/usr/bin/env python3
"""Writes the vcoband test tables (tests/cases/vcoband_*.txt) from straight-line band curves."""
import os

here = os.path.dirname(os.path.abspath(__file__))
points = [0.35, 0.625, 0.9, 1.175, 1.45]
vmid = 0.9


def table(name, centre, slope, note):
    """centre(band) in GHz at vmid, slope(band) in MHz/V."""
    with open(os.path.join(here, f"vcoband_{name}.txt"), "w") as out:
        out.write(f"# written by vcoband_make.py: {note}\n")
        out.write("# band vint_v freq_hz\n")
        for band in range(16):
            for vint in points:
                hz = centre(band) * 1e9 + slope(band) * 1e6 * (vint - vmid)
                out.write(f"{band} {vint} {hz:.1f}\n")


def default_centre(offset):
    return lambda band: 2.70 + offset - 0.025 * band


flat = lambda band: 150.0

table("exact", default_centre(0.0), flat, "band 8 at exactly 2.5 GHz at vmid, 150 MHz/V")
table("above", default_centre(0.0005), flat, "band 8 at 2.5005 GHz, the search keeps it")
table("below", default_centre(-0.0005), flat, "band 8 at 2.4995 GHz, the search stops on 7 and the slower neighbour 8 is kept")

narrow_later = {5: (2.50, 50.0)}
table("overlap_a",
      lambda band: narrow_later.get(band, (default_centre(0.0)(band), 0))[0],
      lambda band: narrow_later.get(band, (0, 150.0))[1],
      "band 5 narrow (55 MHz), 10 MHz shared with the wider band 4")
narrow_earlier = {4: (2.675, 50.0), 5: (2.575, 150.0)}
table("overlap_b",
      lambda band: narrow_earlier.get(band, (default_centre(0.0)(band), 0))[0],
      lambda band: narrow_earlier.get(band, (0, 150.0))[1],
      "band 4 narrow (55 MHz), 10 MHz shared with the wider band 5")
table("short", lambda band: 3.0 - 0.01 * band, flat, "every band above 2.7 GHz, so no band reaches 2.5 GHz")

# broken inputs
with open(os.path.join(here, "vcoband_exact.txt")) as source:
    lines = source.readlines()
with open(os.path.join(here, "vcoband_truncated.txt"), "w") as out:
    out.write("".join(lines[:57]) + lines[57][:6])
with open(os.path.join(here, "vcoband_garbled.txt"), "w") as out:
    garbled = list(lines)
    garbled[30] = garbled[30].replace(".", ",", 1)
    out.write("".join(garbled))
with open(os.path.join(here, "vcoband_missing_band.txt"), "w") as out:
    out.write("".join(line for line in lines if not line.startswith("11 ")))
