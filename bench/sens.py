#!/usr/bin/env python3
"""Haktap one-device sensitivity sweep: each device of one line cell and one phase buffer offset alone."""
import concurrent.futures
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402
import spacing  # noqa: E402
from spacing import BenchError, T  # noqa: E402

DV = 0.010                                  # one device's offset: the bench's sigma
CELL, BUF = "xl3", "xpb_p3"                 # tap 3's cell and its phase buffer
WORKERS = int(os.environ.get("SENS_WORKERS", "8"))
ORDINARY = [k for k in range(16) if k not in (7, 15)]
INV_CELLS = 17.5                            # cell variances in p7 to p8: WS1, WS2 and L0 at 15/8, L1-L7 once


def device_groups(subs, inst, instances):
    """The one-device groups (R5-1) with a part in the instance at inst or below it, in netlist order, from
    mismatch.groups over instances [(path, subcircuit, nets)]: [(name, key, parts)], named by the first
    part (path.device, other parts of the same path added by name)."""
    missing = sorted({s for _, s, _ in instances if s not in subs})
    if missing:
        raise BenchError(f"no netlist for {', '.join(missing)}: the groups can't be told")
    try:
        found = mismatch.groups(subs, [(p, s, n.split() if isinstance(n, str) else n) for p, s, n in instances])
    except (KeyError, ValueError) as e:
        raise BenchError(str(e))
    out = []
    for key, parts in found.items():
        if not any(p == inst or p.startswith(inst + ".") for p, _, _ in parts):
            continue
        p0, n0, _ = parts[0]
        name = f"{p0}.{n0}" + "".join(f"+{n}" if p == p0 else f"+{p}.{n}" for p, n, _ in parts[1:])
        out.append((name, key, parts))
    if not out:
        raise BenchError(f"{inst} has no devices")
    return out


def at_lock(run, lock, gain):
    """A run's 16 spacing moves from the lock run's, carried back to d8b = p0 along the line from the lock
    run to the gain run (both without the offset): the loop would take the run's d8b error up in Vc."""
    for r in (run, lock, gain):
        if len(r["sp"]) != 16 or not np.all(np.isfinite(r["sp"])) or not np.isfinite(r["spe"]):
            raise ValueError("a run without 16 finite spacings and a finite d8b error")
    if gain["spe"] == lock["spe"]:
        raise ValueError("the gain run's d8b error equals the lock run's: no slope to carry a move by")
    dsp = (np.asarray(gain["sp"]) - lock["sp"]) / (gain["spe"] - lock["spe"])
    return np.asarray(run["sp"]) - lock["sp"] - dsp * (run["spe"] - lock["spe"])


def sigmas(moves):
    """Per step, the root sum of squares of several devices' moves (each a 16-vector, one device each)."""
    m = np.asarray(moves, dtype=float)
    if m.ndim != 2 or m.shape[1] != 16 or m.shape[0] < 1 or not np.all(np.isfinite(m)):
        raise ValueError("moves: not one or more finite 16-step vectors")
    return np.sqrt(np.sum(m ** 2, axis=0))


def step_sigma(cell, buf):
    """An ordinary step's sigma with every cell and buffer drawn: a step takes one cell's moves at each
    offset along its chain (the cell's vector over p0-p7, or p8-p15) and two buffers' (its ends)."""
    cell, buf = np.asarray(cell, dtype=float), np.asarray(buf, dtype=float)
    if cell.shape != (16,) or buf.shape != (16,):
        raise ValueError("cell and buf: not 16-step vectors")
    side = max(np.sum(cell[0:7] ** 2), np.sum(cell[8:15] ** 2))
    return float(np.sqrt(side + 2 * max(buf[2], buf[3], buf[10], buf[11]) ** 2))


class Sweep(spacing.Bench):
    """The spacing bench's nominal lock, then one run a device offset."""

    def offset_run(self, work, tag, key, parts):
        """One full run at the lock point with DV on every part of the group key, nothing else offset."""
        text, tally, _ = spacing.deck(tag, self.band, self.vc_lock, spacing.FULL, self.subs, self.header,
                                      self.netlist, self.vdd, self.cpin, bias=self.lock["bias"],
                                      offset=lambda k: DV if k == key else None, kit=self.kit)
        if tally.get(key) != len(parts):
            raise BenchError(f"{tag}: {tally.get(key, 0)} device lines offset, the group has {len(parts)}")
        spacing.run_ngspice(work, tag, text)
        return spacing.analyse(os.path.join(work, tag + ".dat"), self.vdd, spacing.FULL[0], spacing.FULL[1])


def main():
    try:
        s = Sweep()
        s.nominal()
        jobs, seen = [], set()
        for inst in (CELL, BUF):
            for name, key, parts in device_groups(s.subs, inst, spacing.INSTANCES):
                if key not in seen:                 # a device with parts in both goes with the cell
                    jobs.append((inst, name, key, parts))
                    seen.add(key)
        works = [os.path.join(s.work, f"w{k}") for k in range(WORKERS)]
        for w in works:
            os.makedirs(w, exist_ok=True)

        def job(k):
            inst, name, key, parts = jobs[k]
            return s.offset_run(works[k % WORKERS], name.replace("+", "_").replace(".", "_"), key, parts)

        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            res = list(pool.map(job, range(len(jobs))))
        print(f"band = {s.band}\nvc_lock_v = {s.vc_lock:.4f}\nkdl_ps_per_v = {s.kdl:.1f}")
        lines = sum(len(parts) for *_, parts in jobs)
        print(f"offset = {DV * 1e3:.0f} mV on one device at a time (every part of it: parallel parts of one type "
              "and length on the same four nets are one device, R5-1), moves taken to lock (d8b = p0) through the "
              "gain run's spacings")
        print(f"devices = {len(jobs)} ({lines} device lines) of {CELL} and {BUF}")
        width = max(len(name) for _, name, _, _ in jobs) + 1
        print(f"{'device':<{width + 5}} {'own step':>14} {'p7-p8':>8} {'p15-p0':>8} {'rms other':>10}")
        moves = {}
        for (inst, name, key, parts), r in zip(jobs, res):
            d = at_lock(r, s.lock, s.gain_run)
            k = int(np.argmax(np.abs(np.where(np.isin(np.arange(16), ORDINARY), d, 0))))
            others = np.sqrt(np.mean(np.delete(d, [k, 7, 15]) ** 2))
            print(f"sens {name:<{width}} {d[k]:+7.3f} p{k}-p{(k + 1) % 16:<3} {d[7]:+8.3f} {d[15]:+8.3f} {others:10.3f}")
            moves.setdefault(inst, []).append(d)
        sig = {inst: sigmas(m) for inst, m in moves.items()}
        for inst, v in sig.items():
            print(f"sigma {inst}: " + " ".join(f"{x:.3f}" for x in v))
        cell, buf = sig[CELL], sig[BUF]
        print(f"cell_own_step_sigma_ps = {max(cell[2], cell[10]):.3f}")
        print(f"cell_inv_7_8_sigma_ps = {cell[7]:.3f}")
        print(f"buffer_sigma_ps = {max(buf[2], buf[3], buf[10], buf[11]):.3f}")
        print(f"ordinary_step_sigma_ps = {step_sigma(cell, buf):.3f}")
        print(f"inv_7_8_sigma_ps = {cell[7] * np.sqrt(INV_CELLS):.3f}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    except (BenchError, OSError, ValueError) as e:
        print(f"sens: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
