"""bench/fit.py: the tables it takes and the ones it must refuse."""
import json
import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tables_case import TablesCase  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import fit  # noqa: E402

TT = os.path.join(ROOT, "tests", "cases", "standin")


class FitTest(TablesCase):
    def test_tables_pass_through(self):
        rc, out = self.run_fit()
        self.assertEqual(rc, 0)
        with open(out) as f:
            p = json.load(f)
        with open(os.path.join(TT, "line.csv")) as f:
            rows = [l.split(",") for l in f.read().split()[1:]]
        b3 = [(float(v), float(d)) for b, v, d in rows if b == "3"]
        self.assertEqual(p["line"][3]["vc_v"], [v for v, _ in b3])
        self.assertEqual(p["line"][3]["delay_ps"], [d for _, d in b3])
        self.assertEqual(p["c_loop_f"], 160e-15)
        self.assertEqual(p["late_offset_ps"], 9.0)
        self.assertEqual(p["early_offset_ps"], -1.0)
        self.assertEqual(p["vcrst_tau_ns"], 1.4)
        self.assertEqual(p["div2_slip"], 0)
        self.assertEqual(len(p["pump"]), 8)

    def test_rows_in_any_order(self):
        self.edit("line.csv", lambda l: [l[0]] + l[1:][::-1])
        rc, out = self.run_fit()
        self.assertEqual(rc, 0)
        with open(out) as f:
            vs = json.load(f)["line"][0]["vc_v"]
        self.assertEqual(vs, sorted(vs))

    def test_interp_known_answer(self):
        self.assertAlmostEqual(fit.interp(0.25, [0, 1], [10, 20]), 12.5)
        self.assertAlmostEqual(fit.interp(0.75, [0, 0.5, 1], [0, 10, 30]), 20.0)
        self.assertEqual(fit.interp(-1, [0, 1], [10, 20]), 10)
        self.assertEqual(fit.interp(2, [0, 1], [10, 20]), 20)

    def test_non_monotonic_line_refused(self):
        def bump(lines):
            b, v, d = lines[3].split(",")
            lines[3] = f"{b},{v},{float(d) * 1.5}"
            return lines
        self.edit("line.csv", bump)
        self.refused()

    def test_swapped_sign_refused(self):
        # delay rising with Vc: the tables of a line whose gain has the wrong sign
        def swap(lines):
            rows = [l.split(",") for l in lines[1:]]
            out = [lines[0]]
            for b in range(8):
                rb = [r for r in rows if r[0] == str(b)]
                ds = [r[2] for r in rb][::-1]
                out += [f"{r[0]},{r[1]},{d}" for r, d in zip(rb, ds)]
            return out
        self.edit("line.csv", swap)
        self.refused()

    def test_missing_table_refused(self):
        for n in ("line.csv", "pump.csv", "hold.csv", "blocks.csv"):
            with self.subTest(n=n):
                self.fresh()
                os.remove(os.path.join(self.tab, n))
                self.refused()

    def test_garbled_refused(self):
        cases = {
            "header": ("line.csv", lambda l: ["band,vc,delay"] + l[1:]),
            "not a number": ("pump.csv", lambda l: l[:2] + ["0,0.33,abc,30,0.0"] + l[2:]),
            "short row": ("hold.csv", lambda l: l[:2] + ["0.35,0.1"] + l[2:]),
            "nan": ("line.csv", lambda l: l[:2] + ["4,0.36,nan"] + l[2:]),
            "band 8": ("line.csv", lambda l: l + ["8,0.36,100"]),
            "missing block row": ("blocks.csv", lambda l: [x for x in l if not x.startswith("reset_ps")]),
            "no Vc reset time (R4-2)": ("blocks.csv", lambda l: [x for x in l if not x.startswith("vcrst_tau_ns")]),
            "no div2 restart (R2-3)": ("blocks.csv", lambda l: [x for x in l if not x.startswith("div2_slip")]),
            "div2 restart neither 0 nor 1": ("blocks.csv", lambda l: [x if not x.startswith("div2_slip") else "div2_slip,0.5"
                                                                      for x in l]),
            "Vc reset time zero": ("blocks.csv", lambda l: [x if not x.startswith("vcrst_tau_ns") else "vcrst_tau_ns,0"
                                                            for x in l]),
            "thresholds swapped": ("blocks.csv", lambda l: [x.replace("th_lo_v", "tmp").replace("th_hi_v", "th_lo_v")
                                                            .replace("tmp", "th_hi_v") for x in l]),
            "empty": ("hold.csv", lambda l: []),
            "too few line points": ("line.csv", lambda l: [x for x in l if not x.startswith("5,")]
                                    + [x for x in l if x.startswith("5,")][:4]),
            "range not spanned": ("line.csv", lambda l: [x for x in l if not (x.startswith("2,")
                                                                            and float(x.split(",")[1]) > 0.42)]),
            "negative current": ("pump.csv", lambda l: [l[0], ",".join(l[1].split(",")[:2] + ["-30"] + l[1].split(",")[3:])]
                                 + l[2:]),
        }
        for what, (name, fn) in cases.items():
            with self.subTest(what=what):
                self.fresh()
                self.edit(name, fn)
                self.refused()

    def test_no_hold_for_the_loop_bench(self):
        os.remove(os.path.join(self.tab, "hold.csv"))
        self.refused()                                    # a missing hold table fails by default
        p = fit.fit(self.tab, hold=False)
        self.assertNotIn("hold", p)
        self.fresh()
        with self.assertRaises(fit.TableError):           # a hold table beside --no-hold is a mix-up
            fit.fit(self.tab, hold=False)
        rc = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), "--no-hold", self.tab,
                             os.path.join(self.dir, "q.json")], capture_output=True).returncode
        self.assertEqual(rc, 1)

    def test_one_band_for_the_loop_bench(self):
        keep = lambda lines: [lines[0]] + [l for l in lines[1:] if l.split(",")[0] == "3"]
        self.edit("line.csv", keep)
        self.edit("pump.csv", keep)
        self.refused()                                    # all eight bands by default
        with self.assertRaises(fit.TableError):           # the samplers' offsets beside one band: a mix-up
            fit.fit(self.tab, band=3)
        self.edit("blocks.csv", lambda lines: [l for l in lines if not l.startswith(("early_", "late_"))])
        with self.assertRaises(fit.TableError):           # so is the Vc reset, which only the logic's runs use
            fit.fit(self.tab, band=3)
        self.edit("blocks.csv", lambda lines: [l for l in lines if not l.startswith(("vcrst_", "div2_"))])
        p = fit.fit(self.tab, band=3)
        self.assertEqual([b for b in range(8) if p["line"][b] is not None], [3])
        self.assertEqual([b for b in range(8) if p["pump"][b] is not None], [3])
        self.assertNotIn("early_offset_ps", p)
        self.assertNotIn("vcrst_tau_ns", p)
        with self.assertRaises(fit.TableError):           # band 3's tables are not band 2's
            fit.fit(self.tab, band=2)
        self.fresh()
        self.edit("blocks.csv", lambda lines: [l for l in lines if not l.startswith(("early_", "late_", "vcrst_", "div2_"))])
        with self.assertRaises(fit.TableError):           # other bands beside it are a mix-up
            fit.fit(self.tab, band=3)
        self.refused()                                    # and the eight-band fit needs the samplers
        rc, _ = self.run_fit("--band", "9")
        self.assertEqual(rc, 2)

    def test_usage(self):
        p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), TT], capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)


SERVO_ROWS = ["servo_a_s,0.035", "servo_pull,0.5", "servo_p0_pull,-0.29", "servo_x_lo_ps,29.6", "servo_x_hi_ps,-30.9",
              "servo_rst_tau_ns,1300", "servo_drift_lo_ps_per_us,-0.004", "servo_drift_hi_ps_per_us,0.003"]


class ServoRowsTest(TablesCase):
    def test_no_rows_no_servo(self):
        rc, out = self.run_fit()
        self.assertEqual(rc, 0)
        with open(out) as f:
            self.assertNotIn("servo", json.load(f))

    def test_rows_pass_through(self):
        self.edit("blocks.csv", lambda l: l + SERVO_ROWS)
        rc, out = self.run_fit()
        self.assertEqual(rc, 0, self.stderr)
        with open(out) as f:
            p = json.load(f)
        self.assertEqual(p["servo"], {"a_s": 0.035, "pull": 0.5, "p0_pull": -0.29, "x_lo_ps": 29.6, "x_hi_ps": -30.9,
                                      "rst_tau_ns": 1300.0, "drift_lo_ps_per_us": -0.004,
                                      "drift_hi_ps_per_us": 0.003})
        self.assertFalse([k for k in p if k.startswith("servo_")])

    def test_some_rows_refused(self):
        for drop in range(len(SERVO_ROWS)):
            with self.subTest(drop=SERVO_ROWS[drop]):
                self.fresh()
                self.edit("blocks.csv", lambda l: l + SERVO_ROWS[:drop] + SERVO_ROWS[drop + 1:])
                self.refused()

    def test_out_of_order_refused(self):
        for bad in ("servo_a_s,0", "servo_a_s,1.2", "servo_rst_tau_ns,0", "servo_x_lo_ps,-1", "servo_x_hi_ps,2"):
            with self.subTest(bad=bad):
                self.fresh()
                name = bad.split(",")[0]
                self.edit("blocks.csv", lambda l: l + [r for r in SERVO_ROWS if not r.startswith(name + ",")] + [bad])
                self.refused()


if __name__ == "__main__":
    unittest.main()
