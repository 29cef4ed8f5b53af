"""Tests of the loop bench's seeded core (HAKTAP_SEED): the core decks written, no ngspice run."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CELLS = ["dcell", "div2", "div16", "phbuf", "pfd", "cpbias", "loopcap", "vcmon", "sampler", "servo"]
WRITE = r"""
import os, sys
root, out = sys.argv[1], sys.argv[2]
sys.path.insert(0, os.path.join(root, "bench"))
sys.argv = ["loop.py", "loop"]
import loop
T = 2 / 4.8e9
ic = {"bp": 0.3, "bn": 0.3}
with open(out + "_held.sp", "w") as f:
    f.write(loop.core_deck(1, 0.35, ic, T, 50 * T, "echo x", vd=0.0, vd_step=(13 * T, 0.01)))
with open(out + "_core.sp", "w") as f:
    f.write(loop.core_deck(1, 0.35, ic, T, 50 * T, "echo x", (0.4, 0.4), servo_rel=13 * T))
"""


class LoopSeed(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp()
        sys.path.insert(0, os.path.join(ROOT, "bench"))
        from deck import kit_cell
        parts = []
        for c in CELLS:
            with open(os.path.join(ROOT, "circuit", f"{c}.sp")) as f:
                parts.append(f.read())
        text = "\n".join(parts)
        kits = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", text)))
        text += "\n" + "\n".join(kit_cell(k) for k in kits)
        cls.netlist = os.path.join(cls.tmp, "cells.spice")
        with open(cls.netlist, "w") as f:
            f.write(text)
        os.makedirs(os.path.join(cls.tmp, "work"))
        cls.runs = {seed: cls.write(seed) for seed in ("", "3", "4")}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    @classmethod
    def write(cls, seed):
        env = dict(os.environ, SIGNOFF_HEADER=os.devnull, SIGNOFF_NETLIST=cls.netlist, SIGNOFF_VDD="0.665",
                   SIGNOFF_DIR=os.path.join(cls.tmp, "work"), SIGNOFF_TEMP="105", SIGNOFF_FIN="4.8e9",
                   HAKTAP_SEED=seed)
        out = os.path.join(cls.tmp, f"s{seed or 'nom'}")
        p = subprocess.run([sys.executable, "-c", WRITE, ROOT, out], env=env, capture_output=True, text=True)
        if p.returncode:
            raise AssertionError(f"seed {seed!r}: {p.stderr}")
        decks = {}
        for kind in ("held", "core"):
            with open(f"{out}_{kind}.sp") as f:
                decks[kind] = f.read()
        return p.stdout, decks

    @staticmethod
    def offsets(deck):
        return sorted(l for l in deck.splitlines() if "delvtrand=" in l)

    @staticmethod
    def xcore(deck):
        lines = [l for l in deck.splitlines() if l.startswith("xcore ")]
        assert len(lines) == 1, lines
        return lines[0]

    def test_nominal_has_no_offsets(self):
        out, decks = self.runs[""]
        self.assertNotIn("mismatch_seed", out)
        for deck in decks.values():
            self.assertNotIn("delvtrand", deck)
            self.assertEqual(deck.count(".subckt haktap_core "), 1)

    def test_seeded_core_every_device_drawn(self):
        out, decks = self.runs["3"]
        printed = dict(re.findall(r"^(mismatch_\w+) = (\d+)$", out, re.M))
        self.assertEqual(printed["mismatch_seed"], "3")
        for kind, deck in decks.items():
            with self.subTest(kind=kind):
                self.assertEqual(deck.count(".subckt haktap_core "), 1)
                self.assertEqual(self.xcore(deck), self.xcore(self.runs[""][1][kind]))
                self.assertEqual(len(self.offsets(deck)), int(printed["mismatch_device_lines"]))
                inside, bare = None, []
                for l in deck.splitlines():
                    w = l.split()
                    if w[:1] == [".subckt"]:
                        inside = w[1]
                    elif w[:1] == [".ends"]:
                        inside = None
                    elif inside and ("__xcore" in inside or inside == "haktap_core") and l[:1] in "Nn":
                        if "delvtrand=" not in l:
                            bare.append(l)
                self.assertEqual(bare, [])
        self.assertGreater(int(printed["mismatch_devices"]), 1000)

    def test_held_and_closed_loop_runs_share_the_draws(self):
        _, decks = self.runs["3"]
        self.assertEqual(self.offsets(decks["held"]), self.offsets(decks["core"]))

    def test_seeds_differ(self):
        a, b = self.offsets(self.runs["3"][1]["core"]), self.offsets(self.runs["4"][1]["core"])
        self.assertEqual(len(a), len(b))
        self.assertNotEqual(a, b)

    def test_bad_seed_fails(self):
        for seed in ("abc", "0", "-2", "1.5"):
            with self.subTest(seed=seed):
                with self.assertRaises(AssertionError):
                    self.write(seed)


if __name__ == "__main__":
    unittest.main()
