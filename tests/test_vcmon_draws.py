"""Tests of tools/vcmon_draws.py: bench/vcmon.sp's draws are the netlist's, one a device (R5-1)."""
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import vcmon_draws as vd  # noqa: E402

with open(vd.NETLIST) as f:
    NETLIST = f.read()
with open(vd.DECK) as f:
    DECK = f.read()

NIP = "Nip pn inp cs vss nmos_slvt l=20n nfin=40"
NIN = "Nin pp inn cs vss nmos_slvt l=20n nfin=40"
NI1 = "Ni1 d1 inp s   vss nmos_slvt l=20n nfin=2"
NI2 = "Ni2 d2 inn s   vss nmos_slvt l=20n nfin=2"
# the preamp pair as five instances of eight 1-fin parts a side, the StrongARM's inputs as two 1-fin parts
# a side, drain and source swapped on one part
IN8 = ".subckt vcmon_in8 d g s vss\n" + "".join(
    f"N{i} {'s g d' if i == 3 else 'd g s'} vss nmos_slvt l=20n nfin=1\n" for i in range(1, 9)) + ".ends vcmon_in8\n"
SPLIT = IN8 + NETLIST
SPLIT = SPLIT.replace(NIP, "\n".join(f"xip{i} pn inp cs vss vcmon_in8" for i in range(1, 6)))
SPLIT = SPLIT.replace(NIN, "\n".join(f"xin{i} pp inn cs vss vcmon_in8" for i in range(1, 6)))
SPLIT = SPLIT.replace(NI1, "Ni1a d1 inp s vss nmos_slvt l=20n nfin=1\nNi1b d1 inp s vss nmos_slvt l=20n nfin=1")
SPLIT = SPLIT.replace(NI2, "Ni2a d2 inn s vss nmos_slvt l=20n nfin=1\nNi2b s inn d2 vss nmos_slvt l=2e-08 nfin=1")
# the same parts written with a multiplier
MULT = NETLIST.replace(NIP, "Nip pn inp cs vss nmos_slvt l=20n nfin=1 m=40").replace(
    NI1, "Ni1 d1 inp s vss nmos_slvt l=20n nfin=1 m=2")


def by_key(p):
    """(part, role, group key) -> draw, each line of a group checked to carry its group's one draw."""
    out = {}
    for (k, role), lines in p["draws"].items():
        for _, key, v in lines:
            if (k, role, key) in out:
                assert out[(k, role, key)] == v
            out[(k, role, key)] = v
    return out


class Deck(unittest.TestCase):
    def test_committed_deck_is_generated(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "vcmon_draws.py"), "--check"],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)

    def test_a_stale_deck_is_found(self):
        self.assertEqual(vd.splice(DECK, vd.block(NETLIST, DECK)), DECK)
        self.assertNotEqual(vd.splice(DECK, vd.block(SPLIT, DECK)), DECK)      # other device lines
        k = DECK.index("compose m4 values ")
        tampered = DECK[:k] + "compose m4 values 0.000001" + DECK[k + len("compose m4 values 0.006430"):]
        self.assertNotEqual(tampered, DECK)
        self.assertEqual(vd.splice(tampered, vd.block(NETLIST, tampered)), DECK)
        with self.assertRaises(vd.mm.NetlistError):
            vd.splice(DECK.replace(vd.END, "* end"), vd.block(NETLIST, DECK))

    def test_a_part_missing_from_the_deck_fails(self):
        with self.assertRaises(vd.mm.NetlistError):
            vd.plan(NETLIST, DECK.replace("xs5h cs5h", "xs5x cs5h"))

    def test_counts_and_lengths(self):
        p = vd.plan(NETLIST, DECK)
        self.assertEqual(p["groups"], {"b": 1, "l": 32, "h": 32})
        self.assertEqual(len(p["devs"]["l"]), 32)
        for k in vd.SEEDS:
            self.assertEqual(len(p["draws"][(k, "l")]), 32)
        self.assertIn('set drawnote = "32 devices a comparator (32 device lines), 1 the bias (1)"', DECK)


class OneDevice(unittest.TestCase):
    def test_parts_draw_as_one_device(self):
        self.assertIn("nfin=1 m=40", MULT)
        self.assertIn("nfin=1 m=2", MULT)
        one, split, mult = (vd.plan(t, DECK) for t in (NETLIST, SPLIT, MULT))
        self.assertEqual(split["groups"], one["groups"])                      # 32 devices, 112 lines
        self.assertEqual(len(split["devs"]["l"]), 112)
        self.assertEqual(by_key(split), by_key(one))
        self.assertEqual(by_key(mult), by_key(one))
        for k in vd.SEEDS:
            for role in "lh":
                s = {n: v for n, _, v in split["draws"][(k, role)]}
                o = {n: v for n, _, v in one["draws"][(k, role)]}
                self.assertEqual({s[f"xip{i}.n{j}"] for i in range(1, 6) for j in range(1, 9)}, {o["nip"]})
                self.assertEqual({s[f"xin{i}.n{j}"] for i in range(1, 6) for j in range(1, 9)}, {o["nin"]})
                self.assertEqual({s["xsa.ni1a"], s["xsa.ni1b"]}, {o["xsa.ni1"]})
                self.assertEqual({s["xsa.ni2a"], s["xsa.ni2b"]}, {o["xsa.ni2"]})
                self.assertEqual(s["xsa.nc1"], o["xsa.nc1"])

    def test_comparators_bias_and_seeds_draw_apart(self):
        p = vd.plan(NETLIST, DECK)
        lo = [v for _, _, v in p["draws"][(1, "l")]]
        hi = [v for _, _, v in p["draws"][(1, "h")]]
        self.assertEqual(len(set(lo + hi)), 64)
        self.assertNotEqual(lo, [v for _, _, v in p["draws"][(2, "l")]])
        self.assertNotEqual(p["draws"][(1, "b")][0][2], p["draws"][(2, "b")][0][2])
        vals = [v for lines in p["draws"].values() for _, _, v in lines]
        self.assertTrue(0.006 < (sum(v * v for v in vals) / len(vals)) ** 0.5 < 0.014)   # 10 mV sigma


if __name__ == "__main__":
    unittest.main()
