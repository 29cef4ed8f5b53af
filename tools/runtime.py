#!/usr/bin/env python3
"""Run-time table for the README, from a signoff run's folders (build/signoff/haktap/spec by default),
with the faults' reruns from the faults/ folder beside it.

A deck bench's run is one ngspice thread, so its wall time is its CPU time: from the time its deck
(run.sp) was written to the last write of its log. A command bench prints its own CPU minutes (its
child processes', `# cpu in all: X min` or `cpu_min = X`), which counts every thread where it runs
two at once; a command that prints none is taken at its wall time, and the table says so. A fault's
rerun is counted the same way from its own run folder, and its build (a rebuild of what the patch
touches) at its wall time.
Prints a Markdown table: bench or fault, runs, CPU minutes in all, longest run.
"""
import os
import re
import sys

# each bench's CPU share in the architecture's section 6 (minutes a run times its runs), the faults' together
SHARE = {"line": 30, "divider": 9, "spacing": 20, "model": 30, "loop": 72, "standby": 2, "noise": 12,
         "logic": 1, "flow": 5}
SHARE_FAULTS = 19
SHARE_ALL = 200
CPU = re.compile(r"^(?:# cpu in all: ([0-9.]+) min|cpu_min = ([0-9.]+))\s*$", re.M)


def wall(start, end):
    return os.path.getmtime(end) - os.path.getmtime(start)


def bench_times(bdir, walled, label):
    """Seconds of each finished run of one bench folder."""
    times = []
    for run in sorted(os.listdir(bdir)):
        rdir = os.path.join(bdir, run)
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            s, e = os.path.join(rdir, start), os.path.join(rdir, end)
            if not (os.path.exists(s) and os.path.exists(e)):
                continue
            if end == "command.log":
                m = CPU.findall(open(e, errors="replace").read())
                if m:
                    times.append(60 * float(m[-1][0] or m[-1][1]))
                    break
                walled.add(label)
            times.append(wall(s, e))
            break
    return times


def spec_rows(spec, walled, prefix=""):
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        label = prefix + bench
        times = bench_times(bdir, walled, label)
        if not times:
            sys.exit(f"runtime: {label} has no finished run")
        rows.append((label, len(times), sum(times) / 60, max(times) / 60))
    return rows


spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haktap/spec"
if not os.path.isdir(spec):
    sys.exit(f"runtime: no run folders in {spec}")
walled = set()
rows = spec_rows(spec, walled)
faults = os.path.join(os.path.dirname(os.path.abspath(spec)), "faults")
frows = []
if os.path.isdir(faults):
    for name in sorted(os.listdir(faults)):
        fspec = os.path.join(faults, name, "run", "spec")
        if not os.path.isdir(fspec):
            sys.exit(f"runtime: fault {name} has no rerun in {fspec}")
        r = spec_rows(fspec, walled, f"fault {name}: ")
        b, e = os.path.join(faults, name, "build.log.cmd"), os.path.join(faults, name, "build.log")
        if os.path.exists(b) and os.path.exists(e):
            walled.add(f"fault {name}: build")
            r.append((f"fault {name}: build", 1, wall(b, e) / 60, wall(b, e) / 60))
        frows += r
def share(b):
    return f"{SHARE[b]}" if b in SHARE else ""


print("| bench | runs | CPU minutes | longest run (min) | share (min) |")
print("|---|---|---|---|---|")
for b, n, tot, mx in rows + frows:
    print(f"| {b}{' (wall time)' if b in walled else ''} | {n} | {tot:.1f} | {mx:.1f} | {share(b)} |")
if frows:
    print(f"| benches | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | | {sum(SHARE.values())} |")
    print(f"| faults' reruns | {sum(r[1] for r in frows)} | {sum(r[2] for r in frows):.1f} | | {SHARE_FAULTS} |")
else:
    print("| (no fault reruns in this run) | | | | |")
print(f"| all | {sum(r[1] for r in rows + frows)} | {sum(r[2] for r in rows + frows):.1f} | | {SHARE_ALL} |")
