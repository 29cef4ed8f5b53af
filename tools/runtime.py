#!/usr/bin/env python3
"""Run-time table for the README, from a signoff run's folders (build/signoff/haktap/spec by default).

Each run of a bench is one ngspice thread (or one command), so its wall time is its CPU time. A run's
start is the time its deck (run.sp) or command line (command.log.cmd) was written and its end the
last write of its log. Prints a Markdown table: bench, runs, CPU minutes in all, longest run.
"""
import os
import sys

spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haktap/spec"
if not os.path.isdir(spec):
    sys.exit(f"runtime: no run folders in {spec}")
rows = []
for bench in sorted(os.listdir(spec)):
    bdir = os.path.join(spec, bench)
    if not os.path.isdir(bdir):
        continue
    times = []
    for run in sorted(os.listdir(bdir)):
        rdir = os.path.join(bdir, run)
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            s, e = os.path.join(rdir, start), os.path.join(rdir, end)
            if os.path.exists(s) and os.path.exists(e):
                times.append(os.path.getmtime(e) - os.path.getmtime(s))
                break
    if not times:
        sys.exit(f"runtime: bench {bench} has no finished run")
    rows.append((bench, len(times), sum(times) / 60, max(times) / 60))
print("| bench | runs | CPU minutes | longest run (min) |")
print("|---|---|---|---|")
for b, n, tot, mx in rows:
    print(f"| {b} | {n} | {tot:.1f} | {mx:.1f} |")
print(f"| all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | |")
