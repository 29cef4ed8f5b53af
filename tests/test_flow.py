"""Tests of the flow script's report parsing on the made-up reports of tests/cases/flow (no flow run)."""
import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "flow")
_spec = importlib.util.spec_from_file_location("flow", os.path.join(os.path.dirname(HERE), "flow", "flow.py"))
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def text(name):
    with open(os.path.join(CASE, name)) as f:
        return f.read()


class Violations(unittest.TestCase):
    def test_last_pass_counts(self):
        self.assertEqual(flow.violations(text("route_clean.log"), text("drc_clean.rpt")), 0)

    def test_violations_left(self):
        self.assertEqual(flow.violations(text("route_left.log"), text("drc_left.rpt")), 2)

    def test_log_and_report_disagree(self):
        with self.assertRaises(flow.FlowError):
            flow.violations(text("route_clean.log"), text("drc_left.rpt"))
        with self.assertRaises(flow.FlowError):
            flow.violations(text("route_left.log"), text("drc_clean.rpt"))

    def test_router_stopped_early(self):
        with self.assertRaises(flow.FlowError):
            flow.violations(text("route_cut.log"), text("drc_clean.rpt"))

    def test_garbled_count(self):
        log = text("route_clean.log").replace("Number of violations = 0.", "Number of violations = 0x.")
        with self.assertRaises(flow.FlowError):
            flow.violations(log, text("drc_clean.rpt"))


class Extraction(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.extraction(text("extract.log")), (931, 108.70848, 8))

    def test_missing_line(self):
        with self.assertRaises(flow.FlowError):
            flow.extraction(text("extract.log").replace("area_um2 108.70848\n", ""))

    def test_garbled_area(self):
        with self.assertRaises(flow.FlowError):
            flow.extraction(text("extract.log").replace("108.70848", "108,70848"))


class Timing(unittest.TestCase):
    def test_known_answer_ps(self):
        setup, hold = flow.timing(text("timing_slow.rpt"), 8)
        self.assertAlmostEqual(setup, 2.2345, places=9)
        self.assertAlmostEqual(hold, 0.04825, places=9)

    def test_negative_hold(self):
        self.assertAlmostEqual(flow.timing(text("timing_fast.rpt"), 8)[1], -0.000752, places=9)

    def test_unit_ns(self):
        setup, hold = flow.timing(text("timing_ns.rpt"), 8)
        self.assertAlmostEqual(setup, 2.1, places=9)
        self.assertAlmostEqual(hold, 0.012, places=9)

    def test_missing_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_no_hold.rpt"), 8)
        no_units = "\n".join(l for l in text("timing_slow.rpt").splitlines() if "time 1ps" not in l)
        with self.assertRaises(flow.FlowError):
            flow.timing(no_units, 8)
        no_check = text("timing_slow.rpt").replace("== end\n", "")
        with self.assertRaises(flow.FlowError):
            flow.timing(no_check, 8)

    def test_garbled_number_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_garbled.rpt"), 8)
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_inf.rpt"), 8)

    def test_check_setup_warning_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_setup_warning.rpt"), 8)

    def test_parasitics_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_unannotated.rpt"), 8)
        with self.assertRaises(flow.FlowError):
            flow.timing(text("timing_slow.rpt"), 7)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        slow = flow.timing(text("timing_slow.rpt"), 8)
        fast = flow.timing(text("timing_fast.rpt"), 8)
        for corners in ([slow, fast], [fast, slow]):
            setup, hold = flow.worst(corners)
            self.assertAlmostEqual(setup, 2.2345, places=9)
            self.assertAlmostEqual(hold, -0.000752, places=9)

    def test_setup_and_hold_from_different_corners(self):
        for corners in ([(1.0, 0.2), (3.0, 0.1)], [(3.0, 0.1), (1.0, 0.2)]):
            self.assertEqual(flow.worst(corners), (1.0, 0.1))

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst([])


if __name__ == "__main__":
    unittest.main()
