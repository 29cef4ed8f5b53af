"""Tests of bench/sens.py's carrying of a move to lock and its sums (design review R3-6)."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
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


class OneOffset(unittest.TestCase):
    SUBS = {"cell": ("a b vdd vss", ["Nx a b vss vss nmos_slvt l=20n nfin=2 $ note", "Ny b a vdd vdd pmos_slvt l=20n nfin=3",
                                     "C1 a vss 1f"])}

    def test_only_the_named_device(self):
        text, name = sens.one_offset(self.SUBS, "xl3", "cell", "Ny", 0.01)
        self.assertEqual(name, "cell__xl3")
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt cell__xl3 a b vdd vss")
        self.assertIn("delvtrand=0.010000", lines[2])
        self.assertNotIn("delvtrand", lines[1])
        self.assertEqual(lines[1], self.SUBS["cell"][1][0])

    def test_missing_device_fails(self):
        with self.assertRaises(sens.BenchError):
            sens.one_offset(self.SUBS, "xl3", "cell", "Nz", 0.01)

    def test_devices(self):
        self.assertEqual(sens.devices(self.SUBS, "cell"), ["Nx", "Ny"])


if __name__ == "__main__":
    unittest.main()
