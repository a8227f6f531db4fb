#!/usr/bin/env python3
"""Writes the vcoband test tables (tests/cases/vcoband_*.txt) from straight-line band curves."""
import math
import os

here = os.path.dirname(os.path.abspath(__file__))
points = [0.35, 0.9, 1.45]
vmid = 0.9


def table(name, centre, slope, note, upper=None, order=points, bands=range(16)):
    """centre(band) in GHz at vmid, slope(band) in MHz/V, upper(band) above vmid when the curve bends there."""
    upper = upper or slope
    with open(os.path.join(here, f"vcoband_{name}.txt"), "w") as out:
        out.write(f"# written by vcoband_make.py: {note}\n")
        out.write("# band vint_v freq_hz\n")
        for band in bands:
            for vint in order:
                gain = upper(band) if vint > vmid else slope(band)
                hz = centre(band) * 1e9 + gain * 1e6 * (vint - vmid)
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
table("reversed", default_centre(0.0), flat, "vcoband_exact.txt with each band's rows from high vint to low",
      order=points[::-1])
table("bent", default_centre(-0.01), lambda band: 100.0,
      "band 8 at 2.49 GHz at vmid, 100 MHz/V below vmid and 200 MHz/V above, so it locks at 0.95 V",
      upper=lambda band: 200.0)
table("band8", default_centre(0.0), flat, "band 8 of vcoband_exact.txt alone", bands=[8])
table("two_points", default_centre(0.0), flat, "vcoband_exact.txt read at the window's ends only",
      order=[points[0], points[-1]])

# broken inputs
with open(os.path.join(here, "vcoband_exact.txt")) as source:
    lines = source.readlines()
with open(os.path.join(here, "vcoband_truncated.txt"), "w") as out:
    out.write("".join(lines[:40]) + lines[40][:6])
with open(os.path.join(here, "vcoband_garbled.txt"), "w") as out:
    garbled = list(lines)
    garbled[30] = garbled[30].replace(".", ",", 1)
    out.write("".join(garbled))
with open(os.path.join(here, "vcoband_missing_band.txt"), "w") as out:
    out.write("".join(line for line in lines if not line.startswith("11 ")))


# control steps: window centres and frequencies, before (t < 0) and after (t > 0) the step
def step(name, size, gain, fast_share, tau, note):
    with open(os.path.join(here, f"vcoband_step_{name}.txt"), "w") as out:
        out.write(f"# written by vcoband_make.py: {note}\n")
        out.write("# time_s freq_hz\n")
        for k, t in enumerate([-18e-9, -14e-9, -10e-9, -6e-9, -2e-9]):
            out.write(f"{t:.4e} {2.5e9 + (2e3 if k % 2 else -2e3):.1f}\n")
        for k in range(20):
            t = 2.5e-9 + 4e-9 * k
            tail = (1 - fast_share) * math.exp(-t / tau) if tau > 0 else 0
            out.write(f"{t:.4e} {2.5e9 + gain * 1e6 * size * (1 - tail):.1f}\n")


step("tail", 0.05, 40.0, 0.8, 5e-9, "40 MHz/V over 50 mV, 80% at once, the rest with 5 ns")
step("flat", 0.05, 40.0, 1.0, 0, "40 MHz/V over 50 mV, no tail")
step("down", -0.02, 170.0, 0.85, 3e-9, "170 MHz/V over a 20 mV step down, 85% at once, the rest with 3 ns")
with open(os.path.join(here, "vcoband_step_tail.txt")) as source:
    lines = source.readlines()
with open(os.path.join(here, "vcoband_step_truncated.txt"), "w") as out:
    out.write("".join(lines[:12]) + lines[12][:8])
with open(os.path.join(here, "vcoband_step_garbled.txt"), "w") as out:
    garbled = list(lines)
    garbled[9] = garbled[9].replace("e", "x", 1)
    out.write("".join(garbled))
with open(os.path.join(here, "vcoband_step_short.txt"), "w") as out:
    out.write("".join(lines[:10]))
