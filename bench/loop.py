#!/usr/bin/env python3
"""Haktap loop run: the closed loop on transistors at one corner and one input frequency.

The specification, sections 5 and 8; the architecture, sections 3 and 6 (bench `loop`); design review
DR-5, DR-7, DR-12. signoff runs this once a corner and input frequency, with SIGNOFF_HEADER (models,
temperature, corner parameters), SIGNOFF_NETLIST (every leaf block) and SIGNOFF_FIN set.

1. Line measurement (this corner, its own run): the line with its bias from cpbias at the reference
   fin/2. The band is chosen as the logic's search would end: the lowest band whose delay at the
   vc_lo threshold (15 % of the range above vc_floor) reaches half a period. In that band the lock
   point Vc_lock (tap0-to-tap8 delay = T/2) is found by secant steps, and Kdl with it.
2. Preset: Vc = Vc_lock - 15 ps / Kdl, so the line starts about 15 ps too slow (the specification's
   "starting phase error"; the architecture asks 10-20 ps off lock, DR-12).
3. The bias preset: cpbias alone at the preset Vc with the cells' gate load, 200 ns from a supply
   ramp (its rail servo settles behind 1 pF reservoirs); its node values start the core.
4. The whole core on transistors (circuit/haktap_core.sp) from .ic values, for the detector's 8-cycle
   wait plus 80 reference cycles, the logic's outputs held at the preset codes (band, vcrst low,
   awake high; pfd_en high after the first nanosecond, so the detector's own start-up state from
   .ic can't act): within 80 reference cycles the logic's clock and counters would change nothing (the
   architecture, section 6). Time step at most T/200 and at most 1.6 ps.
5. Figures from the last 20 whole reference cycles: spe_ps (|mean rising-edge offset| of d8b against
   p0; spe_signed_ps keeps the sign),
   locked (each of the 20 offsets within 5 ps), dj_pp_ps (worst peak-to-peak deviation of any phase
   output's rising edges from an ideal grid of period T), power_mw (mean supply power of the core),
   the 16 adjacent spacings (spacing_KK_ps) and their worst error from T/16.

Any failed simulation, abort or missing edge exits non-zero: a check that can't run fails.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def die(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        die(f"{name} is not set")
    return v


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
WORK = env("SIGNOFF_DIR")
FIN = float(env("SIGNOFF_FIN"))
VDD = float(env("SIGNOFF_VDD"))
T = 2.0 / FIN                      # reference (div2 output) period
N_WAIT = 8                         # the detector's wait after awake (reference cycles)
N_RUN = 80                         # reference cycles after the detector acts
N_LAST = 20                        # cycles the figures are taken over
OFFSET_PS = 15.0                   # preset: this much slower than lock


def core_subckt():
    """circuit/haktap_core.sp without its .include lines: the leaf blocks come from SIGNOFF_NETLIST."""
    text = open(os.path.join(ROOT, "circuit", "haktap_core.sp")).read()
    return "\n".join(l for l in text.splitlines() if not l.lower().startswith(".include"))


def run_deck(name, body):
    """Write DECK, run ngspice once (one thread), return its log; fail on any error or abort."""
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as f:
        f.write(f"* Haktap loop run: {name}\n.include {HEADER}\n.include {NETLIST}\n{body}\n.end\n")
    proc = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(WORK, name + ".log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\b(aborted|error|fatal|singular|timestep too small)\b", l, re.I)
           and "warning" not in l.lower()]
    if proc.returncode != 0 or bad:
        die(f"ngspice failed in {name} (exit {proc.returncode}): {bad[:3]}; see {name}.log")
    return log


def values(log, key):
    """Every 'key = number' line of a log, as floats."""
    out = []
    for l in log.splitlines():
        m = re.match(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\s*$", l)
        if m:
            out.append(float(m.group(1)))
    return out


# ---------------------------------------------------------------- 1. line measurement
LINE = """
.param vcs=0.35 bb0=0 bb1=0 bb2=0
vdd vdd 0 pwl(0 0 100p {vdd})
vip ip 0 pulse(0 {vdd} 0 15p 15p %(hw)g %(per)g)
vin in 0 pulse({vdd} 0 0 15p 15p %(hw)g %(per)g)
ven en 0 {vdd}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}
vvc vcp 0 {vcs}
vz z 0 0
vzb zb 0 {vdd}
xcp z zb z zb en z vcp bp bn vdd 0 cpbias
.subckt phin in vdd vss
Nn1 n1 in vss vss nmos_slvt l=20n nfin=2
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=3
C2 n1 vss {1.0e-15*cspread}
.ends phin
xws1 ip in w1p w1n bp bn b0 b1 b2 vdd 0 dcell
xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell
xl0 w2p w2n t0p t0n bp bn b0 b1 b2 vdd 0 dcell
%(cells)s
xdl t9p t9n dlp dln bp bn b0 b1 b2 vdd 0 dcell
Cdlp dlp 0 {1.5e-15*cspread}
Cdln dln 0 {1.5e-15*cspread}
%(bufs)s
%(wires)s
.option method=trap
.control
%(points)s
.endc
"""


def line_deck(points):
    cells = "\n".join(f"xl{k} t{k-1}p t{k-1}n t{k}p t{k}n bp bn b0 b1 b2 vdd 0 dcell" for k in range(1, 8))
    cells += "\nxt8 t7p t7n t8p t8n bp bn b0 b1 b2 vdd 0 dcell\nxt9 t8p t8n t9p t9n bp bn b0 b1 b2 vdd 0 dcell"
    # taps 0 and 8 drive real phase buffers; the rest the buffer's input stage alone (as the line bench)
    bufs = "\n".join((f"xpb{k}{s} t{k}{s} o{k}{s} vdd 0 phbuf\nCo{k}{s} o{k}{s} 0 {{cphase}}" if k in (0, 8)
                      else f"xpb{k}{s} t{k}{s} vdd 0 phin") for k in range(10) for s in "pn")
    nets = ["w1p", "w1n", "w2p", "w2n"] + [f"t{k}{s}" for k in range(10) for s in "pn"] + ["dlp", "dln", "vcp", "bp", "bn"]
    wires = "\n".join(f"Cw_{n} {n} 0 {{cwire*cspread}}" for n in nets)
    return LINE % dict(hw=T / 2 - 15e-12, per=T, cells=cells, bufs=bufs, wires=wires, points=points)


def point_block(band, vc, tag):
    """One line point: from a supply ramp, the delay of the first tap-0 edge after 2 ns (2.4 ns at the
    longer periods), followed cell by cell to tap 8."""
    b = [(band >> i) & 1 for i in range(3)]
    start = 2.0e-9 if T < 0.55e-9 else 2.4e-9
    chain = "".join(f"meas tran ta when v(t{k}p)=v(t{k}n) rise=1 from=$tas\nset tas = \"$&ta\"\n"
                    for k in range(1, 9))
    return f"""alterparam vcs = {vc:.6f}
alterparam bb0 = {b[0]}
alterparam bb1 = {b[1]}
alterparam bb2 = {b[2]}
reset
tran 1p {start + 1.6e-9:.4g} uic
meas tran ta when v(t0p)=v(t0n) rise=1 from={start:.4g}
set tas = "$&ta"
set t0s = "$&ta"
{chain}let d = ($tas - $t0s)*1e12
echo "d_{tag} = $&d"
meas tran q1 find v(bn) at={start + 1.5e-9:.4g}
meas tran q2 find v(bp) at={start + 1.5e-9:.4g}
meas tran q3 find v(xcp.vbnp) at={start + 1.5e-9:.4g}
meas tran q4 find v(xcp.vbnn) at={start + 1.5e-9:.4g}
meas tran q5 find v(xcp.vm) at={start + 1.5e-9:.4g}
meas tran q6 find v(xcp.og) at={start + 1.5e-9:.4g}
meas tran q7 find v(xcp.ogz) at={start + 1.5e-9:.4g}
meas tran q8 find v(xcp.od) at={start + 1.5e-9:.4g}
meas tran q9 find v(xcp.ot) at={start + 1.5e-9:.4g}
echo "bias_{tag} = $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&q7 $&q8 $&q9"
"""


def measure(points, name):
    """points: list of (band, vc); returns the delays (ps) and the bias nodes at each."""
    blocks = "".join(point_block(b, v, i) for i, (b, v) in enumerate(points))
    log = run_deck(name, line_deck(blocks))
    out = []
    for i in range(len(points)):
        d = values(log, f"d_{i}")
        if len(d) != 1 or not (0 < d[0] < 2e12 * T):
            die(f"line point {points[i]} has no delay in {name}.log")
        bias = None
        for l in log.splitlines():
            if l.startswith(f"bias_{i} = "):
                bias = [float(x) for x in l.split("=")[1].split()]
        if bias is None or len(bias) != 9:
            die(f"line point {points[i]} has no bias nodes in {name}.log")
        out.append((d[0], bias))
    return out


log = run_deck("ladder", line_deck(
    "tran 1p 0.5n uic\nmeas tran a find v(xcp.vtop) at=0.45n\nmeas tran b find v(xcp.vflr) at=0.45n\n"
    "echo \"vtop = $&a\"\necho \"vflr = $&b\""))
vt, vf = values(log, "vtop"), values(log, "vflr")
if len(vt) != 1 or len(vf) != 1:
    die("the ladder's nodes were not read")
vc_top, vc_floor = vt[0], vf[0]
span = vc_top - vc_floor
vc_guard = vc_floor + 0.15 * span        # vc_lo threshold
target = T / 2 * 1e12

# band search, as the logic would end it: lowest band whose delay at vc_lo reaches T/2
band, seen = None, []
for b in range(8):
    g = measure([(b, vc_guard)], f"band{b}")[0]
    seen.append(round(g[0], 1))
    if g[0] >= target:
        band, guard_d = b, g[0]
        break
if band is None:
    die(f"no band reaches T/2 = {target:.1f} ps at the vc_lo threshold: delays {seen}")

# secant on D(Vc) = T/2 inside the band, from the guard point and the top of the range
pts = [(vc_guard, guard_d)]
top = measure([(band, vc_top)], "top")[0]
pts.append((vc_top, top[0]))
if top[0] > target:
    # T/2 falls between this band (too slow even at vc_top) and the one below (too fast at the vc_lo
    # guard): a gap in the band coverage, which the line bench's overlap row shows. The loop run then
    # locks where the line can reach T/2, in the band below, inside its long-delay guard, and says so.
    if band == 0:
        die(f"band 0 does not reach T/2 at vc_top ({top[0]:.1f} ps > {target:.1f} ps)")
    print("band_gap_note = 1")
    print(f"# band {band} is {top[0]:.1f} ps at vc_top > T/2 = {target:.1f} ps: locking in band {band - 1} inside its guard", file=sys.stderr)
    band -= 1
    floor = measure([(band, vc_floor)], "floor")[0]
    if floor[0] < target:
        die(f"no band reaches T/2 = {target:.1f} ps: band {band} is {floor[0]:.1f} ps at vc_floor, band {band + 1} {top[0]:.1f} ps at vc_top")
    low = measure([(band, vc_guard)], "guard")[0]
    pts = [(vc_floor, floor[0]), (vc_guard, low[0])]
vc_lock = None
for it in range(4):
    (v1, d1), (v2, d2) = pts[-2], pts[-1]
    v = v1 + (target - d1) * (v2 - v1) / (d2 - d1)
    v = min(max(v, vc_floor), vc_top)
    d = measure([(band, v)], f"secant{it}")[0][0]
    pts.append((v, d))
    if abs(d - target) < 0.5:
        break
vc_lock, d_lock = pts[-1]
# line gain at the lock point from the last two secant points (ps/V; delay falls as Vc rises)
(v1, d1), (v2, d2) = pts[-2], pts[-1]
kdl = -(d2 - d1) / (v2 - v1) if v2 != v1 else float("nan")
if not (kdl > 0):
    die(f"line gain at lock is not positive ({kdl})")
vc_pre = vc_lock - OFFSET_PS / kdl
d_pre = measure([(band, vc_pre)], "preset")[0][0]

# bias preset: cpbias alone, vcp held at the preset, its cells' gate load on bn and bp, for 200 ns from
# a supply ramp; the rails' servo settles in tens of ns behind its 1 pF reservoirs, so the core starts
# from these node values rather than from a power-up of its own.
BIAS = """
vdd vdd 0 pwl(0 0 100p {vdd})
ven en 0 pwl(0 0 100p {vdd})
vzb zb 0 pwl(0 0 100p {vdd})
vz z 0 0
vvc vcp 0 %(vc).6f
xcp z zb z zb en z vcp bp bn vdd 0 cpbias
* the thirteen cells' starve gates (2 sides x 6 fins each) on bn and on bp
Nlbn bnl bn 0 0 nmos_slvt l=20n nfin=156
vbnl vdd bnl 0
Nlbp bpl bp vdd vdd pmos_slvt l=20n nfin=156
vbpl bpl 0 0
.ic v(xcp.vbnp)=%(vc).6f v(xcp.vm)=%(vc).6f v(xcp.vbnn)=%(vc).6f
.option method=trap
.control
tran 10p 200n uic
%(meas)s
.endc
"""
NODES = ["bn", "bp", "xcp.vbnp", "xcp.vbnn", "xcp.vm", "xcp.og", "xcp.ogz", "xcp.od", "xcp.ot"]
meas = ""
for i, n in enumerate(NODES):
    meas += f"meas tran a{i} find v({n}) at=199n\nmeas tran b{i} find v({n}) at=150n\necho \"node_{i} = $&a{i}\"\nlet dd = abs(a{i} - b{i})*1e3\necho \"move_{i} = $&dd\"\n"
log = run_deck("bias", BIAS % dict(vc=vc_pre, meas=meas))
bias = []
for i, n in enumerate(NODES):
    v, mv = values(log, f"node_{i}"), values(log, f"move_{i}")
    if len(v) != 1 or len(mv) != 1:
        die(f"bias node {n} not read")
    if mv[0] > 0.5:
        die(f"bias node {n} still moved {mv[0]:.2f} mV over the last 50 ns of 200")
    bias.append(v[0])
print(f"band = {band}")
print(f"vc_floor_v = {vc_floor:.4f}")
print(f"vc_top_v = {vc_top:.4f}")
print(f"vc_lock_v = {vc_lock:.4f}")
print(f"kdl_ps_per_v = {kdl:.1f}")
print(f"vc_preset_v = {vc_pre:.4f}")
print(f"preset_offset_ps = {d_pre - target:.2f}")

# ---------------------------------------------------------------- 3. the core
bits = [(band >> i) & 1 for i in range(3)]
t_stop = (N_WAIT + 2 + N_RUN) * T
# at most T/200, and at most 1.6 ps: at 1.6 GHz reference (3.1 ps steps) ngspice stalled at ff 0 C
TMAX = min(T / 200, 1.6e-12)
ph = " ".join(f"p{k}" for k in range(16))
ic = " ".join(f"v(xcore.{n})={v:.5f}" for n, v in zip(NODES, bias))
tr = 15e-12
core = f"""
{core_subckt()}
vdd vdd 0 {{vdd}}
* the lanes' clock from a driver of 300 Ohm (an ideal source into div2's 1-fin input stalled ngspice at ff 0 C)
vck ckd 0 pulse(0 {{vdd}} 0 {tr:.3g} {tr:.3g} {1 / FIN / 2 - tr:.4g} {1 / FIN:.6g})
Rck ckd ckin 300
vb0 b0 0 {bits[0] * VDD}
vb1 b1 0 {bits[1] * VDD}
vb2 b2 0 {bits[2] * VDD}
vrst vcrst 0 0
ven pfd_en 0 pwl(0 0 1n 0 1.02n {{vdd}})
vaw awake 0 {{vdd}}
xcore ckin b0 b1 b2 vcrst pfd_en awake {ph} early late vc_lo vc_hi clk_logic vdd 0 haktap_core
.ic v(vdd)={VDD} v(xcore.vcp)={vc_pre:.5f} v(xcore.vcap)={vc_pre:.5f} {ic}
* cshunt: 10 aF on every node (a fifteenth of one net's wire load), a numerical aid without which
* the start from .ic at ff 0 C stalls in div2's clock inverter (timestep too small)
.option method=trap cshunt=1e-17
.control
tran {TMAX:.4g} {t_stop:.5g} 0 {TMAX:.4g} uic
wrdata core.dat v(p0) v(xcore.d8b) {" ".join(f"v(p{k})" for k in range(1, 16))} v(xcore.vcp) i(vdd) v(early) v(late)
echo "core_done = 1"
.endc
"""
log = run_deck("core", core)
if values(log, "core_done") != [1.0]:
    die("the core run did not finish")

# ---------------------------------------------------------------- 4. figures
raw = np.loadtxt(os.path.join(WORK, "core.dat"))
t = raw[:, 0]
cols = raw[:, 1::2]                 # wrdata writes time, value pairs
p0, d8b = cols[:, 0], cols[:, 1]
phases = [p0] + [cols[:, 1 + k] for k in range(1, 16)]
vcp = cols[:, 17]
idd = cols[:, 18]
early, late = cols[:, 19], cols[:, 20]
half = VDD / 2


def rises(v):
    """Rising crossings of vdd/2, linearly interpolated."""
    i = np.where((v[:-1] < half) & (v[1:] >= half))[0]
    return t[i] + (half - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


r_p0, r_fb = rises(p0), rises(d8b)
if len(r_p0) < N_RUN:
    die(f"p0 has {len(r_p0)} rising edges, fewer than {N_RUN}")
# pair each p0 edge with the nearest d8b edge
err = []
for te in r_p0:
    j = np.argmin(np.abs(r_fb - te))
    err.append((r_fb[j] - te) * 1e12)
err = np.array(err)
# the window: the last N_LAST whole reference cycles that end a cycle before the run does, so that
# every phase (each delayed by less than a period) has all its edges inside the run
last = err[-(N_LAST + 1):-1]
t_last0 = r_p0[-(N_LAST + 1)]
t_last1 = r_p0[-1]
spe = float(np.mean(last))
locked = int(np.all(np.abs(last) < 5.0))
# deterministic jitter: each phase's rising edges over the last 20 cycles against an ideal grid of period T
dj = 0.0
means = []
for k, v in enumerate(phases):
    r = rises(v)
    r = r[r >= t_last0 - T / 4][:N_LAST]
    if len(r) < N_LAST:
        die(f"p{k} has {len(r)} rising edges in the last {N_LAST} cycles")
    grid = r - np.arange(len(r)) * T
    dev = grid - grid.mean()
    dj = max(dj, float(dev.max() - dev.min()) * 1e12)
    means.append(grid.mean())
# adjacent spacings p0 -> p1 -> ... -> p15 -> p0 (next cycle)
m = np.array(means)
sp = []
for k in range(16):
    a, b = m[k], m[(k + 1) % 16]
    s = (b - a) % T
    sp.append(s * 1e12)
ideal = T / 16 * 1e12
sel = (t >= t_last0) & (t < t_last1)
ts, isel = t[sel], idd[sel]
power = float(-np.sum((isel[1:] + isel[:-1]) / 2 * np.diff(ts)) / (ts[-1] - ts[0]) * VDD * 1e3)

print(f"spe_signed_ps = {spe:.3f}")      # d8b later than p0 when positive
print(f"spe_ps = {abs(spe):.3f}")
print(f"locked = {locked}")
print(f"dj_pp_ps = {dj:.3f}")
print(f"power_mw = {power:.4f}")
print(f"vc_final_v = {float(np.mean(vcp[sel])):.4f}")
print(f"ripple_vc_mv = {float((vcp[sel].max() - vcp[sel].min()) * 1e3):.3f}")
for k, s in enumerate(sp):
    print(f"spacing_{k:02d}_ps = {s:.3f}")
print(f"spacing_worst_err_ps = {max(abs(s - ideal) for s in sp):.3f}")
# the lock transient, for the datasheet plot
with open(os.path.join(WORK, "lock_transient.csv"), "w") as f:
    f.write("cycle,time_ns,error_ps\n")
    for i, (te, e) in enumerate(zip(r_p0, err)):
        f.write(f"{i},{te * 1e9:.4f},{e:.4f}\n")
