"""build/model/haktap_model: its measurements (tau, settle time, worst-of pick) and its refusals."""
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "haktap_model")
TT = os.path.join(ROOT, "tests", "cases", "standin")
T_REF = 1 / 2.4e9  # a reference period (s)


def setUpModule():
    global TMP, PARAMS
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], check=True)
    TMP = tempfile.mkdtemp()
    PARAMS = os.path.join(TMP, "tt.json")
    subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), TT, PARAMS], check=True,
                   capture_output=True)


def model(*args):
    p = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    return p.returncode, vals


def trace(name, ts, es, header="cycle,time_ns,error_ps"):
    path = os.path.join(TMP, name)
    with open(path, "w") as f:
        f.write(header + "\n" + "".join(f"{k},{t * 1e9:.6f},{e * 1e12:.6f}\n" for k, (t, e) in enumerate(zip(ts, es))))
    return path


def decay(tau, e0, final=0.0, n=120, plateau=0, t_start=0.0):
    ts = [t_start + k * T_REF for k in range(n)]
    es = [final + e0 * math.exp(-max(0.0, t - ts[plateau]) / tau) for t in ts]
    return ts, es


class TauTest(unittest.TestCase):
    def tau(self, ts, es, *extra):
        rc, v = model("--tau-of", trace("tau.csv", ts, es), *extra)
        self.assertEqual(rc, 0)
        return v["tau_ns"] * 1e-9

    def test_known_tau(self):
        for tau in (3e-9, 6e-9):
            with self.subTest(tau=tau):
                self.assertAlmostEqual(self.tau(*decay(tau, 15e-12)), tau, delta=0.02 * tau)

    def test_towards_a_final_value_either_sign(self):
        for e0, final in ((15e-12, 1e-12), (-15e-12, 1e-12), (15e-12, -1e-12)):
            with self.subTest(e0=e0, final=final):
                self.assertAlmostEqual(self.tau(*decay(3e-9, e0, final, n=200)), 3e-9, delta=0.06e-9)

    def test_start_after_a_plateau(self):
        ts, es = decay(3e-9, 15e-12, n=150, plateau=10)
        self.assertAlmostEqual(self.tau(ts, es, "--t0-ns", ts[10] * 1e9 - 0.01), 3e-9, delta=0.06e-9)
        # from the first sample instead, the plateau counts: ten cycles longer
        self.assertAlmostEqual(self.tau(ts, es), 3e-9 + 10 * T_REF, delta=0.06e-9)

    def test_never_settles_fails(self):
        ts = [k * T_REF for k in range(100)]
        # a loop ringing cycle by cycle (a near 2) never comes within 1/e of its mean
        rc, _ = model("--tau-of", trace("ring.csv", ts, [10e-12 * (-1) ** k for k in range(100)]))
        self.assertNotEqual(rc, 0)

    def test_garbled_or_missing_fails(self):
        ts, es = decay(3e-9, 15e-12)
        good = trace("g.csv", ts, es)
        with open(good) as f:
            text = f.read().splitlines()
        bad = {"header": "time,error\n" + "\n".join(text[1:]),
               "word": "\n".join(text[:5] + ["5,2.1,abc"] + text[6:]),
               "short row": "\n".join(text[:5] + ["5,2.1"] + text[6:]),
               "time back": "\n".join(text[:5] + ["5,0.0,1.0"] + text[6:]),
               "empty": ""}
        for what, body in bad.items():
            with self.subTest(what=what):
                path = os.path.join(TMP, "bad.csv")
                with open(path, "w") as f:
                    f.write(body + "\n")
                rc, v = model("--tau-of", path)
                self.assertNotEqual(rc, 0)
                self.assertNotIn("tau_ns", v)
        rc, _ = model("--tau-of", os.path.join(TMP, "nothing.csv"))
        self.assertNotEqual(rc, 0)


class SettleTest(unittest.TestCase):
    def settle(self, ts, es, t_wake):
        rc, v = model("--settle-of", trace("s.csv", ts, es), "--t0-ns", t_wake * 1e9)
        return rc, v.get("settle_ns", float("nan")) * 1e-9

    def test_known_settle(self):
        # 10 ps decaying with 5 ns: within 1 ps after 5 ln 10 = 11.5 ns, the first cycle after that counts
        for sign in (1, -1):
            with self.subTest(sign=sign):
                ts = [k * T_REF for k in range(2000)]
                t_w = 2e-9
                es = [sign * 10e-12 * math.exp(-(t - t_w) / 5e-9) if t >= t_w else 0.0 for t in ts]
                rc, s = self.settle(ts, es, t_w)
                self.assertEqual(rc, 0)
                self.assertGreaterEqual(s, 5e-9 * math.log(10))
                self.assertLess(s, 5e-9 * math.log(10) + T_REF)

    def test_must_stay_settled(self):
        ts = [k * T_REF for k in range(2000)]
        es = [10e-12 * math.exp(-t / 5e-9) for t in ts]
        es[300] = 2e-12  # a later excursion: settled only after it
        rc, s = self.settle(ts, es, 0.0)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(s, ts[301], delta=1e-13)

    def test_not_settled_fails(self):
        ts = [k * T_REF for k in range(2000)]
        rc, _ = self.settle(ts, [3e-12] * 2000, 0.0)
        self.assertNotEqual(rc, 0)
        # settled too late to be held for long: fails too
        es = [3e-12] * 1900 + [0.0] * 100
        rc, _ = self.settle(ts, es, 0.0)
        self.assertNotEqual(rc, 0)


class RunTest(unittest.TestCase):
    def test_worst_of_in_both_orders(self):
        rc1, a = model("--params", PARAMS, "--run", "cold", "--fin", "3.2e9")
        rc2, b = model("--params", PARAMS, "--run", "cold", "--fin", "4.8e9")
        rc3, ab = model("--params", PARAMS, "--run", "cold", "--fin", "3.2e9,4.8e9")
        rc4, ba = model("--params", PARAMS, "--run", "cold", "--fin", "4.8e9,3.2e9")
        self.assertEqual((rc1, rc2, rc3, rc4), (0, 0, 0, 0))
        self.assertNotEqual(a["cold_lock_us"], b["cold_lock_us"])
        worst = max(a["cold_lock_us"], b["cold_lock_us"])
        self.assertEqual(ab["cold_lock_us"], worst)
        self.assertEqual(ba["cold_lock_us"], worst)
        self.assertEqual(ab["band"], ba["band"])

    def test_step_tau_against_first_order(self):
        # tau = T / -ln(1 - a), a = Kdl I_up / C from the tables at the lock point (band 1, 4.8 GHz)
        with open(PARAMS) as f:
            p = json.load(f)
        ln, pu = p["line"][1], p["pump"][1]
        vs, ds = ln["vc_v"], ln["delay_ps"]
        target = 1e12 / 4.8e9
        k = next(i for i in range(len(ds) - 1) if ds[i] >= target >= ds[i + 1])
        v_lock = vs[k] + (target - ds[k]) * (vs[k + 1] - vs[k]) / (ds[k + 1] - ds[k])
        kdl = (ds[k] - ds[k + 1]) / (vs[k + 1] - vs[k]) * 1e-12
        i_up = pu["i_up_ua"][k] + (v_lock - pu["vc_v"][k]) / (pu["vc_v"][k + 1] - pu["vc_v"][k]) * (
            pu["i_up_ua"][k + 1] - pu["i_up_ua"][k])
        a = kdl * i_up * 1e-6 / p["c_loop_f"]
        expect = (2 / 4.8e9) / -math.log(1 - a)
        for dv in (-0.015, 0.015):
            with self.subTest(dv=dv):
                rc, v = model("--params", PARAMS, "--run", "step", "--fin", "4.8e9", "--band", 1, "--vc", v_lock + dv,
                              "--trace", os.path.join(TMP, "step.csv"))
                self.assertEqual(rc, 0)
                self.assertAlmostEqual(v["tau_ns"] * 1e-9, expect, delta=0.15 * expect)

    def test_refuses_vc_outside_table(self):
        with open(PARAMS) as f:
            p = json.load(f)
        for vc in (p["vc_floor_v"] - 0.005, p["vc_top_v"] + 0.005):
            with self.subTest(vc=vc):
                rc, v = model("--params", PARAMS, "--run", "step", "--fin", "4.8e9", "--band", 1, "--vc", vc)
                self.assertEqual(rc, 3)
                self.assertNotIn("tau_ns", v)

    def test_standby_without_hold_table_fails(self):
        with open(PARAMS) as f:
            p = json.load(f)
        del p["hold"]
        path = os.path.join(TMP, "nohold.json")
        with open(path, "w") as f:
            json.dump(p, f)
        rc, v = model("--params", path, "--run", "step", "--fin", "4.8e9", "--band", 1, "--vc", p["th_lo_v"] + 0.02)
        self.assertEqual(rc, 0)                           # no standby: runs
        rc, v = model("--params", path, "--run", "wake", "--fin", "4.8e9")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("wake_settle_ns", v)

    def test_one_band_params_refuse_the_others(self):
        with open(PARAMS) as f:
            p = json.load(f)
        for b in range(8):
            if b != 2:
                p["line"][b] = p["pump"][b] = None
        del p["early_offset_ps"], p["late_offset_ps"]
        path = os.path.join(TMP, "band2.json")
        with open(path, "w") as f:
            json.dump(p, f)
        vc = p["th_lo_v"] + 0.02
        rc, v = model("--params", path, "--run", "step", "--fin", "4.8e9", "--band", 2, "--vc", vc)
        self.assertEqual(rc, 0)
        self.assertIn("tau_ns", v)
        rc, v = model("--params", path, "--run", "step", "--fin", "4.8e9", "--band", 1, "--vc", vc)
        self.assertEqual(rc, 3)
        self.assertNotIn("tau_ns", v)
        rc, v = model("--params", path, "--run", "cold", "--fin", "4.8e9")    # the logic needs the samplers
        self.assertNotEqual(rc, 0)
        self.assertNotIn("cold_lock_us", v)

    def test_logic_without_vcrst_time_fails(self):
        # the Vc reset's time is measured (R4-2): params without it run the step, never the logic
        with open(PARAMS) as f:
            p = json.load(f)
        del p["vcrst_tau_ns"]
        path = os.path.join(TMP, "novcrst.json")
        with open(path, "w") as f:
            json.dump(p, f)
        rc, v = model("--params", path, "--run", "step", "--fin", "4.8e9", "--band", 1, "--vc", p["th_lo_v"] + 0.02)
        self.assertEqual(rc, 0)
        rc, v = model("--params", path, "--run", "cold", "--fin", "4.8e9")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("cold_lock_us", v)

    def test_slow_reset_leaves_vc_short(self):
        # a reset ten times slower than the stand-in's leaves Vc further short of vc_top as vcrst falls
        with open(PARAMS) as f:
            p = json.load(f)
        path = os.path.join(TMP, "slowrst.json")
        script = os.path.join(TMP, "rst.txt")
        with open(script, "w") as f:
            f.write("40 rst 1\n3000 end\n")
        short = []
        for k in (1, 10):
            p["vcrst_tau_ns"] = 1.4 * k
            with open(path, "w") as f:
                json.dump(p, f)
            rc, v = model("--params", path, "--run", "script", "--fin", "4.8e9", "--script", script)
            self.assertEqual(rc, 0)
            short.append(v["vcrst_short_pct"])
        self.assertLess(short[0], 1.0)
        self.assertGreater(short[1], 10 * short[0])

    def test_bad_params_fail(self):
        path = os.path.join(TMP, "bad.json")
        with open(PARAMS) as f:
            text = f.read()
        for what, body in (("truncated", text[: len(text) // 2]), ("no line", text.replace('"line"', '"lines"'))):
            with self.subTest(what=what):
                with open(path, "w") as f:
                    f.write(body)
                rc, v = model("--params", path, "--run", "cold", "--fin", "4.8e9")
                self.assertNotEqual(rc, 0)
                self.assertNotIn("cold_lock_us", v)
        rc, _ = model("--params", os.path.join(TMP, "none.json"), "--run", "cold")
        self.assertNotEqual(rc, 0)

    def test_wake_parity_slip_seen(self):
        # a div2 restarting in the other parity, by the flag or by the bench's div2_slip: the phase never
        # returns, and the figure is the run after wake less the hold time, a lower bound
        rc, v = model("--params", PARAMS, "--run", "wake", "--fin", "4.8e9")
        self.assertEqual(rc, 0)
        self.assertEqual(v["wake_settled"], 1)
        self.assertLess(v["wake_settle_ns"], 100)
        with open(PARAMS) as f:
            p = json.load(f)
        p["div2_slip"] = 1
        path = os.path.join(TMP, "slip.json")
        with open(path, "w") as f:
            json.dump(p, f)
        for args in (("--params", PARAMS, "--div2-slip"), ("--params", path)):
            with self.subTest(args=args):
                rc, v = model(*args, "--run", "wake", "--fin", "3.2e9,4.8e9")
                self.assertEqual(rc, 0)
                self.assertEqual(v["wake_settled"], 0)
                self.assertEqual(v["wake_settle_ns"], 1200)

    def test_div2_slip_must_be_a_flag(self):
        with open(PARAMS) as f:
            p = json.load(f)
        path = os.path.join(TMP, "slipbad.json")
        for x in (0.5, None):
            with self.subTest(x=x):
                if x is None:
                    del p["div2_slip"]
                else:
                    p["div2_slip"] = x
                with open(path, "w") as f:
                    json.dump(p, f)
                rc, v = model("--params", path, "--run", "wake", "--fin", "4.8e9")
                self.assertNotEqual(rc, 0)
                self.assertNotIn("wake_settle_ns", v)


def servo_params(name, **kw):
    """The stand-in's params with the servo's state: a_s, pulls, range ends (ps), reset time (ns), drift (ps/us)."""
    with open(PARAMS) as f:
        p = json.load(f)
    p["servo"] = dict(dict(a_s=0.03, pull=0.5, p0_pull=-0.25, x_lo_ps=30.0, x_hi_ps=-30.0, rst_tau_ns=1300.0,
                           drift_lo_ps_per_us=0.0, drift_hi_ps_per_us=0.0), **kw)
    path = os.path.join(TMP, name)
    with open(path, "w") as f:
        json.dump(p, f)
    return path


def comments(*args):
    p = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    return p.returncode, [l for l in p.stdout.splitlines() if l.startswith("#")], p.stdout


class ServoTest(unittest.TestCase):
    SCRIPT = "40 rst 1\n4000 end\n"

    def final_vc(self, params, *extra):
        script = os.path.join(TMP, "servo_rst.txt")
        with open(script, "w") as f:
            f.write(self.SCRIPT)
        rc, v = model("--params", params, "--run", "script", "--fin", "4.8e9", "--script", script, *extra)
        self.assertEqual(rc, 0)
        self.assertEqual(v["locked"], 1)
        return v["vc_v"], v["band"]

    def test_servo_end_must_be_picked(self):
        path = servo_params("s_pick.json")
        rc, v = model("--params", path, "--run", "cold", "--fin", "4.8e9")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("cold_lock_us", v)
        rc, v = model("--params", PARAMS, "--run", "cold", "--fin", "4.8e9", "--servo", "lo")   # no servo there
        self.assertNotEqual(rc, 0)
        rc, v = model("--params", PARAMS, "--run", "cold", "--fin", "4.8e9", "--servo-start", "eq")
        self.assertNotEqual(rc, 0)
        for bad in (("--servo", "mid"), ("--servo", "lo", "--servo-start", "half")):
            with self.subTest(bad=bad):
                rc, v = model("--params", path, "--run", "cold", "--fin", "4.8e9", *bad)
                self.assertNotEqual(rc, 0)

    def test_no_pull_changes_nothing(self):
        rc, a = model("--params", PARAMS, "--run", "cold", "--fin", "3.2e9,4.8e9")
        path = servo_params("s_nopull.json", pull=0.0, p0_pull=0.0)
        for end in ("lo", "hi"):
            with self.subTest(end=end):
                rc, b = model("--params", path, "--run", "cold", "--fin", "3.2e9,4.8e9", "--servo", end)
                self.assertEqual(rc, 0)
                self.assertEqual(a["cold_lock_us"], b["cold_lock_us"])
                self.assertEqual(a["band"], b["band"])

    def test_pull_moves_the_lock_point(self):
        # d8b later by pull x: the loop shortens the line by as much, Vc higher by pull x / Kdl at the lock
        vc0, band = self.final_vc(servo_params("s_none.json", pull=0.0, p0_pull=0.0), "--servo", "lo")
        with open(PARAMS) as f:
            ln = json.load(f)["line"][int(band)]
        h = 0.002
        kdl = -(np.interp(vc0 + h, ln["vc_v"], ln["delay_ps"]) - np.interp(vc0 - h, ln["vc_v"], ln["delay_ps"])) / (2 * h)
        for end, x in (("lo", 30.0), ("hi", -30.0)):
            with self.subTest(end=end):
                vc, b = self.final_vc(servo_params("s_pull.json", pull=0.2, p0_pull=-0.1), "--servo", end)
                self.assertEqual(b, band)
                self.assertAlmostEqual(vc - vc0, 0.2 * x / kdl, delta=0.15 * abs(0.2 * x / kdl))

    def test_p0_pull_alone_moves_both_trains(self):
        # both of WS1's edge trains moved alike: d8b keeps its place against p0, so the loop sees nothing
        vc0, _ = self.final_vc(servo_params("s_none.json", pull=0.0, p0_pull=0.0), "--servo", "lo")
        vc, _ = self.final_vc(servo_params("s_p0.json", pull=0.0, p0_pull=-0.3), "--servo", "lo")
        self.assertAlmostEqual(vc, vc0, delta=2e-4)

    def test_settling_follows_a_s(self):
        gaps = []
        for a_s in (0.0005, 0.05):
            rc, lines, out = comments("--params", servo_params("s_as.json", a_s=a_s), "--run", "cold", "--fin", "4.8e9",
                                      "--servo", "lo")
            self.assertEqual(rc, 0)
            m = [re.search(r"([-+0-9.]+) ps short of it as locked rose", l) for l in lines]
            gaps.append(float(next(x for x in m if x).group(1)))
        self.assertGreater(gaps[0], 5.0)
        self.assertLess(abs(gaps[1]), 0.01)

    def test_start_at_equilibrium_is_settled(self):
        rc, lines, out = comments("--params", servo_params("s_eq.json", a_s=0.0005), "--run", "cold", "--fin",
                                  "4.8e9", "--servo", "hi", "--servo-start", "eq")
        self.assertEqual(rc, 0)
        m = [re.search(r"([-+0-9.]+) ps short of it as locked rose", l) for l in lines]
        # the 40 ns of power-up reset and the Vc resets, about 60 ns in all against the switch's 1.3 us, pull x
        # about 5 % of the way to zero; a_s this small gives little of it back
        gap = float(next(x for x in m if x).group(1))
        self.assertLess(gap, 0)
        self.assertGreater(gap, -30.0 * 0.08)

    def test_reset_pulls_toward_zero(self):
        # a reset switch as fast as the Vc reset takes the settled state back toward zero at each band step
        gaps = []
        for tau in (1300.0, 1.0):
            rc, lines, out = comments("--params", servo_params("s_rst.json", a_s=0.0005, rst_tau_ns=tau), "--run",
                                      "cold", "--fin", "4.8e9", "--servo", "lo", "--servo-start", "eq")
            self.assertEqual(rc, 0)
            m = [re.search(r"([-+0-9.]+) ps short of it as locked rose", l) for l in lines]
            gaps.append(float(next(x for x in m if x).group(1)))
        self.assertGreater(gaps[1], 10 * max(gaps[0], 0.01))

    def test_standby_drift(self):
        path = servo_params("s_drift.json", drift_lo_ps_per_us=-0.5, drift_hi_ps_per_us=0.2)
        for end, x, moved in (("lo", 30.0, -5.0), ("hi", -30.0, 2.0)):
            with self.subTest(end=end):
                rc, lines, out = comments("--params", path, "--run", "wake", "--fin", "4.8e9", "--servo", end)
                self.assertEqual(rc, 0)
                m = next(re.search(r"servo at ([-+0-9.]+) ps of A - B as awake fell, ([-+0-9.]+) ps after standby", l)
                         for l in lines if "as awake fell" in l)
                self.assertAlmostEqual(float(m.group(1)), x, delta=0.01)
                # drift rates at the two ends, linear in x between them: nearly constant over 5 ps
                self.assertAlmostEqual(float(m.group(2)) - float(m.group(1)), moved, delta=0.1 * abs(moved))
                self.assertIn("wake_settle_ns", out)


if __name__ == "__main__":
    unittest.main()
