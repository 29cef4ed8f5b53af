#!/usr/bin/env python3
"""Logic bench: self-checking cases of the logic closed around the loop model, and the Icarus reset test."""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
MODEL = os.path.join(ROOT, "build", "model", "haktap_model")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import fit  # noqa: E402
SETS = ("tt", "madeup_slow", "madeup_fast", "madeup_droop_dn", "madeup_droop_up", "madeup_slow_reset")
RAMP = ("ramp_tt/cold", "ramp_tt/hot")   # one model run's tables at tt 0 and 105 C
# the ramp from 0 to 105 C: a die warms over milliseconds, this takes 20 us (about 0.2 CPU-seconds a case);
# the loop's 1/e time is a few ns, so it tracks both quasi-statically, the short ramp being the harder
RAMP_US = 20
LOCK_N_RESET = 16             # LOCK_N's reset value
HOP_CYCLES = 2 + 8 + 3 + LOCK_N_RESET   # a hop: VCRST, SETTLE, DECIDE and LOCK_N at their reset values, one band
HELD_CYCLES = 400             # logic cycles a clamp flag is held after lock
CTRL, BAND_FORCE, STATUS, LOCK_N, LOSS_N, SETTLE, WAKE_N, ID = range(8)
SEARCH, FORCE, RELOCK, HOP, RESTART = 1, 2, 4, 8, 16


def die(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, what, timeout=120):
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        die(f"{what} timed out")
    except OSError as e:
        die(f"{what} can't start: {e}")
    if p.returncode != 0:
        die(f"{what} failed (exit {p.returncode}): {(p.stderr or p.stdout).strip()[-800:]}")
    return p.stdout


# ---- the tables' figures, for the expected outcomes
class Tables:
    def __init__(self, path):
        with open(path) as f:
            self.p = json.load(f)

    def __getitem__(self, k):
        return self.p[k]

    def delay_ps(self, band, vc):
        ln = self.p["line"][band]
        return fit.interp(vc, ln["vc_v"], ln["delay_ps"])

    def vc_for(self, band, d_ps, scale=1.0):
        """Vc at which the band's delay (times scale) is d_ps, by bisection."""
        lo, hi = self["vc_floor_v"], self["vc_top_v"]
        for _ in range(60):
            m = (lo + hi) / 2
            lo, hi = (m, hi) if self.delay_ps(band, m) * scale > d_ps else (lo, m)
        return (lo + hi) / 2

    def search_band(self, fin, scale=1.0):
        """The band the search accepts: the lowest whose delay at the vc_lo threshold reaches T/2."""
        for b in range(8):
            if self.delay_ps(b, self["th_lo_v"]) * scale >= 1e12 / fin:
                return b
        return None

    def edge_fin(self, b):
        """Input frequency at which band b's delay at the vc_lo threshold is half a period."""
        return 1e12 / self.delay_ps(b, self["th_lo_v"])


# ---- one case: a script for the model, then its checks
class Case:
    def __init__(self, name, tables, fin, script, extra=()):
        self.name, self.tables, self.fin, self.script, self.extra = name, tables, fin, script, list(extra)
        self.checks = []

    def run(self):
        path = os.path.join(WORK, f"case_{self.name}.txt")
        with open(path, "w") as f:
            f.write("40 rst 1\n" + self.script.strip() + "\n")
        return self.parse(run([MODEL, "--params", params(self.tables), "--run", "script", "--fin", f"{self.fin:.6g}",
                               "--script", path] + self.extra, f"case {self.name}"))

    def parse(self, out):
        with open(os.path.join(WORK, f"case_{self.name}.out"), "w") as f:
            f.write(out)
        self.vals, self.probes, self.reads = {}, {}, []
        for l in out.splitlines():
            m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", l)
            if m:
                self.vals[m.group(1)] = float(m.group(2))
            elif l.startswith("probe ") or l.startswith("final "):
                words = l.split()
                tag = words[1] if words[0] == "probe" else "final"
                self.probes[tag] = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
            elif l.startswith("read "):
                self.reads.append({k: float(v) for k, v in (w.split("=") for w in l.split()[1:])})
        return self

    def v(self, key):
        if key not in self.vals:
            die(f"case {self.name}: the model printed no {key}")
        return self.vals[key]

    def probe(self, tag):
        if tag not in self.probes:
            die(f"case {self.name}: no probe {tag}")
        return self.probes[tag]

    def read(self, addr, n=0):
        r = [x["value"] for x in self.reads if x["addr"] == addr]
        if len(r) <= n:
            die(f"case {self.name}: no read {n} of register {addr}")
        return int(r[n])

    def check(self, what, ok):
        self.checks.append((what, bool(ok)))

    def ticks_path(self):
        return os.path.join(WORK, f"case_{self.name}_ticks.csv")

    def ticks(self):
        """The model's logic clock edges (--ticks): time, the clamp flags given, locked and lost after the edge."""
        path = self.ticks_path()
        try:
            with open(path) as f:
                lines = f.read().split()
        except OSError:
            die(f"case {self.name}: the model wrote no {path}")
        if not lines or lines[0] != "t_ns,clamp_lo,clamp_hi,locked,lost":
            die(f"case {self.name}: {path} lacks its header")
        out = []
        for n, l in enumerate(lines[1:], 2):
            try:
                t, *flags = l.split(",")
                row = (float(t),) + tuple(int(x) for x in flags)
            except ValueError:
                row = ()
            if len(row) != 5:
                die(f"case {self.name}: {path} line {n} is garbled")
            out.append(row)
        return out


def params(tables):
    return os.path.join(WORK, f"params_{tables.replace('/', '_')}.json")


class RampCase(Case):
    """The model's temperature ramp after lock, from the cold tables to the hot ones (no script)."""
    def __init__(self, name, fin, hop):
        super().__init__(name, "ramp_tt", fin, "", ["--hop"] if hop else [])

    def run(self):
        return self.parse(run([MODEL, "--params", params(RAMP[0]), "--params-hot", params(RAMP[1]), "--run", "ramp",
                               "--fin", f"{self.fin:.6g}", "--ramp-us", str(RAMP_US),
                               "--trace", os.path.join(WORK, f"case_{self.name}.csv")] + self.extra, f"case {self.name}"))

    def summary(self):
        v = self.v
        s = (f"#   largest |error| during the ramp {v('ramp_err_ps'):.3f} ps ({v('ramp_err_locked_ps'):.3f} ps while "
             f"locked); lock held {v('lock_held'):.0f} (lost never rose); drift {v('drift'):.0f}")
        if v("drift"):
            s += f" at {v('drift_temp_c'):.1f} C, Vc {v('drift_vc_v'):.4f} V"
        s += f"; band {v('band_before'):.0f} before, {v('band_after'):.0f} after"
        if v("unlocks"):
            s += f"; locked again after {v('relock_cycles'):.0f} logic cycles ({v('relock_ns'):.0f} ns)"
        return s


def lock_checks(c, band):
    c.check(f"locked", c.v("locked") == 1)
    c.check(f"band {band} (got {c.v('band'):.0f})", c.v("band") == band)
    c.check(f"final error {c.v('err_ps'):.2f} ps under 3 ps", abs(c.v("err_ps")) < 3)
    c.check("no cal_fail", c.v("cal_fail") == 0)


def ramp_cases():
    """Temperature ramp after lock (DR-4): locked at 0 C just above the long-delay guard, then warmed to 105 C
    with every table blended linearly in temperature between the two fits of one model run (an approximation
    between two measured ends). Low in the range the line is faster hot at a fixed Vc, so warming pulls Vc
    down through th_lo: drift rises; with hop the logic steps one band up and relocks."""
    cold, hot = (Tables(params(t)) for t in RAMP)
    out = []
    b = next((k for k in range(8) if 3.2e9 <= cold.edge_fin(k) * 1.03 <= 4.8e9), None)
    if b is None:
        die("no band edge of tests/cases/ramp_tt/cold lies inside 3.2-4.8 GHz")
    fin = cold.edge_fin(b) * 1.03                        # 3 % over band b's edge: Vc a few mV above th_lo at 0 C
    half, v_hot = 1e12 / fin, hot.vc_for(b, 1e12 / fin)
    holds = hot.delay_ps(b, hot["vc_floor_v"]) > half   # band b still reaches T/2 above vc_floor at 105 C
    guards = sorted((cold["th_lo_v"], hot["th_lo_v"]))
    for hop in (False, True):
        c = RampCase(f"ramp_hop_{'on' if hop else 'off'}", fin, hop)
        def expect(c, hop=hop):
            c.check(f"locked at 0 C in band {b} (got {c.v('band_before'):.0f})", c.v("band_before") == b)
            c.check(f"the tables put band {b}'s lock at 105 C ({v_hot:.4f} V) below th_lo ({hot['th_lo_v']:.4f} V)",
                    v_hot < hot["th_lo_v"])
            c.check("drift", c.v("drift") == 1)
            at = (f"Vc {c.v('drift_vc_v'):.4f} V, guard {c.v('drift_guard_v'):.4f} V" if c.v("drift") == 1
                  else "no drift")
            c.check(f"drift where Vc crossed th_lo ({at})", c.v("drift") == 1
                    and guards[0] - 1e-6 <= c.v("drift_guard_v") <= guards[1] + 1e-6
                    and abs(c.v("drift_vc_v") - c.v("drift_guard_v")) <= 1e-3)
            c.check(f"largest |error| while locked {c.v('ramp_err_locked_ps'):.2f} ps under 3 ps",
                    c.v("ramp_err_locked_ps") < 3)
            c.check("no cal_fail", c.v("cal_fail") == 0)
            if not hop:
                c.check(f"band kept (got {c.v('band_after'):.0f})", c.v("hops") == 0 and c.v("band_after") == b)
                c.check(f"lock {'held' if holds else 'lost'} as the tables say (band {b} at vc_floor, 105 C: "
                        f"{hot.delay_ps(b, hot['vc_floor_v']):.1f} ps against T/2 {half:.1f} ps)",
                        c.v("lock_held") == holds and c.v("locked") == holds)
            else:
                c.check(f"one band up, to the band the search takes at 105 C (got {c.v('band_after'):.0f})",
                        c.v("hops") == 1 and c.v("band_after") == b + 1 == hot.search_band(fin))
                c.check("lost never rose", c.v("lost") == 0)
                c.check(f"locked again within {HOP_CYCLES} logic cycles (took {c.v('relock_cycles'):.2f})",
                        c.v("locked") == 1 and c.v("relocked") == 1 and c.v("relock_cycles") <= HOP_CYCLES + 0.01)
                c.check(f"final error {c.v('err_ps'):.2f} ps under 3 ps", abs(c.v("err_ps")) < 3)
        c.expect = expect
        out.append(c)
    return out


def held_clamp_case(tt, side):
    fin, b = 4.0e9, tt.search_band(4.0e9)
    half, t_logic = 1e12 / fin, 32e9 / fin
    lo = side == "lo"
    edge = tt["vc_floor_v"] if lo else tt["vc_top_v"]
    s = (half + (-10 if lo else 10)) / tt.delay_ps(b, edge)   # 10 ps short of T/2 on vc_floor, over on vc_top
    t_rel = 1500 + HELD_CYCLES * t_logic
    c = Case(f"loss_clamp_held_{side}", "tt", fin,
             f"1500 probe pre\n1500 dscale {s:.5f}\n3000 probe held\n{t_rel:.0f} dscale 1\n{t_rel + 1500:.0f} end")
    c.extra = ["--ticks", c.ticks_path()]
    flag = 1 if lo else 2

    def expect(c):
        c.check("locked before", c.probe("pre")["locked"] == 1)
        c.check("lost", c.v("lost") == 1)
        h = c.probe("held")
        on = h["vc_v"] <= tt["vc_floor_v"] + 1e-3 if lo else h["vc_v"] >= tt["vc_top_v"] - 1e-3
        c.check(f"Vc on vc_{'floor' if lo else 'top'} while held ({h['vc_v']:.4f} V)", on)
        c.check(f"error {h['err_ps']:.1f} ps inside the window, neither early nor late",
                0 < (-1 if lo else 1) * h["err_ps"] < 20 and h["early"] == 0 and h["late"] == 0)
        k = c.ticks()
        i = next((n for n, x in enumerate(k) if x[0] >= 1500 and x[4]), None)
        if i is None:
            c.check("lost rose after the step", False)
            return
        j = i
        while j < len(k) and k[j][flag]:
            j += 1
        held = k[i:j]
        c.check(f"clamp_{side} held {len(held)} logic cycles after the loss, at least {HELD_CYCLES - 20}",
                len(held) >= HELD_CYCLES - 20)
        n_on = sum(x[3] for x in held)
        c.check(f"locked high on {n_on} of the {len(held)} cycles with clamp_{side} held after the loss, on none",
                n_on == 0)
        back = next((n for n in range(j, len(k)) if k[n][3]), None)
        if back is None:
            c.check(f"locked again after clamp_{side} fell", False)
        else:
            n_back = round((k[back][0] - k[j][0]) / t_logic)
            c.check(f"locked again {n_back} logic cycles after clamp_{side} fell, at least LOCK_N ({LOCK_N_RESET})",
                    n_back >= LOCK_N_RESET)
        lock_checks(c, b)
    c.expect = expect
    return c


def cases(tt):
    out = []
    th_lo, th_hi = tt["th_lo_v"], tt["th_hi_v"]

    # cold lock at the three input frequencies
    for fin in (3.2e9, 4.0e9, 4.8e9):
        c = Case(f"cold_{fin / 1e9:.1f}GHz", "tt", fin, "3000 probe end\n3000 end")
        c.expect = lambda c, fin=fin: (lock_checks(c, tt.search_band(fin)),
                                       c.check(f"cold lock {c.v('cold_lock_us'):.3f} us within 2.5 us", c.v("cold_lock_us") <= 2.5),
                                       c.check("no lost", c.v("lost") == 0),
                                       c.check("neither early nor late in lock", c.probe("end")["early"] == 0 and c.probe("end")["late"] == 0),
                                       c.check("early seen in band 0 at vc_top (DR-1)", c.v("early_1") > 0))
        out.append(c)

    # every band edge, from either side (DR-2): the final band is the right one, the error under 3 ps
    for b in range(7):
        for side, k in (("above", 1.03), ("below", 0.97)):
            fin = tt.edge_fin(b) * k
            c = Case(f"edge_{b}{b + 1}_{side}", "tt", fin, "8000 end")
            c.expect = lambda c, fin=fin: lock_checks(c, tt.search_band(fin))
            out.append(c)

    # the slowest Vc reset the two cycles of VCRST allow (R4-2): each reset ends within 1 % of the range
    # below vc_top, the search takes the band the tables give, and cold lock keeps half its limit; cold lock at
    # three inputs and the edges of bands 0 and 1 that fall inside 3.2-4.8 GHz
    rst = [(f"slow_reset_cold_{fin / 1e9:.1f}GHz", fin, "3000 end") for fin in (3.2e9, 4.0e9, 4.8e9)]
    rst += [(f"slow_reset_edge_{b}{b + 1}_{side}", tt.edge_fin(b) * k, "8000 end")
            for b in (0, 1) for side, k in (("above", 1.03), ("below", 0.97)) if 3.2e9 <= tt.edge_fin(b) * k <= 4.8e9]
    for name, fin, script in rst:
        c = Case(name, "madeup_slow_reset", fin, script)
        c.expect = lambda c, fin=fin: (lock_checks(c, tt.search_band(fin)),
                                       c.check(f"Vc {c.v('vcrst_short_pct'):.2f} % of the range short of vc_top as "
                                               "vcrst falls, at most 1 %", c.v("vcrst_short_pct") <= 1.0),
                                       c.check(f"cold lock {c.v('cold_lock_us'):.3f} us within 1.25 us",
                                               c.v("cold_lock_us") <= 1.25))
        out.append(c)

    # calibration that can't succeed (the architecture, section 4)
    c = Case("cal_fail_slow_band0", "madeup_slow", 4.8e9, "3000 end")
    c.expect = lambda c: (c.check("cal_fail", c.v("cal_fail") == 1), c.check("band 0", c.v("band") == 0),
                          c.check("not locked", c.v("locked") == 0), c.check("late seen", c.v("late_1") > 0))
    out.append(c)
    c = Case("cal_fail_fast_band7", "madeup_fast", 3.2e9, "4000 end")
    c.expect = lambda c: (c.check("cal_fail", c.v("cal_fail") == 1), c.check("band 7", c.v("band") == 7),
                          c.check("not locked", c.v("locked") == 0), c.check("early seen", c.v("early_1") > 0))
    out.append(c)

    # loss of lock: a phase jump the loop can't take back (the line's delay steps), both ways (DR-1 signs)
    for name, s, sig in (("slow", 2.0, "late"), ("fast", 0.5, "early")):
        other = "early" if sig == "late" else "late"
        c = Case(f"loss_jump_{name}", "tt", 4.0e9, f"1500 probe pre\n1500 dscale {s}\n2500 probe post\n2500 end")
        c.expect = lambda c, sig=sig, other=other: (
            c.check("locked before", c.probe("pre")["locked"] == 1), c.check("lost", c.v("lost") == 1),
            c.check("not locked", c.v("locked") == 0), c.check(f"{sig} after the jump", c.probe("post")[sig] == 1),
            c.check(f"no {other} after the jump", c.probe("post")[other] == 0))
        out.append(c)
    # ... with relock_on_loss: the search runs again and locks in the band the slower line needs; lost is w1c
    s = 1.5
    c = Case("loss_jump_relock", "tt", 4.0e9,
             f"100 write {CTRL} {SEARCH | RELOCK}\n1500 dscale {s}\n4500 read {STATUS}\n4500 write {STATUS} 2\n"
             f"4600 read {STATUS}\n4600 end")
    c.expect = lambda c, s=s: (lock_checks(c, tt.search_band(4.0e9, s)),
                               c.check("lost set", c.read(STATUS, 0) & 2), c.check("lost cleared by writing 1", not c.read(STATUS, 1) & 2),
                               c.check("late seen after the jump", c.v("late_1") > 0))
    out.append(c)
    # a charge kick gives a short phase jump: the loop takes it back before LOSS_N cycles
    b = tt.search_band(4.0e9)
    v_lock = tt.vc_for(b, 1e12 / 4.0e9)
    kdl = (tt.delay_ps(b, v_lock - 0.005) - tt.delay_ps(b, v_lock + 0.005)) / 0.01
    kick = min(1.5 * (1e12 / 4.0e9 / 9 + 2) / kdl, tt["vc_top_v"] - 0.002 - v_lock)   # 1.5 x early's T/18
    c = Case("phase_kick_recovers", "tt", 4.0e9, f"1500 probe pre\n1500 kick {kick * 1e3:.2f}\n1510 probe kick\n2500 end")
    c.expect = lambda c: (c.check("early seen after the kick", c.probe("kick")["n_early"] > c.probe("pre")["n_early"]),
                          c.check("not lost", c.v("lost") == 0), lock_checks(c, tt.search_band(4.0e9)))
    out.append(c)

    # Vc held on a clamp with the phase error inside the window: lost from the clamp flag alone (R2-2)
    fin, b = 4.0e9, tt.search_band(4.0e9)
    s = (1e12 / fin + 10) / tt.delay_ps(b, tt["vc_top_v"])
    c = Case("loss_clamp", "tt", fin, f"1500 probe pre\n1500 dscale {s:.5f}\n3000 probe post\n3000 end")
    c.expect = lambda c: (c.check("locked before", c.probe("pre")["locked"] == 1), c.check("lost", c.v("lost") == 1),
                          c.check("Vc on the clamp", c.v("vc_v") >= tt["vc_top_v"] - 1e-3),
                          c.check(f"error {c.v('err_ps'):.1f} ps inside the window", 0 < c.v("err_ps") < 20),
                          c.check("neither early nor late", c.probe("post")["early"] == 0 and c.probe("post")["late"] == 0))
    out.append(c)

    # a clamp flag held LOSS_N cycles after lock with the phase inside the window, as when the input moves
    # beyond the band's reach (the line's delay steps here): lost rises, locked stays low for as long as the
    # flag is held, and returns LOCK_N in-window cycles after the flag is released (R2-2)
    out += [held_clamp_case(tt, side) for side in ("lo", "hi")]

    # drift after lock (DR-4): the line's delay ramps until Vc passes a guard; with hop, one band and relock
    vc0 = tt.vc_for(b, 1e12 / fin)
    for name, ctrl, target, step in (("nohop", SEARCH, (th_hi + tt["vc_top_v"]) / 2, 0),
                                     ("hop_down", SEARCH | HOP, (th_hi + tt["vc_top_v"]) / 2, -1),
                                     ("hop_up", SEARCH | HOP, (th_lo + tt["vc_floor_v"]) / 2, 1)):
        s = tt.delay_ps(b, vc0) / tt.delay_ps(b, target)
        c = Case(f"drift_{name}", "tt", fin, f"100 write {CTRL} {ctrl}\n1500 dramp {s:.5f} 2000\n5000 end")
        c.expect = lambda c, step=step, b=b: (c.check("drift", c.v("drift") == 1), c.check("not lost", c.v("lost") == 0),
                                         lock_checks(c, b + step))
        out.append(c)

    out += ramp_cases()

    # standby during the search and during lock: the band code kept, the search or lock resumed
    c = Case("standby_search", "tt", 3.2e9, "200 stby 1\n300 probe s1\n5300 probe s2\n5300 stby 0\n8000 end")
    c.expect = lambda c: (c.check("asleep", c.probe("s1")["asleep"] == 1 and c.probe("s1")["awake"] == 0),
                          c.check("searching when put to sleep", c.probe("s1")["searching"] == 1),
                          c.check("band kept in standby", c.probe("s1")["band"] == c.probe("s2")["band"]),
                          lock_checks(c, tt.search_band(3.2e9)))
    out.append(c)
    c = Case("standby_lock", "tt", 4.8e9, "1500 probe pre\n1500 stby 1\n1600 probe s1\n11600 probe s2\n11600 stby 0\n13500 end")
    c.expect = lambda c: (c.check("locked before", c.probe("pre")["locked"] == 1),
                          c.check("asleep", c.probe("s1")["asleep"] == 1 and c.probe("s1")["awake"] == 0),
                          c.check("band kept in standby", c.probe("s2")["band"] == c.probe("pre")["band"]),
                          c.check("no lost", c.v("lost") == 0), lock_checks(c, c.probe("pre")["band"]),
                          c.check("phase back within 1 ps", c.v("wake_settled") == 1),
                          c.check(f"within 100 ns of wake", c.v("wake_settled") == 1 and c.v("wake_settle_ns") <= 100))
    out.append(c)
    # the same with a div2 that restarts in the other parity: the check on the old ckin/2 grid must see it (R2-3)
    c = Case("standby_div2_slip_seen", "tt", 4.8e9, "1500 stby 1\n11600 stby 0\n13500 end", ["--div2-slip"])
    c.expect = lambda c: c.check("phase off the old grid after wake", c.v("wake_settled") == 0)
    out.append(c)

    # wake with Vc beside each guard and hop set: the drooped Vc passes the guard, no hop (R2-4)
    for name, tset, guard, beyond in (("lo", "madeup_droop_dn", lambda t: t["th_lo_v"] + 0.004, lambda v, t: v < t["th_lo_v"]),
                                      ("hi", "madeup_droop_up", lambda t: t["th_hi_v"] - 0.004, lambda v, t: v > t["th_hi_v"])):
        ts = Tables(os.path.join(WORK, f"params_{tset}.json"))
        vlock = guard(ts)
        # the lowest band the search takes with its lock point there (the band below missing by 2 %),
        # at an input inside 3.2-4.8 GHz
        band = next((k for k in range(8)
                     if (k == 0 or ts.delay_ps(k - 1, ts["th_lo_v"]) < 0.98 * ts.delay_ps(k, vlock))
                     and 3.2e9 <= 1e12 / ts.delay_ps(k, vlock) <= 4.8e9), None)
        if band is None:
            die(f"no band locks beside the {name} guard at 3.2-4.8 GHz in tests/cases/{tset}")
        fin = 1e12 / ts.delay_ps(band, vlock)
        c = Case(f"wake_guard_{name}", tset, fin,
                 f"100 write {CTRL} {SEARCH | HOP}\n2500 probe pre\n2500 stby 1\n12600 probe s2\n12600 stby 0\n14500 end")
        c.expect = lambda c, band=band, beyond=beyond, ts=ts: (
            c.check(f"locked in band {band} before", c.probe("pre")["locked"] == 1 and c.probe("pre")["band"] == band),
            c.check("Vc past the guard at wake", beyond(c.probe("s2")["vc_v"], ts)),
            c.check("no drift flag, no hop", c.v("drift") == 0), lock_checks(c, band),
            c.check("within 100 ns of wake", c.v("wake_settled") == 1 and c.v("wake_settle_ns") <= 100))
        out.append(c)

    # register writes and reads; force_band and restart
    reads = "".join(f"100 read {a}\n" for a in range(8))
    # a forced band other than the search's, one that still reaches half a period
    b = tt.search_band(4.0e9)
    fb = b + 1 if tt.delay_ps(b + 1, tt["vc_top_v"]) < 0.98 * 1e12 / 4.0e9 else b - 1
    writes = f"200 write {LOCK_N} 20\n300 write {LOSS_N} 6\n400 write {SETTLE} 10\n500 write {WAKE_N} 12\n600 write {BAND_FORCE} {fb}\n"
    back = "".join(f"700 read {a}\n" for a in (LOCK_N, LOSS_N, SETTLE, WAKE_N, BAND_FORCE))
    c = Case("registers", "tt", 4.0e9, reads + writes + back + f"3000 read {STATUS}\n3000 write {ID} 0\n3100 read {ID}\n"
             f"3100 write {CTRL} {SEARCH | FORCE | RESTART}\n3200 read {CTRL}\n3200 probe restarted\n6000 end")
    def regs(c):
        for a, v in ((CTRL, 1), (BAND_FORCE, 0), (LOCK_N, LOCK_N_RESET), (LOSS_N, 4), (SETTLE, 8), (WAKE_N, 16), (ID, 0x48)):
            c.check(f"register {a} resets to {v}", c.read(a, 0) == v)
        for n, (a, v) in enumerate(((LOCK_N, 20), (LOSS_N, 6), (SETTLE, 10), (WAKE_N, 12), (BAND_FORCE, fb))):
            c.check(f"register {a} reads back {v}", c.read(a, 1) == v)
        c.check("STATUS at reset: searching", c.read(STATUS, 0) == 16)
        st = c.read(STATUS, 1)
        c.check("STATUS: locked, band in [7:5]", (st & 1) == 1 and (st >> 5) == tt.search_band(4.0e9))
        c.check("ID read-only", c.read(ID, 1) == 0x48)
        c.check("restart reads 0", c.read(CTRL, 1) == SEARCH | FORCE)
        c.check(f"forced band {fb} taken", c.probe("restarted")["band"] == fb)
        lock_checks(c, fb)
    c.expect = regs
    out.append(c)

    # reset in mid-operation: in lock and during the search
    for name, t0 in (("lock", 1500), ("search", 150)):
        c = Case(f"reset_in_{name}", "tt", 4.0e9, f"{t0} probe pre\n{t0} rst 0\n{t0 + 1} probe r\n{t0 + 60} rst 1\n{t0 + 3000} end")
        c.expect = lambda c: (c.check("reset state: band 0, vcrst, no pfd_en, no flags",
                                      c.probe("r")["band"] == 0 and c.probe("r")["vcrst"] == 1 and c.probe("r")["pfd_en"] == 0
                                      and c.probe("r")["locked"] == 0 and c.probe("r")["awake"] == 1),
                              lock_checks(c, tt.search_band(4.0e9)))
        out.append(c)
    return out


def reset_test():
    """The rtl's Icarus reset test; its reset_unknown line is passed on."""
    tb = os.path.join(ROOT, "tests", "logic", "reset_tb.sv")
    if not os.path.isfile(tb):
        die("tests/logic/reset_tb.sv is missing")
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    exe = os.path.join(WORK, "reset")
    run(["iverilog", "-g2012", "-o", exe, tb] + rtl, "iverilog")
    out = run(["vvp", exe], "vvp")
    m = re.findall(r"^reset_unknown = (\d+)\s*$", out, re.M)
    if len(m) != 1:
        die("the reset test printed no reset_unknown line")
    return int(m[0])


def main():
    os.makedirs(WORK, exist_ok=True)
    run(["make", "-s", "-C", "model"], "model build", timeout=300)
    for s in SETS + RAMP:
        run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), os.path.join(CASES, s), params(s)],
            f"fit of tests/cases/{s}")
    tt = Tables(params("tt"))
    failures = 0
    for c in cases(tt):
        c.run()
        c.expect(c)
        bad = [w for w, ok in c.checks if not ok]
        failures += len(bad)
        print(f"# {c.name} ({c.fin / 1e9:.3f} GHz, {c.tables}): {len(c.checks) - len(bad)}/{len(c.checks)} checks"
              + (f"; failed: {'; '.join(bad)}" if bad else ""))
        if isinstance(c, RampCase):
            print(c.summary())
    unknown = reset_test()
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    main()
