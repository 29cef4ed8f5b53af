#!/usr/bin/env python3
"""Results table for the README: every row per corner with its margin, from a signoff run's values.csv."""
import csv
import os
import sys

from limits import margin_pct, rows_of

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def die(msg):
    sys.exit(f"results: {msg}")


def main():
    spec_dir = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haktap/spec"
    path = os.path.join(spec_dir, "values.csv")
    if not os.path.isfile(path):
        die(f"no {path}")
    try:
        rows = rows_of(os.path.join(ROOT, "signoff", "haktap.limits.toml"))
    except (OSError, ValueError) as e:
        die(e)
    with open(path) as f:
        data = list(csv.DictReader(f))
    if not data or set(data[0]) < {"row", "where", "value", "unit"}:
        die(f"{path} is empty or lacks row, where, value, unit")
    print("| row | corner | limit | figure | margin |")
    print("|---|---|---|---|---|")
    for d in data:
        r = rows.get(d["row"])
        if r is None:
            die(f"{path}: row {d['row']} is not in the locked limits")
        unit = f" {d['unit']}" if d["unit"] else ""
        lim = f"at most {r['max']}" if "max" in r else f"at least {r['min']}"
        try:
            v = float(d["value"])
        except ValueError:
            print(f"| {d['row']} | {d['where']} | {lim}{unit} | {d['value']} | none |")
            continue
        m = margin_pct(r, v)
        ms = "" if m is None else f"{m:+.0f} %"
        print(f"| {d['row']} | {d['where']} | {lim}{unit} | {v:.4g}{unit} | {ms} |")


if __name__ == "__main__":
    main()
