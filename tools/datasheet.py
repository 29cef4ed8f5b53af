#!/usr/bin/env python3
"""The datasheet (doc/datasheet.md) and its PNG plots (doc/*.png) from a signoff run of `make test`.

Reads the run folder (build/signoff/haktap by default), the run record beside it (run.txt, written by
`make test`), the README's tables by heading, the locked limits, signoff/pending and doc/wireload.md
(written by `make wireload`). Any of them missing, unreadable or garbled fails the whole, and nothing is
written then. The text is made first, without the plotting package, so that the tests need none; the
plots then need matplotlib and Pillow at the pinned versions, drawn at a fixed size, dpi and font and
saved without metadata, so that the same run gives the same bytes.
"""
import argparse
import contextlib
import csv
import io
import json
import math
import os
import re
import runpy
import sys
import tomllib
import warnings

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from limits import margin_pct  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNTIME = os.path.join(ROOT, "tools", "runtime.py")
PINS = {"matplotlib": "3.10.8", "PIL": "11.3.0"}
FIG_IN = (7.2, 4.2)         # every figure's size
DPI = 100
FIN_RANGE = (3.2e9, 4.8e9)  # the specification's input range
NOISE_PENDING = ("stretch-random-jitter", "noise-bench")
PLOTS = ("tuning.png", "lock.png", "wake.png", "noise.png")
LEAD_CYCLES = 2.5                  # the lock plot: cycles before the detector's release shown


class Fail(Exception):
    pass


def fail(msg):
    raise Fail(msg)


def fmt(v):
    return f"{v:.6g}"


# ---------------------------------------------------------------- files
def read_text(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail(f"{what} {path} is missing or unreadable ({e.strerror})")
    except UnicodeDecodeError:
        fail(f"{what} {path} is not text")


def number(text, where):
    try:
        v = float(text)
    except (TypeError, ValueError):
        fail(f"{where}: {text!r} is not a number")
    if not math.isfinite(v):
        fail(f"{where}: {text!r} is not a finite number")
    return v


def read_table(path, columns, what):
    """Rows of a CSV file with at least these columns, each a number, every line complete."""
    text = read_text(path, what)
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or not set(columns) <= set(lines[0]):
        fail(f"{what} {path} lacks its header ({', '.join(columns)})")
    head = lines[0]
    rows = []
    for n, cells in enumerate(lines[1:], 2):
        if len(cells) != len(head):
            fail(f"{what} {path} line {n} has {len(cells)} fields, not {len(head)}")
        rows.append({h: number(c, f"{path} line {n}, {h}") for h, c in zip(head, cells) if h in columns})
    if not rows:
        fail(f"{what} {path} has no data")
    return head, rows


def read_log(path, what):
    """The `name = value` lines of a bench's log."""
    text = read_text(path, what)
    return dict(re.findall(r"^([A-Za-z][\w.]*) = (\S+)\s*$", text, re.M))


def need(log, key, path):
    if key not in log:
        fail(f"{path} prints no {key}")
    return number(log[key], f"{path}, {key}")


def read_record(path):
    """The run record `make test` writes before signoff runs: commit, date, nproc."""
    rec = {}
    for n, line in enumerate(read_text(path, "run record").splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(r"(\w+) *= *(.*)", line.strip())
        if not m:
            fail(f"run record {path} line {n} is not `name = value`: {line!r}")
        rec[m.group(1)] = m.group(2).strip()
    for k in ("commit", "date", "nproc"):
        if not rec.get(k):
            fail(f"run record {path} lacks {k}")
    if not re.fullmatch(r"[0-9a-f]{4,40}(-dirty)?", rec["commit"]):
        fail(f"run record {path}: commit {rec['commit']!r} is not a git describe of a commit")
    if not rec["nproc"].isdigit():
        fail(f"run record {path}: nproc {rec['nproc']!r} is not a count")
    return rec


def read_limits(path):
    try:
        with open(path, "rb") as f:
            lim = tomllib.load(f)
    except OSError as e:
        fail(f"limits {path} is missing or unreadable ({e.strerror})")
    except tomllib.TOMLDecodeError as e:
        fail(f"limits {path} is not TOML ({e})")
    rows = {r.get("name"): r for r in lim.get("spec", [])}
    if not rows or None in rows:
        fail(f"limits {path} has no [[spec]] rows, or one without a name")
    for name, r in rows.items():
        if ("max" in r) == ("min" in r) or "figure" not in r:
            fail(f"limits {path}: row {name} needs a figure and one of min and max")
    corners = [c["name"] for c in lim.get("corner", []) if "name" in c]
    return corners, rows


def read_pending(path):
    """(groups, keys): the comment headings in order, each with its (key, reason) lines."""
    groups, keys = [["", []]], {}
    for n, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        if line.startswith("# ----"):
            groups.append([line.lstrip("# -").strip(), []])
        elif line.startswith("#") or not line.strip():
            continue
        else:
            parts = line.split(None, 1)
            if len(parts) < 2:
                fail(f"pending list {path} line {n}: {parts[0]} has no reason")
            groups[-1][1].append((parts[0], parts[1].strip()))
            keys[parts[0]] = parts[1].strip()
    return [g for g in groups if g[1]], keys


# ---------------------------------------------------------------- README
def readme_parts(path):
    """The README's opening, block diagram and the tables of its Logic and Blocks and ports sections."""
    text = read_text(path, "README")
    secs, head, body = {}, None, []
    opening = []
    for line in text.splitlines():
        if line.startswith("## "):
            if head is not None:
                secs[head] = body
            head, body = line[3:].strip(), []
        elif head is None:
            if not line.startswith("# "):
                opening.append(line)
        else:
            body.append(line)
    if head is not None:
        secs[head] = body
    for h in ("Block diagram", "Logic", "Blocks and ports"):
        if h not in secs:
            fail(f"README {path} has no section '{h}'")
    parts = {"opening": "\n".join(opening).strip()}
    if not parts["opening"]:
        fail(f"README {path} has no opening text before its first section")
    diagram = "\n".join(secs["Block diagram"])
    m = re.search(r"^```\n.*?^```$", diagram, re.M | re.S)
    if not m:
        fail(f"README {path}: section 'Block diagram' has no fenced diagram")
    parts["diagram"] = m.group(0)
    logic = secs["Logic"]
    parts["ports"] = table_of(logic, "port", "Logic", path)
    parts["registers"] = table_of(logic, "addr", "Logic", path)
    parts["sequence"] = table_of(logic, "step", "Logic", path)
    after = logic[parts["sequence"][2]:]
    parts["sequence_text"] = "\n".join(after).strip()
    if not parts["sequence_text"]:
        fail(f"README {path}: section 'Logic' has no text after its sequence table")
    parts["blocks"] = table_of(secs["Blocks and ports"], "block", "Blocks and ports", path)
    return parts


def table_of(lines, first, section, path):
    """(header cells, rows of cells, index after the table) of the table whose first column is `first`."""
    for i, line in enumerate(lines):
        cells = split_row(line)
        if cells and cells[0] == first:
            j = i + 2
            if j > len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
                fail(f"README {path}: the '{first}' table of section '{section}' has no rule under its header")
            rows = []
            while j < len(lines) and lines[j].startswith("|"):
                row = split_row(lines[j])
                if len(row) != len(cells):
                    fail(f"README {path}: a row of the '{first}' table of '{section}' has {len(row)} cells, "
                         f"not {len(cells)}")
                rows.append(row)
                j += 1
            if not rows:
                fail(f"README {path}: the '{first}' table of section '{section}' is empty")
            return cells, rows, j
    fail(f"README {path}: section '{section}' has no table whose first column is '{first}'")


def split_row(line):
    line = line.strip()
    if not line.startswith("|") or not line.endswith("|"):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [c.strip() for c in cells]


def md_table(head, rows):
    def cell(c):
        return re.sub(r"(?<!\\)\|", r"\\|", c)
    out = ["| " + " | ".join(map(cell, head)) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(map(cell, r)) + " |" for r in rows]
    return "\n".join(out)


# ---------------------------------------------------------------- run folders
def folder_key(name, corners):
    """Sort key and label of a corner folder: tt, tt_temp_0, tt_fin_4800000000.0."""
    parts = name.split("_")
    if parts[0] not in corners or len(parts) % 2 == 0:
        fail(f"run folder {name} is not CORNER or CORNER_PARAM_VALUE")
    label, key = parts[0], [corners.index(parts[0])]
    for p, v in zip(parts[1::2], parts[2::2]):
        x = number(v, f"run folder {name}")
        key += [p, x]
        label += f" {x:g} C" if p == "temp" else f" {x / 1e9:g} GHz" if p == "fin" else f" {p} {x:g}"
    return key, label


def corner_folders(spec, bench, corners):
    d = os.path.join(spec, bench)
    if not os.path.isdir(d):
        fail(f"the run has no {bench} bench folder ({d})")
    names = [n for n in os.listdir(d) if os.path.isdir(os.path.join(d, n))]
    if not names:
        fail(f"the run's {bench} bench folder {d} holds no run")
    keyed = sorted((folder_key(n, corners) + (n,) for n in names), key=lambda x: x[0])
    return [(n, label) for _, label, n in keyed]


def where_folder(where):
    """values.csv's `where` (tt temp=0, ss, tt fin=4800000000.0) as its run folder's name."""
    return where.replace(" ", "_").replace("=", "_")


# ---------------------------------------------------------------- rows
def margin(row, v):
    """Distance to the limit in the row's unit (positive when met) and as a share of the limit, in %."""
    m = row["max"] - v if "max" in row else v - row["min"]
    return m, margin_pct(row, v)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return (f"at most {fmt(row['max'])}" if "max" in row else f"at least {fmt(row['min'])}") + unit


def read_values(path, rows):
    """values.csv: [(row, where, value, unit, netlist)], each row known, each figure a number."""
    text = read_text(path, "values")
    lines = list(csv.reader(io.StringIO(text)))
    need_cols = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != need_cols:
        fail(f"values {path}: the header is not {','.join(need_cols)}")
    points, seen = [], set()
    for n, cells in enumerate(lines[1:], 2):
        if len(cells) != len(need_cols):
            fail(f"values {path} line {n} has {len(cells)} fields, not {len(need_cols)}")
        name, where, value, unit, netlist = cells
        if name not in rows:
            fail(f"values {path} line {n}: {name} is not a row of the limits")
        if unit != rows[name].get("unit", ""):
            fail(f"values {path} line {n}: {name} in {unit!r}, the limits' unit is {rows[name].get('unit', '')!r}")
        if not where or (name, where) in seen:
            fail(f"values {path} line {n}: {name} {where!r} is empty or listed twice")
        seen.add((name, where))
        points.append((name, where, number(value, f"values {path} line {n}"), unit, netlist))
    if not points:
        fail(f"values {path} has no figures")
    return points


def read_report(path):
    try:
        rep = json.loads(read_text(path, "report"))
        items = {i["name"]: i for i in rep["checks"]["spec"]["items"]}
        verdict = rep["verdict"]
    except ValueError as e:
        fail(f"report {path} is not JSON ({e})")
    except (KeyError, TypeError):
        fail(f"report {path} lacks its verdict or checks.spec.items, or an item its name")
    return verdict, items


def results_section(run, rows, points, items, pending):
    lines = []
    legend = [[name, r.get("about", ""), limit_text(r) + (" (stretch)" if r.get("stretch") else "")]
              for name, r in rows.items()]
    table = []
    by_row = {}
    for name, where, v, unit, netlist in points:
        by_row.setdefault(name, []).append((where, v, unit, netlist))
    for name, r in rows.items():
        pts = by_row.get(name)
        item = items.get(name)
        key = f"haktap:spec:{name}"
        if not pts:
            if key in pending or (item and item.get("pending")):
                note = "not measured, pending"
            elif r.get("stretch"):
                note = "not measured (stretch row)"
            else:
                fail(f"row {name} has no figure in the run, and it is neither pending nor a stretch row")
            table.append([name, "", limit_text(r), note, "", "", "", "", ""])
            continue
        bench = r["figure"].split(".")[0]
        missed = False
        for where, v, unit, netlist in pts:
            folder = os.path.join("spec", bench, where_folder(where))
            if not os.path.isdir(os.path.join(run, folder)):
                fail(f"{name} {where}: its run folder {folder} is not in the run")
            m, pct = margin(r, v)
            u = f" {unit}" if unit else ""
            status = "met" if m >= 0 else "missed"
            missed |= m < 0
            if m < 0 and key in pending:
                status += ", pending"
            table.append([name, where, limit_text(r), fmt(v) + u, f"{m:+.6g}{u}",
                          "" if pct is None else f"{pct:+.1f} %", status, netlist, f"{bench}, {folder}"])
        if item is None and not r.get("stretch"):
            fail(f"row {name} has figures but no item in the report")
        if item is not None and (item.get("status") == "pass") == missed:
            fail(f"row {name}: the report says {item.get('status')}, the figures say {'missed' if missed else 'met'}")
    lines.append("Each row of the specification as the limits lock it:\n")
    lines.append(md_table(["row", "what it measures", "limit"], legend))
    lines.append("\nEach row per corner, with its margin (the distance to the limit in the row's unit, positive when "
                 "met, and as a share of the limit) and the bench and run folder that made it. The netlist column "
                 "is signoff's: schematic for transistor netlists and the model fitted from them, configured for "
                 "the logic and its flow.\n")
    lines.append(md_table(["row", "corner", "limit", "figure", "margin", "share of the limit", "status", "netlist",
                           "bench, run folder"], table))
    return "\n".join(lines)


# ---------------------------------------------------------------- sequences
def seq_cycles(parts, path):
    head, rows, _ = parts["sequence"]
    col = head.index("cycles") if "cycles" in head else fail(f"README {path}: the sequence table has no cycles column")
    cyc = {}
    for r in rows:
        if r[col].isdigit():
            cyc[r[0]] = int(r[col])
    for k in ("release", "VCRST", "SETTLE", "DECIDE", "TRACK"):
        if k not in cyc:
            fail(f"README {path}: the sequence table has no step {k} with a count of cycles")
    head, rows, _ = parts["registers"]
    if "name" not in head or "reset" not in head:
        fail(f"README {path}: the register table has no name or reset column")
    reg = {}
    for r in rows:
        try:
            reg[r[head.index("name")]] = int(r[head.index("reset")], 0)
        except ValueError:
            pass
    for k in ("LOCK_N", "LOSS_N", "SETTLE", "WAKE_N"):
        if k not in reg:
            fail(f"README {path}: the register table has no {k} with a reset value")
    if reg["SETTLE"] != cyc["SETTLE"] or reg["LOCK_N"] != cyc["TRACK"]:
        fail(f"README {path}: the sequence table's SETTLE and TRACK counts differ from the registers' reset values")
    return cyc, reg


def fins_of(log, pattern):
    """The inputs (GHz, as printed) of a log's per-input figures, lowest first."""
    return sorted((m.group(1) for m in map(lambda k: re.fullmatch(pattern, k), log) if m), key=float)


def ns_at(cycles, fin):
    t = cycles * 32 / fin * 1e9
    return f"{t / 1e3:.3g} us" if t >= 1000 else f"{t:.3g} ns"


def sequence_section(parts, readme, model, run_txt):
    cyc, reg = seq_cycles(parts, readme)
    band = cyc["VCRST"] + cyc["SETTLE"] + cyc["DECIDE"]
    steps = [
        ("reset release", f"{cyc['release']}", cyc["release"]),
        ("Vc reset (VCRST)", f"{cyc['VCRST']}", cyc["VCRST"]),
        ("one band of the search (VCRST, SETTLE, DECIDE)", f"{band}", band),
        ("lock flag after the band is accepted (TRACK, LOCK_N)", f"{cyc['TRACK']}", cyc["TRACK"]),
        ("cold lock in band 0", f"{cyc['release']} + {band} + {cyc['TRACK']}", cyc["release"] + band + cyc["TRACK"]),
        ("cold lock in band 7", f"{cyc['release']} + {band} x 8 + {cyc['TRACK']}",
         cyc["release"] + 8 * band + cyc["TRACK"]),
        ("loss of lock (LOSS_N)", f"{reg['LOSS_N']}", reg["LOSS_N"]),
        ("drift and hop ignored after wake (WAKE_N)", f"{reg['WAKE_N']}", reg["WAKE_N"]),
    ]
    lo, hi = FIN_RANGE
    rows = [[s, c, ns_at(n, lo), ns_at(n, hi)] for s, c, n in steps]
    out = ["The logic's sequence with the reset values of its registers (the README's Logic section):\n",
           md_table(*parts["sequence"][:2]), "", parts["sequence_text"], "",
           f"The logic's counts in time at the ends of the input range (clk_logic is ckin/32: "
           f"{lo / 32e6:g} MHz at {lo / 1e9:g} GHz, {hi / 32e6:g} MHz at {hi / 1e9:g} GHz), from the cycles of the "
           "sequence table and the registers' reset values:\n",
           md_table(["sequence", "cycles", f"at {lo / 1e9:g} GHz", f"at {hi / 1e9:g} GHz"], rows), ""]
    cold, wake, vcrst = [], [], []
    fins = None
    for name, label, log, blocks in model:
        fs = fins_of(log, r"cold_lock_([\d.]+)g_us")
        if not fs:
            fail(f"spec/model/{name}/command.log prints no cold_lock_Fg_us")
        if fins is not None and fs != fins:
            fail(f"spec/model/{name}/command.log runs inputs {fs}, another model run {fins}")
        fins = fs
        p = f"spec/model/{name}/command.log"
        cold.append([label] + [f"{fmt(need(log, f'cold_lock_{f}g_us', p))} us "
                               f"(band {need(log, f'cold_band_{f}g', p):.0f})" for f in fs]
                    + [f"{fmt(need(log, 'cold_lock_us', p))} us"])
        wake.append([label] + [f"{fmt(need(log, f'wake_settle_{f}g_ns', p))} ns" for f in fs]
                    + [f"{fmt(need(log, 'wake_settle_ns', p))} ns"])
        vcrst.append([label, f"{need(blocks, 'vcrst_tau_ns', f'spec/model/{name}/tables/blocks.csv'):.3g} ns",
                      f"{fmt(need(log, 'vcrst_short_pct', p))} %"])
    head = ["corner"] + [f"{f} GHz" for f in fins] + ["worst"]
    out += [f"Cold lock on the model at each corner, from reset release to the lock flag with the band search, and "
            f"the band it accepts ({run_txt}; bench `model`, run folders spec/model/CORNER_temp_T):\n",
            md_table(head, cold), "",
            "Wake on the model after 10 us of standby: the time from wake until the phase stays within 1 ps of its "
            "locked value (same runs; the row standby_return holds the fast corner at 105 C):\n",
            md_table(head, wake), "",
            "The Vc reset on transistors: the 1/e time from vc_floor to vc_top of cpbias into the loop capacitor, "
            f"and the share of that step still missing as the two cycles of VCRST end at {hi / 1e9:g} GHz "
            "(same runs, the model bench's block tables):\n",
            md_table(["corner", "1/e time", "share missing"], vcrst)]
    return "\n".join(out)


def read_model_runs(spec, corners):
    runs = []
    for name, label in corner_folders(spec, "model", corners):
        d = os.path.join(spec, "model", name)
        log = read_log(os.path.join(d, "command.log"), "model bench log")
        _, brows = read_table_kv(os.path.join(d, "tables", "blocks.csv"))
        runs.append((name, label, log, brows))
    return runs


def read_table_kv(path):
    """blocks.csv: name,value lines."""
    text = read_text(path, "block table")
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != ["name", "value"]:
        fail(f"block table {path}: the header is not name,value")
    kv = {}
    for n, cells in enumerate(lines[1:], 2):
        if len(cells) != 2:
            fail(f"block table {path} line {n} has {len(cells)} fields, not 2")
        kv[cells[0]] = cells[1]
    return lines[0], kv


# ---------------------------------------------------------------- plots' data
def tuning_data(spec, model):
    panels = []
    for name, label, log, blocks in model:
        path = os.path.join(spec, "model", name, "tables", "line.csv")
        _, rows = read_table(path, ["band", "vc_v", "delay_ps"], "line table")
        bands = {}
        for r in rows:
            b = r["band"]
            if b != int(b) or not 0 <= b <= 7:
                fail(f"line table {path}: band {b:g} is not 0 to 7")
            bands.setdefault(int(b), []).append((r["vc_v"], r["delay_ps"]))
        if sorted(bands) != list(range(8)):
            fail(f"line table {path} has bands {sorted(bands)}, not all eight")
        bpath = os.path.join(spec, "model", name, "tables", "blocks.csv")
        guards = {k: need(blocks, k, bpath) for k in ("vc_floor_v", "th_lo_v", "th_hi_v", "vc_top_v")}
        panels.append({"label": label, "folder": f"spec/model/{name}",
                       "bands": {b: sorted(v) for b, v in bands.items()}, "guards": guards})
    return panels


def trace(path, what):
    _, rows = read_table(path, ["cycle", "time_ns", "error_ps"], what)
    t = [r["time_ns"] for r in rows]
    if any(b <= a for a, b in zip(t, t[1:])):
        fail(f"{what} {path}: time does not rise from cycle to cycle")
    return t, [r["error_ps"] for r in rows]


def lock_data(spec, points, corners):
    """The loop run at the model_agreement row's typical corner and highest input."""
    wheres = [w for n, w, *_ in points if n == "model_agreement" and w.split()[0] == corners[0]]
    if not wheres:
        fail(f"values.csv has no model_agreement figure at {corners[0]}, whose loop run the lock figure shows")
    name = max((where_folder(w) for w in wheres), key=lambda n: folder_key(n, corners)[0])
    d = os.path.join(spec, "loop", name)
    tt, et = trace(os.path.join(d, "lock_transient.csv"), "transistor lock transient")
    tm, em = trace(os.path.join(d, "model_step.csv"), "model step trace")
    log = read_log(os.path.join(d, "command.log"), "loop bench log")
    p = f"spec/loop/{name}/command.log"
    fig = {k: need(log, k, p) for k in ("band", "tau_transistors_ns", "tau_model_ns", "step_err_pct",
                                        "t_release_core_ns", "t_release_model_ns")}
    return {"folder": f"spec/loop/{name}", "label": folder_key(name, corners)[1],
            "transistors": released(tt, et, fig["t_release_core_ns"], "transistor lock transient"),
            "model": released(tm, em, fig["t_release_model_ns"], "model step trace"), **fig}


def released(t, e, t_rel, what):
    """A trace timed from the detector's release, from LEAD_CYCLES cycles before it (the core's start from
    .ic, before that, is left out)."""
    period = (t[-1] - t[0]) / (len(t) - 1)
    if not t[0] <= t_rel <= t[-1]:
        fail(f"{what}: the detector's release at {t_rel:.3f} ns lies outside the trace")
    keep = [(a - t_rel, b) for a, b in zip(t, e) if a >= t_rel - LEAD_CYCLES * period]
    return [a for a, _ in keep], [b for _, b in keep]


def wake_data(spec, points, corners):
    """The model's wake traces at the standby_return row's corner, one per input of the model bench."""
    wheres = [w for n, w, *_ in points if n == "standby_return"]
    if len(wheres) != 1:
        fail(f"values.csv has {len(wheres)} standby_return figures, not one, whose model run the wake figure shows")
    name = where_folder(wheres[0])
    d = os.path.join(spec, "model", name)
    log = read_log(os.path.join(d, "command.log"), "model bench log")
    fins = fins_of(log, r"wake_settle_([\d.]+)g_ns")
    if not fins:
        fail(f"spec/model/{name}/command.log prints no wake_settle_Fg_ns")
    traces = []
    for f in fins:
        settle = need(log, f"wake_settle_{f}g_ns", f"spec/model/{name}/command.log")
        path = os.path.join(d, f"wake_{f}.csv")
        t, e = trace(path, "model wake trace")
        # wake instant from settling
        bad = [k for k, x in enumerate(e) if abs(x) > 1.0]
        start = bad[-1] + 1 if bad else 0
        if start >= len(t):
            fail(f"model wake trace {path} never comes within 1 ps")
        t_wake = t[start] - settle
        if not 0 <= t[0] - t_wake < 4 * 2 / float(f):
            fail(f"model wake trace {path}: its first cycle is not just after wake ({t[0] - t_wake:.3f} ns) by "
                 f"wake_settle_{f}g_ns")
        after = max(abs(x) for x in e[start:])
        lpath = os.path.join(d, f"wake_{f}.log")
        m = re.search(r"Vc ([\d.]+) V at lock, ([\d.]+) V after standby", read_text(lpath, "model wake log"))
        if not m:
            fail(f"model wake log {lpath} gives no Vc at lock and after standby")
        traces.append({"fin": f, "t": [x - t_wake for x in t], "e": e, "settle": settle, "after": after,
                       "run_ns": t[-1] - t_wake, "vc_lock": float(m.group(1)), "vc_stby": float(m.group(2))})
    return {"folder": f"spec/model/{name}", "label": folder_key(name, corners)[1], "traces": traces}


def noise_data(spec, points, corners):
    """Phase noise and random jitter by block group, one folder per corner of the random_jitter row."""
    pts = [(w, v) for n, w, v, *_ in points if n == "random_jitter"]
    out = []
    for where, rj in pts:
        name = where_folder(where)
        d = os.path.join(spec, "noise", name)
        path = os.path.join(d, "phase_noise.csv")
        head, rows = read_table(path, ["f_hz", "total"], "phase noise table")
        if head[:2] != ["f_hz", "total"] or len(head) < 3:
            fail(f"phase noise table {path}: the header is not f_hz,total,GROUP,...")
        _, rows = read_table(path, head, "phase noise table")
        f = [r["f_hz"] for r in rows]
        if f[0] <= 0 or any(b <= a for a, b in zip(f, f[1:])):
            fail(f"phase noise table {path}: f_hz is not positive and rising")
        cpath = os.path.join(d, "contributors.csv")
        text = read_text(cpath, "contributors table")
        lines = list(csv.reader(io.StringIO(text)))
        if not lines or lines[0] != ["group", "rj_rms_ps", "share_pct"]:
            fail(f"contributors table {cpath}: the header is not group,rj_rms_ps,share_pct")
        contrib = []
        for n, cells in enumerate(lines[1:], 2):
            if len(cells) != 3:
                fail(f"contributors table {cpath} line {n} has {len(cells)} fields, not 3")
            contrib.append((cells[0], number(cells[1], f"{cpath} line {n}"), number(cells[2], f"{cpath} line {n}")))
        groups = [c[0] for c in contrib]
        if sorted(groups) != sorted(head[2:]):
            fail(f"noise run {d}: the contributors' groups {groups} differ from the phase noise columns {head[2:]}")
        if abs(sum(c[2] for c in contrib) - 100) > 1:
            fail(f"contributors table {cpath}: the shares add up to {sum(c[2] for c in contrib):g} %, not 100")
        log = read_log(os.path.join(d, "command.log"), "noise bench log")
        printed = need(log, "rj_rms_ps", f"spec/noise/{name}/command.log")
        if abs(printed - rj) > 5e-3 * max(abs(rj), 1e-9):
            fail(f"noise run {d}: rj_rms_ps {printed:g} in its log, {rj:g} in values.csv")
        out.append({"folder": f"spec/noise/{name}", "label": folder_key(name, corners)[1], "rj": rj,
                    "f": f, "curves": {h: [r[h] for r in rows] for h in head[1:]}, "contrib": contrib})
    return out


# ---------------------------------------------------------------- other sections
def runtime_table(spec):
    """tools/runtime.py's own table of the run, run in this process with its own arguments."""
    buf, argv = io.StringIO(), sys.argv
    try:
        sys.argv = [RUNTIME, spec]
        with contextlib.redirect_stdout(buf), warnings.catch_warnings():
            warnings.simplefilter("ignore", ResourceWarning)  # its log files are read unclosed
            runpy.run_path(RUNTIME, run_name="__main__")
    except SystemExit as e:
        if e.code not in (None, 0):
            fail(f"run time: {e.code}")
    finally:
        sys.argv = argv
    text = buf.getvalue().strip()
    if not text.startswith("| bench |") or "| all |" not in text:
        fail("run time: tools/runtime.py printed no table")
    return text


def wireload_section(path):
    if not os.path.isfile(path):
        fail(f"wire-load table {path} is missing: `make wireload` writes it from a nominal and a doubled-wire run")
    text = read_text(path, "wire-load table")
    lines = text.splitlines()
    if not lines or lines[0] != "# Wire-load margins":
        fail(f"wire-load table {path} does not begin with its heading")
    if not any(ln.startswith("Generated file: made by `make wireload`") for ln in lines):
        fail(f"wire-load table {path} does not say that `make wireload` generated it")
    for k in ("Nominal run, 0.15 fF a net: ", "Wire run, 0.3 fF a net: "):
        if not any(ln.startswith(k) for ln in lines):
            fail(f"wire-load table {path} does not name its run ({k.split(',')[0].lower()})")
    if not re.search(r"^wireload: \d+ rows, \d+ points compared; 0 failures$", text, re.M):
        fail(f"wire-load table {path} has no summary line with 0 failures")
    return "\n".join(lines[2:]).strip()


def pending_section(groups):
    out = []
    for title, entries in groups:
        if title:
            out.append(f"\n{title[0].upper()}{title[1:]}:\n")
        out += [f"- `{k}`: {r}" for k, r in entries]
    return "\n".join(out).strip()


def loop_table(spec, corners):
    keys = [("band", "band", ".0f"), ("vc_lock_v", "Vc lock (V)", ".4f"), ("kdl_ps_per_v", "Kdl (ps/V)", ".4g"),
            ("i_pump_ua", "I pump (uA)", ".3g"), ("loop_gain_a", "a", ".3f"), ("spe_ps", "spe (ps)", ".3f"),
            ("dj_pp_ps", "DJ p-p (ps)", ".3f"), ("power_mw", "power (mW)", ".3f"),
            ("tau_transistors_ns", "tau transistors (ns)", ".3f"), ("tau_model_ns", "tau model (ns)", ".3f")]
    rows = []
    for name, label in corner_folders(spec, "loop", corners):
        p = f"spec/loop/{name}/command.log"
        log = read_log(os.path.join(spec, "loop", name, "command.log"), "loop bench log")
        rows.append([label] + [format(need(log, k, p), f) for k, _, f in keys])
    return md_table(["corner, input"] + [h for _, h, _ in keys], rows)


# ---------------------------------------------------------------- the whole
def build(run, record, readme, limits, pending_path, wireload):
    """(text, plots): the datasheet's Markdown and each plot's data, read and checked; nothing drawn."""
    spec = os.path.join(run, "spec")
    rec = read_record(record)
    corners, rows = read_limits(limits)
    if not corners:
        fail(f"limits {limits} names no [[corner]]")
    groups, pending = read_pending(pending_path)
    parts = readme_parts(readme)
    verdict, items = read_report(os.path.join(run, "report.json"))
    points = read_values(os.path.join(spec, "values.csv"), rows)
    run_txt = f"the signoff run of commit {rec['commit']} on {rec['date']}, {rec['nproc']} cores"
    model = read_model_runs(spec, corners)
    plots = {"tuning.png": tuning_data(spec, model), "lock.png": lock_data(spec, points, corners),
             "wake.png": wake_data(spec, points, corners)}
    noise = noise_data(spec, points, corners)
    if noise:
        plots["noise.png"] = noise
    for p in plots.values():
        for d in (p if isinstance(p, list) else [p]):
            d["run"] = run_txt
    results = results_section(run, rows, points, items, pending)
    sequences = sequence_section(parts, readme, model, run_txt)
    loops = loop_table(spec, corners)
    runtime = runtime_table(spec)
    wire = wireload_section(wireload)
    lock = plots["lock.png"]
    wake = plots["wake.png"]

    s = ["# Haktap datasheet\n",
         "Generated file: made by `make datasheet` (tools/datasheet.py) with its plots, doc/*.png, from one signoff "
         f"run of `make test`: {run_txt} (its run record, build/signoff/run.txt), verdict {verdict}. Do not edit "
         "it by hand; the tables of ports, registers and the sequence are taken from the README by heading, the "
         "wire-load table from doc/wireload.md, the open items from signoff/pending.\n",
         "## What it is\n", parts["opening"], "", parts["diagram"], "",
         "## Ports\n", "The core and its leaf blocks (the README's Blocks and ports section):\n",
         md_table(*parts["blocks"][:2]), "", "The logic (the README's Logic section):\n",
         md_table(*parts["ports"][:2]), "",
         "## Registers\n", md_table(*parts["registers"][:2]), "",
         "## Operating modes and sequences\n", sequences, "",
         "![Wake after standby on the model](wake.png)\n",
         f"Figure: the phase after 10 us of standby at {wake['label']}, from the model ({run_txt}; "
         f"{wake['folder']}/wake_F.csv, the model's traces fitted from the schematic's block tables); the larger "
         "move of p0 and d8b from their locked places, each reference cycle after wake, for each input. The wake "
         "instant is the trace's settling point less the bench's wake_settle_Fg_ns. " +
         " ".join(f"At {w['fin']} GHz Vc goes from {w['vc_lock']:.4f} V at lock to {w['vc_stby']:.4f} V after standby "
                  f"(wake_{w['fin']}.log), and the phase settles {fmt(w['settle'])} ns after wake and stays within "
                  f"{w['after']:.3g} ps to the run's end ({w['run_ns']:.0f} ns)." for w in wake["traces"]) + "\n",
         "## Results per corner\n",
         f"From {run_txt}, verdict {verdict}.\n", results, "",
         "## Delay line tuning\n", "![Delay against Vc for every band](tuning.png)\n",
         f"Figure: tap 0 to tap 8 delay (eight times the mean cell delay of tap 0 to tap 2) against Vc for the "
         "eight bands at each corner and temperature, at five points of the range and one 15 mV below vc_floor, "
         "on the schematic (transistors: the model bench's line decks, "
         f"{run_txt}; spec/model/CORNER_temp_T/tables/line.csv); the guards vc_floor and vc_top (solid) and the "
         "thresholds th_lo and th_hi (dashed) from the same runs' blocks.csv; the shaded strip is half the "
         f"period over the input range, {0.5e12 / (FIN_RANGE[1] / 2):.1f} to {0.5e12 / (FIN_RANGE[0] / 2):.1f} ps. "
         "The rows band_low and band_high come from the line bench's whole line, not from these tables.\n",
         "## Loop\n",
         f"The loop on transistors at each corner and input ({run_txt}; bench `loop`, run folders "
         "spec/loop/CORNER_fin_F): the band the search would take, the lock point and line gain, the pump current "
         "and loop gain a, then the core's static phase error, jitter and power, and the phase step's 1/e time on "
         "transistors and on the model from the same band and preset.\n", loops, "",
         "![Lock transient, transistors and model](lock.png)\n",
         f"Figure: the phase step at {lock['label']} (band {lock['band']:.0f}), d8b against p0 each reference "
         f"cycle, on the schematic (transistors: the loop run) and on the model from the same band and preset Vc "
         f"({run_txt}; {lock['folder']}/lock_transient.csv and model_step.csv). 1/e times "
         f"{lock['tau_transistors_ns']:.3f} ns and {lock['tau_model_ns']:.3f} ns, "
         f"{lock['step_err_pct']:.3g} % apart (model_agreement); each is taken after its own detector's wait, as the "
         "loop bench takes them.\n",
         "## Noise\n"]
    if noise:
        crow = [[n["label"], g, f"{r:.4g}", f"{sh:.1f}"] for n in noise for g, r, sh in n["contrib"]]
        s += ["![Phase noise by source](noise.png)\n",
              f"Figure: single-sideband phase noise of d8b against p0 after the loop's high-pass, by block group, on "
              f"the schematic (transistors: bench `noise`, {run_txt}; " +
              ", ".join(f"{n['folder']}/phase_noise.csv" for n in noise) + ").\n",
              "Random jitter by block group (contributors.csv of the same runs), an estimate from impulse "
              "sensitivities and device noise, not a noise transient (the README's Noise section); the row "
              "random_jitter takes the total, " + ", ".join(f"{fmt(n['rj'])} ps at {n['label']}" for n in noise) + ".\n",
              md_table(["corner", "group", "rj rms (ps)", "share (%)"], crow), ""]
    else:
        if "random_jitter" in rows and os.path.isdir(os.path.join(spec, "noise")):
            fail("the run has a noise folder but values.csv no random_jitter figure")
        keys = [k for k in NOISE_PENDING if k in pending]
        if not keys:
            fail(f"the run has no random_jitter figure and the pending list no {' or '.join(NOISE_PENDING)} line")
        s += [f"No noise run in this run: `{keys[0]}` on the pending list, {pending[keys[0]]}\n"]
    s += ["## Wire load\n",
          "Every row with the wire load doubled beside the nominal run, from doc/wireload.md, which "
          "`make wireload` generates; its first lines name the two runs that made it, which need not be the run "
          "above.\n", wire, "",
          "## Run time\n",
          f"CPU minutes per bench and per fault's rerun in {run_txt}, by tools/runtime.py from the run's folders "
          "(a deck bench's wall time stands for its CPU time; a command bench prints its own).\n", runtime, "",
          "## Pending\n",
          "What is not built yet or not met, with its reason and best figure (signoff/pending):\n",
          pending_section(groups), ""]
    return "\n".join(s), plots


# ---------------------------------------------------------------- drawing
def plotting():
    try:
        import matplotlib
        import PIL
    except ImportError as e:
        fail(f"the plotting package is missing ({e}); `make datasheet` installs it")
    for mod, want in (("matplotlib", PINS["matplotlib"]), ("PIL", PINS["PIL"])):
        have = (matplotlib if mod == "matplotlib" else PIL).__version__
        if have != want:
            fail(f"{mod} is {have}, not the pinned {want}: the plots would not be the same bytes")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    matplotlib.rcParams.update({"font.family": "DejaVu Sans", "font.size": 7, "axes.titlesize": 7,
                                "axes.labelsize": 7, "legend.fontsize": 6, "xtick.labelsize": 6,
                                "ytick.labelsize": 6, "lines.linewidth": 1.0,
                                "path.simplify": False})
    return plt


def footer(fig, text):
    fig.text(0.005, 0.005, f"Generated by make datasheet. {text}", fontsize=5.5, color="0.3", ha="left", va="bottom")


def draw_tuning(plt, panels):
    cols = 3
    rows = math.ceil(len(panels) / cols)
    fig, axs = plt.subplots(rows, cols, figsize=FIG_IN, sharex=True, sharey=True, squeeze=False)
    lo, hi = 0.5e12 / (FIN_RANGE[1] / 2), 0.5e12 / (FIN_RANGE[0] / 2)
    for ax, p in zip(axs.flat, panels):
        ax.axhspan(lo, hi, color="0.9", lw=0)
        for b, pts in sorted(p["bands"].items()):
            ax.plot([x for x, _ in pts], [y for _, y in pts], marker=".", ms=2.5, label=f"band {b}")
        g = p["guards"]
        for k in ("vc_floor_v", "vc_top_v"):
            ax.axvline(g[k], color="0.35", lw=0.7)
        for k in ("th_lo_v", "th_hi_v"):
            ax.axvline(g[k], color="0.35", lw=0.7, ls="--")
        ax.set_yscale("log")
        ax.set_yticks([100, 150, 200, 300, 500, 700, 1000, 1500])
        ax.set_yticklabels(["100", "150", "200", "300", "500", "700", "1000", "1500"])
        ax.minorticks_off()
        ax.set_title(f"{p['label']} ({p['folder']})", fontsize=6)
        ax.grid(True, which="both", lw=0.3, color="0.8")
    for ax in axs.flat[len(panels):]:
        ax.axis("off")
    for ax in axs[-1]:
        ax.set_xlabel("Vc (V)")
    for ax in axs[:, 0]:
        ax.set_ylabel("tap 0 to tap 8 (ps)")
    axs[0][0].legend(ncol=2, loc="upper right", handlelength=1.2, labelspacing=0.2, columnspacing=0.8)
    fig.suptitle("Delay against Vc, bands 0 to 7: schematic (transistors), the model bench's line decks", fontsize=7.5)
    footer(fig, f"Run: {panels[0]['run']}; spec/model/CORNER_temp_T/tables/line.csv and blocks.csv")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def draw_lock(plt, d):
    fig, ax = plt.subplots(figsize=FIG_IN)
    for key, lab, style in (("transistors", "schematic (transistors), loop run", "-o"),
                            ("model", "model, same band and preset", "-s")):
        t, e = d[key]
        tau = d["tau_transistors_ns" if key == "transistors" else "tau_model_ns"]
        ax.plot(t, e, style, ms=2.2, label=f"{lab}: 1/e time {tau:.3f} ns")
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("time from the detector's release (ns)")
    ax.set_ylabel("d8b against p0 (ps)")
    ax.set_title(f"Phase step at {d['label']}, band {d['band']:.0f}: transistors and model "
                 f"({d['step_err_pct']:.3g} % apart)")
    ax.grid(True, lw=0.3, color="0.8")
    ax.legend()
    footer(fig, f"Run: {d['run']}; {d['folder']}/lock_transient.csv and model_step.csv")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def draw_wake(plt, d):
    fig, ax = plt.subplots(figsize=FIG_IN)
    end = 3 * max(w["settle"] for w in d["traces"])
    for w in d["traces"]:
        sel = [(t, e) for t, e in zip(w["t"], w["e"]) if t <= end]
        ax.plot([t for t, _ in sel], [e for _, e in sel], "-o", ms=1.8,
                label=f"{w['fin']} GHz: within 1 ps {fmt(w['settle'])} ns after wake")
    for y in (-1, 1):
        ax.axhline(y, color="0.35", lw=0.7, ls="--")
    ax.set_xlim(0, end)
    ax.set_xlabel("time after wake (ns)")
    ax.set_ylabel("phase move from lock (ps)")
    ax.set_title(f"Wake after 10 us of standby at {d['label']}: model (fitted from the schematic's block tables)")
    ax.grid(True, lw=0.3, color="0.8")
    ax.legend()
    footer(fig, f"Run: {d['run']}; {d['folder']}/wake_F.csv")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def draw_noise(plt, runs):
    fig, axs = plt.subplots(1, len(runs), figsize=FIG_IN, sharey=True, squeeze=False)
    for ax, n in zip(axs[0], runs):
        for h, y in n["curves"].items():
            ax.semilogx(n["f"], y, color="k" if h == "total" else None, lw=1.4 if h == "total" else 0.9, label=h)
        ax.set_title(f"{n['label']}: {fmt(n['rj'])} ps rms ({n['folder']})", fontsize=6)
        ax.set_xlabel("offset frequency (Hz)")
        ax.grid(True, which="both", lw=0.3, color="0.8")
    axs[0][0].set_ylabel("L(f) of d8b against p0 (dBc/Hz)")
    axs[0][0].legend()
    fig.suptitle("Phase noise by block group: schematic (transistors), bench noise", fontsize=7.5)
    footer(fig, f"Run: {runs[0]['run']}; spec/noise/CORNER/phase_noise.csv")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def png_bytes(plt, fig):
    """The figure as a PNG of 64 colours without metadata: the same figure, the same bytes."""
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT,
                                                   dither=Image.Dither.NONE)
    out = io.BytesIO()
    img.save(out, format="PNG", optimize=True)
    return out.getvalue()


def draw(plots):
    plt = plotting()
    kinds = {"tuning.png": draw_tuning, "lock.png": draw_lock, "wake.png": draw_wake, "noise.png": draw_noise}
    return {name: png_bytes(plt, kinds[name](plt, data)) for name, data in plots.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default="build/signoff/haktap", help="the signoff run folder")
    ap.add_argument("--record", help="its run record (default: run.txt beside the run folder)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"), help="where datasheet.md and the PNGs go")
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "haktap.limits.toml"))
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    ap.add_argument("--wireload", default=os.path.join(ROOT, "doc", "wireload.md"))
    args = ap.parse_args()
    run = args.run.rstrip("/")
    record = args.record or os.path.join(os.path.dirname(os.path.abspath(run)), "run.txt")
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(ROOT, "build", "datasheet", "mpl"))
    try:
        if not os.path.isdir(run):
            fail(f"no run folder {run}")
        text, plots = build(run, record, args.readme, args.limits, args.pending, args.wireload)
        pngs = draw(plots)
    except Fail as e:
        sys.exit(f"datasheet: {e}")
    os.makedirs(args.out, exist_ok=True)
    for name, data in pngs.items():
        path = os.path.join(args.out, name)
        with open(path + ".tmp", "wb") as f:
            f.write(data)
        os.replace(path + ".tmp", path)
        print(f"wrote {path} ({len(data)} bytes)")
    for name in PLOTS:
        path = os.path.join(args.out, name)
        if name not in pngs and os.path.exists(path):
            os.remove(path)
            print(f"removed {path}: this run has nothing for it")
    path = os.path.join(args.out, "datasheet.md")
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)
    print(f"wrote {path} ({len(text.splitlines())} lines)")


if __name__ == "__main__":
    main()
