"""Tests of bench/measure.py (design review R3-6)."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import measure as m  # noqa: E402

T = 500e-12            # reference period (2 GHz)
VDD = 0.7


def square(t, delay, period=T, edge=10e-12, vdd=VDD):
    """A trapezoid clock of 50 % duty whose rising edges cross vdd/2 at delay + k*period."""
    x = (t - delay + edge / 2) % period
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def grid(n, t_first, period=T):
    return t_first + np.arange(n) * period


class RisingEdges(unittest.TestCase):
    def test_ramp_known_crossing(self):
        t = np.array([0.0, 1e-9, 2e-9])
        v = np.array([0.0, 1.0, 0.0])
        r = m.rising_edges(t, v, 0.25)
        self.assertEqual(len(r), 1)
        self.assertAlmostEqual(r[0], 0.25e-9, delta=1e-18)    # 0.5 ns or 0.125 ns would be a slip

    def test_clock_edges_and_levels_in_both_orders(self):
        t = np.arange(0, 5e-9, 0.5e-12)
        v = square(t, 100e-12)
        r = m.rising_edges(t, v, VDD / 2)
        np.testing.assert_allclose(r, grid(10, 100e-12), atol=1e-15)
        # a lower level is crossed earlier on a rising edge, a higher one later
        lo, hi = m.rising_edges(t, v, 0.2 * VDD), m.rising_edges(t, v, 0.8 * VDD)
        np.testing.assert_allclose(hi - lo, 6e-12, atol=1e-15)

    def test_falling_edges_are_not_rising(self):
        t = np.arange(0, 5e-9, 0.5e-12)
        v = square(t, 100e-12)
        falls = m.rising_edges(t, VDD - v, VDD / 2)           # the inverted clock rises where v falls
        np.testing.assert_allclose(falls, grid(10, 100e-12 + T / 2), atol=1e-15)

    def test_bad_input_fails(self):
        t = np.arange(5) * 1e-12
        with self.assertRaises(ValueError):
            m.rising_edges([], [], 0.3)
        with self.assertRaises(ValueError):
            m.rising_edges(t, np.zeros(4), 0.3)                 # mismatched lengths
        with self.assertRaises(ValueError):
            m.rising_edges(t, [0, 0.1, float("nan"), 0.5, 0.7], 0.3)
        with self.assertRaises(ValueError):
            m.rising_edges(t[::-1], np.linspace(0, 0.7, 5), 0.3)  # time running backwards
        with self.assertRaises(ValueError):
            m.rising_edges(t, np.linspace(0, 0.7, 5), float("nan"))


class PairErrors(unittest.TestCase):
    def test_known_offsets_and_sign(self):
        ref = grid(4, 1e-9)
        fb = ref + np.array([3e-12, -7e-12, 3e-12, -7e-12])
        np.testing.assert_allclose(m.pair_errors_ps(ref, fb), [3, -7, 3, -7], atol=1e-9)
        # arguments swapped: the signs turn
        np.testing.assert_allclose(m.pair_errors_ps(fb, ref), [-3, 7, -3, 7], atol=1e-9)

    def test_nearest_edge_is_taken(self):
        ref = np.array([1e-9, 1.5e-9])
        fb = np.array([0.6e-9, 1.002e-9, 1.4e-9, 1.499e-9, 2.2e-9])
        np.testing.assert_allclose(m.pair_errors_ps(ref, fb), [2, -1], atol=1e-9)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            m.pair_errors_ps([1e-9], [])
        with self.assertRaises(ValueError):
            m.pair_errors_ps([], [1e-9])
        with self.assertRaises(ValueError):
            m.pair_errors_ps([1e-9, float("nan")], [1e-9])


class StaticPhaseError(unittest.TestCase):
    def test_signed_mean_of_the_last_n(self):
        self.assertAlmostEqual(m.static_phase_error_ps([100, 100, 1, 3], 2), 2.0)
        self.assertAlmostEqual(m.static_phase_error_ps([100, 100, 3, 1], 2), 2.0)
        self.assertAlmostEqual(m.static_phase_error_ps([-1, -3], 2), -2.0)      # sign kept, no abs
        self.assertAlmostEqual(m.static_phase_error_ps([1, -3], 2), -1.0)

    def test_d8b_late_is_positive_and_early_negative(self):
        t = np.arange(0, 6e-9, 0.5e-12)
        p0 = m.rising_edges(t, square(t, 120e-12), VDD / 2)
        for shift, want in ((2e-12, 2.0), (-2e-12, -2.0)):
            d8b = m.rising_edges(t, square(t, 120e-12 + shift), VDD / 2)
            e = m.pair_errors_ps(p0[2:], d8b)
            self.assertAlmostEqual(m.static_phase_error_ps(e, 8), want, delta=1e-6)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            m.static_phase_error_ps([1.0], 2)                   # fewer errors than cycles
        with self.assertRaises(ValueError):
            m.static_phase_error_ps([1.0, 2.0], 0)
        with self.assertRaises(ValueError):
            m.static_phase_error_ps([1.0, float("nan")], 2)
        with self.assertRaises(ValueError):
            m.static_phase_error_ps([], 1)


class Locked(unittest.TestCase):
    def test_window_edges(self):
        self.assertTrue(m.locked([0.0, 4.9, -4.9], 3))
        self.assertFalse(m.locked([0.0, 5.1, 0.0], 3))
        self.assertFalse(m.locked([-5.1, 0.0, 0.0], 3))        # early counts like late
        self.assertTrue(m.locked([3.0, -3.0], 2))               # a halved window would fail this
        self.assertFalse(m.locked([6.0, 0.0], 2))               # a doubled window would pass this

    def test_only_the_last_n_count(self):
        self.assertTrue(m.locked([20.0, 1.0, 1.0], 2))
        self.assertFalse(m.locked([20.0, 1.0, 1.0], 3))
        self.assertFalse(m.locked([1.0, 1.0, 20.0], 2))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            m.locked([1.0], 2)
        with self.assertRaises(ValueError):
            m.locked([], 1)
        with self.assertRaises(ValueError):
            m.locked([1.0, float("nan")], 2)
        with self.assertRaises(ValueError):
            m.locked([1.0, 2.0], None)
        with self.assertRaises(ValueError):
            m.locked([1.0, 2.0], 2, tol_ps="five")


class Jitter(unittest.TestCase):
    def test_known_peak_to_peak_and_phase(self):
        p0 = grid(8, 1e-9)
        p1 = grid(8, 1.03e-9)
        p1[3] += 1.5e-12
        p2 = grid(8, 1.06e-9)
        p2[2] -= 0.5e-12
        p2[5] += 0.5e-12
        pp, k = m.dj_pp_ps([p0, p1, p2], T, 1e-9, 8)
        self.assertAlmostEqual(pp, 1.5, delta=1e-6)
        self.assertEqual(k, 1)
        pp, k = m.dj_pp_ps([p2, p0, p1], T, 1e-9, 8)            # the other order
        self.assertAlmostEqual(pp, 1.5, delta=1e-6)
        self.assertEqual(k, 2)
        p1[3] -= 3e-12                                          # the same jump early
        self.assertAlmostEqual(m.dj_pp_ps([p0, p1], T, 1e-9, 8)[0], 1.5, delta=1e-6)

    def test_edges_before_the_window_do_not_count(self):
        p0 = np.concatenate(([0.3e-9], grid(8, 1e-9)))
        self.assertAlmostEqual(m.dj_pp_ps([p0], T, 1e-9, 8)[0], 0.0, delta=1e-6)

    def test_missing_or_few_edges_fail(self):
        p0 = np.delete(grid(9, 1e-9), 4)                        # one edge lost
        with self.assertRaises(ValueError):
            m.dj_pp_ps([p0], T, 1e-9, 8)
        with self.assertRaises(ValueError):
            m.dj_pp_ps([grid(5, 1e-9)], T, 1e-9, 8)
        with self.assertRaises(ValueError):
            m.dj_pp_ps([grid(8, 1e-9)], 0.0, 1e-9, 8)
        with self.assertRaises(ValueError):
            m.dj_pp_ps([], T, 1e-9, 8)
        with self.assertRaises(ValueError):
            m.dj_pp_ps([np.append(grid(8, 1e-9), float("nan"))], T, 1e-9, 8)


class Spacings(unittest.TestCase):
    def test_means_are_the_window_start(self):
        edges = [grid(12, 37e-12), grid(12, 60e-12)]
        np.testing.assert_allclose(m.phase_means(edges, T, 1.5e-9, 6), [1.537e-9, 1.56e-9], atol=1e-18)

    def test_even_phases(self):
        sp, worst = m.spacings_ps(np.arange(16) * T / 16, T)
        np.testing.assert_allclose(sp, 31.25, atol=1e-9)
        self.assertAlmostEqual(worst, 0.0, delta=1e-9)

    def test_known_errors_in_both_orders(self):
        means = np.arange(16) * T / 16
        means[8] += 2e-12
        means[3] -= 1e-12
        sp, worst = m.spacings_ps(means, T)
        self.assertAlmostEqual(sp[7], 33.25, delta=1e-9)        # p7 to p8 long
        self.assertAlmostEqual(sp[8], 29.25, delta=1e-9)        # p8 to p9 short
        self.assertAlmostEqual(sp[2], 30.25, delta=1e-9)
        self.assertAlmostEqual(sp[3], 32.25, delta=1e-9)
        self.assertAlmostEqual(worst, 2.0, delta=1e-9)
        means[15] += 3e-12                                      # p15 to p0 wraps to the next cycle
        sp, worst = m.spacings_ps(means, T)
        self.assertAlmostEqual(sp[15], 28.25, delta=1e-9)
        self.assertAlmostEqual(worst, 3.0, delta=1e-9)

    def test_whole_periods_do_not_matter_and_order_does(self):
        means = np.arange(16) * T / 16 + np.arange(16) % 3 * T
        np.testing.assert_allclose(m.spacings_ps(means, T)[0], 31.25, atol=1e-9)
        sp, worst = m.spacings_ps(np.arange(16)[::-1] * T / 16, T)   # phases given backwards
        self.assertAlmostEqual(worst, 437.5, delta=1e-9)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            m.spacings_ps(np.arange(15) * T / 16, T)
        with self.assertRaises(ValueError):
            m.spacings_ps(np.append(np.arange(15) * T / 16, float("nan")), T)
        with self.assertRaises(ValueError):
            m.spacings_ps(np.arange(16) * T / 16, 0.0)
        with self.assertRaises(ValueError):
            m.phase_means([grid(3, 1e-9)], T, 1e-9, 6)


class Power(unittest.TestCase):
    def test_known_power_and_window(self):
        t = np.linspace(0, 2e-9, 2001)
        i = np.where(t < 1e-9, -1e-3, -3e-3)                    # the source delivers: negative branch current
        self.assertAlmostEqual(m.mean_power_mw(t, i, 0.7, 1.001e-9, 2e-9), 2.1, delta=1e-6)
        self.assertAlmostEqual(m.mean_power_mw(t, i, 0.7, 0.0, 0.999e-9), 0.7, delta=1e-6)
        self.assertAlmostEqual(m.mean_power_mw(t, -i, 0.7, 0.0, 0.999e-9), -0.7, delta=1e-6)

    def test_bad_input_fails(self):
        t = np.linspace(0, 2e-9, 11)
        with self.assertRaises(ValueError):
            m.mean_power_mw(t, np.zeros(10), 0.7, 0, 1e-9)
        with self.assertRaises(ValueError):
            m.mean_power_mw(t, np.zeros(11), 0.7, 1e-9, 1e-9)       # empty window
        with self.assertRaises(ValueError):
            m.mean_power_mw(t, np.zeros(11), 0.7, 3e-9, 4e-9)       # window past the data
        with self.assertRaises(ValueError):
            m.mean_power_mw(t, np.full(11, float("nan")), 0.7, 0, 1e-9)
        with self.assertRaises(ValueError):
            m.mean_power_mw(t, np.zeros(11), 0.0, 0, 1e-9)


class Settling(unittest.TestCase):
    def test_known_tau_in_both_signs(self):
        t = np.arange(0, 60e-9, 0.1e-9)
        for tau in (5e-9, 10e-9):
            self.assertAlmostEqual(m.settling_tau(t, 20 * np.exp(-t / tau)), tau, delta=0.01 * tau)
            self.assertAlmostEqual(m.settling_tau(t, -15 * np.exp(-t / tau)), tau, delta=0.01 * tau)

    def test_time_counts_from_the_first_sample(self):
        t = np.arange(0, 60e-9, 0.1e-9)
        self.assertAlmostEqual(m.settling_tau(t + 7e-9, 20 * np.exp(-t / 4e-9)), 4e-9, delta=0.04e-9)

    def test_bad_input_fails(self):
        t = np.arange(0, 10e-9, 1e-9)
        with self.assertRaises(ValueError):
            m.settling_tau(t, 5 * np.exp(t / 4e-9))                 # grows
        with self.assertRaises(ValueError):
            m.settling_tau(t, np.zeros(10))
        with self.assertRaises(ValueError):
            m.settling_tau(t, np.ones(9))
        with self.assertRaises(ValueError):
            m.settling_tau(t, np.append(np.ones(9), float("nan")))
        with self.assertRaises(ValueError):
            m.settling_tau([], [])


class StepTau(unittest.TestCase):
    """The loop bench's settling time of a phase-error trace toward its final value."""
    @staticmethod
    def trace(tau_ns, start_ps, final_ps, wait=8, n=80, t_cyc=0.5):
        t = np.arange(n) * t_cyc
        e = final_ps + start_ps * np.exp(-np.maximum(t - wait * t_cyc, 0) / tau_ns)
        e[:wait] = 500.0                                  # start-up: left out
        return t, e

    def test_known_tau_about_a_final_value_in_both_signs(self):
        for tau in (2.0, 4.0):
            for start, final in ((15.0, 0.3), (-15.0, -0.3), (20.0, -1.0)):
                t, e = self.trace(tau, start, final)
                self.assertAlmostEqual(m.step_tau(t, e, 8, 20), tau, delta=0.03 * tau)

    def test_wait_is_left_out_and_timed_from_80_percent(self):
        t, e = self.trace(3.0, 20.0, 0.0)
        e[8:10] = 30.0                                    # a peak after the wait: the run starts below 80 % of it
        self.assertAlmostEqual(m.step_tau(t, e, 8, 20), 3.0, delta=0.1)
        self.assertLess(m.step_tau(t, e, 0, 20), 2.0)     # the start-up counted: its 500 ps decides

    def test_bad_input_fails(self):
        t, e = self.trace(3.0, 20.0, 0.0)
        with self.assertRaises(ValueError):
            m.step_tau(t, np.full(80, 0.2), 8, 20)        # never 2 ps from its final value
        with self.assertRaises(ValueError):
            m.step_tau(t[:30], e[:30], 8, 20)              # too short
        with self.assertRaises(ValueError):
            m.step_tau(t, e[:-1], 8, 20)
        with self.assertRaises(ValueError):
            m.step_tau(t, np.append(e[:-1], float("nan")), 8, 20)
        with self.assertRaises(ValueError):
            m.step_tau(t, e, -1, 20)


class WorstOf(unittest.TestCase):
    def test_worst_magnitude_and_name(self):
        self.assertEqual(m.worst_of([("a", 1.0), ("b", -3.0), ("c", 2.0)]), (3.0, "b"))
        self.assertEqual(m.worst_of([("c", 2.0), ("b", -3.0), ("a", 1.0)]), (3.0, "b"))
        self.assertEqual(m.worst_of({"x": 0.5, "y": 0.25}), (0.5, "x"))
        self.assertEqual(m.worst_of({"y": 0.25, "x": -0.5}), (0.5, "x"))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            m.worst_of([])
        with self.assertRaises(ValueError):
            m.worst_of([("a", 1.0), ("b", float("nan"))])
        with self.assertRaises(ValueError):
            m.worst_of([("a", "garbled")])


if __name__ == "__main__":
    unittest.main()


class TestGains(unittest.TestCase):
    def loop(self, a=0.25, g=0.004, e0=15.0, n=40, v0=0.33, fin=0.0):
        """A first-order loop: Vc moves g mV a cycle per ps, the line's gain a/g ps per mV."""
        e, v = [e0], [v0]
        for _ in range(n):
            v.append(v[-1] + g * (e[-1] - fin) * 1e-3)
            e.append(fin + (e[-1] - fin) * (1 - a))
        return e, v

    def test_known_gains(self):
        e, v = self.loop()
        pump, line, n = m.step_gains(e, v, 0, 10)
        self.assertAlmostEqual(pump, 0.004, places=9)
        self.assertAlmostEqual(line, 0.25 / 0.004, places=6)
        self.assertGreaterEqual(n, 3)

    def test_other_gains_and_sign(self):
        e, v = self.loop(a=0.1, g=0.002, e0=-12.0)
        pump, line, _ = m.step_gains(e, v, 0, 10)
        self.assertAlmostEqual(pump, 0.002, places=9)
        self.assertAlmostEqual(line, 50.0, places=6)
        # a line whose delay grows with Vc reads a negative gain
        _, line2, _ = m.step_gains(e, [2 * v[0] - x for x in v], 0, 10)
        self.assertAlmostEqual(line2, -50.0, places=6)

    def test_start_cycle(self):
        e, v = self.loop()
        e2, v2 = [99.0, -40.0] + e, [0.2, 0.5] + v        # two cycles before the detector acts
        pump, line, _ = m.step_gains(e2, v2, 2, 10)
        self.assertAlmostEqual(pump, 0.004, places=9)
        self.assertAlmostEqual(line, 62.5, places=6)

    def test_refuses(self):
        e, v = self.loop()
        with self.assertRaises(ValueError):
            m.step_gains(e, v[:-1], 0, 10)                   # lengths differ
        with self.assertRaises(ValueError):
            m.step_gains([1.0] * 30, [0.3] * 30, 0, 10)      # nothing settles
        with self.assertRaises(ValueError):
            m.step_gains(e[:6], v[:6], 0, 10)                # too short
        with self.assertRaises(ValueError):
            m.step_gains(e[:-1] + [float("nan")], v, 0, 10)  # garbled
        with self.assertRaises(ValueError):
            m.slope([1, 1, 1], [1, 2, 3])                   # no spread
        self.assertAlmostEqual(m.slope([0, 1, 2], [1, 3, 5]), 2.0)
        self.assertAlmostEqual(m.slope([2, 1, 0], [1, 3, 5]), -2.0)
