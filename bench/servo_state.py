"""The inversion servo's state for the model (S-13): a_s, its pull on d8b and p0, range, reset and drift."""
import os
import re

import numpy as np

import servo
from spacing import BenchError

T = servo.T                        # the servo bench's line: 2 GHz, the middle of the input range
CELL_PS = T / 16 * 1e12            # the cell delay there, T/16
STEPS = 2                          # Vc corrections where the table's lock point misses by more than servo.TOL_PS


class Runs(servo.Bench):
    """The servo bench's runs; a deck whose operating point fails with both solvers (the range's low end at ss
    105 C) is run once more with tp and tn set at the common mode, and counted."""
    cm = None

    def ngspice(self, tag, text):
        try:
            return super().ngspice(tag, text)
        except BenchError:
            m = re.search(r"^vhold (tp|tn) (tp|tn) dc (\S+)$", text, re.M)
            if self.cm is None or not m:
                raise
        vd = float(m.group(3)) * (1 if m.group(1) == "tp" else -1)
        ns = f".nodeset v({servo.SERVO}.tp)={self.cm + vd / 2:.5f} v({servo.SERVO}.tn)={self.cm - vd / 2:.5f}"
        self.retries.append(tag + "_nodeset")
        self.log.write(f"{tag}: operating point failed with both solvers; run again with {ns}\n")
        return servo.run_ngspice(self.work, tag + "_ns", text.replace("\n.control\n", f"\n{ns}\n.control\n", 1))


def lock_point(vline, table, k_lo):
    """The band the search would take for the 2 GHz line (the first whose tap 0 to tap 8 delay reaches T/2
    at th_lo) and the Vc where the line table gives T/2 in it, with the table's slope there (ps/V, negative)."""
    target = 8 * CELL_PS
    bands = sorted({b for b, _ in table})
    band = next((b for b in bands if table[(b, k_lo)] >= target), None)
    if band is None:
        raise ValueError(f"no band reaches {target:.0f} ps at th_lo")
    d = [table[(band, k)] for k in range(len(vline))]
    for k in range(len(vline) - 1):
        if d[k] >= target >= d[k + 1]:
            s = (d[k + 1] - d[k]) / (vline[k + 1] - vline[k])
            if not s < 0:
                raise ValueError(f"band {band}: the line table does not fall between {vline[k]:.4f} and {vline[k + 1]:.4f} V")
            return band, vline[k] + (target - d[k]) / s, s
    raise ValueError(f"band {band} does not reach {target:.0f} ps within the table: {d[0]:.1f}-{d[-1]:.1f} ps")


def state(small, ends, cs, g_rst, drift_v, standby):
    """The model's servo figures from held runs. small: the runs at -VD and +VD, ends: at the range's two ends
    (-vr, +vr), each with vd (V), ab (ps), q (aC a cycle), d8b (d8b against p0, ps) and p0 (p0 against the
    input, ps); cs (F) across tp and tn; g_rst (S) the reset switch's conductance; drift_v the move of
    tp - tn (V) in standby at each end over standby (s). x is the servo's move of A - B from tp = tn."""
    lo, hi = small
    e_lo, e_hi = ends
    if not (lo["vd"] < 0 < hi["vd"] and e_lo["vd"] < 0 < e_hi["vd"]):
        raise ValueError("the held runs are not at tp - tn below and above zero")
    k = -(hi["ab"] - lo["ab"]) / (hi["vd"] - lo["vd"])
    if not k > 0:
        raise ValueError(f"A - B does not fall as tp - tn rises: K {k:.4g} ps/V")
    ab0 = lo["ab"] + (hi["ab"] - lo["ab"]) * (0 - lo["vd"]) / (hi["vd"] - lo["vd"])
    x_lo, x_hi = e_lo["ab"] - ab0, e_hi["ab"] - ab0
    if not x_lo > 0 > x_hi:
        raise ValueError(f"the range's ends are not on both sides of tp = tn: {x_lo:+.2f}, {x_hi:+.2f} ps")
    span = x_hi - x_lo
    dq = (e_hi["q"] - e_lo["q"]) * 1e-18 / (e_hi["vd"] - e_lo["vd"])      # C a cycle per volt, leak included
    a_s = -dq / cs
    if not 0 < a_s < 1:
        raise ValueError(f"a_s {a_s:.4g} is not a first-order loop's")
    if not g_rst > 0:
        raise ValueError(f"the reset switch conducts {g_rst:.4g} S")
    per_v = span / (e_hi["vd"] - e_lo["vd"])                               # ps of x per volt of tp - tn
    return dict(k_ps_per_v=k, a_s=a_s, pull=(e_hi["d8b"] - e_lo["d8b"]) / span,
                p0_pull=(e_hi["p0"] - e_lo["p0"]) / span, x_lo_ps=x_lo, x_hi_ps=x_hi,
                rst_tau_ns=cs / g_rst * 1e9, drift_lo_ps_per_us=per_v * drift_v[0] / (standby * 1e6),
                drift_hi_ps_per_us=per_v * drift_v[1] / (standby * 1e6))


def reset_deck(tag, header, netlist, vdd, held, tn):
    """The held servo (tp - tn from a source, done low so the pump and the sink are off, tn from a source
    at its level when running) at an operating point with rst low and then high: the current the reset
    switch adds through the held source."""
    text, name = held
    if len(re.findall(r"^\.ends\b", text, re.M)) != 1:
        raise BenchError("servo: the held copy has no single .ends")
    text = re.sub(r"^\.ends\b", f"vrtn tn vss dc {tn:.5f}\n.ends", text, flags=re.M)
    nets = ["0", "vdd", "0", "vdd", "0", "rst", "0", "vdd", "vdd", "vdd", "0"]
    return f"""* Haktap model bench: {tag}
.include {header}
.include {netlist}
{text}
vdd vdd 0 {vdd}
vrst rst 0 0
{servo.SERVO} {" ".join(nets)} {name}
.option {servo.OPTIONS}
.control
op
let ioff = i(v.{servo.SERVO}.vhold)
echo "reset_off = $&ioff"
alter vrst dc = {vdd}
op
let ion = i(v.{servo.SERVO}.vhold)
echo "reset_on = $&ion"
echo "done = 1"
.endc
.end
"""


def measure(vline, table, k_lo, log=print):
    """The servo on the line at 2 GHz, in the band and at the Vc the line table gives, tp - tn held: at
    -VD and +VD (K, and the check of the cell delay), then at the range's ends where K gives servo.RANGE_PS,
    with a buffer on t8n; the reset switch at an operating point and the standby drift at both ends. The
    model's rows (name, value) and the figures printed beside them."""
    b = Runs()
    b.cm = servo.CM0 * b.vdd
    band, vc, slope = lock_point(vline, table, k_lo)
    log(f"# servo runs: band {band}, Vc {vc:.5f} V from the line table (tap 0 to tap 8 = {8 * CELL_PS:.0f} ps at 2 GHz)")

    def runs(jobs):                                    # one at a time: the model bench runs one deck at a time
        return {k: f() for k, f in jobs.items()}

    def held(tag, vd):
        return lambda: b.run(tag, band, vc, vd, d8b=True)
    for step in range(STEPS + 1):
        got = runs({"lo": held(f"servo_lo{step}", -servo.VD), "hi": held(f"servo_hi{step}", servo.VD)})
        cell = (got["lo"]["cell"] + got["hi"]["cell"]) / 2
        if abs(cell - CELL_PS) * 7 <= servo.TOL_PS:
            break
        if step == STEPS:
            raise BenchError(f"servo runs: seven cells {7 * cell:.2f} ps against {7 * CELL_PS:.2f} after {STEPS} "
                             f"steps of Vc")
        vc += 8 * (cell - CELL_PS) / -slope
        log(f"# servo runs: cell {cell:.2f} ps against {CELL_PS:.2f}: Vc to {vc:.5f} V")
    k = -(got["hi"]["ab"] - got["lo"]["ab"]) / (2 * servo.VD)
    if not k > 0:
        raise BenchError(f"servo runs: no negative feedback, K {k:.4g} ps/V")
    vr = min(servo.VR, servo.RANGE_PS / k)
    cm = b.cm = float(np.mean([(r["tp"] + r["tn"]) / 2 for r in got.values()]))
    text = {s: servo.held_servo(b.subs, vd, servo.servo_nets())[:2] for s, vd in (("lo", -vr), ("hi", vr))}
    jobs = {"end_lo": held("servo_end_lo", -vr), "end_hi": held("servo_end_hi", vr)}
    for s, vd in (("lo", -vr), ("hi", vr)):
        jobs[f"rst_{s}"] = (lambda s=s, vd=vd: b.ngspice(f"servo_rst_{s}", reset_deck(f"servo_rst_{s}", b.header, b.netlist,
                                                                                b.vdd, text[s], cm - vd / 2)))
        jobs[f"sby_{s}"] = (lambda s=s, vd=vd: b.ngspice(f"servo_sby_{s}", servo.standby_deck(
            f"servo_sby_{s}", b.header, b.netlist, b.vdd, cm + vd / 2, cm - vd / 2)))
    got.update(runs(jobs))
    try:
        g, drift = [], []
        for s, vd in (("lo", -vr), ("hi", vr)):
            ioff, = servo.read_figures(got[f"rst_{s}"], "reset_off", 1)
            ion, = servo.read_figures(got[f"rst_{s}"], "reset_on", 1)
            g.append((ion - ioff) / -vd)       # the source's current runs from tn to tp: the switch's current is -i/vd
            p0, n0, p1, n1 = servo.read_figures(got[f"sby_{s}"], "drift", 4)
            drift.append(max((p0 - n0 - vd, p1 - n1 - vd), key=abs))
        cs = servo.cs_of(b.subs, servo.header_param(b.header, "cspread"), servo.header_param(b.header, "cwire"))
        st = state((got["lo"], got["hi"]), (got["end_lo"], got["end_hi"]), cs, float(np.mean(g)), drift,
                   servo.STANDBY)
    except ValueError as e:
        raise BenchError(f"servo runs: {e}")
    figures = [("servo_band", band), ("servo_vc_v", vc), ("servo_cell_ps", cell), ("servo_k_ps_per_v", k),
               ("servo_range_vd_v", vr), ("servo_cm_v", cm), ("servo_cs_ff", cs * 1e15),
               ("servo_rst_na_per_v", float(np.mean(g)) * 1e9), ("servo_runs", len(got) + 2 * step),
               ("servo_retries", len(b.retries))]
    rows = [(f"servo_{n}", st[n]) for n in ("a_s", "pull", "p0_pull", "x_lo_ps", "x_hi_ps", "rst_tau_ns",
                                            "drift_lo_ps_per_us", "drift_hi_ps_per_us")]
    return rows, figures
