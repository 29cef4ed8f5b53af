# loop: the static phase error under mismatch reaches 6.8 ps settled at ss, 4.8 GHz

**Run.** `make spemis SEEDS=N` for N = 1, 2, 3 and 4, four at once, on commit a4b3831 (this issue's
session), then `tools/spemis.py` over the four run folders for the table. Each
seed is the loop bench at ss (0.665 V, 105 C), 4.8 GHz, in its own run folder
build/signoff/spemis_SEED, with the servo's two held runs and the closed-loop run of the whole core
on a copy of the core with that seed's offsets: one 10 mV sigma draw for each of its 1148 devices
(parallel parts merged, none of the core's 1148 device lines are parallel parts of one another),
drawn by bench/mismatch.py as the spacing bench draws them. The draws are keyed by the core's own
flattened nets (xcore.xl3...), so seed N here is not the spacing bench's seed N. The line decks that
find the band and lock point, the detector's idle preset and cpbias's preset operating point stay
nominal, so each seed starts from the nominal preset about 16 ps off the nominal lock and finds its
own lock. The nominal run at the same corner reads 0.101 ps (the README's results table, the
clean-clone CI run of 91688ae).

| seed | result | spe_signed_ps | locked | spe_drift_ps | dj_pp_ps | spacing_worst_err_ps | p7 to p8 (ps) | p15 to p0 (ps) | devices |
|---|---|---|---|---|---|---|---|---|---|
| 1 | settled | -2.694 | 1 | +0.073 | 0.148 | 5.607 | 27.926 | 28.463 | 1148 |
| 2 | failed: not settled in 90 cycles (spe_drift_ps -0.658 against 0.3, locked 0) | -16.522 | 0 | -0.658 | 1.634 | 15.547 | 41.588 | 41.095 | 1148 |
| 3 | settled, locked 0 (an error over the bench's 5 ps) | +6.807 | 0 | -0.011 | 0.088 | 8.565 | 17.477 | 19.304 | 1148 |
| 4 | settled, locked 0 (an error over the bench's 5 ps) | -5.976 | 0 | -0.111 | 0.314 | 4.523 | 28.143 | 28.468 | 1148 |

Worst seed: 3, spe_signed_ps +6.807 (3 of 4 seeds settled); 7/8 of it, what it takes from the inversion steps: 5.956 ps.
Commit: a4b3831.

**Seen.** Two of the three settled seeds miss the 3 ps row (static_phase_error): seed 3 settles at
+6.81 ps and seed 4 at -5.98 ps, both with locked = 0 because the bench's lock test takes every error
of the window within 5 ps; seed 1 reads -2.69 ps, inside the row but four times the architecture's
0.7 ps budget. Seed 2 did not settle in the bench's 90 cycles: its error ran away from lock at a falling
rate, -16.52 ps over the window with 0.66 ps of drift, so the loop was still walking toward a lock
further off. The inversion steps follow the error as the architecture says: seed 2's p7 to p8 and p15 to
p0 are 41.6 and 41.1 ps against 26.04, seed 3's 17.5 and 19.3. An earlier run of the same seeds on
commit e165273, before this issue's loop-bench changes, read -2.74, -16.05 (not settled), +6.85 and
-5.83 ps. Each seed's run took 10.1-11.0 CPU-minutes.

**Cause (one diagnostic run, on commit e165273).** Seed 3's core deck (build/signoff/spemis_3/spec/loop/ss_fin_4800000000.0/core.sp)
was copied with the offsets taken off cpbias's 116 devices only, every other device keeping seed 3's
draw, and run once in ngspice with the run folder's start-up file (build/diag/seed3_cpbias_nominal,
not a bench; its per-cycle error read with bench/measure.py's pair_errors_ps as the bench reads it).
It settled at +0.38 ps over the same window (drift -0.08 ps, vc 0.3579 V at the end) against +6.85 ps
with cpbias drawn: nearly all of seed 3's error is cpbias's own devices, the pump and what sets its
rails. Which of them was not isolated. Not run, so a candidate only: the OTA's input pair (Noa1, Noa2,
80 nm, one draw each) holds z at vcp, so its offset centres the rails on z rather than vcp; the
overlap replica sits on z too and cannot see it, and the main switches then carry unequal up and down
currents, which the loop answers with a standing phase error. The main switches against their
replica copies are the other candidate. Seed 2's runaway and seed 4's error were not diagnosed.

**Open.** The static phase error row at ss, 4.8 GHz is not shown met under mismatch: the worst
settled seed (3) reads +6.85 ps against 3, and 7/8 of it, 5.99 ps, comes out of the inversion steps
against the spacing row's 4 ps on its own. The error of a seed is the detector's and the pump's, since
p0 and d8b are the detector's own inputs. CI runs the bench nominal; this target runs outside it.
