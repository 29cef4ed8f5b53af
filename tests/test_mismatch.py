"""Tests of bench/mismatch.py: one draw a device as silicon has it, however the netlist writes it (R5-1)."""
import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import mismatch as mm  # noqa: E402
from spacing import read_subckts  # noqa: E402

# one cell written three ways: three 3-fin legs, one 9-fin device, 'nfin=3 m=3'; drain and source swapped
# on one leg; the same cell as the parent of a nested inverter
LEGS = """.subckt cell a y bp vdd vss
Np1 s bp vdd vdd pmos_slvt l=40n nfin=3   $ leg
Np2 s bp vdd vdd pmos_slvt l=40n nfin=3
Np3 vdd bp s vdd pmos_slvt l=4e-08 nfin=3
Ni y a s vdd pmos_slvt l=20n nfin=9
Nn y a vss vss nmos_slvt l=20n nfin=4
xk y yk vdd vss inv
.ends cell
.subckt inv a y vdd vss
Na y a vss vss nmos_rvt l=20n nfin=1
Nb y a vdd vdd pmos_rvt l=20n nfin=1
.ends inv
"""
ONE = LEGS.replace("Np1 s bp vdd vdd pmos_slvt l=40n nfin=3   $ leg\nNp2 s bp vdd vdd pmos_slvt l=40n nfin=3\n"
                   "Np3 vdd bp s vdd pmos_slvt l=4e-08 nfin=3\n", "Np s bp vdd vdd pmos_slvt l=40n nfin=9\n")
MULT = ONE.replace("nfin=9\nNi", "nfin=3 m=3\nNi").replace("Nn y a vss vss nmos_slvt l=20n nfin=4",
                                                          "Nn1 y a vss vss nmos_slvt l=20n nfin=1 m=2\n"
                                                          "Nn2 y a vss vss nmos_slvt l=20n nfin=2")
TOP = [("x1", "cell", ["a1", "y1", "bp", "vdd", "0"]), ("x2", "cell", ["y1", "y2", "bp", "vdd", "0"])]


def copy_offsets(text, seed):
    """Each device line's offset in a seeded copy of the two instances: (path, device) -> offset."""
    subs = read_subckts(text)
    out, tally, missing = [], {}, set()
    for path, sub, nets in TOP:
        mm.offset_copy(subs, sub, path, nets, mm.seeded(seed), out, tally, missing)
    got = {}
    for block in out:
        name = re.match(r"\.subckt (\S+)", block).group(1)
        for l in block.splitlines()[1:]:
            m = re.search(r"delvtrand=(\S+)", l)
            if m:
                got[(name, l.split()[0])] = float(m.group(1))
    return got, tally


class Groups(unittest.TestCase):
    def test_parallel_parts_are_one_device_however_written(self):
        for text in (LEGS, ONE, MULT):
            g = mm.groups(read_subckts(text), TOP)
            self.assertEqual(len(g), 2 * 5, text)              # a rail, an inverter pair, the nested inverter
            fins = sorted(sum(f for _, _, f in v) for v in g.values())
            self.assertEqual(fins, [1, 1, 1, 1, 4, 4, 9, 9, 9, 9])

    def test_a_rewrite_moves_no_draw(self):
        legs, tl = copy_offsets(LEGS, 7)
        one, to = copy_offsets(ONE, 7)
        mult, tm = copy_offsets(MULT, 7)
        self.assertEqual(set(tl), set(to))                     # the same groups, keyed by nets
        self.assertEqual(set(tl), set(tm))
        for c in ("cell__x1", "cell__x2"):
            rail = {legs[(c, n)] for n in ("Np1", "Np2", "Np3")}
            self.assertEqual(len(rail), 1)                     # the three legs draw once
            self.assertEqual(rail, {one[(c, "Np")]})
            self.assertEqual(rail, {mult[(c, "Np")]})
            self.assertEqual(legs[(c, "Ni")], one[(c, "Ni")])
            self.assertEqual(legs[(c, "Nn")], mult[(c, "Nn1")])
            self.assertEqual(mult[(c, "Nn1")], mult[(c, "Nn2")])
        self.assertEqual(legs[("inv__x1_xk", "Na")], mult[("inv__x1_xk", "Na")])
        self.assertEqual(len(tl), 10)
        self.assertEqual(sum(tl.values()), 14)                 # device lines, against 10 devices

    def test_instances_draw_apart_and_seeds_differ(self):
        got, _ = copy_offsets(LEGS, 7)
        self.assertNotEqual(got[("cell__x1", "Ni")], got[("cell__x2", "Ni")])
        self.assertNotEqual(got[("cell__x1", "Ni")], copy_offsets(LEGS, 8)[0][("cell__x1", "Ni")])
        self.assertEqual(got, copy_offsets(LEGS, 7)[0])
        values = list(got.values())
        self.assertTrue(all(abs(v) < 0.06 for v in values))     # 10 mV sigma, not 10 V or 1 mV
        self.assertTrue(any(abs(v) > 0.001 for v in values))

    def test_a_draw_rests_on_its_key_alone(self):
        self.assertEqual(mm.draw(3, "k"), mm.draw(3, "k"))
        self.assertNotEqual(mm.draw(3, "k"), mm.draw(3, "k2"))
        self.assertNotEqual(mm.draw(3, "k"), mm.draw(4, "k"))

    def test_other_type_or_length_stays_apart(self):
        text = LEGS.replace("Np2 s bp vdd vdd pmos_slvt l=40n", "Np2 s bp vdd vdd pmos_rvt l=40n")
        self.assertEqual(len(mm.groups(read_subckts(text), TOP)), 12)
        text = LEGS.replace("Np2 s bp vdd vdd pmos_slvt l=40n", "Np2 s bp vdd vdd pmos_slvt l=60n")
        self.assertEqual(len(mm.groups(read_subckts(text), TOP)), 12)

    def test_a_bench_tie_merges_nothing(self):
        """Two devices on two pins of a block stay two devices where a bench ties the pins together; a
        nested block's parts on the same nets as a device of its parent are one device with it."""
        text = """.subckt drv up dn o vss
Nu o up vss vss nmos_lvt l=20n nfin=4
Nd o dn vss vss nmos_lvt l=20n nfin=1
xa o up vss half
xb o up vss half
.ends drv
.subckt half y a vss
Nh y a vss vss nmos_lvt l=20n nfin=2
.ends half
"""
        g = mm.groups(read_subckts(text), [("x", "drv", ["z", "z", "o", "0"])])
        self.assertEqual(sorted(len(v) for v in g.values()), [1, 3])        # Nd apart; Nu, xa.Nh and xb.Nh one
        self.assertEqual(sorted(sum(f for *_, f in v) for v in g.values()), [1, 8])

    def test_thermal_node_kept_apart(self):
        dev = mm.device("Nap2 rsta qu ap1 vdd vdd pmos_slvt l=20n nfin=1")
        self.assertEqual(dev["nets"], ("rsta", "qu", "ap1", "vdd", "vdd"))
        self.assertEqual(dev["model"], "pmos_slvt")


class Lines(unittest.TestCase):
    def test_fins_times_m(self):
        self.assertEqual(mm.device("N1 a b c d nmos_rvt l=20n nfin=3 m=4")["fins"], 12)
        self.assertEqual(mm.device("N1 a b c d nmos_rvt L=2e-08 NFIN=2 $X=0.07")["fins"], 2)
        self.assertAlmostEqual(mm.device("N1 a b c d nmos_rvt l=0.04u")["l"], 40e-9)
        self.assertEqual(mm.device("N1 a b c d nmos_rvt l=20n")["fins"], 1)

    def test_garbled_lines_fail(self):
        for bad in ("N1 a b c nmos_rvt l=20n",                 # three nets
                    "N1 a b c d nmos_rvt nfin=2",              # no length
                    "N1 a b c d nmos_rvt l=20n nfin=2.5",      # half a fin
                    "N1 a b c d nmos_rvt l=20n m=x",           # not a number
                    "N1 a b c d nmos_rvt l=20n stray",         # a word among the parameters
                    "N1 a b c d nmos_rvt l=20n delvtrand=0.01"):
            with self.assertRaises(mm.NetlistError, msg=bad):
                mm.device(bad)

    def test_instance_multiplier_fails(self):
        subs = read_subckts(LEGS)
        self.assertEqual(mm.instance("x1 a y inv m=1", subs), ("x1", ["a", "y"], "inv"))
        with self.assertRaises(mm.NetlistError):
            mm.instance("x1 a y inv m=9", subs)

    def test_m_line_fails(self):
        subs = {"bad": ("a b", ["M1 a b 0 0 nmos_rvt l=20n"])}
        with self.assertRaises(mm.NetlistError):
            mm.groups(subs, [("x", "bad", ["a", "b"])])

    def test_offset_goes_before_the_comment(self):
        self.assertEqual(mm.with_offset("N1 a b c d nmos_rvt nfin=1", 0.0123),
                         "N1 a b c d nmos_rvt nfin=1 delvtrand=0.012300")
        self.assertEqual(mm.with_offset("N1 a b c d nmos_rvt nfin=1 $ why", -0.004),
                         "N1 a b c d nmos_rvt nfin=1 delvtrand=-0.004000 $ why")


class Merged(unittest.TestCase):
    def test_one_line_a_group_with_summed_fins(self):
        for text in (LEGS, ONE, MULT):
            subs = read_subckts(text)
            lines = mm.merged(subs, "cell", lambda d: d["nets"][1] == "bp")
            self.assertEqual(lines, ["N0 s bp vdd vdd pmos_slvt l=40n nfin=9"])
        lines = mm.merged(read_subckts(MULT), "cell", lambda d: d["nets"][1] == "a", tag="t")
        self.assertEqual(lines, ["Nt0 y a s vdd pmos_slvt l=20n nfin=9", "Nt1 y a vss vss nmos_slvt l=20n nfin=4"])

    def test_nothing_selected_fails(self):
        with self.assertRaises(mm.NetlistError):
            mm.merged(read_subckts(LEGS), "cell", lambda d: False)


if __name__ == "__main__":
    unittest.main()
