"""Tests of tools/loopdetail.py on made-up loop folders written here."""
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "loopdetail.py")
_spec = importlib.util.spec_from_file_location("loopdetail", SCRIPT)
ld = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ld)

KEYS = [k for _, k, _ in ld.LOOP] + [k for _, ks, _ in ld.MODEL for k in ks]


def write_run(spec, name, value, drop=None, cpu=True):
    d = os.path.join(spec, "loop", name)
    os.makedirs(d)
    with open(os.path.join(d, "command.log"), "w") as f:
        f.write("# cpu line table: 0.40 min\n")
        for k in KEYS:
            if k != drop:
                f.write(f"{k} = {value}\n")
        f.write("servo_held_charge_ac = +2.1 -84.9\n")
        if cpu:
            f.write("# cpu in all: 7.50 min\n")


def run(spec):
    return subprocess.run([sys.executable, SCRIPT, spec], capture_output=True, text=True)


class TestLoopDetail(unittest.TestCase):
    def test_rows_in_corner_then_falling_input_order(self):
        with tempfile.TemporaryDirectory() as spec:
            write_run(spec, "ff_fin_3200000000.0", 3)
            write_run(spec, "tt_fin_3200000000.0", 2)
            write_run(spec, "tt_fin_4800000000.0", 1)
            r = run(spec)
            self.assertEqual(r.returncode, 0, r.stderr)
            first = [ln.split(" | ")[0] for ln in r.stdout.splitlines()[2:5]]
            self.assertEqual(first, ["| tt, 4.8 GHz", "| tt, 3.2 GHz", "| ff, 3.2 GHz"])
            self.assertIn("| 7.5 |", r.stdout.splitlines()[2])
            self.assertIn("1.00 / 1.00", r.stdout)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            write_run(spec, "ss_fin_4800000000.0", 1, drop="loop_gain_a_settling")
            r = run(spec)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("loop_gain_a_settling", r.stderr)

    def test_missing_cpu_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            write_run(spec, "ss_fin_4800000000.0", 1, cpu=False)
            self.assertNotEqual(run(spec).returncode, 0)

    def test_no_loop_runs_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            self.assertNotEqual(run(spec).returncode, 0)
            os.makedirs(os.path.join(spec, "loop", "garbled"))
            self.assertNotEqual(run(spec).returncode, 0)


if __name__ == "__main__":
    unittest.main()
