"""Tests of bench/sens.py: its one-device groups (R5-1), the carrying of a move to lock and its sums (R3-6)."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import mismatch  # noqa: E402
import sens  # noqa: E402

BASE = np.full(16, 31.25)


def run(sp, spe):
    return {"sp": np.asarray(sp, dtype=float), "spe": float(spe)}


class AtLock(unittest.TestCase):
    def test_known_slope(self):
        # the gain run moves every step +0.1 ps per ps of d8b error; a run 2 ps off carries back by 0.2
        lock = run(BASE, 0.0)
        gain = run(BASE + 0.1, 1.0)
        moved = BASE.copy()
        moved[3] += 1.0
        got = sens.at_lock(run(moved + 0.2, 2.0), lock, gain)
        want = np.zeros(16)
        want[3] = 1.0
        np.testing.assert_allclose(got, want, atol=1e-12)

    def test_sign_both_orders(self):
        lock, gain = run(BASE, 0.0), run(BASE - 0.1, -1.0)
        up = sens.at_lock(run(BASE + 0.5, 0.0), lock, gain)
        down = sens.at_lock(run(BASE - 0.5, 0.0), lock, gain)
        np.testing.assert_allclose(up, -down)
        self.assertGreater(up[0], 0)

    def test_no_slope_fails(self):
        with self.assertRaises(ValueError):
            sens.at_lock(run(BASE, 1.0), run(BASE, 0.5), run(BASE + 1, 0.5))

    def test_garbled_fails(self):
        bad = BASE.copy()
        bad[4] = np.nan
        for r in (run(bad, 0.0), run(BASE[:15], 0.0), run(BASE, float("inf"))):
            with self.assertRaises(ValueError):
                sens.at_lock(r, run(BASE, 0.0), run(BASE + 0.1, 1.0))


class Sums(unittest.TestCase):
    def test_root_sum_of_squares(self):
        a, b = np.zeros(16), np.zeros(16)
        a[2], b[2], b[5] = 3.0, 4.0, -1.0
        got = sens.sigmas([a, b])
        self.assertAlmostEqual(got[2], 5.0)
        self.assertAlmostEqual(got[5], 1.0)
        self.assertEqual(got[0], 0.0)

    def test_step_sigma_known(self):
        # p side 1 and 2 ps at two offsets, n side smaller; buffers 0.5 at both ends
        cell, buf = np.zeros(16), np.zeros(16)
        cell[2], cell[3], cell[10] = 1.0, 2.0, 1.5
        buf[2], buf[3] = 0.5, 0.4
        self.assertAlmostEqual(sens.step_sigma(cell, buf), np.sqrt(1 + 4 + 2 * 0.25))
        # the larger side wins either way round
        swapped = np.roll(cell, 8)
        self.assertAlmostEqual(sens.step_sigma(swapped, buf), np.sqrt(1 + 4 + 2 * 0.25))

    def test_inversion_steps_left_out(self):
        cell, buf = np.zeros(16), np.zeros(16)
        cell[7], cell[15] = 9.0, 9.0
        self.assertEqual(sens.step_sigma(cell, buf), 0.0)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            sens.sigmas([np.zeros(15)])
        with self.assertRaises(ValueError):
            sens.sigmas([[np.nan] * 16])
        with self.assertRaises(ValueError):
            sens.sigmas(np.zeros((0, 16)))
        with self.assertRaises(ValueError):
            sens.step_sigma(np.zeros(15), np.zeros(16))


class Groups(unittest.TestCase):
    # a cell whose rail is written as three legs (one swapped end to end), an inverter and a nested buffer
    SUBS = {"cell": ("a y bp vdd vss", ["Np1 s bp vdd vdd pmos_slvt l=40n nfin=3 $ leg",
                                         "Np2 s bp vdd vdd pmos_slvt l=40n nfin=3",
                                         "Np3 vdd bp s vdd pmos_slvt l=40n nfin=3",
                                         "Ni y a s vdd pmos_slvt l=20n nfin=9", "C1 y vss 1f",
                                         "xb y yb vdd vss buf"]),
            "buf": ("a y vdd vss", ["Nn y a vss vss nmos_slvt l=20n nfin=1 m=2", "Np y a vdd vdd pmos_slvt l=20n nfin=3"])}
    INSTANCES = [("xl2", "cell", "t1 t2 bp vdd 0"), ("xl3", "cell", "t2 t3 bp vdd 0"), ("xpb", "buf", "t3 p3 vdd 0")]

    def test_one_device_a_group_named_by_its_first_part(self):
        got = sens.device_groups(self.SUBS, "xl3", self.INSTANCES)
        self.assertEqual([n for n, _, _ in got], ["xl3.Np1+Np2+Np3", "xl3.Ni", "xl3.xb.Nn", "xl3.xb.Np"])
        self.assertEqual(sum(f for _, _, f in got[0][2]), 9)
        g = mismatch.groups(self.SUBS, [(p, s, n.split()) for p, s, n in self.INSTANCES])
        self.assertEqual(got[0][2], g[got[0][1]])
        self.assertEqual([n for n, _, _ in sens.device_groups(self.SUBS, "xpb", self.INSTANCES)], ["xpb.Nn", "xpb.Np"])

    def test_rewrite_as_one_device_same_keys(self):
        one = dict(self.SUBS, cell=("a y bp vdd vss", ["Np s bp vdd vdd pmos_slvt l=40n nfin=9"] + self.SUBS["cell"][1][3:]))
        legs = sens.device_groups(self.SUBS, "xl3", self.INSTANCES)
        merged = sens.device_groups(one, "xl3", self.INSTANCES)
        self.assertEqual([k for _, k, _ in legs], [k for _, k, _ in merged])

    def test_offset_moves_every_part_and_nothing_else(self):
        _, key, parts = sens.device_groups(self.SUBS, "xl3", self.INSTANCES)[0]
        out, tally, missing = [], {}, set()
        for path, sub, nets in self.INSTANCES:
            mismatch.offset_copy(self.SUBS, sub, path, nets.split(), lambda k: sens.DV if k == key else None,
                                 out, tally, missing)
        moved = [l.split()[0] for block in out for l in block.splitlines() if "delvtrand=0.010000" in l]
        self.assertEqual(moved, ["Np1", "Np2", "Np3"])
        self.assertTrue(all(block.startswith(".subckt cell__xl3") for block in out
                            if "delvtrand" in block))
        self.assertEqual(tally[key], len(parts))

    def test_missing_or_empty_fails(self):
        with self.assertRaises(sens.BenchError):
            sens.device_groups(self.SUBS, "xl3", self.INSTANCES + [("xk", "BUFx2_ASAP7_75t_R", "0 vdd a b")])
        with self.assertRaises(sens.BenchError):
            sens.device_groups(self.SUBS, "xl9", self.INSTANCES)


if __name__ == "__main__":
    unittest.main()
