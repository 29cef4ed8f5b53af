"""Tests of the servo bench's measures: pulses, gains, offsets, the leak's share, the log's figures."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import mismatch  # noqa: E402
import servo as sb  # noqa: E402
from spacing import BenchError  # noqa: E402

K, G, I, E0, Q0 = 300.0, 0.5, 15.0, 2.0, -10.0    # ps/V, fF, uA, ps, aC


def point(vd, act=True, later=0.0, k=K, g=G, i=I):
    """A run of a servo that follows the model: A - B = E0 - K vd (actuator on), Q = I (A - B) - G vd + Q0."""
    ab = (E0 - k * vd if act else E0) + later
    return vd, ab, i * ab - g * 1e3 * vd + Q0


class Pulses(unittest.TestCase):
    def test_known_widths(self):
        starts = [1.0e-9, 1.5e-9, 2.0e-9]
        ends = [0.9e-9, 1.03e-9, 1.531e-9, 2.029e-9]
        np.testing.assert_allclose(sb.pulse_widths_ps(starts, ends, 1.0e-9, 2.1e-9), [30.0, 31.0, 29.0])

    def test_window(self):
        got = sb.pulse_widths_ps([1.0e-9, 1.5e-9], [1.03e-9, 1.53e-9], 1.2e-9, 1.6e-9)
        np.testing.assert_allclose(got, [30.0])

    def test_end_missing_fails(self):
        with self.assertRaises(ValueError):
            sb.pulse_widths_ps([1.0e-9, 1.5e-9], [1.03e-9], 1.0e-9, 2.0e-9)

    def test_no_start_fails(self):
        with self.assertRaises(ValueError):
            sb.pulse_widths_ps([0.5e-9], [0.53e-9], 1.0e-9, 2.0e-9)

    def test_garbled_fails(self):
        for bad in ([1.0e-9, np.nan], [], "edges"):
            with self.assertRaises(ValueError):
                sb.pulse_widths_ps(bad, [1.03e-9], 0.0, 2.0e-9)

    def test_delays_before(self):
        # an end takes the last start before it, whatever came earlier
        got = sb.delays_before_ps([0.7e-9, 1.0e-9, 1.5e-9], [1.22e-9, 1.72e-9], 1.0e-9, 2.0e-9)
        np.testing.assert_allclose(got, [220.0, 220.0])

    def test_delays_before_fails(self):
        with self.assertRaises(ValueError):
            sb.delays_before_ps([1.5e-9], [1.22e-9], 1.0e-9, 2.0e-9)
        with self.assertRaises(ValueError):
            sb.delays_before_ps([1.0e-9], [0.9e-9], 1.0e-9, 2.0e-9)


class Nearest(unittest.TestCase):
    def test_known(self):
        refs = [0.0, 0.5e-9, 1.0e-9]
        got = sb.nearest_offsets_ps(refs, [0.49e-9, 0.52e-9, 0.98e-9, 1.6e-9], 0.4e-9, 1.1e-9)
        np.testing.assert_allclose(got, [-10.0, 20.0, -20.0])

    def test_none_in_window_fails(self):
        with self.assertRaises(ValueError):
            sb.nearest_offsets_ps([0.0, 0.5e-9], [0.2e-9], 0.3e-9, 0.6e-9)


class Line(unittest.TestCase):
    def test_known(self):
        s, x0 = sb.line_through(1.0, 2.0, 3.0, -2.0)
        self.assertAlmostEqual(s, -2.0)
        self.assertAlmostEqual(x0, 2.0)

    def test_both_orders(self):
        self.assertEqual(sb.line_through(1.0, 2.0, 3.0, -2.0), sb.line_through(3.0, -2.0, 1.0, 2.0))

    def test_degenerate_fails(self):
        with self.assertRaises(ValueError):
            sb.line_through(1.0, 2.0, 1.0, 3.0)
        with self.assertRaises(ValueError):
            sb.line_through(1.0, 2.0, 3.0, 2.0)
        with self.assertRaises(ValueError):
            sb.line_through(1.0, float("nan"), 3.0, 2.0)


class Gains(unittest.TestCase):
    def runs(self, **kw):
        return (point(-0.03, **kw), point(0.03, **kw), point(-0.03, False, **kw), point(0.03, False, **kw),
                point(0.03, False, 2.0, **kw))

    def test_known_answer(self):
        g = sb.gains(*self.runs())
        self.assertAlmostEqual(g["k"], K)
        self.assertAlmostEqual(g["g"], G)
        self.assertAlmostEqual(g["i"], I)
        # Q = 0 where I (E0 - K vd) - G vd + Q0 = 0
        vd0 = (I * E0 + Q0) / (I * K + G * 1e3)
        self.assertAlmostEqual(g["vd0"], vd0)
        self.assertAlmostEqual(g["ab0"], E0 - K * vd0)
        self.assertAlmostEqual(g["sab"], I + G * 1e3 / K)

    def test_runs_in_either_order(self):
        a = self.runs()
        g1 = sb.gains(*a)
        g2 = sb.gains(a[1], a[0], a[3], a[2], a[4])
        for key in g1:
            self.assertAlmostEqual(g1[key], g2[key])

    def test_wrong_sign_fails(self):
        # an actuator wired the wrong way round: A - B rises with tp - tn
        with self.assertRaises(ValueError):
            sb.gains(*self.runs(k=-K))
        # a pump whose charge falls as A grows
        with self.assertRaises(ValueError):
            sb.gains(*self.runs(i=-I))

    def test_delayed_run_elsewhere_fails(self):
        a = list(self.runs())
        a[4] = point(0.01, False, 2.0)
        with self.assertRaises(ValueError):
            sb.gains(*a)

    def test_garbled_fails(self):
        a = list(self.runs())
        a[1] = (0.03, float("nan"), 5.0)
        with self.assertRaises(ValueError):
            sb.gains(*a)


class Offsets(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(sb.offset_ps(1.0, 30.0, 15.0), -1.0)
        self.assertAlmostEqual(sb.offset_ps(-1.0, -30.0, 15.0), 1.0)

    def test_zero_slope_fails(self):
        with self.assertRaises(ValueError):
            sb.offset_ps(1.0, 30.0, 0.0)
        with self.assertRaises(ValueError):
            sb.offset_ps(1.0, "x", 15.0)

    def test_sigma(self):
        self.assertAlmostEqual(sb.sigma([1.0, -1.0, 1.0, -1.0]), np.sqrt(4.0 / 3.0))
        with self.assertRaises(ValueError):
            sb.sigma([1.0])
        with self.assertRaises(ValueError):
            sb.sigma([1.0, np.inf])

    def test_residual(self):
        self.assertAlmostEqual(sb.residual_pct(0.5, 4.5), 10.0)
        self.assertEqual(sb.residual_pct(0.0, 4.5), 0.0)
        with self.assertRaises(ValueError):
            sb.residual_pct(-0.1, 4.5)
        with self.assertRaises(ValueError):
            sb.residual_pct(0.5, 0.0)


class Log(unittest.TestCase):
    def test_read(self):
        self.assertEqual(sb.read_figures("x\nservo = 1e-7 2.5 0.4 0.41\n", "servo", 4), [1e-7, 2.5, 0.4, 0.41])

    def test_missing_or_garbled_fails(self):
        for log in ("", "servo = 1 2 3\n", "servo = 1 2 3 4\nservo = 1 2 3 4\n", "servo = 1 2 x 4\n",
                    "servo =    \n", "servo = 1 2 nan 4\n"):
            with self.assertRaises(ValueError):
                sb.read_figures(log, "servo", 4)


class Bands(unittest.TestCase):
    def test_each_first(self):
        for first in range(8):
            asked = []

            def pred(b):
                asked.append(b)
                return b >= first
            self.assertEqual(sb.first_true(pred, 8), first)
            self.assertNotIn(7, asked)
            self.assertLessEqual(len(asked), 3)


class Netlist(unittest.TestCase):
    BODY = ["Nx a tp vss vss nmos_slvt l=20n nfin=2 $ note", "Cs tp tn {200e-15*cspread} $ a_s",
            "Ccp tp vss {10e-15*cspread}", "Ccn tn vss {10e-15*cspread}", "Cw3 tp vss {cwire*cspread}",
            "Cw4 tn vss {cwire*cspread}", "Cw5 a vss {cwire*cspread}"]

    def subs(self, body):
        return {"servo": ("p7 p8 p15 p0 done rst bn w1p w1n vdd vss", body)}

    def test_held(self):
        text, name, n, lines = sb.held_servo(self.subs(self.BODY), 0.02, sb.servo_nets(), mismatch.seeded(1), 0.4)
        self.assertEqual((n, lines), (1, 1))
        self.assertEqual(name, "servoh__xs")
        self.assertEqual(text.splitlines()[0], ".subckt servoh__xs p7 p8 p15 p0 done rst bn w1p w1n vdd vss")
        self.assertIn("vhold tp tn dc 0.020000", text)
        self.assertNotIn("Cs tp tn", text)
        self.assertIn("delvtrand=", text.splitlines()[1])
        self.assertIn("Ropp tp opcm 1e12", text)

    def test_held_without_offsets(self):
        text, _, _, _ = sb.held_servo(self.subs(self.BODY), 0.02, sb.servo_nets())
        self.assertNotIn("delvtrand", text)
        self.assertNotIn("opcm", text)

    def test_held_reversed(self):
        body = [l.replace("Cs tp tn", "Cs tn tp") for l in self.BODY]
        text, _, _, _ = sb.held_servo(self.subs(body), 0.02, sb.servo_nets())
        self.assertIn("vhold tn tp dc -0.020000", text)

    def offsets(self, body, seed=3, act=True):
        """Each device line's delvtrand in a held copy: name -> volts."""
        text, _, n, lines = sb.held_servo(self.subs(body), 0.0, sb.servo_nets(act), mismatch.seeded(seed))
        got = {l.split()[0]: float(l.split("delvtrand=")[1].split()[0]) for l in text.splitlines() if "delvtrand=" in l}
        return got, n, lines

    def test_a_twin_draws_once_however_written(self):
        # a lane input as two 1-fin lines, as one 2-fin line and as 'nfin=1 m=2'; drain and source swapped on one
        twin = ["Na2p p8x p8 ia vdd pmos_slvt l=20n nfin=1 $ lane input", "Na3p ia p8 p8x vdd pmos_slvt l=20n nfin=1"]
        one = ["Na2p p8x p8 ia vdd pmos_slvt l=20n nfin=2 $ lane input"]
        mult = ["Na2p p8x p8 ia vdd pmos_slvt l=20n nfin=1 m=2"]
        other = ["Nkt kt bn vss vss nmos_slvt l=20n nfin=8", "Nts top pd vdd vdd pmos_slvt l=40n nfin=4"]
        got2, n2, l2 = self.offsets(self.BODY + twin + other)
        got1, n1, l1 = self.offsets(self.BODY + one + other)
        gotm, _, _ = self.offsets(self.BODY + mult + other)
        self.assertEqual((n2, l2), (4, 5))
        self.assertEqual((n1, l1), (4, 4))
        self.assertEqual(got2["Na2p"], got2["Na3p"])
        self.assertEqual(got2["Na2p"], got1["Na2p"])
        self.assertEqual(got1["Na2p"], gotm["Na2p"])
        for d in ("Nx", "Nkt", "Nts"):
            self.assertEqual(got2[d], got1[d])                # a rewrite moves no other draw
        self.assertEqual(len({got1[d] for d in ("Nx", "Na2p", "Nkt", "Nts")}), 4)
        self.assertNotEqual(got1["Na2p"], self.offsets(self.BODY + one + other, seed=4)[0]["Na2p"])

    def test_draw_is_the_groups(self):
        # a device draws mismatch.draw of its group's key over the servo's instance, whatever the deck ties
        # its pins to (the actuator's drains on WS1's outputs or on vdd)
        body = self.BODY + ["Nkp w1p tp kt vss nmos_slvt l=40n nfin=8"]
        g = mismatch.groups(self.subs(body), [(sb.SERVO, "servo", sb.servo_nets())])
        key = next(k for k, parts in g.items() if parts[0][1] == "Nkp")
        on, _, _ = self.offsets(body)
        self.assertAlmostEqual(on["Nkp"], mismatch.draw(3, key), 6)
        self.assertEqual(on, self.offsets(body, act=False)[0])

    def test_no_or_two_cs_fails(self):
        with self.assertRaises(BenchError):
            sb.held_servo(self.subs([l for l in self.BODY if not l.startswith("Cs")]), 0.0, sb.servo_nets())
        with self.assertRaises(BenchError):
            sb.held_servo(self.subs(self.BODY + ["Cs2 tp tn {1e-15*cspread}"]), 0.0, sb.servo_nets())

    def test_instance_or_m_line_fails(self):
        for bad in ("xinv a b vdd vss inv", "M1 a tp vss vss nmos_slvt l=20n"):
            with self.assertRaises(BenchError):
                sb.held_servo(self.subs(self.BODY + [bad]), 0.0, sb.servo_nets())

    def test_cs(self):
        cw = 0.15e-15
        want = 200e-15 * 1.15 + (10e-15 + cw) * 1.15 / 2
        self.assertAlmostEqual(sb.cs_of(self.subs(self.BODY), 1.15, cw) / want, 1.0)

    def test_cs_garbled_fails(self):
        with self.assertRaises(BenchError):
            sb.cs_of(self.subs(self.BODY + ["Cx tp vss 3f"]), 1.0, 0.15e-15)
        with self.assertRaises(BenchError):
            sb.cs_of(self.subs(self.BODY + ["Cy tp a {1e-15*cspread}"]), 1.0, 0.15e-15)
        with self.assertRaises(BenchError):
            sb.cs_of(self.subs([l for l in self.BODY if not l.startswith("Cs")]), 1.0, 0.15e-15)


if __name__ == "__main__":
    unittest.main()
