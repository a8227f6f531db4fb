#!/usr/bin/env python3
"""Judges one row of a signoff sim run from the values.csv it leaves, and lists the rows it left alone."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


def read_specs(path, seen=None):
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path)
    with open(path, "rb") as file:
        config = tomllib.load(file)
    specs = {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs.update(read_specs(Path.cwd() / include, seen))
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def read_values(path):
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError(f"{path}: expected the columns row,where,value")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv from signoff sim")
    parser.add_argument("--config", required=True, help="the configuration that holds the row")
    parser.add_argument("--row", required=True)
    parser.add_argument("--where", required=True, help="corner as values.csv names it")
    args = parser.parse_args()

    spec = read_specs(args.config).get(args.row)
    if spec is None:
        raise ValueError(f"{args.config}: no row {args.row}")
    rows = read_values(args.values)
    found = [row for row in rows if row["row"] == args.row and row["where"] == args.where]
    if len(found) != 1:
        raise ValueError(f"{args.values}: {len(found)} values for {args.row} at {args.where}, expected one")
    value = float(found[0]["value"])
    unit = spec.get("unit", "")

    met = math.isfinite(value)
    limits = []
    if "max" in spec:
        met = met and value <= spec["max"]
        limits.append(f"at most {spec['max']}")
    if "min" in spec:
        met = met and value >= spec["min"]
        limits.append(f"at least {spec['min']}")
    if not limits:
        raise ValueError(f"{args.config}: row {args.row} has no limit")
    print(f"{args.row} at {args.where}: {value:g} {unit} against {' and '.join(limits)}: {'met' if met else 'NOT met'}")

    others = sorted({(row["row"], row["where"], row["value"], row.get("unit", "")) for row in rows} -
                    {(args.row, args.where, found[0]["value"], found[0].get("unit", ""))})
    for name, where, other, other_unit in others:
        print(f"not judged here: {name} at {where} = {other} {other_unit}".rstrip())
    bench = spec["figure"].split(".")[0]
    valued = {row["row"] for row in rows}
    for name, other in sorted(read_specs(args.config).items()):
        if other.get("figure", "").startswith(bench + ".") and name not in valued:
            print(f"not judged here: {name} (no value in this run)")
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"judge_row.py: {error}", file=sys.stderr)
        sys.exit(2)
