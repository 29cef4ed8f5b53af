"""Tests of tools/spemis.py on made-up run folders of make spemis."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "tools", "spemis.py")
POINT = "ss_fin_4800000000.0"


def bench_log(seed, spe, locked=1, drift=0.05, sp07=25.1, sp15=27.3, worst=3.2, dj=0.4):
    return (f"band = 1\nmismatch_seed = {seed}\nmismatch_devices = 1148\nmismatch_device_lines = 1148\n"
            f"mismatch_seed = {seed}\nmismatch_devices = 1148\n"
            f"spe_signed_ps = {spe:.3f}\nspe_ps = {abs(spe):.3f}\nlocked = {locked}\ndj_pp_ps = {dj:.3f}\n"
            + "".join(f"spacing_{k:02d}_ps = {26.0 + 0.01 * k:.3f}\n" for k in range(16) if k not in (7, 15))
            + f"spacing_07_ps = {sp07:.3f}\nspacing_15_ps = {sp15:.3f}\n"
            f"spacing_worst_err_ps = {worst:.3f}\nspe_drift_ps = {drift:.3f}\ncore_cycles = 79\n"
            "step_err_pct = 12.0\n# cpu in all: 11.20 min\n")


class Spemis(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tmp)

    def folder(self, seed, log=None, summary="band=1 vc_lock_v=0.41 spe_ps=1", sim_exit=1, sim=True):
        f = os.path.join(self.tmp, f"spemis_{seed}")
        os.makedirs(os.path.join(f, "spec", "loop", POINT))
        if log is not None:
            with open(os.path.join(f, "spec", "loop", POINT, "command.log"), "w") as fh:
                fh.write(log)
        if sim:
            with open(os.path.join(f, "sim.txt"), "w") as fh:
                fh.write(f"loop ss fin=4.8e+09: {summary}\nrow static_phase_error, pass: 1.2 ps\n"
                         f"Not a sign-off. Configured netlists; runs in build/signoff/spemis_{seed}/spec\n"
                         f"sim_exit = {sim_exit}\ncommit = abc1234\n")
        return f

    def run_script(self, *folders):
        md = os.path.join(self.tmp, "t.md")
        p = subprocess.run([sys.executable, SCRIPT, *folders, "--md", md], capture_output=True, text=True)
        text = ""
        if os.path.exists(md):
            with open(md) as fh:
                text = fh.read()
        return p.returncode, p.stdout, p.stderr, text

    def rows(self, out):
        return {int(l.split("|")[1]): l for l in out.splitlines() if l.startswith("| ") and l.split("|")[1].strip().isdigit()}

    def test_known_answer_both_orders(self):
        a = self.folder(1, bench_log(1, -1.25))
        b = self.folder(2, bench_log(2, 2.0, sp07=24.0, sp15=28.0))
        c = self.folder(3, bench_log(3, -0.5))
        for order in ((a, b, c), (c, b, a)):
            code, out, err, md = self.run_script(*order)
            self.assertEqual(code, 0, err)
            self.assertEqual(out, md)
            self.assertIn("Worst seed: 2, spe_signed_ps +2.000 (3 of 3 seeds settled)", out)
            self.assertIn("1.750 ps", out)
            self.assertEqual(sorted(self.rows(out)), [1, 2, 3])
            self.assertIn("| 2 | settled | +2.000 | 1 | +0.050 | 0.400 | 3.200 | 24.000 | 28.000 | 1148 |", out)
            self.assertIn("Commit: abc1234.", out)

    def test_swapped_sign(self):
        a = self.folder(1, bench_log(1, 1.25))
        b = self.folder(2, bench_log(2, -2.0))
        code, out, err, _ = self.run_script(a, b)
        self.assertEqual(code, 0, err)
        self.assertIn("Worst seed: 2, spe_signed_ps -2.000", out)
        self.assertIn("1.750 ps", out)

    def test_failed_run_listed(self):
        a = self.folder(1, bench_log(1, 1.0))
        b = self.folder(2, "# cpu ladder: 0.6 min\nloop.py: the lock point or preset was not found: 3 ps\n",
                        summary="the command of bench loop exited with 1: loop.py: the lock point; see x")
        code, out, err, md = self.run_script(a, b)
        self.assertEqual(code, 1)
        self.assertIn("| 2 | failed: loop.py: the lock point or preset was not found: 3 ps |", out)
        self.assertIn("Worst seed: 1, spe_signed_ps +1.000 (1 of 2 seeds settled)", out)
        self.assertEqual(out, md)

    def test_signoff_fault_and_missing_run_listed(self):
        a = self.folder(1, bench_log(1, 1.0), summary="the command of bench loop printed: Error: x; see y")
        b = self.folder(2, sim=False)
        code, out, _, _ = self.run_script(a, b)
        self.assertEqual(code, 1)
        self.assertIn("| 1 | failed: signoff: the command of bench loop printed: Error: x; see y |", out)
        self.assertIn("| 2 | failed: no ", out)
        self.assertIn("No seed settled", out)

    def test_unsettled_is_failed_and_locked_0_shown(self):
        a = self.folder(1, bench_log(1, 1.0, drift=-0.45))
        b = self.folder(2, bench_log(2, 6.5, locked=0, drift=0.02))
        c = self.folder(3, bench_log(3, -7.0, locked=0, drift=0.4))
        code, out, _, _ = self.run_script(a, b, c)
        self.assertEqual(code, 1)
        self.assertIn("| 1 | failed: not settled in 79 cycles (spe_drift_ps -0.450 against 0.3, locked 1) | +1.000", out)
        self.assertIn("| 2 | settled, locked 0 (an error over the bench's 5 ps) | +6.500 | 0 |", out)
        self.assertIn("| 3 | failed: not settled in 79 cycles (spe_drift_ps +0.400 against 0.3, locked 0) | -7.000", out)
        self.assertIn("Worst seed: 2, spe_signed_ps +6.500 (1 of 3 seeds settled)", out)

    def test_garbled_fails(self):
        cases = [
            bench_log(1, 1.0).replace("spe_signed_ps = 1.000", "spe_signed_ps = 1.0x"),
            bench_log(1, 1.0).replace("locked = 1\n", ""),
            bench_log(1, 1.0).replace("# cpu in all: 11.20 min\n", ""),
            bench_log(2, 1.0),                                   # another seed's output in seed 1's folder
            bench_log(1, 1.0) + "mismatch_devices = 900\n",      # one figure, two values
            bench_log(1, 1.0).replace("spe_drift_ps = 0.050", "spe_drift_ps = nan"),
        ]
        for k, log in enumerate(cases):
            with self.subTest(k=k):
                shutil.rmtree(os.path.join(self.tmp, "spemis_1"), ignore_errors=True)
                good = os.path.join(self.tmp, "spemis_3")
                if not os.path.isdir(good):
                    self.folder(3, bench_log(3, 0.2))
                code, out, err, md = self.run_script(self.folder(1, log), good)
                self.assertEqual(code, 2, out)
                self.assertIn("spemis:", err)
                self.assertEqual(md, "")

    def test_garbled_sim_output_fails(self):
        a = self.folder(1, bench_log(1, 1.0))
        with open(os.path.join(a, "sim.txt"), "w") as fh:
            fh.write("loop ss fin=4.8e+09: band=1\n")          # no sim_exit line
        code, _, err, _ = self.run_script(a)
        self.assertEqual(code, 2)
        self.assertIn("sim_exit", err)


if __name__ == "__main__":
    unittest.main()
