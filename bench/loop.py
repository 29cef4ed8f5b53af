#!/usr/bin/env python3
"""Haktap benches `model` and `loop`: block tables at the corner, fit and model; loop adds the transistor core."""
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
sys.path.insert(0, BENCH)
from deck import DeckFailed, bias_load, bias_nodeset, line_subckt, run_ngspice, subckt  # noqa: E402
from deck import joined_lines  # noqa: E402
from deck import kit_cell as deck_kit_cell  # noqa: E402
import mismatch  # noqa: E402
from rails import RailError, rail_block  # noqa: E402
from servo_state import measure as servo_measure  # noqa: E402
from spacing import BenchError, held_servo, read_subckts  # noqa: E402
from measure import (dj_pp_ps, locked, mean_power_mw, pair_errors_ps, phase_means,  # noqa: E402
                     rising_edges, spacings_ps, static_phase_error_ps, step_gains, step_tau)


def die(msg):
    print(f"loop.py: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        die(f"{name} is not set")
    return v


MODE = sys.argv[1] if len(sys.argv) == 2 else ""
if MODE not in ("model", "loop"):
    die("usage: loop.py model|loop")
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
with open(NETLIST) as _f:
    NETLIST_TEXT = _f.read()
WORK = env("SIGNOFF_DIR")
VDD = float(env("SIGNOFF_VDD"))
TEMP = float(env("SIGNOFF_TEMP"))
FIN = float(env("SIGNOFF_FIN")) if MODE == "loop" else None
_SEED = os.environ.get("HAKTAP_SEED", "")
if _SEED and not (re.fullmatch(r"[1-9][0-9]*", _SEED) and MODE == "loop"):
    die(f"HAKTAP_SEED={_SEED!r}: a mismatch seed is a whole number from 1, for the loop bench's core runs")
SEED = int(_SEED) if _SEED else None   # the core's runs on one seed's offsets (make spemis); none: nominal
TABLES = os.path.join(WORK, "tables")
MODEL = os.path.join(ROOT, "build", "model", "haktap_model")
FIT = os.path.join(BENCH, "fit.py")
os.makedirs(TABLES, exist_ok=True)

TR = 15e-12                        # clock edges, 0-100 %
RSRC = 300                         # clock driver impedance (Ohm)
F_HI = 2.4e9                       # highest reference: detector run
N_WAIT = 6                         # core: cycles with vcp held while the line settles from .ic, detector off;
                                   # the last N_HELD give the core's own d8b against p0 at the preset
N_HELD = 2                         # held cycles read at the preset (the first four settle from .ic: the
                                   # switched band loads come to their periodic charge within about 0.2 a cycle)
PFD_COUNT = 8                      # the detector's own count of ref edges after awake
N_LAST = 20                        # cycles the loop figures are taken over
OFFSET_PS = 15.0                   # preset: this far off lock (the architecture: 10-20 ps)
LINE_POINTS = (0.0, 0.15, 0.5, 0.85, 1.0)   # line table, share of [vc_floor, vc_top]; 0.15, 0.85: vcmon thresholds
LINE_BELOW = 0.015                 # model bench: one more point this far below vc_floor, where wake leaves vcap
PUMP_POINTS = 3                    # pump table Vc points
PUMP_INSET = 0.005                 # pump points this far inside the clamp levels, where the clamps gate the pump
HOLD_POINTS = (0.0, 0.5, 1.0)      # hold table, share of the range
STANDBY_NS = 60                    # wake bench standby length
WAKE_BK = (1e-12, 1500)            # wake bench: breakpoint spacing and count after wake (1.5 ns)
SERVO_ENDS = ("lo", "hi")          # model bench: the servo's equilibrium at its range's end, tp - tn low and high
SERVO_STARTS = ("zero", "eq")      # and its state at power-up: tp = tn, or at that equilibrium
LINE_DMAX_PS = 700                 # line table: the longest delay its first run (top of the range) waits for
LINE_TMAX = 2e-12 if MODE == "loop" else 5e-12   # line decks' largest step: the core run's in the loop
                                   # bench; 5 ps in the model bench's 48 points (it moved a delay 0.2 ps)
SERVO_VD = 0.01                    # the servo preset's second held tp - tn (V)
SERVO_CYCLES = 2                   # the servo preset: cycles its charge is read over at each held tp - tn
SERVO_READ = 13                    # the servo preset: cycles from .ic before its first read, and the core run
                                   # holds the servo until then (the line's bias and band loads settle from
                                   # .ic with a 1/e time of about 3 cycles)
F_MODEL = 4.0e9                    # model bench: the rails' and bias pole's decks at this input's lock
MERGE_V = 0.5e-3                   # line points nearer than this to a later one are left out of the table
HOLD_TOL = 0.03                    # model bench: a line point whose hold missed its delay by more runs again


# ---------------------------------------------------------------- running decks
_cpu = {"mark": 0.0}


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def phase_cpu(name):
    """CPU minutes of the child processes since the last mark, printed as a comment."""
    now = cpu_children()
    print(f"# cpu {name}: {(now - _cpu['mark']) / 60:.2f} min")
    _cpu["mark"] = now


def run_deck(name, body, nodeset=None):
    """Write NAME.sp, run ngspice once (one thread) and return its log; fail on any error or abort.
    A deck with KLU that fails is run once more with the default solver (KLU's operating point fails
    where the default one converges, doc/notes/loop-block-bench-cost.md); one given a nodeset is run
    once more with it (the bias's operating point failed with the wire doubled, doc/notes/wireload-op.md)."""
    tries = [("", body)]
    if ".option klu " in body:
        tries.append(("with KLU, run again with the default solver", body.replace(".option klu ", ".option ")))
    if nodeset:
        tries.append(("without a nodeset, run again with one", tries[-1][1] + "\n" + nodeset))
    for k, (_, text) in enumerate(tries):
        try:
            return run_once(name, text)
        except DeckFailed as e:
            if k == len(tries) - 1:
                die(str(e))
            # no ngspice text here: signoff reads a printed error as the bench's own
            print(f"# {name}: failed {tries[k + 1][0]}")


def run_once(name, body):
    return run_ngspice(WORK, HEADER, NETLIST, name, body, f"Haktap {MODE} bench")


def values(log, key):
    """Every 'key = number' line of a log, as floats."""
    out = []
    for l in log.splitlines():
        m = re.match(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\s*$", l)
        if m:
            out.append(float(m.group(1)))
    return out


def numbers(log, key, n, deck):
    """The n finite numbers of the one line 'key = ...' of a log."""
    lines = [l for l in log.splitlines() if re.match(rf"^\s*{re.escape(key)}\s*=", l)]
    try:
        v = [float(x) for x in lines[0].split("=", 1)[1].split()] if len(lines) == 1 else []
    except ValueError:
        v = []
    if len(v) != n or not all(math.isfinite(x) for x in v):
        die(f"{key} not read from {deck}.log as {n} numbers")
    return v


def one(log, key, deck):
    v = values(log, key)
    if len(v) != 1 or not math.isfinite(v[0]):
        die(f"{key} not read from {deck}.log")
    return v[0]


def load_wrdata(name, ncols):
    """ngspice wrdata file: columns of (x, value) pairs; returns x and the values (one column each)."""
    path = os.path.join(WORK, name)
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        die(f"{name} not read: {e}")
    if raw.shape[1] != 2 * ncols or raw.shape[0] < 2:
        die(f"{name} has {raw.shape[1]} columns, not {2 * ncols}")
    return raw[:, 0], raw[:, 1::2]


def clock(name, node, period, delay, count=None):
    """A clock of 15 ps edges from a 300 Ohm driver; count pulses only, where given."""
    n = f" {count}" if count else ""
    return (f"v{name} {name}_d 0 pulse(0 {{vdd}} {delay:.5g} {TR:.3g} {TR:.3g} {period / 2 - TR:.5g} {period:.6g}{n})\n"
            f"R{name} {name}_d {node} {RSRC}\n")


def bits(band):
    return [(band >> i) & 1 for i in range(3)]


def write_table(name, header, rows):
    with open(os.path.join(TABLES, name), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for r in rows:
            w.writerow(r)


# ---------------------------------------------------------------- 1. ladder, hold leakage
def dc_tables():
    """cpbias's ladder at an operating point; then, in a deck of its own, vcap held at 3 levels of
    [vc_floor, vc_top], an operating point each, through a loopcap in standby with its cpbias (bias off,
    hold switch open, vcp left to them): the current into vcap."""
    body = ["vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}", "vvc vcc 0 {0.5*vdd}",
            "xr z zb z zb zb z z z z vcc bpr bnr th_lo th_hi clr chr vdd 0 cpbias",
            ".option itl1=1000 srcsteps=50",
            ".control\nop\nlet a = v(xr.vtop)\nlet b = v(xr.vflr)\nlet c = v(th_lo)\nlet d = v(th_hi)",
            'echo "vc_top = $&a"\necho "vc_floor = $&b"\necho "th_lo = $&c"\necho "th_hi = $&d"\n.endc']
    log = run_deck("ladder", "\n".join(body))
    lad = {k: one(log, k, "ladder") for k in ("vc_top", "vc_floor", "th_lo", "th_hi")}
    if not (0 < lad["vc_floor"] < lad["th_lo"] < lad["th_hi"] < lad["vc_top"] < VDD):
        die(f"ladder out of order: {lad}")
    vcs = [lad["vc_floor"] + (lad["vc_top"] - lad["vc_floor"]) * s for s in HOLD_POINTS]
    # a deck a level: vcp floats in standby, and its operating point may need a nodeset at the level
    # (it failed at ss at vc_top with the shared-rail cell's cpbias, doc/notes/wireload-op.md)
    leak = []
    for k, vc in enumerate(vcs):
        body = ["vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}", f"vvc vcc 0 {vc:.6f}",
                "vmh vcc vcaph 0",
                "xhp z zb z zb z z z z z vcph bph bnh tlh thh clh chh vdd 0 cpbias",
                "xhl vcph vcaph z vdd 0 loopcap",
                ".option itl1=1000 srcsteps=50", ".control", "op", "let il = -1e9*i(vmh)",
                f'echo "leak_{k} = $&il"', ".endc"]
        log = run_deck(f"standby_{k}", "\n".join(body), nodeset=f".nodeset v(vcph)={vc:.6f}")
        # the ammeter carries what leaks into vcap back to the source
        leak.append((vc, one(log, f"leak_{k}", f"standby_{k}")))
    return lad, leak


# ---------------------------------------------------------------- 2. detector reset pulse, sampler offsets
def detector_reset():
    """The detector at zero error, 2.4 GHz, from awake: overlap of up and dn in ref's 10th and 11th
    cycles (it acts from the 9th edge after awake, or the 10th where the first edge comes too early
    after the start)."""
    T = 1 / F_HI
    t0 = 0.3e-9
    n = 11
    body = (clock("ref", "ref", T, t0) + clock("fb", "fb", T, t0) +
            "vdd vdd 0 pwl(0 0 20p {vdd})\nven en 0 pwl(0 0 20p {vdd})\n"
            "vaw awake 0 pwl(0 0 0.1n 0 0.115n {vdd})\n"
            "xpfd ref fb en awake up upb dn dnb done vdd 0 pfd\n"
            "cup up 0 1f\ncupb upb 0 1f\ncdn dn 0 1f\ncdnb dnb 0 1f\n"
            f".option method=trap\n.control\ntran 0.5p {t0 + (n - 0.3) * T:.5g} 0 2p uic\n"
            "wrdata pfd.dat v(up) v(dn)\n.endc")
    run_deck("pfd", body)
    t, v = load_wrdata("pfd.dat", 2)
    half = VDD / 2
    widths = []
    for c in (n - 2, n - 1):
        a, b = t0 + (c - 0.5) * T, t0 + (c + 0.5) * T
        sel = (t >= a) & (t <= b)
        ts, up, dn = t[sel], v[sel, 0], v[sel, 1]
        ur, dr = rising_edges(ts, up, half), rising_edges(ts, dn, half)
        uf, df = rising_edges(ts, -up, -half), rising_edges(ts, -dn, -half)
        if len(ur) != 1 or len(dr) != 1 or len(uf) != 1 or len(df) != 1:
            die(f"detector cycle {c}: up and dn do not pulse once each at zero error (see pfd.log)")
        widths.append((min(uf[0], df[0]) - max(ur[0], dr[0])) * 1e12)
    w = float(np.mean(widths))
    if not (0 < w < 100):
        die(f"detector reset pulse {w:.2f} ps is not a pulse")
    return w


def sampler_offsets():
    """Early (rising d) and late (falling d) samplers, the data edge L ps ahead of the clock's edge; the
    decision offset is the least lead from which the flop takes the new value. Bisection in two short
    runs of a few flops each: leads -8..24 ps, then a fifth of the bracket (1.3 ps at the end)."""
    lo = {"e": -8.0, "l": -8.0}
    hi = {"e": 24.0, "l": 24.0}
    for rnd in range(2):
        leads = {s: [lo[s] + (hi[s] - lo[s]) * i / 5 for i in range(1 if rnd else 0, 5 if rnd else 6)]
                 for s in "el"}
        took = sampler_run(f"samp{rnd}", leads)
        for s, name in (("e", "early"), ("l", "late")):
            pts = sorted(list(zip(leads[s], took[s])) + ([] if rnd == 0 else [(lo[s], False), (hi[s], True)]))
            if pts[0][1] or not pts[-1][1]:
                die(f"the {name} sampler's decision is outside the scanned leads {pts[0][0]:.1f}..{pts[-1][0]:.1f} ps")
            k = max(i for i in range(len(pts)) if not pts[i][1])
            if not all(p[1] for p in pts[k + 1:]):
                die(f"the {name} sampler's decision is not monotonic in the lead")
            lo[s], hi[s] = pts[k][0], pts[k + 1][0]
    return [0.5 * (lo[s] + hi[s]) for s in "el"]


def sampler_run(name, leads):
    """One short run: every flop sees a preset edge (early's d low, late's high) and a test edge, and
    no third."""
    t1, t2 = 0.06e-9, 0.16e-9          # preset edge, test edge (clock 50 % points)
    body = ["vdd vdd 0 pwl(0 0 20p {vdd})",
            f"vck ckd 0 pwl(0 0 {t1 - TR / 2:.5g} 0 {t1 + TR / 2:.5g} {{vdd}} {(t1 + t2) / 2:.5g} {{vdd}} "
            f"{(t1 + t2) / 2 + TR:.5g} 0 {t2 - TR / 2:.5g} 0 {t2 + TR / 2:.5g} {{vdd}})"]
    q = []
    for s in "el":
        for k, L in enumerate(leads[s]):
            td = t2 - L * 1e-12 - TR / 2
            rise = s == "e"
            a, b = ("0", "{vdd}") if rise else ("{vdd}", "0")
            # one ideal clock, each pin through its own 300 Ohm (a shared driver would slow the edge)
            body.append(f"v{s}{k} d{s}{k} 0 pwl(0 {a} {td:.6g} {a} {td + TR:.6g} {b})")
            body.append(f"Rck{s}{k} ckd ck{s}{k} {RSRC}\nxs{s}{k} d{s}{k} ck{s}{k} q{s}{k} vdd 0 sampler\ncq{s}{k} q{s}{k} 0 0.5f")
            q.append(f"v(q{s}{k})")
    body.append(f".option method=trap\n.control\ntran 0.5p {t2 + 0.2e-9:.4g} 0 1p uic\nwrdata {name}.dat {' '.join(q)}\n.endc")
    run_deck(name, "\n".join(body))
    t, v = load_wrdata(f"{name}.dat", len(q))
    half = VDD / 2
    i_pre = int(np.argmin(np.abs(t - (t2 - 0.02e-9))))
    took, j = {}, 0
    for s in "el":
        took[s] = []
        for L in leads[s]:
            q0, q1 = v[i_pre, j], v[-1, j]
            if (q0 > half) != (s == "l"):
                die(f"{name}: sampler preset wrong at lead {L:.2f} ps ({q0:.3f} V)")
            took[s].append((q1 > half) == (s == "e"))
            j += 1
    return took


# ---------------------------------------------------------------- 3. pump currents, overlap charge, bias pole
E_LEAD = 40e-12                    # pump current: one pulse leads the other by this much


def pump_tables(lad, reset_ps, bands):
    """For each of bands at 3 Vc points, cpbias with vcp held and one detector-like pulse pair a copy: up and dn
    together for the reset pulse (the net charge into vcp of an overlap), and up (or dn) leading by 40 ps
    with both ending together (the current is the extra charge over the lead, as the loop sees it).
    The end points lie 5 mV inside vc_floor and vc_top: on the levels the clamps gate the pump off
    (doc/notes/model-pump-table-top.md)."""
    lo, hi = lad["vc_floor"] + PUMP_INSET, lad["vc_top"] - PUMP_INSET
    vcs = [lo + (hi - lo) * k / (PUMP_POINTS - 1) for k in range(PUMP_POINTS)]
    e = 8e-12
    tp = 0.07e-9                                 # 50 % point of the lagging pulse's rise
    w = reset_ps * 1e-12

    def pulse(name, lead):
        a0, a1 = tp - lead - e / 2, tp + w - e / 2
        return (f"v{name}p {name}p 0 pwl(0 0 {a0:.5g} 0 {a0 + e:.5g} {{vdd}} {a1:.5g} {{vdd}} {a1 + e:.5g} 0)\n"
                f"v{name}n {name}n 0 pwl(0 {{vdd}} {a0:.5g} {{vdd}} {a0 + e:.5g} 0 {a1:.5g} 0 {a1 + e:.5g} {{vdd}})")
    body = ["vdd vdd 0 {vdd}", pulse("o", 0), pulse("l", E_LEAD)]
    kinds = (("o", "op on op on"), ("u", "lp ln op on"), ("d", "op on lp ln"))
    cols = []
    for b in bands:
        bb = " ".join("vdd" if x else "0" for x in bits(b))
        for k, vc in enumerate(vcs):
            for kn, pins in kinds:
                n = f"{kn}_{b}{k}"
                body.append(f"vq{n} vq{n} 0 {vc:.6f}")
                body.append(f"xq{n} {pins} vdd 0 {bb} vq{n} bpq{n} bnq{n} tlq{n} thq{n} clq{n} chq{n} vdd 0 cpbias")
                cols.append(f"i(vq{n})")
    body += [".option klu method=trap itl1=1000 srcsteps=50",
             f".control\ntran 0.5p {tp + w + 0.1e-9:.4g} 0 4p\nwrdata pump.dat {' '.join(cols)}\n.endc"]
    run_deck("pump", "\n".join(body))
    t, v = load_wrdata("pump.dat", len(cols))
    base = (t >= 0.005e-9) & (t <= tp - E_LEAD - 0.005e-9)
    win = t >= tp - E_LEAD - 0.005e-9
    q = {}
    j = 0
    for b in bands:
        for k in range(PUMP_POINTS):
            for kn, _ in kinds:
                i = v[:, j]
                tw, iw = t[win], i[win] - float(np.mean(i[base]))
                q[(kn, b, k)] = float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw)))   # C into vcp
                j += 1
    pump = []
    for b in bands:
        for k in range(PUMP_POINTS):
            i_up = (q[("u", b, k)] - q[("o", b, k)]) / E_LEAD * 1e6
            i_dn = -(q[("d", b, k)] - q[("o", b, k)]) / E_LEAD * 1e6
            if not (i_up > 0 and i_dn > 0):
                die(f"pump current not positive at band {b}, Vc {vcs[k]:.4f} V: up {i_up:.2f}, dn {i_dn:.2f} uA")
            pump.append([b, vcs[k], i_up, i_dn, q[("o", b, k)] * 1e15])
    return pump


# ---------------------------------------------------------------- 4. wake step, loop capacitance
def hold_wake(lad):
    """cpbias and loopcap, vcp held at a level by an ideal switch (the locked loop) until standby; after
    STANDBY_NS of standby (bias and pump off, hold switch open, vcp left to cpbias) they wake with the
    pump off. The net vcap step of the cycle, the leakage droop left out."""
    vcs = [lad["vc_floor"] + (lad["vc_top"] - lad["vc_floor"]) * s for s in HOLD_POINTS]
    ts, tw = 2.5e-9, (2.5 + STANDBY_NS) * 1e-9
    tend = tw + 4e-9
    body = ["vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}",
            f"vaw aw 0 pwl(0 {{vdd}} {ts:.5g} {{vdd}} {ts + 20e-12:.5g} 0 {tw:.5g} 0 {tw + 20e-12:.5g} {{vdd}})",
            f"vsw sw 0 pwl(0 1 {ts - 0.1e-9:.5g} 1 {ts - 0.09e-9:.5g} 0)",
            ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e14"]
    for k, vc in enumerate(vcs):
        body += [f"vs{k} vs{k} 0 {vc:.6f}", f"s{k} vs{k} vcp{k} sw 0 swi",
                 f"xc{k} z zb z zb aw z z z z vcp{k} bp{k} bn{k} tl{k} th{k} cl{k} ch{k} vdd 0 cpbias",
                 f"xl{k} vcp{k} vcap{k} aw vdd 0 loopcap"]
    body += ["* numerical aids (the wake edge stalled without them, doc/notes/loop-wake-stall.md): 10 aF on",
             "* every node, and forced steps (a source's corners) across both edges of awake: 0.5 ps into",
             f"* standby, {WAKE_BK[0] * 1e12:g} ps for {WAKE_BK[0] * WAKE_BK[1] * 1e9:g} ns after wake",
             "vbk bk 0 pwl(0 0 " + " ".join(f"{te - 5e-12 + k * dt:.6g} {k % 2}"
                                            for te, n, dt in ((ts, 410, 0.5e-12), (tw, WAKE_BK[1], WAKE_BK[0]))
                                            for k in range(n)) + ")",
             "Rbk bk 0 1k",
             ".option klu method=trap itl1=1000 srcsteps=50 cshunt=1e-17",
             f".control\ntran 1p {tend:.5g} 0 50p\n"
             f"wrdata hold.dat {' '.join(f'v(vcap{k}) v(vcp{k})' for k in range(len(vcs)))}\n.endc"]
    run_deck("hold", "\n".join(body))
    t, v = load_wrdata("hold.dat", 2 * len(vcs))
    steps, drift = [], []
    for k in range(len(vcs)):
        before = float(np.interp(ts - 0.05e-9, t, v[:, 2 * k]))
        after = float(np.interp(tend - 0.1e-9, t, v[:, 2 * k]))
        steps.append((after - before) * 1e3)
        vcp = v[:, 2 * k + 1]
        drift.append(abs(float(np.interp(tw - 1e-9, t, vcp)) - float(np.interp(tw - 11e-9, t, vcp))) * 1e3)
    return vcs, steps, max(drift)


def vcrst_tau(lad):
    """cpbias and loopcap awake with the pump off, vcp held at vc_floor (where the search's vc_lo step
    leaves it) and released as vcrst rises: the 1/e time of vcp toward vc_top, and what is still
    missing after two logic cycles at 4.8 GHz input, the shortest VCRST (R4-2)."""
    t_rst, t_short = 1e-9, 2 * 32 / 4.8e9
    tend = t_rst + t_short + 1e-9
    body = ["vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}",
            f"vrst rst 0 pwl(0 0 {t_rst:.5g} 0 {t_rst + 20e-12:.5g} {{vdd}})",
            ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e14",
            f"vsf vsf 0 {lad['vc_floor']:.6f}", f"vsw sw 0 pwl(0 1 {t_rst - 0.1e-9:.5g} 1 {t_rst - 0.09e-9:.5g} 0)",
            "sf vsf vcpr sw 0 swi",
            "xcr z zb z zb vdd rst z z z vcpr bpr bnr tlr thr clr chr vdd 0 cpbias",
            "xlr vcpr vcapr vdd vdd 0 loopcap",
            ".option klu method=trap itl1=1000 srcsteps=50 cshunt=1e-17",
            f".control\ntran 2p {tend:.5g} 0 10p\nwrdata vcrst.dat v(vcapr) v(xcr.vtop)\n.endc"]
    run_deck("vcrst", "\n".join(body))
    t, v = load_wrdata("vcrst.dat", 2)
    v0 = float(np.interp(t_rst, t, v[:, 0]))
    top = float(np.interp(tend, t, v[:, 1]))
    if not top - v0 > 0.5 * (lad["vc_top"] - lad["vc_floor"]):
        die(f"vcrst: vcap starts at {v0:.4f} V, too near vc_top {top:.4f} V")
    cr = rising_edges(t, v[:, 0], v0 + (1 - math.exp(-1)) * (top - v0))
    cr = cr[cr > t_rst]
    if len(cr) < 1:
        die(f"vcrst: vcap did not reach 63 % of its step to vc_top in {t_short * 1e9:.1f} ns")
    short = (top - float(np.interp(t_rst + t_short, t, v[:, 0]))) / (top - v0)
    return (cr[0] - t_rst - 10e-12) * 1e9, 100 * short


def div2_restart():
    """div2 held for an odd and then an even count of ckin periods at 4.8 GHz, the wake bench's own deck
    (bench/wake.sp): 1 where q restarts off the ckin/2 grid it had before after either hold (R2-3), which
    the model then takes as a restart in the other parity, 0 where both restart on it."""
    with open(os.path.join(BENCH, "wake.sp")) as f:
        lines = f.read().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        die("bench/wake.sp does not end in .end")
    log = run_deck("div2", "\n".join(lines[1:-1]))             # its title and .end left out
    ok = [one(log, k, "div2") for k in ("parity_odd_ok", "parity_even_ok")]
    if any(x not in (0.0, 1.0) for x in ok):
        die(f"div2: parity flags {ok} are not 0 or 1")
    return 0 if all(ok) else 1


def cap_pole(band, vm):
    """Awake, pump off, at a band and Vc (the loop's lock): cpbias and loopcap with vcp released at vm and
    5 fC put on it (the loop capacitance), and a 10 mV Vc step from vm into cpbias with the thirteen cells'
    starve gates on bn and bp (the bias pole)."""
    bb = " ".join("vdd" if x else "z" for x in bits(band))
    tend = 2.5e-9
    body = ["vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}",
            ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e14",
            f"vsc vsc 0 {vm:.6f}", "vswc swc 0 pwl(0 1 0.3n 1 0.31n 0)", "sc vsc vcpc swc 0 swi",
            "ic 0 vcpc pwl(0 0 0.4n 0 0.41n 10u 0.9n 10u 0.91n 0)",
            f"xcc z zb z zb vdd z {bb} vcpc bpc bnc tlc thc clc chc vdd 0 cpbias",
            "xlc vcpc vcapc vdd vdd 0 loopcap",
            "* bias pole",
            f"vst vst 0 pwl(0 {vm:.6f} 0.1n {vm:.6f} 0.102n {vm + 0.01:.6f})",
            f"xst z zb z zb vdd z {bb} vst bpst bnst tls ths cls chs vdd 0 cpbias",
            *bias_load(NETLIST_TEXT, "bpst", "bnst"),
            ".option klu method=trap itl1=1000 srcsteps=50 cshunt=1e-17",
            f".control\ntran 1p {tend:.5g} 0 10p\nwrdata cap.dat v(vcpc) v(bnst)\n.endc"]
    run_deck("cap", "\n".join(body))
    t, v = load_wrdata("cap.dat", 2)
    c0, c1 = float(np.interp(0.39e-9, t, v[:, 0])), float(np.interp(0.95e-9, t, v[:, 0]))
    if not (c1 - c0 > 1e-3):
        die(f"the loop capacitance step is {1e3 * (c1 - c0):.3f} mV")
    c_loop = 10e-6 * 0.5e-9 / (c1 - c0)
    bn = v[:, 1]
    b0, b1 = float(np.interp(0.099e-9, t, bn)), float(np.interp(tend - 0.2e-9, t, bn))
    if abs(float(np.interp(tend - 0.4e-9, t, bn)) - b1) > 0.02 * abs(b1 - b0):
        die("bn still moves at the end of the bias-pole step")
    sel = (t > 0.1e-9) & (t < tend - 0.2e-9)
    sgn = 1.0 if b1 > b0 else -1.0
    cr = rising_edges(t[sel], sgn * bn[sel], sgn * (b0 + 0.632 * (b1 - b0)))
    if len(cr) < 1:
        die("bn did not reach 63 % of its step")
    return c_loop, (cr[0] - 0.101e-9) * 1e9


# ---------------------------------------------------------------- 5. the line
class LineTimeout(Exception):
    pass


def line_delays(name, lines, d_max_ps, holds=None):
    """lines: (band, vc). Each line from its own input through its own 300 Ohm, from an operating point with
    the input high: a falling edge, then, a hold later, the rising edge that is measured. Tap 0 to tap 8 is
    eight times the mean cell delay from tap 0 to tap 2 (ps per line). The falling edge leaves each band
    capacitor behind an open switch where the periodic line keeps it, and that charge moves the next edge:
    with the input's half period between the two edges, as in the periodic line, the delay is the running
    line's (band 3 at ff 0 C and 0.339 V read 243.9, 236.5, 232.2 and 229.5 ps with 150, 200, 250 and 320 ps
    of hold). holds: ps a line, by default 0.75 d_max_ps (the falling edge has settled at tap 2)."""
    td = 20e-12
    holds = [0.75 * d_max_ps] * len(lines) if holds is None else list(holds)
    if len(holds) != len(lines) or not all(h > 0 for h in holds):
        die(f"{name}: a hold a line, each positive: {holds}")
    tend = td + max(holds) * 1e-12 + 0.05e-9 + 0.7 * d_max_ps * 1e-12   # tap 2 comes 5/8 of D after the input
    body = [line_subckt(NETLIST_TEXT), "vdd vdd 0 {vdd}"]
    vecs = []
    for j, ((b, vc), h) in enumerate(zip(lines, holds)):
        t2 = td + h * 1e-12
        body.append(f"vip{j} ipd{j} 0 pwl(0 {{vdd}} {td:.5g} {{vdd}} {td + TR:.5g} 0 {t2:.6g} 0 {t2 + TR:.6g} {{vdd}})\n"
                    f"vin{j} ind{j} 0 pwl(0 0 {td:.5g} 0 {td + TR:.5g} {{vdd}} {t2:.6g} {{vdd}} {t2 + TR:.6g} 0)")
        body.append(f"Rip{j} ipd{j} ip{j} {RSRC}\nRin{j} ind{j} in{j} {RSRC}")
        body.append(f"vv{j} vc{j} 0 {vc:.6f}")
        body.append(f"xln{j} ip{j} in{j} vc{j} " + " ".join("vdd" if x else "0" for x in bits(b)) + " vdd lineb")
        vecs += [f"v(xln{j}.t{k}p)-v(xln{j}.t{k}n)" for k in range(3)]
    body.append(".option klu method=trap itl1=1000 srcsteps=50")
    body.append(f".control\ntran 1p {tend:.5g} 0 {LINE_TMAX:.3g}\nwrdata {name}.dat {' '.join(vecs)}\n.endc")
    run_deck(name, "\n".join(body))
    t, v = load_wrdata(f"{name}.dat", len(vecs))
    out = []
    for j, ((b, vc), h) in enumerate(zip(lines, holds)):
        t_from = td + h * 1e-12
        t_tap = []
        for k in range(3):
            r = rising_edges(t, v[:, 3 * j + k], 0.0)
            r = r[r > t_from]
            if len(r) == 0:
                raise LineTimeout(f"{name}: band {b} at Vc {vc:.4f} V has no rising edge at tap {k} within "
                                  f"{tend * 1e9:.2f} ns")
            t_tap.append(r[0])
            t_from = r[0]
        out.append((t_tap[2] - t_tap[0]) * 4e12)
    return out


# ---------------------------------------------------------------- block benches and tables
def line_points(name, lines, d_max, holds=None):
    """line_delays, once more with half as much wait again where an edge comes later than d_max."""
    try:
        return line_delays(name, lines, d_max, holds)
    except LineTimeout:
        try:
            return line_delays(name + "w", lines, 1.5 * d_max, holds)
        except LineTimeout as e:
            die(str(e))


def first_band(table, k_lo, target):
    """The search's rule: the lowest band whose delay at th_lo reaches target (it steps on vc_lo); None where
    none does."""
    return next((b for b in range(8) if table[(b, k_lo)] >= target), None)


def search_band(table, k_lo):
    """The band the search takes: the lowest whose delay at th_lo reaches T/2 (it steps on vc_lo); the
    run fails where none does (loop_mode fails it where that band reaches T/2 only inside its guard)."""
    target = 1e12 / FIN
    seen = [round(float(table[(b, k_lo)]), 1) for b in range(8)]
    band = first_band(table, k_lo, target)
    if band is None:
        die(f"no band reaches T/2 = {target:.1f} ps at th_lo: delays {seen} ps")
    print(f"# band search on the line table: delays at th_lo {seen} ps against T/2 = {target:.1f} ps")
    return band


def table_lock(table, vline, k_lo, target):
    """The band the search takes (the lowest whose delay at th_lo reaches target) and the Vc where that band's
    table reaches it, by interpolation; None where no band does."""
    band = first_band(table, k_lo, target)
    if band is None:
        return None, None
    d = [table[(band, k)] for k in range(len(vline))]
    return band, float(np.interp(-target, [-x for x in d], vline))


def block_tables():
    """The blocks at this corner. The model bench measures every band; the loop bench only the bands
    its search visits (all at th_lo), then its band over the range, its lock point and preset on the same
    line deck, and the pump in that band. The loop capacitance, the bias pole and the pump rails are taken
    at a lock point: the loop bench's own, the model bench's at 4.0 GHz input (the middle of the range)."""
    lad, leak = dc_tables()
    phase_cpu("ladder, hold leakage")
    reset_ps = detector_reset()
    if MODE == "model":                                 # the samplers act through the logic: none in the loop run
        early_off, late_off = sampler_offsets()
    phase_cpu("detector reset, sampler offsets")
    if MODE == "model":                                 # standby: the model bench's wake runs only
        vh, wake, vcp_drift = hold_wake(lad)
        phase_cpu("wake step")
        rst_tau, rst_short = vcrst_tau(lad)             # the logic's Vc reset: its runs alone
        phase_cpu("Vc reset")
        slip = div2_restart()                          # div2's restart after standby: the wake runs
        phase_cpu("div2 restart")
    span = lad["vc_top"] - lad["vc_floor"]
    vline = [lad["vc_floor"] + s * span for s in LINE_POINTS]
    vline[1], vline[3] = lad["th_lo"], lad["th_hi"]
    if MODE == "model":                                 # the wake step takes vcap up to 8 mV below vc_floor
        vline.insert(0, lad["vc_floor"] - LINE_BELOW)
    k_lo = vline.index(lad["th_lo"])
    table = {}
    lock = None
    if MODE == "model":
        # from the top of the range down: each run waits 35 % past the longest delay of the run before, and
        # each line's hold is its own delay, as where the loop locks on it (D = T/2): at the top from a first
        # run, below it from the two points above (their ratio carried one step on)
        bands = list(range(8))
        d_max = LINE_DMAX_PS
        top = len(vline) - 1
        first = line_points("line_hold", [(b, vline[top]) for b in bands], d_max)
        holds, worst = first, 0.0
        for k in reversed(range(len(vline))):
            lines = [(b, vline[k]) for b in bands]
            d = line_points(f"line{k}", lines, max(d_max, 1.1 * max(holds)), holds)
            if max(abs(h - x) / x for h, x in zip(holds, d)) > HOLD_TOL:     # again, each on its own delay
                holds = d
                d = line_points(f"line{k}h", lines, max(d_max, 1.1 * max(holds)), holds)
            worst = max(worst, max(abs(h - x) / x for h, x in zip(holds, d)))
            for b in bands:
                table[(b, k)] = d[b]
            d_max = 1.35 * max(d)
            grow = [d[b] / table[(b, k + 1)] if k < top else 1.0 for b in bands]
            holds = [d[b] * g for b, g in zip(bands, grow)]
        print(f"line_hold_err_pct = {100 * worst:.2f}")      # the worst hold against its line's delay
        phase_cpu("line table")
        at_band, at_vc = table_lock(table, vline, k_lo, 1e12 / F_MODEL)
        if at_band is None:
            die(f"no band reaches T/2 at {F_MODEL / 1e9:.1f} GHz on the line table")
    else:
        half = 1e12 / FIN                               # every line deck holds half the reference's period
        d = line_points("line_lo", [(b, vline[k_lo]) for b in range(8)], LINE_DMAX_PS, [half] * 8)
        for b in range(8):
            table[(b, k_lo)] = d[b]
        band = search_band(table, k_lo)
        bands = [band]
        rest = [k for k in range(len(vline)) if k != k_lo]
        # the floor lies below th_lo by a guard: its delay is within 35 % of th_lo's
        d = line_points("line_band", [(band, vline[k]) for k in rest], 1.35 * table[(band, k_lo)], [half] * len(rest))
        for k, x in zip(rest, d):
            table[(band, k)] = x
        phase_cpu("line table")
        lock = lock_point(lad, vline, table, band)
        at_band, at_vc = band, lock["vc_lock"]
    c_loop, bias_tau = cap_pole(at_band, at_vc)
    phase_cpu("loop capacitance, bias pole")
    try:
        # at the lock band, Vc and reference, both pulses on for the detector's own reset width; pulses from
        # the detector itself cost 11 CPU-minutes a run (its flops at 5 ps steps over 44 periods)
        rails = rail_block(run_deck, load_wrdata, lad, VDD, NETLIST_TEXT, band=at_band, vc=at_vc,
                           t_ref=2 / (FIN if MODE == "loop" else F_MODEL), width=reset_ps * 1e-12)
    except RailError as e:
        die(f"rail bench: {e}")
    phase_cpu("pump rails")
    if MODE == "model":                                 # the servo's state for cold lock and wake (S-13)
        try:
            servo_rows, servo_figs = servo_measure(vline, table, k_lo)
        except (BenchError, OSError, ValueError) as e:
            die(f"servo runs: {e}")
        phase_cpu("servo state")
    pump = pump_tables(lad, reset_ps, bands)
    phase_cpu("pump currents, overlap charge")

    write_table("pump.csv", ["band", "vc_v", "i_up_ua", "i_dn_ua", "q_ovl_fc"],
                [[r[0], f"{r[1]:.6f}", f"{r[2]:.4f}", f"{r[3]:.4f}", f"{r[4]:.6f}"] for r in pump])
    # leakage from the DC sweep (floor, mid, top) and wake steps at the same three levels
    if MODE == "model":
        write_line(bands, {b: [(vline[k], table[(b, k)]) for k in range(len(vline))] for b in bands})
        if len(leak) != len(HOLD_POINTS) or any(abs(a[0] - b) > 1e-4 for a, b in zip(leak, vh)):
            die("hold leakage and wake points differ in Vc")
        write_table("hold.csv", ["vc_v", "i_leak_na", "wake_step_mv"],
                    [[f"{vh[k]:.6f}", f"{leak[k][1]:.5f}", f"{wake[k]:.4f}"] for k in range(len(vh))])
    blocks = [("vdd_v", VDD), ("temp_c", TEMP), ("vc_floor_v", lad["vc_floor"]), ("vc_top_v", lad["vc_top"]),
              ("th_lo_v", lad["th_lo"]), ("th_hi_v", lad["th_hi"]), ("c_loop_f", c_loop), ("reset_ps", reset_ps),
              ("bias_tau_ns", bias_tau), ("blocks_band", at_band), ("blocks_vc_v", at_vc)]
    if MODE == "model":
        blocks += [("early_offset_ps", early_off), ("late_offset_ps", late_off), ("vcrst_tau_ns", rst_tau),
                   ("div2_slip", slip)]
    blocks += sorted(rails.items())
    if MODE == "model":
        blocks += servo_rows
    write_table("blocks.csv", ["name", "value"], [[n, f"{v:.6g}"] for n, v in blocks])
    for n, v in blocks:
        print(f"{n} = {v:.6g}")
    if MODE == "model":
        for n, v in servo_figs:                              # the servo runs' own figures, beside its rows
            print(f"{n} = {v:.6g}")
        print(f"standby_vcp_drift_mv = {vcp_drift:.3f}")     # vcp's move over the last 10 ns of standby
        print(f"vcrst_short_pct = {rst_short:.3f}")          # of the step, left after two cycles at 4.8 GHz
    return lad, vline, table, pump, c_loop, bands, lock, rails


def write_line(bands, points):
    """line.csv from (Vc, delay) points per band; a point within MERGE_V of a later one is left out."""
    rows = []
    for b in bands:
        kept = []
        for v, d in points[b]:                               # later points (nearer the lock) win
            kept = [p for p in kept if abs(p[0] - v) >= MERGE_V] + [(v, d)]
        rows += [[b, f"{v:.6f}", f"{d:.3f}"] for v, d in sorted(kept)]
    write_table("line.csv", ["band", "vc_v", "delay_ps"], rows)


def model_params(band=None):
    """fit.py on this run's tables; fails plainly when the fit or the model is not built."""
    if not os.path.exists(FIT):
        die("model not built: bench/fit.py is missing")
    if not os.access(MODEL, os.X_OK):
        die(f"model not built: {MODEL} is missing (make -C model)")
    out = os.path.join(WORK, "params.json")
    # the loop bench: no standby (no hold table) and one band
    flags = [] if MODE == "model" else ["--no-hold", "--band", str(band)]
    p = subprocess.run([sys.executable, FIT] + flags + [TABLES, out], capture_output=True, text=True)
    with open(os.path.join(WORK, "fit.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or not os.path.exists(out):
        die(f"fit.py failed (exit {p.returncode}); see fit.log")
    return out


def run_model(params, args, name):
    p = subprocess.run([MODEL, "--params", params] + args, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(WORK, name + ".log"), "w") as f:
        f.write(" ".join([MODEL, "--params", params] + args) + "\n" + log)
    if p.returncode != 0:
        die(f"the model failed in {name} (exit {p.returncode}); see {name}.log")
    return log


def trace_tau(t_ns, err_ps):
    """1/e settling time (ns) of a phase-error trace toward its final value (bench/measure.py step_tau):
    the detector's wait left out, the final value the mean of the last N_LAST cycles; the same on the
    transistors' trace and the model's."""
    try:
        return step_tau(t_ns, err_ps, N_WAIT, N_LAST)
    except ValueError as e:
        die(f"settling time of an error trace: {e}")


# ---------------------------------------------------------------- model mode
def model_mode():
    block_tables()
    params = model_params()
    cold, wake, bands, unlocked = {}, {}, {}, []
    # the servo's equilibrium at either end of its range (S-13), and its state at power-up, tp = tn (zero) or
    # at that equilibrium (eq, a reset while running: Cs holds it); each row takes the worst
    for s in SERVO_ENDS:
        for f in (3.2e9, 4.0e9, 4.8e9):
            for x0 in SERVO_STARTS:
                tag = f"{f / 1e9:.1f}g_{s}_{x0}"
                log = run_model(params, ["--run", "cold", "--fin", f"{f:.6g}", "--servo", s, "--servo-start", x0],
                                f"cold_{tag}")
                cold[(f, s, x0)] = one(log, "cold_lock_us", f"cold_{tag}")
                bands[(f, s, x0)] = one(log, "band", f"cold_{tag}")
                print(f"cold_band_{tag} = {bands[(f, s, x0)]:.0f}")
                if one(log, "locked", f"cold_{tag}") != 1:
                    unlocked.append(f"{f / 1e9:.1f} GHz with the servo toward its {s} end from {x0}")
            tag = f"{f / 1e9:.1f}g_{s}"
            log = run_model(params, ["--run", "wake", "--fin", f"{f:.6g}", "--servo", s,  # the folder keeps the trace
                                     "--trace", os.path.join(WORK, f"wake_{tag}.csv")], f"wake_{tag}")
            wake[(f, s)] = one(log, "wake_settle_ns", f"wake_{tag}")
    phase_cpu("fit and model")
    print("# cold_lock_us and wake_settle_ns come from the model (build/model/haktap_model), fitted by "
          "bench/fit.py to this run's block tables; worst of 3.2, 4.0 and 4.8 GHz input, of the servo's "
          "equilibrium at either end of its range (lo: tp - tn low, hi: high) and, for cold lock, of its state at "
          "power-up (zero: tp = tn, eq: at that equilibrium)")
    for s in SERVO_ENDS:
        for f in (3.2e9, 4.0e9, 4.8e9):
            for x0 in SERVO_STARTS:
                print(f"cold_lock_{f / 1e9:.1f}g_{s}_{x0}_us = {cold[(f, s, x0)]:.4f}")
            print(f"wake_settle_{f / 1e9:.1f}g_{s}_ns = {wake[(f, s)]:.3f}")
        print(f"cold_lock_{s}_us = {max(v for k, v in cold.items() if k[1] == s):.4f}")
        print(f"wake_settle_{s}_ns = {max(v for k, v in wake.items() if k[1] == s):.3f}")
    # each input's worst case, its band and its wake trace under the plain names (wake_F.csv, wake_F.log)
    for f in (3.2e9, 4.0e9, 4.8e9):
        g = f"{f / 1e9:.1f}"
        kc = max((k for k in cold if k[0] == f), key=lambda k: cold[k])
        kw = max((k for k in wake if k[0] == f), key=lambda k: wake[k])
        print(f"cold_lock_{g}g_us = {cold[kc]:.4f}")
        print(f"cold_band_{g}g = {bands[kc]:.0f}")
        print(f"wake_settle_{g}g_ns = {wake[kw]:.3f}")
        for ext in ("csv", "log"):
            shutil.copyfile(os.path.join(WORK, f"wake_{g}g_{kw[1]}.{ext}"), os.path.join(WORK, f"wake_{g}.{ext}"))
    if unlocked:
        die(f"the model does not lock from cold at {', '.join(unlocked)}: no cold_lock_us")
    print(f"cold_lock_us = {max(cold.values()):.4f}")
    print(f"wake_settle_ns = {max(wake.values()):.3f}")


# ---------------------------------------------------------------- loop mode
def interp_pump(pump, band, vc):
    """Pump currents at vc, held flat over the 5 mV between the table's ends and the clamp levels."""
    rows = sorted((r for r in pump if r[0] == band), key=lambda r: r[1])
    v = [r[1] for r in rows]
    if not (v[0] - PUMP_INSET - 1e-6 <= vc <= v[-1] + PUMP_INSET + 1e-6):
        die(f"Vc {vc:.4f} V is outside the pump table")
    return (float(np.interp(vc, v, [r[2] for r in rows])), float(np.interp(vc, v, [r[3] for r in rows])))


def lock_lines(name, lines, target):
    """Line delays at this reference's lock, half its period between the edges; a missing edge fails the run."""
    try:
        return line_delays(name, lines, target + 60, [target] * len(lines))
    except LineTimeout as e:
        die(str(e))


def lock_point(lad, vline, table, band):
    """The lock point and the preset on the line deck: from the table, then two lines 5 mV apart about it
    (at 2 ps steps), then secant steps. Every line run's (Vc, delay) is kept for the model's table, so that
    the model interpolates the line near the lock over measured points, not across a fifth of the range."""
    T = 2.0 / FIN
    target = T / 2 * 1e12
    k_hi = vline.index(lad["th_hi"])
    if table[(band, k_hi)] > target:
        die(f"band {band} reaches T/2 = {target:.1f} ps only inside its short-delay guard or not at all: "
            f"{table[(band, k_hi)]:.1f} ps at th_hi, {table[(band, len(vline) - 1)]:.1f} ps at vc_top")
    vt = list(vline)
    dt = [table[(band, k)] for k in range(len(vline))]
    runs = []                                        # (Vc, delay) of every line run near the lock

    def on_table(d_ps):
        return float(np.interp(-d_ps, [-x for x in dt], vt))
    guess = centre = on_table(target)
    for it in range(2):                                # again about the lock point where it moved 4 mV
        v1, v2 = max(centre - 0.005, lad["vc_floor"]), min(centre + 0.005, lad["vc_top"])
        d1, d2 = lock_lines(f"gain{it}", [(band, v1), (band, v2)], target)
        runs += [(v1, d1), (v2, d2)]
        kdl = -(d2 - d1) / (v2 - v1)
        if not (kdl > 0):
            die(f"line gain at lock is not positive ({kdl:.1f} ps/V)")
        vc_lock = v1 + (d1 - target) / kdl
        if abs(vc_lock - centre) < 0.004:
            break
        centre = vc_lock
    # preset OFFSET_PS slow (lower Vc), or as far fast where that would leave the range: its Vc from the
    # table's shape, moved as far as the lock point moved from the table's, then secant steps
    sign = -1 if on_table(target + OFFSET_PS) + vc_lock - guess > lad["vc_floor"] + 0.002 else 1
    want = target - sign * OFFSET_PS
    vc_pre = on_table(want) + vc_lock - guess
    for it in range(3):
        if not (lad["vc_floor"] <= vc_lock <= lad["vc_top"] and lad["vc_floor"] <= vc_pre <= lad["vc_top"]):
            die(f"the lock point {vc_lock:.4f} V or the preset {vc_pre:.4f} V left [vc_floor, vc_top]")
        dl, dp = lock_lines(f"lock{it + 2}", [(band, vc_lock), (band, vc_pre)], target)
        runs += [(vc_lock, dl), (vc_pre, dp)]
        ok_lock, ok_pre = abs(dl - target) <= 1.0, abs(dp - want) <= 3.0
        if ok_lock and ok_pre:
            break
        k_pre = -(dp - dl) / (vc_pre - vc_lock)
        if not ok_pre:
            vc_pre += (dp - want) / k_pre
        if not ok_lock:
            vc_lock += (dl - target) / kdl
            vc_pre += (dl - target) / kdl
    else:
        die(f"the lock point or preset was not found: {dl:.2f} ps at {vc_lock:.4f} V, {dp:.2f} ps at "
            f"{vc_pre:.4f} V against {target:.1f} and {want:.1f} ps")
    if not (lad["vc_floor"] <= vc_pre <= lad["vc_top"]):
        die(f"the preset Vc {vc_pre:.4f} V is outside [vc_floor, vc_top]")
    phase_cpu("lock point")
    return dict(vc_lock=vc_lock, vc_pre=vc_pre, kdl=kdl, dl=dl, dp=dp, want=want, runs=runs)


def line_with_offsets(band, vline, table, lock, off_pre, off_lock):
    """The model's line table for the loop run: the line deck's points over the range and near the lock, each
    moved by the core's own offset from the line deck (off_pre at the preset, off_lock at the lock, linear
    between them and held beyond), so that at both points the table gives the core's d8b against p0."""
    v0, v1 = lock["vc_pre"], lock["vc_lock"]

    def off(v):
        return off_pre + (off_lock - off_pre) * min(max((v - v0) / (v1 - v0), 0.0), 1.0)
    pts = [(vline[k], table[(band, k)]) for k in range(len(vline))] + lock["runs"]
    write_line([band], {band: [(v, d + off(v)) for v, d in pts]})


def loop_mode():
    lad, vline, table, pump, c_loop, bands, lock, rails = block_tables()
    band = bands[0]
    T = 2.0 / FIN
    target = T / 2 * 1e12
    vc_lock, vc_pre, kdl = lock["vc_lock"], lock["vc_pre"], lock["kdl"]
    i_up, i_dn = interp_pump(pump, band, vc_lock)
    a = kdl * 1e-12 * 0.5 * (i_up + i_dn) * 1e-6 / c_loop
    print(f"band = {band}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"kdl_ps_per_v = {kdl:.1f}")
    print(f"i_pump_ua = {0.5 * (i_up + i_dn):.3f}")
    print(f"loop_gain_a = {a:.4f}")        # a = Kdl I / C at the lock point
    print(f"vc_preset_v = {vc_pre:.4f}")
    print(f"preset_offset_ps = {lock['dp'] - target:.2f}")    # on the line deck
    if not (0 < a < 1):
        die(f"loop gain a = {a:.3f} is not a first-order loop's")
    servo_ic, sv = servo_preset(band, vc_lock, T)
    # the model's step on the line deck's table moved by the core's offset at the lock (the preset's is not
    # known before the core run): its settling, with the rails' lag and the bias pole, predicts the core's
    off_lock = sv["err_lock"] + target - lock["dl"]
    line_with_offsets(band, vline, table, lock, off_lock, off_lock)
    a_model = 1 - math.exp(-T / (model_step(band, vc_pre, "model_predict")["tau_ns"] * 1e-9))
    a_slow = min(a, a_model)
    print(f"loop_gain_a_model_predict = {a_model:.4f}")      # the model's settling before the core run
    # cycles: the preset error settled to 0.1 ps at the slower of the product and the model's settling, and
    # 4 cycles of margin
    n_settle = int(math.ceil(math.log(OFFSET_PS / 0.1) / -math.log(1 - a_slow))) + 4
    n_settle = min(max(n_settle, 20), 70)             # at least 20: the rails' slow mode (loop-core-settling.md)
    n_run = n_settle + N_LAST + 1
    core_figures(band, vline, table, lock, T, n_run, servo_ic, sv, a, c_loop, 0.5 * (i_up + i_dn), rails)


def preset_ic(band, vc_pre):
    """Every node of cpbias, loopcap and the detector for the core's .ic (from uic, a detector at 0 V
    turned both pump switches on and moved vcp 30 mV at once). The detector's idle state comes from a
    short transient: awake rises, ref counts its 8 edges with en low, then rests low (its operating
    point alone fails at ff 0 C, doc/notes/loop-preset-op-ff.md). cpbias and loopcap come from an
    operating point with vcp held at the preset and the detector's idle outputs as sources."""
    T = 1 / F_HI
    n_ref = PFD_COUNT + 2
    t_end = 0.2e-9 + (n_ref + 1) * T + 0.3e-9
    body = (clock("ref", "ref", T, 0.2e-9, n_ref) +
            "vdd vdd 0 pwl(0 0 20p {vdd})\nvaw awake 0 pwl(0 0 0.1n 0 0.115n {vdd})\n"
            "xpfd ref 0 0 awake up upb dn dnb done vdd 0 pfd\n"
            "cup up 0 1f\ncupb upb 0 1f\ncdn dn 0 1f\ncdnb dnb 0 1f\n"
            f".option method=trap\n.control\ntran 1p {t_end:.5g} {t_end - 5e-12:.5g} 2p uic\n"
            "set filetype=ascii\nwrite pfdidle.raw\n.endc")
    run_deck("pfdidle", body)
    ic = {}
    for n, v in last_point("pfdidle.raw").items():
        if n.startswith("xpfd.") or n in ("up", "upb", "dn", "dnb", "done"):
            ic[n] = v
    if not (ic.get("up", 1) < 0.1 * VDD and ic.get("dn", 1) < 0.1 * VDD and ic.get("upb", 0) > 0.9 * VDD
            and ic.get("dnb", 0) > 0.9 * VDD):
        die(f"the detector's idle preset has up or dn on: {[ic.get(n) for n in ('up', 'upb', 'dn', 'dnb')]}")
    b = " ".join("vdd" if x else "0" for x in bits(band))
    nl = "\n"
    body = f"""vdd vdd 0 {{vdd}}
vvc vcp 0 {vc_pre:.6f}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xcp up upb dn dnb vdd 0 {b} vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
xlc vcp vcap vdd vdd 0 loopcap
* the thirteen cells' starve gates on bn and on bp, from the netlist's own cell
{nl.join(bias_load(NETLIST_TEXT, "bp", "bn"))}
.option itl1=1000 srcsteps=50
.control
op
print all
.endc"""
    log = run_deck("preset", body, nodeset=bias_nodeset(vc_pre, VDD, "xcp", "bp", "bn"))
    for l in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", l)
        if not m:
            continue
        n, v = m.group(1).lower(), float(m.group(2))
        if n.startswith(("xcp.", "xlc.")) or n in ("bp", "bn", "th_lo", "th_hi", "cl_lo", "cl_hi"):
            ic[n] = v
    for n in ("bp", "bn", "th_lo", "th_hi", "up", "upb", "dn", "dnb"):
        if n not in ic:
            die(f"the preset has no {n}")
    return ic


def last_point(name):
    """The last point of an ngspice ascii raw file: node name (v() stripped, lower case) to value."""
    try:
        lines = open(os.path.join(WORK, name)).read().splitlines()
    except OSError as e:
        die(f"{name} not read: {e}")
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        die(f"{name} is not an ngspice ascii raw file")
    names = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        w = l.split()
        if len(w) < 3:
            die(f"{name}: variable line {l!r} not read")
        n = w[1].lower()
        names.append(n[2:-1] if n.startswith("v(") and n.endswith(")") else n)
    vals = [l.split()[-1] for l in lines[ival + 1:] if l.strip()]
    if len(vals) < nvar or len(vals) % nvar:
        die(f"{name}: {len(vals)} values for {nvar} variables")
    try:
        last = [float(x) for x in vals[-nvar:]]
    except ValueError:
        die(f"{name}: a value is not a number")
    return dict(zip(names, last))


def kit_cell(name):
    """A kit cell's netlist (deck.kit_cell); a missing cell ends the run."""
    try:
        return deck_kit_cell(name)
    except (OSError, ValueError) as e:
        die(str(e))


def core_subckt():
    """circuit/haktap_core.sp without its .include lines: the leaf blocks come from SIGNOFF_NETLIST, and
    a kit cell that only the assembly uses (the logic clock's buffers) from the kit."""
    text = open(os.path.join(ROOT, "circuit", "haktap_core.sp")).read()
    body = [l for l in text.splitlines() if not l.lower().startswith(".include")]
    netlist = open(NETLIST).read().lower()
    cells = sorted({l.split()[-1] for l in body if l[:1].lower() == "x" and l.split()[-1].endswith("_ASAP7_75t_R")})
    extra = [kit_cell(c) for c in cells if f".subckt {c.lower()} " not in netlist]
    return "\n".join(extra + body)


def core_deck(band, vc, ic, T, t_stop, control, servo_ic=None, vd=None, vd_step=None, servo_rel=None):
    """The core on transistors from the preset ic (preset_ic at vc), vcp held at vc through the detector's
    wait and released as it is enabled; with vd, vcp held and the detector off throughout, and the servo's
    Cs replaced by a source holding tp - tn at vd; servo_ic (tp, tn) presets the servo's state, held by
    ideal switches until servo_rel (the line's first edges from .ic make pulses of hundreds of ps, and its
    bias settles over about ten cycles, which a running line never shows a settled servo); vd_step (t, v)
    steps the held tp - tn to v at t."""
    # steps of at most 2 ps (and T/200) throughout, settling included: the window comparator's latch
    # and div2's input stage stall above (doc/notes/vcmon-latch-timestep.md, loop-ff-timestep.md;
    # 2.5 ps stalled at ff, 3.2 GHz, 10.5 ns in, in a CI run)
    tmax = min(2.0e-12, T / 200)
    b = bits(band)
    ph = " ".join(f"p{k}" for k in range(16))
    icl = " ".join(f"v(xcore.{n})={v:.6f}" for n, v in sorted(ic.items()))
    t_rel = N_WAIT * T if vd is None else 2 * t_stop
    held = core_subckt()
    if held.count(".ends haktap_core") != 1:
        die("circuit/haktap_core.sp: no single '.ends haktap_core' for the preset switch")
    held = held.replace(".ends haktap_core", "Spre vcp pre_v pre_on 0 swpre\n.ends haktap_core")
    inst = [l for l in held.splitlines() if l.split()[:1] == ["xsv"] and l.split()[-1] == "servo"]
    if len(inst) != 1:
        die("circuit/haktap_core.sp: no single servo instance xsv for the bench's copy")
    try:
        ports, body = subckt(NETLIST_TEXT, "servo")
        if vd is not None:
            ports, body = held_servo({"servo": (ports, body)}, vd, vd_step)["servoh"]
    except (ValueError, BenchError) as e:
        die(f"the servo's copy: {e}")
    if vd is not None or servo_ic is not None:
        name = "servoh" if vd is not None else "servop"
        if servo_ic is not None:
            icl += f" v(xcore.xsv.tp)={servo_ic[0]:.6f} v(xcore.xsv.tn)={servo_ic[1]:.6f}"
            body = body + ["Sptp tp sv_tp sv_on 0 swpre", "Sptn tn sv_tn sv_on 0 swpre"]
            t_sv = t_rel if servo_rel is None else servo_rel
            held = (f".global sv_tp sv_tn sv_on\nvsvp sv_tp 0 {servo_ic[0]:.6f}\nvsvn sv_tn 0 {servo_ic[1]:.6f}\n"
                    f"vsvo sv_on 0 pwl(0 1 {t_sv:.5g} 1 {t_sv + 5e-12:.5g} 0)\n" + held)
        held = "\n".join([f".subckt {name} {ports}"] + body + [f".ends {name}"]) + "\n" + \
            held.replace(inst[0], inst[0].rsplit(None, 1)[0] + f" {name}")
    if SEED is not None:
        # every device of the core with its group's offset under SEED, drawn as the spacing bench draws
        # them; the copy keeps the name haktap_core (pin_wires leaves the core's pins to it) and the
        # instance names, so every .ic, probe and source path stands
        try:
            subs = read_subckts(NETLIST_TEXT + "\n" + held)
            copies, tally, missing = [], {}, set()
            top = mismatch.offset_copy(subs, "haktap_core", "xcore", subs["haktap_core"][0].split(),
                                       mismatch.seeded(SEED), copies, tally, missing)
        except (KeyError, ValueError, BenchError) as e:
            die(f"the core's copy with seed {SEED}: {e}")
        if missing:
            die(f"the core's copy with seed {SEED}: no netlist for {sorted(missing)}, whose devices would draw nothing")
        head = f".subckt {top} "
        if not (copies[-1].startswith(head) and copies[-1].endswith(f"\n.ends {top}")):
            die(f"the core's copy with seed {SEED}: {top} is not the last copy")
        copies[-1] = ".subckt haktap_core " + copies[-1][len(head):-len(top)] + "haktap_core"
        kept, inside = [], False
        for l in joined_lines(held):
            w = l.split()[:2]
            inside = inside or w == [".subckt", "haktap_core"]
            if not inside:
                kept.append(l)
            inside = inside and w != [".ends", "haktap_core"]
        held = "\n".join(kept + copies)
        print(f"mismatch_seed = {SEED}")
        print(f"mismatch_devices = {len(tally)}")               # one draw each: parallel parts merged (R5-1)
        print(f"mismatch_device_lines = {sum(tally.values())}")
    if vd is not None:
        enable = "ven pfd_en 0 0"
    else:
        enable = f"ven pfd_en 0 pwl(0 0 {N_WAIT * T:.5g} 0 {N_WAIT * T + 20e-12:.5g} {{vdd}})"
    return f"""
* bench: vcp held at the preset by an ideal switch through the detector's wait, released as it is enabled
.global pre_v pre_on
.model swpre sw vt=0.5 vh=0.01 ron=10 roff=1e14
vpre pre_v 0 {vc:.6f}
vpon pre_on 0 pwl(0 1 {t_rel:.5g} 1 {t_rel + 5e-12:.5g} 0)
{held}
vdd vdd 0 {{vdd}}
* the lanes' clock from a 300 Ohm driver (an ideal source into div2's input stalled ngspice at ff 0 C)
{clock("ck", "ckin", 1 / FIN, 0).rstrip()}
vb0 b0 0 {b[0] * VDD}
vb1 b1 0 {b[1] * VDD}
vb2 b2 0 {b[2] * VDD}
vrst vcrst 0 0
* the detector enabled once the line has settled from .ic (its own count is preset done)
{enable}
vaw awake 0 {{vdd}}
xcore ckin b0 b1 b2 vcrst pfd_en awake {ph} early late vc_lo vc_hi clamp_lo clamp_hi clk_logic vdd 0 haktap_core
.ic v(vdd)={VDD} v(xcore.vcp)={vc:.6f} v(xcore.vcap)={vc:.6f}
+ {icl}
* cshunt: 10 aF on every node, a numerical aid without which the start from .ic stalls at ff 0 C
.option klu method=trap cshunt=1e-17
.control
tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g} uic
{control}
.endc
"""


def window_errors(t, p0, d8b, a, b):
    """d8b against p0 (ps) for every p0 rising edge in [a, b)."""
    half = VDD / 2
    r_p0, r_fb = rising_edges(t, p0, half), rising_edges(t, d8b, half)
    r = r_p0[(r_p0 >= a) & (r_p0 < b)]
    if len(r) < 1 or len(r_fb) < 1:
        die(f"no p0 edge with its d8b edge in {a * 1e9:.3f}-{b * 1e9:.3f} ns")
    return pair_errors_ps(r, r_fb)


def servo_preset(band, vc_lock, T):
    """The servo's state for the loop run (S-12): its zero-charge tp - tn on the loop's own deck, the core at
    the lock point with vcp held and the detector off, tp - tn held at 0 until the line has settled from .ic
    (SERVO_READ cycles), then stepped to SERVO_VD; the mean charge a cycle through the held source over
    SERVO_CYCLES cycles before the step and after a cycle past it, zero on the line through both. The preset
    (tp, tn) with the common mode there, and the figures; with them the core's own d8b against p0 at the lock
    Vc with the servo at that zero (R5-2), from the same two windows."""
    ic = preset_ic(band, vc_lock)
    t0 = (SERVO_READ - SERVO_CYCLES) * T
    ts = SERVO_READ * T
    t1, t2 = ts + T, ts + (1 + SERVO_CYCLES) * T
    control = "\n".join(
        [f"meas tran q{k} avg i(v.xcore.xsv.vhold) from={a:.6g} to={b:.6g}\n"
         f"meas tran cp{k} avg v(xcore.xsv.tp) from={a:.6g} to={b:.6g}\n"
         f"meas tran cn{k} avg v(xcore.xsv.tn) from={a:.6g} to={b:.6g}" for k, (a, b) in enumerate(((t0, ts), (t1, t2)))]
        + ['echo "servo_held = $&q0 $&cp0 $&cn0 $&q1 $&cp1 $&cn1"', "wrdata servo_held.dat v(p0) v(xcore.d8b)"])
    log = run_deck("servo_held", core_deck(band, vc_lock, ic, T, t2, control, vd=0.0, vd_step=(ts, SERVO_VD)))
    h = numbers(log, "servo_held", 6, "servo_held")
    got = [(vd, h[3 * k] * T * 1e18, (h[3 * k + 1] + h[3 * k + 2]) / 2) for k, vd in enumerate((0.0, SERVO_VD))]
    (v0, q0, cm0), (v1, q1, cm1) = got
    if q1 == q0:
        die("the servo's held charge does not move with tp - tn")
    vd = v0 - q0 * (v1 - v0) / (q1 - q0)
    cm = cm0 + (cm1 - cm0) * (vd - v0) / (v1 - v0)
    if abs(vd) > 0.1:
        die(f"the servo's zero-charge tp - tn {vd:+.4f} V lies outside +-0.1 V")
    t, c = load_wrdata("servo_held.dat", 2)
    e0 = float(np.mean(window_errors(t, c[:, 0], c[:, 1], t0, ts)))
    e1 = float(np.mean(window_errors(t, c[:, 0], c[:, 1], t1, t2)))
    err_lock = e0 + (e1 - e0) * (vd - v0) / (v1 - v0)
    phase_cpu("servo preset")
    return (cm + vd / 2, cm - vd / 2), dict(vd=vd, q0=q0, q1=q1, cm=cm, err_lock=err_lock)


def model_step(band, vc, name):
    """The model fitted to this run's tables, its phase step from (band, vc): its printed figures and its trace."""
    params = model_params(band)
    trace = os.path.join(WORK, name + ".csv")
    log = run_model(params, ["--run", "step", "--fin", f"{FIN:.6g}", "--band", str(band), "--vc", f"{vc:.6f}",
                             "--trace", trace], name)
    out = {k: one(log, k, name) for k in ("tau_ns", "t_release_ns", "start_err_ps", "final_err_ps", "vc_final_v")}
    try:
        with open(trace) as f:
            rows = list(csv.DictReader(f))
        out["t_ns"] = [float(r["time_ns"]) for r in rows]
        out["err_ps"] = [float(r["error_ps"]) for r in rows]
        out["vc_v"] = [float(r["vc_v"]) for r in rows]
    except (OSError, KeyError, ValueError) as e:
        die(f"the model's step trace {name}.csv is not read: {e}")
    return out


def gains(err, vc, k0, what):
    """measure.step_gains on a run's per-cycle errors and Vc; a run it can't read fails."""
    try:
        return step_gains(err, vc, k0, N_LAST)
    except ValueError as e:
        die(f"the {what}'s gains: {e}")


def core_figures(band, vline, table, lock, T, n_run, servo_ic, sv, a, c_loop, i_pump, rails):
    vc_pre, vc_lock = lock["vc_pre"], lock["vc_lock"]
    target = T / 2 * 1e12
    ic = preset_ic(band, vc_pre)
    t_stop = (N_WAIT + 2 + n_run) * T
    t_end = t_stop - T / 10                          # a measure at the run's very end can lie past its last point
    control = (f'wrdata core.dat v(p0) v(xcore.d8b) {" ".join(f"v(p{k})" for k in range(1, 16))} v(xcore.vcp) i(vdd)\n'
               f"meas tran sp0 find v(xcore.xsv.tp) at={SERVO_READ * T:.6g}\n"
               f"meas tran sn0 find v(xcore.xsv.tn) at={SERVO_READ * T:.6g}\n"
               f"meas tran sp1 find v(xcore.xsv.tp) at={t_end:.6g}\n"
               f"meas tran sn1 find v(xcore.xsv.tn) at={t_end:.6g}\n"
               'echo "servo_tp_tn = $&sp0 $&sn0 $&sp1 $&sn1"\n'
               'echo "core_done = 1"')
    log = run_deck("core", core_deck(band, vc_pre, ic, T, t_stop, control, servo_ic, servo_rel=SERVO_READ * T))
    if values(log, "core_done") != [1.0]:
        die("the core run did not finish")
    phase_cpu("core on transistors")
    t, cols = load_wrdata("core.dat", 19)
    half = VDD / 2
    phases = [cols[:, 0]] + [cols[:, 1 + k] for k in range(1, 16)]
    vcp, idd = cols[:, 17], cols[:, 18]
    r_p0, r_fb = rising_edges(t, cols[:, 0], half), rising_edges(t, cols[:, 1], half)
    if len(r_p0) < n_run:
        die(f"p0 has {len(r_p0)} rising edges, fewer than {n_run}")
    err = pair_errors_ps(r_p0, r_fb)
    # the window: the last N_LAST whole cycles ending a cycle before the run does, so that every phase
    # has all its edges inside the run
    last = err[:-1]
    t0, t1 = r_p0[-(N_LAST + 1)], r_p0[-1]
    spe = static_phase_error_ps(last, N_LAST)
    lk = int(locked(last, N_LAST, 5.0))
    edges = [rising_edges(t, v, half) for v in phases]
    dj, dj_k = dj_pp_ps(edges, T, t0, N_LAST)
    sp, sp_worst = spacings_ps(phase_means(edges, T, t0, N_LAST), T, 16)
    power = mean_power_mw(t, idd, VDD, t0, t1)
    sel = (t >= t0) & (t < t1)
    print(f"spe_signed_ps = {spe:.3f}")      # d8b later than p0 when positive
    print(f"spe_ps = {abs(spe):.3f}")
    print(f"locked = {lk}")
    print(f"dj_pp_ps = {dj:.3f}")
    print(f"dj_worst_phase = {dj_k}")
    print(f"power_mw = {power:.4f}")
    vc_final = float(np.mean(vcp[sel]))
    print(f"vc_final_v = {vc_final:.4f}")
    print(f"ripple_vc_mv = {float(np.ptp(vcp[sel])) * 1e3:.3f}")
    sp0, sn0, sp1, sn1 = numbers(log, "servo_tp_tn", 4, "core")
    sv0, sv1 = sp0 - sn0, sp1 - sn1
    print(f"servo_preset_vd_v = {sv['vd']:+.5f}")                 # the servo's zero-charge tp - tn, held runs
    print(f"servo_held_charge_ac = {sv['q0']:+.3f} {sv['q1']:+.3f}")   # a cycle at 0 and SERVO_VD
    print(f"servo_vd_move_mv = {(sv1 - sv0) * 1e3:+.3f}")       # tp - tn from the servo's release to the end
    for k, s in enumerate(sp):
        print(f"spacing_{k:02d}_ps = {s:.3f}")
    print(f"spacing_worst_err_ps = {sp_worst:.3f}")
    drift = float(np.mean(last[-10:]) - np.mean(last[-N_LAST:-10]))
    print(f"spe_drift_ps = {drift:.3f}")      # mean of the window's second half less its first: settled if small
    print(f"core_cycles = {n_run + N_WAIT + 2}")
    # the detector's release: p0's first falling edge after pfd_en rises; the held cycles before it
    f_p0 = rising_edges(t, -cols[:, 0], -half)
    rel = f_p0[f_p0 > N_WAIT * T]
    if len(rel) < 1:
        die("p0 has no falling edge after the detector's enable")
    t_rel = float(rel[0])
    held = [k for k in range(len(r_p0)) if r_p0[k] < N_WAIT * T][-N_HELD:]
    if len(held) < N_HELD or held[0] < 3:
        die(f"the core run has {len(held)} held cycles at the preset past the first three, not {N_HELD}")
    err_pre = float(np.mean(err[held]))
    print(f"core_preset_drift_ps = {err[held[-1]] - err[held[0] - 1]:.3f}")   # the held cycles' last move
    # Vc per cycle: vcp at p0's falling edge before each rising one, ahead of that cycle's pump pulse
    vc_cyc = []
    for r in r_p0:
        f = f_p0[f_p0 < r]
        vc_cyc.append(float(np.interp(f[-1], t, vcp)) if len(f) else float("nan"))
    k0 = int(np.argmax(r_p0 > t_rel))
    with open(os.path.join(WORK, "lock_transient.csv"), "w") as f:
        f.write("cycle,time_ns,error_ps,vc_v\n")
        for i, (te, e, v) in enumerate(zip(r_p0, err, vc_cyc)):
            f.write(f"{i},{te * 1e9:.4f},{e:.4f},{v:.6f}\n")
    tau_tr = trace_tau(r_p0[:-1] * 1e9, last)
    pump_core, line_core, n_core = gains(last[k0:], vc_cyc[k0:len(last)], 0, "core run")

    # the model's table: the line deck's points moved by the core's own offsets at the preset and the lock
    off_pre, off_lock = err_pre + target - lock["dp"], sv["err_lock"] + target - lock["dl"]
    line_with_offsets(band, vline, table, lock, off_pre, off_lock)
    m = model_step(band, vc_pre, "model_step")
    at_core = model_step(band, vc_final, "model_at_core_lock")     # the model's line at the core's lock Vc
    k0m = int(np.argmax(np.array(m["t_ns"]) > m["t_release_ns"]))
    pump_model, line_model, _ = gains(m["err_ps"][k0m:], m["vc_v"][k0m:], 0, "model step")
    tau_model = trace_tau(m["t_ns"], m["err_ps"])
    phase_cpu("fit and model step")
    print(f"t_release_core_ns = {t_rel * 1e9:.4f}")
    print(f"t_release_model_ns = {m['t_release_ns']:.4f}")
    print("# the model in the core (R5-2): d8b against p0 at the preset and at the core's lock Vc, the pump's "
          "Vc step a cycle per ps of error and the line's error per mV of Vc over the settling cycles, each on "
          "the core and on the model's step from the same band and preset")
    print(f"line_deck_offset_pre_ps = {off_pre:.3f}")        # the core's d8b against p0 less the line deck's
    print(f"line_deck_offset_lock_ps = {off_lock:.3f}")
    print(f"core_preset_err_ps = {err_pre:.3f}")
    print(f"model_preset_err_ps = {m['start_err_ps']:.3f}")
    print(f"preset_err_diff_ps = {m['start_err_ps'] - err_pre:.3f}")
    print(f"core_lock_err_ps = {spe:.3f}")
    print(f"model_lock_err_ps = {at_core['start_err_ps']:.3f}")     # the model's line at the core's final Vc
    print(f"lock_err_diff_ps = {at_core['start_err_ps'] - spe:.3f}")
    print(f"model_vc_final_v = {m['vc_final_v']:.4f}")
    print(f"core_pump_mv_per_cycle_ps = {pump_core:.5f}")
    print(f"model_pump_mv_per_cycle_ps = {pump_model:.5f}")
    print(f"product_pump_mv_per_cycle_ps = {i_pump * 1e-6 / c_loop * 1e-12 * 1e3:.5f}")    # I / C over 1 ps
    print(f"pump_gain_ratio = {pump_model / pump_core:.4f}")
    print(f"core_line_ps_per_mv = {line_core:.4f}")
    print(f"core_line_held_ps_per_mv = {(err_pre - sv['err_lock']) / ((vc_lock - vc_pre) * 1e3):.4f}")
    print(f"model_line_ps_per_mv = {line_model:.4f}")
    print(f"line_gain_ratio = {line_model / line_core:.4f}")
    print(f"gain_cycles = {n_core}")
    a_tr = 1 - math.exp(-T / (tau_tr * 1e-9))
    print("# step_err_pct: 1/e settling time of the phase error toward its final value, the same measure on "
          "the core run's per-cycle errors and on the model's step trace (same band and preset Vc)")
    print(f"tau_transistors_ns = {tau_tr:.4f}")
    print(f"tau_model_ns = {tau_model:.4f}")
    print(f"tau_model_own_ns = {m['tau_ns']:.4f}")
    print(f"step_err_pct = {abs(tau_model - tau_tr) / tau_tr * 100:.3f}")
    print(f"loop_gain_a_settling = {a_tr:.4f}")              # 1 - exp(-T / tau) of the transistors
    print(f"loop_gain_a_ratio = {a / a_tr:.4f}")              # the product Kdl I / C over the settling
    print(f"rail_over_loop_tau = {rails['rail_1e_ns'] / tau_tr:.4f}")   # the rails' common mode against the loop


def main():
    _cpu["mark"] = cpu_children()
    start = _cpu["mark"]
    if MODE == "model":
        model_mode()
    else:
        loop_mode()
    print(f"# cpu in all: {(cpu_children() - start) / 60:.2f} min")


if __name__ == "__main__":
    main()
