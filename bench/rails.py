#!/usr/bin/env python3
"""The pump rails' slow mode: cpbias with vcp stepped while the pump pulses, for the model's rail state."""
import math

import numpy as np

from deck import bias_load, bias_nodeset

T_REF = 0.5e-9          # pulse period: a 2 GHz reference, between the loop's 1.6 and 2.4 GHz
N_PRE = 4               # cycles before the step
N_POST = 30             # cycles after it: about one ring of the rails at ss
W_PULSE = 17e-12        # both pulses on: the detector's reset pulse at tt
E_LEAD = 40e-12         # one pulse leads by this much, as in the pump table
EDGE = 8e-12            # pulse edges
STEP_V = 6e-3           # vcp step, about the model's own step at lock
STEP_AT = 0.25          # Vc before the step, share of [vc_floor, vc_top]: the lock points' side
AT_PULSE = 0.4          # rails read this share of a period into it, just before its pulse
COPIES = (("o", "op on op on"), ("u", "lp ln op on"), ("d", "op on lp ln"))   # overlap, up leads, down leads


class RailError(Exception):
    pass


def pulse(name, lead):
    """A pulse pair every T_REF, half a period in: rises lead before the lagging one, both fall together."""
    td, pw = T_REF / 2 - lead - EDGE / 2, W_PULSE + lead - EDGE
    return (f"v{name}p {name}p 0 pulse(0 {{vdd}} {td:.5g} {EDGE:.3g} {EDGE:.3g} {pw:.5g} {T_REF:.5g})\n"
            f"v{name}n {name}n 0 pulse({{vdd}} 0 {td:.5g} {EDGE:.3g} {EDGE:.3g} {pw:.5g} {T_REF:.5g})")


def start_vc(lad):
    """vcp before the step."""
    return lad["vc_floor"] + STEP_AT * (lad["vc_top"] - lad["vc_floor"])


def deck(lad, netlist_text):
    """Three cpbias in band 0 with the cells' starve gates, vcp from one source stepped by STEP_V between
    two pulses: vcp's current and both rails of each."""
    v0 = start_vc(lad)
    ts = N_PRE * T_REF
    body = ["vdd vdd 0 {vdd}", pulse("o", 0), pulse("l", E_LEAD),
            f"vs vs 0 pwl(0 {v0:.6f} {ts:.5g} {v0:.6f} {ts + 20e-12:.5g} {v0 + STEP_V:.6f})"]
    cols = []
    for c, pins in COPIES:
        body += [f"vq{c} vs q{c} 0",
                 f"x{c} {pins} vdd 0 0 0 0 q{c} bp{c} bn{c} tl{c} th{c} cl{c} ch{c} vdd 0 cpbias",
                 *bias_load(netlist_text, f"bp{c}", f"bn{c}", c)]
        cols += [f"i(vq{c})", f"v(x{c}.vbnp)", f"v(x{c}.vbnn)"]
    tend = (N_PRE + N_POST) * T_REF
    body += [".option method=trap itl1=1000 srcsteps=50",          # KLU stalled here at ff 105 C
             f".control\ntran 1p {tend:.5g} 0 20p\nwrdata rails.dat v(vs) {' '.join(cols)}\n.endc"]
    return "\n".join(body)


def per_cycle(t, i, n):
    """Charge (C) into vcp over each of n periods (its pulse in the middle)."""
    q = []
    for k in range(n):
        sel = (t >= k * T_REF) & (t <= (k + 1) * T_REF)
        if np.count_nonzero(sel) < 3:
            raise RailError(f"period {k} has {np.count_nonzero(sel)} points")
        tw, iw = t[sel], i[sel]
        q.append(float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw))))
    return np.array(q)


def at_pulses(t, v, n):
    """A node just before each of n pulses."""
    return np.interp((np.arange(n) + AT_PULSE) * T_REF, t, v)


def across_pulses(t, v, n):
    """A node's step across each of n pulses, from just before it to as long after its middle."""
    k = np.arange(n) + 0.5
    return np.interp((k + 0.5 - AT_PULSE) * T_REF, t, v) - np.interp((k - 0.5 + AT_PULSE) * T_REF, t, v)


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
    """The two poles (1/s) of x sampled every dt after a step: x[n+1] = a1 x[n] + a2 x[n-1] + c by least
    squares (a second-order response toward a final value), and that final value."""
    x = np.asarray(x, float)
    if len(x) < 8 or not np.all(np.isfinite(x)):
        raise RailError("too few or non-finite rail samples")
    a = np.c_[x[1:-1], x[:-2], np.ones(len(x) - 2)]
    a1, a2, c = np.linalg.lstsq(a, x[2:], rcond=None)[0]
    z = np.roots([1.0, -a1, -a2]).astype(complex)
    if np.any(np.abs(z) >= 1) or np.any(np.abs(z) < 1e-9) or abs(1 - a1 - a2) < 1e-9:
        raise RailError(f"the rails do not settle: poles {z} per sample")
    return np.log(z) / dt, c / (1 - a1 - a2)


def rail_figures(t, v):
    """From rails.dat's columns (vs, then per copy i, vbnp, vbnn) the model's rail figures."""
    n = N_PRE + N_POST
    vs = at_pulses(t, v[:, 0], n)
    q, hi, lo, kick_p, kick_n = {}, {}, {}, {}, {}
    for j, (c, _) in enumerate(COPIES):
        q[c] = -per_cycle(t, v[:, 1 + 3 * j], n)       # the pump's charge into vcp: vq takes it back to vs
        hi[c] = at_pulses(t, v[:, 2 + 3 * j], n) - vs
        lo[c] = vs - at_pulses(t, v[:, 3 + 3 * j], n)
        kick_p[c] = across_pulses(t, v[:, 2 + 3 * j], n)
        kick_n[c] = across_pulses(t, v[:, 3 + 3 * j], n)
    use = slice(1, n)                                  # the first period starts from the operating point
    q_up, q_dn = (q["u"] - q["o"])[use], (q["o"] - q["d"])[use]    # the lead's charge, each way
    k_up = share_per_volt(q_up / E_LEAD, hi["u"][use])
    k_dn = share_per_volt(q_dn / E_LEAD, lo["d"][use])
    # the reservoir: the lead's charge over the rail's extra step across the pulse
    c_up = np.sum(q_up) / -np.sum((kick_p["u"] - kick_p["o"])[use])
    c_dn = np.sum(q_dn) / np.sum((kick_n["d"] - kick_n["o"])[use])
    if not (c_up > 0 and c_dn > 0):
        raise RailError(f"a rail does not step with its pump's charge: {c_up * 1e12:.3f}, {c_dn * 1e12:.3f} pF")
    # the rails' common mode against vcp, overlap copy, after the step
    x = (hi["o"] - lo["o"])[N_PRE:] / 2
    s, x_end = servo_poles(x, T_REF)
    d0 = x[0] - x_end
    if not d0 < -STEP_V / 4:
        raise RailError(f"the rails' common mode moved {d0 * 1e3:.2f} mV at a {STEP_V * 1e3:.0f} mV step")
    # 1/e of its offset: the first sample within d0/e of the final value, interpolated
    d = np.abs(x - x_end)
    k = int(np.argmax(d <= abs(d0) / math.e))
    if k == 0:
        raise RailError("the rails' common mode does not come within 1/e of its final value")
    t_1e = (AT_PULSE + k - 1 + (d[k - 1] - abs(d0) / math.e) / (d[k - 1] - d[k])) * T_REF
    return {"rail_k_up_per_v": k_up, "rail_k_dn_per_v": k_dn,
            "rail_tau_ns": float(-1 / np.sum(s).real) * 1e9,            # direct path: 2 zeta wn = 1 / tau
            "rail_wn_per_ns": float(math.sqrt(abs(np.prod(s)))) * 1e-9,  # integrating path
            "rail_1e_ns": t_1e * 1e9, "rail_c_f": float(c_up + c_dn) / 2}


def rail_block(run_deck, load_wrdata, lad, vdd, netlist_text):
    """The rails' figures at this corner, name -> value, for blocks.csv; the cells' load on each copy's bias
    from the netlist's own cell."""
    if not lad["vc_floor"] < lad["vc_top"] or not vdd > 0:
        raise RailError("the ladder's range or vdd is not in order")
    run_deck("rails", deck(lad, netlist_text), nodeset="\n".join(bias_nodeset(start_vc(lad), vdd, f"x{c}", f"bp{c}", f"bn{c}")
                                                    for c, _ in COPIES))
    t, v = load_wrdata("rails.dat", 1 + 3 * len(COPIES))
    return rail_figures(t, v)
