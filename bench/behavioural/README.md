# Behavioural stand-ins and the swap-in sequence

The Haktap loop was first closed on behavioural stand-ins. Then one block at a time was swapped for its
transistors, and the loop stayed locked at each step: the line first, then the pump and bias, then the
detector. `loop_b.sp` holds the whole sequence, and its `.param swap` picks the step. Every step prints
the same figures, so a step that breaks lock shows which block broke it, and whether the cause is sign,
range, gain or start-up pairing (the architecture, section 3).

```
ideal pair ─► WS1 ─► WS2 ─► L0 ─► L1 … L7 ─► T8 ─► T9 ─► DL      (dcell_b or dcell, one band, one bias)
 fref=fin/2                 tap0            tap8
              tap0 ─► ideal buffer ─► p0 (40 fF) ─┐
              tap8b ─► ideal buffer ─► d8b (40 fF)─┴► pfd_b | pfd ─ up/dn ─► cpbias_b | cpbias ─ vcp ─ 160 fF
                                                                              └─ bn, bp ─► every cell
```

| swap | line | pump and bias | detector | deck until commit a2a6a9a |
|---|---|---|---|---|
| 0 | dcell_b | cpbias_b, with bn = vcp and bp fixed | pfd_b | `loop_b.sp` |
| 1 | dcell | cpbias_b, with the bias fitted to cpbias | pfd_b | `loop_b_line.sp` |
| 2 | dcell | cpbias | pfd_b | `loop_b_line_pump.sp` |
| 3 | dcell | cpbias | pfd | `loop_b_line_pump_pfd.sp` |

Until commit a2a6a9a each step was a deck of its own, differing from the others only in the blocks it
instantiated. That commit also holds `dcell_b_delay.sp`, the bench of the stand-in line's delay table
below. The results of the first closing name the old decks, since they made them.

## Stand-ins

One subcircuit a file. dcell_b and pfd_b have the ports of dcell and pfd. cpbias_b has the ports that
cpbias had before its band-stepped pump, without band code, threshold taps or clamp flags, so the deck
gives it an instance line of its own.

| file | subckt | what it is |
|---|---|---|
| `dcell_b.sp` | `dcell_b` | Each side has a B-source current g(bn)·(target − x) into 1 fF, where the target is the rail picked by the sign of the differential input, then a tanh restorer and 1 kΩ out. The core delay is linear in bn, 45.5 ps at 0.30 V to 19.5 ps at 0.42 V (the 20-45 ps a cell planned over the [0.43, 0.60]·vdd control range), clamped to 12-80 ps. The band scales the capacitor by (1 + 0.1·code). bp is read by nothing. Inputs are 0.4 fF each. |
| `pfd_b.sp` | `pfd_b` | XSPICE. adc bridges at vdd/2 with no undefined window, and two `d_dff` with D = 1 clocked by ref and fb. An AND gate with 15 ps delay resets both, so each cycle carries a 15 ps overlap and there is no dead zone. An 8-flop shift register counts 8 ref rising edges after en·awake, and the release flop lets the detector go on the next ref falling edge. dac bridges make up/upb/dn/dnb with 5 ps edges. Every XSPICE delay is set, 1 ps or 15 ps for the reset. |
| `cpbias_b.sp` | `cpbias_b` | Ideal matched currents of 30 µA into and out of vcp while up or dn is high. They are gated off softly past [0.43, 0.60]·vdd, as the clamps would. vcrst pulls vcp to 0.60·vdd through 24 kΩ, and bias_en low turns everything off. bn and bp are quadratics in vcp − 0.36 V behind a pole tb (default 1 ps). By default bn = vcp and bp = 0.32 V fixed. At swap 1 the deck sets the fit below. |
| `cpbias_fit.sp` | bench | bn and bp of the transistor cpbias against vcp, with the pump off and the starve gates of 13 cells on bn and bp. It prints the quadratic for cpbias_b. |

What stays ideal at every step: the div2 output is an ideal complementary pair at fref = fin/2 (15 ps
edges, 50 % duty). The two phase buffers that the detector reads are tanh sources into 250 Ω and
{cphase}, so the delay is the same on both. Every tap and complement 0..9 carries phbuf's input
(0.31 fF) plus its wire, and DL's outputs carry 1.5 fF. The loop capacitor is a plain 160 fF·cspread on
vcp, standing in for loopcap. The logic is held at preset codes: vcrst low, pfd_en high, bias_en high,
and awake rises at 100 ps. At swap 2 and 3, cpbias takes the band code too, and its threshold taps and
clamp flags are left open.

### dcell_b, measured (tt, band 0)

`signoff sim build/dev/behav_fit.toml dcell_b_delay --corner tt --at fin=3.2e9` (and `fin=4.8e9`), the
bench held at commit a2a6a9a. That configuration was built like the one under The run, with the cells
dcell_b and cpbias and the benches dcell_b_delay and cpbias_fit.

| bn (V) | 0.30 | 0.33 | 0.36 | 0.39 | 0.42 |
|---|---|---|---|---|---|
| ps per cell, fref 1.6 GHz | 45.8 | 39.6 | 33.3 | 26.8 | 20.3 |
| ps per cell, fref 2.4 GHz | 43.7 | 38.5 | 32.8 | 26.7 | 20.3 |

Kdl over eight cells is 1.38-1.73 ns/V. With 30 µA into 160 fF (0.1875 mV/ps), the loop gain is
a = Kdl·I/C ≈ 0.31 per cycle at both lock points.

### cpbias_b's bias fit (tt)

`signoff sim build/dev/behav_fit.toml cpbias_fit --corner tt` on cpbias.sp at sha1 de378654:

| vcp (V) | 0.30 | 0.33 | 0.36 | 0.39 | 0.42 |
|---|---|---|---|---|---|
| bn (V) | 0.2969 | 0.3200 | 0.3411 | 0.3600 | 0.3762 |
| bp (V) | 0.3771 | 0.3482 | 0.3212 | 0.2961 | 0.2734 |

`vm=0.36 bn0=0.341149 bn1=0.6611 bn2=-1.27694 bp0=0.321192 bp1=-0.86395 bp2=1.12028`, within 0.21 mV
at 0.33 and 0.39 V. On cpbias bb9f1bc7 (commit a2a6a9a) the same deck, with cpbias's present ports,
prints the same points and coefficients to every printed digit (`fit_err_mv = 0.20575`, run `fit_tt`
below). These are the values that swap 1 gives cpbias_b. If cpbias changes, rerun the fit and copy them
into the deck.

## The run

Each run has three parts, all in the deck's `.control`. First the band is chosen with the detector off.
vcp is set at vc_lo's threshold (0.4555·vdd = 0.319 V), and the first band from 0 whose line is still
slower than T/2 there is taken, as the logic's search would accept it (the architecture, section 4).
`band >= 0` forces a band instead. Then, with the detector still off, a secant search on vcp (set by
`.ic`) finds an open-loop offset within 2 ps of `off_ps`. +17 ps means the line is too slow and Vc is
below lock, and −17 ps is the other side. Last, the loop runs closed for 80 reference cycles (`ncyc`)
at a 1 ps maximum step (`tstep`). The detector acts from the 9th ref edge on. Each cycle's offset, d8b
rising minus p0 rising (positive when fb lags and the detector gives up), is printed with vcp.

`spe_ps` is the mean offset over the last 20 cycles. `locked` is 1 when |offset| < 5 ps on each of
them. `vc_final_v` is vcp averaged over the last cycle. The diagnostics are `swap`, `band`,
`preset_vc_v`, `preset_offset_ps` (cycle 6, open loop), `settle_cycles` (cycles from the detector's
first action until |offset| stays under 5 ps), `gain_per_cycle` (a, from the decay of the offset to a
quarter) and `pp_last20_ps`.

The parameters are `swap` (0 to 3; any other value stops the run with an error), `fin` (ckin, where
4.8e9 gives fref 2.4 GHz and 3.2e9 gives 1.6 GHz), `band`, `off_ps`, `ncyc` and `tstep`, each set with
`--at NAME=VALUE`. The deck includes every stand-in and block, relative to itself, and the kit's cells,
and `.if` picks the instances. signoff drops the includes and supplies the listed cells and the kit's.

The runs use a throw-away configuration, not committed. This is its whole text:

```toml
include = "signoff/haktap.limits.toml"
[library]
cells = ["dcell_b", "pfd_b", "cpbias_b", "dcell", "cpbias", "pfd"]
schematic = ["bench/behavioural/dcell_b.sp", "bench/behavioural/pfd_b.sp", "bench/behavioural/cpbias_b.sp", "circuit/dcell.sp", "circuit/cpbias.sp", "circuit/pfd.sp"]
[[bench]]
name = "loop_b"
deck = "bench/behavioural/loop_b.sp"
minutes = 30
[[bench]]
name = "cpbias_fit"
deck = "bench/behavioural/cpbias_fit.sp"
```

A step runs as `signoff sim behav.toml loop_b --corner tt --at swap=N --out DIR` from the project's
root. The deck alone is not a whole ngspice input, since vdd, the corner's parameters and the models
come from signoff. signoff writes what it ran, models, parameters and cells included, as `run.sp` in
`DIR/spec/loop_b/tt_swap_N/`, and plain ngspice reruns that with signoff's start-up file:
`SPICE_USERINIT_DIR=DIR/spice ngspice -b run.sp` in that folder. The rerun of swap 0 printed the same
figures as the signoff run.

## Results at commit a2a6a9a

tt, 0.7 V, 25 °C, fref 2.4 GHz, preset +17 ps. Circuit versions (sha1, first 8): dcell 249be708,
cpbias bb9f1bc7, pfd 21dfb3eb. Runs of 2026-12-21 with the configuration above, one at a time, each
`signoff sim behav.toml loop_b --corner tt --at swap=N --out runs/sN`, and `cpbias_fit` as
`--out runs/fit_tt` (2.6 CPU-seconds). CPU is the user time of each command.

| swap | run | band | preset vcp / offset | vc_final_v | spe_ps | locked | settle | a | pp_last20_ps | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | s0 | 0 | 0.3825 V / +15.98 ps | 0.3920 | −0.25 | 1 | 4 | 0.41 | 0.00 | 0.3 min |
| 1 | s1 | 1 | 0.3293 V / +15.58 ps | 0.3386 | +0.42 | 1 | 4 | 0.33 | 0.01 | 2.9 min |
| 2 | s2 | 1 | 0.3295 V / +15.48 ps | 0.3391 | −0.22 | 1 | 3 | 0.28 | 0.28 | 3.8 min |

Swap 3 was not run, since its run would be longer than 5 CPU-minutes. A 3 ns open-loop transient of its
netlist, read and run without error, cost 8.7 CPU-seconds a nanosecond against 4.5 at swap 2 and 3.2 at
swap 1. The swap 2 run simulated 45.6 ns, four 3 ns searches and 80 cycles, so swap 3 would take 7 to 8
CPU-minutes. The same estimate gave 3.6 minutes for swap 2 and 2.5 for swap 1, against the 3.8 and 2.9
measured.

Swap 0 repeats the first closing's figures to every printed digit. At swap 2 the loop now settles at
−0.22 ps, where it read +0.95 ps on cpbias de378654. The present cpbias nulls its overlap charge with a
pulsed replica, and what is left is inside pfd_b's resolution of one time step.

## Results of the first closing

tt, 0.7 V, 25 °C, preset +17 ps unless noted, one deck a step (commit a2a6a9a holds them). Circuit
versions of the main table: dcell 53217c32, cpbias de378654, pfd c001d690. The configuration was
`build/dev/behav_all.toml`, the one above with a bench for each old deck and two throw-away variants,
and each run was `signoff sim build/dev/behav_all.toml DECK --corner tt --at fin=FIN [--at NAME=VALUE]
--out build/signoff/bh_DECK_TAG`, two at a time. The rows at 2.4 GHz have TAG 4.8e9 and the rows at
1.6 GHz have TAG 3.2e9. The run column is wall time, one thread.

| swap | deck | fref | band | preset vcp / offset | vc_final_v | spe_ps | locked | settle | a | run |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | loop_b | 2.4 GHz | 0 | 0.3825 V / +15.98 ps | 0.3920 | −0.25 | 1 | 4 | 0.41 | 24 s |
| 0 | loop_b | 1.6 GHz | 0 | 0.3226 V / +15.98 ps | 0.3319 | +0.01 | 1 | 4 | 0.30 | 28 s |
| 1 | loop_b_line | 2.4 GHz | 1 | 0.3161 V / +16.60 ps | 0.3324 | +0.51 | 1 | 6 | 0.20 | 165 s |
| 1 | loop_b_line | 1.6 GHz | 3 | 0.3228 V / +16.17 ps | 0.3342 | +0.54 | 1 | 4 | 0.28 | 253 s |
| 2 | loop_b_line_pump | 2.4 GHz | 1 | 0.3161 V / +16.66 ps | 0.3321 | +0.95 | 1 | 12 | 0.12 | 193 s |
| 2 | loop_b_line_pump | 1.6 GHz | 3 | 0.3229 V / +16.09 ps | 0.3337 | +1.33 | 1 | 6 | 0.22 | 246 s |
| 3 | loop_b_line_pump_pfd | 2.4 GHz | 1 | 0.3161 V / +16.67 ps | 0.3320 | +1.03 | 1 | 10 | 0.13 | 349 s |
| 3 | loop_b_line_pump_pfd | 1.6 GHz | 3 | 0.3229 V / +16.09 ps | 0.3339 | +1.10 | 1 | 6 | 0.23 | 475 s |

The loop locked at every step and both frequencies, and `pp_last20_ps` was at most 0.19 ps in every row.

Checks beside the sequence, with the same command. The two decks marked † were throw-away variants in
`build/dev/behav/`. linepfd was `loop_b_line_pump_pfd.sp` with cpbias_b (fitted) in place of cpbias,
and plainbias was `loop_b_line.sp` with cpbias_b's default bias.

| deck, TAG | at | spe_ps | locked | what it shows |
|---|---|---|---|---|
| loop_b, 48neg | fin=4.8e9, off_ps=-17 | +0.01 | 1 | locks from the other side (d8b leading by 16 ps, dn first) |
| loop_b, 48fine | fin=4.8e9, tstep=0.25e-12 | +0.07 | 1 | a = 0.32 at a fine step, as Kdl·I/C predicts (0.31) |
| loop_b, 48fineneg | fin=4.8e9, tstep=0.25e-12, off_ps=-17 | +0.01 | 1 | the same from below |
| loop_b_line, 48fine | fin=4.8e9, tstep=0.25e-12 | +0.09 | 1 | step 1's +0.51 ps was pfd_b's time-step resolution |
| loop_b_line_pump_pfd, 48neg | fin=4.8e9, off_ps=-17 | +1.07 | 1 | all transistors from the other side (preset 0.358 V); start-up pairing holds |
| loop_b_line_pump_pfd, 32neg | fin=3.2e9, off_ps=-17 | +1.10 | 1 | the same at 1.6 GHz (preset 0.351 V) |
| loop_b_line_pump_pfd, 48half | fin=4.8e9, tstep=0.5e-12 | +1.04 | 1 | the all-transistor figure does not move with the step |
| linepfd †, 48 | fin=4.8e9 | +0.004 | 1 | transistor line and detector with the ideal pump; the detector adds no error |
| plainbias †, 48 | fin=4.8e9 | +18.53 | 0 | transistor line behind cpbias_b's default bias (bp fixed) rails at vc_top |

On later cpbias versions the same command ran with the TAGs below. With 381d0cef (1 pF rail
reservoirs; pfd 0eaf6090, dcell unchanged):

| deck, TAG | at | band | spe_ps | locked | settle | a | what it shows |
|---|---|---|---|---|---|---|---|
| loop_b_line_pump, 48new | fin=4.8e9 | 1 | +0.02 | 1 | 22 | 0.054 | the loop gain halves (rails lag vcp) |
| loop_b_line_pump_pfd, 48new | fin=4.8e9 | 1 | −0.11 | 1 | 19 | 0.059 | the same with all blocks transistors |
| loop_b_line_pump_pfd, 48new200 | fin=4.8e9, ncyc=200 | 1 | +1.04 | 1 | 19 | 0.070 | rings (−0.2 ps at cycle 70, +1.43 at 140), settles at the overlap error |
| loop_b_line_pump_pfd, 32new200 | fin=3.2e9, ncyc=200 | 3 | +1.10 | 1 | 9 | 0.15 | at 1.6 GHz +0.13 ps at cycle 50, +1.43 at 90, +1.10 from 170 |

With b6ca7808 (1 pF reservoirs and a rail servo with four times the current and Rz = 10 kΩ; pfd
07291eef, dcell unchanged), 160 cycles each:

| deck, TAG | at | band | spe_ps | locked | settle | a | what it shows |
|---|---|---|---|---|---|---|---|
| loop_b_line_pump_pfd, 48v3 | fin=4.8e9, ncyc=160 | 1 | +1.24 | 1 | 8 | 0.17 | settles by cycle 40 and stays at +1.23-1.24 ps from cycle 60 |
| loop_b_line_pump_pfd, 32v3 | fin=3.2e9, ncyc=160 | 3 | +1.25 | 1 | 5 | 0.28 | settles by cycle 30 and stays at +1.25 ps |

## What the runs showed

Sign, range and start-up pairing were right at every step. Both preset signs locked at both frequencies
with all blocks as transistors, since the detector, released on ref's falling edge, takes the nearer
edge first. The band was the one the search accepts, and each lock sat 13-15 mV above vc_lo's
threshold, because the search takes the first band that reaches.

With the transistor pump the gain fell to 0.10-0.13 at 2.4 GHz and 0.20-0.23 at 1.6 GHz, still inside
0.1-0.3, because each large up pulse sagged the up rail for some 20 cycles. With 1 pF reservoirs it
halved again and the loop rang, until the faster servo of b6ca7808 (doc/notes/loop-rail-tracking.md).

The static phase error of about +1 ps with the transistor pump came from the pump's charge while up and
dn overlap. The transistor detector with the ideal pump gave +0.004 ps (doc/notes/loop-pump-overlap.md).

pfd_b's adc bridges fire at the first time point past vdd/2, so a swap 0-2 run resolves an edge only to
its time step. Read `spe_ps` from those steps as ±tstep. The transistor detector has no such floor.

With the detector idle (cycles 1-8), vcp rose about 20 µV a cycle near 0.316 V with the transistor
pump, about 8 nA into 160 fF near the lower clamp, which the loop absorbs.

The failures met on the way have notes in doc/notes: loop-initial-op.md (the operating point, fixed by
`.option itl1=1000`), loop-band-preset.md (a fixed band went stale), loop-bias-tracking.md,
loop-pump-overlap.md and loop-rail-tracking.md.
