#!/usr/bin/env python3
"""Writes the cycle-count test cases, ngspice ASCII raw files of a 2.5 GHz reference and clocks that skip or add cycles."""
from bisect import bisect_right
from pathlib import Path

here = Path(__file__).resolve().parent
period = 400e-12
stop = 16 * period
first_rise = 50e-12


def clock(delay, low=0.0, high=1.8, edge=30e-12, every=1, skip=(), glitches=(), bumps=()):
    """Corners of a square wave rising at first_rise + delay + k * period, high for half its own period.
    A glitch is a 40 ps pulse to high at the time given, a bump one to 0.5 V."""
    corners = [(0.0, low)]
    k = -1
    while True:
        k += 1
        rise = first_rise + delay + k * period * every
        if rise - edge > stop:
            break
        if k in skip:
            continue
        fall = rise + period * every / 2
        corners += [(rise - edge / 2, low), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, low)]
    for time, level in [(t, high) for t in glitches] + [(t, 0.5) for t in bumps]:
        corners += [(time - 25e-12, low), (time - 15e-12, level), (time + 15e-12, level), (time + 25e-12, low)]
    corners.sort()
    return corners


def at(corners, time):
    k = bisect_right([c[0] for c in corners], time)
    if k == 0:
        return corners[0][1]
    if k == len(corners):
        return corners[-1][1]
    (t0, y0), (t1, y1) = corners[k - 1], corners[k]
    return y1 if t1 == t0 else y0 + (y1 - y0) * (time - t0) / (t1 - t0)


# the reference pair crosses zero rising at first_rise + k * period
signals = {
    "v(tp)": clock(0, low=0.6, high=1.2, edge=100e-12),
    "v(tn)": clock(period / 2, low=0.6, high=1.2, edge=100e-12),
    "v(clean)": clock(130e-12),
    "v(q)": clock(230e-12),
    "v(late)": clock(480e-12),
    "v(skip)": clock(130e-12, skip={7}),
    "v(skip2)": clock(230e-12, skip={5, 10}),
    "v(glitch)": clock(130e-12, glitches=[2.88e-9]),
    "v(glitch2)": clock(230e-12, glitches=[2.18e-9, 4.58e-9]),
    # a glitch ahead of the first judged edge (1.38 ns with the tests' window from 0.8 ns)
    "v(early)": clock(130e-12, glitches=[1.28e-9]),
    "v(bump)": clock(130e-12, bumps=[2.88e-9]),
    "v(half)": clock(130e-12, every=2),
    "v(dead)": [(0.0, 0.0), (stop, 0.0)],
}


def raw(chosen):
    """ASCII raw file of the signals named, on the union of their corners."""
    times = sorted({t for name in chosen for t, _ in signals[name] if 0 <= t <= stop} | {0.0, stop})
    lines = [
        "Title: cycle count cases",
        "Date: fixed",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(chosen) + 1}",
        f"No. Points: {len(times)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(chosen)]
    lines.append("Values:")
    for p, time in enumerate(times):
        lines.append(f" {p}\t{time:.12e}")
        lines += [f"\t{at(signals[name], time):.9e}" for name in chosen]
    return "\n".join(lines) + "\n"


# The files are named .txt, since the repository ignores *.raw as simulation output.
(here / "cycles_lanes.txt").write_text(raw(list(signals)))

# broken copies of the reference and one clean clock: cut inside the data, and a garbled value
short = raw(["v(tp)", "v(tn)", "v(clean)"])
(here / "cycles_truncated.txt").write_text(short[: len(short) * 2 // 3])
garbled = short.index("\t", short.index("\n 40\t") + 5)
(here / "cycles_garbled.txt").write_text(short[:garbled] + "\t1.8e+0O" + short[short.index("\n", garbled):])
