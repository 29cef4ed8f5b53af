#!/usr/bin/env python3
"""Haktap noise bench: random jitter of d8b against p0, an estimate from impulse sensitivities and device noise."""
import concurrent.futures
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import isf  # noqa: E402
from deck import tap_load  # noqa: E402
from spacing import BenchError, check_leaves, core_cap, kit_text, pin_load, read_subckts, run_ngspice  # noqa: E402

FIN = 3.2e9                        # ckin: the longest line delay, the lowest loop bandwidth
T = 2.0 / FIN                      # reference period
FREF = 1.0 / T
TR = 15e-12                        # ckin and the line's input edges
RCK = 300.0                        # ckin driver's source impedance
TSTEP = T / 200                    # lock runs' time step
KSTEP = 2e-12                      # kicked runs' time step
BSTEP = 1e-12                      # phase-buffer runs: at 2 ps the kicked pair at ff aborted with the wire doubled
KW = 2e-12                         # kick: a triangle this wide
SETTLE = 2 * T                     # line runs: two cycles before the measured one
TOL_PS = 0.25                      # lock: 8 cell delays within this of T/2
DBIAS = 0.002                      # bias step for the delay's sensitivity to bp and bn (V)
F_LO, F_HI = 1e3, 1e10             # device noise: flicker from the first decade, white at the second
OPTIONS = "method=trap"
# kick charges (C): a few mV on each node
Q_CELL = {"outp": 2e-17, "outn": 2e-17}
Q_CELL_INNER = 4e-18
Q_BUF = {"n1": 3e-18, "n2": 1e-17, "n3": 3e-17, "out": 1.5e-16}
Q_DIV = {"q": 8e-18, "qb": 8e-18}
Q_DIV_INNER = 4e-18
# kick times: a cell's in units of a cell delay from its own crossing; the buffer's and div2's in s
# from the kicked node's own crossing
TAU_CELL = (-3.0, -2.0, -1.5, -1.2, -1.0, -0.8, -0.5, -0.25, -0.05, 0.25, 0.45, 0.8)
TAU_BUF = (-25e-12, -16e-12, -10e-12, -6e-12, -3e-12, -1e-12, 2e-12, 6e-12, 12e-12)
TAU_DIV = (-10e-12, -5e-12, -1.5e-12, 2e-12)
LINE = ["xws1", "xws2", "xl0"] + [f"xl{k}" for k in range(1, 7)]   # taps w1, w2, t0 .. t6
REP = "xl3"                                                      # its bias points stand for every cell
BUF = ["n1", "n2", "n3", "out"]
DIV = [["ck0"], ["ck1"], ["ckx"], ["c1", "c2"], ["s", "sb"], ["q", "qb"]]
DIV_X = ["ck0", "ck1", "ckx", "c", "s", "q", "w1"]              # div2's crossings, then WS1's
# div2 nodes inside a series stack, counted at the stack's output (its noise leaves there while it conducts)
DIV_STACK = {"as1": "sb", "bs1": "sb", "as3": "sb", "bs3": "sb", "as2": "s", "bs2": "s", "as4": "s", "bs4": "s"}
RAILS = {"vdd", "vss", "0"}
# as in the core: the kit's BUFx2 on q and qb, div16 on q's buffer (div2's deck)
CLOCK_LOAD = """xbq 0 vdd q qbuf BUFx2_ASAP7_75t_R
xbqb 0 vdd qb qbbuf BUFx2_ASAP7_75t_R
xdiv16 qbuf clk vdd 0 div16
Cqbb qbbuf 0 {cqbb}
Cw_qbuf qbuf 0 {{cwire*cspread}}
Cw_qbbuf qbbuf 0 {{cwire*cspread}}
Cw_clk clk 0 {{cwire*cspread}}"""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


# ---------------------------------------------------------------- netlist
def devices(body):
    """(name, d, g, s, b, rest) of every transistor line of a subcircuit body."""
    out = []
    for l in body:
        w = l.split("$")[0].split()
        if w and w[0][0] in "nN":
            if len(w) < 6:
                raise BenchError(f"a device line with too few fields: {l}")
            out.append((w[0], w[1], w[2], w[3], w[4], " ".join(w[5:])))
        elif w and w[0][0] in "mM":
            raise BenchError(f"a device line the bench can't read: {l}")
    return out


def other_side(node):
    """A node's name on the cell's other side: p and n swapped on outputs, inputs, starve and load nodes;
    None for a node of neither side."""
    m = {"outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp", "sp": "spn", "spn": "sp", "sn": "snn",
         "snn": "sn"}
    if node in m:
        return m[node]
    if re.fullmatch(r"l[0-2][pn]", node):
        return node[:2] + ("n" if node[2] == "p" else "p")
    return None


def node_set(devs):
    """Every terminal of the devices."""
    return {x for dv in devs for x in dv[1:5]}


def mirror_name(node, nodes):
    """A node of a cell whose nodes are nodes, mirrored: its other-side name where the cell has that node,
    else the node itself (a rail both sides share, or a node of neither side)."""
    o = other_side(node)
    return o if o in nodes else node


def mirror_map(devs):
    """Each cell device's twin on the other side (same model and fins, terminals mirrored). A device whose
    mirrored terminals are its own, as a leg of a shared rail, is its own twin; identical lines pair in
    order. A node whose other-side node the cell lacks must be shared: a device on it has a twin not itself."""
    nodes = node_set(devs)
    group = {}
    for n, *line in devs:
        group.setdefault(tuple(line), []).append(n)
    out = {}
    for (d, g, s, b, rest), names in group.items():
        m = (mirror_name(d, nodes), mirror_name(g, nodes), mirror_name(s, nodes), b, rest)
        twins = names if m == (d, g, s, b, rest) else group.get(m, [])
        if len(twins) < len(names):
            raise BenchError(f"dcell device {names[len(twins)]} has no mirror twin")
        out.update(zip(names, twins))
    for x in sorted(nodes):
        o = other_side(x)
        if o and o not in nodes and all(out[n] == n for n, d, _, s, _, _ in devs if x in (d, s)):
            raise BenchError(f"dcell node {x} has no {o} and no twin pair shares it: a one-sided cell")
    return out


def kick_nodes(devs, band):
    """The cell's nodes to kick: its outputs, its other drain and source nodes in the order its lines name
    them, then its switched loads (nodes that only a band bit's switches reach) by bit, while the bit is on."""
    seen = []
    for _, d, _, s, _, _ in devs:
        for x in (d, s):
            if x not in RAILS and x not in seen:
                seen.append(x)
    bit = {}
    for x in seen:
        gates = {g for _, d, g, s, _, _ in devs if x in (d, s)}
        if len(gates) == 1 and re.fullmatch(r"b[0-2]", next(iter(gates))):
            bit[x] = int(next(iter(gates))[1])
    out = ["outp", "outn"]
    out += [x for x in seen if x not in bit and x not in out]
    return out + sorted((x for x in seen if x in bit and (band >> bit[x]) & 1), key=bit.get)


def kicked_copy(subs, sub, inst, kicks):
    """sub copied as sub__inst with a current source on each kicked node: kicks {node: [(t, q), ...]}."""
    ports, body = subs[sub]
    lines = [f".subckt {sub}__{inst} {ports}"] + body
    for node, ks in sorted(kicks.items()):
        pts = ["0 0"]
        for t, q in sorted(ks):
            pts.append(f"{t - KW / 2:.6e} 0 {t:.6e} {2 * q / KW:.6e} {t + KW / 2:.6e} 0")
        lines.append(f"Ik_{node} 0 {node} pwl({' '.join(pts)})")
    lines.append(f".ends {sub}__{inst}")
    return "\n".join(lines)


def flip(kicks):
    return {i: {n: [(t, -q) for t, q in ks] for n, ks in d.items()} for i, d in kicks.items()}


class Bench:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.work = env("SIGNOFF_DIR")
        self.vdd = float(env("SIGNOFF_VDD"))
        with open(self.netlist) as f:
            text = f.read()
        self.subs = read_subckts(text)
        check_leaves(self.subs)
        self.kit = kit_text(text)
        try:
            self.tapin = tap_load(text, "tapin")
        except ValueError as e:
            raise BenchError(str(e))
        if "loopcap" not in self.subs:
            raise BenchError("loopcap is not in the netlist")
        self.cpin = pin_load()
        self.cell_devs = devices(self.subs["dcell"][1])
        self.buf_devs = devices(self.subs["phbuf"][1])
        self.div_devs = devices(self.subs["div2"][1])
        self.cell_set = node_set(self.cell_devs)
        self.twin = mirror_map(self.cell_devs)

    # ------------------------------------------------------------ runs
    def ngspice(self, tag, text):
        return run_ngspice(self.work, tag, text)

    def values(self, log, key, tag):
        got = [l for l in log.splitlines() if l.startswith(key + " = ")]
        try:
            v = [float(x) for x in got[0].split("=", 1)[1].split()] if len(got) == 1 else []
        except ValueError:
            v = []
        if not v:
            raise BenchError(f"{tag}: {key} not read from its log")
        return v

    def load(self, tag, names):
        """A run's wrdata: {name: array}, time under 't'."""
        try:
            raw = np.loadtxt(os.path.join(self.work, tag + ".dat"), ndmin=2)
        except (OSError, ValueError) as e:
            raise BenchError(f"{tag}.dat: {e}")
        if raw.shape[1] != 1 + len(names):
            raise BenchError(f"{tag}.dat has {raw.shape[1]} columns, not time and {len(names)} probes")
        raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]      # wrdata repeats breakpoints
        w = {"t": raw[:, 0]}
        for i, n in enumerate(names):
            w[n] = raw[:, 1 + i]
        return w

    def head(self, tag):
        return f"* Haktap noise bench: {tag}\n.include {self.header}\n.include {self.netlist}\n{self.kit}\n{self.tapin}\n"

    def bits(self, band):
        return " ".join(f"vb{i} b{i} 0 {((band >> i) & 1) * self.vdd:.4g}" for i in range(3)).replace(" vb", "\nvb")

    # ------------------------------------------------------------ cpbias: ladder and bias against Vc
    def bias_table(self):
        vcs = np.linspace(0.25, 0.45, 9) * self.vdd / 0.7
        body = [self.head("bias"), "vdd vdd 0 {vdd}", "vz z 0 0", self.bits(0), f"vvc vcp 0 {vcs[0]:.6f}",
                "xcp z vdd z vdd vdd z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias",
                ".option itl1=1000 srcsteps=50", ".control", "op",
                'let a = v(th_lo)\nlet b = v(xcp.vtop)\nlet c = v(xcp.vflr)\necho "ladder = $&a $&b $&c"']
        for k, vc in enumerate(vcs):
            body += [f"alter vvc dc = {vc:.6f}", "op", "let a = v(bp)\nlet b = v(bn)", f'echo "b{k} = $&a $&b"']
        body += ['echo "done = 1"', ".endc", ".end"]
        log = self.ngspice("bias", "\n".join(body))
        self.vc_lo, self.vc_top, self.vc_floor = self.values(log, "ladder", "bias")
        pts = [self.values(log, f"b{k}", "bias") for k in range(len(vcs))]
        self.bias_v = (vcs, np.array([p[0] for p in pts]), np.array([p[1] for p in pts]))

    def bias_at(self, vc):
        vcs, bp, bn = self.bias_v
        return float(np.interp(vc, vcs, bp)), float(np.interp(vc, vcs, bn))

    # ------------------------------------------------------------ the line
    def line_names(self):
        n = ["w2p", "w2n"] + [f"t{k}{s}" for k in range(7) for s in "pn"] + [f"{REP}.{x}" for x in self.cell_nodes()]
        return n

    def cell_nodes(self):
        return sorted({x for d in self.cell_devs for x in (d[1], d[3])} - RAILS - {"outp", "outn"})

    def line_deck(self, tag, band, bias, t_stop, step, kicks=None):
        """WS1, WS2, L0 (tap 0), L1..L6 and a load stage, each tap with a phase buffer's first two stages
        (tapin), driven by an ideal complementary pair at the reference, bp and bn from sources."""
        kicks = kicks or {}
        copies, body = [], []
        taps = ["q qb", "w1p w1n", "w2p w2n"] + [f"t{k}p t{k}n" for k in range(7)]
        for i, name in enumerate(LINE + ["xdl"]):
            sub = "dcell"
            if name in kicks:
                copies.append(kicked_copy(self.subs, "dcell", name, kicks[name]))
                sub = f"dcell__{name}"
            out = taps[i + 1] if i + 1 < len(taps) else "dlp dln"
            body.append(f"{name} {taps[i]} {out} bp bn b0 b1 b2 vdd 0 {sub}")
        nets = [x for t in taps[1:] for x in t.split()]
        body += [f"xin_{n} {n} vdd 0 tapin" for n in nets if n.startswith("t")]
        body += [f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in nets + ["q", "qb", "dlp", "dln", "bp", "bn"]]
        save = " ".join(f"v({n})" for n in self.line_names())
        nl = "\n"
        return f"""{self.head(tag)}{nl.join(copies)}
vdd vdd 0 {{vdd}}
vq q 0 pulse(0 {{vdd}} 0 {TR:.3g} {TR:.3g} {T / 2 - TR:.5g} {T:.6g})
vqb qb 0 pulse({{vdd}} 0 0 {TR:.3g} {TR:.3g} {T / 2 - TR:.5g} {T:.6g})
vbp bp 0 {bias[0]:.6f}
vbn bn 0 {bias[1]:.6f}
{self.bits(band)}
{nl.join(body)}
Cdlp dlp 0 {{2.0e-15*cspread}}
Cdln dln 0 {{2.0e-15*cspread}}
.option {OPTIONS}
.control
set wr_singlescale
tran {step:.3g} {t_stop:.6g} 0 {step:.3g}
wrdata {tag}.dat {save}
echo "done = 1"
.endc
.end
"""

    def line_cross(self, w):
        """Each tap's differential crossings: {k: (times, directions)}."""
        x = {k: isf.crossings(w["t"], w[f"t{k}p"] - w[f"t{k}n"]) for k in range(7)}
        x[-1] = isf.crossings(w["t"], w["w2p"] - w["w2n"])
        return x

    def line_run(self, tag, band, vc, bias=None, dbias=(0.0, 0.0)):
        """One reference cycle measured after SETTLE: the mean cell delay of the p-falling (PF) and the
        p-rising (NP) edges over L1..L6 (s), and 8 PF delays less T/2 (ps, the line's lock error)."""
        b = bias or self.bias_at(vc)
        b = (b[0] + dbias[0], b[1] + dbias[1])
        self.ngspice(tag, self.line_deck(tag, band, b, SETTLE + T + 2 * TR, TSTEP))
        w = self.load(tag, self.line_names())
        x = self.line_cross(w)
        try:
            d = {}
            for sgn in (-1, 1):
                end = isf.last_before(*x[6], w["t"][-1], T, sgn)
                e = [end]
                for k in range(5, -1, -1):
                    e.append(isf.last_before(*x[k], e[-1], T / 2, sgn))
                d[sgn] = (e[0] - e[-1]) / 6
        except ValueError as e:
            raise BenchError(f"{tag}: {e}")
        err = (8 * d[-1] - T / 2) * 1e12
        with open(os.path.join(self.work, "noise.log"), "a") as f:
            f.write(f"{tag}: band {band}, vc {vc:.5f} V: cell {d[-1] * 1e12:.3f} ps (PF), {d[1] * 1e12:.3f} ps (NP), "
                    f"8 cells {err:+.3f} ps from T/2\n")
        return dict(pf=d[-1], np=d[1], err=err, vc=vc)

    def lock(self):
        """The band as the logic's search takes it (the lightest whose 8 cells reach T/2 at vc_lo), by
        bisection; then Vc where 8 cells make T/2, by secant steps; Kdl there."""
        lo, (a, b) = {}, (0, 7)
        while a < b:
            m = (a + b) // 2
            lo[m] = self.line_run(f"band{m}", m, self.vc_lo)
            a, b = (a, m) if lo[m]["err"] >= 0 else (m + 1, b)
        band = a
        if band not in lo:
            lo[band] = self.line_run(f"band{band}", band, self.vc_lo)
        if lo[band]["err"] < 0:
            raise BenchError(f"no band reaches T/2 = {T / 2 * 1e12:.1f} ps at vc_lo = {self.vc_lo:.4f} V")
        top = self.line_run("top", band, self.vc_top)
        if top["err"] > 0:
            raise BenchError(f"band {band} is still {top['err']:.1f} ps slow at vc_top = {self.vc_top:.4f} V")
        pts = [lo[band], top]
        for it in range(6):
            r1, r2 = pts[-2], pts[-1]
            v = r2["vc"] - r2["err"] * (r2["vc"] - r1["vc"]) / (r2["err"] - r1["err"])
            pts.append(self.line_run(f"lock{it}", band, min(max(v, self.vc_floor), self.vc_top)))
            if abs(pts[-1]["err"]) < TOL_PS:
                break
        else:
            raise BenchError(f"no lock point within {TOL_PS} ps in 6 secant steps")
        r1, r2 = sorted(pts[-3:], key=lambda p: abs(p["err"]))[:2]
        self.kdl = -(r2["err"] - r1["err"]) / (r2["vc"] - r1["vc"]) * 1e-12          # s/V
        if not self.kdl > 0:
            raise BenchError(f"line gain at lock is not positive ({self.kdl})")
        self.band, self.vc_lock, self.cell_d = band, pts[-1]["vc"], pts[-1]["pf"]
        self.bias = self.bias_at(self.vc_lock)
        # d8b - p0 against bp and bn: eight PF cells, and three front cells PF less NP
        base = pts[-1]
        sens = []
        for k, db in enumerate(((DBIAS, 0.0), (0.0, DBIAS))):
            r = self.line_run(f"dbias{k}", band, self.vc_lock, dbias=db)
            sens.append((8 * (r["pf"] - base["pf"]) + 3 * ((r["pf"] - base["pf"]) - (r["np"] - base["np"]))) / DBIAS)
        self.k_bias = sens                                                          # s/V on bp, bn

    # ------------------------------------------------------------ kicks on the line
    def line_kicks(self):
        """Cells L1 and L5 kicked once each on their p-falling (PF) and once on their p-rising (NP) edge a
        cycle, an NP kick standing for the mirrored node's PF one (a rail both sides share is its own
        mirror). L1's kick is read from WS2's output to tap 3, L5's from tap 3 to tap 6: each window starts
        a stage above the kicked cell's input, so that the kick's pull on that input counts (the note on
        the noise bench's cross-check), and L1's shift, passed down the line, cancels in L5's window."""
        nodes = kick_nodes(self.cell_devs, self.band)
        todo = [(n, x * self.cell_d) for n in nodes for x in TAU_CELL]
        ncyc = math.ceil(len(todo) / 4)
        tag = "line_base"
        self.ngspice(tag, self.line_deck(tag, self.band, self.bias, SETTLE + T + 2 * TR, KSTEP))
        w = self.load(tag, self.line_names())
        x = self.line_cross(w)
        c = {}
        for sgn in (-1, 1):
            end = isf.last_before(*x[6], w["t"][-1], T, sgn)
            e = {6: end}
            for k in range(5, -2, -1):
                e[k] = isf.last_before(*x[k], e[k + 1], T / 2, sgn)
            c[sgn] = e
        k0 = math.ceil((SETTLE + T - min(c[-1][-1], c[1][-1])) / T)
        kicks, plan = {}, []
        for i, (node, tau) in enumerate(todo):
            cyc, slot = i // 4, i % 4
            sgn = -1 if slot % 2 == 0 else 1
            cell, k, lo, hi = (("xl1", 1, -1, 3), ("xl5", 5, 3, 6))[slot // 2]
            sh = (k0 + cyc) * T
            kn = node if sgn == -1 else mirror_name(node, self.cell_set)
            q = Q_CELL.get(kn, Q_CELL_INNER) * (1 if cyc % 2 == 0 else -1)
            kicks.setdefault(cell, {}).setdefault(kn, []).append((c[sgn][k] + sh + tau, q))
            plan.append(dict(node=node, tau=tau, q=q, sgn=sgn, lo=lo, hi=hi, t_hi=c[sgn][hi] + sh,
                             span=c[sgn][hi] - c[sgn][lo]))
        t_stop = max(c[-1][6], c[1][6]) + (k0 + ncyc) * T + T / 4
        self.line_base = (w, c)
        return kicks, plan, t_stop

    def run_pair(self, name, deck_of, kicks, names):
        """The kicked deck with each sign: two waveforms."""
        def one(sign):
            tag = f"{name}_{'pos' if sign > 0 else 'neg'}"
            self.ngspice(tag, deck_of(tag, kicks if sign > 0 else flip(kicks)))
            return self.load(tag, names)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(one, (1, -1)))

    def line_isf(self):
        kicks, plan, t_stop = self.line_kicks()
        wp, wn = self.run_pair("line", lambda tag, k: self.line_deck(tag, self.band, self.bias, t_stop, KSTEP, k),
                               kicks, self.line_names())
        xp, xn = self.line_cross(wp), self.line_cross(wn)
        sh = {}
        for k in range(-1, 7):
            try:                                          # half the two runs' difference, each shift within 5 ps
                sh[k] = (xp[k][0], isf.shifts(xn[k][0], xp[k][0], 10e-12) / 2)
            except ValueError as err:
                raise BenchError(f"line kicks, tap {k}: {err}")
        out = []
        for p in plan:
            try:
                th = isf.last_before(*xp[p["hi"]], p["t_hi"] + 5e-12, 10e-12, p["sgn"])
                tl = isf.last_before(*xp[p["lo"]], th, p["span"] + 1.5 * self.cell_d, p["sgn"])
                e = isf.shift_at(*sh[p["hi"]], th) - isf.shift_at(*sh[p["lo"]], tl)
            except ValueError as err:
                raise BenchError(f"line kicks: {err}")
            out.append((p["node"], p["tau"], e / p["q"]))
        return isf.tabulate(out), wp

    # ------------------------------------------------------------ the phase buffer
    def buf_deck(self, tag, t_stop, step, kicks=None):
        """d8b's phase buffer on the n output of a cell, after a wave-shaping cell, into the lane."""
        kicks = kicks or {}
        sub = "phbuf"
        copy = ""
        if "xpd" in kicks:
            copy = kicked_copy(self.subs, "phbuf", "xpd", kicks["xpd"])
            sub = "phbuf__xpd"
        return f"""{self.head(tag)}{copy}
vdd vdd 0 {{vdd}}
vq q 0 pulse(0 {{vdd}} 0 {TR:.3g} {TR:.3g} {T / 2 - TR:.5g} {T:.6g})
vqb qb 0 pulse({{vdd}} 0 0 {TR:.3g} {TR:.3g} {T / 2 - TR:.5g} {T:.6g})
vbp bp 0 {self.bias[0]:.6f}
vbn bn 0 {self.bias[1]:.6f}
{self.bits(self.band)}
xa q qb ap an bp bn b0 b1 b2 vdd 0 dcell
xb ap an bp_ bn_ bp bn b0 b1 b2 vdd 0 dcell
xc bp_ bn_ cp cn bp bn b0 b1 b2 vdd 0 dcell
xpd bn_ d vdd 0 {sub}
xin bp_ vdd 0 tapin
Ccp cp 0 {{2.0e-15*cspread}}
Ccn cn 0 {{2.0e-15*cspread}}
Cph d 0 {{cphase}}
Cpin d 0 {self.cpin}
Cw1 ap 0 {{cwire*cspread}}
Cw2 an 0 {{cwire*cspread}}
Cw3 bp_ 0 {{cwire*cspread}}
Cw4 bn_ 0 {{cwire*cspread}}
Cw5 d 0 {{cwire*cspread}}
.option {OPTIONS}
.control
set wr_singlescale
tran {step:.3g} {t_stop:.6g} 0 {step:.3g}
wrdata {tag}.dat v(bn_) v(xpd.n1) v(xpd.n2) v(xpd.n3) v(d)
echo "done = 1"
.endc
.end
"""

    BUF_NAMES = ["in", "n1", "n2", "n3", "out"]

    def buf_cross(self, w):
        return [isf.crossings(w["t"], w[n], self.vdd / 2) for n in self.BUF_NAMES]

    def buf_isf(self):
        """One kick a cycle on the output's rising edge, read at the output: its driver chain starts from
        an ideal source, so the kick's pull on the cells before it counts."""
        tag = "buf_base"
        self.ngspice(tag, self.buf_deck(tag, SETTLE + T + 2 * TR, BSTEP))
        w = self.load(tag, self.BUF_NAMES)
        x = self.buf_cross(w)
        e = {4: isf.last_before(*x[4], w["t"][-1], T, +1)}
        for j in range(3, -1, -1):
            e[j] = isf.last_before(*x[j], e[j + 1], T / 4)
        k0 = math.ceil((SETTLE + T - e[0]) / T)
        todo = [(j, n, tau) for j, n in enumerate(BUF) for tau in TAU_BUF]
        ncyc = len(todo)
        kicks, plan = {"xpd": {}}, []
        for cyc, (j, node, tau) in enumerate(todo):
            sh = (k0 + cyc) * T
            q = Q_BUF[node] * (1 if cyc % 2 == 0 else -1)
            kicks["xpd"].setdefault(node, []).append((e[j + 1] + sh + tau, q))
            plan.append(dict(node=node, tau=e[j + 1] + tau - e[4], q=q, t=e[4] + sh))
        t_stop = e[4] + (k0 + ncyc) * T + T / 4
        wp, wn = self.run_pair("buf", lambda tag, k: self.buf_deck(tag, t_stop, BSTEP, k), kicks, self.BUF_NAMES)
        xp, xn = self.buf_cross(wp), self.buf_cross(wn)
        if len(xp[4][0]) != len(xn[4][0]):
            raise BenchError(f"buffer kicks: the output crosses {len(xp[4][0])} and {len(xn[4][0])} times")
        out = []
        for p in plan:
            try:
                to = isf.last_before(*xp[4], p["t"] + 5e-12, 10e-12, +1)
                d = isf.shift_at(xp[4][0], (xp[4][0] - xn[4][0]) / 2, to)
            except ValueError as err:
                raise BenchError(f"buffer kicks: {err}")
            out.append((p["node"], p["tau"], d / p["q"]))
        return isf.tabulate(out), w, e

    # ------------------------------------------------------------ div2
    def div_names(self):
        n = sorted({x for d in self.div_devs for x in (d[1], d[2], d[3])} - RAILS - {"ck", "en", "q", "qb"})
        return ["ckin", "q", "qb", "w1p", "w1n"] + [f"xdiv2.{x}" for x in n]

    def div_deck(self, tag, t_stop, step, kicks=None):
        kicks = kicks or {}
        sub, copy = "div2", ""
        if "xdiv2" in kicks:
            copy = kicked_copy(self.subs, "div2", "xdiv2", kicks["xdiv2"])
            sub = "div2__xdiv2"
        save = " ".join(f"v({n})" for n in self.div_names())
        return f"""{self.head(tag)}{copy}
vdd vdd 0 {{vdd}}
.ic v(xdiv2.sb)=0.05
vck ckd 0 pulse(0 {{vdd}} 0 {TR:.3g} {TR:.3g} {1 / FIN / 2 - TR:.4g} {1 / FIN:.6g})
Rck ckd ckin {RCK:g}
vbp bp 0 {self.bias[0]:.6f}
vbn bn 0 {self.bias[1]:.6f}
{self.bits(self.band)}
xdiv2 ckin vdd q qb vdd 0 {sub}
xws1 q qb w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
Cw2p w2p 0 {{2.0e-15*cspread}}
Cw2n w2n 0 {{2.0e-15*cspread}}
{CLOCK_LOAD.format(cqbb=core_cap("Cqbb"))}
Cw_q q 0 {{cwire*cspread}}
Cw_qb qb 0 {{cwire*cspread}}
Cw_ckin ckin 0 {{cwire*cspread}}
Cw_w1p w1p 0 {{cwire*cspread}}
Cw_w1n w1n 0 {{cwire*cspread}}
.option {OPTIONS}
.control
set wr_singlescale
tran {step:.3g} {t_stop:.6g} 0 {step:.3g} uic
wrdata {tag}.dat {save}
echo "done = 1"
.endc
.end
"""

    def div_cross(self, w):
        t, half = w["t"], self.vdd / 2
        g = {"ck0": w["xdiv2.ck0"] - half, "ck1": w["xdiv2.ck1"] - half, "ckx": w["xdiv2.ckx"] - half,
             "c": w["xdiv2.c1"] - w["xdiv2.c2"], "s": w["xdiv2.s"] - w["xdiv2.sb"], "q": w["q"] - w["qb"],
             "w1": w["w1p"] - w["w1n"]}
        return {k: isf.crossings(t, v) for k, v in g.items()}

    def div_events(self, x, tq):
        """The chain's crossings of the q transition at tq: {name: time}."""
        e = {"q": tq, "w1": isf.last_before(*x["w1"], tq + T / 4, T / 4)}
        prev = tq
        for name in reversed(DIV_X[:5]):
            prev = isf.last_before(*x[name], prev, T / 4)
            e[name] = prev
        return e

    def div_isf(self):
        """Two stages three apart kicked at each of q's transitions (E1: q falls, the d8b edge's; E2: q rises,
        p0's) a cycle, {ck0, c}, {ck1, s}, {ckx, q} in turn; a kick at stage j read from the crossing two
        stages above it (ckin's, fixed, above ck1) to the one after it, so that its pull on its own input
        counts and the other kick's shift cancels."""
        tag = "div_base"
        self.ngspice(tag, self.div_deck(tag, 4 * T, KSTEP))
        w = self.load(tag, self.div_names())
        x = self.div_cross(w)
        ev = {}
        for e, sgn in (("E1", -1), ("E2", 1)):
            tq = isf.last_before(*x["q"], w["t"][-1] - T / 8, T, sgn)
            ev[e] = self.div_events(x, tq)
        k0 = math.ceil((2 * T - min(ev["E1"]["ck0"], ev["E2"]["ck0"])) / T)
        todo = [[(n, tau) for n in st for tau in TAU_DIV] for st in DIV]
        ncyc = 3 * max(len(todo[j]) for j in (3, 4, 5))
        kicks, plan = {"xdiv2": {}}, []
        for cyc in range(ncyc):
            sh = (k0 + cyc) * T
            q_sign = 1 if cyc % 2 == 0 else -1
            g = cyc % 3
            for e in ("E1", "E2"):
                for j in (g, g + 3):
                    if cyc // 3 >= len(todo[j]):
                        continue
                    node, tau = todo[j][cyc // 3]
                    q = Q_DIV.get(node, Q_DIV_INNER) * q_sign
                    kicks["xdiv2"].setdefault(node, []).append((ev[e][DIV_X[j]] + sh + tau, q))
                    plan.append(dict(node=node, j=j, e=e, tau=ev[e][DIV_X[j]] + tau - ev[e]["q"], q=q,
                                     tq=ev[e]["q"] + sh))
        t_stop = max(ev["E1"]["q"], ev["E2"]["q"]) + (k0 + ncyc + 1) * T
        wp, wn = self.run_pair("div", lambda tag, k: self.div_deck(tag, t_stop, KSTEP, k), kicks, self.div_names())
        xp, xn = self.div_cross(wp), self.div_cross(wn)
        for k in xp:
            if len(xp[k][0]) != len(xn[k][0]):
                raise BenchError(f"div2 kicks: {k} crosses {len(xp[k][0])} and {len(xn[k][0])} times")
        out = {"E1": [], "E2": []}
        for p in plan:
            j = p["j"]
            try:
                tq = isf.last_before(*xp["q"], p["tq"] + 5e-12, 10e-12)
                evp = self.div_events(xp, tq)
                nxt, prv = DIV_X[j + 1], (DIV_X[j - 2] if j >= 2 else None)
                dn = isf.shift_at(xp[nxt][0], (xp[nxt][0] - xn[nxt][0]) / 2, evp[nxt])
                dp = isf.shift_at(xp[prv][0], (xp[prv][0] - xn[prv][0]) / 2, evp[prv]) if prv else 0.0
            except ValueError as err:
                raise BenchError(f"div2 kicks: {err}")
            out[p["e"]].append((p["node"], p["tau"], (dn - dp) / p["q"]))
        return {e: isf.tabulate(v) for e, v in out.items()}, w, ev

    # ------------------------------------------------------------ device noise at the cycle's bias points
    def snapshot(self, w, nets, t):
        """Node voltages at time t from a run's waveforms; a net not saved is a source's fixed value."""
        fixed = {"vdd": self.vdd, "vss": 0.0, "0": 0.0, "bp": self.bias[0], "bn": self.bias[1]}
        fixed.update({f"b{i}": ((self.band >> i) & 1) * self.vdd for i in range(3)})
        out = []
        for n in nets:
            if n in fixed:
                out.append(fixed[n])
            elif n in w:
                out.append(float(np.interp(t, w["t"], w[n])))
            else:
                raise BenchError(f"bias point: node {n} was not saved")
        return out

    def device_noise(self, points):
        """Each (key, device line's model and size, d g s b voltages, bulk net) at its bias: drain current
        noise densities at F_LO and F_HI (A^2/Hz), one .noise on the default solver."""
        lines = [f"* Haktap noise bench: device noise\n.include {self.header}",
                 "vdd vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "Rin nin 0 1 noisy=0", "Rout out 0 1 noisy=0"]
        for i, (key, rest, v, bulk) in enumerate(points):
            lines += [f"vd{i} d{i} 0 {v[0]:.6f}", f"vg{i} g{i} 0 {v[1]:.6f}", f"vs{i} s{i} 0 {v[2]:.6f}",
                      f"Nx{i} d{i} g{i} s{i} {'vdd' if bulk == 'vdd' else '0'} {rest}", f"F{i} 0 out vd{i} 1"]
        lines += [".control", "set filetype=ascii", f"noise v(out) vin dec 1 {F_LO:g} {F_HI:g} 1",
                  "setplot noise1", "write devnoise.raw", 'echo "done = 1"', ".endc", ".end"]
        self.ngspice("devnoise", "\n".join(lines))
        f, vec = read_raw(os.path.join(self.work, "devnoise.raw"))
        lo, hi = int(np.argmin(np.abs(f - F_LO))), int(np.argmin(np.abs(f - F_HI)))
        out = {}
        for i, (key, _, _, _) in enumerate(points):
            name = f"onoise_nx{i}"
            if name not in vec:
                raise BenchError(f"device noise: {name} not in the noise output")
            s = vec[name] ** 2
            out[key] = isf.split_density(s[lo], f[lo], s[hi], f[hi])
        return out

    def cell_points(self):
        """The representative cell's devices at TAU_CELL from its PF crossing in the steady run."""
        w, c = self.line_base
        port = dict(zip("inp inn outp outn bp bn b0 b1 b2 vdd vss".split(),
                        "t2p t2n t3p t3n bp bn b0 b1 b2 vdd vss".split()))
        pts = []
        for name, d, g, s, b, rest in self.cell_devs:
            for j, x in enumerate(TAU_CELL):
                nets = [port.get(n, f"{REP}.{n}") for n in (d, g, s)]
                pts.append((("cell", name, j), rest, self.snapshot(w, nets, c[-1][3] + x * self.cell_d), b))
        return pts

    def node_points(self, group, devs, h, w, port, inst, t_anchor, stack=None):
        """Devices of a block at the taus of their drain's and source's samples, measured from t_anchor."""
        pts, taus, left = [], {}, []
        for name, d, g, s, b, rest in devs:
            ts = sorted({tau for n in (d, s) for tau, _ in h.get((stack or {}).get(n, n), [])})
            if not ts:
                left.append(name)
                continue
            taus[name] = ts
            for j, tau in enumerate(ts):
                nets = [port.get(n, f"{inst}.{n}") for n in (d, g, s)]
                pts.append(((group, name, j), rest, self.snapshot(w, nets, t_anchor + tau), b))
        return pts, taus, left


    # ------------------------------------------------------------ the loop and the bias
    def loop_gain(self):
        """Pump current (DC, up held: dn held in DC sends the servo off its pulsed operating point) and the capacitance on vcp (AC at 1 MHz) at the lock point:
        a = Kdl I / C per reference cycle."""
        body = [self.head("pumpdc"), "vdd vdd 0 {vdd}", self.bits(self.band), f"vvc vcp 0 dc {self.vc_lock:.6f} ac 1",
                "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
                "xcp up upb dn dnb vdd 0 b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias",
                "xlc vcp vcap vdd vdd 0 loopcap", "Cw vcp 0 {cwire*cspread}", ".option itl1=1000 srcsteps=50",
                ".control", "op", "let x = vvc#branch", 'echo "i0 = $&x"',
                f"alter vup dc = {self.vdd:.4g}", "alter vupb dc = 0", "op", "let x = vvc#branch", 'echo "iu = $&x"',
                "alter vup dc = 0", f"alter vupb dc = {self.vdd:.4g}",
                "ac lin 1 1e6 1e6", "let c = abs(imag(vvc#branch)) / (2 * pi * 1e6)",
                'echo "cap = $&c"', 'echo "done = 1"', ".endc", ".end"]
        log = self.ngspice("pumpdc", "\n".join(body))
        (i0,), (i1,) = (self.values(log, k, "pumpdc") for k in ("i0", "iu"))
        iu = i1 - i0                               # up's current, into the source that holds vcp
        (c,) = self.values(log, "cap", "pumpdc")
        if not (iu > 0 and c > 0):
            raise BenchError(f"pump current {iu:.3g} A or capacitance {c:.3g} F not positive")
        self.i_pump, self.c_loop = iu, c
        self.a = self.kdl * self.i_pump / self.c_loop
        self.f_bw = isf.bandwidth(self.a, FREF)
        self.f1, self.f2 = self.f_bw / 10, FREF / 2

    def bias_noise(self):
        """bp and bn's noise weighted by the delay's sensitivities: cpbias (pump off) and loopcap awake at the
        lock point, 13 cells' starve gates as the load, vcap's level set through a noiseless resistor (the
        loop's part): (frequencies, {device: s^2/Hz of d8b against p0})."""
        cells = "\n".join(f"xc{k} 0 vdd c{k}p c{k}n bp bn b0 b1 b2 vdd 0 dcell" for k in range(13))
        body = [self.head("biasnoise"), "vdd vdd 0 {vdd}", "vz z 0 0", self.bits(self.band),
                f"vref vr 0 dc {self.vc_lock:.6f} ac 1", "Rdc vr vcap 1e9 noisy=0",
                "xlc vcp vcap vdd vdd 0 loopcap",
                "xcp z vdd z vdd vdd z b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd 0 cpbias", cells,
                "Cw1 vcp 0 {cwire*cspread}", "Cw2 bp 0 {cwire*cspread}", "Cw3 bn 0 {cwire*cspread}",
                f"Ebp e1 0 bp 0 {self.k_bias[0]:.6e}", f"Ebn dly e1 bn 0 {self.k_bias[1]:.6e}",
                ".option itl1=1000 srcsteps=50", ".control", "set filetype=ascii",
                f"noise v(dly) vref dec 20 {self.f1:.6g} {self.f2:.6g} 1", "setplot noise1", "write biasnoise.raw",
                'echo "done = 1"', ".endc", ".end"]
        self.ngspice("biasnoise", "\n".join(body))
        f, vec = read_raw(os.path.join(self.work, "biasnoise.raw"))
        names = {n[len("onoise_"):] for n in vec if n.startswith("onoise_") and n != "onoise_spectrum"}
        # a device's total, not its parts (name_1overf, name_id, ...)
        totals = {n for n in names if not any(n.startswith(m + "_") for m in names if m != n)}
        devs = {n: vec["onoise_" + n] ** 2 for n in totals if n.startswith(("n.xcp.", "n.xlc."))}
        if not devs:
            raise BenchError("bias noise: no device of cpbias or loopcap in the noise output")
        return f, devs


def read_raw(path):
    """An ASCII raw file's first plot: (frequencies, {name: magnitudes})."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"{path}: {e}")
    m = re.search(r"No\. Variables:\s*(\d+).*?No\. Points:\s*(\d+).*?Variables:\s*\n(.*?)Values:\s*\n(.*)", text, re.S)
    if not m:
        raise BenchError(f"{path}: not an ASCII raw file")
    nv, npts = int(m.group(1)), int(m.group(2))
    names = [l.split()[1] for l in m.group(3).strip().splitlines()]
    if len(names) != nv:
        raise BenchError(f"{path}: {len(names)} variables listed, {nv} declared")
    nums = []
    for tok in m.group(4).split():
        try:
            if "," in tok:
                a, b = tok.split(",")
                nums.append(math.hypot(float(a), float(b)))
            else:
                nums.append(float(tok))
        except ValueError:
            raise BenchError(f"{path}: unreadable value {tok!r}")
    # each point: its index, then nv values
    if len(nums) != npts * (nv + 1):
        raise BenchError(f"{path}: {len(nums)} numbers for {npts} points of {nv} variables")
    a = np.array(nums).reshape(npts, nv + 1)[:, 1:]
    vec = {n.lower(): a[:, i] for i, n in enumerate(names)}
    return vec[names[0].lower()], vec


def role_terms(h, noise, group, devs, dev_taus, stack=None):
    """{device: (white variance s^2, flicker gain G s)} of one role: h of the source node less the drain's."""
    out = {}
    for name, d, g, s, b, rest in devs:
        if name not in dev_taus:
            continue
        ts = np.asarray(dev_taus[name], dtype=float)
        wv = np.array([noise[(group, name, j)][0] for j in range(len(ts))])
        kv = np.array([noise[(group, name, j)][1] for j in range(len(ts))])
        nd, ns = [(stack or {}).get(n, n) for n in (d, s)]
        grid = np.array(sorted(set(ts.tolist()) | {tau for n in (nd, ns) for tau, _ in h.get(n, [])}))
        hd = isf.on_grid(h[nd], grid) if nd in h else np.zeros(len(grid))
        hs = isf.on_grid(h[ns], grid) if ns in h else np.zeros(len(grid))
        hdev = hs - hd
        wg, kg = np.interp(grid, ts, wv), np.interp(grid, ts, kv)
        out[name] = (isf.white_var(hdev, wg, grid), isf.flicker_gain(hdev, kg, grid))
    return out


GROUPS = ["line cells", "front cells", "phase buffers", "div2", "cpbias", "loopcap"]


def main():
    try:
        b = Bench()
        b.bias_table()
        b.lock()
        b.loop_gain()
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            fl, fb, fd = pool.submit(b.line_isf), pool.submit(b.buf_isf), pool.submit(b.div_isf)
            (h_line, _), (h_buf, wb, eb), (h_div, wd, ed) = fl.result(), fb.result(), fd.result()
        with open(os.path.join(b.work, "isf.csv"), "w") as f:
            f.write("block,node,tau_ps,h_ps_per_fc\n")
            for blk, hh in (("cell", h_line), ("phbuf", h_buf), ("div2_E1", h_div["E1"]), ("div2_E2", h_div["E2"])):
                for n, pts in sorted(hh.items()):
                    for tau, v in pts:
                        f.write(f"{blk},{n},{tau * 1e12:.3f},{v * 1e-3:.6g}\n")
        pts = b.cell_points()
        cell_taus = {d[0]: [x * b.cell_d for x in TAU_CELL] for d in b.cell_devs}
        bport = {"in": "in", "out": "out", "n1": "n1", "n2": "n2", "n3": "n3", "vdd": "vdd", "vss": "vss"}
        p, buf_taus, _ = b.node_points("buf", b.buf_devs, h_buf, wb, bport, "", eb[4])
        pts += p
        dport = {"ck": "ckin", "en": "vdd", "q": "q", "qb": "qb", "vdd": "vdd", "vss": "vss"}
        div_taus, div_left = {}, set()
        for e in ("E1", "E2"):
            p, div_taus[e], left = b.node_points(f"div{e}", b.div_devs, h_div[e], wd, dport, "xdiv2", ed[e]["q"],
                                                 DIV_STACK)
            pts += p
            div_left |= set(left)
        div_left -= set(div_taus["E1"]) | set(div_taus["E2"])
        noise = b.device_noise(pts)
        cell = role_terms(h_line, noise, "cell", b.cell_devs, cell_taus)
        buf = role_terms(h_buf, noise, "buf", b.buf_devs, buf_taus)
        div = {e: role_terms(h_div[e], noise, f"div{e}", b.div_devs, div_taus[e], DIV_STACK) for e in ("E1", "E2")}
        fb_, sb_ = b.bias_noise()
        hp = isf.highpass2(fb_, b.a, FREF)
        i_w = isf.integrate_log(2 / FREF * hp, fb_)
        i_f = isf.integrate_log(hp / fb_, fb_)
        src = []                                   # (group, source, white s^2 a cycle, flicker G^2 s^2)
        for n, (v, g) in cell.items():
            src.append(("line cells", f"{n} x8", 8 * v, 8 * g * g))
            src.append(("front cells", f"{n} x3", 6 * v, 3 * (g - cell[b.twin[n]][1]) ** 2))
        for n, (v, g) in buf.items():
            src.append(("phase buffers", f"{n} x2", 2 * v, 2 * g * g))
        for n in sorted(set(div["E1"]) | set(div["E2"])):
            v1, g1 = div["E1"].get(n, (0.0, 0.0))
            v2, g2 = div["E2"].get(n, (0.0, 0.0))
            src.append(("div2", n, v1 + v2, (g1 - g2) ** 2))
        psd = {g: np.zeros(len(fb_)) for g in GROUPS}
        var, white = [], {g: 0.0 for g in GROUPS}
        for grp, n, w_, f_ in src:
            psd[grp] += isf.edge_psd(w_, f_, fb_, FREF)
            var.append((grp, n, w_ * i_w + f_ * i_f))
            white[grp] += w_ * i_w
        for dev, sd in sb_.items():
            grp = "cpbias" if "xcp" in dev else "loopcap"
            psd[grp] += sd
            var.append((grp, dev, isf.integrate_log(sd * hp, fb_)))
        total = sum(v for _, _, v in var)
        if not (math.isfinite(total) and total > 0):
            raise BenchError(f"the jitter came out as {total}")
        by = {g: sum(v for gg, _, v in var if gg == g) for g in GROUPS}
        with open(os.path.join(b.work, "phase_noise.csv"), "w") as f:
            f.write("f_hz,total," + ",".join(GROUPS) + "\n")
            tot = sum(psd.values())
            for i, fr in enumerate(fb_):
                row = [isf.ssb_dbc(tot[i] * hp[i], FREF)] + [isf.ssb_dbc(psd[g][i] * hp[i], FREF) for g in GROUPS]
                f.write(f"{fr:.6g}," + ",".join(f"{x:.3f}" for x in row) + "\n")
        with open(os.path.join(b.work, "contributors.csv"), "w") as f:
            f.write("group,rj_rms_ps,share_pct\n")
            for g in GROUPS:
                f.write(f"{g},{math.sqrt(by[g]) * 1e12:.5f},{100 * by[g] / total:.2f}\n")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print("# random jitter of d8b against p0: an estimate from impulse sensitivities (charge kicks in transient "
              "runs) and device noise (.noise at the cycle's bias points), not a noise transient; "
              f"integrated from a tenth of the loop bandwidth to half the reference, {b.f1 / 1e6:.3f} MHz to "
              f"{b.f2 / 1e6:.1f} MHz, through the first-order DLL's high-pass; ckin {FIN / 1e9:.1f} GHz")
        print(f"band = {b.band}")
        print(f"vc_lock_v = {b.vc_lock:.4f}")
        print(f"kdl_ps_per_v = {b.kdl * 1e12:.1f}")
        print(f"i_pump_ua = {b.i_pump * 1e6:.3f}")
        print(f"c_loop_ff = {b.c_loop * 1e15:.2f}")
        print(f"loop_gain = {b.a:.4f}")
        print(f"bandwidth_mhz = {b.f_bw / 1e6:.3f}")
        for g in GROUPS:
            print(f"rj_{g.replace(' ', '_')}_ps = {math.sqrt(by[g]) * 1e12:.5f}")
        for g in GROUPS[:4]:
            print(f"# {g}: {100 * white[g] / by[g]:.1f} % of its variance white (per edge), the rest flicker")
        for grp, n, v in sorted(var, key=lambda x: -x[2])[:10]:
            print(f"# contributor: {grp}, {n}: {math.sqrt(v) * 1e15:.2f} fs rms, {100 * v / total:.1f} %")
        if div_left:
            print(f"# div2 devices off the edge's path, not counted: {len(div_left)} ({', '.join(sorted(div_left)[:6])} ...)")
        print(f"rj_rms_ps = {math.sqrt(total) * 1e12:.5f}")
        print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    except (BenchError, OSError, ValueError) as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
