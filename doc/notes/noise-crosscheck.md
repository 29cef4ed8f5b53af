# noise: the line cells' estimate against a seeded noise transient, and how the bench reads its kicks

Run once outside CI on 21 December 2026 at tt, on the files of a run of the noise bench before its
kick reading was changed (`signoff sim signoff/haktap.toml noise --corner tt`, run r2_tt: its
`line_base.sp`, `cells.spice`, `header.spice`, `isf.csv`, `devnoise.raw`). The scripts and run folders were kept outside the project and are not committed. Every ngspice run
had the same start-up settings as signoff's for asap7 (one thread, the BSIM-CMG OSDI model) and the
corner's header. A rerun of `line_base.sp` this way gave the bench's own waveform file bit for bit.

## The seeded transient

**What ran.** The bench's steady line deck at its lock point (band 3, bp 0.349914 V, bn 0.318592 V, cell
PF delay 39.057 ps), with cells L1 to L5 replaced by a copy of the delay cell that has one noise current
source from drain to source on each of its 18 devices, 90 sources in all. Each source is
`trrandom(2 1p 0 sigma 0)`: a Gaussian value held for 1 ps, so its one-sided density is 2 sigma^2 x 1 ps
up to some 400 GHz, and sigma is set so that this equals the device's white drain-current density. That
density is the bench's own: the 10 GHz point of `devnoise.raw` less its flicker part (split as the
bench splits it), at the nine bias points of cell xl3, averaged over the span they cover (-3 to +0.8 cell
delays, weighted by time). One constant density a device makes the comparison like for like; it runs
from 0.16e-24 A^2/Hz (Nkp2) to 15.5e-24 A^2/Hz (Nnin), sigma from 0.28 to 2.8 uA, and the off band
switches of band 3 get near nothing. The time step is 1 ps at most, and ngspice breaks at every hold
boundary. The seed comes from `.option seed` in a copy of the corner's header: seeds 1, 2 and 3, one run
each of 53 reference cycles (33.1 ns), of which the 50 whose tap 0 PF crossing comes after two cycles are
measured. The measure is tap 5's PF crossing less tap 0's (differential crossings, linearly interpolated),
cycle by cycle, each run's mean removed, the three runs pooled: 150 cycles, a statistical error of
1/sqrt(2 x 150), 5.8 % of the rms.

**The bench's figure for the same densities.** The bench's h from `isf.csv` and its own `role_terms`
integral, with each device's density held at the same constant, give 311.6 fs rms a cell on the PF edge,
so 696.7 fs for five cells. With the densities as the bench uses them, changing through the cycle, the
same h gives 203.7 fs a cell (455.6 fs for five). Eight of those cells through the loop's high-pass give
0.594 ps, the bench's rj_line_cells_ps.

**The two numbers.** The transient gives 647.8 fs rms, plus or minus 37.8 fs (662.4, 571.7 and 684.1 fs
by seed); tap 6 less tap 0 gives 653.6 fs. The bench's figure for these densities is 696.7 fs. The
transient is 7.0 % lower, 1.3 times its statistical error. Consecutive cycles are independent (lag-1
correlations +0.04, 0.00 and 0.00).

**The floor.** The same deck with every source at zero (seed 1, 12 cycles) gives 10.6 fs rms, and that is
the line still settling from its start: the five cells' delay creeps by 35 fs over the 12 cycles, and
from one cycle to the next it moves by 2.3 fs. That is 0.03 % of the signal's variance.

**Why they differ.** 7 % is inside two standard errors, so chance may be all of it, but about half has a
known cause: the way the bench reads its kicks (next section). Read end to end, the kicks give 299.7 fs
a cell and 670.1 fs for five; the transient is 3.3 % lower, within its error. The 1 ps hold is not a
cause: on the bench's piecewise-linear h it keeps 99.98 % of the variance. The cells' own delays (tap k
less tap k-1) are 308 to 336 fs each, above the 5-cell figure divided by root 5, because neighbouring
cells' delays are anticorrelated (about -0.1 on average, and -0.32 between L5 and the quiet L6): a
node's sensitivity spans its cell and the next, so only a span of several cells is compared.

**What it doesn't test.** With constant densities the transient checks the impulse sensitivities and the
integral, not the weighting of the density through the cycle. That weighting lowers the line cells'
figure by a third (455.6 against 696.7 fs for five cells): the input pair's density is near zero while
it is off, which is where its h is large. A transient whose sources follow each device's density through
the cycle would check it; it wasn't run.

## The kick grid and how the bench reads a kick

These runs used a copy of the bench's script with a chosen grid (the committed script differs from the
copy only in two input checks), on the same files of run r2_tt. The bench kicks cells L1 to L5 in one
cycle, PF on odd cells and NP on even ones, and reads each kick as the shift of tap k+1 less that of
tap k-1. Two things make this reading wrong at some points.

A kick pulls its own cell's input through the input pair's gate capacitance. Alone in a run, a kick on
sp of L3 at -1.0 cell delays moves tap 2 by -3.67 ps/fC and the end of the line by +3.83 ps/fC; the bench
subtracts tap 2 and reads 7.44. The error is largest when the kick lands while the input crosses (-1.5
to -0.8 cell delays).

Kicks in the same cycle leak into each other's readings, since cells k-2 and k share an edge. Alone, a
kick on L1's p output at +1.0 moves tap 2 by -1.52 ps/fC but the end by only -0.20; the other 1.32 ps/fC
lands in the reading of L3. A kick on L5's n output at -1.0 pulls tap 4, the end of L3's reading, by
+1.70 ps/fC. Together with a kick on L3's n output at -2.0, whose own effect is -0.10 ps/fC, L3 reads
+2.92. The 11-point grid had these three kicks on one edge in one cycle and read +3.0 there. Its sp at
-2.0 read -6.1; the one other kick on that edge in that cycle was L2's n output at +1.0, and that pair
(run here on the PF edge, where the 11-point run had it mirrored on the NP edge) reads -6.56 against
+0.27 for sp alone. So the -2.0 feature is not real. The dense grid, read the bench's way, has outliers
of its own at -1.5 (sn -3.72, snn +2.50 ps/fC) where kicks alone give +0.19 and -0.60. Four times the
charge gives the same h within 1 %: the kicks are small-signal, and the outliers are in the reading.

Every kick put in L3, one on its PF edge and one on its NP edge a cycle, and each read as tap 6 less tap 0
(what d8b against p0 sees), gives smooth curves with no sign changes. rj_line_cells_ps at tt:

| kicks and reading | points | rj_line_cells_ps |
|---|---|---|
| the bench's (committed grid) | 9, -3 to +0.8 | 0.594 |
| the bench's | 17, -4 to +1.5 | 0.624 |
| the earlier grid, the bench's (earlier run, not rerun) | 11, -3 to +1.0 | 0.739 |
| L3 alone, end to end | 17, -4 to +1.5 | 0.564 |
| L3 alone, end to end | 12: -3, -2, -1.5, -1.2, -1.0, -0.8, -0.5, -0.25, -0.05, 0.25, 0.45, 0.8 | 0.564 |
| L3 alone, end to end | the committed 9 | 0.583 |

The last two rows take subsets of the 17-point run's points, each kick there being read on its own.
The committed nine points lack -1.0, where the starve nodes' h bends near its peak, and 0.45, where the
outputs' h falls after the crossing; each of the two closes about half the gap.

**Fix.** The bench now kicks L1 and L5, one kick on each edge of each a cycle, and reads L1's kick from
WS2's output to tap 3 and L5's from tap 3 to tap 6: each window starts a stage above the kicked cell's
input, so the pull on that input counts, and L1's shift, passed down the line, cancels in L5's window.
That keeps four kicks a cycle where L3 alone would take one. On the 12 points above it gives
rj_line_cells_ps 0.5643 ps at tt, the same as L3 alone read end to end (0.564); rj_front_cells_ps, on
the same h, went from 0.515 to 0.489 ps. d8b's phase buffer is now kicked once a cycle and read at its
output (its driver chain starts from an ideal source), and div2 two stages three apart at each of q's
transitions, each kick read from two stages above it to the one after it, at four times instead of five:
the buffer's share went from 0.187 to 0.180 ps and div2's from 0.237 to 0.212 ps. The noise bench
takes 3.4 CPU-minutes at tt (2.6 before).

## Runs

CPU time is user plus system time of each ngspice or Python process.

| run | what | CPU s |
|---|---|---|
| t0 | line_base.sp rerun, start-up settings | 3.5 |
| tr/probe | noisy deck, seed 11, 3 cycles, for the cost | 46.8 |
| tr/s1, s2, s3 | noisy deck, seeds 1, 2, 3, 50 cycles each | 407.8, 396.8, 416.9 |
| tr/floor | sources at zero, seed 1, 12 cycles | 100.0 |
| grid/g9 | copy of the bench's line part, committed grid | 87.7 |
| grid/g17 | the same, 17 points | 103.0 |
| grid/e17 | L3 alone, end to end, 17 points | 176.3 |
| grid/iso, iso2, iso3 | kicks alone, in pairs and the 11-point cycle's three | 136.1, 46.5, 54.3 |

In all 1976 CPU seconds, 32.9 CPU-minutes.
