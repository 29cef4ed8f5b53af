# line bench: over its 4 CPU-minute budget (R3-7), and its start at cold ss

**Seen.** The line bench took up to 9.9 CPU-minutes a run in CI (19 transients of one 12-cell line,
3.2 ns each, 1 ps steps); the architecture budgets 4.

**Cause.** Device evaluation of the BSIM-CMG models sets the cost: about 10 us a device and Newton
iteration, 3 iterations a step, one step every 2 ps or less. A line with its phase-buffer input stages
is some 300 devices, its cpbias 33 (113 since the pump work), and div2 139 with 15 ps input edges.
The operating point was no help at first: div2's latches solve to their symmetric metastable state,
and gmin stepping failed into source stepping (about 2000 iterations of the whole circuit a run).

**Attempts.**

1. Eight lines (one a band, each with its own div2 at its reference), one transient a Vc point, 2 ps
   steps: 209 CPU-s for one 2.2 ns transient at ss 105 C (local deck, build/line/r6), about 14
   minutes for the bench's four points.
2. Four lines with their own cpbias, one div2 for the four at the run's reference, six transients,
   `.ic` on div2's latches and every tap so that the operating point converges in about 400
   iterations, KLU: 343 CPU-s at ss 105 C with 4 ps steps (local, build/line/n1); with 6 ps steps
   260 CPU-s at ff 105 C and 496 at ss 0 C, but 6 ps steps abort at tt ("timestep too small" at
   div2's input). With 4 ps steps and cpbias at 113 devices: 7.9 CPU-minutes at tt 105 C and 12.2 at
   tt 0 C (`signoff sim signoff/haktap.toml line --corner tt --at temp=T`).
3. As 2 with one cpbias for the four lines: 31 % less CPU, but the four lines' kickback on bp and bn
   makes every delay 1.3-1.9 % shorter than with one line a bias as in the core (tt 105 C, floor,
   local decks build/line/s1 against t3). Not kept.
4. As 2, started without an operating point (`uic`, bias nodes preset near their level): ss 105 C
   band 7 at the floor no longer completed its edge within the window, since the bias settles for
   nanoseconds. Not kept.

The committed bench is attempt 2 with 4 ps steps (0.3 ps from 2 ps steps at band 0's top, ss 105 C)
and gear integration (trap rang at div2's stiff input and aborted at ff 105 C); the transient at
the other temperature takes 2 ps steps, since at 0 C with 4 ps it aborted at div2's input too
(ff 105 C run; with 2 ps it passes, 8.6 CPU-minutes). First edges after
the start are not steady (band 0's first edge at ff 105 C was 28 ps slower than the second, third
and fourth, which agree within 0.03 ps), so every figure is taken on the second rising edge of tap 0.

**Still open.** Since cpbias grew (comparators, overlap replica) the operating point fails at ss 0 C,
with or without KLU: gmin and source stepping both fail (the ss 0 C run and the 0 C transient of the
ss 105 C run). cpbias alone converges there (1187 iterations). Next: nodesets for cpbias's new nodes
or a start from the bias's own settled values. Run time stays 2-3x over the budget.

## Second round (linefix, 2026-12-21)

**Operating points measured.** One operating point of the four-line deck took 34 CPU-s at tt 105 C
(1194 Newton iterations in dynamic gmin stepping) and 46 CPU-s from `op`; with seven a run they were
about half of the 8.5 CPU-minutes. Nodesets on every cpbias node let cpbias alone converge in direct
Newton (about 120 iterations instead of 974 in gmin stepping), but the whole deck still went to gmin
stepping, and at ss 0 C gmin stepping failed even with every cpbias node forced by `.ic`: the lines
and div2 stop it (singular at the cells' starve nodes and div2's internal nodes), not the pump alone.
`.option rshunt=1e12` changed nothing. Local decks in build/linefix (e1-e7).

**Attempts.**

5. Start from `uic`, cpbias preset near its settled state, a quiet run with the clock stopped to settle
   it, then the measured run from `uic` again with all 52 cpbias nodes taken from the quiet run: the
   bias still dipped by 80-116 mV in the first 0.3 ns of every `uic` start (clock running or not) and
   took 1-1.5 ns to recover at ss 0 C; at tt 105 C the floor delays came 2 ps (0.5 %) longer than from
   the operating point, and at ss 0 C the floor points were dead (t0-t4 in build/linefix). Not kept.
6. Steps of 50 a cycle (8.3-12.5 ps) in place of 4 ps: "timestep too small" at ckin as the clock
   starts, at tt 105 C and ss 0 C (new3). Not kept.
7. Without `v(vdd)` in `.ic`, each capacitor to vdd (Cbp, Cog, the kit cells' parasitics) starts
   charged to the full supply (as in loop-uic-supply.md): a 10 ps-step run with the clock stopped
   aborted at ckin at ff 0 C after 41 ps, and the ladder was still moving 1.2 mV in 200 ps after 1 ns
   at ss 0 C. With `v(vdd)` set, the ladder settles to 0.1 uV in 2 ns at every corner tried.

**Kept.** No operating point: each run is one transient from `uic`, every tap, starve node, phase
buffer stage, div2 clock phase and latch, and the slow cpbias nodes preset (bias near its ss 0 C value
over Vc), with the clock held for 2 ns while the bias settles. The bench prints `bias_settle` (bn's
change over the last 0.5 ns before the clock: 0.001-0.002 mV at ss 0 C and ff 0 C) and
`ladder_settle`. A 1 ns hold left 9.3 mV at ss 0 C. The windows after the clock starts are set for
ss 0 C, where band 7 at the floor is about 1045 ps and the second rising edge of tap 0 comes 1.3-1.7 ns
after the clock starts (the old windows left bands 5-7 and 2-3 at the floor dead there, the edges
still on their way). The 2.4 GHz transients take 2 ps steps: with 4 ps the top of bands 0-3 aborted
at ff 0 C. The transient at the other temperature runs only in the 105 C run, so drift_ps is printed
once a corner, in the 105 C run.

Figures of the kept bench (`signoff sim signoff/haktap.toml line --corner C --at temp=T --out
build/signoff/linefix_*`):

| C, T | band_min_ps | band_max_ps | overlap_min_pct | tune_min_ratio | Kdl b0/b3/b7 (ps/V) | duty_err / p0 width (ps) | drift_ps | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ss 0 (linefix_ss0c) | 173.0 | 1049.2 | 72.6 | 2.49 | 2303 / 3753 / 5648 | 0.45 / 3.16 | (105 C run) | 7.8 |
| ss 105 (linefix_ss105) | 182.0 | 808.6 | 67.0 | 1.88 | 1435 / 2255 / 3392 | 0.47 / 4.18 | 11.35 | 9.7 |
| tt 0 (linefix_tt0) | 133.1 | 637.3 | 74.0 | 2.19 | 1343 / 2032 / 2985 | 0.17 / 2.69 | (105 C run) | 7.7 |

At ss 105 C these agree with the operating-point start (dcell-band-coverage.md: 181.8, 807.0, 66.3 %,
Kdl 1408 / 2256 / 3391) within 1.6 ps and 27 ps/V; at tt 0 C band_max is 2.6 ps (0.4 %) above the
operating-point start's 634.7 ps.

**Still open.** Run time: 7.8 and 9.7 CPU-minutes against 4. The 2 ns hold costs about a quarter of
each run and the longer windows for ss 0 C the rest of what the operating points gave back. The bias
dip at a `uic` start remains unexplained (presetting every cpbias node didn't remove it; the kit
devices' internal nodes start at 0 V and can't be preset by name); finding it would let the hold
shrink to a few hundred ps. Windows could end once tap 8's edge is in (`stop when`, `resume`).
ff 0 C still aborts: "timestep too small" at ckin at 2.067 ns, as the clock starts, in the
2 GHz transient of the middle points (bands 0, 3, 5, 7) with 4 ps steps (linefix_ff0b, after 7.0
CPU-minutes). Before it, the floor of bands 4-7 gave 333.1-416.4 ps, the floor of bands 0-3
218.6-299.7 ps, the top of bands 0-3 108.4-147.4 ps and the top of bands 4-7 164.4-204.6 ps. Next:
2 ps steps for the first clock edges there, or for every 0 C run.

8. The middle-of-range transient aborted at ff 0 C with 4 ps steps ("timestep too small" at ckin as
   the clock starts); it now takes 2 ps steps like the 2.4 GHz ones, at every corner.

## Third round (linecpu, 2026-12-21)

**Measured first.** The committed bench took 530 CPU-s at ss 0 C, 543 at ff 0 C and 657 at tt 105 C
here (`signoff sim ... --out build/linecpu/base_*`; CI took 9-11 minutes a run). Every step was the
run's tmax, not the truncation error: each transient had about stop time / tmax rows at every corner
(1417, 1218, 1964, 1131 and 2268 at ss 0 C). A step costs 2-2.5 Newton iterations in the quiet hold
and about 3.8 while the lines switch, some 23 ms an iteration for the deck's 1900 devices, so the
2 ns hold was 43 % of the steps and about 30 % of the CPU. Of the rest, about two clock periods a run
went to div2's start (q first rose at the third clock edge: its enable flip-flop, parity divider and
mux started at 0 V, fighting) and one reference period to tap 0's second edge. Local decks (the run's
netlist with another control block, one ngspice thread) are in build/linecpu/exp.

**Attempts.**

9. Steps held by truncation error instead of tmax, which cannot change within a run: 10-50 ps steps
   in the hold, then two sines in quadrature into 10 fF from just before the clock, whose truncation
   error keeps every step under 1/(10 f). At ss 0 C the figures stayed within 0.1 % (band 7's floor
   1048.28 ps against 1049.23), but the run took 592 CPU-s against 530: 17 % of the steps were
   rejected on the truncation error. At ff 0 C runs aborted ("timestep too small", node ckin is nan)
   in the hold with 50 ps steps, and at q's edges with steps held to 4 ps or 3 ps, where tmax 4 ps
   passes. Not kept (v2-v4).
   The aborts are a NaN from a device evaluation after a large Newton step at a switching node.
   ngspice starts each shorter retry from the last iterate, the NaN, so the step falls to its
   minimum; ckin is only the first node in the list that no source pins. div2 alone with 50 ps steps
   aborts the same way 17 ps after a uic start, and itl4, gmin, reltol, Sparse in place of KLU, trap
   and cshunt up to 1 fF don't change that (d2).
10. `.option bypass` (the BSIM-CMG devices are not bypassed: the same iterations) and reltol 2e-3 (2 %
    fewer iterations in the hold). Not kept (pr_*).
11. Windows from the first run: band 7's floor bounds each later run's longest delay by a ratio (the
    largest over ss, tt and ff at 0 and 105 C, plus 5 %), and a window ends 1.4 such delays after q's
    first edge, a period for tap 0's second edge and the swing check; the duty run also waits for
    p0's third edge. The fixed windows, set for ss 0 C, stay as the upper bound and for a dead floor.
    Kept (v6).
12. bp and bn held through the uic kick. With the clock stopped, bn at the floor dips 47 mV within
    0.2 ns of a uic start and comes back with a 0.11 ns time constant, still 20 uV off at 1.2 ns
    (ss 0 C, probe). A 1 mS B-source on each line's bp and bn holds them at their settled values
    (taken from a run with the clock stopped at each Vc point) until 0.3 ns, then carries nothing.
    With the clock from 0.7 ns every ss 0 C figure matched the committed bench within 0.01 ps, in 485
    CPU-s. But at ff 0 C the floor of bands 0-3 aborted as the clock started at 0.7 ns (and the floor
    of bands 4-7 at 0.3 ns, v8); with the clock from 1.0 or 1.2 ns it passed with the committed
    figures (e1, e3). Kept, with attempt 14 (v7).
13. div2 preset so that q rises at the first clock edge (enable flip-flop, parity divider, mux; the
    nodes inside its stacks left at 0 V): q rose 33 ps after the edge, but ff 0 C aborted there with
    4 ps steps, after the 2 ns hold as well (r0B). Not kept.
14. div2 preset whole: every latch, the parity divider, the enable flip-flop, the mux and each node
    between two stacked devices (at the rail or node its conducting device reaches), so that q rises
    at the clock's second edge. With the clock from 0.3 ns ff 0 C passes, and the floor of every band
    matched the committed bench within 0.01 ps (e4). Kept, windows a clock period shorter (v10).
15. 4 ps steps at 2.4 GHz, which with the clean start no longer abort at ff 0 C, ff 105 C or tt
    105 C: band 0's top came 0.6-0.9 % long (109.34 ps against 108.36 at ff 0 C). Not kept (v12).
16. Ladder and bias in one run: in the first run each line's Vc follows its own ladder's floor,
    middle or top (a B-source, at the point's Vc in every other run), so it gives vc_top, vc_floor
    and the settled bias together. Kept (v11). The 105 C run adds one run at 0 C for the bias at the
    top, for the drift run.
17. div2 preset as in 14 but with q to rise at the clock's first edge, every stack node set as well:
    ff 0 C passes (e5), and each window is a further clock period shorter. At ss 0 C the slowest
    floors come a little short (band 7 1048.71 ps against 1049.23, 0.05 %; band 6 0.28 ps, band 3
    0.12 ps): the lines now switch 50 ps after the hold ends, while bn still moves by 1-2 uV in 40 ps.
    Kept.

**Kept.** A first run with the clock stopped (2 ns, 10 ps steps) puts each line's Vc on its own ladder
and gives vc_top, vc_floor and the settled bp and bn at the floor, middle and top; the 105 C run adds
the same at 0 C for the drift run's top. Every point run starts from uic with bp and bn held at those
values to 0.3 ns and div2 preset settled, the clock from 0.3 ns and q's first edge on the clock's first;
the first run's window stays fixed (2.5 ns, set for ss 0 C) and the others follow band 7's floor. Steps
are as before: 4 ps, and 2 ps at 2.4 GHz and the middle. The bench prints `bias_run` (bn's change over
the first run's last 0.5 ns) and `bias_settle` (bn at the clock and its change in the next 40 ps, before
q's first edge).

`signoff sim signoff/haktap.toml line --corner C --at temp=T --out build/linecpu/s3_CT` against the CI
run of the committed bench (its own wall time a run, which matched the CPU time of three runs here):

| C, T | CPU before / after (s) | largest point change (ps) | band_min / band_max (ps) | overlap_min_pct | duty_err_ps | drift_ps |
|---|---|---|---|---|---|---|
| ss 0 | 532 / 323 | 0.52 (band 7 floor) | 173.01 / 173.00, 1049.23 / 1048.71 | 72.62 / 72.63 | 0.532 / 0.527 | (105 C run) |
| ss 105 | 638 / 362 | 0.03 (band 7 floor) | 182.04 / 182.04, 808.62 / 808.59 | 67.02 / 67.02 | 0.488 / 0.484 | 11.35 / 11.34 |
| tt 0 | 531 / 305 | 0.03 (band 7 middle) | 133.05 / 133.06, 637.26 / 637.24 | 74.02 / 74.02 | 0.113 / 0.112 | (105 C run) |
| tt 105 | 660 / 352 | 0.02 (band 2 floor) | 142.80 / 142.80, 531.62 / 531.60 | 69.44 / 69.43 | 0.127 / 0.126 | 12.32 / 12.31 |
| ff 0 | 524 / 271 | 0.02 (band 4 floor) | 108.36 / 108.36, 416.40 / 416.39 | 78.67 / 78.68 | 0.018 / 0.018 | (105 C run) |
| ff 105 | 669 / 359 | 0.01 | 117.76 / 117.75, 368.54 / 368.53 | 74.69 / 74.69 | 0.035 / 0.034 | 12.02 / 12.03 |

In all 3554 CPU-s before and 1972 after (59 and 33 CPU-minutes), no point dead and no abort. The per-band
drifts moved by 0.014 ps at most, the line gains by 4.6 ps/V at most (band 7 at ss 0 C).

**Still open.** 4.5-6 CPU-minutes a run against 4. The windows are now most of it, and the 2 ps runs
(the top of bands 0-3 at 2.4 GHz, the middle with the duty, the drift run) about half: 4 ps there makes
band 0's top 0.6-0.9 % long. The first window is fixed at 2.5 ns (set for ss 0 C, 0.5-1 ns more than
the other corners need); a run stopped at a few times and resumed until tap 8's edges are in (`stop when
time`, `resume`) would end every window on its own edges. Steps can't grow past 4 ps while ngspice
retries a failed step from a NaN iterate; limiting in the device models, or ngspice's predictor (a build
option), would let them. The bench still has 2-3 Vc points a band against the architecture's 4-5.
