#!/usr/bin/env python3
"""Haktap rewrite check: a spacing seed at its lock on the netlist and on a copy with devices written as parts."""
import copy
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spacing  # noqa: E402
from spacing import BenchError, read_subckts  # noqa: E402

SEED = 1                           # the spacing bench's first seed
TOL_PS = 0.01                      # a rewrite moves no figure by more
# (subcircuit, device, parts): the device written as parts of equal fins on separate lines, or as m
REWRITES = [("dcell", "Nps", "lines 3"), ("dcell", "Nns", "m 3"), ("phbuf", "Nn1", "lines 2"),
            ("phbuf", "Np1", "m 3"), ("cpbias", "Nbpd", "lines 2")]


def as_parts(line, how):
    """A device line written as parts: 'lines k' gives k lines of nfin/k, 'm k' one line of nfin/k with m=k."""
    kind, k = how.split()
    k = int(k)
    m = re.search(r"\bnfin=(\d+)", line)
    if not m or int(m.group(1)) % k or re.search(r"\bm=", line):
        raise BenchError(f"can't write as {k} parts: {line}")
    part = line.replace(m.group(0), f"nfin={int(m.group(1)) // k}", 1)
    if kind == "m":
        code, sep, comment = part.partition("$")
        return [f"{code.rstrip()} m={k}" + (f" {sep}{comment}" if sep else "")]
    name = part.split()[0]
    return [part.replace(name, f"{name}_{j}", 1) for j in range(k)]


def rewritten(text):
    """The netlist's text with each device of REWRITES written as parts; fails where one is not found once."""
    out, sub, done = [], None, set()
    wanted = {(s, d): h for s, d, h in REWRITES}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            sub = w[1]
        elif w and w[0].lower() == ".ends":
            sub = None
        key = (sub, w[0] if w else None)
        if key in wanted:
            if key in done:
                raise BenchError(f"{sub} has two devices named {key[1]}")
            out += as_parts(line, wanted[key])
            done.add(key)
        else:
            out.append(line)
    if done != set(wanted):
        raise BenchError(f"not in the netlist: {sorted(set(wanted) - done)}")
    return "\n".join(out) + "\n"


def compare(a, b):
    """The largest move of d8b's error or a spacing between two runs (ps)."""
    sa, sb = np.asarray(a["sp"], dtype=float), np.asarray(b["sp"], dtype=float)
    if sa.shape != (16,) or sb.shape != (16,):
        raise ValueError("a run without 16 spacings")
    return float(max(np.max(np.abs(sa - sb)), abs(a["spe"] - b["spe"]), abs(a["worst"] - b["worst"])))


def main():
    try:
        b = spacing.Bench()
        b.nominal()
        with open(b.netlist) as f:
            text = rewritten(f.read())
        path = os.path.join(b.work, "rewritten.spice")
        with open(path, "w") as f:
            f.write(text)
        parts = copy.copy(b)
        parts.netlist = path
        parts.subs = read_subckts(text + "\n" + b.kit)
        lock = b.seed(SEED)                              # its band and lock on the netlist
        runs = [x.run(f"rewrite_{tag}", lock["seed_band"], lock["vc"], spacing.FULL, SEED, lock["bias"])
                for tag, x in (("netlist", b), ("parts", parts))]
        delta = compare(*runs)
        for tag, r in zip(("netlist", "parts"), runs):
            print(f"{tag}_devices = {len(r['devices'])}")
            print(f"{tag}_device_lines = {sum(r['devices'].values())}")
            print(f"{tag}_spe_ps = {r['spe']:+.4f}")
            print(f"{tag}_worst_ps = {r['worst']:.4f}")
            print(f"{tag}_inv_7_8_ps = {spacing.inversion_steps(r['sp'])[0]:+.4f}")
        print(f"rewrite_max_delta_ps = {delta:.4f}")
        print(f"rewrite_same = {int(delta <= TOL_PS and len(runs[0]['devices']) == len(runs[1]['devices']))}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
        print(f"rewrite: seed {SEED} at its own lock (band {lock['seed_band']}, {lock['vc']:.4f} V) on the netlist and on a copy "
              "with " + ", ".join(f"{s}.{d} as {h}" for s, d, h in REWRITES) + f"; within {TOL_PS} ps is the same")
        if delta > TOL_PS or len(runs[0]["devices"]) != len(runs[1]["devices"]):
            print(f"rewrite: a rewrite moved a figure by {delta:.4f} ps or the device count", file=sys.stderr)
            return 1
    except (BenchError, OSError, ValueError) as e:
        print(f"rewrite: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
