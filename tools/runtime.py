#!/usr/bin/env python3
"""Run-time table for the README, from a signoff run's folders (build/signoff/haktap/spec by default).

A deck bench's run is one ngspice thread, so its wall time is its CPU time: from the time its deck
(run.sp) was written to the last write of its log. A command bench prints its own CPU minutes (its
child processes', `# cpu in all: X min` or `cpu_min = X`), which counts every thread where it runs
two at once; a command that prints none is taken at its wall time, and the table says so.
Prints a Markdown table: bench, runs, CPU minutes in all, longest run.
"""
import os
import re
import sys

CPU = re.compile(r"^(?:# cpu in all: ([0-9.]+) min|cpu_min = ([0-9.]+))\s*$", re.M)

spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haktap/spec"
if not os.path.isdir(spec):
    sys.exit(f"runtime: no run folders in {spec}")
rows, walled = [], []
for bench in sorted(os.listdir(spec)):
    bdir = os.path.join(spec, bench)
    if not os.path.isdir(bdir):
        continue
    times = []
    for run in sorted(os.listdir(bdir)):
        rdir = os.path.join(bdir, run)
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            s, e = os.path.join(rdir, start), os.path.join(rdir, end)
            if not (os.path.exists(s) and os.path.exists(e)):
                continue
            wall = os.path.getmtime(e) - os.path.getmtime(s)
            if end == "command.log":
                m = CPU.findall(open(e, errors="replace").read())
                if m:
                    times.append(60 * float(m[-1][0] or m[-1][1]))
                    break
                walled.append(bench)
            times.append(wall)
            break
    if not times:
        sys.exit(f"runtime: bench {bench} has no finished run")
    rows.append((bench, len(times), sum(times) / 60, max(times) / 60))
print("| bench | runs | CPU minutes | longest run (min) |")
print("|---|---|---|---|")
for b, n, tot, mx in rows:
    print(f"| {b}{' (wall time)' if b in walled else ''} | {n} | {tot:.1f} | {mx:.1f} |")
print(f"| all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | |")
