"""Tests of bench/spacing.py's netlist handling and figures (design review R3-6)."""
import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import mismatch  # noqa: E402
import spacing as sb  # noqa: E402

CASE = os.path.join(HERE, "cases", "spacing_cells.sp")
T = sb.T
VDD = 0.7
PINS = {o: "1.18e-15" for o in sb.PROBES}


def square(t, delay, edge=12e-12):
    """A 50 % clock of period T whose rising edges cross vdd/2 at delay + k*T."""
    x = (t - delay + edge / 2) % T
    return VDD * (np.clip(x / edge, 0, 1) - np.clip((x - T / 2) / edge, 0, 1))


def write_run(path, d8b_shift=0.0, delay=250e-12, moves=None):
    """A wrdata file of the bench's probes: phase k at k*T/16 (+ moves[k]), tap 8 at delay, d8b its complement."""
    t = np.arange(0, 3.2e-9, 2e-12)
    t00 = 100e-12
    cols = []
    for k in range(16):
        at = t00 + (k % 8) * T / 16 + (T / 2 if k >= 8 else 0) + (moves or {}).get(k, 0.0)
        cols.append(square(t, at))
    d8 = t00 + delay
    cols += [square(t, d8), square(t, d8 + T / 2 + d8b_shift), square(t, d8 + T / 16), square(t, d8 + T / 16 + T / 2)]
    np.savetxt(path, np.column_stack([t] + cols))


class Netlist(unittest.TestCase):
    def setUp(self):
        with open(CASE) as f:
            self.subs = sb.read_subckts(f.read())

    def test_subcircuits_ports_and_continuations(self):
        self.assertEqual(set(self.subs), {"dcell", "div2", "div16", "inv", "phbuf", "cpbias", "servo"})
        self.assertEqual(self.subs["phbuf"][0], "in out vdd vss")
        joined = [l for l in self.subs["dcell"][1] if l.startswith("Np1")]
        self.assertEqual(len(joined), 1)
        self.assertIn("nfin=3", joined[0])                      # the '+' line belongs to Np1
        sb.check_leaves(self.subs)

    def test_missing_or_changed_leaf_fails(self):
        subs = dict(self.subs)
        del subs["cpbias"]
        with self.assertRaises(sb.BenchError):
            sb.check_leaves(subs)
        subs = dict(self.subs)
        subs["dcell"] = ("inp inn outp outn bp bn d0 d1 d2 d3 vdd vss", subs["dcell"][1])
        with self.assertRaises(sb.BenchError):
            sb.check_leaves(subs)
        with self.assertRaises(sb.BenchError):
            sb.read_subckts(".subckt a x\nN1 x x 0 0 nmos_rvt\n")   # no .ends

    def test_each_instance_gets_its_own_offsets(self):
        def copy(inst, seed):
            out, tally, missing = [], {}, set()
            name = mismatch.offset_copy(self.subs, "div2", inst, "ck en q qb vdd 0".split(), mismatch.seeded(seed),
                                        out, tally, missing)
            return name, out, tally, missing
        name, out, tally, missing = copy("xa", 1)
        self.assertEqual(name, "div2__xa")
        self.assertEqual(len(tally), 3)                         # Ni1 and the nested inv's two devices
        self.assertEqual(missing, {"BUFx2_ASAP7_75t_R"})        # a kit cell not in the netlist is named
        text = "\n".join(out)
        self.assertIn(".subckt inv__xa_xinv a y vdd vss", text)
        self.assertIn("xinv q qb vdd vss inv__xa_xinv m=1", text)
        values = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
        self.assertEqual(len(values), 3)
        self.assertEqual(len(set(values)), 3)
        self.assertTrue(all(abs(v) < 0.06 for v in values))     # 10 mV sigma, not 10 V or 1 mV
        self.assertTrue(any(abs(v) > 0.001 for v in values))
        self.assertEqual(copy("xa", 1)[1], out)                 # fixed seed: the same draw
        self.assertNotEqual(copy("xa", 2)[1], out)

    def test_mosfet_line_fails(self):
        subs = dict(self.subs, cpbias=(self.subs["cpbias"][0], ["M1 bp vcp vss vss nmos_rvt l=20n"]))
        with self.assertRaises(sb.BenchError):
            sb.deck("t", 5, 0.3, sb.FULL, subs, "h.sp", "n.sp", VDD, PINS, seed=1)


class DeckCase(unittest.TestCase):
    """The test netlist's subcircuits and a deck made from them."""
    def setUp(self):
        with open(CASE) as f:
            self.subs = sb.read_subckts(f.read())

    def make(self, **kw):
        args = dict(tag="t", band=5, vc=0.3, length=sb.FULL, subs=self.subs, header="h.sp", netlist="n.sp",
                    vdd=VDD, cpin=PINS)
        args.update(kw)
        return sb.deck(**args)


class Deck(DeckCase):

    def test_every_device_offset_with_a_seed_and_none_without(self):
        text, tally, missing = self.make(seed=3)
        devices = [l for l in text.splitlines() if l[:1] and l[0] in "Nn"]
        self.assertEqual(len(devices), sum(tally.values()))
        self.assertTrue(all("delvtrand=" in l for l in devices))
        # 13 dcells x 3, 1 div2 x 3, 20 phbufs x 1, 1 cpbias x 1, div16 x 1; the kit cells in no netlist
        self.assertEqual(len(tally), 13 * 3 + 3 + 20 + 1 + 1)
        self.assertEqual(missing, {"BUFx2_ASAP7_75t_R"})
        self.assertIn("xbq 0 vdd q qbuf BUFx2_ASAP7_75t_R", text)
        self.assertIn("xdiv16 qbuf clk vdd 0 div16__xdiv16", text)
        names = re.findall(r"^\.subckt (\S+)", text, re.M)
        self.assertEqual(len(names), len(set(names)))
        self.assertIn("xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell__xl3", text)
        # an instance's draws don't depend on the rest of the netlist
        xl3 = re.search(r"^\.subckt dcell__xl3 .*?^\.ends", text, re.M | re.S).group(0)
        subs = dict(self.subs, div2=(self.subs["div2"][0], self.subs["div2"][1][:1]))
        other = self.make(seed=3, subs=subs)[0]
        self.assertIn(xl3, other)
        self.assertNotIn(xl3, self.make(seed=4)[0])
        text, tally, _ = self.make()
        self.assertNotIn("delvtrand", text)
        self.assertEqual(tally, {})
        self.assertIn("xl3 t2p t2n t3p t3n bp bn b0 b1 b2 vdd 0 dcell\n", text)

    def test_a_rewrite_as_parts_moves_no_draw(self):
        """Np1 of the cell written as three 1-fin lines, then with m: the same draw on every part (R5-1)."""
        def rail(subs):
            text, tally, _ = self.make(seed=3, subs=subs)
            cell = re.search(r"^\.subckt dcell__xl3 .*?^\.ends", text, re.M | re.S).group(0)
            return sorted(set(re.findall(r"^Np1\S* .*delvtrand=(\S+)", cell, re.M))), len(tally)
        body = self.subs["dcell"][1]
        np1 = next(l for l in body if l.startswith("Np1"))
        parts = [np1.replace("Np1", f"Np1{c}").replace("nfin=3", "nfin=1") for c in "abc"]
        split = dict(self.subs, dcell=(self.subs["dcell"][0], [l for l in body if l != np1] + parts))
        mult = dict(self.subs, dcell=(self.subs["dcell"][0],
                                      [l.replace("nfin=3", "nfin=1 m=3") if l == np1 else l for l in body]))
        one = rail(self.subs)
        self.assertEqual(len(one[0]), 1)
        self.assertEqual(rail(split), one)
        self.assertEqual(rail(mult), one)

    def test_core_loads(self):
        self.assertEqual(sb.core_cap("Cqbb"), "{0.5e-15}")
        self.assertEqual(sb.pin_load(), sb.core_cap("Cpin_p2"))
        with self.assertRaises(sb.BenchError):
            sb.core_cap("Cnone")
        self.assertEqual(sb.kit_text(".subckt BUFx2_ASAP7_75t_R VSS VDD A Y\n.ends"), "")
        self.assertIn(".subckt BUFx2_ASAP7_75t_R", sb.kit_text(""))

    def test_band_bits_source_and_start(self):
        text, _, _ = self.make(band=6)                          # b2 b1 b0 = 110
        self.assertIn(f"vb0 b0 0 0\n", text)
        self.assertIn(f"vb1 b1 0 {VDD}\n", text)
        self.assertIn(f"vb2 b2 0 {VDD}\n", text)
        self.assertIn("vvc vcp 0 0.300000", text)
        self.assertIn("pwl(0 0 100p {vdd})", text)
        text, _, _ = self.make(vc="lo", bias=(0.35, 0.31))
        self.assertIn("evc vcp 0 th_lo 0 1", text)
        self.assertIn(f".ic v(vdd)={VDD} v(en)={VDD} v(zb)={VDD} v(bp)=0.35000 v(bn)=0.31000", text)
        self.assertNotIn("pwl(0 0 100p", text)                  # supply already up
        self.assertIn("vhbn hbn 0 0.31000", text)               # bn held until HOLD, then released
        self.assertIn(f"vhold hold 0 pwl(0 1 {sb.HOLD:.4g} 1", text)
        self.assertEqual(len(re.findall(r"^Cph_", text, re.M)), 20)
        self.assertEqual(len(re.findall(r"^Cpin_\S+ \S+ 0 1.18e-15$", text, re.M)), 20)


class Servo(DeckCase):
    """The servo in the deck with its tp - tn held (S-10)."""

    def test_held_source_replaces_cs(self):
        held = sb.held_servo(self.subs, 0.012)["servoh"][1]
        self.assertIn("vhold tp tn dc 0.012000", held)
        self.assertFalse(any(l.startswith("Cs ") for l in held))
        self.assertIn("Ccp tp vss {10e-15*cspread}", held)
        rev = dict(self.subs, servo=(self.subs["servo"][0], [l.replace("Cs tp tn", "Cs tn tp") for l in self.subs["servo"][1]]))
        self.assertIn("vhold tn tp dc -0.012000", sb.held_servo(rev, 0.012)["servoh"][1])
        stepped = sb.held_servo(self.subs, 0.0, (2e-9, 0.01))["servoh"][1]
        self.assertIn("vhold tp tn pwl(0 0.000000 2e-09 0.000000 2.02e-09 0.010000)", stepped)
        self.assertIn("vhold tn tp pwl(0 -0.012000 2e-09 -0.012000 2.02e-09 -0.010000)",
                      sb.held_servo(rev, 0.012, (2e-9, 0.01))["servoh"][1])
        for body in ([l for l in self.subs["servo"][1] if not l.startswith("Cs")],
                     self.subs["servo"][1] + ["Cs2 tn tp {1e-15*cspread}"]):
            with self.subTest(len(body)), self.assertRaises(sb.BenchError):
                sb.held_servo(dict(self.subs, servo=(self.subs["servo"][0], body)), 0.0)

    def test_deck_with_servo(self):
        text, tally, _ = self.make(vd=-0.02)
        self.assertIn(f"{sb.SERVO} {sb.SERVO_NETS} servoh\n", text)
        self.assertIn(".subckt servoh p7 p8 p15 p0 done rst bn w1p w1n vdd vss", text)
        self.assertIn(f"i(v.{sb.SERVO}.vhold)", text)
        cm = sb.CM0 * VDD
        self.assertIn(f".ic v({sb.SERVO}.tp)={cm - 0.01:.5f} v({sb.SERVO}.tn)={cm + 0.01:.5f}", text)
        self.assertEqual(tally, {})
        text, tally, _ = self.make(vd=0.0, seed=2)
        self.assertIn(f"{sb.SERVO} {sb.SERVO_NETS} servoh__{sb.SERVO}\n", text)
        self.assertIn(f".subckt servoh__{sb.SERVO} ", text)
        self.assertEqual(len(tally), 13 * 3 + 3 + 20 + 1 + 1 + 5)     # the servo stub's five devices
        plain, _, _ = self.make(seed=2)
        self.assertNotIn("servoh", plain)
        self.assertNotIn("qsv", plain)

    def test_servo_draws_do_not_move_the_rest(self):
        with_servo = self.make(vd=0.0, seed=2)[0]
        plain = self.make(seed=2)[0]
        xl3 = re.search(r"^\.subckt dcell__xl3 .*?^\.ends", plain, re.M | re.S).group(0)
        self.assertIn(xl3, with_servo)

    def test_pin_loads(self):
        plain = sb.pin_loads(False)
        self.assertEqual(set(plain), set(sb.PROBES))
        self.assertEqual(set(plain.values()), {sb.pin_load()})
        held = sb.pin_loads(True)
        self.assertEqual(held["p0"], sb.core_cap("Cpin_p8"))
        self.assertEqual(held["p7"], sb.core_cap("Cpin_p7"))
        self.assertEqual(held["p15"], sb.core_cap("Cpin_p15"))
        self.assertEqual(held["p3"], sb.pin_load())

    def test_interpolate2_exact_on_a_plane(self):
        sab = -2.0
        runs = []
        for k, (e, res) in enumerate(((0.3, 0.05), (-0.2, 0.1), (0.1, -0.2), (2.0, 1.0))):
            sp = np.full(16, 31.25) + 0.5 * e - 0.3 * res + np.arange(16) * 0.01
            runs.append(dict(tag=f"r{k}", spe=e, q=res * sab, sp=sp, vc=0.30 + 0.001 * e, vd=0.01 * res, worst=0.0))
        r = sb.interpolate2("t", runs, sab)
        np.testing.assert_allclose(r["sp"], np.full(16, 31.25) + np.arange(16) * 0.01, atol=1e-9)
        self.assertAlmostEqual(r["vc"], 0.30)
        self.assertAlmostEqual(r["vd"], 0.0)
        self.assertEqual((r["spe"], r["q"]), (0.0, 0.0))

    def test_interpolate2_fails_far_or_on_a_line(self):
        far = [dict(tag=f"r{k}", spe=1.0 + k, q=0.0, sp=np.zeros(16), vc=0.3, vd=0.0) for k in range(3)]
        with self.assertRaises(sb.BenchError):
            sb.interpolate2("t", far, -2.0)
        line = [dict(tag=f"r{k}", spe=0.1 * k, q=-0.2 * k, sp=np.zeros(16), vc=0.3, vd=0.0) for k in range(3)]
        with self.assertRaises(sb.BenchError):
            sb.interpolate2("t", line, -2.0)


class Newton(unittest.TestCase):
    """null2 on a made-up linear part: d8b error and servo charge linear in (Vc, tp - tn)."""
    def bench(self):
        b = sb.Bench.__new__(sb.Bench)
        b.servo, b.sab, b.vc_floor, b.vc_top, b.dbias = True, -2.0, 0.2, 0.5, (-1.0, 1.0)
        true = np.array([[-1500.0, -80.0], [5.0, 300.0]])
        x0 = np.array([0.33, 0.004])

        def run(tag, band, vc, length, seed=None, bias=None, offset=None, vd=None):
            f = true @ (np.array([vc, vd]) - x0)
            return dict(tag=tag, vc=vc, vd=vd, spe=float(f[0]), q=float(f[1]), bias=(0.4, 0.3), sp=np.zeros(16))
        b.run = run
        return b, true, x0

    def test_converges_from_a_rough_jacobian(self):
        b, true, x0 = self.bench()
        start = b.run("s", 1, 0.30, sb.FULL, vd=0.0)
        r, jac = b.null2("t", 1, [start], true * 1.3)
        self.assertLess(b.miss(r), 1)
        self.assertAlmostEqual(r["vc"], x0[0], places=4)
        self.assertAlmostEqual(r["vd"], x0[1], places=3)

    def test_far_start_moves_vc_alone_first(self):
        b, true, x0 = self.bench()
        seen = []
        run = b.run
        b.run = lambda *a, **k: seen.append((a[2], k["vd"])) or run(*a, **k)
        start = dict(b.run("s", 1, 0.30, sb.FULL, vd=0.0), q=500.0)      # a charge that says nothing of lock
        seen.clear()
        r, _ = b.null2("t", 1, [start], true.copy(), far=True)
        self.assertEqual(seen[0][1], 0.0)                                  # tp - tn left where it was
        self.assertAlmostEqual(seen[0][0], 0.30 - start["spe"] / true[0][0])
        self.assertLess(b.miss(r), 1)


class Figures(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "run.dat")

    def tearDown(self):
        self.dir.cleanup()

    def test_known_error_spacings_and_delay(self):
        write_run(self.path, delay=253e-12)
        r = sb.analyse(self.path, VDD, 1.0e-9, 3)
        self.assertAlmostEqual(r["spe"], 3.0, delta=0.01)       # line too slow, d8b late: positive
        self.assertAlmostEqual(r["delay"], 253.0, delta=0.01)
        np.testing.assert_allclose(r["sp"], 31.25, atol=0.01)
        write_run(self.path, delay=247e-12)
        self.assertAlmostEqual(sb.analyse(self.path, VDD, 1.0e-9, 3)["spe"], -3.0, delta=0.01)
        # the error is read on d8b (tap 8 falling), the delay on d8 (tap 8 rising)
        write_run(self.path, d8b_shift=1.5e-12)
        r = sb.analyse(self.path, VDD, 1.0e-9, 3)
        self.assertAlmostEqual(r["spe"], 1.5, delta=0.01)
        self.assertAlmostEqual(r["delay"], 250.0, delta=0.01)

    def test_moved_phases_in_both_orders(self):
        write_run(self.path, moves={8: 2e-12, 15: -1e-12})
        r = sb.analyse(self.path, VDD, 1.0e-9, 3)
        self.assertAlmostEqual(r["sp"][7], 33.25, delta=0.01)
        self.assertAlmostEqual(r["sp"][8], 29.25, delta=0.01)
        self.assertAlmostEqual(r["sp"][14], 30.25, delta=0.01)
        self.assertAlmostEqual(r["sp"][15], 32.25, delta=0.01)
        self.assertAlmostEqual(r["worst"], 2.0, delta=0.01)
        inv = sb.inversion_steps(r["sp"])
        self.assertAlmostEqual(inv[0], 2.0, delta=0.01)
        self.assertAlmostEqual(inv[1], 1.0, delta=0.01)

    def test_error_unwrapped_past_a_period(self):
        write_run(self.path, delay=600e-12)                     # d8b lands 350 ps late, read nearest as -150
        r = sb.analyse(self.path, VDD, 1.0e-9, 3)
        self.assertAlmostEqual(r["delay"], 600.0, delta=0.01)
        self.assertAlmostEqual(r["spe"], 350.0, delta=0.01)

    def test_garbled_runs_fail(self):
        write_run(self.path)
        raw = np.loadtxt(self.path)
        np.savetxt(self.path, raw[:, :-1])                      # a probe missing
        with self.assertRaises(sb.BenchError):
            sb.analyse(self.path, VDD, 1.0e-9, 3)
        raw[:, 3] = 0.0                                         # p2 never rises
        np.savetxt(self.path, raw)
        with self.assertRaises(sb.BenchError):
            sb.analyse(self.path, VDD, 1.0e-9, 3)
        raw = np.loadtxt(self.path)
        raw[100, 5] = np.nan
        np.savetxt(self.path, raw)
        with self.assertRaises(sb.BenchError):
            sb.analyse(self.path, VDD, 1.0e-9, 3)
        write_run(self.path)
        with self.assertRaises(sb.BenchError):
            sb.analyse(self.path, VDD, 2.8e-9, 3)               # the run ends before the window does
        open(self.path, "w").close()
        with self.assertRaises(sb.BenchError):
            sb.analyse(self.path, VDD, 1.0e-9, 3)
        with self.assertRaises(sb.BenchError):
            sb.analyse(os.path.join(self.dir.name, "none.dat"), VDD, 1.0e-9, 3)


class Search(unittest.TestCase):
    def test_bias_expected_from_the_nearest_run(self):
        known = [(0.30, (0.36, 0.29)), (0.32, (0.34, 0.31))]
        slope = sb.Bench.slope(known)
        np.testing.assert_allclose(slope, (-1.0, 1.0), atol=1e-9)
        np.testing.assert_allclose(sb.Bench.bias_at(0.325, known, slope), (0.335, 0.315), atol=1e-9)
        np.testing.assert_allclose(sb.Bench.bias_at(0.29, known, (-2.0, 0.5)), (0.38, 0.285), atol=1e-9)
        self.assertEqual(sb.Bench.slope(known[:1]), sb.SLOPE)


    def test_secant_root_both_slopes(self):
        self.assertAlmostEqual(sb.secant(0.30, 20.0, 0.40, -80.0), 0.32, delta=1e-12)
        self.assertAlmostEqual(sb.secant(0.40, -80.0, 0.30, 20.0), 0.32, delta=1e-12)
        self.assertAlmostEqual(sb.secant(0.30, -5.0, 0.31, 5.0), 0.305, delta=1e-12)

    def test_interpolation_to_lock(self):
        base = np.full(16, 31.25)
        a = dict(tag="a", spe=-0.4, vc=0.300, sp=base + np.eye(16)[7] * -2.0)
        b = dict(tag="b", spe=1.2, vc=0.296, sp=base + np.eye(16)[7] * 2.0)
        for runs in ([a, b], [b, a]):
            with contextlib.redirect_stdout(io.StringIO()):
                r = sb.interpolate(1, runs)                     # a quarter of the way from a to b
            self.assertAlmostEqual(r["sp"][7], 30.25, delta=1e-9)
            self.assertAlmostEqual(r["worst"], 1.0, delta=1e-9)
            self.assertAlmostEqual(r["vc"], 0.299, delta=1e-12)
        with self.assertRaises(sb.BenchError):
            sb.interpolate(1, [dict(a, spe=-0.9), b])          # neither near lock
        with self.assertRaises(sb.BenchError):
            sb.interpolate(1, [a, dict(b, spe=-0.4)])          # no slope

    def test_flat_secant_fails(self):
        with self.assertRaises(sb.BenchError):
            sb.secant(0.30, 2.0, 0.31, 2.0)


if __name__ == "__main__":
    unittest.main()
