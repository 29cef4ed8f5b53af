#!/usr/bin/env python3
"""Haktap servo bench: the inversion servo on the line at 2 GHz, tp - tn held; gains, leak, offsets, range, drift, power."""
import concurrent.futures
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
from spacing import Bench as SpacingBench  # noqa: E402
from spacing import BenchError, check_leaves, pin_load, read_subckts, run_ngspice  # noqa: E402
from spacing import held_servo as held_servo_subckt  # noqa: E402

T = 0.5e-9                         # line period, 2 GHz
TR = 15e-12                        # input edges
RIN = 300.0                        # input drivers' source impedance
TMAX = 2.5e-12                     # time step, T/200
START = 0.1e-9                     # first input edge
SETTLE = 3                         # cycles before the window
WINDOW = 1                         # cycles measured: the deck is periodic by then
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)   # fixed mismatch seeds, the servo's devices only
SERVO = "xs"                       # the servo's instance in the line deck
VD = 0.03                          # held tp - tn for the gains (V)
VR = 0.10                          # held tp - tn at the range ends (V), the plan's headroom window
RANGE_PS = 30.0                    # or less: the ends where the linear gain gives 30 ps (past it a pulse can vanish)
RSKEW = 5e3                        # resistor before p8's buffer that delays A's end by about 2 ps, for the pump's charge gain
STANDBY = 10e-6                    # standby drift time
OPTIONS = "method=trap rshunt=1e10"  # 10 Gohm from every node: the operating point converges (0.02 aC a cycle on tp)
RETRY = "klu method=trap rshunt=1e10"  # a deck whose operating point fails is run once more with KLU, and counted
CM0 = 0.62                         # tp and tn's common mode over vdd, a start for the operating point
TOL_PS = 1.5                       # the line's seven cells within this of 7T/16 (so A and B near T/16)
WORKERS = int(os.environ.get("SERVO_WORKERS", "2"))
LEAVES = {"dcell": "inp inn outp outn bp bn b0 b1 b2 vdd vss",
          "phbuf": "in out vdd vss",
          "cpbias": "up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss",
          "servo": "p7 p8 p15 p0 done rst bn w1p w1n vdd vss"}
LANES = {"p0": "t0p", "p8": "t0n", "p7": "t7p", "p15": "t7n"}
PHIN = "0.31e-15"                  # a phase buffer's input (5 fins of gate) on the taps without one


# ---------------------------------------------------------------- measures
def pulse_widths_ps(starts, ends, t0, t1):
    """For each start edge in [t0, t1), the next end edge after it minus the start (ps)."""
    starts = measure._array(starts, "start edges")
    ends = measure._array(ends, "end edges")
    s = starts[(starts >= t0) & (starts < t1)]
    if len(s) == 0:
        raise ValueError(f"no start edge in [{t0:.4g}, {t1:.4g}]")
    out = []
    for x in s:
        later = ends[ends > x]
        if len(later) == 0:
            raise ValueError(f"no end edge after the start at {x:.4g}")
        out.append((later[0] - x) * 1e12)
    return np.array(out)


def delays_before_ps(starts, ends, t0, t1):
    """For each end edge in [t0, t1), the end minus the last start edge before it (ps)."""
    starts = measure._array(starts, "start edges")
    ends = measure._array(ends, "end edges")
    e = ends[(ends >= t0) & (ends < t1)]
    if len(e) == 0:
        raise ValueError(f"no end edge in [{t0:.4g}, {t1:.4g}]")
    out = []
    for x in e:
        earlier = starts[starts < x]
        if len(earlier) == 0:
            raise ValueError(f"no start edge before the end at {x:.4g}")
        out.append((x - earlier[-1]) * 1e12)
    return np.array(out)


def nearest_offsets_ps(refs, edges, t0, t1):
    """For each edge in [t0, t1), the edge minus the nearest reference edge (ps)."""
    refs = measure._array(refs, "reference edges")
    edges = measure._array(edges, "edges")
    e = edges[(edges >= t0) & (edges < t1)]
    if len(e) == 0:
        raise ValueError(f"no edge in [{t0:.4g}, {t1:.4g}]")
    return np.array([(x - refs[np.argmin(np.abs(refs - x))]) * 1e12 for x in e])


def line_through(x1, y1, x2, y2):
    """Slope and the x where y = 0 of the line through two points."""
    x1, y1, x2, y2 = (measure._number(v, n) for v, n in ((x1, "x1"), (y1, "y1"), (x2, "x2"), (y2, "y2")))
    if x1 == x2:
        raise ValueError("two points at the same x")
    s = (y2 - y1) / (x2 - x1)
    if s == 0:
        raise ValueError("no slope: y equal at both points")
    return s, x1 - y1 / s


def gains(lo, hi, off_lo, off_hi, skew):
    """From runs (vd V, A - B ps, charge aC a cycle): actuator on at two held tp - tn, actuator off at two,
    and actuator off with A's end delayed at one of those. K (ps/V: A - B falls as tp - tn rises),
    G (fF: the charge a cycle lost across Cs per volt of tp - tn), I (uA: the charge a cycle per ps of
    A - B), the zero-charge tp - tn vd0 (V), A - B there ab0 (ps) and dQ/d(A - B) along tp - tn sab (aC/ps)."""
    k = -line_through(lo[0], lo[1], hi[0], hi[1])[0]
    vd0 = line_through(lo[0], lo[2], hi[0], hi[2])[1]
    sab = line_through(lo[1], lo[2], hi[1], hi[2])[0]
    g = -line_through(off_lo[0], off_lo[2], off_hi[0], off_hi[2])[0] * 1e-3
    base = [r for r in (off_lo, off_hi) if r[0] == skew[0]]
    if len(base) != 1:
        raise ValueError("the delayed run is not at the held tp - tn of one actuator-off run")
    i = line_through(base[0][1], base[0][2], skew[1], skew[2])[0]
    if not (k > 0 and i > 0):
        raise ValueError(f"no negative feedback: K {k:.4g} ps/V, I {i:.4g} uA")
    ab0 = lo[1] + (hi[1] - lo[1]) * (vd0 - lo[0]) / (hi[0] - lo[0])
    return dict(k=k, g=g, i=i, vd0=vd0, ab0=ab0, sab=sab)


def offset_ps(ab, q, sab):
    """A seed's offset: the A - B where its charge a cycle would be zero, along the nominal dQ/d(A - B)."""
    sab = measure._number(sab, "dQ/d(A - B)")
    if sab == 0:
        raise ValueError("dQ/d(A - B) is zero")
    return measure._number(ab, "A - B") - measure._number(q, "charge") / sab


def sigma(values):
    """Sample standard deviation of at least two finite values."""
    v = measure._array(values, "values", 2)
    return float(np.std(v, ddof=1))


def residual_pct(g, ik):
    """The share of an error the loop leaves, G / (G + I K), in %."""
    g, ik = measure._number(g, "G"), measure._positive(ik, "I K")
    if g < 0:
        raise ValueError(f"negative leak {g}")
    return 100.0 * g / (g + ik)


def first_true(pred, n):
    """The smallest k in 0..n-1 with pred(k) true, by bisection (pred false below it, true from it on); n - 1
    if none below it is true, without asking pred(n - 1): the lock search that follows fails on a band that
    doesn't reach."""
    lo, hi = 0, n - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if pred(mid):
            hi = mid
        else:
            lo = mid + 1
    return lo


def read_figures(log, key, n):
    """The n numbers of the one line 'key = ...' of a log."""
    lines = [l for l in log.splitlines() if l.startswith(key + " = ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines '{key} = ' in the log")
    try:
        v = [float(x) for x in lines[0].split("=", 1)[1].split()]
    except ValueError:
        raise ValueError(f"'{lines[0]}' is not numbers")
    if len(v) != n or not all(np.isfinite(v)):
        raise ValueError(f"'{lines[0]}' is not {n} finite numbers")
    return v


# ---------------------------------------------------------------- decks
def servo_nets(act=True):
    """The servo instance's nets as the line deck wires them: done high and rst low, its own supplies
    (vdds, vsss) for its current, the actuator's drains on WS1's outputs or, with act False, on vdd."""
    return ["p7", "p8", "p15", "p0", "vdds", "vsss", "bn"] + (["w1p", "w1n"] if act else ["vdd", "vdd"]) + \
        ["vdds", "vsss"]


def held_servo(subs, vd, nets, offset=None, cm=None):
    """The servo copied for its instance SERVO (mismatch.offset_copy) with Cs replaced by a source holding
    tp - tn at vd; offset(key) gives each one-device group (parallel parts of one type and length on the same
    four nets, R5-1) its delvtrand, one for all its parts; with cm, 1 Tohm from tp and tn to a source at cm,
    so the operating point has a common mode (it moves tp - tn by 15 fA at 30 mV, and the common mode by
    25 ms). The copy's text, its name, its device count and its line count."""
    bad = [l for l in subs["servo"][1] if l.lstrip()[:1].lower() in "mx"]
    if bad:
        raise BenchError(f"servo has a line the bench can't offset: {bad[0]}")
    ports, held = held_servo_subckt(subs, vd)["servoh"]
    if cm is not None:
        held += [f"vopcm opcm vss dc {cm:.4f}", "Ropp tp opcm 1e12", "Ropn tn opcm 1e12"]
    out, tally, missing = [], {}, set()
    try:
        name = mismatch.offset_copy(dict(subs, servoh=(ports, held)), "servoh", SERVO, nets,
                                    offset or (lambda key: None), out, tally, missing)
    except mismatch.NetlistError as e:
        raise BenchError(f"servo: {e}")
    if len(out) != 1 or missing:
        raise BenchError("servo: not one copy of transistors alone")
    return out[0], name, len(tally), sum(tally.values())


def line_deck(tag, header, netlist, vdd, band, vc, servo, cpin, act=True, skew=False, d8b=False):
    """The line WS1..DL at vcp = vc (volts, or 'lo' for cpbias's vc_lo threshold), complementary drive
    through RIN, phase buffers on p0, p8, p7 and p15 into their lanes with the core's pin load cpin, the servo
    (the held copy servo = (text, name)) on them; with d8b, a buffer on t8n into a lane as the detector's
    d8b (its pins, 0.36 and 0.82 fF in the core, are p0's too: cpin)."""
    lanes = dict(LANES, d8b="t8n") if d8b else LANES
    bits = [(band >> i) & 1 for i in range(3)]
    cells = [("xws1", "ip in w1p w1n"), ("xws2", "w1p w1n w2p w2n"), ("xl0", "w2p w2n t0p t0n")]
    cells += [(f"xl{k}", f"t{k - 1}p t{k - 1}n t{k}p t{k}n") for k in range(1, 8)]
    cells += [("xt8", "t7p t7n t8p t8n"), ("xt9", "t8p t8n t9p t9n"), ("xdl", "t9p t9n dlp dln")]
    nl = "\n"
    body = [f"{i} {n} bp bn b0 b1 b2 vdd 0 dcell" for i, n in cells]
    taps = [f"t{k}{s}" for k in range(10) for s in "pn"]
    body += [f"xpb_{o} {t + '_b' if o == 'p8' else t} {o} vdd 0 phbuf" for o, t in lanes.items()]
    body.append(f"Rsk t0n t0n_b {RSKEW if skew else 1:g}")
    body += [f"Cin_{t} {t} 0 {PHIN}" for t in taps if t not in lanes.values()]
    body += [f"Cph_{o} {o} 0 {{cphase}}\nCpin_{o} {o} 0 {cpin}" for o in lanes]
    wired = ["ip", "in", "w1p", "w1n", "w2p", "w2n", "dlp", "dln", "bp", "bn", "vcp", "th_lo", "th_hi", "cl_lo",
             "cl_hi", "t0n_b"] + taps + list(lanes)
    vcline = "evc vcp 0 th_lo 0 1" if vc == "lo" else f"vvc vcp 0 {vc:.6f}"
    t1 = START + (SETTLE + WINDOW) * T
    t0 = START + SETTLE * T
    text = f"""* Haktap servo bench: {tag}
.include {header}
.include {netlist}
{servo[0]}
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vsss vsss 0 0
vip ipd 0 pulse(0 {vdd} {START:.4g} {TR:.3g} {TR:.3g} {T / 2 - TR:.4g} {T:.4g})
vin ind 0 pulse({vdd} 0 {START:.4g} {TR:.3g} {TR:.3g} {T / 2 - TR:.4g} {T:.4g})
Rip ipd ip {RIN:g}
Rin ind in {RIN:g}
vb0 b0 0 {bits[0] * vdd:.4g}
vb1 b1 0 {bits[1] * vdd:.4g}
vb2 b2 0 {bits[2] * vdd:.4g}
{vcline}
xcp 0 vdd 0 vdd vdd 0 b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias
{nl.join(body)}
Cdlp dlp 0 {{2.0e-15*cspread}}
Cdln dln 0 {{2.0e-15*cspread}}
{SERVO} {" ".join(servo_nets(act))} {servo[1]}
{nl.join(f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in wired)}
.option {OPTIONS}
.control
set wr_singlescale
tran {TMAX:.3g} {t1 + T / 4:.5g} 0 {TMAX:.3g}
wrdata {tag}.dat v(p0) v(p7) v(p8) v(p15) v(t0p) v(t1p){" v(d8b)" if d8b else ""}
meas tran q avg i(v.xs.vhold) from={t0:.5g} to={t1:.5g}
meas tran isup avg i(vsss) from={t0:.5g} to={t1:.5g}
meas tran vtp avg v(xs.tp) from={t0:.5g} to={t1:.5g}
meas tran vtn avg v(xs.tn) from={t0:.5g} to={t1:.5g}
meas tran vlo find v(th_lo) at={t0:.5g}
meas tran vtop find v(xcp.vtop) at={t0:.5g}
echo "servo = $&q $&isup $&vtp $&vtn"
echo "ladder = $&vlo $&vtop"
echo "done = 1"
.endc
.end
"""
    return text


def standby_deck(tag, header, netlist, vdd, tp, tn):
    """Two servos in standby (done low, bn at vss), the phases and WS1's outputs frozen in the line's two
    static states, Cs charged to tp and tn; 10 us of leakage."""
    states = []
    for k, q in enumerate((1, 0)):
        hi, lo = ("vdd", "0") if q else ("0", "vdd")
        # static line: every tap's p side follows q, so p7 = p0 = w1p = q and p8 = p15 = w1n = !q
        states.append(f"xs{k} {hi} {lo} {lo} {hi} 0 0 0 {hi} {lo} vdd 0 servo")
    nl = "\n"
    return f"""* Haktap servo bench: {tag}
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{nl.join(states)}
.ic v(xs0.tp)={tp:.5f} v(xs0.tn)={tn:.5f} v(xs1.tp)={tp:.5f} v(xs1.tn)={tn:.5f}
.control
tran {STANDBY / 200:.4g} {STANDBY:.4g} 0 {STANDBY / 50:.4g}
meas tran p0 find v(xs0.tp) at={STANDBY:.4g}
meas tran n0 find v(xs0.tn) at={STANDBY:.4g}
meas tran p1 find v(xs1.tp) at={STANDBY:.4g}
meas tran n1 find v(xs1.tn) at={STANDBY:.4g}
echo "drift = $&p0 $&n0 $&p1 $&n1"
echo "done = 1"
.endc
.end
"""


# ---------------------------------------------------------------- the bench
class Bench:
    def __init__(self):
        self.header = self.env("SIGNOFF_HEADER")
        self.netlist = self.env("SIGNOFF_NETLIST")
        self.work = self.env("SIGNOFF_DIR")
        self.vdd = float(self.env("SIGNOFF_VDD"))
        with open(self.netlist) as f:
            self.subs = read_subckts(f.read())
        check_leaves(self.subs, LEAVES)
        self.log = open(os.path.join(self.work, "servo.log"), "a")
        self.retries = []
        self.cpin = pin_load()

    def ngspice(self, tag, text):
        """run_ngspice, and once more with KLU where the operating point alone failed (no transient ran)."""
        try:
            return run_ngspice(self.work, tag, text)
        except BenchError:
            with open(os.path.join(self.work, tag + ".log")) as f:
                log = f.read()
            if "Transient op failed" not in log:
                raise
        self.retries.append(tag)
        self.log.write(f"{tag}: operating point failed; run again with .option {RETRY}\n")
        return run_ngspice(self.work, tag + "_klu", text.replace(f".option {OPTIONS}", f".option {RETRY}"))

    env = staticmethod(SpacingBench.env)

    def run(self, tag, band, vc, vd, seed=None, act=True, skew=False, search=False, d8b=False):
        """One line transient: A - B (ps), the mean of A and B (ps), the charge a cycle through the held
        source (aC), the servo's mean current (uA), tp and tn (V), cpbias's vc_lo and vc_top (V), the line's cell
        delay (ps, from p0 to p7 over seven, and from t0p to t1p alone, which stays under a period at every band
        end); a search run reads no pulses (at the band ends A and B may vanish). With d8b, also d8b's rising
        edge against p0's (ps) and p0's against the input's (ps)."""
        offset = mismatch.seeded(seed) if seed is not None else None
        text, name, self.devices, self.lines = held_servo(self.subs, vd, servo_nets(act), offset, CM0 * self.vdd)
        text = line_deck(tag, self.header, self.netlist, self.vdd, band, vc, (text, name), self.cpin, act, skew, d8b)
        log = self.ngspice(tag, text)
        names = ("p0", "p7", "p8", "p15", "t0p", "t1p") + (("d8b",) if d8b else ())
        try:
            q, isup, vtp, vtn = read_figures(log, "servo", 4)
            vlo, vtop = read_figures(log, "ladder", 2)
            raw = np.loadtxt(os.path.join(self.work, tag + ".dat"), ndmin=2)
            if raw.shape[1] != 1 + len(names):
                raise ValueError(f"{tag}.dat has {raw.shape[1]} columns, not time and {', '.join(names)}")
            raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]
            e = {p: measure.rising_edges(raw[:, 0], raw[:, 1 + k], self.vdd / 2) for k, p in enumerate(names)}
            t0 = START + SETTLE * T
            t1 = t0 + WINDOW * T
            cell = float(np.mean(delays_before_ps(e["p0"], e["p7"], t0, t1))) / 7   # p0 to p7: seven cells
            one = float(np.mean(delays_before_ps(e["t0p"], e["t1p"], t0, t1)))     # one cell, never a period
            if search:
                ab = half = float("nan")
            else:
                a = pulse_widths_ps(e["p7"], e["p8"], t0, t1)
                b = pulse_widths_ps(e["p15"], e["p0"], t0, t1)
                ab, half = float(a.mean() - b.mean()), float((a.mean() + b.mean()) / 2)
            if d8b:
                grid = START + TR / 2 + T * np.arange(SETTLE + WINDOW + 2)      # the input's rising edges
                fb = float(np.mean(nearest_offsets_ps(e["p0"], e["d8b"], t0, t1)))
                p0 = float(np.mean(nearest_offsets_ps(grid, e["p0"], t0, t1)))
        except (OSError, ValueError) as err:
            raise BenchError(f"{tag}: {err}")
        r = dict(ab=ab, half=half, cell=cell, one=one, q=q * T * 1e18, isup=isup * 1e6, tp=vtp, tn=vtn, vlo=vlo, vtop=vtop,
                 vd=vd, tag=tag)
        if d8b:
            r.update(d8b=fb, p0=p0)
        vtxt = vc if isinstance(vc, str) else f"{vc:.5f} V"
        self.log.write(f"{tag}: band {band}, vcp {vtxt}, tp - tn {vd:+.4f} V: cell {cell:.2f} ps, A - B {r['ab']:+.3f} ps, "
                       f"(A + B)/2 {r['half']:.2f} ps, charge {r['q']:+.2f} aC a cycle, servo {r['isup']:.2f} uA, "
                       f"tp {vtp:.4f} V, tn {vtn:.4f} V\n")
        self.log.flush()
        return r

    def lock(self):
        """Band as the logic's search would take it (the first whose cells reach T/16 at vc_lo), then the
        vcp where the cell delay is T/16 by secant steps: the line as the detector would hold it."""
        target = T / 16 * 1e12
        probes = {}

        def reaches(b):
            # seven cells from p0 to p7 as the logic's eight; one cell alone where seven would pass a period
            r = probes[b] = self.run(f"band{b}", b, "lo", 0.0, search=True)
            return r["one"] * 7 > 0.8 * T * 1e12 or r["cell"] >= target

        band = first_true(reaches, 8)
        lo = probes[band] if band in probes else self.run(f"band{band}", band, "lo", 0.0, search=True)
        self.band, self.vc_lo, self.vc_top = band, lo["vlo"], lo["vtop"]
        top = self.run("top", band, self.vc_top, 0.0, search=True)
        if top["cell"] > target:
            raise BenchError(f"band {band}: cell delay {top['cell']:.2f} ps at vc_top, still longer than T/16")
        pts = [(self.vc_lo, lo["cell"] - target), (self.vc_top, top["cell"] - target)]
        for k in range(4):
            (v1, e1), (v2, e2) = sorted(pts, key=lambda p: abs(p[1]))[:2]
            v = line_through(v1, e1, v2, e2)[1]
            r = self.run(f"vc{k}", band, v, 0.0, search=True)
            pts.append((v, r["cell"] - target))
            if abs(pts[-1][1]) * 7 < TOL_PS:
                self.vc = v
                return r
        raise BenchError(f"no vcp with seven cells within {TOL_PS} ps of 7T/16 in 4 steps")

    def figures(self):
        """The gain runs, the seeds, the range ends and the standby drift, a few at a time."""
        b, vc = self.band, self.vc
        jobs = {"on_lo": dict(vd=-VD), "on_hi": dict(vd=VD), "off_lo": dict(vd=-VD, act=False),
                "off_hi": dict(vd=VD, act=False), "off_skew": dict(vd=VD, act=False, skew=True)}
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            got = dict(zip(jobs, pool.map(lambda k: self.run(k, b, vc, **jobs[k]), jobs)))
        pt = {k: (r["vd"], r["ab"], r["q"]) for k, r in got.items()}
        try:
            self.g = gains(pt["on_lo"], pt["on_hi"], pt["off_lo"], pt["off_hi"], pt["off_skew"])
        except ValueError as e:
            raise BenchError(str(e))
        g = self.g
        vd0 = g["vd0"]
        if abs(vd0) > VR:
            raise BenchError(f"the servo's zero-charge tp - tn {vd0:+.4f} V lies outside the range ends +-{VR} V")
        seeds = {f"seed{s}": dict(vd=vd0, seed=s) for s in SEEDS}
        self.vr = vr = min(VR, RANGE_PS / g["k"])
        ends = {"range_lo": dict(vd=-vr), "range_hi": dict(vd=vr), "range_lo_skew": dict(vd=-vr, skew=True),
                "range_hi_skew": dict(vd=vr, skew=True)}
        jobs = dict(seeds, **ends)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            got.update(zip(jobs, pool.map(lambda k: self.run(k, b, vc, **jobs[k]), jobs)))
        self.got = got
        try:
            self.offsets = [offset_ps(got[k]["ab"], got[k]["q"], g["sab"]) for k in seeds]
            self.sigma = sigma(self.offsets)
            self.range = [got[k]["ab"] - g["ab0"] for k in ("range_lo", "range_hi")]
            self.i_end = [line_through(got[k]["ab"], got[k]["q"], got[k + "_skew"]["ab"], got[k + "_skew"]["q"])[0]
                          for k in ("range_lo", "range_hi")]
            self.residual = residual_pct(g["g"], g["i"] * g["k"] * 1e-3)
        except ValueError as e:
            raise BenchError(str(e))
        # the operating point at the zero-charge tp - tn, between the two gain runs
        w = (vd0 - got["on_lo"]["vd"]) / (got["on_hi"]["vd"] - got["on_lo"]["vd"])
        self.op = {k: got["on_lo"][k] + w * (got["on_hi"][k] - got["on_lo"][k]) for k in ("tp", "tn", "isup")}
        n = self.op
        log = self.ngspice("standby", standby_deck("standby", self.header, self.netlist, self.vdd, n["tp"], n["tn"]))
        try:
            p0, n0, p1, n1 = read_figures(log, "drift", 4)
        except ValueError as e:
            raise BenchError(f"standby: {e}")
        self.standby = (p0, n0, p1, n1)
        self.drift = max((p0 - n0 - vd0, p1 - n1 - vd0), key=abs) * g["k"]

    def report(self):
        g, n = self.g, self.op
        ik = g["i"] * g["k"] * 1e-3                                  # fF: uA x ps/V
        cs = cs_of(self.subs, header_param(self.header, "cspread"), header_param(self.header, "cwire"))
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"band = {self.band}")
        print(f"vc_v = {self.vc:.5f}")
        print(f"servo_k_ps_per_v = {g['k']:.1f}")
        print(f"servo_i_ua = {g['i']:.2f}")
        print(f"servo_leak_ff = {g['g']:.3f}")
        print(f"servo_ik_ff = {ik:.3f}")
        print(f"servo_residual_pct = {self.residual:.2f}")
        print(f"servo_a_s = {ik * 1e-15 / cs:.4f}")
        print(f"servo_vd0_v = {g['vd0']:+.4f}")
        print(f"servo_cm_v = {(n['tp'] + n['tn']) / 2:.4f}")
        print(f"servo_offset_ps = {g['ab0']:+.3f}")
        for s, o in zip(SEEDS, self.offsets):
            print(f"seed{s}_offset_ps = {o:+.3f}")
        print(f"servo_offset_sigma_ps = {self.sigma:.3f}")
        print(f"servo_range_vd_v = {self.vr:.4f}")
        print(f"servo_range_lo_ps = {self.range[0]:+.2f}")
        print(f"servo_range_hi_ps = {self.range[1]:+.2f}")
        print(f"servo_range_ps = {min(abs(x) for x in self.range):.2f}")
        print(f"servo_range_i_pct = {100 * min(self.i_end) / g['i']:.1f}")
        for k in ("range_lo", "range_hi"):
            r = self.got[k]
            print(f"servo_{k}_cm_v = {(r['tp'] + r['tn']) / 2:.4f}")
        print(f"servo_drift_ps = {self.drift:+.4f}")
        print(f"servo_power_uw = {n['isup'] * self.vdd:.2f}")
        print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
        print(f"op_retries = {len(self.retries)}")
        if self.retries:
            print(f"operating point run again with {RETRY}: {', '.join(self.retries)}")
        print(f"mismatch: {len(SEEDS)} fixed seeds ({SEEDS[0]} to {SEEDS[-1]}) of {mismatch.SIGMA * 1e3:.0f} mV sigma "
              f"delvtrand, one draw a device: the servo's {self.devices} devices ({self.lines} device lines; parallel "
              f"parts of one type and length on the same four nets are one device, R5-1); the line, its bias and "
              f"buffers without offsets")


def header_param(header, name):
    """A .param's value from the corner's header."""
    with open(header) as f:
        m = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", f.read(), re.M | re.I)
    if len(m) != 1:
        raise BenchError(f"{name} is not set once in {header}")
    return float(m[0])


def cs_of(subs, cspread, cwire):
    """The differential capacitance on tp - tn (F) at the corner's cspread and cwire: the capacitors
    between tp and tn, and those from each to vss in series."""
    between, ground = 0.0, {"tp": 0.0, "tn": 0.0}
    for l in subs["servo"][1]:
        w = l.partition("$")[0].split()
        if l.lstrip()[:1].lower() != "c" or len(w) != 4:
            continue
        nodes = {w[1], w[2]}
        if not nodes & {"tp", "tn"}:
            continue
        m = re.fullmatch(r"\{(?:([0-9.eE+-]+)|cwire)\*cspread\}", w[3])
        if not m:
            raise BenchError(f"servo: capacitor value not read: {l}")
        c = (float(m.group(1)) if m.group(1) else cwire) * cspread
        if nodes == {"tp", "tn"}:
            between += c
        elif len(nodes & {"tp", "tn"}) == 1 and nodes - {"tp", "tn"} == {"vss"}:
            ground[(nodes & {"tp", "tn"}).pop()] += c
        else:
            raise BenchError(f"servo: a capacitor on tp or tn that is neither across nor to vss: {l}")
    if between <= 0:
        raise BenchError("servo: no capacitor between tp and tn")
    g = ground["tp"] * ground["tn"] / (ground["tp"] + ground["tn"]) if ground["tp"] + ground["tn"] > 0 else 0.0
    return between + g


def main():
    try:
        b = Bench()
        b.lock()
        b.figures()
        b.report()
    except (BenchError, OSError, ValueError) as e:
        print(f"servo: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
