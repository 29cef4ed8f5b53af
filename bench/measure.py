"""Measurement functions of the command benches (times in s, figures in ps unless named otherwise)."""
import math

import numpy as np


def _array(x, name, least=1):
    """A finite 1-d float array of at least `least` values, else ValueError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name}: not numbers ({e})")
    if a.ndim != 1:
        raise ValueError(f"{name}: not a 1-d sequence")
    if len(a) < least:
        raise ValueError(f"{name}: {len(a)} values, fewer than {least}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: NaN or infinite value")
    return a


def _count(n, name, least=1):
    """A whole count of at least `least`, else ValueError."""
    try:
        ok = not isinstance(n, bool) and int(n) == n and n >= least
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise ValueError(f"{name}: {n!r} is not a count of at least {least}")
    return int(n)


def _number(x, name):
    """A finite float, else ValueError."""
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {x!r} is not a number")
    if not math.isfinite(x):
        raise ValueError(f"{name}: {x!r} is not finite")
    return x


def _positive(x, name):
    """A finite positive float, else ValueError."""
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {x!r} is not a number")
    if not (math.isfinite(x) and x > 0):
        raise ValueError(f"{name}: {x!r} is not a positive number")
    return x


def _waveform(t, v):
    """Sample times, strictly increasing, and values of the same length, else ValueError."""
    t = _array(t, "t", 2)
    v = _array(v, "v", 2)
    if len(t) != len(v):
        raise ValueError(f"t and v differ in length ({len(t)}, {len(v)})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    return t, v


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated between samples."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def pair_errors_ps(ref, fb):
    """For each reference edge, the nearest feedback edge's offset fb - ref in ps."""
    ref = _array(ref, "reference edges")
    fb = _array(fb, "feedback edges")
    j = np.argmin(np.abs(fb[None, :] - ref[:, None]), axis=1)
    return (fb[j] - ref) * 1e12


def static_phase_error_ps(err_ps, n):
    """Signed mean of the last n errors (positive: feedback late)."""
    n = _count(n, "n")
    e = _array(err_ps, "errors", n)
    return float(np.mean(e[-n:]))


def locked(err_ps, n, tol_ps=5.0):
    """True when each of the last n errors is within tol_ps."""
    n = _count(n, "n")
    e = _array(err_ps, "errors", n)
    return bool(np.all(np.abs(e[-n:]) <= _positive(tol_ps, "tol_ps")))


def _windows(edge_sets, period, t0, n):
    """Each phase's first n rising edges from t0 - T/4, less k*T: its grid offsets (s)."""
    period = _positive(period, "period")
    n = _count(n, "n", 2)
    t0 = _number(t0, "t0")
    if len(edge_sets) < 1:
        raise ValueError("no phases given")
    out = []
    for k, edges in enumerate(edge_sets):
        r = _array(edges, f"phase {k} edges", 0)
        r = r[r >= t0 - period / 4][:n]
        if len(r) < n:
            raise ValueError(f"phase {k}: {len(r)} edges after t0, fewer than {n}")
        if np.any(np.abs(np.diff(r) - period) > period / 4):
            raise ValueError(f"phase {k}: an edge is missing or extra (step off the period by over T/4)")
        out.append(r - np.arange(n) * period)
    return out


def dj_pp_ps(edge_sets, period, t0, n):
    """Worst peak-to-peak deviation of any phase's n rising edges from a grid of period T: (ps, phase index)."""
    pp = [float(np.ptp(g)) * 1e12 for g in _windows(edge_sets, period, t0, n)]
    k = int(np.argmax(pp))
    return pp[k], k


def phase_means(edge_sets, period, t0, n):
    """Each phase's mean of its n rising edges from t0 less k*T, the time of its first edge there (s)."""
    return np.array([float(np.mean(g)) for g in _windows(edge_sets, period, t0, n)])


def spacings_ps(means, period, phases=16):
    """The adjacent spacings mod T, the last back to phase 0, and their worst |error| from T/phases (ps)."""
    period = _positive(period, "period")
    phases = _count(phases, "phases", 2)
    m = _array(means, "phase means", phases)
    if len(m) != phases:
        raise ValueError(f"{len(m)} phase means, not {phases}")
    sp = np.array([((m[(k + 1) % phases] - m[k]) % period) * 1e12 for k in range(phases)])
    return sp, float(np.max(np.abs(sp - period / phases * 1e12)))


def mean_power_mw(t, i_supply, vdd, t0, t1):
    """Mean power from a supply over [t0, t1] in mW; i_supply is its ngspice current, negative when sourcing."""
    t = _array(t, "t", 2)
    i = _array(i_supply, "supply current", 2)
    if len(t) != len(i):
        raise ValueError(f"t and current differ in length ({len(t)}, {len(i)})")
    vdd = _positive(vdd, "vdd")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not (t1 > t0):
        raise ValueError(f"window [{t0}, {t1}] is empty")
    sel = (t >= t0) & (t <= t1)
    ts, isel = t[sel], i[sel]
    if len(ts) < 2 or ts[-1] - ts[0] < 0.5 * (t1 - t0):
        raise ValueError("the window holds too few samples")
    charge = np.sum((isel[1:] + isel[:-1]) / 2 * np.diff(ts))
    return float(-charge / (ts[-1] - ts[0]) * vdd * 1e3)


def settling_tau(t, err):
    """1/e settling time: first time after t[0] that |err| falls to |err[0]|/e, linearly interpolated (s)."""
    t = _array(t, "t", 2)
    e = np.abs(_array(err, "errors", 2))
    if len(t) != len(e):
        raise ValueError(f"t and errors differ in length ({len(t)}, {len(e)})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if e[0] == 0:
        raise ValueError("the first error is zero: nothing settles")
    goal = e[0] / math.e
    i = np.where(e <= goal)[0]
    if len(i) == 0:
        raise ValueError("the error never falls to 1/e of its start")
    k = int(i[0])
    return float(t[k - 1] + (e[k - 1] - goal) * (t[k] - t[k - 1]) / (e[k - 1] - e[k]) - t[0])


def step_tau(t, err, skip, n_final, least=2.0):
    """1/e settling time of an error trace toward its final value, the mean of its last n_final values.
    The first skip values are left out (a start-up and the detector's wait), and the trace is timed
    from its first value at or below 80 % of its largest distance from the final value; that
    distance must be at least `least` (same unit as err)."""
    t = _array(t, "t", 2)
    e = _array(err, "errors", 2)
    skip, n_final = _count(skip, "skip", 0), _count(n_final, "n_final")
    if len(t) != len(e):
        raise ValueError(f"t and errors differ in length ({len(t)}, {len(e)})")
    t, e = t[skip:], e[skip:]
    if len(e) < n_final + 5:
        raise ValueError(f"{len(e)} values after the first {skip}: too short for a settling time")
    fin = float(np.mean(e[-n_final:]))
    dist = np.abs(e - fin)
    peak = int(np.argmax(dist))
    if dist[peak] < least:
        raise ValueError(f"the trace comes only {dist[peak]:.3g} from its final value")
    k = peak + int(np.argmax(dist[peak:] <= 0.8 * dist[peak]))
    return settling_tau(t[k:], e[k:] - fin)


def worst_of(named):
    """Largest |value| of (name, value) pairs or a dict, with its name: (|value|, name)."""
    items = list(named.items()) if isinstance(named, dict) else list(named)
    if not items:
        raise ValueError("no values given")
    names = [n for n, _ in items]
    vals = _array([v for _, v in items], "values")
    k = int(np.argmax(np.abs(vals)))
    return float(abs(vals[k])), names[k]


def slope(x, y):
    """Least-squares slope of y on x (unit of y per unit of x); at least three points and a spread in x."""
    x = _array(x, "x", 3)
    y = _array(y, "y", 3)
    if len(x) != len(y):
        raise ValueError(f"x and y differ in length ({len(x)}, {len(y)})")
    if np.ptp(x) <= 0:
        raise ValueError("x does not spread: no slope")
    return float(np.polyfit(x, y, 1)[0])


def step_gains(err_ps, vc_v, k0, n_final, frac=0.2):
    """A loop's two gains from its per-cycle phase errors and Vc at each cycle, over the settling cycles:
    from cycle k0 (the detector's first) while the error is still more than frac of its start's distance
    from its final value (the mean of the last n_final). The pump's gain is Vc's move over a cycle per ps of
    that cycle's error (mV a cycle per ps), the line's the error's move per mV of Vc (ps per mV, the line's
    delay gain with its sign: positive where raising Vc shortens the delay). Returns (pump, line, cycles)."""
    e = _array(err_ps, "errors", 4)
    v = _array(vc_v, "Vc", 4)
    if len(e) != len(v):
        raise ValueError(f"errors and Vc differ in length ({len(e)}, {len(v)})")
    k0, n_final = _count(k0, "k0", 0), _count(n_final, "n_final")
    frac = _positive(frac, "frac")
    if len(e) < k0 + n_final + 4:
        raise ValueError(f"{len(e)} cycles: too few after cycle {k0} for the gains")
    fin = float(np.mean(e[-n_final:]))
    d0 = abs(e[k0] - fin)
    k1 = k0 + 1
    while k1 < len(e) - n_final and abs(e[k1] - fin) > frac * d0:
        k1 += 1
    if k1 - k0 < 3:
        raise ValueError(f"only {k1 - k0} settling cycles from cycle {k0}: no gains")
    pump = slope(e[k0:k1], np.diff(v[k0:k1 + 1]) * 1e3)
    line = -slope(v[k0:k1 + 1] * 1e3, e[k0:k1 + 1])
    return pump, line, k1 - k0
