#!/usr/bin/env python3
"""Plots the VCO band table that benches/vco.sh leaves in its run folder."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    bands = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                sys.exit(f"{path}:{number}: expected band, vint and frequency")
            band, vint, hz = int(fields[0]), float(fields[1]), float(fields[2])
            bands.setdefault(band, []).append((vint, hz))
    if sorted(bands) != list(range(16)):
        sys.exit(f"{path}: expected bands 0 to 15, found {sorted(bands)}")
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="run folder of benches/vco.sh")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "..", "doc", "tuning_tt.png"))
    parser.add_argument("--run", help="how the run was made, for the title (default: the run folder)")
    args = parser.parse_args()

    bands = read_table(os.path.join(args.run_dir, "vco_bands.txt"))
    run = args.run or os.path.abspath(args.run_dir)

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    colours = plt.cm.viridis([band / 15 for band in range(16)])
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([v for v, _ in points], [hz / 1e9 for _, hz in points], "o-", color=colours[band],
                  markersize=3, linewidth=1, label=str(band))
    axes.axhspan(2.45, 2.55, color="0.85", zorder=0, label="2.45 to 2.55 GHz")
    axes.axhline(2.5, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vint (V), pump compliance window")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"LC VCO bands, schematic at tt\n{run}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(args.out)
    size = os.path.getsize(args.out)
    if size > 100_000:
        sys.exit(f"{args.out} is {size} bytes, over 100 kB")


if __name__ == "__main__":
    main()
