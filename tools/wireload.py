#!/usr/bin/env python3
"""Each row's figure and margin at the nominal wire load (0.15 fF a net) beside a signoff run with it doubled."""
import argparse
import csv
import datetime
import json
import math
import os
import sys

from limits import margin_pct, rows_of

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Check:
    """The failures found so far, each printed as it is found."""

    def __init__(self):
        self.failures = []

    def fail(self, msg):
        print(f"FAIL {msg}")
        self.failures.append(msg)


def load_report(folder, check, label):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as f:
            report = json.load(f)
        items = report["checks"]["spec"]["items"]
        report["items"] = {i["name"]: i for i in items if i["status"] in ("pass", "fail")}
    except OSError as e:
        return check.fail(f"{label} run: {path} is missing or unreadable ({e.strerror})")
    except ValueError as e:
        return check.fail(f"{label} run: {path} is not JSON ({e})")
    except (KeyError, TypeError):
        return check.fail(f"{label} run: {path} lacks checks.spec.items, or an item lacks its name or status")
    if len(report["items"]) != len(items):
        return check.fail(f"{label} run: {path} has an item neither pass nor fail, or two of one name")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    report["about"] = f"{folder}, verdict {report.get('verdict')}, report.json of {stamp:%Y-%m-%d %H:%M} UTC"
    print(f"{label}: {report['about']}")
    return report


def load_values(folder, check, label):
    """row -> {where: (value text, unit)}, in the file's order."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as f:
            lines = list(csv.DictReader(f))
    except OSError as e:
        check.fail(f"{label} run: {path} is missing or unreadable ({e.strerror})")
        return None
    if not lines or not {"row", "where", "value", "unit"} <= set(lines[0]):
        check.fail(f"{label} run: {path} is empty or lacks row, where, value, unit")
        return None
    values = {}
    for n, d in enumerate(lines, 2):
        if None in d.values() or None in d:
            check.fail(f"{label} run: {path} line {n} has the wrong number of fields")
            continue
        at = values.setdefault(d["row"], {})
        if d["where"] in at:
            check.fail(f"{label} run: {d['row']} {d['where']} is listed twice in {path}")
        at[d["where"]] = (d["value"], d["unit"])
    return values


def read_pending(path, check):
    try:
        with open(path) as f:
            return {ln.split()[0] for ln in f if ln.strip() and not ln.startswith("#")}
    except OSError as e:
        check.fail(f"pending list {path} is missing or unreadable ({e.strerror})")
        return set()


def compare_inputs(nom, wire, check):
    a, b = nom.get("inputs"), wire.get("inputs")
    if not isinstance(a, dict) or not isinstance(b, dict):
        check.fail("a report.json lacks its inputs, so the sources of the two runs cannot be compared")
        return
    differ = sorted(k for k in set(a) | set(b) if a.get(k) != b.get(k))
    if differ:
        check.fail(f"the two runs were not made on the same sources: {', '.join(differ)} differ")


def number(text, row, where, label, check):
    try:
        v = float(text)
    except ValueError:
        v = math.nan
    if not math.isfinite(v):
        check.fail(f"{row} {where}: {label} figure {text!r} is not a finite number")
        return None
    return v


def limit_text(spec, unit):
    words = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
    return f"{words}{unit}"


def margin_text(spec, v, unit):
    m = spec["max"] - v if "max" in spec else v - spec["min"]
    pct = margin_pct(spec, v)
    return f"{m:+.6g}{unit}" + ("" if pct is None else f" ({pct:+.1f} %)")


def move_text(spec, a, b, unit):
    pa, pb = margin_pct(spec, a), margin_pct(spec, b)
    return f"{b - a:+.6g}{unit}" + ("" if pa is None else f" ({pb - pa:+.1f} pt)")


def compare_row(name, spec, nv, wv, check, table):
    """Compare one row measured in both runs; the number of points compared."""
    for where in wv:
        if where not in nv:
            check.fail(f"{name} {where}: in the wire run only")
    points = 0
    for where, (ntext, nunit) in nv.items():
        if where not in wv:
            check.fail(f"{name} {where}: in the nominal run only")
            continue
        wtext, wunit = wv[where]
        if nunit != spec.get("unit", "") or wunit != nunit:
            check.fail(f"{name} {where}: unit {nunit!r} (nominal), {wunit!r} (wire) against the limits' {spec.get('unit', '')!r}")
            continue
        a = number(ntext, name, where, "nominal", check)
        b = number(wtext, name, where, "wire", check)
        if a is None or b is None:
            continue
        unit = f" {nunit}" if nunit else ""
        cells = [name, where, limit_text(spec, unit), f"{a:.6g}{unit}", margin_text(spec, a, unit),
                 f"{b:.6g}{unit}", margin_text(spec, b, unit), move_text(spec, a, b, unit)]
        print(f"{cells[0]} {cells[1]}: {cells[2]}; 0.15 fF {cells[3]}, margin {cells[4]}; "
              f"0.3 fF {cells[5]}, margin {cells[6]}; move {cells[7]}")
        table.append(cells)
        points += 1
    return points


def meets(spec, v):
    """A figure within the row's limit."""
    return ("max" not in spec or v <= spec["max"]) and ("min" not in spec or v >= spec["min"])


def stretch_move(name, spec, nv, wv, pending, check):
    """A stretch row is a note in signoff's report, not an item: met or missed is read from the figures
    against the limit, and a row met at 0.15 fF and missed at 0.3 fF needs its wireload line too."""
    def met(values, label):
        got = [number(t, name, where, label, check) for where, (t, _) in values.items()]
        return None if any(g is None for g in got) else all(meets(spec, g) for g in got)
    a, b = met(nv, "nominal"), met(wv, "wire")
    if a and b is False and f"wireload-{name}" not in pending:
        check.fail(f"{name}: a stretch row met at 0.15 fF and missed at 0.3 fF; no wireload-{name} in the pending list")


def status_move(name, nom, wire, pending, check):
    n, w = nom["items"].get(name), wire["items"].get(name)
    if n is None or w is None:
        check.fail(f"{name}: measured but has no spec item in the {'nominal' if n is None else 'wire'} report")
    elif n["status"] == "pass" and w["status"] != "pass" and f"wireload-{name}" not in pending:
        check.fail(f"{name}: passes at 0.15 fF and fails at 0.3 fF ({w['text']}); no wireload-{name} in the pending list")


def unmeasured_row(name, spec, nom, wire, check, table):
    n, w = nom["items"].get(name), wire["items"].get(name)
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if n and w and n["status"] == w["status"] == "fail" and n.get("pending") and w.get("pending"):
        note = f"not measured in either run (pending: {n['pending']})"
    elif spec.get("stretch") and n is None and w is None:
        note = "stretch row, not measured in either run"
    else:
        check.fail(f"{name}: not measured in either run, and neither pending in both reports nor a stretch row absent from both")
        return
    print(f"{name}: {limit_text(spec, unit)}; {note}")
    table.append([name, "", limit_text(spec, unit), note.split(" (")[0], "", "", "", ""])


def write_md(path, nominal, wire, table, summary):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write(f"Generated by tools/wireload.py from {nominal} (0.15 fF) and {wire} (0.3 fF).\n\n")
        f.write("| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |\n")
        f.write("|---|---|---|---|---|---|---|---|\n")
        for cells in table:
            f.write("| " + " | ".join(cells) + " |\n")
        f.write(f"\n{summary}\n")


def write_doc(path, commit, nom, wire, table, summary):
    """The committed, generated wire-load table (doc/wireload.md) that the datasheet includes."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("# Wire-load margins\n\n")
        f.write(f"Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit "
                f"{commit}; do not edit it by hand.\n")
        f.write(f"Nominal run, 0.15 fF a net: {nom['about']}.\n")
        f.write(f"Wire run, 0.3 fF a net: {wire['about']}.\n")
        f.write("Both runs were made on the same decks and circuits (their reports' input hashes). The margin is in "
                "the row's unit and as a share of the limit, the move in the unit and in points of that share.\n\n")
        f.write("| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |\n")
        f.write("|---|---|---|---|---|---|---|---|\n")
        for cells in table:
            f.write("| " + " | ".join(cells) + " |\n")
        f.write(f"\n{summary}\n")
    os.replace(tmp, path)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("nominal")
    ap.add_argument("wire")
    ap.add_argument("--md")
    ap.add_argument("--doc", help="also write this generated document when no check fails (doc/wireload.md)")
    ap.add_argument("--commit", help="the tree's commit, named in the --doc file's header")
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "haktap.limits.toml"))
    args = ap.parse_args()
    if args.doc and not args.commit:
        ap.error("--doc needs --commit")
    check, table = Check(), []
    try:
        limits = rows_of(args.limits)
    except (OSError, ValueError) as e:
        check.fail(f"limits {args.limits}: {e}")
        limits = {}
    pending = read_pending(args.pending, check)
    nom, wire = load_report(args.nominal, check, "nominal"), load_report(args.wire, check, "wire")
    nv, wv = load_values(args.nominal, check, "nominal"), load_values(args.wire, check, "wire")
    rows = points = 0
    if nom and wire:
        compare_inputs(nom, wire, check)
    if nv is not None and wv is not None:
        for name in sorted((set(nv) | set(wv)) - set(limits)) if limits else []:
            check.fail(f"{name}: in values.csv but not a row of the limits")
        for name, spec in limits.items():
            if name in nv and name in wv:
                rows += 1
                points += compare_row(name, spec, nv[name], wv[name], check, table)
                if nom and wire and spec.get("stretch") and name not in nom["items"] and name not in wire["items"]:
                    stretch_move(name, spec, nv[name], wv[name], pending, check)
                elif nom and wire:
                    status_move(name, nom, wire, pending, check)
            elif name in nv or name in wv:
                check.fail(f"{name}: measured in the {'nominal' if name in nv else 'wire'} run only")
            elif nom and wire:
                unmeasured_row(name, spec, nom, wire, check, table)
            else:
                check.fail(f"{name}: not measured, and a report to say why is missing")
    summary = f"wireload: {rows} rows, {points} points compared; {len(check.failures)} failures"
    if args.md:
        write_md(args.md, args.nominal, args.wire, table, summary)
    if args.doc and check.failures:
        print(f"{args.doc} not written: the comparison has failures")
    elif args.doc:
        write_doc(args.doc, args.commit, nom, wire, table, summary)
        print(f"wrote {args.doc}")
    print(summary)
    sys.exit(1 if check.failures else 0)


if __name__ == "__main__":
    main()
