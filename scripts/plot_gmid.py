#!/usr/bin/env python3
"""Plots gm/ID against inversion coefficient from the gmid bench's curve files."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURVES = [
    ("nlvt_l015", "nfet_01v8_lvt L 0.15", "tab:blue"),
    ("nlvt_l050", "nfet_01v8_lvt L 0.5", "tab:cyan"),
    ("pfet_l015", "pfet_01v8 L 0.15", "tab:red"),
    ("pfet_l050", "pfet_01v8 L 0.5", "tab:orange"),
]

# labels of the VCO core's sized devices, with an optional label offset in points
LABELS = {
    "xmn1": ("nmos pair", (6, -12)),
    "xmp1": ("pmos pair", (4, 4)),
    "xmt": ("tail", (-26, 5)),
}

HEADER = ["vgs_v", "id_a", "ic", "gmid_measured", "gmid_ekv"]


def read_curve(path):
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}: expected the header {','.join(HEADER)}")
    if len(rows) < 20:
        raise ValueError(f"{path}: only {len(rows) - 1} points")
    ic, measured, ekv = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ValueError(f"{path}:{number}: expected {len(HEADER)} columns")
        values = [float(value) for value in row]
        if not all(math.isfinite(value) for value in values) or values[2] <= 0:
            raise ValueError(f"{path}:{number}: bad value")
        ic.append(values[2])
        measured.append(values[3])
        ekv.append(values[4])
    return ic, measured, ekv


def gmid_at(ic, measured, target):
    for k in range(1, len(ic)):
        if ic[k - 1] <= target <= ic[k]:
            step = (math.log(target) - math.log(ic[k - 1])) / (math.log(ic[k]) - math.log(ic[k - 1]))
            return measured[k - 1] + step * (measured[k] - measured[k - 1])
    raise ValueError(f"IC {target} is outside the curve")


def read_operating_points(path):
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != ["device", "curve", "ic"] or len(rows) < 2:
        raise ValueError(f"{path}: expected the header device,curve,ic and at least one device")
    points = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns")
        ic = float(row[2])
        if not math.isfinite(ic) or ic <= 0:
            raise ValueError(f"{path}:{number}: bad inversion coefficient")
        points.append((row[0], row[1], ic))
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="/tmp/girquad-dev/gmid/tt", help="run folder of the gmid bench at tt")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "doc" / "gmid.png"))
    args = parser.parse_args()
    run = Path(args.run)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, label, colour in CURVES:
        ic, measured, ekv = read_curve(run / f"gmid_{name}.csv")
        shown = [k for k, value in enumerate(ic) if 1e-5 <= value <= 100]
        axes.semilogx([ic[k] for k in shown], [measured[k] for k in shown], color=colour, label=label)
        axes.semilogx([ic[k] for k in shown], [ekv[k] for k in shown], color=colour, linestyle="--", linewidth=0.8)

    # the core's DC operating point at this corner, each device on the curve of its own length and drain voltage
    for device, name, target in read_operating_points(run / "gmid_op.csv"):
        label, offset = LABELS.get(device, (device, (4, 4)))
        ic, measured, _ = read_curve(run / f"gmid_{name}.csv")
        value = gmid_at(ic, measured, target)
        axes.plot(target, value, "ko", markersize=4)
        axes.annotate(label, (target, value), textcoords="offset points", xytext=offset, fontsize=8)

    axes.plot([], [], color="grey", linestyle="--", linewidth=0.8, label="EKV with the extracted n")
    axes.set_xlabel("inversion coefficient IC = ID / (Ispec W/L)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title("gm/ID from the gmid bench at tt, schematic (W 5 um, |VDS| 0.9 V)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_gmid.py: {error}", file=sys.stderr)
        sys.exit(1)
