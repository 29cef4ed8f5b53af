#!/usr/bin/env python3
"""Haktap div2 spread bench: q's duty and the q - qb crossing at 4.8 GHz as in the core, 8 seeds on div2."""
import concurrent.futures
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
from deck import pin_wires  # noqa: E402
from spacing import Bench, BenchError, check_leaves, kit_text, read_subckts, run_ngspice  # noqa: E402

FCK = 4.8e9                        # ckin, the top lane rate
TCK = 1.0 / FCK
T = 2.0 * TCK                      # q's period
TR = 15e-12                        # ckin edges
RCK = 300.0                        # ckin driver's source impedance
RAMP = 100e-12                     # supply ramp from 0 V
TMAX = 0.5e-12                     # time step: within 0.005 ps of 0.25 ps; 1 ps moves every run by -0.02 ps
T0 = 0.6e-9                        # start of the measured window: settled from the second period on
CYCLES = 2                         # q periods measured
SETTLED_PS = 0.02                  # most a run's periods may differ
STOP = T0 + (CYCLES + 1) * T
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)   # fixed mismatch seeds, div2's devices only
BAND = 1                           # the band the loop takes at 4.8 GHz at tt and ss
BUF = "BUFx2_ASAP7_75t_R"
OPTIONS = "method=trap"
WORKERS = 2
LEAVES = {"div2": "ck en q qb vdd vss",
          "div16": "ck q vdd vss",
          "dcell": "inp inn outp outn bp bn b0 b1 b2 vdd vss",
          "cpbias": "up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss"}
DIV2_NETS = ["ckin", "en", "q", "qb", "vdd", "0"]


# ---------------------------------------------------------------- measures
def duty_errors_ps(rises, falls, period, t0, n):
    """For each of the first n rising edges from t0, the time to the next falling edge less half the
    period (ps): positive when the signal is high longer. One falling edge between rising edges a period
    apart, else ValueError."""
    period = measure._positive(period, "period")
    n = measure._count(n, "n")
    t0 = measure._number(t0, "t0")
    rises = measure._array(rises, "rising edges", 0)
    falls = measure._array(falls, "falling edges", 0)
    r = rises[rises >= t0][:n]
    if len(r) < n:
        raise ValueError(f"{len(r)} rising edges after {t0:.4g} s, fewer than {n}")
    if np.any(np.abs(np.diff(r) - period) > period / 4):
        raise ValueError("a rising edge is missing or extra (step off the period by over T/4)")
    out = []
    for x in r:
        f = falls[(falls > x) & (falls < x + period)]
        if len(f) != 1:
            raise ValueError(f"{len(f)} falling edges within a period after the rising edge at {x:.4g} s")
        out.append((f[0] - x - period / 2) * 1e12)
    return np.array(out)


def crossing_errors_ps(t, v, level, period, t0, n):
    """duty_errors_ps of v crossing level, rising and falling, over n periods from t0."""
    v = np.asarray(v, dtype=float)
    return duty_errors_ps(measure.rising_edges(t, v, level), measure.rising_edges(t, -v, -level), period, t0, n)


def figures(t, q, qb, vdd, period, t0, n, settled_ps):
    """q's, qb's and the q - qb crossing's duty errors (ps), each the mean of n periods from t0, and the
    largest difference between a signal's periods; ValueError where it exceeds settled_ps."""
    q, qb = np.asarray(q, dtype=float), np.asarray(qb, dtype=float)
    errs = dict(q=crossing_errors_ps(t, q, vdd / 2, period, t0, n),
                qb=crossing_errors_ps(t, qb, vdd / 2, period, t0, n),
                cross=crossing_errors_ps(t, q - qb, 0.0, period, t0, n))
    moved = max(float(np.ptp(e)) for e in errs.values())
    if moved > measure._positive(settled_ps, "settled_ps"):
        raise ValueError(f"not settled: a duty error moves {moved:.4f} ps between periods")
    out = {k: float(np.mean(e)) for k, e in errs.items()}
    out["moved"] = moved
    return out


def sigma(values):
    """Sample standard deviation of at least two finite values."""
    v = measure._array(values, "values", 2)
    return float(np.std(v, ddof=1))


def read_wave(path):
    """time, q, qb of a wrdata file (repeated breakpoints dropped)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: {e}")
    if raw.shape[1] != 3 or len(raw) < 2:
        raise BenchError(f"{path} has {raw.shape[1]} columns and {len(raw)} rows, not time, q and qb")
    raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]
    return raw[:, 0], raw[:, 1], raw[:, 2]


# ---------------------------------------------------------------- the deck
def deck(tag, subs, header, netlist, kit, vdd, seed=None):
    """Deck text and div2's group tally (key -> device lines): div2 from ckin through RCK, loaded as in the
    core, with one offset a div2 device under seed (none without)."""
    copies, tally, missing = [], {}, set()
    offset = mismatch.seeded(seed) if seed is not None else (lambda key: None)
    div2 = mismatch.offset_copy(subs, "div2", "xdiv2", DIV2_NETS, offset, copies, tally, missing)
    if missing:
        raise BenchError(f"div2 holds cells without offsets: {', '.join(sorted(missing))}")
    bits = [(BAND >> i) & 1 for i in range(3)]
    body = f"""xdiv2 {' '.join(DIV2_NETS)} {div2}
xbq 0 vdd q qbuf {BUF}
xbqb 0 vdd qb qbbuf {BUF}
xdiv16 qbuf clk16 vdd 0 div16
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
xcp z zb z zb en z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
"""
    sources = f"""vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd:.4g})
vck ckd 0 pulse(0 {vdd:.4g} 0 {TR:.3g} {TR:.3g} {TCK / 2 - TR:.6g} {TCK:.6g})
Rck ckd ckin {RCK:g}
ven en 0 pwl(0 0 {RAMP:.4g} {vdd:.4g})
vz z 0 0
vzb zb 0 pwl(0 0 {RAMP:.4g} {vdd:.4g})
vb0 b0 0 {bits[0] * vdd:.4g}
vb1 b1 0 {bits[1] * vdd:.4g}
vb2 b2 0 {bits[2] * vdd:.4g}
evc vcp 0 th_lo 0 1
"""
    nl = "\n"
    text = f"""* Haktap div2 spread bench: {tag}
.include {header}
.include {netlist}
{kit}
{nl.join(copies)}
{sources}{body}Cqbb qbbuf 0 {{0.5e-15}}
{pin_wires(sources + body)}
.ic v(xdiv2.sb)=0.05 v(xdiv2.psb)=0.05
.option {OPTIONS}
.control
set wr_singlescale
tran {TMAX:.3g} {STOP:.5g} 0 {TMAX:.3g} uic
wrdata {tag}.dat v(q) v(qb)
meas tran vc find v(vcp) at={T0:.4g}
echo "vc = $&vc"
echo "done = 1"
.endc
.end
"""
    return text, tally


class Spread:
    """One corner's runs: div2 without offsets, then each seed."""

    def __init__(self):
        self.header = Bench.env("SIGNOFF_HEADER")
        self.netlist = Bench.env("SIGNOFF_NETLIST")
        self.work = Bench.env("SIGNOFF_DIR")
        self.vdd = float(Bench.env("SIGNOFF_VDD"))
        with open(self.netlist) as f:
            text = f.read()
        self.subs = read_subckts(text)
        check_leaves(self.subs, LEAVES)
        self.kit = kit_text(text)

    def run(self, seed):
        """One transient: its duty errors, Vc and div2's tally."""
        tag = "nominal" if seed is None else f"seed{seed}"
        text, tally = deck(tag, self.subs, self.header, self.netlist, self.kit, self.vdd, seed)
        log = run_ngspice(self.work, tag, text)
        m = re.findall(r"^vc = (\S+)\s*$", log, re.M)
        try:
            vc = float(m[0]) if len(m) == 1 else float("nan")
        except ValueError:
            vc = float("nan")
        if not 0 < vc < self.vdd:
            raise BenchError(f"{tag}: Vc not read from its log")
        t, q, qb = read_wave(os.path.join(self.work, tag + ".dat"))
        try:
            r = figures(t, q, qb, self.vdd, T, T0, CYCLES, SETTLED_PS)
        except ValueError as e:
            raise BenchError(f"{tag}: {e}")
        r.update(vc=vc, tally=tally, tag=tag)
        return r


def report(nominal, seeds):
    """The printed figures."""
    tally = nominal["tally"]
    for r in seeds.values():
        if r["tally"] != tally:
            raise BenchError(f"{r['tag']}: div2's devices differ from the nominal run's")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {BAND}")
    print(f"vc_v = {nominal['vc']:.4f}")
    for k in ("q", "qb", "cross"):
        print(f"duty_{k}_nominal_ps = {nominal[k]:+.4f}")
    for s, r in seeds.items():
        for k in ("q", "qb", "cross"):
            print(f"seed{s}_duty_{k}_ps = {r[k]:+.4f}")
    for k in ("q", "qb", "cross"):
        print(f"duty_{k}_sigma_ps = {sigma([r[k] for r in seeds.values()]):.4f}")
    print(f"period_move_max_ps = {max(r['moved'] for r in [nominal, *seeds.values()]):.4f}")
    print(f"div2_devices = {len(tally)}")
    print(f"div2_device_lines = {sum(tally.values())}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"mismatch: {len(seeds)} fixed seeds ({min(seeds)} to {max(seeds)}) of {mismatch.SIGMA * 1e3:.0f} mV sigma "
          f"delvtrand on div2's devices alone, one draw a device, parallel parts merged (R5-1): {len(tally)} devices "
          f"in {sum(tally.values())} device lines; sigma over the seeds, duty errors the mean of {CYCLES} q periods")


def main():
    try:
        b = Spread()
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(b.run, (None,) + SEEDS))
        report(runs[0], dict(zip(SEEDS, runs[1:])))
    except (BenchError, OSError) as e:
        print(f"spread: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
