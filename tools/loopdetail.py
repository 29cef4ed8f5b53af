#!/usr/bin/env python3
"""Loop tables for the README from a signoff run's loop folders (build/signoff/haktap/spec by default):
the loop's own figures at each point, then the model checked in the core (R5-2, R5-3)."""
import os
import re
import sys

LINE = re.compile(r"^([a-z0-9_]+) = (\S+)", re.M)
CPU = re.compile(r"^# cpu in all: ([0-9.]+) min", re.M)
FOLDER = re.compile(r"^(tt|ss|ff)_fin_([0-9.e+]+)$")

LOOP = [("band", "band", "{:.0f}"), ("Vc lock (V)", "vc_lock_v", "{:.4f}"), ("Kdl (ps/V)", "kdl_ps_per_v", "{:.0f}"),
        ("I (uA)", "i_pump_ua", "{:.1f}"), ("a, product", "loop_gain_a", "{:.3f}"),
        ("a, settling", "loop_gain_a_settling", "{:.3f}"), ("product / settling", "loop_gain_a_ratio", "{:.2f}"),
        ("rails 1/e (ns)", "rail_1e_ns", "{:.2f}"), ("rails / loop tau", "rail_over_loop_tau", "{:.2f}"),
        ("spe (ps)", "spe_ps", "{:.3f}"), ("locked", "locked", "{:.0f}"), ("DJ p-p (ps)", "dj_pp_ps", "{:.3f}"),
        ("power (mW)", "power_mw", "{:.2f}"), ("worst spacing error (ps)", "spacing_worst_err_ps", "{:.2f}"),
        ("core cycles", "core_cycles", "{:.0f}")]
MODEL = [("offset of the line deck, preset / lock (ps)", ("line_deck_offset_pre_ps", "line_deck_offset_lock_ps"), "{:.2f}"),
         ("d8b - p0 at preset, core / model (ps)", ("core_preset_err_ps", "model_preset_err_ps"), "{:.2f}"),
         ("d8b - p0 at core's lock Vc, core / model (ps)", ("core_lock_err_ps", "model_lock_err_ps"), "{:.2f}"),
         ("vcp step, core / model / I/C (mV a cycle a ps)",
          ("core_pump_mv_per_cycle_ps", "model_pump_mv_per_cycle_ps", "product_pump_mv_per_cycle_ps"), "{:.3f}"),
         ("d8b a mV, core / model (ps)", ("core_line_ps_per_mv", "model_line_ps_per_mv"), "{:.3f}"),
         ("tau transistors / model (ns)", ("tau_transistors_ns", "tau_model_ns"), "{:.2f}"),
         ("step_err (%)", ("step_err_pct",), "{:.1f}")]


def die(msg):
    sys.exit(f"loopdetail: {msg}")


def point(folder):
    """Figures of one loop run, name -> value, and its CPU minutes."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        die(f"no {path}")
    text = open(path, errors="replace").read()
    figs = {}
    for k, v in LINE.findall(text):
        try:
            figs[k] = float(v)
        except ValueError:
            continue
    cpu = CPU.findall(text)
    if not cpu:
        die(f"{path}: no '# cpu in all' line")
    return figs, float(cpu[-1])


def cell(figs, key, fmt, where):
    if key not in figs:
        die(f"{where}: no {key}")
    return fmt.format(figs[key])


def points(spec):
    ldir = os.path.join(spec, "loop")
    if not os.path.isdir(ldir):
        die(f"no loop runs in {ldir}")
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs = []
    for name in os.listdir(ldir):
        m = FOLDER.match(name)
        if m:
            runs.append((order[m.group(1)], -float(m.group(2)), m.group(1), float(m.group(2)), name))
    if not runs:
        die(f"{ldir}: no run folder named CORNER_fin_F")
    return [(c, f, os.path.join(ldir, n)) for _, _, c, f, n in sorted(runs)]


def tables(spec):
    out = ["| corner, input | " + " | ".join(h for h, _, _ in LOOP) + " | CPU (min) |",
           "|---" * (len(LOOP) + 2) + "|"]
    rows2 = ["| corner, input | " + " | ".join(h for h, _, _ in MODEL) + " |", "|---" * (len(MODEL) + 1) + "|"]
    for corner, fin, folder in points(spec):
        figs, cpu = point(folder)
        where = f"{corner} {fin / 1e9:.1f} GHz"
        out.append(f"| {corner}, {fin / 1e9:.1f} GHz | " + " | ".join(cell(figs, k, f, where) for _, k, f in LOOP)
                   + f" | {cpu:.1f} |")
        rows2.append(f"| {corner}, {fin / 1e9:.1f} GHz | "
                     + " | ".join(" / ".join(cell(figs, k, f, where) for k in ks) for _, ks, f in MODEL) + " |")
    return "\n".join(out) + "\n\n" + "\n".join(rows2)


if __name__ == "__main__":
    print(tables(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haktap/spec"))
