"""build/model/haktap_model: the pump rails' state (vr behind its servo, headroom shares, reservoir)."""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "haktap_model")
TT = os.path.join(ROOT, "tests", "cases", "standin")
NONE = {"tau_ns": 1.0, "wn_per_ns": 0.0, "k_up_per_v": 0.0, "k_dn_per_v": 0.0, "c_f": 0.0}


def setUpModule():
    global TMP, BASE, V_LOCK
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], check=True)
    TMP = tempfile.mkdtemp()
    path = os.path.join(TMP, "tt.json")
    subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), TT, path], check=True, capture_output=True)
    with open(path) as f:
        BASE = json.load(f)
    # band 1's lock point at 4.8 GHz on the line table
    ln = BASE["line"][1]
    vs, ds, target = ln["vc_v"], ln["delay_ps"], 1e12 / 4.8e9
    k = next(i for i in range(len(ds) - 1) if ds[i] >= target >= ds[i + 1])
    V_LOCK = vs[k] + (target - ds[k]) * (vs[k + 1] - vs[k]) / (ds[k + 1] - ds[k])


def tearDownModule():
    shutil.rmtree(TMP)


def step_tau(rails, drop=False, dv=-0.015):
    """The model's step tau (ns) with these rails; None when it fails."""
    p = dict(BASE)
    if drop:
        p.pop("rails", None)
    else:
        p["rails"] = rails
    path = os.path.join(TMP, "p.json")
    with open(path, "w") as f:
        json.dump(p, f)
    r = subprocess.run([MODEL, "--params", path, "--run", "step", "--fin", "4.8e9", "--band", "1",
                        "--vc", f"{V_LOCK + dv:.6f}"], capture_output=True, text=True)
    m = re.search(r"^tau_ns = ([-+0-9.eE]+)$", r.stdout, re.M)
    return float(m.group(1)) if r.returncode == 0 and m else None


class Rails(unittest.TestCase):
    def test_old_params_run_as_rails_that_follow_vc(self):
        self.assertEqual(step_tau(None, drop=True), step_tau(NONE))

    def test_fast_rails_are_no_rails(self):
        # rails that follow within a femtosecond put no lag or drain on the pump: the same tau
        t0 = step_tau(NONE)
        fast = dict(NONE, tau_ns=1e-6, k_up_per_v=16.0, k_dn_per_v=9.0, c_f=1e-12)
        self.assertAlmostEqual(step_tau(fast), t0, delta=0.01 * t0)
        fast_pi = dict(fast, tau_ns=1e-6, wn_per_ns=1e3)
        self.assertAlmostEqual(step_tau(fast_pi), t0, delta=0.01 * t0)

    def test_slow_rails_slow_the_step_both_ways(self):
        # Vc rising (a step from below): up loses headroom; falling: down does. Either way the loop is slower
        for dv in (-0.015, 0.015):
            with self.subTest(dv=dv):
                t0 = step_tau(NONE, dv=dv)
                lag = step_tau(dict(NONE, tau_ns=3.0, k_up_per_v=16.0, k_dn_per_v=16.0), dv=dv)
                more = step_tau(dict(NONE, tau_ns=3.0, k_up_per_v=32.0, k_dn_per_v=32.0), dv=dv)
                drain = step_tau(dict(NONE, tau_ns=3.0, k_up_per_v=16.0, k_dn_per_v=16.0, c_f=1e-12), dv=dv)
                self.assertGreater(lag, 1.1 * t0)
                self.assertGreater(more, 1.1 * lag)
                self.assertGreater(drain, lag)

    def test_bad_rails_fail(self):
        for what, rails in (("negative share", dict(NONE, k_up_per_v=-16.0)),
                            ("zero time", dict(NONE, tau_ns=0.0)),
                            ("missing key", {k: v for k, v in NONE.items() if k != "c_f"}),
                            ("not a number", dict(NONE, wn_per_ns="fast"))):
            with self.subTest(what=what):
                self.assertIsNone(step_tau(rails))

    def test_pump_held_flat_past_its_points(self):
        # a pump table whose points stop 5 mV inside the range: the model holds its ends (no refusal)
        p = dict(BASE)
        lo, hi = p["vc_floor_v"], p["vc_top_v"]
        pumps = []
        for pu in p["pump"]:
            keep = [i for i, v in enumerate(pu["vc_v"]) if lo + 0.005 <= v <= hi - 0.005]
            pumps.append({k: (v if k == "band" else [v[i] for i in keep]) for k, v in pu.items()})
        p["pump"] = pumps
        path = os.path.join(TMP, "inside.json")
        with open(path, "w") as f:
            json.dump(p, f)
        for vc in (lo + 0.001, hi - 0.001):
            with self.subTest(vc=vc):
                r = subprocess.run([MODEL, "--params", path, "--run", "step", "--fin", "4.8e9", "--band", "1",
                                    "--vc", f"{vc:.6f}"], capture_output=True, text=True)
                self.assertNotIn("refused", r.stderr)


if __name__ == "__main__":
    unittest.main()
