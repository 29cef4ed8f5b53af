"""Impulse sensitivity and device noise to jitter: the noise bench's measurement functions (SI units)."""
import math

import numpy as np

from measure import _array, _number, _positive, _waveform


def crossings(t, v, level=0.0):
    """Every time v passes level, either way, linearly interpolated: (times, +1 rising / -1 falling)."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    a, b = v[:-1] - level, v[1:] - level
    i = np.where(((a < 0) & (b >= 0)) | ((a >= 0) & (b < 0)))[0]
    tc = t[i] + (-a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
    return tc, np.where(b[i] >= 0, 1, -1)


def last_before(times, dirs, t_end, window, direction=0):
    """The latest crossing in (t_end - window, t_end] of the given direction (0: either); ValueError if none."""
    times = np.asarray(times, dtype=float)
    dirs = np.asarray(dirs)
    sel = (times > t_end - window) & (times <= t_end)
    if direction:
        sel &= dirs == direction
    if not np.any(sel):
        raise ValueError(f"no crossing in the {window * 1e12:.0f} ps before {t_end * 1e9:.4f} ns")
    return float(times[sel][-1])


def shifts(base, kicked, tol=5e-12):
    """Kicked minus base for crossings that pair one to one in order; ValueError when the runs differ in
    their crossings or a pair lies further apart than tol."""
    base = _array(base, "base crossings", 0)
    kicked = _array(kicked, "kicked crossings", 0)
    if len(base) != len(kicked):
        raise ValueError(f"{len(base)} crossings without kicks, {len(kicked)} with them")
    d = kicked - base
    if len(d) and np.max(np.abs(d)) > tol:
        raise ValueError(f"a kick moved a crossing by {np.max(np.abs(d)) * 1e12:.2f} ps, past {tol * 1e12:.1f} ps: "
                         "not a small-signal kick")
    return d


def shift_at(base_t, shift, t):
    """The shift of the crossing at base time t (exact match within 0.1 fs)."""
    base_t = np.asarray(base_t, dtype=float)
    k = int(np.argmin(np.abs(base_t - t)))
    if abs(base_t[k] - t) > 1e-16:
        raise ValueError(f"no crossing at {t * 1e9:.6f} ns")
    return float(shift[k])


def tabulate(samples):
    """{node: [(tau, h), ...]} from (node, tau, h) samples, each node's points sorted by tau; a node kicked
    twice at one tau keeps the mean."""
    by = {}
    for node, tau, h in samples:
        by.setdefault(node, {}).setdefault(float(tau), []).append(float(h))
    return {n: sorted((tau, float(np.mean(v))) for tau, v in d.items()) for n, d in by.items()}


def on_grid(points, grid):
    """A node's h (s/C) at the grid's taus, linear between its samples and zero outside them."""
    if not points:
        raise ValueError("a node with no samples")
    points = sorted(points)
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    return np.interp(np.asarray(grid, dtype=float), x, y, left=0.0, right=0.0)


def trapz(y, x):
    """Trapezoid integral of y over x (x rising)."""
    y, x = _array(y, "y", 2), _array(x, "x", 2)
    if len(y) != len(x):
        raise ValueError(f"y and x differ in length ({len(y)}, {len(x)})")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def white_var(h, s_white, tau):
    """Variance (s^2) of one edge from a white current noise of one-sided density s_white(tau) (A^2/Hz)
    entering through h(tau) (s/C): half the integral of h^2 s over the cycle."""
    h = _array(h, "h", 2)
    s = _array(s_white, "white density", 2)
    if np.any(s < 0):
        raise ValueError("a negative noise density")
    return 0.5 * trapz(h * h * s, tau)


def flicker_gain(h, k_flicker, tau):
    """G (s) of a flicker current of density k(tau)/f (A^2/Hz): the edge moves by G n, n of density 1/f."""
    h = _array(h, "h", 2)
    k = _array(k_flicker, "flicker coefficient", 2)
    if np.any(k < 0):
        raise ValueError("a negative flicker coefficient")
    return trapz(h * np.sqrt(k), tau)


RISE = 0.02                        # a density may rise this much from f_lo to f_hi and count as white


def split_density(s_lo, f_lo, s_hi, f_hi):
    """White density and flicker coefficient k (S = w + k/f) from the densities at two frequencies; a
    negative density, or one that rises with frequency by more than RISE, is not white plus flicker."""
    f_lo, f_hi = _positive(f_lo, "f_lo"), _positive(f_hi, "f_hi")
    if not f_hi > f_lo:
        raise ValueError("f_hi must be above f_lo")
    s_lo, s_hi = np.asarray(s_lo, dtype=float), np.asarray(s_hi, dtype=float)
    if np.any(~np.isfinite(s_lo)) or np.any(~np.isfinite(s_hi)) or np.any(s_lo < 0) or np.any(s_hi < 0):
        raise ValueError("a negative or non-finite noise density")
    if np.any(s_hi > s_lo * (1 + RISE)):
        raise ValueError(f"a density rises by more than {RISE * 100:.0f} % from {f_lo:g} to {f_hi:g} Hz")
    k = np.maximum((s_lo - s_hi) / (1 / f_lo - 1 / f_hi), 0.0)
    w = np.maximum(s_hi - k / f_hi, 0.0)
    return w, k


def highpass2(f, a, fref):
    """|H|^2 of a first-order DLL's error against a delay disturbance, H(z) = (1 - 1/z) / (1 - (1 - a)/z),
    at frequencies f (Hz) for a loop gain a per reference cycle of rate fref."""
    a = _positive(a, "loop gain")
    if a >= 2:
        raise ValueError(f"loop gain {a} is not below 2")
    z = np.exp(1j * 2 * np.pi * np.asarray(f, dtype=float) / _positive(fref, "fref"))
    return np.abs((1 - 1 / z) / (1 - (1 - a) / z)) ** 2


def bandwidth(a, fref):
    """Loop bandwidth (Hz) of the first-order DLL: its pole 1 - a at -ln(1 - a) fref / 2 pi."""
    a = _positive(a, "loop gain")
    if a >= 1:
        raise ValueError(f"loop gain {a} is not below 1")
    return -math.log(1 - a) * _positive(fref, "fref") / (2 * math.pi)


def band_grid(f1, f2, n=400):
    """A log-spaced frequency grid from f1 to f2."""
    f1, f2 = _positive(f1, "f1"), _positive(f2, "f2")
    if not f2 > f1:
        raise ValueError("the band is empty")
    return np.geomspace(f1, f2, n)


def integrate_log(y, f):
    """Integral of y over f on a log grid (trapezoid in f)."""
    return trapz(y, f)


def edge_psd(var_white, g_flicker2, f, fref):
    """One-sided density (s^2/Hz) of a per-cycle edge sequence: white variance spread over [0, fref/2]
    plus G^2/f of flicker."""
    f = _array(f, "f")
    if np.any(f <= 0):
        raise ValueError("a frequency at or below zero")
    return 2 * var_white / _positive(fref, "fref") + g_flicker2 / f


def ssb_dbc(psd_s2, fref):
    """Single-sideband phase noise (dBc/Hz) at the reference of an edge-time density (s^2/Hz)."""
    return 10 * np.log10(0.5 * (2 * np.pi * fref) ** 2 * np.maximum(psd_s2, 1e-60))
