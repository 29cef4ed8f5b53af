#!/usr/bin/env python3
"""Haktap spacing bench: the 16 phase spacings at 2 GHz through div2 and the line, 8 mismatch seeds."""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
from deck import joined_lines, kit_cell  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FCK = 4.0e9                        # ckin; the line runs at 2 GHz
T = 2.0 / FCK                      # reference period
TR = 15e-12                        # ckin edges
RCK = 300.0                        # ckin driver's source impedance
TMAX = 2.5e-12                     # time step, T/200
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)   # fixed mismatch seeds, one draw a device (bench/mismatch.py)
TOL_PS = 0.25                      # lock: |d8b - p0| within this
LOOSE_PS = 0.6                     # else the two full runs nearest lock give it, the nearer this close
STEPS = 4                          # full runs (secant steps) a seed, from its band's vc_lo run
# run lengths: (start of the measured window, cycles measured, stop); FULL and SHORT start with the
# supply up and bp, bn held at their expected values until HOLD, FIRST from a supply ramp
FULL = (1.2e-9, 2, 1.2e-9 + 3 * T)
SHORT = (0.9e-9, 2, 0.9e-9 + 3 * T)
SEED0 = (1.4e-9, 2, 1.4e-9 + 3 * T)    # a seed's first run: its own bias settles after HOLD
LONG = (2.0e-9, 2, 2.0e-9 + 3 * T)     # a run whose bias is a guess from far off
FIRST = (2.4e-9, 2, 2.4e-9 + 3 * T)
SLOPE = (-1.0, 1.0)                # d(bp, bn)/dVc until two points are known
KDL_DV = 0.003                     # Vc step for the line gain at lock
HOLD = 0.4e-9                      # bp and bn held from the start to here
# the inversion servo, its tp - tn held by a source (S-10): each run reads the source's mean charge a cycle
SERVO = "xsv"                      # the servo's instance
SERVO_NETS = "p7 p8 p15 p0 vdd 0 bn w1p w1n vdd 0"   # done high, rst low, on WS1's outputs
SERVO_PINS = {"p0": "Cpin_p8", "p8": "Cpin_p8", "p7": "Cpin_p7", "p15": "Cpin_p15"}   # the core's make-up loads
CM0 = 0.62                         # tp and tn's common mode over vdd at the start
VD_STEP = 0.01                     # tp - tn step for the servo's gains (V)
RES_PS = 0.1                       # lock: the held tp - tn within this (ps of A - B) of the servo's zero charge
LOOSE_RES_PS = 0.3                 # else the runs nearest lock give it, the nearest this close
OPTIONS = "method=trap"
LEAVES = {"div2": "ck en q qb vdd vss",
          "div16": "ck q vdd vss",
          "dcell": "inp inn outp outn bp bn b0 b1 b2 vdd vss",
          "phbuf": "in out vdd vss",
          "cpbias": "up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss"}
SERVO_LEAF = {"servo": "p7 p8 p15 p0 done rst bn w1p w1n vdd vss"}


KIT = ["BUFx2_ASAP7_75t_R"]        # the kit cells the core puts on q and qb


class BenchError(Exception):
    """A simulation or a measure that failed."""


# ---------------------------------------------------------------- netlist
def read_subckts(text):
    """Subcircuit name -> (port list, body lines) of a netlist's text, continuation lines joined."""
    subs, cur = {}, None
    for l in joined_lines(text):
        w = l.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            if cur is not None:
                raise BenchError(f"subcircuit {w[1]} opens inside {cur}")
            cur = w[1]
            subs[cur] = (" ".join(w[2:]), [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(l)
    if cur is not None:
        raise BenchError(f"subcircuit {cur} has no .ends")
    return subs


def check_leaves(subs, leaves=LEAVES):
    """Each leaf the bench instantiates (leaves: name -> ports) is in the netlist with the ports it wires."""
    for name, ports in leaves.items():
        if name not in subs:
            raise BenchError(f"{name} is not in the netlist")
        if subs[name][0].split() != ports.split():
            raise BenchError(f"{name}'s ports changed: '{subs[name][0]}', the bench wires '{ports}'")


# ---------------------------------------------------------------- the deck
def core_cap(name):
    """A capacitor's value in circuit/haktap_core.sp (Cpin_p2: the pin load on a phase output with no pins of
    its own; Cqbb: the load on the buffer of qb)."""
    with open(os.path.join(ROOT, "circuit", "haktap_core.sp")) as f:
        m = re.search(rf"^{name}\s+\S+\s+vss\s+(\S+)", f.read(), re.M)
    if not m:
        raise BenchError(f"{name} not found in circuit/haktap_core.sp")
    return m.group(1)


def pin_load():
    """The core's pin load on a phase output with no pins of its own."""
    return core_cap("Cpin_p2")


def pin_loads(servo):
    """Probe -> the capacitor standing for its pins: the core's pin load on a phase output with none of its
    own, and with the servo in the deck, on its four lanes what the core adds beside the servo's own gates
    (p0 as p8: the same gate of the servo's other half)."""
    return {o: core_cap(SERVO_PINS[o]) if servo and o in SERVO_PINS else pin_load() for o in PROBES}


def held_servo(subs, vd, step=None):
    """The servo as subcircuit servoh, its Cs (the one capacitor between tp and tn) replaced by a source
    holding tp - tn at vd, or with step (t, v1) at vd until t and at v1 from 20 ps after."""
    ports, body = subs["servo"]
    held, cs = [], 0
    for l in body:
        w = l.split()
        if l.lstrip()[:1].lower() == "c" and len(w) > 2 and {w[1], w[2]} == {"tp", "tn"}:
            s = 1 if w[1] == "tp" else -1
            nodes = "tp tn" if s == 1 else "tn tp"
            if step is None:
                held.append(f"vhold {nodes} dc {s * vd:.6f}")
            else:
                t, v1 = step
                held.append(f"vhold {nodes} pwl(0 {s * vd:.6f} {t:.6g} {s * vd:.6f} {t + 20e-12:.6g} {s * v1:.6f})")
            cs += 1
        else:
            held.append(l)
    if cs != 1:
        raise BenchError(f"servo has {cs} capacitors between tp and tn, not one Cs")
    return dict(subs, servoh=(ports, held))


def kit_text(netlist_text):
    """The kit cells of KIT that the netlist lacks, from the kit's own netlist (signoff includes only the
    cells its leaves use)."""
    try:
        return "\n".join(kit_cell(c) for c in KIT if f".subckt {c.lower()} " not in netlist_text.lower())
    except (OSError, ValueError) as e:
        raise BenchError(str(e))


INSTANCES = [("xdiv2", "div2", "ckin en q qb vdd 0")]
INSTANCES += [("xws1", "dcell", "q qb w1p w1n"), ("xws2", "dcell", "w1p w1n w2p w2n"),
              ("xl0", "dcell", "w2p w2n t0p t0n")]
INSTANCES += [(f"xl{k}", "dcell", f"t{k-1}p t{k-1}n t{k}p t{k}n") for k in range(1, 8)]
INSTANCES += [("xt8", "dcell", "t7p t7n t8p t8n"), ("xt9", "dcell", "t8p t8n t9p t9n"),
              ("xdl", "dcell", "t9p t9n dlp dln")]
INSTANCES = [(i, s, n + " bp bn b0 b1 b2 vdd 0" if s == "dcell" else n) for i, s, n in INSTANCES]
OUTS = [(f"t{k}p", f"p{k}") for k in range(8)] + [(f"t{k}n", f"p{k + 8}") for k in range(8)]
OUTS += [("t8p", "d8"), ("t8n", "d8b"), ("t9p", "d9"), ("t9n", "d9b")]
INSTANCES += [(f"xpb_{o}", "phbuf", f"{t} {o} vdd 0") for t, o in OUTS]
INSTANCES += [("xcp", "cpbias", "z zb z zb en z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0")]
# as in the core: the kit's BUFx2 on q and qb, div16 on q's buffer
INSTANCES += [("xbq", "BUFx2_ASAP7_75t_R", "0 vdd q qbuf"), ("xbqb", "BUFx2_ASAP7_75t_R", "0 vdd qb qbbuf"),
              ("xdiv16", "div16", "qbuf clk vdd 0")]
WIRED = (["q", "qb", "qbuf", "qbbuf", "clk", "w1p", "w1n", "w2p", "w2n"] + [f"t{k}{s}" for k in range(10) for s in "pn"]
         + ["dlp", "dln", "vcp", "bp", "bn", "th_lo", "th_hi", "cl_lo", "cl_hi", "ckin"])
PROBES = [o for _, o in OUTS]


def deck(tag, band, vc, length, subs, header, netlist, vdd, cpin, seed=None, bias=None, offset=None, kit="",
         vd=None, free=None):
    """Deck text, the drawn devices (one-device key -> device lines) and the subcircuits met that are in no
    netlist: div2 and the line in band, vcp at vc (volts, or 'lo' for cpbias's vc_lo threshold), from a
    supply ramp or, given bias (bp, bn), from it; cpin: probe -> its pin load. With seed, every device draws
    its group's offset; offset (key -> volts or None) sets them instead; kit is the kit cells' text the deck
    needs. With vd, the servo on the lanes and WS1, its tp - tn held at vd (volts); with free instead, the
    servo with its Cs, tp - tn starting at free (volts), the output kept from a cycle before the window."""
    bits = [(band >> i) & 1 for i in range(3)]
    if seed is not None:
        offset = mismatch.seeded(seed)
    copies, tally, missing = [], {}, set()
    body = []
    instances = INSTANCES
    if vd is not None and free is not None:
        raise BenchError("the servo is either held or free")
    if vd is not None:
        subs = held_servo(subs, vd)
        instances = INSTANCES + [(SERVO, "servoh", SERVO_NETS)]
        if offset is None:
            ports, lines = subs["servoh"]
            copies.append("\n".join([f".subckt servoh {ports}"] + lines + [".ends servoh"]))
    elif free is not None:
        instances = INSTANCES + [(SERVO, "servo", SERVO_NETS)]
    for inst, sub, nodes in instances:
        name = sub
        if offset is not None and sub not in subs:
            missing.add(sub)
        elif offset is not None:
            try:
                name = mismatch.offset_copy(subs, sub, inst, nodes.split(), offset, copies, tally, missing)
            except (KeyError, ValueError) as e:
                raise BenchError(f"{inst}: {e}")
        body.append(f"{inst} {nodes} {name}")
    t_skip, _, t_stop = length
    if bias is None:
        ramp = "pwl(0 0 100p {vdd})"
        start = ".ic v(xdiv2.sb)=0.05"                 # breaks div2's symmetry at power-up
    else:
        ramp = "{vdd}"
        start = (f".ic v(vdd)={vdd:.4g} v(en)={vdd:.4g} v(zb)={vdd:.4g} v(bp)={bias[0]:.5f} v(bn)={bias[1]:.5f}"
                 f" v(xdiv2.sb)={vdd:.4g}\n"
                 "* start-up aid: bp and bn held at their expected values while the line starts\n"
                 f"vhbp hbp 0 {bias[0]:.5f}\nvhbn hbn 0 {bias[1]:.5f}\n"
                 f"vhold hold 0 pwl(0 1 {HOLD:.4g} 1 {HOLD + 10e-12:.4g} 0)\n"
                 "shbp bp hbp hold 0 hold\nshbn bn hbn hold 0 hold\n"
                 ".model hold sw vt=0.5 vh=0 ron=10 roff=1e15")
    held, t_out = "", 0
    if vd is not None or free is not None:
        d = vd if vd is not None else free
        cm = CM0 * vdd
        start += f"\n.ic v({SERVO}.tp)={cm + d / 2:.5f} v({SERVO}.tn)={cm - d / 2:.5f}"
    if vd is not None:
        held = (f"meas tran qsv avg i(v.{SERVO}.vhold) from={t_skip:.5g} to={t_skip + length[1] * T:.5g}\n"
                'echo "servo = $&qsv"\n')
    elif free is not None:
        t_out = t_skip - T
        held = (f"meas tran ftp find v({SERVO}.tp) at={t_stop:.5g}\nmeas tran ftn find v({SERVO}.tn) at={t_stop:.5g}\n"
                'echo "servo_free = $&ftp $&ftn"\n')
    vcline = "evc vcp 0 th_lo 0 1" if vc == "lo" else f"vvc vcp 0 {vc:.6f}"
    loads = "\n".join(f"Cph_{o} {o} 0 {{cphase}}\nCpin_{o} {o} 0 {cpin[o]}" for o in PROBES)
    wires = "\n".join(f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in WIRED + PROBES)
    nl = "\n"
    text = f"""* Haktap spacing bench: {tag}
.include {header}
.include {netlist}
{kit}
{nl.join(copies)}
vdd vdd 0 {ramp}
{start}
vck ckd 0 pulse(0 {{vdd}} 0 {TR:.3g} {TR:.3g} {1 / FCK / 2 - TR:.4g} {1 / FCK:.6g})
Rck ckd ckin {RCK:g}
ven en 0 {ramp}
vz z 0 0
vzb zb 0 {ramp}
vb0 b0 0 {bits[0] * vdd:.4g}
vb1 b1 0 {bits[1] * vdd:.4g}
vb2 b2 0 {bits[2] * vdd:.4g}
{vcline}
{nl.join(body)}
Cqbb qbbuf 0 {core_cap("Cqbb")}
Cdlp dlp 0 {{2.0e-15*cspread}}
Cdln dln 0 {{2.0e-15*cspread}}
{loads}
{wires}
.option {OPTIONS}
.control
set wr_singlescale
tran {TMAX:.3g} {t_stop:.5g} {t_out:.5g} {TMAX:.3g} uic
wrdata {tag}.dat {" ".join(f"v({p})" for p in PROBES)}
meas tran vlo find v(th_lo) at={t_skip:.4g}
meas tran vtop find v(xcp.vtop) at={t_skip:.4g}
meas tran vflr find v(xcp.vflr) at={t_skip:.4g}
meas tran vhi find v(th_hi) at={t_skip:.4g}
echo "ladder = $&vlo $&vtop $&vflr $&vhi"
meas tran vbp avg v(bp) from={t_stop - T:.4g} to={t_stop:.4g}
meas tran vbn avg v(bn) from={t_stop - T:.4g} to={t_stop:.4g}
echo "bias = $&vbp $&vbn"
{held}echo "done = 1"
.endc
.end
"""
    return text, tally, missing


def run_ngspice(work, tag, text):
    """Write tag.sp in work, run it in ngspice, keep tag.log; fail on an abort, an error line or a missing
    'done = 1'. The log's text."""
    path = os.path.join(work, tag + ".sp")
    with open(path, "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, tag + ".log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\b(aborted|error|fatal|singular|timestep too small|failed)\b", l, re.I)
           and "warning" not in l.lower()]
    if proc.returncode != 0 or bad or not re.search(r"^done = 1\s*$", log, re.M):
        raise BenchError(f"ngspice failed in {tag} (exit {proc.returncode}): {bad[:3]}; see {tag}.log")
    return log


# ---------------------------------------------------------------- figures of one run
def analyse(path, vdd, t_skip, n):
    """From a wrdata file (time, then the PROBES): d8b's signed error against p0 (ps, late positive,
    unwrapped by the tap0-to-tap8 delay), the 16 spacings and their worst error, that delay (ps)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: {e}")
    if raw.shape[1] != 1 + len(PROBES):
        raise BenchError(f"{path} has {raw.shape[1]} columns, not time and {len(PROBES)} probes")
    keep = np.concatenate(([True], np.diff(raw[:, 0]) > 0))      # wrdata repeats breakpoints
    raw = raw[keep]
    t = raw[:, 0]
    try:
        edges = {p: measure.rising_edges(t, raw[:, 1 + i], vdd / 2) for i, p in enumerate(PROBES)}
        p0 = edges["p0"]
        later = p0[p0 >= t_skip]
        if len(later) < n:
            raise ValueError(f"p0 has {len(later)} rising edges after {t_skip * 1e9:.2f} ns, fewer than {n}")
        t0 = later[0]
        spe = measure.static_phase_error_ps(measure.pair_errors_ps(later[:n], edges["d8b"]), n)
        sp, worst = measure.spacings_ps(measure.phase_means([edges[f"p{k}"] for k in range(16)], T, t0, n), T)
        chain = measure.phase_means([edges[f"p{k}"] for k in range(8)] + [edges["d8"]], T, t0, n)
    except ValueError as e:
        raise BenchError(f"{path}: {e}")
    delay = float(np.sum(np.diff(chain) % T)) * 1e12                 # each cell under a period
    tp = T * 1e12
    spe += tp * round((delay - tp / 2 - spe) / tp)
    return dict(spe=spe, sp=sp, worst=worst, delay=delay)


def secant(v1, e1, v2, e2):
    """The Vc where the line through (v1, e1) and (v2, e2) meets e = 0."""
    if e2 == e1:
        raise BenchError(f"secant: equal errors at {v1:.5f} and {v2:.5f} V")
    return v1 - e1 * (v2 - v1) / (e2 - e1)


def inversion_steps(sp):
    """The two inversion steps' errors from T/16 (p7 to p8, p15 to p0), ps."""
    return sp[7] - T / 16 * 1e12, sp[15] - T / 16 * 1e12


# ---------------------------------------------------------------- the bench
class Bench:
    """One corner's runs: the nominal lock point, then the seeds."""

    def __init__(self, servo=False):
        """servo: the inversion servo in the deck, its tp - tn held and searched with Vc (S-10)."""
        self.header = self.env("SIGNOFF_HEADER")
        self.netlist = self.env("SIGNOFF_NETLIST")
        self.work = self.env("SIGNOFF_DIR")
        self.vdd = float(self.env("SIGNOFF_VDD"))
        with open(self.netlist) as f:
            text = f.read()
        self.kit = kit_text(text)
        self.subs = read_subckts(text + "\n" + self.kit)
        check_leaves(self.subs, dict(LEAVES, **SERVO_LEAF) if servo else LEAVES)
        self.servo = servo
        self.vd0 = 0.0 if servo else None                # held tp - tn: the nominal part's zero-charge point once found
        self.cpin = pin_loads(servo)

    @staticmethod
    def env(name):
        v = os.environ.get(name)
        if not v:
            raise BenchError(f"{name} is not set")
        return v

    def run(self, tag, band, vc, length, seed=None, bias=None, offset=None, vd=None):
        """One transient and its figures, with the ladder (th_lo, vc_top, vc_floor, th_hi) and the final
        bias nodes; with the servo, at held tp - tn vd (the nominal zero-charge point if None), with its
        charge a cycle q (aC) and A - B (ps)."""
        if self.servo and vd is None:
            vd = self.vd0
        text, devices, missing = deck(tag, band, vc, length, self.subs, self.header, self.netlist,
                                      self.vdd, self.cpin, seed, bias, offset, self.kit, vd)
        log = run_ngspice(self.work, tag, text)
        got = {}
        for key, size in (("ladder", 4), ("bias", 2)) + ((("servo", 1),) if vd is not None else ()):
            lines = [l for l in log.splitlines() if l.startswith(key + " = ")]
            try:
                got[key] = [float(x) for x in lines[0].split("=")[1].split()] if len(lines) == 1 else []
            except ValueError:
                got[key] = []
            if len(got[key]) != size:
                raise BenchError(f"{tag}: {key} not read from its log")
        r = analyse(os.path.join(self.work, tag + ".dat"), self.vdd, length[0], length[1])
        r.update(got, vc=vc, band=band, devices=devices, missing=missing, tag=tag, vd=vd)
        vtxt = vc if isinstance(vc, str) else f"{vc:.5f} V"
        held = ""
        if vd is not None:
            r["q"] = got["servo"][0] * T * 1e18
            r["ab"] = float(r["sp"][7] - r["sp"][15])
            held = f", tp - tn {vd:+.5f} V: servo {r['q']:+.2f} aC a cycle, A - B {r['ab']:+.3f} ps"
        with open(os.path.join(self.work, "spacing.log"), "a") as f:
            f.write(f"{tag}: band {band}, vc {vtxt}: d8b {r['spe']:+.3f} ps from p0, worst spacing error "
                    f"{r['worst']:.3f} ps, tap0-tap8 {r['delay']:.1f} ps{held}\n")
        return r

    @staticmethod
    def bias_at(vc, known, slope):
        """bp and bn expected at vc from the nearest known run (vc, bias) and a slope (per V)."""
        v0, b0 = min(known, key=lambda k: abs(k[0] - vc))
        return tuple(b + d * (vc - v0) for b, d in zip(b0, slope))

    @staticmethod
    def slope(known):
        """d(bp, bn)/dVc from the two known runs nearest in Vc that differ, else SLOPE."""
        pts = sorted(known, key=lambda k: k[0])
        pairs = [(a, b) for a, b in zip(pts, pts[1:]) if abs(b[0] - a[0]) > 1e-4]
        if not pairs:
            return SLOPE
        (v1, b1), (v2, b2) = pairs[0] if len(pairs) == 1 else min(pairs, key=lambda p: p[1][0] - p[0][0])
        return tuple((y - x) / (v2 - v1) for x, y in zip(b1, b2))

    def nominal(self):
        """Band as the logic's search would take it, the lock point by secant, Kdl; no mismatch."""
        band = None
        for b in range(8):
            if b == 0:
                r = self.run("band0", 0, "lo", FIRST)
                self.vc_lo, self.vc_top, self.vc_floor, self.vc_hi = r["ladder"]
            else:
                r = self.run(f"band{b}", b, self.vc_lo, SHORT, bias=r["bias"])
            if abs(r["spe"]) < 2.0:                      # too close to decide on a short run
                r = self.run(f"band{b}_full", b, self.vc_lo, FULL, bias=r["bias"])
            if r["spe"] >= 0:                            # d8b not early at vc_lo: the band reaches T/2
                band, guard = b, r
                break
        if band is None:
            raise BenchError(f"no band reaches T/2 = {T / 2 * 1e12:.1f} ps at vc_lo = {self.vc_lo:.4f} V")
        self.lo_bias = guard["bias"]                     # bp, bn at vc_lo: the band code barely moves them
        guess = self.bias_at(self.vc_top, [(self.vc_lo, guard["bias"])], SLOPE)
        top = self.run("top", band, self.vc_top, LONG, bias=guess)
        if abs(top["spe"]) < 2.0:                        # too close to decide on a short run
            top = self.run("top_full", band, self.vc_top, FULL, bias=top["bias"])
        if top["spe"] > 0:
            raise BenchError(f"band {band} is still {top['spe']:.1f} ps slow at vc_top = {self.vc_top:.4f} V")
        self.lock_point(band, [(self.vc_lo, guard["spe"], guard), (self.vc_top, top["spe"], top)])
        if self.servo:
            self.servo_lock()

    def lock_point(self, band, pts):
        """Secant steps of full runs from two points (vc, error, run) to d8b meeting p0; Kdl from the last two."""
        for it in range(5):
            (v1, e1, _), (v2, e2, _) = pts[-2], pts[-1]
            v = min(max(secant(v1, e1, v2, e2), self.vc_floor), self.vc_top)
            again = [p for p in pts if abs(v - p[0]) < 1e-7 and p[2]["tag"].startswith("nominal")]
            if again:                                    # clamped twice at one end
                raise BenchError(f"band {band}'s lock point lies outside [{self.vc_floor:.4f}, {self.vc_top:.4f}] V "
                                 f"(d8b {again[0][1]:+.3f} ps from p0 at {v:.4f} V)")
            known = [(p[0], p[2]["bias"]) for p in pts]
            r = self.run(f"nominal{it}", band, v, FULL, bias=self.bias_at(v, known, self.slope(known)))
            pts.append((v, r["spe"], r))
            if abs(r["spe"]) < TOL_PS:
                break
        else:
            raise BenchError(f"no nominal lock point within {TOL_PS} ps in 5 secant steps")
        (v1, e1, r1), (v2, e2, _) = pts[-2], pts[-1]
        if not (r1["tag"].startswith("nominal") and abs(v1 - v2) < KDL_DV * 3):
            # the line gain at lock, from a full run KDL_DV away (the secant's chord can be far off)
            v1 = v2 + (KDL_DV if v2 + KDL_DV <= self.vc_top else -KDL_DV)
            known = [(p[0], p[2]["bias"]) for p in pts]
            r1 = self.run("kdl", band, v1, FULL, bias=self.bias_at(v1, known, self.slope(known)))
            e1 = r1["spe"]
            pts.insert(-1, (v1, e1, r1))
        self.kdl = -(e2 - e1) / (v2 - v1)                # ps/V: the delay falls as Vc rises
        if not self.kdl > 0:
            raise BenchError(f"line gain at lock is not positive ({self.kdl})")
        self.band, self.vc_lock, self.lock, self.gain_run = band, v2, r, r1
        self.dbias = self.slope([(p[0], p[2]["bias"]) for p in pts[-2:]])
        # the seeds' first window's settling offset at lock, from the same run: steers each seed's first step
        short = analyse(os.path.join(self.work, r["tag"] + ".dat"), self.vdd, SEED0[0], SEED0[1])
        self.settle = r["spe"] - short["spe"]

    def servo_lock(self):
        """With the servo: its gains at the nominal lock (a run VD_STEP away in tp - tn beside the line-gain
        run KDL_DV away in Vc), then Newton steps to d8b on p0 with the servo's charge zero; the nominal
        zero-charge tp - tn vd0 is where the seeds start."""
        lock, g = self.lock, self.gain_run
        r = self.run("nominal_vd", self.band, self.vc_lock, FULL, bias=lock["bias"], vd=lock["vd"] + VD_STEP)
        dv = g["vc"] - lock["vc"]
        if lock["ab"] == r["ab"] or dv == 0:
            raise BenchError("the servo's held tp - tn or Vc step moved nothing")
        self.jac = np.array([[(g["spe"] - lock["spe"]) / dv, (r["spe"] - lock["spe"]) / VD_STEP],
                             [(g["q"] - lock["q"]) / dv, (r["q"] - lock["q"]) / VD_STEP]])
        self.sab = (r["q"] - lock["q"]) / (r["ab"] - lock["ab"])     # aC a cycle per ps of A - B along tp - tn
        self.k_ab = -(r["ab"] - lock["ab"]) / VD_STEP                  # ps of A - B per volt of tp - tn
        self.pull = (r["spe"] - lock["spe"]) / (r["ab"] - lock["ab"])  # ps of d8b per ps of A - B
        if not (self.sab < 0 or self.sab > 0) or abs(np.linalg.det(self.jac)) == 0:
            raise BenchError("the servo's gains at lock are degenerate")
        self.servo_start = dict(lock)
        final, _ = self.null2("nominal_sv", self.band, [g, r, lock], self.jac.copy())
        self.vd0, self.vc_lock, self.lock = final["vd"], final["vc"], final

    def miss(self, r):
        """How far a run is from lock with the servo's charge zero, in units of the tolerances."""
        return max(abs(r["spe"]) / TOL_PS, abs(r["q"] / self.sab) / RES_PS)

    def null2(self, name, band, pts, jac, seed=None, far=False):
        """From runs pts (the last the start) and the Jacobian jac of (d8b error, servo charge) on (Vc,
        tp - tn), at most STEPS Newton steps of full runs, jac updated by Broyden's rule at each; else the
        spacings taken linearly to the lock from the three runs nearest it. far: the start lies far from
        lock (a band's vc_lo), where the servo's charge says little of its charge at lock, so the first
        step moves Vc alone and teaches jac nothing. The lock run and jac."""
        cur, full = pts[-1], []
        known = [(p["vc"], p["bias"]) for p in pts if not isinstance(p["vc"], str)]
        for k in range(1, STEPS + 1):
            first = far and k == 1
            step = [-cur["spe"] / jac[0][0], 0.0] if first else -np.linalg.solve(jac, [cur["spe"], cur["q"]])
            vc = min(max(cur["vc"] + step[0], self.vc_floor), self.vc_top)
            vd = cur["vd"] + step[1]
            r = self.run(f"{name}_{k}", band, vc, FULL, seed, self.bias_at(vc, known, self.dbias), vd=vd)
            known.append((vc, r["bias"]))
            full.append(r)
            dx = np.array([r["vc"] - cur["vc"], r["vd"] - cur["vd"]])
            df = np.array([r["spe"] - cur["spe"], r["q"] - cur["q"]])
            if dx @ dx > 0 and not first:
                jac = jac + np.outer(df - jac @ dx, dx) / (dx @ dx)
            cur = r
            if self.miss(r) < 1:
                return r, jac
        return interpolate2(name, pts[-1:] + full, self.sab), jac

    def at_lo(self, s, band, seen):
        """Seed s's d8b error at its own vc_lo threshold in band, a full run where a short one is too close
        to decide; runs kept in seen by band. With the servo, the error at its own zero-charge tp - tn there
        (from the nominal gains, or a full run there where that is close)."""
        if band not in seen:
            r = self.run(f"seed{s}_lo{band}", band, "lo", SEED0, s, self.lo_bias)
            r = dict(r, spe=r["spe"] + self.settle)
            r["decide"] = r["spe"]
            if self.servo:
                vd = r["vd"] - r["q"] / self.jac[1][1]
                shift = self.jac[0][1] * (vd - r["vd"])
                r["decide"] = r["spe"] + shift
                if abs(r["spe"]) < 2.0 or abs(r["decide"]) < 2.0:    # too close to decide on a short run
                    r = self.run(f"seed{s}_lo{band}_full", band, "lo", FULL, s, r["bias"], vd=vd)
                    r["decide"] = r["spe"]
            elif abs(r["spe"]) < 2.0:                    # too close to decide on a short run
                r = self.run(f"seed{s}_lo{band}_full", band, "lo", FULL, s, r["bias"])
                r["decide"] = r["spe"]
            seen[band] = r
        return seen[band]["decide"]

    def seed_band(self, s):
        """The band the logic's search takes on seed s's own line (R5-4): the lightest whose eight cells reach
        T/2 at vc_lo (d8b not early there), found from the nominal part's band down or up; and its runs."""
        seen, b = {}, self.band
        if self.at_lo(s, b, seen) >= 0:
            while b > 0 and self.at_lo(s, b - 1, seen) >= 0:
                b -= 1
        else:
            while self.at_lo(s, b, seen) < 0:
                b += 1
                if b > 7:
                    raise BenchError(f"seed {s}: no band reaches T/2 = {T / 2 * 1e12:.1f} ps at its vc_lo")
        return b, seen

    def seed(self, s):
        """A seed's lock on the band its own line takes: from that band's vc_lo run a step by Kdl, then secant
        steps of full runs; the lock must lie inside the band's window [th_lo, th_hi]."""
        band, seen = self.seed_band(s)
        r = seen[band]
        if self.servo:
            r, _ = self.null2(f"seed{s}", band, [dict(r, vc=r["ladder"][0])], self.jac.copy(), s, far=True)
            return self.in_window(s, band, r)
        known = [(r["ladder"][0], r["bias"])]
        pts = [(r["ladder"][0], r["spe"])]
        v = pts[0][0] + pts[0][1] / self.kdl
        full = []
        for k in range(1, STEPS + 1):
            r = self.run(f"seed{s}_{k}", band, v, FULL, s, self.bias_at(v, known, self.dbias))
            known.append((v, r["bias"]))
            pts.append((v, r["spe"]))
            full.append(r)
            if abs(r["spe"]) < TOL_PS:
                break
            a, b = sorted(pts[-3:], key=lambda p: abs(p[1]))[:2]     # the two nearest lock
            v = secant(*a, *b)
        else:
            r = interpolate(s, full)
        return self.in_window(s, band, r)

    @staticmethod
    def in_window(s, band, r):
        """The seed's lock, which must lie inside the band's window [th_lo, th_hi]."""
        th_lo, th_hi = r["ladder"][0], r["ladder"][3]
        if not th_lo <= r["vc"] <= th_hi:
            raise BenchError(f"seed {s} locks band {band} at {r['vc']:.4f} V, outside its window "
                             f"[{th_lo:.4f}, {th_hi:.4f}] V")
        return dict(r, seed_band=band)


def interpolate(s, full):
    """The spacings at d8b = p0, linear between the two full runs nearest it: the nearer within LOOSE_PS, the
    other on the far side of lock or within 4 LOOSE_PS."""
    a, b = sorted(full, key=lambda r: abs(r["spe"]))[:2]
    if abs(a["spe"]) > LOOSE_PS or a["spe"] == b["spe"] or (a["spe"] * b["spe"] > 0 and abs(b["spe"]) > 4 * LOOSE_PS):
        raise BenchError(f"seed {s}: d8b still {a['spe']:+.3f} ps from p0 after {len(full)} full runs")
    w = a["spe"] / (a["spe"] - b["spe"])
    sp = a["sp"] + w * (b["sp"] - a["sp"])
    r = dict(a, sp=sp, worst=float(np.max(np.abs(sp - T / 16 * 1e12))), spe=0.0, vc=a["vc"] + w * (b["vc"] - a["vc"]))
    print(f"seed{s}_interpolated: spacings taken linearly to d8b = p0 between {a['tag']} ({a['spe']:+.3f} ps) "
          f"and {b['tag']} ({b['spe']:+.3f} ps)")
    return r


def interpolate2(name, runs, sab):
    """The spacings, Vc and tp - tn at d8b = p0 with the servo's charge zero, linear in (d8b error, the
    charge as ps of A - B) through the three runs nearest it; the nearest within LOOSE_PS and LOOSE_RES_PS."""
    def miss(r):
        return max(abs(r["spe"]) / LOOSE_PS, abs(r["q"] / sab) / LOOSE_RES_PS)
    near = sorted(runs, key=miss)[:3]
    if len(near) < 3 or miss(near[0]) > 1:
        raise BenchError(f"{name}: no lock with the servo's charge zero after {len(runs) - 1} full runs (nearest: d8b "
                         f"{near[0]['spe']:+.3f} ps, servo {near[0]['q'] / sab:+.3f} ps of A - B)")
    a = np.array([[1.0, r["spe"], r["q"] / sab] for r in near])
    if abs(np.linalg.det(a)) < 1e-9:
        raise BenchError(f"{name}: the three runs nearest lock lie on a line")
    w = np.linalg.solve(a.T, [1.0, 0.0, 0.0])                 # weights that take a linear function to (0, 0)
    sp = sum(wi * np.asarray(r["sp"]) for wi, r in zip(w, near))
    r = dict(near[0], sp=sp, worst=float(np.max(np.abs(sp - T / 16 * 1e12))), spe=0.0, q=0.0,
             ab=float(sp[7] - sp[15]), vc=float(sum(wi * r["vc"] for wi, r in zip(w, near))),
             vd=float(sum(wi * r["vd"] for wi, r in zip(w, near))))
    print(f"{name}_interpolated: spacings taken linearly to d8b = p0 with the servo's charge zero from "
          + ", ".join(f"{x['tag']} ({x['spe']:+.3f} ps, {x['q'] / sab:+.3f} ps)" for x in near))
    return r


def seeds_and_report(b):
    """The seeds, two at a time, and the printed figures."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        seeds = dict(zip(SEEDS, pool.map(b.seed, SEEDS)))
    worst, name = measure.worst_of([(f"{s}", r["worst"]) for s, r in seeds.items()])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    inv = inversion_steps(b.lock["sp"])
    print(f"band = {b.band}")
    print(f"vc_lo_v = {b.vc_lo:.4f}")
    print(f"vc_top_v = {b.vc_top:.4f}")
    print(f"vc_lock_v = {b.vc_lock:.4f}")
    print(f"kdl_ps_per_v = {b.kdl:.1f}")
    print(f"nominal_worst_ps = {b.lock['worst']:.3f}")
    print(f"nominal_inv_7_8_ps = {inv[0]:+.3f}")
    print(f"nominal_inv_15_0_ps = {inv[1]:+.3f}")
    print(f"nominal_spe_ps = {b.lock['spe']:+.3f}")
    if b.servo:
        print(f"servo_vd0_v = {b.vd0:+.5f}")
        print(f"servo_k_ab_ps_per_v = {b.k_ab:.1f}")
        print(f"servo_charge_ac_per_ps = {b.sab:.3f}")
        print(f"servo_pull = {b.pull:+.3f}")
        print(f"servo_start_inv_7_8_ps = {inversion_steps(b.servo_start['sp'])[0]:+.3f}")
    for s, r in seeds.items():
        inv = inversion_steps(r["sp"])
        print(f"seed{s}_band = {r['seed_band']}")
        print(f"seed{s}_vc_v = {r['vc']:.5f}")
        print(f"seed{s}_window_v = {r['ladder'][0]:.4f} {r['ladder'][3]:.4f}")
        print(f"seed{s}_worst_ps = {r['worst']:.3f}")
        print(f"seed{s}_inv_7_8_ps = {inv[0]:+.3f}")
        print(f"seed{s}_inv_15_0_ps = {inv[1]:+.3f}")
        print(f"seed{s}_spe_ps = {r['spe']:+.3f}")
        print(f"seed{s}_bias_v = {r['bias'][0]:.5f} {r['bias'][1]:.5f}")
        if b.servo:
            print(f"seed{s}_vd_v = {r['vd']:+.5f}")
            print(f"seed{s}_servo_res_ps = {r['q'] / b.sab:+.3f}")
    err = np.array([np.asarray(r["sp"]) - T / 16 * 1e12 for r in seeds.values()])
    ordinary = np.delete(err, [7, 15], axis=1)
    print(f"inv_7_8_rms_ps = {np.sqrt(np.mean(err[:, 7] ** 2)):.3f}")
    print(f"inv_15_0_rms_ps = {np.sqrt(np.mean(err[:, 15] ** 2)):.3f}")
    print(f"ordinary_rms_ps = {np.sqrt(np.mean(ordinary ** 2)):.3f}")
    print(f"ordinary_worst_ps = {np.max(np.abs(ordinary)):.3f}")
    print(f"worst_seed = {name}")
    print(f"worst_ps = {worst:.3f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    r = seeds[SEEDS[0]]
    kit = f"; without offsets (in no netlist): {', '.join(sorted(r['missing']))}" if r["missing"] else ""
    print(f"devices = {len(r['devices'])}")
    print(f"device_lines = {sum(r['devices'].values())}")
    print(f"mismatch: {len(SEEDS)} fixed seeds ({SEEDS[0]} to {SEEDS[-1]}) of {mismatch.SIGMA * 1e3:.0f} mV sigma "
          f"delvtrand, one draw a device as silicon has it: parallel parts of one type and length on the same four "
          f"nets merged, {len(r['devices'])} devices from {sum(r['devices'].values())} device lines, each draw keyed "
          f"by its device's nets{kit}; the kit's BUFx2 pair drawn per device line as its extracted netlist "
          "writes them; each seed on the band the logic's search takes on its own line, locked inside its window")
    if b.servo:
        print(f"servo: in the deck on p7, p8, p15, p0 and WS1's outputs, its tp - tn held by a source and searched with "
              f"Vc so that d8b meets p0 within {TOL_PS} ps and the servo's mean charge a cycle through the source is "
              f"within {RES_PS} ps of A - B of zero (Newton steps on the nominal gains); its own devices drawn "
              "with the rest")


def main():
    try:
        b = Bench(servo=True)
        b.nominal()
        seeds_and_report(b)
    except (BenchError, OSError) as e:
        print(f"spacing: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
