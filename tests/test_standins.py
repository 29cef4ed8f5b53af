"""Tests of the load stand-ins built from the netlist (R5-5): deck.tap_load and tools/standins.py."""
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import deck  # noqa: E402
import standins  # noqa: E402

BUF = """.subckt phbuf in out vdd vss
Nn1a n1 in vss vss nmos_slvt l=20n nfin=1
Nn1b n1 in vss vss nmos_slvt l=20n nfin=1
Np1 n1 in vdd vdd pmos_slvt l=20n nfin=1 m=3
Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=7
Np2 n2 n1 vdd vdd pmos_slvt l=20n nfin=10
Nn3 out n2 vss vss nmos_slvt l=20n nfin=18
Np3 out n2 vdd vdd pmos_slvt l=20n nfin=24
.ends phbuf
"""


class TapLoad(unittest.TestCase):
    def test_first_stage_and_the_second_stage_gates(self):
        got = deck.tap_load(BUF, "ld").splitlines()
        self.assertEqual(got, [".subckt ld in vdd vss",
                               "N0 n1 in vss vss nmos_slvt l=20n nfin=2",
                               "N1 n1 in vdd vdd pmos_slvt l=20n nfin=3",
                               "N2 vss n1 vss vss nmos_slvt l=20n nfin=7",
                               "N3 vdd n1 vdd vdd pmos_slvt l=20n nfin=10",
                               "Cw_n1 n1 vss {cwire*cspread}",
                               ".ends ld"])

    def test_unreadable_buffer_fails(self):
        for bad in (BUF.replace("Nn2 n2 n1 vss vss nmos_slvt l=20n nfin=7", "Nn2 n2 n1 vss vss nmos_slvt nfin=7"),
                    BUF.replace("Nn2 n2 n1 vss vss", "x2 n2 n1 vss vss inv\nNn2x n2 n1 vss vss"),
                    BUF.replace("subckt phbuf", "subckt other"),
                    BUF.replace(" in vss vss", " a vss vss").replace(" in vdd vdd", " a vdd vdd")):
            with self.assertRaises(ValueError):
                deck.tap_load(bad, "ld")


class Committed(unittest.TestCase):
    def test_decks_match_the_netlist(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "standins.py"), "--check"],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)

    def test_splice_needs_one_block(self):
        begin, end = standins.markers("x", "y")
        text = f"a\n{begin}\nold\n{end}\nb\n"
        self.assertEqual(standins.spliced(text, "x", "y", ["new"]), f"a\n{begin}\nnew\n{end}\nb\n")
        for bad in ("a\nb\n", f"{begin}\n{end}\n{begin}\n{end}\n", f"{end}\n{begin}\n"):
            with self.assertRaises(ValueError):
                standins.spliced(bad, "x", "y", ["new"])


if __name__ == "__main__":
    unittest.main()
