#!/usr/bin/env python3
"""The loop's static phase error under mismatch: a table of make spemis's runs, one a seed, failures listed."""
import argparse
import glob
import math
import os
import re
import sys

DRIFT_MAX_PS = 0.3                 # settled: the window's drift within a tenth of the 3 ps row; locked (each
                                   # of the window's errors within 5 ps) is shown, and a settled error over 5 ps
                                   # is a figure, not a failure of the run
KEYS = ("mismatch_seed", "mismatch_devices", "spe_signed_ps", "locked", "spe_drift_ps", "dj_pp_ps",
        "spacing_worst_err_ps", "spacing_07_ps", "spacing_15_ps", "core_cycles")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class Garbled(ValueError):
    """A run's files that can't be read as a run's output."""


def figures(text, where):
    """name -> value of the 'name = number' lines of a text; a name given twice must agree."""
    out = {}
    for l in text.splitlines():
        m = LINE.match(l)
        if not m or m.group(1) not in KEYS + ("sim_exit",):
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise Garbled(f"{where}: '{l.strip()}' is not a number") from None
        if not math.isfinite(v):
            raise Garbled(f"{where}: '{l.strip()}' is not finite")
        if out.get(m.group(1), v) != v:
            raise Garbled(f"{where}: {m.group(1)} given twice, {out[m.group(1)]} and {v}")
        out[m.group(1)] = v
    return out


def summary(sim):
    """signoff sim's line for the loop run ('loop POINT: ...'): its figures, or why the run has none."""
    lines = [l.split(": ", 1)[1] for l in sim.splitlines() if l.startswith("loop ") and ": " in l]
    if len(lines) != 1:
        raise Garbled(f"{len(lines)} lines 'loop ...: ' in signoff sim's output, not one")
    return lines[0].strip()


def read_run(folder):
    """One seed's run: dict(seed, ok, reason, and the figures). A run that failed (the bench stopped, or signoff
    found it faulty) is returned with its reason; a folder whose files are missing or garbled where a run's
    would be raises Garbled. sim_exit is not the test: signoff sim also exits 1 where a row misses its limit."""
    m = re.search(r"_([0-9]+)$", os.path.normpath(folder))
    if not m:
        raise Garbled(f"{folder}: the folder's name does not end in _SEED")
    seed = int(m.group(1))
    sim_path = os.path.join(folder, "sim.txt")
    try:
        with open(sim_path) as f:
            sim = f.read()
    except OSError:
        return dict(seed=seed, ok=False, reason=f"no {sim_path}: the run did not finish")
    if "sim_exit" not in figures(sim, sim_path):
        raise Garbled(f"{sim_path}: no 'sim_exit = N' line")
    logs = sorted(glob.glob(os.path.join(folder, "spec", "loop", "*", "command.log")))
    if len(logs) > 1:
        raise Garbled(f"{folder}: {len(logs)} command logs, not one")
    log = ""
    if logs:
        with open(logs[0]) as f:
            log = f.read()
    stopped = [l.strip() for l in log.splitlines() if l.startswith("loop.py:")]
    if stopped:
        return dict(seed=seed, ok=False, reason=stopped[-1])
    try:
        said = summary(sim)
    except Garbled as e:
        if not logs:                  # signoff stopped before the bench (a configuration it can't read, say)
            last = [l.strip() for l in sim.splitlines() if l.strip() and not LINE.match(l)]
            return dict(seed=seed, ok=False, reason=last[-1] if last else "signoff sim printed nothing")
        raise Garbled(f"{sim_path}: {e}") from None
    if not re.match(r"[a-z_][a-z0-9_]*=\S", said):
        return dict(seed=seed, ok=False, reason=f"signoff: {said}")
    if not logs:
        raise Garbled(f"{folder}: signoff sim gave figures and left no spec/loop/*/command.log")
    if not re.search(r"^# cpu in all: ", log, re.M):
        raise Garbled(f"{logs[0]}: no '# cpu in all' line, with no message why the bench stopped")
    got = figures(log, logs[0])
    lost = [k for k in KEYS if k not in got]
    if lost:
        raise Garbled(f"{logs[0]}: no {', '.join(lost)} in a run that finished")
    if got["mismatch_seed"] != seed:
        raise Garbled(f"{logs[0]}: seed {got['mismatch_seed']:g} in folder {folder}")
    if got["locked"] not in (0, 1):
        raise Garbled(f"{logs[0]}: locked = {got['locked']:g}")
    r = dict(got, seed=seed, ok=True, reason="")
    if abs(got["spe_drift_ps"]) > DRIFT_MAX_PS:
        r.update(ok=False, reason=f"not settled in {got['core_cycles']:g} cycles (spe_drift_ps "
                                  f"{got['spe_drift_ps']:+.3f} against {DRIFT_MAX_PS}, locked {got['locked']:g})")
    return r


def worst(runs):
    """The settled seed of largest |spe_signed_ps|, None if none settled."""
    ok = [r for r in runs if r["ok"]]
    return max(ok, key=lambda r: (abs(r["spe_signed_ps"]), -r["seed"])) if ok else None


def table(runs, commit=""):
    """The markdown table and the worst seed's lines."""
    out = ["| seed | result | spe_signed_ps | locked | spe_drift_ps | dj_pp_ps | spacing_worst_err_ps "
           "| p7 to p8 (ps) | p15 to p0 (ps) | devices |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(runs, key=lambda r: r["seed"]):
        if "spe_signed_ps" in r:
            said = "settled" + (", locked 0 (an error over the bench's 5 ps)" if r["locked"] != 1 else "")
            out.append(f"| {r['seed']} | {said if r['ok'] else 'failed: ' + r['reason']} "
                       f"| {r['spe_signed_ps']:+.3f} | {r['locked']:g} | {r['spe_drift_ps']:+.3f} | {r['dj_pp_ps']:.3f} "
                       f"| {r['spacing_worst_err_ps']:.3f} | {r['spacing_07_ps']:.3f} | {r['spacing_15_ps']:.3f} "
                       f"| {r['mismatch_devices']:g} |")
        else:
            out.append(f"| {r['seed']} | failed: {r['reason']} | | | | | | | | |")
    out.append("")
    w = worst(runs)
    n_ok = sum(r["ok"] for r in runs)
    if w is None:
        out.append(f"No seed settled ({len(runs)} run, none settled): no worst seed.")
    else:
        out.append(f"Worst seed: {w['seed']}, spe_signed_ps {w['spe_signed_ps']:+.3f} ({n_ok} of {len(runs)} "
                   f"seeds settled); 7/8 of it, what it takes from the inversion steps: "
                   f"{7 / 8 * abs(w['spe_signed_ps']):.3f} ps.")
    if commit:
        out.append(f"Commit: {commit}.")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("runs", nargs="+", help="run folders build/signoff/spemis_SEED")
    ap.add_argument("--md", help="write the table here too")
    a = ap.parse_args(argv)
    try:
        runs = [read_run(f) for f in a.runs]
    except (Garbled, OSError, UnicodeDecodeError) as e:
        print(f"spemis: {e}", file=sys.stderr)
        return 2
    if len({r["seed"] for r in runs}) != len(runs):
        print("spemis: a seed given twice", file=sys.stderr)
        return 2
    commits = set()
    for f in a.runs:
        try:
            with open(os.path.join(f, "sim.txt")) as fh:
                commits |= {l.split("=", 1)[1].strip() for l in fh if l.startswith("commit = ")}
        except OSError:
            pass
    text = table(runs, ", ".join(sorted(commits)))
    print(text, end="")
    if a.md:
        with open(a.md, "w") as f:
            f.write(text)
    return 0 if all(r["ok"] for r in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
