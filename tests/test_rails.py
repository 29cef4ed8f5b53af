"""bench/rails.py: the rail figures from a made-up waveform of known figures, and the inputs it must refuse."""
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import deck  # noqa: E402
import rails as r  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "noise")
with open(os.path.join(CASES, "dcell_shared.sp")) as _f:
    CELL = _f.read()

SERVO = "\n.subckt servo p7 p8 p15 p0 done rst bn w1p w1n vdd vss\nNkt kt bn vss vss nmos_slvt l=20n nfin=8\n.ends\n"
LAD = {"vc_floor": 0.305, "vc_top": 0.423, "th_lo": 0.323, "th_hi": 0.405}
K_UP, K_DN = 16.0, 9.0          # 1/V
C_R = 1.3e-12                   # F
TAU, WN = 1.8e-9, 0.74e9        # s, rad/s: the servo's two paths
I0 = 50e-6                      # A at the mean headroom
H_UP, H_DN = 0.060, 0.050       # V, headroom before the step
WIDTH = 20e-12                  # the pump pulse's current, as a rectangle


def cm_offset(t, t0=0.0):
    """The rails' common mode less vcp after the step: vr' = (Vc - vr)/tau + w, w' = wn^2 (Vc - vr), from
    the middle of vcp's ramp; the rails stay put while vcp ramps up to it."""
    ts = t0 + r.N_PRE * r.T_REF
    tm = ts + r.RAMP / 2
    x = -r.STEP_V * np.clip((t - ts) / r.RAMP, 0, 0.5)
    after = t >= tm
    s = t[after] - tm
    mu = -0.5 / TAU
    w = math.sqrt(WN ** 2 - mu ** 2)
    # e = Vc - vr from e(0) = step, e'(0) = -step / tau
    e = r.STEP_V * np.exp(mu * s) * (np.cos(w * s) + (-1 / TAU - mu) / w * np.sin(w * s))
    x[after] = -e
    return x


def waveform(dt=0.5e-12, t0=0.0):
    """rails.dat as ngspice would write it: t, then vs and i, vbnp, vbnn of the three stepped copies and
    vbnp, vbnn of the unstepped one; the periods read start at t0."""
    n = r.N_PRE + r.N_POST
    per = int(round(r.T_REF / dt))
    lead = int(round(t0 / dt))
    idx = np.arange(n * per + 1 + lead)
    t = idx * dt
    ts = t0 + r.N_PRE * r.T_REF
    v0 = LAD["vc_floor"] + r.STEP_AT * (LAD["vc_top"] - LAD["vc_floor"])
    vs = v0 + r.STEP_V * np.clip((t - ts) / r.RAMP, 0, 1)
    x = cm_offset(t, t0)
    cols = [vs]
    k = idx - lead
    phase = (k % per) / per
    on = np.abs(k % per - per // 2) <= int(round(WIDTH / 2 / dt))
    # a pulse's charge leaves its rail until late in the period, then the servo has put it back
    held = (phase >= 0.5) & (phase < 0.9)
    cyc = np.clip(k // per, 0, n - 1)
    xs = x[lead + np.searchsorted(t[lead:] - t0, np.arange(n) * r.T_REF + r.t_read())]   # headroom as the pulse sees it
    for c, _ in r.COPIES:
        q = np.zeros(n)
        kick_p, kick_n = np.zeros(n), np.zeros(n)
        if c == "u":
            q = I0 * (1 + K_UP * xs) * r.E_LEAD
            kick_p = -q / C_R
        if c == "d":
            qd = I0 * (1 - K_DN * xs) * r.E_LEAD
            q = -qd
            kick_n = qd / C_R
        i = np.where(on, -q[cyc] / WIDTH, 0.0)              # vq's current flows from vs into vcp
        vbnp = vs + x + H_UP + np.where(held, kick_p[cyc], 0.0)
        vbnn = vs + x - H_DN + np.where(held, kick_n[cyc], 0.0)
        cols += [i, vbnp, vbnn]
    cols += [np.full_like(t, v0 + H_UP), np.full_like(t, v0 - H_DN)]      # the unstepped copy: no ripple here
    return t, np.column_stack(cols)


def t_1e_fine(t0=0.0):
    """1/e of the common mode's offset, found on a fine grid of the same curve, from the ramp's middle."""
    tm = t0 + r.N_PRE * r.T_REF + r.RAMP / 2
    tt = np.linspace(tm, t0 + (r.N_PRE + r.N_POST) * r.T_REF, 200001)
    return tt[np.argmax(np.abs(cm_offset(tt, t0)) <= r.STEP_V / math.e)] - tm


class RailFigures(unittest.TestCase):
    def setUp(self):
        self.t, self.v = waveform()

    def test_known_answer(self):
        f = r.rail_figures(self.t, self.v)
        self.assertAlmostEqual(f["rail_k_up_per_v"], K_UP, delta=0.05 * K_UP)
        self.assertAlmostEqual(f["rail_k_dn_per_v"], K_DN, delta=0.05 * K_DN)
        self.assertAlmostEqual(f["rail_c_f"], C_R, delta=0.05 * C_R)
        self.assertAlmostEqual(f["rail_tau_ns"], TAU * 1e9, delta=0.05 * TAU * 1e9)
        self.assertAlmostEqual(f["rail_wn_per_ns"], WN * 1e-9, delta=0.05 * WN * 1e-9)
        t_1e = t_1e_fine()
        self.assertAlmostEqual(f["rail_1e_ns"], t_1e * 1e9, delta=0.02 * t_1e * 1e9)

    def test_periods_read_from_t0(self):
        """The detector's lead periods come first: the same figures from a waveform shifted by t0."""
        t0 = 10 * r.T_REF
        t, v = waveform(t0=t0)
        f, g = r.rail_figures(t, v, r.T_REF, t0), r.rail_figures(self.t, self.v)
        for k in f:
            self.assertAlmostEqual(f[k], g[k], delta=1e-3 * abs(g[k]))
        with self.assertRaises(r.RailError):          # read from 0, its step falls in the wrong period
            r.rail_figures(t, v)

    def test_shares_in_both_orders(self):
        """Unequal shares swapped between up and down come out swapped."""
        global K_UP, K_DN
        K_UP, K_DN = K_DN, K_UP
        try:
            t, v = waveform()
            f = r.rail_figures(t, v)
        finally:
            K_UP, K_DN = K_DN, K_UP
        self.assertAlmostEqual(f["rail_k_up_per_v"], K_DN, delta=0.05 * K_DN)
        self.assertAlmostEqual(f["rail_k_dn_per_v"], K_UP, delta=0.05 * K_UP)

    def test_rails_that_follow_at_once_fail(self):
        """Stepped with vcp, the rails show no lag to time: refused, not a 1/e time of zero."""
        v = self.v.copy()
        for j in range(len(r.COPIES)):
            v[:, 2 + 3 * j] = v[:, 0] + H_UP
            v[:, 3 + 3 * j] = v[:, 0] - H_DN
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t, v)

    def test_wrong_columns_fail(self):
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t, self.v[:, :10])

    def test_swapped_current_sign_fails(self):
        v = self.v.copy()
        for j in range(len(r.COPIES)):
            v[:, 1 + 3 * j] *= -1
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t, v)

    def test_rails_that_do_not_move_fail(self):
        v = self.v.copy()
        for j in range(len(r.COPIES)):
            v[:, 2 + 3 * j] = v[0, 0] + H_UP
            v[:, 3 + 3 * j] = v[0, 0] - H_DN
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t, v)

    def test_garbled_or_short_fails(self):
        v = self.v.copy()
        v[len(v) // 2:, 2] = np.nan
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t, v)
        half = len(self.t) // 3
        with self.assertRaises(r.RailError):
            r.rail_figures(self.t[:half], self.v[:half])


class Parts(unittest.TestCase):
    def test_share_per_volt(self):
        h = np.linspace(0.07, 0.06, 11)      # settling to 60 mV, where the current is 40 uA
        self.assertAlmostEqual(r.share_per_volt(40e-6 * (1 + 12 * (h - 0.06)), h), 12, delta=0.05)
        self.assertAlmostEqual(r.share_per_volt(40e-6 * (1 - 12 * (h - 0.06)), h), -12, delta=0.05)
        with self.assertRaises(r.RailError):
            r.share_per_volt(np.full(11, 40e-6), np.full(11, 0.06))

    def test_servo_poles(self):
        dt = 0.5e-9
        k = np.arange(30)
        x = 2e-3 + np.exp(-0.3e9 * k * dt) * np.cos(0.6e9 * k * dt) * 5e-3
        s, x_end = r.servo_poles(x, dt)
        self.assertAlmostEqual(abs(s[0].real), 0.3e9, delta=0.01e9)
        self.assertAlmostEqual(abs(s[0].imag), 0.6e9, delta=0.01e9)
        self.assertAlmostEqual(x_end, 2e-3, delta=0.05e-3)
        with self.assertRaises(r.RailError):
            r.servo_poles(np.exp(0.1 * k), dt)                # growing: not a servo that settles
        with self.assertRaises(r.RailError):
            r.servo_poles(2e-3 + 5e-3 * (-0.5) ** k, dt)      # flips sign each sample: no pole of a servo

    def test_servo_poles_real(self):
        """A servo that no longer rings: one real pole, and two real poles."""
        dt = 0.05e-9
        k = np.arange(60)
        s, x_end = r.servo_poles(1e-3 - 6e-3 * np.exp(-k * dt / 0.25e-9), dt)
        self.assertEqual(len(s), 1)
        self.assertAlmostEqual(s[0].real, -4e9, delta=0.04e9)
        self.assertAlmostEqual(x_end, 1e-3, delta=0.01e-3)
        x = 1e-3 - 4e-3 * np.exp(-k * dt / 0.25e-9) - 2e-3 * np.exp(-k * dt / 1e-9)
        s, x_end = r.servo_poles(x, dt)
        self.assertEqual(sorted(np.round(s.real / 1e9, 2)), [-4.0, -1.0])
        self.assertTrue(np.all(s.imag == 0))

    def test_rail_block_runs_one_deck(self):
        decks = []
        t, v = waveform()

        def run_deck(name, body, nodeset=None):
            decks.append((name, body))
            return ""

        def load_wrdata(name, ncols):
            self.assertEqual((name, ncols), ("rails.dat", 12))
            return t, v
        f = r.rail_block(run_deck, load_wrdata, LAD, 0.7, CELL + SERVO)
        self.assertEqual(len(decks), 1)
        body = decks[0][1]
        self.assertEqual(len([l for l in body.splitlines() if l.startswith("Nlsv")]), 4)   # the servo's bn load on each copy
        self.assertIn(".option method=trap", body)
        self.assertNotIn("klu", body)               # KLU stalled on this deck at ff 105 C
        self.assertEqual(body.count(" cpbias\n"), 4)
        self.assertEqual(body.count("vdd 0 0 0 0 q"), 4)            # band 0
        self.assertIn("vr vr 0 0.334500", body)                     # the unstepped copy at the default Vc
        self.assertIn("tran 1p 1.7e-08 0 20p", body)
        self.assertNotIn(" pfd", body)
        # each copy's bias carries the cells' gates of the given cell (tests/cases/noise): 13 x 3 legs of 2 fins
        self.assertEqual(body.count("nmos_slvt l=60n nfin=78"), 4)
        self.assertEqual(body.count("pmos_slvt l=40n nfin=78"), 4)
        self.assertEqual(set(f), {"rail_k_up_per_v", "rail_k_dn_per_v", "rail_tau_ns", "rail_wn_per_ns",
                                  "rail_1e_ns", "rail_c_f"})
        with self.assertRaises(r.RailError):
            r.rail_block(run_deck, load_wrdata, dict(LAD, vc_floor=0.5), 0.7, CELL)

    def test_deck_at_a_lock_point_with_the_detector(self):
        t_ref = 1 / 2.4e9
        body = r.deck(LAD, CELL + SERVO, band=3, vc=0.334, t_ref=t_ref, source="pfd")
        lines = body.splitlines()
        self.assertEqual(len([l for l in lines if l.startswith("xpfd") and l.endswith(" vddp 0 pfd")]), 4)
        self.assertEqual(body.count("vdd 0 vdd vdd 0 q"), 4)        # band 3: b0 and b1 high
        self.assertIn("vr vr 0 0.334000", body)
        self.assertIn("vddp vddp 0 pwl(0 0 20p {vdd})", body)
        self.assertIn("tran 1p 1.8333e-08 0 2p", body)             # 10 + 4 + 30 periods
        # ref and fb rise together on the overlap copy, fb 40 ps late on u, ref 40 ps late on d
        at = {l.split()[0]: float(l.split()[5]) for l in lines if l.startswith(("vrf", "vfb"))}
        self.assertAlmostEqual(at["vrfo"], at["vfbo"])
        self.assertAlmostEqual(at["vfbu"] - at["vrfu"], r.E_LEAD)
        self.assertAlmostEqual(at["vrfd"] - at["vfbd"], r.E_LEAD)
        self.assertAlmostEqual(at["vrfo"] + r.TR / 2, t_ref / 2)
        for bad in ({"source": "ideal pulses"}, {"band": 8}, {"vc": 0.5}, {"t_ref": 5e-9}):
            with self.subTest(bad), self.assertRaises(r.RailError):
                r.deck(LAD, CELL + SERVO, **bad)



class CellLoad(unittest.TestCase):
    def test_shared_rails(self):
        self.assertEqual(deck.cell_gates(CELL, "bn"), [("nmos_slvt", "60n", 6)])
        self.assertEqual(deck.cell_gates(CELL, "bp"), [("pmos_slvt", "40n", 6)])
        lines = deck.bias_load(CELL, "bpx", "bnx", "a", servo=False)
        self.assertIn("Nlbna_0 bnla_0 bnx 0 0 nmos_slvt l=60n nfin=78", lines)
        self.assertIn("Nlbpa_0 bpla_0 bpx vdd vdd pmos_slvt l=40n nfin=78", lines)

    def test_split_cell_sums_both_sides(self):
        with open(os.path.join(CASES, "dcell_split.sp")) as f:
            split = f.read()
        self.assertEqual(deck.cell_gates(split, "bn"), [("nmos_slvt", "20n", 12)])

    def test_fins_times_m(self):
        """A leg written 'nfin=3 m=4' carries twelve fins of gate (R5-5)."""
        text = (".subckt dcell a b\nN1 x bn 0 0 nmos_slvt l=60n nfin=3 m=4\nN2 y bn 0 0 nmos_slvt l=60n nfin=2\n"
                "N3 z bp vdd vdd pmos_slvt l=40n nfin=1\n.ends")
        self.assertEqual(deck.cell_gates(text, "bn"), [("nmos_slvt", "60n", 14)])
        lines = deck.bias_load(text, "bp", "bn", servo=False)
        self.assertIn("Nlbn_0 bnl_0 bn 0 0 nmos_slvt l=60n nfin=182", lines)     # 13 cells x 14 fins
        self.assertIn("Nlbp_0 bpl_0 bp vdd vdd pmos_slvt l=40n nfin=13", lines)

    def test_servo_gates_once(self):
        """The servo's gates on bn join the load once, not per cell (S-14)."""
        servo = (".subckt servo p7 p8 p15 p0 done rst bn w1p w1n vdd vss\nNbm pd bn be vss nmos_slvt l=20n nfin=2\n"
                 "Nkt kt bn vss vss nmos_slvt l=20n nfin=8\nNkp w1p tp kt vss nmos_slvt l=40n nfin=8\n.ends")
        lines = deck.bias_load(CELL + "\n" + servo, "bp", "bn")
        self.assertIn("Nlsv_0 svl_0 bn 0 0 nmos_slvt l=20n nfin=10", lines)
        self.assertEqual(len([l for l in lines if l.startswith("Nlsv")]), 1)
        with self.assertRaises(ValueError):
            deck.bias_load(CELL, "bp", "bn")                  # no servo in the netlist

    def test_no_gate_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            deck.cell_gates(CELL, "b7")
        with self.assertRaises(ValueError):
            deck.cell_gates(".subckt dcell a b\nN1 x bn 0 0 nmos_slvt l=20n nfin=two\n.ends", "bn")
        with self.assertRaises(ValueError):
            deck.cell_gates(".subckt other a b\nN1 x bn 0 0 nmos_slvt l=20n nfin=2\n.ends", "bn")
        for bad in ("N1 x bn 0 nmos_slvt l=20n nfin=2",              # three nets
                    "N1 x bn 0 0 nmos_slvt nfin=2",                  # no length
                    "N1 x bn 0 0 nmos_slvt l=20n nfin=2 m=1.5",      # half a device
                    "M1 x bn 0 0 nmos_slvt l=20n nfin=2",            # not the netlist's N form
                    "x1 x bn 0 leg"):                                # an instance would hide its gates
            with self.subTest(bad), self.assertRaises(ValueError):
                deck.cell_gates(f".subckt dcell a b\nN0 y bn 0 0 nmos_slvt l=20n nfin=1\n{bad}\n.ends", "bn")


if __name__ == "__main__":
    unittest.main()
