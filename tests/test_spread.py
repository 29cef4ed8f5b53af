"""Tests of bench/spread.py: duty errors of known square waves, the deck's draws (R3-6, R5-1)."""
import os
import re
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import spread as sp  # noqa: E402
from spacing import BenchError, read_subckts  # noqa: E402

T = sp.T
VDD = 0.7
STEP = 0.25e-12


def wave(t, rise, high, edge=10e-12, period=T):
    """A clock of the period rising through vdd/2 at rise + k*period and falling high later."""
    x = (t - rise + edge / 2) % period
    return VDD * (np.clip(x / edge, 0, 1) - np.clip((x - high) / edge, 0, 1))


def pair(err_q, err_qb, shift=0.0):
    """q high T/2 + err_q from 100 ps; qb high T/2 + err_qb, rising as q falls, moved by shift."""
    t = np.arange(0, 1.5e-9, STEP)
    q = wave(t, 100e-12, T / 2 + err_q)
    qb = wave(t, 100e-12 + T / 2 + err_q + shift, T / 2 + err_qb)
    return t, q, qb


NETLIST = """.subckt div2 ck en q qb vdd vss
Nqa q sb vss vss nmos_slvt l=20n nfin=1 $ part
Nqb vss sb q vss nmos_slvt l=20n nfin=1
Nqc q sb vss vss nmos_slvt l=20n nfin=2
Nb qb s vss vss nmos_slvt l=20n nfin=4
Ns sb ck vdd vdd pmos_rvt l=20n nfin=1
.ends div2
.subckt div16 ck q vdd vss
Nd q ck vss vss nmos_rvt l=20n nfin=1
.ends div16
.subckt dcell inp inn outp outn bp bn b0 b1 b2 vdd vss
Nn outp inn sn vss nmos_rvt l=20n nfin=3
.ends dcell
.subckt cpbias up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss
Nrep bp vcp vss vss nmos_slvt l=20n nfin=2
.ends cpbias
"""


class Duty(unittest.TestCase):
    def test_known_square_wave(self):
        for err_q, err_qb in ((0.3e-12, -0.2e-12), (-0.2e-12, 0.3e-12), (0.0, 0.0)):
            t, q, qb = pair(err_q, err_qb)
            got = sp.figures(t, q, qb, VDD, T, 0.3e-9, 2, 0.02)
            self.assertAlmostEqual(got["q"], err_q * 1e12, places=3)
            self.assertAlmostEqual(got["qb"], err_qb * 1e12, places=3)
            # q - qb rises where q rises and qb has fallen, halfway between the two when both move
            self.assertAlmostEqual(got["cross"], (err_q - err_qb) / 2 * 1e12, places=3)
            self.assertLess(got["moved"], 1e-3)

    def test_swapped_outputs_flip_the_crossing(self):
        t, q, qb = pair(0.4e-12, -0.1e-12)
        a = sp.figures(t, q, qb, VDD, T, 0.3e-9, 2, 0.02)
        b = sp.figures(t, qb, q, VDD, T, 0.3e-9, 2, 0.02)
        self.assertAlmostEqual(a["q"], b["qb"], places=6)
        self.assertAlmostEqual(a["qb"], b["q"], places=6)
        self.assertAlmostEqual(a["cross"], -b["cross"], places=3)

    def test_inverted_wave_gives_the_low_time(self):
        t, q, _ = pair(0.5e-12, 0.0)
        e = sp.crossing_errors_ps(t, VDD - q, VDD / 2, T, 0.3e-9, 2)
        self.assertTrue(np.allclose(e, -0.5, atol=1e-3))

    def test_skew_moves_no_duty(self):
        # qb late by 0.6 ps on both edges: both crossings move by 0.3 ps, the crossing's duty stays
        t, q, qb = pair(0.0, 0.0, shift=0.6e-12)
        got = sp.figures(t, q, qb, VDD, T, 0.3e-9, 2, 0.02)
        for k in ("q", "qb", "cross"):
            self.assertAlmostEqual(got[k], 0.0, places=3)
        up = sp.measure.rising_edges(t, q - qb, 0.0)
        self.assertAlmostEqual((up[1] - 100e-12 - T) * 1e12, 0.3, places=3)

    def test_edge_lists_both_orders(self):
        r = np.array([1.0, 3.0, 5.0]) * 1e-10
        f = np.array([2.1, 4.1, 6.1]) * 1e-10
        e = sp.duty_errors_ps(r, f, 2e-10, 0.0, 3)
        self.assertTrue(np.allclose(e, 10.0))                 # high 110 ps of a 200 ps period
        e = sp.duty_errors_ps(f, r[1:], 2e-10, 0.0, 2)
        self.assertTrue(np.allclose(e, -10.0))

    def test_unsettled_run_fails(self):
        t, q, qb = pair(0.0, 0.0)
        q = np.where(t > 0.8e-9, wave(t, 100e-12, T / 2 + 0.1e-12), q)   # the second period 0.1 ps longer
        with self.assertRaises(ValueError):
            sp.figures(t, q, qb, VDD, T, 0.3e-9, 2, 0.02)

    def test_sigma(self):
        self.assertAlmostEqual(sp.sigma([1.0, 3.0]), np.sqrt(2.0))
        for bad in ([1.0], [1.0, float("nan")], []):
            with self.assertRaises(ValueError):
                sp.sigma(bad)


class Garbled(unittest.TestCase):
    def test_missing_or_extra_edges_fail(self):
        r = np.array([1.0, 3.0, 5.0]) * 1e-10
        f = np.array([2.1, 4.1, 6.1]) * 1e-10
        cases = [(r, f[[0, 2]]),                              # a falling edge missing
                 (r, np.sort(np.append(f, 2.5e-10))),         # an extra falling edge
                 (r[[0, 2]], f),                              # a rising edge missing
                 (r[:2], f),                                  # too few rising edges
                 (r, f + 1e-10)]                              # every fall a period late
        for rises, falls in cases:
            with self.assertRaises(ValueError):
                sp.duty_errors_ps(rises, falls, 2e-10, 0.0, 3)

    def test_bad_input_fails(self):
        t, q, qb = pair(0.0, 0.0)
        with self.assertRaises(ValueError):
            sp.figures(t, q, qb, VDD, T, 1.4e-9, 2, 0.02)    # no period left after t0
        with self.assertRaises(ValueError):
            sp.figures(t, np.full_like(q, 0.1), qb, VDD, T, 0.3e-9, 2, 0.02)   # q never toggles
        q2 = q.copy()
        q2[100] = np.nan
        with self.assertRaises(ValueError):
            sp.figures(t, q2, qb, VDD, T, 0.3e-9, 2, 0.02)
        with self.assertRaises(ValueError):
            sp.figures(t[::-1], q, qb, VDD, T, 0.3e-9, 2, 0.02)
        with self.assertRaises(ValueError):
            sp.duty_errors_ps([1e-10], [2e-10], -1.0, 0.0, 1)

    def test_wave_file(self):
        t, q, qb = pair(0.2e-12, 0.0)
        with tempfile.TemporaryDirectory() as tmp:
            good = os.path.join(tmp, "good.dat")
            rows = np.column_stack([t, q, qb])
            np.savetxt(good, np.vstack([rows[:10], rows[9:]]))      # a repeated breakpoint
            tt, qq, _ = sp.read_wave(good)
            self.assertEqual(len(tt), len(t))
            self.assertAlmostEqual(sp.figures(tt, qq, qb, VDD, T, 0.3e-9, 2, 0.02)["q"], 0.2, places=3)
            bad = os.path.join(tmp, "bad.dat")
            np.savetxt(bad, np.column_stack([t, q]))
            with self.assertRaises(BenchError):
                sp.read_wave(bad)
            with open(bad, "w") as f:
                f.write("0 0.1 x\n")
            with self.assertRaises(BenchError):
                sp.read_wave(bad)
            with self.assertRaises(BenchError):
                sp.read_wave(os.path.join(tmp, "none.dat"))


class Deck(unittest.TestCase):
    def setUp(self):
        self.subs = read_subckts(NETLIST)

    def offsets(self, text):
        return {l.split()[0]: float(re.search(r"delvtrand=(\S+)", l).group(1))
                for l in text.splitlines() if "delvtrand=" in l}

    def test_one_draw_a_device_on_div2_alone(self):
        text, tally = sp.deck("s1", self.subs, "h.sp", "n.sp", "", VDD, seed=1)
        got = self.offsets(text)
        self.assertEqual(set(got), {"Nqa", "Nqb", "Nqc", "Nb", "Ns"})     # div2's copy alone
        self.assertEqual(got["Nqa"], got["Nqb"])                          # parallel parts: one device
        self.assertEqual(got["Nqa"], got["Nqc"])
        self.assertNotEqual(got["Nqa"], got["Nb"])
        self.assertEqual(len(tally), 3)
        self.assertEqual(sum(tally.values()), 5)
        self.assertIn("xdiv2 ckin en q qb vdd 0 div2__xdiv2", text)
        self.assertNotEqual(got, self.offsets(sp.deck("s2", self.subs, "h.sp", "n.sp", "", VDD, seed=2)[0]))
        self.assertEqual(got, self.offsets(sp.deck("s1", self.subs, "h.sp", "n.sp", "", VDD, seed=1)[0]))

    def test_nominal_has_no_offsets(self):
        text, tally = sp.deck("nominal", self.subs, "h.sp", "n.sp", "", VDD)
        self.assertNotIn("delvtrand", text)
        self.assertEqual(len(tally), 3)

    def test_core_loads_and_wires(self):
        text, _ = sp.deck("nominal", self.subs, "h.sp", "n.sp", "", VDD)
        for line in ("xbq 0 vdd q qbuf BUFx2_ASAP7_75t_R", "xbqb 0 vdd qb qbbuf BUFx2_ASAP7_75t_R",
                     "xdiv16 qbuf clk16 vdd 0 div16", "xws1 q qb w1p w1n bp bn b0 b1 b2 vdd 0 dcell",
                     "xws2 w1p w1n w2p w2n bp bn b0 b1 b2 vdd 0 dcell", "evc vcp 0 th_lo 0 1",
                     f"Rck ckd ckin {sp.RCK:g}"):
            self.assertIn(line, text)
        wired = set(re.findall(r"^Cw_(\S+) ", text, re.M))
        for n in ("ckin", "q", "qb", "qbuf", "qbbuf", "clk16", "w1p", "w1n", "w2p", "w2n", "bp", "bn", "th_lo"):
            self.assertIn(n, wired)
        for n in ("vdd", "en", "vcp", "b0", "z", "zb", "0"):
            self.assertNotIn(n, wired)

    def test_kit_cell_inside_div2_fails(self):
        subs = read_subckts(NETLIST.replace("Ns sb ck", "xk vss vdd q qk BUFx2_ASAP7_75t_R\nNs sb ck"))
        with self.assertRaises(BenchError):
            sp.deck("s1", subs, "h.sp", "n.sp", "", VDD, seed=1)


if __name__ == "__main__":
    unittest.main()
