#!/usr/bin/env python3
"""Plots the output phase noise by source from the table that girnoise jitter --table writes."""
import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LABELS = {
    "vco": "VCO devices and coil",
    "vco_bias": "VCO tail reference (pushing)",
    "pump_prop": "proportional pump",
    "pump_int": "integral pump",
    "filter_prop": "Rp and vref",
    "filter_int": "vint hold gate",
    "varactor_prop": "prop varactor bias",
    "varactor_int": "int varactor bias",
    "pfd": "reference buffer and PFD",
    "divider": "divider",
    "limiter": "buffer, filter, limiters",
    "total": "total",
}
COLOURS = ["#1f77b4", "#aec7e8", "#ff7f0e", "#ffbb78", "#2ca02c", "#98df8a", "#9467bd", "#c5b0d5",
           "#8c564b", "#e377c2", "#17becf", "#000000"]
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"


def read_table(path):
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0][0] != "freq_hz" or rows[0][-1] != "total":
        raise ValueError(f"{path}: expected the header freq_hz,...,total")
    names = rows[0][1:]
    if len(rows) < 11:
        raise ValueError(f"{path}: fewer than ten frequencies")
    freqs, columns = [], {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names) + 1:
            raise ValueError(f"{path}:{number}: expected {len(names) + 1} columns")
        values = [float(cell) for cell in row]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a finite number")
        freqs.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return freqs, columns


def read_jitter(path):
    parts = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("jitter_") and words[0].endswith("_ps"):
            parts[words[0][len("jitter_"):-len("_ps")] or "total"] = float(words[2])
    if "" in parts:
        parts["total"] = parts.pop("")
    return parts


def label(name, jitter):
    text = LABELS.get(name, name)
    key = "total" if name == "total" else name
    if key in jitter:
        text += f" ({jitter[key] * 1000:.0f} fs)" if jitter[key] < 1 else f" ({jitter[key]:.2f} ps)"
    return text


def plot_matplotlib(freqs, columns, jitter, title, caption, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.6), dpi=110)
    for colour, (name, values) in zip(COLOURS, columns.items()):
        axes.semilogx(freqs, values, color=colour, linewidth=2.2 if name == "total" else 1.2,
                      label=label(name, jitter))
    axes.set_xlim(freqs[0], freqs[-1])
    axes.set_ylim(*y_range(columns))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    figure.text(0.01, 0.01, caption, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


def y_range(columns):
    top = max(max(values) for values in columns.values())
    high = 10 * math.ceil(top / 10) + 5
    return high - 80, high


# ImageMagick drawing, for machines without matplotlib
def plot_magick(freqs, columns, jitter, title, caption, output):
    width, height = 820, 540
    left, right, top, bottom = 70, 560, 48, 470
    low_y, high_y = y_range(columns)
    low_x, high_x = math.log10(freqs[0]), math.log10(freqs[-1])

    def x_of(hz):
        return left + (math.log10(hz) - low_x) / (high_x - low_x) * (right - left)

    def y_of(dbc):
        dbc = min(max(dbc, low_y), high_y)
        return bottom - (dbc - low_y) / (high_y - low_y) * (bottom - top)

    lines = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
             f'font "{FONT}"', "font-size 11"]
    for decade in range(math.ceil(low_x), math.floor(high_x) + 1):
        x = x_of(10 ** decade)
        lines += ["stroke #dddddd", f"line {x:.1f},{top} {x:.1f},{bottom}", "stroke none", "fill black",
                  f'text {x - 14:.1f},{bottom + 16} "1e{decade}"']
    for dbc in range(int(low_y), int(high_y) + 1, 10):
        y = y_of(dbc)
        lines += ["stroke #dddddd", f"line {left},{y:.1f} {right},{y:.1f}", "stroke none", "fill black",
                  f'text {left - 36},{y + 4:.1f} "{dbc}"']
    lines += ["stroke black", "fill none", f"rectangle {left},{top} {right},{bottom}"]
    for index, (colour, (name, values)) in enumerate(zip(COLOURS, columns.items())):
        points = " ".join(f"{x_of(hz):.1f},{y_of(value):.1f}" for hz, value in zip(freqs, values))
        stroke = 2.4 if name == "total" else 1.3
        lines += [f"stroke {colour}", f"stroke-width {stroke}", "fill none", f"polyline {points}",
                  "stroke-width 1"]
        y = top + 14 + 17 * index
        lines += [f"stroke {colour}", f"stroke-width {stroke}", f"line {right + 12},{y - 4} {right + 36},{y - 4}",
                  "stroke-width 1", "stroke none", "fill black",
                  f'text {right + 42},{y} "{label(name, jitter)}"']
    heading, run = title.split("\n")
    lines += ["stroke none", "fill black", "font-size 12", f'text {left},{top - 22} "{heading}"', "font-size 10",
              f'text {left},{top - 8} "{run}"', "font-size 11",
              f'text {left + 150},{bottom + 36} "offset frequency (Hz)"',
              "push graphic-context", f"translate 16,{(top + bottom) / 2 + 40:.0f}", "rotate -90",
              'text 0,0 "L(f), dBc/Hz"', "pop graphic-context",
              "font-size 10", f'text 8,{height - 10} "{caption}"']
    with tempfile.NamedTemporaryFile("w", suffix=".mvg", delete=False) as file:
        file.write("\n".join(lines) + "\n")
        drawing = file.name
    try:
        subprocess.run(["magick", "-size", f"{width}x{height}", f"mvg:{drawing}", str(output)], check=True)
    finally:
        Path(drawing).unlink()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV from girnoise jitter --table")
    parser.add_argument("--jitter", help="girnoise jitter's figures, for the rms of each source in the legend")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--output", default="doc/phase_noise_tt.png")
    args = parser.parse_args()

    freqs, columns = read_table(args.table)
    jitter = read_jitter(args.jitter) if args.jitter else {}
    title = f"Output phase noise by source at tt, an estimate from .noise and impulse sensitivity\n{args.run}"
    caption = ("Drawn by scripts/plot_noise.py. Model of the loop with schematic block figures, "
               "10 kHz to 40 MHz, reference noise excluded.")
    try:
        import matplotlib  # noqa: F401
        plot_matplotlib(freqs, columns, jitter, title, caption, args.output)
    except ImportError:
        if not shutil.which("magick"):
            sys.exit("plot_noise.py: neither matplotlib nor ImageMagick's magick is installed")
        plot_magick(freqs, columns, jitter, title, caption, args.output)


if __name__ == "__main__":
    main()
