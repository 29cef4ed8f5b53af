"""Tests of bench/rewrite.py: devices written as parts, and the comparison of two runs (R5-1)."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import mismatch  # noqa: E402
import rewrite as rw  # noqa: E402
from spacing import BenchError, read_subckts  # noqa: E402

ROOT = os.path.dirname(HERE)


class Parts(unittest.TestCase):
    def test_lines_and_m(self):
        line = "Nps sp bp vdd vdd pmos_slvt l=40n nfin=9      $ rail"
        self.assertEqual(rw.as_parts(line, "lines 3"),
                         [f"Nps_{j} sp bp vdd vdd pmos_slvt l=40n nfin=3      $ rail" for j in range(3)])
        self.assertEqual(rw.as_parts(line, "m 3"), ["Nps sp bp vdd vdd pmos_slvt l=40n nfin=3 m=3 $ rail"])
        for bad in ("lines 2", "m 4"):
            with self.assertRaises(BenchError):
                rw.as_parts(line, bad)                          # 9 fins don't split so
        with self.assertRaises(BenchError):
            rw.as_parts("Nx a b c d nmos_rvt l=20n nfin=2 m=2", "m 2")

    def test_the_netlist_rewritten_keeps_every_device(self):
        text = "\n".join(open(os.path.join(ROOT, "circuit", f + ".sp")).read()
                         for f in ("dcell", "phbuf", "cpbias", "div2", "div16"))
        new = rw.rewritten(text)
        a, b = read_subckts(text), read_subckts(new)
        for sub in ("dcell", "phbuf", "cpbias"):
            ports = a[sub][0].split()
            ga = mismatch.groups(a, [("x", sub, ports)])
            gb = mismatch.groups(b, [("x", sub, ports)])
            self.assertEqual(set(ga), set(gb))                  # the same devices, the same keys
            self.assertEqual({k: sum(f for *_, f in v) for k, v in ga.items()},
                             {k: sum(f for *_, f in v) for k, v in gb.items()})
            self.assertGreater(sum(map(len, gb.values())), sum(map(len, ga.values())))   # more lines
        with self.assertRaises(BenchError):
            rw.rewritten(text.replace("Nps ", "Nq "))


class Compare(unittest.TestCase):
    def test_largest_move(self):
        a = dict(sp=np.full(16, 31.25), spe=0.1, worst=0.5)
        b = dict(sp=np.full(16, 31.25) + np.eye(16)[3] * 0.02, spe=0.1, worst=0.5)
        self.assertAlmostEqual(rw.compare(a, b), 0.02)
        self.assertAlmostEqual(rw.compare(b, a), 0.02)
        self.assertAlmostEqual(rw.compare(a, dict(a, spe=-0.2)), 0.3)
        with self.assertRaises(ValueError):
            rw.compare(a, dict(b, sp=np.full(15, 31.25)))


if __name__ == "__main__":
    unittest.main()
