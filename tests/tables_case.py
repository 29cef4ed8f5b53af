"""A copy of the synthetic tables (tests/cases/standin) to edit, and bench/fit.py run on it."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "standin")


class TablesCase(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.tab = os.path.join(self.dir, "tables")
        shutil.copytree(STANDIN, self.tab)

    def tearDown(self):
        shutil.rmtree(self.dir)

    def fresh(self):
        shutil.rmtree(self.tab)
        shutil.copytree(STANDIN, self.tab)

    def edit(self, name, fn):
        path = os.path.join(self.tab, name)
        with open(path) as f:
            lines = f.read().splitlines()
        with open(path, "w") as f:
            f.write("\n".join(fn(lines)) + "\n")

    def run_fit(self, *flags):
        out = os.path.join(self.dir, "p.json")
        p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "fit.py"), *flags, self.tab, out],
                           capture_output=True, text=True)
        self.stderr = p.stderr
        if os.environ.get("FIT_TEST_SHOW"):
            print(p.stderr.strip())
        return p.returncode, out

    def refused(self):
        rc, _ = self.run_fit()
        self.assertEqual(rc, 1, self.stderr)
