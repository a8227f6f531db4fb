#!/usr/bin/env python3
"""Plots the phase error per reference cycle of the transistor lock run, with the model's step beside it."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# girmeas writes time,error_ps and girmodel time_s,phase_error_ps, both in seconds and ps.
HEADERS = (["time_s", "error_ps"], ["time", "error_ps"], ["time_s", "phase_error_ps"])


def read_errors(path):
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or [cell.strip() for cell in rows[0]] not in HEADERS:
        raise ValueError(f"{path}: expected the header time_s,error_ps")
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two reference cycles")
    times, errors = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns")
        time, error = float(row[0]), float(row[1])
        if not (math.isfinite(time) and math.isfinite(error)):
            raise ValueError(f"{path}:{number}: bad value")
        if times and time <= times[-1]:
            raise ValueError(f"{path}:{number}: time does not increase")
        times.append(time)
        errors.append(error)
    return times, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="time,error_ps per reference cycle from the transistor run")
    parser.add_argument("--model", help="time_s,phase_error_ps of the model's step, timed from the step")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "doc" / "lock_tt.png"))
    parser.add_argument("--title", default="Phase error per reference cycle, loop bench at tt")
    args = parser.parse_args()

    times, errors = read_errors(args.csv)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot([(time - times[0]) * 1e6 for time in times], errors, linewidth=0.9, marker=".", markersize=2,
              label="transistors")
    if args.model:
        model_times, model_errors = read_errors(args.model)
        end = times[-1] - times[0]
        kept = [(time, error) for time, error in zip(model_times, model_errors) if time <= end]
        axes.plot([time * 1e6 for time, _ in kept], [error for _, error in kept], linewidth=0.9, label="model")
        axes.legend(fontsize=8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from the step (us)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_lock.py: {error}", file=sys.stderr)
        sys.exit(1)
