"""The model bench's servo runs: the lock point from the line table, the servo's state from held runs, the reset deck."""
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import servo_state as ss  # noqa: E402
from spacing import BenchError  # noqa: E402

K, PULL, P0, A_S, CS = 400.0, 0.5, -0.25, 0.03, 250e-15   # ps/V, ps/ps, ps/ps, a cycle, F


def run(vd, k=K, pull=PULL, p0=P0, a_s=A_S):
    """A held run of a linear servo: A - B = 2 - K vd, its charge a_s Cs per volt against vd, d8b and p0 by x."""
    x = -k * vd
    return dict(vd=vd, ab=2.0 + x, q=-a_s * CS * vd * 1e18, d8b=-1.0 + pull * x, p0=110.0 + p0 * x)


class LockPoint(unittest.TestCase):
    VLINE = [0.29, 0.30, 0.32, 0.36, 0.40]

    def table(self, at):
        """Band b's delay falls 1000 ps/V through at(b) ps at 0.32 V."""
        return {(b, k): at(b) - 1000 * (v - 0.32) for b in range(8) for k, v in enumerate(self.VLINE)}

    def test_known(self):
        band, vc, s = ss.lock_point(self.VLINE, self.table(lambda b: 200 + 20 * b), 1)
        # at th_lo (0.30 V) band 2 gives 260 ps, band 1 240: band 2, 250 ps at 0.31 V
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vc, 0.31)
        self.assertAlmostEqual(s, -1000)

    def test_none_reaches(self):
        with self.assertRaises(ValueError):
            ss.lock_point(self.VLINE, self.table(lambda b: 100 + b), 1)

    def test_band_too_slow_over_the_table(self):
        # band 0 is longer than 250 ps over the whole table: the search would take it, but it can't lock
        with self.assertRaises(ValueError):
            ss.lock_point(self.VLINE, self.table(lambda b: 400 + b), 1)


class State(unittest.TestCase):
    def state(self, **kw):
        small = (run(-0.03, **kw), run(0.03, **kw))
        ends = (run(-0.075, **kw), run(0.075, **kw))
        return ss.state(small, ends, CS, 0.2e-6, (0.001, -0.002), 10e-6)

    def test_known(self):
        st = self.state()
        self.assertAlmostEqual(st["k_ps_per_v"], K)
        self.assertAlmostEqual(st["a_s"], A_S)
        self.assertAlmostEqual(st["pull"], PULL)
        self.assertAlmostEqual(st["p0_pull"], P0)
        self.assertAlmostEqual(st["x_lo_ps"], 30.0)
        self.assertAlmostEqual(st["x_hi_ps"], -30.0)
        self.assertAlmostEqual(st["rst_tau_ns"], 1250.0)
        # 1 mV more of tp - tn in 10 us at the low end is 0.4 ps less of x: -0.04 ps a us
        self.assertAlmostEqual(st["drift_lo_ps_per_us"], -0.04)
        self.assertAlmostEqual(st["drift_hi_ps_per_us"], 0.08)

    def test_x_from_tp_equal_tn(self):
        # an offset of A - B moves neither end: x counts from tp = tn
        small = [dict(r, ab=r["ab"] + 5) for r in (run(-0.03), run(0.03))]
        ends = [dict(r, ab=r["ab"] + 5) for r in (run(-0.075), run(0.075))]
        st = ss.state(small, ends, CS, 0.2e-6, (0, 0), 10e-6)
        self.assertAlmostEqual(st["x_lo_ps"], 30.0)

    def test_refusals(self):
        for what, kw in (("no feedback", dict(k=-K)), ("a_s above 1", dict(a_s=1.5)), ("a_s negative", dict(a_s=-0.01))):
            with self.subTest(what=what), self.assertRaises(ValueError):
                self.state(**kw)
        with self.assertRaises(ValueError):
            ss.state((run(-0.03), run(0.03)), (run(-0.075), run(0.075)), CS, 0.0, (0, 0), 10e-6)
        with self.assertRaises(ValueError):                       # ends on one side of tp = tn
            ss.state((run(-0.03), run(0.03)), (run(0.01), run(0.075)), CS, 0.2e-6, (0, 0), 10e-6)


class ResetDeck(unittest.TestCase):
    def test_tn_held(self):
        held = (".subckt servoh__xs p7 tp\nvhold tp tn dc 0.07\n.ends servoh__xs", "servoh__xs")
        deck = ss.reset_deck("r", "h.sp", "n.sp", 0.7, held, 0.41)
        lines = deck.splitlines()
        self.assertEqual(lines[lines.index(".ends servoh__xs") - 1], "vrtn tn vss dc 0.41000")
        self.assertIn("vrst rst 0 0", lines)
        self.assertIn("alter vrst dc = 0.7", lines)

    def test_no_single_ends_refused(self):
        for text in (".subckt a\nvhold tp tn dc 0.07", ".subckt a\n.ends a\n.subckt b\n.ends b"):
            with self.subTest(text=text), self.assertRaises(BenchError):
                ss.reset_deck("r", "h.sp", "n.sp", 0.7, (text, "a"), 0.41)


class NodesetRetry(unittest.TestCase):
    def setUp(self):
        self.runs = ss.Runs.__new__(ss.Runs)
        self.runs.cm, self.runs.retries, self.runs.log, self.runs.work = 0.42, [], io.StringIO(), "w"
        self.sent = []
        self.saved = (ss.servo.Bench.ngspice, ss.servo.run_ngspice)

        def fail(bench, tag, text):
            raise BenchError("operating point")
        ss.servo.Bench.ngspice = fail
        ss.servo.run_ngspice = lambda work, tag, text: self.sent.append((tag, text)) or "log"

    def tearDown(self):
        ss.servo.Bench.ngspice, ss.servo.run_ngspice = self.saved

    def test_tp_and_tn_set_at_the_common_mode(self):
        text = "x\nvhold tp tn dc -0.060000\nv\n.control\ntran 1p 1n\n.endc\n"
        self.assertEqual(self.runs.ngspice("end_lo", text), "log")
        tag, sent = self.sent[0]
        self.assertEqual(tag, "end_lo_ns")
        lines = sent.splitlines()
        self.assertEqual(lines[lines.index(".control") - 1], ".nodeset v(xs.tp)=0.39000 v(xs.tn)=0.45000")
        self.assertEqual(self.runs.retries, ["end_lo_nodeset"])

    def test_deck_without_held_source_fails(self):
        with self.assertRaises(BenchError):
            self.runs.ngspice("sby", "x\n.control\ntran 1p 1n\n.endc\n")
        self.assertEqual(self.sent, [])


if __name__ == "__main__":
    unittest.main()
