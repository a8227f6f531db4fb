#!/usr/bin/env python3
"""Prints the wiring capacitance on each polyphase output and input of an extracted quadgen netlist."""
import argparse
import os
import sys

OUTPUTS = ["fi", "fib", "fq", "fqb"]
INPUTS = ["inp", "inn"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    text = text.lower()
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def read_caps(path):
    caps = []
    if not os.path.isfile(path):
        sys.exit(f"{path} is missing; run make extracted first")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0][0] not in "Cc":
                continue
            if len(words) < 4:
                sys.exit(f"{path}:{number}: cannot read capacitor line: {line.strip()}")
            try:
                caps.append((words[1], words[2], value(words[3])))
            except ValueError:
                sys.exit(f"{path}:{number}: cannot read capacitance: {line.strip()}")
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/quadgen_merged.spice")
    parser.add_argument("--detail", action="store_true", help="list each node's capacitors by the other node")
    args = parser.parse_args()

    caps = read_caps(args.netlist)
    if not caps:
        sys.exit(f"{args.netlist}: no capacitors")

    totals = {}
    for node in OUTPUTS + INPUTS:
        parts = {}
        for first, second, farads in caps:
            if node in (first, second) and first != second:
                other = second if first == node else first
                parts[other] = parts.get(other, 0.0) + farads
        if not parts:
            sys.exit(f"{args.netlist}: no capacitance on {node}")
        totals[node] = sum(parts.values())
        if args.detail:
            for other, farads in sorted(parts.items(), key=lambda item: -item[1]):
                print(f"  {node:4s} {other:14s} {farads * 1e15:8.3f} fF")

    print(f"{'node':6s} {'fF':>8s}")
    for node in OUTPUTS + INPUTS:
        print(f"{node:6s} {totals[node] * 1e15:8.2f}")
    low = [totals["fi"], totals["fib"]]
    high = [totals["fq"], totals["fqb"]]
    outputs = low + high
    print(f"outputs spread {(max(outputs) - min(outputs)) * 1e15:.2f} fF, "
          f"high-pass minus low-pass {(sum(high) - sum(low)) / 2 * 1e15:+.2f} fF, "
          f"inp minus inn {(totals['inp'] - totals['inn']) * 1e15:+.2f} fF")


if __name__ == "__main__":
    main()
