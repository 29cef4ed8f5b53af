"""bench/fit.py: the rail rows (optional) and a pump table whose ends lie a little inside the clamp levels."""
import json
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tables_case import TablesCase  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = os.path.join(ROOT, "tests", "cases", "standin")

RAILS = {"rail_k_up_per_v": 16.0, "rail_k_dn_per_v": 9.0, "rail_1e_ns": 2.7, "rail_c_f": 1.4e-12,
         "rail_tau_ns": 4.5, "rail_wn_per_ns": 0.39}


class Tables(TablesCase):
    """A copy of the stand-in tables to edit, and fit.py on it."""


class RailRows(Tables):
    def params(self):
        rc, out = self.run_fit()
        self.assertEqual(rc, 0, self.stderr)
        with open(out) as f:
            return json.load(f)

    def add_rails(self, rows):
        self.edit("blocks.csv", lambda l: l + [f"{n},{v}" for n, v in rows.items()])

    def test_without_rail_rows_the_rails_follow_vc(self):
        r = self.params()["rails"]
        self.assertEqual((r["k_up_per_v"], r["k_dn_per_v"], r["c_f"], r["wn_per_ns"]), (0, 0, 0, 0))

    def test_rail_rows_known_answer(self):
        self.add_rails(RAILS)
        r = self.params()["rails"]
        self.assertEqual(r, {"tau_ns": 4.5, "wn_per_ns": 0.39, "k_up_per_v": 16.0, "k_dn_per_v": 9.0,
                             "c_f": 1.4e-12})

    def test_bad_rail_rows_refused(self):
        for what, rows in (("negative share", dict(RAILS, rail_k_up_per_v=-16)),
                           ("zero time", dict(RAILS, rail_1e_ns=0)),
                           ("negative reservoir", dict(RAILS, rail_c_f=-1e-12)),
                           ("word", dict(RAILS, rail_k_dn_per_v="abc")),
                           ("nan", dict(RAILS, rail_1e_ns="nan"))):
            with self.subTest(what=what):
                self.fresh()
                self.add_rails(rows)
                self.refused()


class PumpEnds(Tables):
    def pump_inside(self, lo_mv, hi_mv):
        """Every band's first and last Vc point moved inside by lo_mv and hi_mv."""
        def move(lines):
            rows = [l.split(",") for l in lines[1:]]
            out = [lines[0]]
            for b in range(8):
                rb = [r for r in rows if r[0] == str(b)]
                rb[0][1] = f"{float(rb[0][1]) + lo_mv * 1e-3:.6f}"
                rb[-1][1] = f"{float(rb[-1][1]) - hi_mv * 1e-3:.6f}"
                out += [",".join(r) for r in rb]
            return out
        self.edit("pump.csv", move)

    def test_ends_inside_held_flat_to_the_clamp_levels(self):
        with open(os.path.join(self.tab, "pump.csv")) as f:
            rows = [l.strip().split(",") for l in f.read().split()[1:]]
        b2 = [r for r in rows if r[0] == "2"]
        self.pump_inside(5, 5)
        rc, out = self.run_fit()
        self.assertEqual(rc, 0, self.stderr)
        with open(out) as f:
            p = json.load(f)
        pu = p["pump"][2]
        self.assertEqual(pu["vc_v"][0], p["vc_floor_v"])
        self.assertEqual(pu["vc_v"][-1], p["vc_top_v"])
        self.assertEqual(len(pu["vc_v"]), len(b2) + 2)
        self.assertAlmostEqual(pu["vc_v"][1], float(b2[0][1]) + 0.005, places=6)
        for key, col in (("i_up_ua", 2), ("i_dn_ua", 3), ("q_ovl_fc", 4)):
            self.assertEqual(pu[key][0], float(b2[0][col]))
            self.assertEqual(pu[key][0], pu[key][1])
            self.assertEqual(pu[key][-1], float(b2[-1][col]))
            self.assertEqual(pu[key][-1], pu[key][-2])

    def test_ends_on_the_clamp_levels_not_repeated(self):
        rc, out = self.run_fit()
        self.assertEqual(rc, 0)
        with open(out) as f:
            vs = json.load(f)["pump"][0]["vc_v"]
        self.assertEqual(len(vs), len(set(vs)))

    def test_ends_too_far_inside_or_outside_refused(self):
        for lo, hi in ((7, 0), (0, 7), (-2, 0), (0, -2)):
            with self.subTest(lo=lo, hi=hi):
                self.fresh()
                self.pump_inside(lo, hi)
                self.refused()


if __name__ == "__main__":
    unittest.main()
