#!/usr/bin/env python3
"""Loop model parameters from one run's block tables: python3 bench/fit.py [--no-hold] [--band B] TABLES OUT.json"""
import json
import math
import os
import sys

BANDS = 8
BLOCKS = ("vdd_v", "temp_c", "vc_floor_v", "vc_top_v", "th_lo_v", "th_hi_v", "c_loop_f", "reset_ps",
          "early_offset_ps", "late_offset_ps", "bias_tau_ns", "vcrst_tau_ns", "div2_slip")
# the pump rails' slow mode (bench/rails.py); without these rows the rails follow Vc, as before
RAILS = {"rail_k_up_per_v": 0.0,     # I_up's share per volt of up headroom
         "rail_k_dn_per_v": 0.0,     # I_dn's share per volt of down headroom
         "rail_1e_ns": 1.0,          # 1/e time of the rails' common mode after a vcp step
         "rail_c_f": 0.0,            # reservoir the pump's charge comes from (0: none)
         "rail_tau_ns": 1.0,         # servo's direct path (second-order fit of the same step)
         "rail_wn_per_ns": 0.0}      # servo's integrating path (same fit)
# the inversion servo's state (S-13), from the model bench's servo runs: all of them or none (no servo)
SERVO = {"servo_a_s": "a_s",                      # share of x_eq - x taken a reference cycle
         "servo_pull": "pull",                    # ps of d8b against p0 per ps of x
         "servo_p0_pull": "p0_pull",              # ps of p0 against the input per ps of x
         "servo_x_lo_ps": "x_lo_ps",              # x at the range's end with tp - tn low
         "servo_x_hi_ps": "x_hi_ps",              # x at the end with tp - tn high
         "servo_rst_tau_ns": "rst_tau_ns",        # x's 1/e time through the reset switch
         "servo_drift_lo_ps_per_us": "drift_lo_ps_per_us",   # x's drift in standby at each end
         "servo_drift_hi_ps_per_us": "drift_hi_ps_per_us"}
SPAN_TOL_V = 1e-3                    # a table's end may miss the clamp level by this much
PUMP_TOL_V = 6e-3                    # the pump table's ends may lie this far inside: the clamps gate it there


class TableError(Exception):
    pass


def number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number")
    if not math.isfinite(x):
        raise TableError(f"{where}: {text!r} is not finite")
    return x


def read_csv(folder, name, header):
    """Rows of TABLES/name as lists of strings; the header must match exactly."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path) as f:
        lines = [l.strip() for l in f if l.strip()]
    if not lines:
        raise TableError(f"{name} is empty")
    if [h.strip() for h in lines[0].split(",")] != header:
        raise TableError(f"{name}: header {lines[0]!r}, expected {','.join(header)!r}")
    rows = []
    for i, l in enumerate(lines[1:], 2):
        f = [x.strip() for x in l.split(",")]
        if len(f) != len(header):
            raise TableError(f"{name} line {i}: {len(f)} fields, expected {len(header)}")
        rows.append((f, f"{name} line {i}"))
    if not rows:
        raise TableError(f"{name} has no rows")
    return rows


def band_of(text, where):
    b = number(text, where)
    if b != int(b) or not 0 <= b < BANDS:
        raise TableError(f"{where}: band {text!r} is not 0..{BANDS - 1}")
    return int(b)


# what only the logic's runs use, never a default: the samplers' offsets, the Vc reset's 1/e time (R4-2) and
# whether div2 restarts off its old ckin/2 grid after standby (1) or on it (0) (R2-3)
LOGIC_ONLY = ("early_offset_ps", "late_offset_ps", "vcrst_tau_ns", "div2_slip")


def read_blocks(folder, samplers=True):
    """samplers=False: the loop bench's blocks, without what the logic's runs use (its logic is held)."""
    vals = {}
    for (name, value), where in read_csv(folder, "blocks.csv", ["name", "value"]):
        if name in vals:
            raise TableError(f"{where}: {name} given twice")
        vals[name] = number(value, where)
    need = BLOCKS if samplers else tuple(n for n in BLOCKS if n not in LOGIC_ONLY)
    if not samplers and any(n in vals for n in LOGIC_ONLY):
        raise TableError("blocks.csv has what only the logic's runs use (samplers, Vc reset, div2's restart), "
                         "but a one-band fit was asked for")
    missing = [n for n in need if n not in vals]
    if missing:
        raise TableError(f"blocks.csv lacks {', '.join(missing)}")
    for n, v in RAILS.items():
        vals.setdefault(n, v)
    servo = [n for n in SERVO if n in vals]
    if servo and len(servo) != len(SERVO):
        raise TableError(f"blocks.csv has the servo's {', '.join(servo)} but lacks "
                         f"{', '.join(n for n in SERVO if n not in vals)}")
    if servo:
        if not 0 < vals["servo_a_s"] < 1:
            raise TableError(f"blocks.csv: servo_a_s = {vals['servo_a_s']} is not in (0, 1)")
        if not vals["servo_rst_tau_ns"] > 0:
            raise TableError(f"blocks.csv: servo_rst_tau_ns = {vals['servo_rst_tau_ns']} is not positive")
        if not vals["servo_x_lo_ps"] > 0 > vals["servo_x_hi_ps"]:
            raise TableError("blocks.csv: the servo's range ends are not x_lo > 0 > x_hi")
    extra = sorted(set(vals) - set(BLOCKS) - set(RAILS) - set(SERVO))
    if extra:
        print(f"# fit: blocks.csv rows not used: {', '.join(extra)}", file=sys.stderr)
    if "div2_slip" in need and vals["div2_slip"] not in (0, 1):
        raise TableError(f"blocks.csv: div2_slip = {vals['div2_slip']} is neither 0 nor 1")
    if not vals["vc_floor_v"] < vals["th_lo_v"] < vals["th_hi_v"] < vals["vc_top_v"]:
        raise TableError("blocks.csv: not vc_floor < th_lo < th_hi < vc_top")
    for n in ("vdd_v", "c_loop_f", "reset_ps", "bias_tau_ns", "vcrst_tau_ns", "rail_1e_ns", "rail_tau_ns"):
        if n in need + tuple(RAILS) and vals[n] <= 0:
            raise TableError(f"blocks.csv: {n} = {vals[n]} is not positive")
    for n in ("rail_k_up_per_v", "rail_k_dn_per_v", "rail_c_f", "rail_wn_per_ns"):
        if vals[n] < 0:
            raise TableError(f"blocks.csv: {n} = {vals[n]} is negative")
    return {n: vals[n] for n in need + tuple(RAILS) + tuple(servo)}


def sorted_points(points, name, band):
    points.sort()
    vc = [p[0] for p in points]
    if any(b <= a for a, b in zip(vc, vc[1:])):
        raise TableError(f"{name}: band {band} repeats a Vc point")
    return points


def only(per, bands, name):
    """Refuses a table that holds a band other than these."""
    extra = [b for b in range(BANDS) if per[b] and b not in bands]
    if extra:
        raise TableError(f"{name}: band {extra[0]} is there, but only {list(bands)} was asked for")


def read_line(folder, blk, bands=range(BANDS)):
    """Per band: Vc rising, tap0-to-tap8 delay falling (raising Vc shortens the delay)."""
    per = {b: [] for b in range(BANDS)}
    for (b, v, d), where in read_csv(folder, "line.csv", ["band", "vc_v", "delay_ps"]):
        per[band_of(b, where)].append((number(v, where), number(d, where)))
    only(per, bands, "line.csv")
    out = []
    for b in range(BANDS):
        if b not in bands:
            out.append(None)
            continue
        pts = sorted_points(per[b], "line.csv", b)
        if len(pts) < 5:
            raise TableError(f"line.csv: band {b} has {len(pts)} points, fewer than 5")
        if pts[0][0] > blk["vc_floor_v"] + SPAN_TOL_V or pts[-1][0] < blk["vc_top_v"] - SPAN_TOL_V:
            raise TableError(f"line.csv: band {b} spans {pts[0][0]:.4f}-{pts[-1][0]:.4f} V, "
                             f"not [{blk['vc_floor_v']:.4f}, {blk['vc_top_v']:.4f}]")
        if any(d <= 0 for _, d in pts):
            raise TableError(f"line.csv: band {b} has a delay that is not positive")
        if any(d2 >= d1 for (_, d1), (_, d2) in zip(pts, pts[1:])):
            raise TableError(f"line.csv: band {b} delay is not monotonic falling in Vc: "
                             f"{[round(d, 1) for _, d in pts]}")
        out.append({"band": b, "vc_v": [p[0] for p in pts], "delay_ps": [p[1] for p in pts]})
    return out


def read_pump(folder, blk, bands=range(BANDS)):
    """Per band: the pump currents and overlap charge, held flat from the end points out to the clamp levels
    (the bench takes its points a little inside them, where the clamps do not yet gate the pump)."""
    per = {b: [] for b in range(BANDS)}
    hdr = ["band", "vc_v", "i_up_ua", "i_dn_ua", "q_ovl_fc"]
    for f, where in read_csv(folder, "pump.csv", hdr):
        per[band_of(f[0], where)].append(tuple(number(x, where) for x in f[1:]))
    only(per, bands, "pump.csv")
    out = []
    for b in range(BANDS):
        if b not in bands:
            out.append(None)
            continue
        pts = sorted_points(per[b], "pump.csv", b)
        if len(pts) < 3:
            raise TableError(f"pump.csv: band {b} has {len(pts)} points, fewer than 3")
        if any(p[1] <= 0 or p[2] <= 0 for p in pts):
            raise TableError(f"pump.csv: band {b} has a pump current that is not positive")
        lo, hi = blk["vc_floor_v"], blk["vc_top_v"]
        if not (lo - SPAN_TOL_V <= pts[0][0] <= lo + PUMP_TOL_V and hi - PUMP_TOL_V <= pts[-1][0] <= hi + SPAN_TOL_V):
            raise TableError(f"pump.csv: band {b} spans {pts[0][0]:.4f}-{pts[-1][0]:.4f} V, not "
                             f"[{lo:.4f}, {hi:.4f}] to within {PUMP_TOL_V * 1e3:.0f} mV")
        if pts[0][0] > lo:
            pts.insert(0, (lo,) + pts[0][1:])
        if pts[-1][0] < hi:
            pts.append((hi,) + pts[-1][1:])
        out.append({"band": b, "vc_v": [p[0] for p in pts], "i_up_ua": [p[1] for p in pts],
                    "i_dn_ua": [p[2] for p in pts], "q_ovl_fc": [p[3] for p in pts]})
    return out


def read_hold(folder):
    pts = [tuple(number(x, where) for x in f)
           for f, where in read_csv(folder, "hold.csv", ["vc_v", "i_leak_na", "wake_step_mv"])]
    pts = sorted_points(pts, "hold.csv", "-")
    if len(pts) < 3:
        raise TableError(f"hold.csv has {len(pts)} points, fewer than 3")
    return {"vc_v": [p[0] for p in pts], "i_leak_na": [p[1] for p in pts], "wake_step_mv": [p[2] for p in pts]}


def interp(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    for x1, x2, y1, y2 in zip(xs, xs[1:], ys, ys[1:]):
        if x <= x2:
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1)
    return ys[-1]


def rails(blk):
    """The model's rail state from the rail rows: the rail servo's two fitted paths (its overshoot returns
    the rails past Vc, which a first-order state of the same 1/e time leaves out), each pump current's
    share per volt of headroom, and the reservoir its charge comes from."""
    return {"tau_ns": blk["rail_tau_ns"], "wn_per_ns": blk["rail_wn_per_ns"],
            "k_up_per_v": blk["rail_k_up_per_v"], "k_dn_per_v": blk["rail_k_dn_per_v"], "c_f": blk["rail_c_f"]}


def fit(folder, hold=True, band=None):
    """hold=False: a run without standby (the loop bench) has no hold.csv, and the model refuses standby.
    band: the tables hold that band alone and no samplers' offsets (the loop bench's, whose logic is held);
    the model refuses the other bands and any run with the logic."""
    blk = read_blocks(folder, samplers=band is None)
    params = {n: v for n, v in blk.items() if n not in SERVO}
    params["rails"] = rails(blk)
    if all(n in blk for n in SERVO):
        params["servo"] = {k: blk[n] for n, k in SERVO.items()}
    params["source"] = os.path.abspath(folder)
    bands = range(BANDS) if band is None else [band]
    params["line"] = read_line(folder, blk, bands)
    params["pump"] = read_pump(folder, blk, bands)
    if hold:
        params["hold"] = read_hold(folder)
    elif os.path.exists(os.path.join(folder, "hold.csv")):
        raise TableError("hold.csv is there, but --no-hold was given")
    return params


def summary(p):
    """Per band: delay over the range, and the loop gain a = Kdl I / C at the middle of the range."""
    vm = (p["th_lo_v"] + p["th_hi_v"]) / 2
    out = []
    for ln, pu in zip(p["line"], p["pump"]):
        if ln is None:
            continue
        vs, ds = ln["vc_v"], ln["delay_ps"]
        h = 0.01
        kdl = (interp(vm - h, vs, ds) - interp(vm + h, vs, ds)) / (2 * h)     # ps/V
        i = interp(vm, pu["vc_v"], pu["i_up_ua"])
        a = kdl * 1e-12 * i * 1e-6 / p["c_loop_f"]
        out.append(f"# band {ln['band']}: {ds[0]:.1f}-{ds[-1]:.1f} ps, Kdl {kdl:.0f} ps/V and a {a:.3f} at {vm:.3f} V")
    s = p.get("servo")
    if s:
        out.append(f"# servo: a_s {s['a_s']:.4f}, pull {s['pull']:+.3f} (d8b) and {s['p0_pull']:+.3f} (p0), range "
                   f"{s['x_lo_ps']:+.2f}/{s['x_hi_ps']:+.2f} ps, reset {s['rst_tau_ns']:.0f} ns")
    r = p["rails"]
    out.append(f"# rails: tau {r['tau_ns']:.2f} ns, k_up {r['k_up_per_v']:.1f} and k_dn {r['k_dn_per_v']:.1f} /V, "
               f"reservoir {r['c_f'] * 1e12:.2f} pF")
    return out


def main(argv):
    usage = "usage: python3 bench/fit.py [--no-hold] [--band B] TABLES OUT.json"
    hold = "--no-hold" not in argv
    argv = [a for a in argv if a != "--no-hold"]
    band = None
    if "--band" in argv:
        k = argv.index("--band")
        if k + 1 >= len(argv) or argv[k + 1] not in [str(b) for b in range(BANDS)]:
            print(usage, file=sys.stderr)
            return 2
        band = int(argv[k + 1])
        argv = argv[:k] + argv[k + 2:]
    if len(argv) != 3:
        print(usage, file=sys.stderr)
        return 2
    try:
        p = fit(argv[1], hold, band)
    except TableError as e:
        print(f"fit: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        json.dump(p, f, indent=1)
    for l in summary(p):
        print(l)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
