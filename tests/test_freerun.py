"""Tests of bench/freerun.py: the spacing run's seed figures and the comparison (S-10)."""
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import freerun as fr  # noqa: E402
from spacing import BenchError  # noqa: E402

LOG = """band = 1
seed6_band = 1
seed6_vc_v = 0.33012
seed6_vd_v = -0.01234
seed6_bias_v = 0.31000 0.32000
seed6_worst_ps = 3.1
"""


class Values(unittest.TestCase):
    def test_seed_values(self):
        v = fr.seed_values(LOG, 6)
        self.assertEqual(v, dict(band=1, vc=0.33012, vd=-0.01234, bias=(0.31, 0.32)))

    def test_missing_doubled_or_garbled_fails(self):
        for text in (LOG.replace("seed6_vd_v = -0.01234\n", ""),
                     LOG + "seed6_vc_v = 0.3\n",
                     LOG.replace("0.31000 0.32000", "0.31000"),
                     LOG.replace("-0.01234", "n/a")):
            with self.subTest(text), self.assertRaises(BenchError):
                fr.seed_values(text, 6)
        with self.assertRaises(BenchError):
            fr.seed_values(LOG, 5)

    def test_header_vdd(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "h.spice")
            with open(path, "w") as f:
                f.write("* ss\n.param vdd=0.665\n.param cspread=1.15\n")
            self.assertEqual(fr.header_vdd(path), 0.665)
            with open(path, "w") as f:
                f.write("* ss\n.param cspread=1.15\n")
            with self.assertRaises(BenchError):
                fr.header_vdd(path)


class Compare(unittest.TestCase):
    def test_largest_move(self):
        a = dict(sp=np.full(16, 31.25), spe=0.1)
        b = dict(sp=np.full(16, 31.25) + np.arange(16) * 0.01, spe=0.05)
        d_sp, d_spe = fr.compare(a, b)
        self.assertAlmostEqual(d_sp, 0.15)
        self.assertAlmostEqual(d_spe, -0.05)
        with self.assertRaises(ValueError):
            fr.compare(a, dict(sp=np.zeros(15), spe=0.0))


if __name__ == "__main__":
    unittest.main()
