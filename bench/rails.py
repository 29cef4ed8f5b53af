#!/usr/bin/env python3
"""The pump rails' slow mode: cpbias with vcp stepped while the pump pulses, for the model's rail state."""
import math
import os
import re
import shutil
import sys

import numpy as np

from deck import DeckFailed, bias_load, bias_nodeset, run_ngspice

T_REF = 0.5e-9          # pulse period: a 2 GHz reference, between the loop's 1.6 and 2.4 GHz
N_PRE = 4               # cycles before the step
N_POST = 30             # cycles after it: about one ring of the rails at ss
W_PULSE = 17e-12        # both pulses on: the detector's reset pulse at tt
E_LEAD = 40e-12         # one pulse leads by this much, as in the pump table
EDGE = 8e-12            # pulse edges
STEP_V = 6e-3           # vcp step, about the model's own step at lock
STEP_AT = 0.25          # Vc before the step, share of [vc_floor, vc_top]: the lock points' side
RAMP = 20e-12           # the step's ramp
READ_BEFORE = 10e-12    # rails read this long before the leading pulse's ideal start
COPIES = (("o", "op on op on"), ("u", "lp ln op on"), ("d", "op on lp ln"))   # overlap, up leads, down leads
REF_COPY = ("r", "op on op on")  # the overlap copy again on an unstepped vcp: the pulses' own ripple
TR = 15e-12             # detector: clock edges, 0-100 %
RSRC = 300              # detector: clock driver impedance (Ohm)
PFD_LEAD = 10           # detector: periods before the first one read (it acts from its 9th ref edge)
FIT_SAMPLES = 5         # the step's fit: samples per 1/e time (finer, the fit takes the fast parasitic poles)
COLS = 1 + 3 * len(COPIES) + 2


class RailError(Exception):
    pass


def pulse(name, lead, t_ref=T_REF, t0=0.0, width=W_PULSE):
    """A pulse pair every t_ref, half a period in: rises lead before the lagging one, both fall together,
    both on for width."""
    td, pw = t0 + t_ref / 2 - lead - EDGE / 2, width + lead - EDGE
    return (f"v{name}p {name}p 0 pulse(0 {{vdd}} {td:.5g} {EDGE:.3g} {EDGE:.3g} {pw:.5g} {t_ref:.5g})\n"
            f"v{name}n {name}n 0 pulse({{vdd}} 0 {td:.5g} {EDGE:.3g} {EDGE:.3g} {pw:.5g} {t_ref:.5g})")


def clock(name, t_ref, at):
    """A clock of 15 ps edges from its own 300 Ohm driver, rising through half vdd at `at` + k t_ref."""
    return (f"v{name} {name}_d 0 pulse(0 {{vdd}} {at - TR / 2:.5g} {TR:.3g} {TR:.3g} {t_ref / 2 - TR:.5g} {t_ref:.6g})\n"
            f"R{name} {name}_d {name} {RSRC}")


def detector(c, t_ref, t0, lead):
    """A copy's detector: ref rising half a period in, fb lead later (lead < 0: fb first), outputs up and dn
    and their complements straight into cpbias, as in the core; its supply vddp."""
    at = t0 - PFD_LEAD * t_ref + t_ref / 2                   # its ref edges run from the start
    ra, fa = (at, at + lead) if lead >= 0 else (at - lead, at)
    return [clock(f"rf{c}", t_ref, ra), clock(f"fb{c}", t_ref, fa),
            f"xpfd{c} rf{c} fb{c} en awake up{c} upb{c} dn{c} dnb{c} done{c} vddp 0 pfd"]


def start_vc(lad):
    """vcp before the step, by default."""
    return lad["vc_floor"] + STEP_AT * (lad["vc_top"] - lad["vc_floor"])


def timing(t_ref=T_REF, source="ideal"):
    """Start of the first period read (the detector's lead periods before it) and the step's time."""
    if source not in ("ideal", "pfd"):
        raise RailError(f"pulse source {source!r} is neither 'ideal' nor 'pfd'")
    t0 = PFD_LEAD * t_ref if source == "pfd" else 0.0
    return t0, t0 + N_PRE * t_ref


def deck(lad, netlist_text, band=0, vc=None, t_ref=T_REF, source="ideal", width=W_PULSE):
    """Four cpbias in the band with the cells' starve gates: three on vcp from one source stepped by STEP_V
    between two pulses (overlap, up leading, down leading), and the overlap copy again on an unstepped
    source. Pulses from ideal sources (both on for width) or from the detector (source='pfd', its own
    reset width and edges). Writes vcp's source, each stepped copy's current and rails, the fourth's rails."""
    v0 = start_vc(lad) if vc is None else vc
    if not lad["vc_floor"] <= v0 <= lad["vc_top"] or band not in range(8) or not 0.2e-9 <= t_ref <= 2e-9:
        raise RailError(f"band {band}, Vc {v0:.4f} V or period {t_ref * 1e9:.3f} ns out of range")
    t0, ts = timing(t_ref, source)
    bits = " ".join("vdd" if (band >> i) & 1 else "0" for i in range(3))
    body = ["vdd vdd 0 {vdd}",
            f"vs vs 0 pwl(0 {v0:.6f} {ts:.5g} {v0:.6f} {ts + RAMP:.5g} {v0 + STEP_V:.6f})",
            f"vr vr 0 {v0:.6f}"]
    if source == "ideal":
        body += [pulse("o", 0, t_ref, t0, width), pulse("l", E_LEAD, t_ref, t0, width)]
    else:
        # the detectors' supply rises after the operating point, as in the loop bench's detector run (their
        # latches have no operating point of their own)
        body += ["vddp vddp 0 pwl(0 0 20p {vdd})", "ven en 0 pwl(0 0 20p {vdd})",
                 "vaw awake 0 pwl(0 0 0.1n 0 0.115n {vdd})"]
    cols, refs = [], []
    for c, pins in COPIES + (REF_COPY,):
        if source == "pfd":
            body += detector(c, t_ref, t0, {"u": E_LEAD, "d": -E_LEAD}.get(c, 0.0))
            pins = f"up{c} upb{c} dn{c} dnb{c}"
        src = "vr" if c == REF_COPY[0] else "vs"
        body += [f"vq{c} {src} q{c} 0",
                 f"x{c} {pins} vdd 0 {bits} q{c} bp{c} bn{c} tl{c} th{c} cl{c} ch{c} vdd 0 cpbias",
                 *bias_load(netlist_text, f"bp{c}", f"bn{c}", c)]
        if c == REF_COPY[0]:
            refs = [f"v(x{c}.vbnp)", f"v(x{c}.vbnn)"]
        else:
            cols += [f"i(vq{c})", f"v(x{c}.vbnp)", f"v(x{c}.vbnn)"]
    tend = ts + N_POST * t_ref
    tmax = "2p" if source == "pfd" else "20p"           # the detectors' supply ramp stalled at 5 ps (ff)
    body += [".option method=trap itl1=1000 srcsteps=50",          # KLU stalled here at ff 105 C
             f".control\ntran 1p {tend:.5g} 0 {tmax}\nwrdata rails.dat v(vs) {' '.join(cols + refs)}\n.endc"]
    return "\n".join(body)


def per_cycle(t, i, n, t_ref=T_REF):
    """Charge (C) into vcp over each of n periods (its pulse in the middle)."""
    q = []
    for k in range(n):
        sel = (t >= k * t_ref) & (t <= (k + 1) * t_ref)
        if np.count_nonzero(sel) < 3:
            raise RailError(f"period {k} has {np.count_nonzero(sel)} points")
        tw, iw = t[sel], i[sel]
        q.append(float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw))))
    return np.array(q)


def t_read(t_ref=T_REF):
    """Where in its period a node is read before the pulse: the leading pulse's ideal start, less a margin
    (the detector's pulses start later, after its own delay)."""
    return t_ref / 2 - E_LEAD - EDGE / 2 - READ_BEFORE


def at_pulses(t, v, n, t_ref=T_REF):
    """A node just before each of n pulses."""
    return np.interp(np.arange(n) * t_ref + t_read(t_ref), t, v)


def pulse_spans(t, i, n, t_ref=T_REF):
    """Each period's pulse as its current into vcp shows it: from 5 ps before the first point above a fifth
    of the period's peak to 20 ps after the last (the lead ends as the lagging pulse starts, and both
    rails still move while the two overlap)."""
    spans = []
    for k in range(n):
        sel = (t >= k * t_ref) & (t <= (k + 1) * t_ref)
        tw, aw = t[sel], np.abs(i[sel])
        if len(tw) < 3 or not aw.max() > 0:
            raise RailError(f"period {k}: no pump current")
        on = np.nonzero(aw > 0.2 * aw.max())[0]
        spans.append((max(tw[on[0]] - 5e-12, k * t_ref), min(tw[on[-1]] + 20e-12, (k + 1) * t_ref)))
    return spans


def across(t, v, spans):
    """A node's step across each pulse span."""
    a, b = np.array(spans).T
    return np.interp(b, t, v) - np.interp(a, t, v)


def share_per_volt(i, h):
    """k of i = i0 (1 + k (h - h0)), h0 the last (settled) headroom: a least-squares line of i against h (1/V)."""
    i, h = np.asarray(i, float), np.asarray(h, float)
    if np.ptp(h) < 1e-3:
        raise RailError(f"the headroom moved only {np.ptp(h) * 1e3:.2f} mV")
    if not np.all(i > 0):
        raise RailError("a pump current is not positive")
    b, a = np.polyfit(h, i, 1)
    return float(b / (a + b * h[-1]))


def servo_poles(x, dt):
    """The poles (1/s) of x sampled every dt after a step, and its final value: x[n+1] = a1 x[n] + a2 x[n-1]
    + c by least squares (a second-order response toward a final value), or, where that fit finds no pair
    that settles (a servo of one real pole leaves its second pole to the samples' noise), x[n+1] = a1 x[n] + c."""
    x = np.asarray(x, float)
    if len(x) < 8 or not np.all(np.isfinite(x)):
        raise RailError("too few or non-finite rail samples")

    def settles(z, a1, a2):
        real_neg = (np.abs(z.imag) < 1e-12) & (z.real < 0)
        return not (np.any(np.abs(z) >= 1) or np.any(np.abs(z) < 1e-9) or np.any(real_neg)
                    or abs(1 - a1 - a2) < 1e-9)
    a1, a2, c = np.linalg.lstsq(np.c_[x[1:-1], x[:-2], np.ones(len(x) - 2)], x[2:], rcond=None)[0]
    z = np.roots([1.0, -a1, -a2]).astype(complex)
    if not settles(z, a1, a2):
        (a1, c), a2 = np.linalg.lstsq(np.c_[x[:-1], np.ones(len(x) - 1)], x[1:], rcond=None)[0], 0.0
        z = np.array([a1], complex)
        if not settles(z, a1, a2):
            raise RailError(f"the rails do not settle: poles {z} per sample")
    return np.log(z) / dt, c / (1 - a1 - a2)


def step_response(t, v, t_ref=T_REF):
    """The rails' common mode less vcp after the step, less the same on the unstepped copy: the step's own
    response, free of the pulses' ripple, from the ramp's middle (t = 0 there)."""
    n = N_PRE + N_POST
    cm = (v[:, 2] + v[:, 3]) / 2 - v[:, 0]
    ref = (v[:, -2] + v[:, -1]) / 2
    ts = N_PRE * t_ref
    pre = (t >= ts - t_ref) & (t < ts)
    if np.count_nonzero(pre) < 3:
        raise RailError("no points before the step")
    x = cm - ref
    x = x - np.mean(x[pre])                              # the copies' own difference before the step
    after = (t >= ts + RAMP / 2) & (t <= n * t_ref)
    return t[after] - ts - RAMP / 2, x[after]


def common_mode(t, v, t_ref=T_REF):
    """The step's 1/e time (s) and its two fitted paths: tau (s) and wn (rad/s)."""
    ts, xs = step_response(t, v, t_ref)
    tail = ts >= ts[-1] - t_ref
    x_end = float(np.mean(xs[tail]))
    if np.ptp(xs[tail]) > STEP_V / 10:
        raise RailError(f"the rails' common mode still moves {np.ptp(xs[tail]) * 1e3:.2f} mV in the last period")
    d0 = -STEP_V - x_end                                 # offset just as vcp steps
    head = xs[ts <= RAMP]
    if not (len(head) and np.min(head) - x_end < d0 / 2):
        raise RailError(f"the rails' common mode followed a {STEP_V * 1e3:.0f} mV step at once or not at all")
    d = np.abs(xs - x_end)
    k = int(np.argmax(d <= abs(d0) / math.e))
    if k == 0:
        raise RailError("the rails' common mode does not come within 1/e of its final value")
    t_1e = ts[k - 1] + (d[k - 1] - abs(d0) / math.e) / (d[k - 1] - d[k]) * (ts[k] - ts[k - 1])
    dt = t_1e / FIT_SAMPLES
    s, _ = servo_poles(np.interp(np.arange(RAMP / 2, ts[-1], dt), ts, xs), dt)
    tau = -1 / np.sum(s).real
    wn = math.sqrt(abs(np.prod(s))) if len(s) == 2 else 0.0
    return t_1e, tau, wn


def rail_figures(t, v, t_ref=T_REF, t0=0.0):
    """From rails.dat's columns (vs, then per stepped copy i, vbnp, vbnn, then the unstepped copy's vbnp,
    vbnn), periods read from t0 on, the model's rail figures."""
    if v.ndim != 2 or v.shape[1] != COLS or not np.all(np.isfinite(v)):
        raise RailError(f"rails.dat: {v.shape[1] if v.ndim == 2 else 0} columns, not {COLS}, or not finite")
    keep = t >= t0 - 1e-15
    t, v = t[keep] - t0, v[keep]
    n = N_PRE + N_POST
    if len(t) < 10 or t[-1] < n * t_ref * 0.999:
        raise RailError(f"rails.dat ends at {t[-1] * 1e9 if len(t) else 0:.3f} ns, before the last period")
    vs = at_pulses(t, v[:, 0], n, t_ref)
    q, hi, lo, kick_p, kick_n = {}, {}, {}, {}, {}
    spans = {c: pulse_spans(t, v[:, 1 + 3 * j], n, t_ref) for j, (c, _) in enumerate(COPIES) if c != "o"}
    for j, (c, _) in enumerate(COPIES):
        q[c] = -per_cycle(t, v[:, 1 + 3 * j], n, t_ref)       # the pump's charge into vcp: vq takes it back
        hi[c] = at_pulses(t, v[:, 2 + 3 * j], n, t_ref) - vs
        lo[c] = vs - at_pulses(t, v[:, 3 + 3 * j], n, t_ref)
        kick_p[c] = across(t, v[:, 2 + 3 * j], spans["u"])      # each rail across the leading pulse's span
        kick_n[c] = across(t, v[:, 3 + 3 * j], spans["d"])
    use = slice(1, n)                                  # the first period starts from the operating point
    q_up, q_dn = (q["u"] - q["o"])[use], (q["o"] - q["d"])[use]    # the lead's charge, each way
    k_up = share_per_volt(q_up / E_LEAD, hi["u"][use])
    k_dn = share_per_volt(q_dn / E_LEAD, lo["d"][use])
    # the reservoir: the lead's charge over the rail's extra step across the pulse
    step_p, step_n = -np.sum((kick_p["u"] - kick_p["o"])[use]), np.sum((kick_n["d"] - kick_n["o"])[use])
    c_up, c_dn = (np.sum(q_up) / step_p if step_p else -1.0), (np.sum(q_dn) / step_n if step_n else -1.0)
    if not (c_up > 0 and c_dn > 0):
        raise RailError(f"a rail does not step with its pump's charge: {c_up * 1e12:.3f}, {c_dn * 1e12:.3f} pF")
    t_1e, tau, wn = common_mode(t, v, t_ref)
    return {"rail_k_up_per_v": k_up, "rail_k_dn_per_v": k_dn,
            "rail_tau_ns": float(tau) * 1e9,                  # direct path: 2 zeta wn = 1 / tau
            "rail_wn_per_ns": wn * 1e-9,               # integrating path (0: a single real pole)
            "rail_1e_ns": float(t_1e) * 1e9, "rail_c_f": float(c_up + c_dn) / 2}


def rail_block(run_deck, load_wrdata, lad, vdd, netlist_text, band=0, vc=None, t_ref=T_REF, source="ideal",
               width=W_PULSE):
    """The rails' figures at this corner, name -> value, for blocks.csv; the cells' load on each copy's bias
    from the netlist's own cell. Band, Vc before the step, the period and the pulses' source as deck()."""
    if not lad["vc_floor"] < lad["vc_top"] or not vdd > 0:
        raise RailError("the ladder's range or vdd is not in order")
    v0 = start_vc(lad) if vc is None else vc
    body = deck(lad, netlist_text, band, v0, t_ref, source, width)
    run_deck("rails", body, nodeset="\n".join(bias_nodeset(v0, vdd, f"x{c}", f"bp{c}", f"bn{c}")
                                              for c, _ in COPIES + (REF_COPY,)))
    t, v = load_wrdata("rails.dat", COLS)
    return rail_figures(t, v, t_ref, timing(t_ref, source)[0])


# ---------------------------------------------------------------- the driver: one corner, one point
def ngspice(work, header, netlist, name, body):
    """Run one deck in work with the corner's header and netlist (deck.run_ngspice); fail as RailError."""
    try:
        return run_ngspice(work, header, netlist, name, body, "Haktap rails bench")
    except DeckFailed as e:
        raise RailError(str(e)) from e


def main(argv):
    """rails.py HEADER NETLIST WORK [band vc t_ref source]: the ladder's range, then the rail figures."""
    if len(argv) not in (3, 7):
        raise SystemExit("usage: rails.py HEADER NETLIST WORK [BAND VC T_REF ideal|pfd]")
    header, netlist, work = (os.path.abspath(a) for a in argv[:3])
    os.makedirs(work, exist_ok=True)
    init = os.path.join(os.path.dirname(header), ".spiceinit")
    if os.path.exists(init) and os.path.dirname(init) != work:
        shutil.copy(init, work)
    with open(netlist) as f:
        text = f.read()
    with open(header) as f:
        vdd = float(re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", f.read()).group(1))
    log = ngspice(work, header, netlist, "ladder", "\n".join([
        "vdd vdd 0 {vdd}", "vz z 0 0", "vzb zb 0 {vdd}", "vvc vcc 0 {0.5*vdd}",
        "xr z zb z zb zb z z z z vcc bpr bnr th_lo th_hi clr chr vdd 0 cpbias", ".option itl1=1000 srcsteps=50",
        ".control\nop\nlet a = v(xr.vtop)\nlet b = v(xr.vflr)\necho \"vc_top = $&a\"\necho \"vc_floor = $&b\"\n.endc"]))
    lad = {k: float(re.search(rf"^{k} = (\S+)", log, re.M).group(1)) for k in ("vc_top", "vc_floor")}
    kw = {}
    if len(argv) == 7:
        kw = {"band": int(argv[3]), "vc": float(argv[4]), "t_ref": float(argv[5]), "source": argv[6]}

    def run_deck(name, body, nodeset=None):
        try:
            return ngspice(work, header, netlist, name, body)
        except RailError:
            if not nodeset:
                raise
            return ngspice(work, header, netlist, name, body + "\n" + nodeset)

    def load_wrdata(name, ncols):
        raw = np.loadtxt(os.path.join(work, name), ndmin=2)
        if raw.shape[1] != 2 * ncols:
            raise RailError(f"{name} has {raw.shape[1]} columns, not {2 * ncols}")
        return raw[:, 0], raw[:, 1::2]
    f = rail_block(run_deck, load_wrdata, lad, vdd, text, **kw)
    print(f"vc_floor = {lad['vc_floor']:.6f}\nvc_top = {lad['vc_top']:.6f}")
    for k, x in f.items():
        print(f"{k} = {x:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RailError, OSError, ValueError, AttributeError) as e:
        print(f"rails.py: {e}", file=sys.stderr)
        sys.exit(1)
