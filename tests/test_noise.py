"""Tests of bench/isf.py and the noise bench's netlist and file handling (design review R3-6)."""
import math
import os
import re
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import isf  # noqa: E402
import noise as nb  # noqa: E402
from spacing import BenchError, read_subckts  # noqa: E402

CASES = os.path.join(HERE, "cases", "noise")
SPLIT = os.path.join(CASES, "dcell_split.sp")      # a pull-up and a pull-down starve device a side
SHARED = os.path.join(CASES, "dcell_shared.sp")    # one pull-up and one pull-down rail for both sides
VDD = 0.7
R, C = 10e3, 1e-15                 # a 10 ps RC
RC = R * C
TC = RC * math.log(2)              # the edge's vdd/2 crossing
FREF = 1.6e9


def rc_edge(t, q=0.0, tau=0.0, rising=True):
    """A node charging (or discharging) through R into C, with a charge q put on it at tau."""
    v = VDD * (1 - np.exp(-t / RC)) if rising else VDD * np.exp(-t / RC)
    return v + np.where(t >= tau, q / C * np.exp(-(t - tau) / RC), 0.0)


def exact_shift(q, tau, rising=True):
    """The kicked crossing less the plain one, solved from rc_edge."""
    x = q * math.exp(tau / RC) / (C * VDD)
    return RC * math.log(1 - x) if rising else RC * math.log(1 + x)


def first_order_h(tau):
    """q/C decayed from tau to the crossing, over the slope there, per unit charge (s/C) on a rising edge."""
    slope = VDD / RC * math.exp(-TC / RC)
    return -(1 / C) * math.exp(-(TC - tau) / RC) / slope


class Crossings(unittest.TestCase):
    def test_both_directions_on_a_known_triangle(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
        v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
        tc, d = isf.crossings(t, v, 0.25)
        np.testing.assert_allclose(tc, np.array([0.25, 1.75, 2.25, 3.75]) * 1e-9, atol=1e-21)
        np.testing.assert_array_equal(d, [1, -1, 1, -1])
        # a higher level: crossed later rising, earlier falling
        tc, d = isf.crossings(t, v, 0.75)
        np.testing.assert_allclose(tc, np.array([0.75, 1.25, 2.75, 3.25]) * 1e-9, atol=1e-21)
        np.testing.assert_array_equal(d, [1, -1, 1, -1])
        # inverted: the same times, the directions turned
        tc, d = isf.crossings(t, 1 - v, 0.75)
        np.testing.assert_allclose(tc, np.array([0.25, 1.75, 2.25, 3.75]) * 1e-9, atol=1e-21)
        np.testing.assert_array_equal(d, [-1, 1, -1, 1])

    def test_a_sample_on_the_level_counts_once(self):
        t = np.arange(5) * 1e-12
        tc, d = isf.crossings(t, [0.0, 0.5, 1.0, 0.5, 0.0], 0.5)
        np.testing.assert_allclose(tc, [1e-12, 3e-12], atol=1e-24)
        np.testing.assert_array_equal(d, [1, -1])

    def test_bad_input_fails(self):
        t = np.arange(5) * 1e-12
        v = np.linspace(0, 0.7, 5)
        with self.assertRaises(ValueError):
            isf.crossings(t, v[:4], 0.35)                       # mismatched lengths
        with self.assertRaises(ValueError):
            isf.crossings(t[::-1], v, 0.35)                     # time running backwards
        with self.assertRaises(ValueError):
            isf.crossings([0.0, 1e-12, 1e-12], [0, 0.5, 0.7], 0.35)
        with self.assertRaises(ValueError):
            isf.crossings(t, [0, 0.1, float("nan"), 0.5, 0.7], 0.35)
        with self.assertRaises(ValueError):
            isf.crossings(t, v, float("nan"))
        with self.assertRaises(ValueError):
            isf.crossings([0.0], [0.0], 0.35)


class LastBefore(unittest.TestCase):
    NS = 2.0 ** -30                                              # about 1 ns, exact in binary
    times = np.array([1, 2, 3, 4]) * NS
    dirs = np.array([1, -1, 1, -1])

    def test_direction_picks_the_edge(self):
        ns = self.NS
        self.assertEqual(isf.last_before(self.times, self.dirs, 4 * ns, 2.5 * ns), 4 * ns)
        self.assertEqual(isf.last_before(self.times, self.dirs, 4 * ns, 2.5 * ns, +1), 3 * ns)
        self.assertEqual(isf.last_before(self.times, self.dirs, 4 * ns, 2.5 * ns, -1), 4 * ns)
        self.assertEqual(isf.last_before(self.times, self.dirs, 3.9 * ns, 2.5 * ns, -1), 2 * ns)

    def test_window_is_open_below_and_closed_above(self):
        ns = self.NS
        self.assertEqual(isf.last_before(self.times, self.dirs, 3 * ns, ns, +1), 3 * ns)
        with self.assertRaises(ValueError):
            isf.last_before(self.times, self.dirs, 3 * ns, ns, -1)     # the falling one at 2 ns lies on the open end
        self.assertEqual(isf.last_before(self.times, self.dirs, 3 * ns, 1.5 * ns, -1), 2 * ns)

    def test_none_fails(self):
        ns = self.NS
        with self.assertRaises(ValueError):
            isf.last_before(self.times, self.dirs, 0.9 * ns, ns)
        with self.assertRaises(ValueError):
            isf.last_before(self.times, self.dirs, 3.5 * ns, ns, -1)
        with self.assertRaises(ValueError):
            isf.last_before([], [], ns, ns)


class RcKick(unittest.TestCase):
    """A charge on a node charging through R into C toward vdd, read as the bench reads its kicks."""
    t = np.arange(0, 40e-12, 5e-15)

    def shift(self, q, tau, rising=True, tol=5e-12):
        base = isf.crossings(self.t, rc_edge(self.t, rising=rising), VDD / 2)[0]
        kicked = isf.crossings(self.t, rc_edge(self.t, q, tau, rising), VDD / 2)[0]
        self.assertEqual(len(base), 1)
        return float(isf.shifts(base, kicked, tol)[0])

    def test_kick_before_the_edge_moves_it_by_the_known_amount(self):
        q = 2e-18                                                # 2 mV on 1 fF
        for tau in (TC - 3e-12, TC - 1e-12):
            d = self.shift(q, tau)
            self.assertAlmostEqual(d, exact_shift(q, tau), delta=1e-18)       # 0.001 fs
            self.assertLess(d, 0)                                # charge added: the rising edge is early
            np.testing.assert_allclose(d / q, first_order_h(tau), rtol=5e-3)  # second order: x/2, x = 0.4 %
            # the bench's pair of signs: the second order cancels
            h = (d - self.shift(-q, tau)) / 2 / q
            np.testing.assert_allclose(h, first_order_h(tau), rtol=1e-4)

    def test_later_kick_moves_more(self):
        q = 2e-18
        h1 = (self.shift(q, TC - 3e-12) - self.shift(-q, TC - 3e-12)) / 2 / q
        h2 = (self.shift(q, TC - 1e-12) - self.shift(-q, TC - 1e-12)) / 2 / q
        self.assertAlmostEqual(h2 / h1, math.exp(2e-12 / RC), delta=1e-4)
        self.assertAlmostEqual(h1 / h2, math.exp(-2e-12 / RC), delta=1e-4)

    def test_kick_after_the_edge_moves_nothing(self):
        self.assertEqual(self.shift(2e-18, TC + 1e-12), 0.0)

    def test_falling_edge_and_negative_charge_turn_the_sign(self):
        q, tau = 2e-18, TC - 2e-12
        d = self.shift(q, tau, rising=False)
        self.assertGreater(d, 0)                                 # charge added: the falling edge is late
        self.assertAlmostEqual(d, exact_shift(q, tau, rising=False), delta=1e-18)
        d = self.shift(-q, tau)
        self.assertGreater(d, 0)                                 # charge taken: the rising edge is late
        self.assertAlmostEqual(d, exact_shift(-q, tau), delta=1e-18)

    def test_kick_too_large_fails(self):
        q, tau = 3e-16, 0.5e-12                                  # 300 mV early in the edge: 6 ps
        d = exact_shift(q, tau)
        self.assertLess(d, -5e-12)
        self.assertGreater(TC + d, tau)                          # the edge still crosses after the kick
        with self.assertRaises(ValueError):
            self.shift(q, tau)
        self.assertAlmostEqual(self.shift(q, tau, tol=10e-12), d, delta=1e-17)
        with self.assertRaises(ValueError):
            self.shift(2e-18, TC - 3e-12, tol=1e-15)             # 4 fs past a 1 fs tolerance


class Shifts(unittest.TestCase):
    def test_known_shifts_in_both_orders(self):
        base = np.array([1.0, 2.0, 3.0]) * 1e-9
        kicked = base + np.array([1e-15, -2e-15, 0.0])
        np.testing.assert_allclose(isf.shifts(base, kicked), [1e-15, -2e-15, 0.0], atol=1e-24)
        np.testing.assert_allclose(isf.shifts(kicked, base), [-1e-15, 2e-15, 0.0], atol=1e-24)

    def test_unequal_counts_and_large_shifts_fail(self):
        base = np.array([1.0, 2.0, 3.0]) * 1e-9
        with self.assertRaises(ValueError):
            isf.shifts(base, base[:2])
        with self.assertRaises(ValueError):
            isf.shifts(base[:2], base)
        with self.assertRaises(ValueError):
            isf.shifts(base, base + np.array([0.0, 6e-12, 0.0]))
        with self.assertRaises(ValueError):
            isf.shifts(base, base - np.array([0.0, 0.0, 2e-12]), tol=1e-12)
        with self.assertRaises(ValueError):
            isf.shifts(base, np.array([1e-9, float("nan"), 3e-9]))
        np.testing.assert_allclose(isf.shifts(base, base + 4e-12), 4e-12, atol=1e-24)

    def test_shift_at_a_crossing_and_nowhere_else(self):
        base = np.array([1.0, 1.5, 2.0]) * 1e-9
        sh = np.array([1e-15, -2e-15, 3e-15])
        self.assertEqual(isf.shift_at(base, sh, 1.5e-9), -2e-15)
        self.assertEqual(isf.shift_at(base, sh, 2e-9), 3e-15)
        with self.assertRaises(ValueError):
            isf.shift_at(base, sh, 1.25e-9)
        with self.assertRaises(ValueError):
            isf.shift_at(base, sh, 1.5e-9 + 1e-15)              # 1 fs off
        with self.assertRaises(ValueError):
            isf.shift_at([], [], 1e-9)


class Tables(unittest.TestCase):
    def test_tabulate_sorts_and_averages(self):
        got = isf.tabulate([("a", 2e-12, 1.0), ("b", 0.0, 5.0), ("a", -1e-12, 3.0), ("a", 2e-12, 2.0)])
        self.assertEqual(got, {"a": [(-1e-12, 3.0), (2e-12, 1.5)], "b": [(0.0, 5.0)]})
        self.assertEqual(isf.tabulate([]), {})

    def test_on_grid_is_zero_outside_the_samples(self):
        pts = [(0.0, 1.0), (1e-12, 3.0)]
        np.testing.assert_allclose(isf.on_grid(pts, [-1e-12, 0.0, 0.5e-12, 1e-12, 2e-12]), [0, 1, 2, 3, 0])
        with self.assertRaises(ValueError):
            isf.on_grid([], [0.0])

    def test_on_grid_takes_points_in_either_order(self):
        pts = [(0.0, 1.0), (1e-12, 3.0)]
        grid = [-1e-12, 0.0, 0.5e-12, 1e-12, 2e-12]
        try:
            got = isf.on_grid(pts[::-1], grid)
        except ValueError:
            return                                               # refusing them is as good
        np.testing.assert_allclose(got, isf.on_grid(pts, grid))


class Integrals(unittest.TestCase):
    W = 10e-12
    H0, S0, K0 = 300.0, 1e-24, 1e-15                            # s/C, A^2/Hz, A^2

    def test_trapz_known(self):
        self.assertAlmostEqual(isf.trapz([0.0, 1.0, 3.0], [0.0, 1.0, 2.0]), 2.5)
        self.assertAlmostEqual(isf.trapz([0.0, 1.0, 3.0], [0.0, 1.0, 3.0]), 4.5)   # unequal steps

    def test_constant_window(self):
        tau = np.linspace(0, self.W, 11)
        h, s, k = np.full(11, self.H0), np.full(11, self.S0), np.full(11, self.K0)
        want = 0.5 * self.H0 ** 2 * self.S0 * self.W
        self.assertAlmostEqual(isf.white_var(h, s, tau) / want, 1.0, delta=1e-12)
        self.assertAlmostEqual(isf.white_var(-h, s, tau) / want, 1.0, delta=1e-12)      # sign does not matter
        g = self.H0 * math.sqrt(self.K0) * self.W
        self.assertAlmostEqual(isf.flicker_gain(h, k, tau) / g, 1.0, delta=1e-12)
        self.assertAlmostEqual(isf.flicker_gain(-h, k, tau) / g, -1.0, delta=1e-12)     # the sign carries through

    def test_h_and_density_swapped_in_shape(self):
        tau = np.linspace(0, 2 * self.W, 21)
        inside = tau <= self.W + 1e-18
        h_win, h_all = np.where(inside, self.H0, 0.0), np.full(21, self.H0)
        s_win, s_all = np.where(inside, self.S0, 0.0), np.full(21, self.S0)
        k_win, k_all = np.where(inside, self.K0, 0.0), np.full(21, self.K0)
        step = tau[1]
        want = 0.5 * self.H0 ** 2 * self.S0 * (self.W + step / 2)          # the trapezoid runs half a step on
        self.assertAlmostEqual(isf.white_var(h_win, s_all, tau) / want, 1.0, delta=1e-12)
        self.assertAlmostEqual(isf.white_var(h_all, s_win, tau) / want, 1.0, delta=1e-12)
        g = self.H0 * math.sqrt(self.K0) * (self.W + step / 2)
        self.assertAlmostEqual(isf.flicker_gain(h_win, k_all, tau) / g, 1.0, delta=1e-12)
        self.assertAlmostEqual(isf.flicker_gain(h_all, k_win, tau) / g, 1.0, delta=1e-12)
        # h and the noise in windows that do not meet
        self.assertEqual(isf.white_var(h_win, np.where(inside, 0.0, self.S0), tau), 0.0)
        self.assertEqual(isf.flicker_gain(np.where(inside, 0.0, self.H0), k_win, tau), 0.0)

    def test_unequal_halves_in_both_orders(self):
        n = 4001
        tau = np.linspace(0, 2 * self.W, n)
        first = tau < self.W
        h = np.where(first, 100.0, 400.0)
        s12, s21 = np.where(first, 1e-24, 3e-24), np.where(first, 3e-24, 1e-24)
        a = isf.white_var(h, s12, tau)
        b = isf.white_var(h, s21, tau)
        np.testing.assert_allclose(a, 0.5 * (100.0 ** 2 * 1e-24 + 400.0 ** 2 * 3e-24) * self.W, rtol=1e-3)
        np.testing.assert_allclose(b, 0.5 * (100.0 ** 2 * 3e-24 + 400.0 ** 2 * 1e-24) * self.W, rtol=1e-3)
        ga = isf.flicker_gain(h, s12 * 1e9, tau)
        gb = isf.flicker_gain(h, s21 * 1e9, tau)
        np.testing.assert_allclose(ga, (100.0 * math.sqrt(1e-15) + 400.0 * math.sqrt(3e-15)) * self.W, rtol=1e-3)
        np.testing.assert_allclose(gb, (100.0 * math.sqrt(3e-15) + 400.0 * math.sqrt(1e-15)) * self.W, rtol=1e-3)

    def test_bad_input_fails(self):
        tau = np.linspace(0, self.W, 5)
        h, s = np.full(5, self.H0), np.full(5, self.S0)
        with self.assertRaises(ValueError):
            isf.white_var(h, -s, tau)
        with self.assertRaises(ValueError):
            isf.flicker_gain(h, -s, tau)
        with self.assertRaises(ValueError):
            isf.white_var(h, s[:4], tau)
        with self.assertRaises(ValueError):
            isf.white_var(np.append(h[:4], float("nan")), s, tau)
        with self.assertRaises(ValueError):
            isf.flicker_gain(h, np.append(s[:4], float("inf")), tau)
        with self.assertRaises(ValueError):
            isf.white_var([self.H0], [self.S0], [0.0])

    def test_garbled_grid_fails(self):
        h, s = np.full(3, self.H0), np.full(3, self.S0)
        for name, tau in (("two times for three samples", [0.0, self.W]),
                          ("one time for three samples", [0.0]),
                          ("time running backwards", [self.W, self.W / 2, 0.0])):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    isf.white_var(h, s, tau)
                with self.assertRaises(ValueError):
                    isf.flicker_gain(h, s, tau)


class SplitDensity(unittest.TestCase):
    def test_known_white_and_flicker(self):
        w, k = 4e-24, 4e-20
        for f_lo, f_hi in ((1e3, 1e10), (1e3, 1e5)):
            gw, gk = isf.split_density(w + k / f_lo, f_lo, w + k / f_hi, f_hi)
            self.assertAlmostEqual(gw / w, 1.0, delta=1e-9)
            self.assertAlmostEqual(gk / k, 1.0, delta=1e-9)

    def test_devices_side_by_side_in_both_orders(self):
        f_lo, f_hi = 1e3, 1e10
        s = {"flicker": (4e-20 / f_lo, 4e-20 / f_hi), "white": (1e-24, 1e-24)}
        for order in (("flicker", "white"), ("white", "flicker")):
            w, k = isf.split_density(np.array([s[n][0] for n in order]), f_lo, np.array([s[n][1] for n in order]), f_hi)
            i, j = order.index("flicker"), order.index("white")
            self.assertAlmostEqual(k[i] / 4e-20, 1.0, delta=1e-9)
            self.assertLess(w[i], 1e-35)
            self.assertAlmostEqual(w[j] / 1e-24, 1.0, delta=1e-9)
            self.assertEqual(k[j], 0.0)

    def test_inverted_or_negative_input_fails(self):
        cases = {"the frequencies swapped": (1e-23, 1e10, 1e-24, 1e3),
                 "one frequency twice": (1e-23, 1e3, 1e-24, 1e3),
                 "a zero frequency": (1e-23, 0.0, 1e-24, 1e10),
                 "a negative density at the high frequency": (1e-23, 1e3, -1e-24, 1e10),
                 "a negative density at the low frequency": (-1e-23, 1e3, 1e-24, 1e10)}
        for name, args in cases.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    isf.split_density(*args)


class Loop(unittest.TestCase):
    def test_known_points(self):
        for a in (0.05, 0.3, 1.5):
            self.assertAlmostEqual(float(isf.highpass2(0.0, a, FREF)), 0.0, delta=1e-30)
            self.assertAlmostEqual(float(isf.highpass2(FREF / 2, a, FREF)), 4 / (2 - a) ** 2, delta=1e-12)
        # at the loop bandwidth |H|^2 is 1/2 + O(a)
        for a in (0.02, 0.05):
            self.assertAlmostEqual(float(isf.highpass2(isf.bandwidth(a, FREF), a, FREF)), 0.5, delta=a)

    def test_rises_through_the_band(self):
        a = 0.05
        f = np.linspace(0, FREF / 2, 1001)
        hp = isf.highpass2(f, a, FREF)
        self.assertTrue(np.all(np.diff(hp) > 0))
        fb = isf.bandwidth(a, FREF)
        self.assertLess(float(isf.highpass2(fb / 2, a, FREF)), 0.5)
        self.assertGreater(float(isf.highpass2(fb * 2, a, FREF)), 0.5)
        # the pole 1 - a at -ln(1 - a) fref / 2 pi: 1 Hz for a = 1 - 1/e and fref = 2 pi Hz
        self.assertAlmostEqual(isf.bandwidth(1 - math.exp(-1), 2 * math.pi), 1.0, delta=1e-12)
        self.assertLess(isf.bandwidth(0.02, FREF), isf.bandwidth(0.05, FREF))
        self.assertAlmostEqual(isf.bandwidth(0.05, 2 * FREF), 2 * isf.bandwidth(0.05, FREF), delta=1e-3)

    def test_white_edges_through_the_loop(self):
        # per-cycle white noise of unit variance comes out with variance sum(h[n]^2) = 2 / (2 - a)
        f = np.linspace(0, FREF / 2, 20001)
        for a in (0.05, 0.3):
            got = isf.integrate_log(2 / FREF * isf.highpass2(f, a, FREF), f)
            self.assertAlmostEqual(got, 2 / (2 - a), delta=1e-6)

    def test_gain_out_of_range_fails(self):
        for a in (2.0, 2.5, 0.0, -0.1, float("nan")):
            with self.assertRaises(ValueError):
                isf.highpass2([1e6], a, FREF)
        with self.assertRaises(ValueError):
            isf.highpass2([1e6], 0.1, 0.0)
        for a in (1.0, 0.0):
            with self.assertRaises(ValueError):
                isf.bandwidth(a, FREF)


class Spectrum(unittest.TestCase):
    def test_white_variance_back_from_its_density(self):
        var = (0.1e-12) ** 2
        f = np.linspace(0, FREF / 2, 1001)
        f[0] = 1e-9 * FREF
        self.assertAlmostEqual(isf.integrate_log(isf.edge_psd(var, 0.0, f, FREF), f) / var, 1.0, delta=1e-8)

    def test_flicker_over_a_band(self):
        g2 = (2e-15) ** 2
        f = isf.band_grid(1e5, 1e9, 4000)
        self.assertAlmostEqual(f[0], 1e5, delta=1e-6)
        self.assertAlmostEqual(f[-1], 1e9, delta=1e-1)
        got = isf.integrate_log(isf.edge_psd(0.0, g2, f, FREF), f)
        self.assertAlmostEqual(got / (g2 * math.log(1e4)), 1.0, delta=1e-5)
        with self.assertRaises(ValueError):
            isf.band_grid(1e9, 1e5)
        with self.assertRaises(ValueError):
            isf.band_grid(0.0, 1e5)

    def test_ssb_of_known_densities(self):
        self.assertAlmostEqual(float(isf.ssb_dbc(2e-12, 1 / (2 * math.pi))), -120.0, delta=1e-9)
        base = float(isf.ssb_dbc(1e-24, FREF))
        self.assertAlmostEqual(base, 10 * math.log10(0.5 * (2 * math.pi * FREF) ** 2 * 1e-24), delta=1e-9)
        self.assertAlmostEqual(base, -42.9642, delta=1e-3)
        self.assertAlmostEqual(float(isf.ssb_dbc(2e-24, FREF)) - base, 10 * math.log10(2), delta=1e-9)
        self.assertAlmostEqual(float(isf.ssb_dbc(1e-24, 2 * FREF)) - base, 20 * math.log10(2), delta=1e-9)
        self.assertAlmostEqual(float(isf.ssb_dbc(0.5e-24, FREF)) - base, -10 * math.log10(2), delta=1e-9)
        # flicker falls 10 dB a decade
        l = isf.ssb_dbc(isf.edge_psd(0.0, 1e-30, np.array([1e5, 1e6]), FREF), FREF)
        self.assertAlmostEqual(float(l[1] - l[0]), -10.0, delta=1e-9)


class RawFile(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        with open(os.path.join(CASES, "noise_real.raw")) as f:
            self.text = f.read()

    def tearDown(self):
        self.tmp.cleanup()

    def garbled(self, old, new):
        self.assertIn(old, self.text)
        path = os.path.join(self.tmp.name, "garbled.raw")
        with open(path, "w") as f:
            f.write(self.text.replace(old, new, 1))
        return path

    def test_real_noise_plot(self):
        f, vec = nb.read_raw(os.path.join(CASES, "noise_real.raw"))
        np.testing.assert_allclose(f, [1e3, 1e4, 1e5], rtol=1e-15)
        self.assertEqual(set(vec), {"frequency", "onoise_spectrum", "onoise_nx0", "onoise_nx1"})   # names in lower case
        np.testing.assert_allclose(vec["onoise_nx1"], 1e-12, rtol=1e-15)
        np.testing.assert_allclose(vec["onoise_nx0"] ** 2, 4e-24 + 4e-20 / f, rtol=1e-12)
        np.testing.assert_allclose(vec["onoise_spectrum"] ** 2, vec["onoise_nx0"] ** 2 + vec["onoise_nx1"] ** 2,
                                   rtol=1e-12)
        # as the bench reads a device: its density at the first and last frequency, split
        s = vec["onoise_nx0"] ** 2
        w, k = isf.split_density(s[0], f[0], s[-1], f[-1])
        self.assertAlmostEqual(w / 4e-24, 1.0, delta=1e-9)
        self.assertAlmostEqual(k / 4e-20, 1.0, delta=1e-9)

    def test_complex_values_give_magnitudes(self):
        f, vec = nb.read_raw(os.path.join(CASES, "ac_complex.raw"))
        np.testing.assert_allclose(f, [1e6, 1e7], rtol=1e-15)
        np.testing.assert_allclose(vec["v(dly)"], [0.5, 0.1], rtol=1e-15)

    def test_garbled_files_fail(self):
        cases = {
            "a point more declared": ("No. Points: 3", "No. Points: 4"),
            "a point fewer declared": ("No. Points: 3", "No. Points: 2"),
            "a variable not listed": ("\t3\tONOISE_NX1\tvoltage-density\n", ""),
            "an unreadable value": ("6.633249580710800e-12", "6.6332495807108OOe-12"),
            "no values": ("Values:", "Valeurs:"),
        }
        for name, (old, new) in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    nb.read_raw(self.garbled(old, new))
        with self.assertRaises(BenchError):
            nb.read_raw(os.path.join(self.tmp.name, "missing.raw"))


def cell_body(path):
    with open(path) as f:
        return read_subckts(f.read())["dcell"][1]


class Netlist(unittest.TestCase):
    """The cell with a starve device a side."""
    def setUp(self):
        self.body = cell_body(SPLIT)

    def test_devices_of_the_cell(self):
        devs = nb.devices(self.body)
        self.assertEqual(len(devs), 18)                          # 4 a side, 4 keepers, 6 band switches
        by = {d[0]: d for d in devs}
        self.assertEqual(by["Npip"], ("Npip", "outp", "inn", "sp", "vdd", "pmos_slvt l=20n nfin=9"))   # comment dropped
        self.assertNotIn("C0p", by)

    def test_device_lines_the_bench_cannot_read_fail(self):
        for line in ("M1 d g s b nmos_rvt l=20n nfin=1", "mx d g s b pmos_rvt l=20n nfin=1"):
            with self.assertRaises(BenchError):
                nb.devices(["N1 d g s b nmos_rvt l=20n nfin=1", line])
        self.assertEqual(nb.devices(["* M1 d g s b nmos", "C1 a 0 1f", ""]), [])

    def test_mirror_names(self):
        nodes = nb.node_set(nb.devices(self.body))
        for a, b in (("outp", "outn"), ("inp", "inn"), ("sp", "spn"), ("sn", "snn"), ("l0p", "l0n"), ("l2n", "l2p")):
            self.assertEqual(nb.mirror_name(a, nodes), b)
            self.assertEqual(nb.mirror_name(b, nodes), a)
        for n in ("vdd", "vss", "bp", "bn", "b0", "l3p", "out"):
            self.assertEqual(nb.mirror_name(n, nodes), n)

    def test_every_cell_device_has_a_twin(self):
        devs = nb.devices(self.body)
        twin = nb.mirror_map(devs)
        self.assertEqual(set(twin), {d[0] for d in devs})
        for n, m in twin.items():
            self.assertNotEqual(n, m)
            self.assertEqual(twin[m], n)
        self.assertEqual(twin["Npsp"], "Npsn")
        self.assertEqual(twin["Nkp1"], "Nkp2")
        self.assertEqual(twin["Nkn2"], "Nkn1")
        self.assertEqual(twin["Ns2p"], "Ns2n")

    def test_one_sided_cell_fails(self):
        devs = nb.devices(self.body + ["Nx outp bp vdd vdd pmos_rvt l=20n nfin=1"])
        with self.assertRaises(BenchError):
            nb.mirror_map(devs)
        # a twin of another size is no twin
        body = [l.replace("nfin=6", "nfin=5") if l.startswith("Npsn") else l for l in self.body]
        with self.assertRaises(BenchError):
            nb.mirror_map(nb.devices(body))
        # side n's pull-up starve and inverter left out, or its first band switch
        for gone in (("Npsn", "Npin", "Cw3"), ("Ns0n",)):
            with self.subTest(gone):
                body = [l for l in self.body if l.split()[0] not in gone]
                with self.assertRaises(BenchError):
                    nb.mirror_map(nb.devices(body))

    def test_parallel_devices_pair_in_order(self):
        body = [l for l in self.body if not l.startswith(("Npip", "Npin"))]
        split = ["Npip1 outp inn sp vdd pmos_slvt l=20n nfin=9", "Npip2 outp inn sp vdd pmos_slvt l=20n nfin=9",
                 "Npin1 outn inp spn vdd pmos_slvt l=20n nfin=9", "Npin2 outn inp spn vdd pmos_slvt l=20n nfin=9"]
        twin = nb.mirror_map(nb.devices(body + split))
        self.assertEqual([twin[n] for n in ("Npip1", "Npip2", "Npin1", "Npin2")], ["Npin1", "Npin2", "Npip1", "Npip2"])
        with self.assertRaises(BenchError):
            nb.mirror_map(nb.devices(body + split[:3]))          # two on side p, one on side n

    def test_kick_nodes(self):
        devs = nb.devices(self.body)
        self.assertEqual(nb.kick_nodes(devs, 3), ["outp", "outn", "sp", "sn", "spn", "snn", "l0p", "l0n", "l1p", "l1n"])
        self.assertEqual(nb.kick_nodes(devs, 0), ["outp", "outn", "sp", "sn", "spn", "snn"])
        self.assertEqual(nb.kick_nodes(devs, 4)[-2:], ["l2p", "l2n"])


class SharedNetlist(unittest.TestCase):
    """The cell with a pull-up and a pull-down rail that both sides share, each of parallel legs."""
    LEGS = ("Nps1", "Nps2", "Nps3", "Nns1", "Nns2", "Nns3")

    def setUp(self):
        self.body = cell_body(SHARED)

    def test_devices_of_the_cell(self):
        devs = nb.devices(self.body)
        self.assertEqual(len(devs), 20)                          # 6 legs, 4 inverters, 4 keepers, 6 band switches
        by = {d[0]: d for d in devs}
        self.assertEqual(by["Nps2"][1:5], ("sp", "bp", "vdd", "vdd"))
        self.assertEqual(by["Npin"][1:4], ("outn", "inp", "sp"))
        self.assertEqual(by["Nnin"][1:4], ("outn", "inp", "sn"))

    def test_rails_are_their_own_mirror(self):
        nodes = nb.node_set(nb.devices(self.body))
        self.assertNotIn("spn", nodes)
        self.assertNotIn("snn", nodes)
        for n in ("sp", "sn", "vdd", "bp"):
            self.assertEqual(nb.mirror_name(n, nodes), n)
        for a, b in (("outp", "outn"), ("inp", "inn"), ("l1p", "l1n")):
            self.assertEqual(nb.mirror_name(a, nodes), b)
            self.assertEqual(nb.mirror_name(b, nodes), a)

    def test_twins(self):
        devs = nb.devices(self.body)
        twin = nb.mirror_map(devs)
        self.assertEqual(set(twin), {d[0] for d in devs})
        for n in self.LEGS:
            self.assertEqual(twin[n], n)                         # identical legs: each its own twin
        for a, b in (("Npip", "Npin"), ("Nnip", "Nnin"), ("Nkp1", "Nkp2"), ("Nkn1", "Nkn2"), ("Ns0p", "Ns0n"),
                     ("Ns2p", "Ns2n")):
            self.assertEqual(twin[a], b)
            self.assertEqual(twin[b], a)
        self.assertEqual({n for n, m in twin.items() if n == m}, set(self.LEGS))

    def test_a_leg_of_any_size_is_its_own_twin(self):
        body = [l.replace("nfin=2", "nfin=3") if l.startswith("Nps2") else l for l in self.body]
        body.append("Nns4 sn bn vss vss nmos_slvt l=20n nfin=1")
        twin = nb.mirror_map(nb.devices(body))
        self.assertEqual((twin["Nps2"], twin["Nns4"]), ("Nps2", "Nns4"))

    def test_one_sided_cell_fails(self):
        for extra in ("Nx outp bp vdd vdd pmos_rvt l=20n nfin=1",      # a pull-up on one output
                      "Nx outn inp sp vdd pmos_slvt l=20n nfin=1",     # an inverter leg on one side
                      "Nx sp inn vdd vdd pmos_slvt l=20n nfin=2"):     # a leg on one side's input
            with self.subTest(extra):
                with self.assertRaises(BenchError):
                    nb.mirror_map(nb.devices(self.body + [extra]))
        # a twin of another size is no twin
        body = [l.replace("nfin=9", "nfin=8") if l.startswith("Nnin") else l for l in self.body]
        with self.assertRaises(BenchError):
            nb.mirror_map(nb.devices(body))
        # a band load on one side only: l0p has no l0n and is not shared
        body = [l for l in self.body if l.split()[0] not in ("Ns0n", "C0n", "Cw8")]
        with self.assertRaises(BenchError):
            nb.mirror_map(nb.devices(body))

    def test_kick_nodes(self):
        devs = nb.devices(self.body)
        self.assertEqual(nb.kick_nodes(devs, 5), ["outp", "outn", "sp", "sn", "l0p", "l0n", "l2p", "l2n"])
        self.assertEqual(nb.kick_nodes(devs, 0), ["outp", "outn", "sp", "sn"])


class Kicks(unittest.TestCase):
    def setUp(self):
        with open(SPLIT) as f:
            self.subs = read_subckts(f.read())

    @staticmethod
    def sources(text):
        """{node: (n+, n-, times, currents)} of the copy's current sources."""
        out = {}
        for l in text.splitlines():
            if l[:1] in "iI":
                m = re.fullmatch(r"Ik_(\S+) (\S+) (\S+) pwl\((.*)\)", l)
                if not m:
                    raise AssertionError(f"a current source not read: {l}")
                v = np.array([float(x) for x in m.group(4).split()])
                out[m.group(1)] = (m.group(2), m.group(3), v[0::2], v[1::2])
        return out

    def test_triangles_of_the_given_charge_and_time(self):
        kicks = {"outp": [(14.0123456789e-9, -2e-17), (3.3e-9, 2e-17)], "sn": [(9.87654e-10, 4e-18)]}
        text = nb.kicked_copy(self.subs, "dcell", "xl3", kicks)
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt dcell__xl3 " + self.subs["dcell"][0])
        self.assertEqual(lines[-1], ".ends dcell__xl3")
        for l in self.subs["dcell"][1]:
            self.assertIn(l, lines)
        src = self.sources(text)
        self.assertEqual(set(src), {"outp", "sn"})              # one source a kicked node
        for node, ks in kicks.items():
            plus, minus, t, i = src[node]
            self.assertEqual((plus, minus), ("0", node))         # from ground into the node: +q adds charge
            self.assertEqual((t[0], i[0]), (0.0, 0.0))
            self.assertTrue(np.all(np.diff(t) > 0))
            for tk, q in ks:
                sel = np.abs(t - tk) < nb.KW
                self.assertEqual(int(np.sum(sel)), 3)           # a triangle: up, peak, down
                area = isf.trapz(i[sel], t[sel])
                self.assertAlmostEqual(area / q, 1.0, delta=1e-5)
                centre = isf.trapz(i[sel] * t[sel], t[sel]) / area
                self.assertAlmostEqual(centre, tk, delta=1e-14)   # 10 fs
                self.assertAlmostEqual(t[sel][np.argmax(np.abs(i[sel]))], tk, delta=1e-14)
            # nothing outside the triangles
            far = np.ones(len(t), bool)
            for tk, _ in ks:
                far &= np.abs(t - tk) >= nb.KW / 2 * (1 - 1e-3)
            np.testing.assert_array_equal(i[far], 0.0)

    def test_flip_turns_the_charges_only(self):
        kicks = {"xl1": {"outp": [(1e-9, 2e-17), (2e-9, -2e-17)]}, "xl2": {"sn": [(1.5e-9, 4e-18)]}}
        f = nb.flip(kicks)
        self.assertEqual(f, {"xl1": {"outp": [(1e-9, -2e-17), (2e-9, 2e-17)]}, "xl2": {"sn": [(1.5e-9, -4e-18)]}})
        self.assertEqual(nb.flip(f), kicks)


class RoleTerms(unittest.TestCase):
    """Two nodes a and b of constant h over a 10 ps window, devices between them and to a rail."""
    W = 10e-12
    HA, HB = 200.0, 500.0                                        # s/C
    WN, KN = 1e-24, 1e-15                                        # A^2/Hz, A^2

    def setUp(self):
        self.h = {"a": [(0.0, self.HA), (self.W, self.HA)], "b": [(0.0, self.HB), (self.W, self.HB)]}
        g = "nmos_rvt l=20n nfin=1"
        self.devs = [("N1", "a", "g", "b", "vss", g), ("N2", "b", "g", "a", "vss", g),
                     ("N3", "a", "g", "vss", "vss", g), ("N4", "a", "g", "b", "vss", g),
                     ("N5", "x", "g", "b", "vss", g)]
        self.taus = {n: [0.0, self.W / 2, self.W] for n in ("N1", "N2", "N3", "N5")}
        self.noise = {("cell", n, j): (self.WN, self.KN) for n in self.taus for j in range(3)}

    def test_known_terms(self):
        out = nb.role_terms(self.h, self.noise, "cell", self.devs, self.taus, {"x": "a"})
        self.assertEqual(set(out), {"N1", "N2", "N3", "N5"})     # N4 has no taus: not counted
        for name, hdev in (("N1", self.HB - self.HA), ("N2", self.HA - self.HB), ("N3", -self.HA),
                           ("N5", self.HB - self.HA)):
            v, g = out[name]
            self.assertAlmostEqual(v / (0.5 * hdev ** 2 * self.WN * self.W), 1.0, delta=1e-12)
            self.assertAlmostEqual(g / (hdev * math.sqrt(self.KN) * self.W), 1.0, delta=1e-12)
        self.assertLess(out["N2"][1], 0)                         # drain and source swapped: the flicker turns

    def test_noise_varying_over_the_cycle(self):
        noise = dict(self.noise)
        noise.update({("cell", "N1", 0): (0.0, 0.0), ("cell", "N1", 1): (0.0, 0.0)})
        v, g = nb.role_terms(self.h, noise, "cell", self.devs[:1], {"N1": self.taus["N1"]})["N1"]
        hdev = self.HB - self.HA                                 # noise a ramp over the last half
        self.assertAlmostEqual(v / (0.5 * hdev ** 2 * self.WN * self.W / 4), 1.0, delta=1e-12)
        self.assertAlmostEqual(g / (hdev * math.sqrt(self.KN) * self.W / 4), 1.0, delta=1e-12)

    def test_missing_noise_fails(self):
        noise = dict(self.noise)
        del noise[("cell", "N1", 2)]
        with self.assertRaises((KeyError, BenchError)):
            nb.role_terms(self.h, noise, "cell", self.devs, self.taus, {"x": "a"})


if __name__ == "__main__":
    unittest.main()
