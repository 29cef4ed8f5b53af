"""The model's temperature ramp (--run ramp): its blend of two fits, what it prints, its refusals; and
tools/cases.py --ramp-from."""
import contextlib
import io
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
STANDIN = os.path.join(ROOT, "tests", "cases", "standin")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cases  # noqa: E402
FIN = 4.8e9
RAMP_US = 4


def setUpModule():
    global TMP, COLD, P
    subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], check=True)
    TMP = tempfile.mkdtemp()
    COLD = fit(STANDIN, "cold.json")
    with open(COLD) as f:
        P = json.load(f)


def tearDownModule():
    shutil.rmtree(TMP)


def fit(folder, name):
    out = os.path.join(TMP, name)
    subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), folder, out], check=True,
                   capture_output=True)
    return out


def hot(name, **edits):
    """The stand-in's fit as the hot end: temp_c 105 unless given, top-level figures replaced."""
    p = json.loads(json.dumps(P))
    p["temp_c"] = 105
    p.update(edits)
    path = os.path.join(TMP, name)
    with open(path, "w") as f:
        json.dump(p, f)
    return path, p


def model(*args):
    p = subprocess.run([MODEL] + [str(a) for a in args], capture_output=True, text=True)
    vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    return p.returncode, vals, p.stderr


def ramp(hot_path, *extra):
    return model("--params", COLD, "--params-hot", hot_path, "--run", "ramp", "--fin", FIN, "--ramp-us", RAMP_US,
                 *extra)


class RampTest(unittest.TestCase):
    def test_same_tables_at_both_ends(self):
        # nothing moves but the temperature's name: lock held in its band, no drift, the error as locked
        path, _ = hot("same.json")
        rc, v, err = ramp(path, "--trace", os.path.join(TMP, "same.csv"))
        self.assertEqual(rc, 0, err)
        self.assertEqual((v["drift"], v["lost"], v["lock_held"], v["locked"], v["hops"]), (0, 0, 1, 1, 0))
        self.assertEqual(v["band_before"], v["band_after"])
        self.assertAlmostEqual(v["vc_v"], v["vc_start_v"], delta=0.2e-3)
        self.assertLess(v["ramp_err_ps"], 1)
        self.assertEqual(v["ramp_err_ps"], v["ramp_err_locked_ps"])
        self.assertEqual((v["unlocks"], v["relock_cycles"]), (0, 0))
        with open(os.path.join(TMP, "same.csv")) as f:
            rows = f.read().splitlines()
        self.assertEqual(rows[0], "cycle,time_ns,error_ps")
        ts = [float(r.split(",")[1]) for r in rows[1:]]
        self.assertGreaterEqual(ts[0], v["ramp_t0_ns"])
        self.assertTrue(all(b > a for a, b in zip(ts, ts[1:])))
        # the ramp and the hold at the hot end, one cycle of ckin/2 apart
        self.assertAlmostEqual(ts[-1] - ts[0], (RAMP_US + v["hot_us"]) * 1e3, delta=1.0)

    def test_guard_moves_linearly_in_temperature(self):
        # th_lo raised at the hot end past the lock point: the guard meets Vc a share f of the way, where
        # th_lo(f) = Vc, so drift rises at 25 + 80 f C if every figure moves linearly in temperature
        rc, v0, err = ramp(hot("same2.json")[0])
        self.assertEqual(rc, 0, err)
        vc = v0["vc_start_v"]
        th_hot = vc + 0.010
        path, _ = hot("guard.json", th_lo_v=th_hot)
        rc, v, err = ramp(path)
        self.assertEqual(rc, 0, err)
        f = (vc - P["th_lo_v"]) / (th_hot - P["th_lo_v"])
        self.assertEqual(v["drift"], 1)
        self.assertAlmostEqual(v["drift_temp_c"], 25 + 80 * f, delta=1.0)
        self.assertAlmostEqual(v["drift_guard_v"], vc, delta=0.3e-3)
        # no hop: band and lock kept, since Vc itself does not move
        self.assertEqual((v["hops"], v["lost"], v["locked"]), (0, 0, 1))
        # with hop: one band up (vc_lo), relocked within one band's step of the search, lost never set
        rc, v, err = ramp(path, "--hop")
        self.assertEqual(rc, 0, err)
        self.assertEqual((v["hops"], v["band_after"] - v["band_before"], v["lost"], v["locked"]), (1, 1, 0, 1))
        self.assertEqual(v["unlocks"], 1)
        self.assertLessEqual(v["relock_cycles"], 2 + 8 + 3 + 16 + 0.01)
        self.assertGreater(v["ramp_err_ps"], v["ramp_err_locked_ps"])

    def test_ends_on_the_hot_tables(self):
        # a line 10 % slower at the hot end, still inside the band's guards: after the ramp and the hold, Vc
        # where the hot tables alone lock
        with open(COLD) as f:
            p = json.load(f)
        for ln in p["line"]:
            ln["delay_ps"] = [d * 1.1 for d in ln["delay_ps"]]
        path, _ = hot("slow.json", line=p["line"])
        rc, v, err = ramp(path)
        self.assertEqual(rc, 0, err)
        script = os.path.join(TMP, "lock.txt")
        with open(script, "w") as f:
            f.write("40 rst 1\n3000 end\n")
        rc, h, err = model("--params", path, "--run", "script", "--fin", FIN, "--script", script)
        self.assertEqual(rc, 0, err)
        self.assertEqual((h["band"], v["drift"], v["hops"]), (v["band_after"], 0, 0))
        self.assertAlmostEqual(v["vc_v"], h["vc_v"], delta=0.5e-3)
        self.assertGreater(v["vc_v"], v["vc_start_v"] + 0.010)    # a slower line: Vc higher

    def test_refusals(self):
        path, p = hot("ok.json")
        for what, args in (("no hot tables", ("--params", COLD, "--run", "ramp", "--fin", FIN, "--ramp-us", 4)),
                           ("no ramp time", ("--params", COLD, "--params-hot", path, "--run", "ramp", "--fin", FIN)),
                           ("ramp time zero", ("--params", COLD, "--params-hot", path, "--run", "ramp", "--fin", FIN,
                                               "--ramp-us", 0)),
                           ("two inputs", ("--params", COLD, "--params-hot", path, "--run", "ramp", "--fin",
                                           "3.2e9,4.8e9", "--ramp-us", 4))):
            with self.subTest(what=what):
                rc, v, _ = model(*args)
                self.assertNotEqual(rc, 0)
                self.assertNotIn("ramp_err_ps", v)
        p2 = json.loads(json.dumps(p))
        p2["line"][3]["vc_v"].pop(2)
        p2["line"][3]["delay_ps"].pop(2)
        p3 = json.loads(json.dumps(p))
        p3["pump"][5] = p3["line"][5] = None
        bad = {"not hotter": dict(p, temp_c=25), "another supply": dict(p, vdd_v=0.665),
               "a line point fewer": p2, "a band fewer": p3, "no hold table": {k: x for k, x in p.items() if k != "hold"}}
        for what, body in bad.items():
            with self.subTest(what=what):
                path = os.path.join(TMP, "bad.json")
                with open(path, "w") as f:
                    json.dump(body, f)
                rc, v, err = ramp(path)
                self.assertNotEqual(rc, 0)
                self.assertNotIn("ramp_err_ps", v)
                self.assertIn("haktap_model:", err)


class RampPairTest(unittest.TestCase):
    """tools/cases.py's pair of one run's model tables at tt 0 and 105 C."""
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.run_dir = os.path.join(self.dir, "model")
        for t in (0, 105):
            tab = os.path.join(self.run_dir, f"tt_temp_{t}", "tables")
            shutil.copytree(STANDIN, tab)
            self.edit(tab, "blocks.csv", lambda l, t=t: l if not l.startswith("temp_c,") else f"temp_c,{t}")
        self.out = os.path.join(self.dir, "ramp_tt")

    def tearDown(self):
        shutil.rmtree(self.dir)

    def edit(self, tab, name, fn):
        path = os.path.join(tab, name)
        with open(path) as f:
            lines = f.read().splitlines()
        with open(path, "w") as f:
            f.write("\n".join(x for x in map(fn, lines) if x is not None) + "\n")

    def pair(self):
        return cases.ramp_pair(self.run_dir, self.out, "2026-12-21", "abc1234")

    def test_writes_both_ends_unchanged(self):
        self.pair()
        for name, t in (("cold", 0), ("hot", 105)):
            for n in cases.TABLES:
                with open(os.path.join(self.out, name, n)) as a, \
                        open(os.path.join(self.run_dir, f"tt_temp_{t}", "tables", n)) as b:
                    self.assertEqual(a.read(), b.read())
        with open(os.path.join(self.out, "README.md")) as f:
            note = f.read()
        self.assertIn(f"--ramp-from {self.run_dir} --date 2026-12-21 --commit abc1234", note)
        self.assertIn("linearly", note)

    def test_refuses(self):
        hot = os.path.join(self.run_dir, "tt_temp_105", "tables")
        for what, name, fn in (
                ("wrong temperature", "blocks.csv", lambda l: "temp_c,25" if l.startswith("temp_c,") else l),
                ("a line point fewer", "line.csv", lambda l: None if l.startswith("3,") and "0.32870" in l else l),
                ("a band fewer", "pump.csv", lambda l: None if l.startswith("6,") else l),
                ("no hold table", "hold.csv", lambda l: None)):
            with self.subTest(what=what):
                keep = os.path.join(self.dir, "keep")
                shutil.copytree(hot, keep)
                if what == "no hold table":
                    os.remove(os.path.join(hot, name))
                else:
                    self.edit(hot, name, fn)
                with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()) as e:
                    self.pair()
                self.assertIn("cases:", e.getvalue())
                self.assertFalse(os.path.exists(self.out))
                shutil.rmtree(hot)
                shutil.move(keep, hot)

    def test_mismatch_of_fits(self):
        sys.path.insert(0, os.path.join(ROOT, "bench"))
        import fit
        a = fit.fit(STANDIN)
        self.assertIsNone(cases.ramp_mismatch(a, json.loads(json.dumps(a))))
        b = json.loads(json.dumps(a))
        b["pump"][2]["i_up_ua"].pop()
        self.assertIn("pump: band 2", cases.ramp_mismatch(a, b))
        b = json.loads(json.dumps(a))
        del b["hold"]
        self.assertIn("hold", cases.ramp_mismatch(a, b))


if __name__ == "__main__":
    unittest.main()
