"""Every local net carries its wire load {cwire*cspread}, so that `make wireload` doubles all of them."""
import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import deck  # noqa: E402
import spacing  # noqa: E402

NODES = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2,
         "s": 4, "w": 2, "d": 2}
RAILS = {"0", "vdd", "vss"}


def statements(text):
    """Netlist lines with continuations joined and comments dropped; .control blocks left out."""
    out, control = [], False
    for s in deck.joined_lines(text):
        s = re.split(r"[$;]", s)[0].strip()
        k = s.split()[0].lower() if s else ""
        if k == ".control":
            control = True
        elif k == ".endc":
            control = False
        elif s and not s.startswith("*") and not control:
            out.append(s)
    return out


def nets_of(line):
    """(device letter, its nets, subckt name or None) of one element line."""
    t = line.split()
    c = t[0][0].lower()
    if c == "x":
        pins = [n.lower() for n in t[1:] if "=" not in n]
        return c, pins[:-1], pins[-1]
    return c, [n.lower() for n in t[1:1 + NODES.get(c, 0)]], None


def subckts(text):
    """name -> (ports, {net: users}, wired nets, [(child, pins)])."""
    subs, cur = {}, None
    for s in statements(text):
        t = s.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1].lower()
            subs[cur] = ([n.lower() for n in t[2:] if "=" not in n], {}, set(), [])
        elif k == ".ends":
            cur = None
        elif cur and not k.startswith("."):
            c, nets, child = nets_of(s)
            _, users, wired, kids = subs[cur]
            for n in nets:
                users.setdefault(n, []).append(t[0])
            if c == "c" and "cwire" in s:
                wired.add(nets[0])
            if child:
                kids.append((child, nets))
    return subs


def unwired(subs, name):
    """Local nets of subckt name with no wire load, in it or at a child's port."""
    ports, users, wired, kids = subs[name]
    at_child = set()
    for child, pins in kids:
        if child in subs:
            cports, _, cwired, _ = subs[child]
            at_child |= {p for p, q in zip(pins, cports) if q in cwired}
    return sorted(n for n in users if n not in ports and n not in RAILS and n not in wired | at_child)


def read(*path):
    with open(os.path.join(ROOT, *path)) as f:
        return f.read()


class Blocks(unittest.TestCase):
    def test_every_local_net_of_every_block(self):
        for f in sorted(os.listdir(os.path.join(ROOT, "circuit"))):
            if f.endswith(".sp"):
                subs = subckts(read("circuit", f))
                for name in subs:
                    with self.subTest(block=name):
                        self.assertEqual(unwired(subs, name), [])

    def test_core_pins_carry_wire(self):
        ports, _, wired, _ = subckts(read("circuit", "haktap_core.sp"))["haktap_core"]
        self.assertEqual(sorted(set(ports) - RAILS - wired), [])

    def test_a_left_out_net_is_found(self):
        text = ".subckt t a y vdd vss\nN1 m a vss vss nmos_rvt\nN2 y m vss vss nmos_rvt\n.ends t\n"
        self.assertEqual(unwired(subckts(text), "t"), ["m"])
        self.assertEqual(unwired(subckts(text.replace(".ends", "Cw m vss {cwire*cspread}\n.ends")), "t"), [])


class Benches(unittest.TestCase):
    def test_line_bench_copies(self):
        subs = subckts(read("bench", "line.sp"))
        for name in ("bline", "phin"):
            with self.subTest(subckt=name):
                self.assertEqual(unwired(subs, name), [])

    def test_loop_script_line(self):
        subs = subckts(deck.line_subckt(read("circuit", "phbuf.sp")))
        for name in ("lineb", "lphin"):
            with self.subTest(subckt=name):
                self.assertEqual(unwired(subs, name), [])

    def test_loop_script_pin_nets(self):
        body = ("vdd vdd 0 {vdd}\nvq vq 0 0.3\nvm vq vqm 0\nBs s 0 v=v(vq)\nRck ckd ck 300\n"
                "xa ck vqm o1 s vdd 0 blk\nxb o1 o2 vdd 0 blk k=2\nCw_o2 o2 0 {cwire*cspread}\n"
                "xc ck vq p0 vdd 0 haktap_core\n.control\nxz nz 0 blk\n.endc")
        got = [ln.split()[1] for ln in deck.pin_wires(body).splitlines()]
        self.assertEqual(got, ["ck", "o1"])

    def test_bench_decks(self):
        children = {}
        for f in os.listdir(os.path.join(ROOT, "circuit")):
            if f.endswith(".sp"):
                children.update(subckts(read("circuit", f)))
        for f in sorted(os.listdir(os.path.join(ROOT, "bench"))):
            if not f.endswith(".sp"):
                continue
            lines = statements(read("bench", f))[1:]
            inside = set()
            for line in lines:
                c, pins, child = nets_of(line)
                if c == "x" and child in children:
                    ports, _, cwired, _ = children[child]
                    inside |= {p for p, q in zip(pins, ports) if q in cwired}
            left = [ln.split()[1] for ln in deck.pin_wires("\n".join(lines)).splitlines()]
            with self.subTest(deck=f):
                self.assertEqual(sorted(set(left) - inside), [])

    def test_spacing_bench_wires_the_core_nets_it_builds(self):
        _, _, wired, _ = subckts(read("circuit", "haktap_core.sp"))["haktap_core"]
        built = {n for _, _, pins in spacing.INSTANCES for n in pins.split()} | set(spacing.PROBES)
        held = {"en", "z", "zb", "b0", "b1", "b2", "vdd", "0"}      # the bench's ideal sources
        self.assertEqual(sorted((built & wired) - held - set(spacing.WIRED) - set(spacing.PROBES)), [])


if __name__ == "__main__":
    unittest.main()
