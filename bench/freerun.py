#!/usr/bin/env python3
"""Haktap free-running servo check (S-10): one spacing seed with the servo free against its held search."""
import argparse
import os
import re
import resource
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spacing  # noqa: E402
from spacing import FULL, T, BenchError  # noqa: E402

CYCLES = 300                       # the free run's length in reference cycles, the last two measured
TOL_PS = 0.1                       # the free run matches the held search within this


def seed_values(text, s):
    """The spacing bench's figures of seed s from its output: band, Vc, held tp - tn, bp and bn."""
    def one(key, n=1):
        m = re.findall(rf"^seed{s}_{key} = (.+)$", text, re.M)
        if len(m) != 1:
            raise BenchError(f"seed{s}_{key} is not printed once in the spacing run's output")
        try:
            v = [float(x) for x in m[0].split()]
        except ValueError:
            raise BenchError(f"seed{s}_{key} = {m[0]} is not numbers")
        if len(v) != n:
            raise BenchError(f"seed{s}_{key} = {m[0]} is not {n} numbers")
        return v if n > 1 else v[0]
    return dict(band=int(one("band")), vc=one("vc_v"), vd=one("vd_v"), bias=tuple(one("bias_v", 2)))


def header_vdd(path):
    with open(path) as f:
        m = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", f.read(), re.M)
    if len(m) != 1:
        raise BenchError(f"vdd is not set once in {path}")
    return float(m[0])


def compare(held, free):
    """The largest move of a spacing and of d8b's error from the held run to the free one (ps)."""
    a, b = np.asarray(held["sp"], dtype=float), np.asarray(free["sp"], dtype=float)
    if a.shape != (16,) or b.shape != (16,):
        raise ValueError("a run without 16 spacings")
    return float(np.max(np.abs(a - b))), float(free["spe"] - held["spe"])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="a spacing bench's run folder (header.spice, cells.spice, command.log)")
    ap.add_argument("seed", type=int)
    ap.add_argument("--out", default="build/freerun")
    args = ap.parse_args()
    try:
        with open(os.path.join(args.run, "command.log")) as f:
            v = seed_values(f.read(), args.seed)
        os.makedirs(args.out, exist_ok=True)
        # ngspice's start-up file of that run (the kit's model through OSDI), read from the run folder
        init = os.path.join(args.run, "..", "..", "..", "spice", ".spiceinit")
        if not os.path.isfile(init):
            raise BenchError(f"{init} not found: the run folder is not a signoff run's")
        shutil.copy(init, os.path.join(args.out, ".spiceinit"))
        os.environ.update(SIGNOFF_HEADER=os.path.abspath(os.path.join(args.run, "header.spice")),
                          SIGNOFF_NETLIST=os.path.abspath(os.path.join(args.run, "cells.spice")),
                          SIGNOFF_DIR=os.path.abspath(args.out),
                          SIGNOFF_VDD=str(header_vdd(os.path.join(args.run, "header.spice"))))
        b = spacing.Bench(servo=True)
        held = b.run("held", v["band"], v["vc"], FULL, args.seed, v["bias"], vd=v["vd"])
        t0 = FULL[0] + (CYCLES - 3) * T
        length = (t0, 2, t0 + 3 * T)
        text, _, _ = spacing.deck("free", v["band"], v["vc"], length, b.subs, b.header, b.netlist, b.vdd, b.cpin,
                                  args.seed, v["bias"], kit=b.kit, free=0.0)
        log = spacing.run_ngspice(b.work, "free", text)
        got = [l for l in log.splitlines() if l.startswith("servo_free = ")]
        if len(got) != 1 or len(got[0].split("=")[1].split()) != 2:
            raise BenchError("free: tp and tn not read from its log")
        tp, tn = (float(x) for x in got[0].split("=")[1].split())
        free = spacing.analyse(os.path.join(b.work, "free.dat"), b.vdd, length[0], length[1])
        d_sp, d_spe = compare(held, free)
    except (BenchError, OSError, ValueError) as e:
        print(f"freerun: {e}", file=sys.stderr)
        return 1
    inv_h, inv_f = spacing.inversion_steps(held["sp"]), spacing.inversion_steps(free["sp"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seed = {args.seed}")
    print(f"band = {v['band']}")
    print(f"vc_v = {v['vc']:.5f}")
    print(f"held_vd_v = {v['vd']:+.5f}")
    print(f"free_vd_v = {tp - tn:+.5f}")
    print(f"held_worst_ps = {held['worst']:.3f}")
    print(f"free_worst_ps = {free['worst']:.3f}")
    print(f"held_inv_7_8_ps = {inv_h[0]:+.3f}")
    print(f"free_inv_7_8_ps = {inv_f[0]:+.3f}")
    print(f"held_spe_ps = {held['spe']:+.3f}")
    print(f"free_spe_ps = {free['spe']:+.3f}")
    print(f"max_spacing_move_ps = {d_sp:.3f}")
    print(f"spe_move_ps = {d_spe:+.3f}")
    print(f"match = {int(d_sp <= TOL_PS)}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"freerun: seed {args.seed} at the spacing bench's lock Vc, the servo free from tp - tn = 0 (its reset) for "
          f"{CYCLES} reference cycles, the last two measured, against a held run at the bench's tp - tn; within "
          f"{TOL_PS} ps is a match")
    return 0 if d_sp <= TOL_PS else 1


if __name__ == "__main__":
    sys.exit(main())
