# spacing: split devices and shared starve nodes against mismatch

**Seen.** The spacing bench missed its row at 20.85 ps against 4 ps (doc/notes/spacing-mismatch.md),
with p7 to p8 the worst step in seven of eight seeds and the other fourteen steps at 2.8-3.9 ps rms.
Each attempt below is one run of the unchanged bench, `signoff sim build/mismatch/try.toml spacing
--corner ss --out build/signoff/mismatch_N`, on copies of the cells in build/mismatch/circuit/ (dcell of
23:04, div2 of 22:45, cpbias of 23:13, phbuf of 21:32). The bench draws each instance's offsets as one
stream in netlist order, so a split changes the draws of the devices after it: the seeds are new
samples from one attempt to the next, not the same parts.

**Cause.** One-device offsets of +10 mV at the baseline's lock point (0.3281 V, band 0), taken to lock
through d(spacing)/d(d8b error) of two nominal runs, on cell xl3 and the buffer of p3
(build/mismatch/sens.py and deltas.py):

| device (fins) | its own step | p7 to p8 |
|---|---|---|
| pull-up starve Npsp (4) | -1.69 ps (p2 to p3) | +1.03 ps |
| pull-down starve Nnsp (4) | -0.95 ps (p11 to p12) | -1.29 ps |
| pull-up starve Npsn (4) | -1.58 ps (p10 to p11) | -0.90 ps |
| pull-down starve Nnsn (4) | -1.16 ps (p3 to p4) | +1.42 ps |
| inverters Npip, Nnip (6) | -0.24, +0.32 ps | +0.41, -0.41 ps |
| keepers Nkp1, Nkn1 (1) | -0.10, +0.28 ps | +0.16, -0.23 ps |
| phbuf of p3, Nn1 (2) | -0.56 ps | 0 |
| phbuf of p3, Np1 (3) | +0.25 ps | 0 |
| attempt 1, one starve leg Npsp_1 | -0.43 ps | +0.27 ps |
| attempt 3, one shared starve leg Nps1 | -0.52 ps (p2 to p3 and p10 to p11) | +0.02 ps |

The starve devices run near weak inversion (bn 0.315 V, the NMOS 1-fin current rises 1.7x over 60 mV
of gate, about 9 % a 10 mV offset) and carry 87 % of a cell's variance in p7 to p8, the inverters
10 % and the keepers 3 %. Each side has its own pull-up and pull-down, so the two edge trains of a
cell (outp rising with outn falling, and the reverse) draw on different devices, and every offset puts
a rise-fall difference into p7 to p8. WS1, WS2 and L0 count about 15/8 each through tap 0's duty,
taps 1 to 7 once each: about 17 cell variances in all, which is why p7 to p8 reaches 10-20 ps while a
single step stays near 3.

**Attempts.**

| run | change | devices | CPU min | worst_ps | per seed (1-8) | p7 to p8 per seed | other steps rms, worst |
|---|---|---|---|---|---|---|---|
| mismatch_0 | baseline | 678 | 14.4 | 20.85 | 13.47 7.36 9.29 20.85 10.82 12.80 8.80 6.18 | +13.5 +7.4 +9.3 -20.9 -10.8 +12.8 -8.8 -5.3 | 3.1, 9.9 ps |
| mismatch_1 | 1: dcell starves and inverters split into 1-fin devices | 1094 | 26.3 | 11.00 | 4.19 4.45 5.13 8.85 11.00 5.47 3.03 4.11 | -3.7 -1.4 +5.1 -8.8 -11.0 -2.7 -3.0 -0.9 | 2.0, 5.7 ps |
| mismatch_2 | 2: and phbuf's first stage split | 1154 | 25.2 | 10.31 | 4.37 2.94 6.39 7.35 10.31 3.20 3.72 4.02 | -4.4 +1.2 +6.4 -7.3 -10.3 -0.1 -1.5 -0.9 | 1.7, 4.3 ps |
| mismatch_3 | 3: and one starve node for both sides, 4 x 1 fin at 40 nm a rail | 1050 | 26.3 | 6.56 | 3.27 4.66 2.53 6.56 5.20 4.68 2.96 6.44 | -3.0 -2.8 +2.3 -6.6 +5.2 +2.4 -0.4 -2.3 | 1.8, 6.4 ps |

The baseline run (mismatch_0) was stopped after seed 5, having matched build/signoff/measure_spacing
bit for bit on the same netlist and decks; seeds 6 to 8 are that run's. The other-step figures are each
seed's full run nearest lock (build/mismatch/steps.py). Inversion step p15 to p0 stayed within 2.6 ps
in every attempt.

1. Split (mismatch_1). Each starve device (4 fins) and inverter (6 fins) became parallel 1-fin
   devices of the same type and length, each its own line. Nominally unchanged: nominal worst 0.346 ps,
   p7 to p8 -0.063 ps, p15 to p0 +0.013 ps, d8b -0.173 ps, against 0.346, -0.064, +0.012 and -0.171 ps.
   The keeper (1 fin) and band switches (off in band 0) stayed whole. One 1-fin starve leg moves its step
   0.43 ps, a quarter of the 4-fin device, so the cell's starve sigma halves, as p7 to p8 did.
2. phbuf's first stage (mismatch_2), Nn1 2 x 1 fin and Np1 3 x 1. Nominally unchanged. The other steps
   fell from 2.0 to 1.7 ps rms; p7 to p8 still misses (seed 5, -10.3 ps).
3. Shared starve nodes (mismatch_3). sp and spn become one node, sn and snn one node: only one side
   switches each way, so both edge trains draw on the same four pull-up and four pull-down legs and a
   leg's offset moves rising and falling delays alike. Checked on one leg: +10 mV moves p3 and p11 by
   -0.52 ps each and p7 to p8 by 0.02 ps at lock (sens l40_Nps1). A shared node with 20 nm legs
   ran 29 % faster at the same Vc (d8b 72 ps early at 0.328 V: both sides' inverter sources and wires
   charge the node between edges), so the legs are 40 nm: 4 x 1 fin at 40 nm carry 0.68x the current
   of 20 nm fins and restore the delay (d8b +0.8 ps at 0.328 V). Nominal at ss: lock 0.3287 V (was
   0.3281), nominal worst 0.515 ps (was 0.346). worst_ps fell to 6.56 ps (seed 4, p7 to p8); p7 to p8
   is 3.6 ps rms over the seeds against 5.3 in attempt 2, and the ordinary steps now miss too (seed 8,
   p2 to p3 at 6.44 ps; 1.8 ps rms). The cells as run, with their comments trimmed, are
   build/mismatch/final/dcell.sp and phbuf.sp.

**What it moves.** The split alone leaves every nominal figure within 0.01 ps. The shared node at 40 nm
changes the band: at ss, band 0 spans 287.8 to 184.9 ps from vc_lo to vc_top (1.557x) against 290.3 to
179.7 ps (1.615x), 3.6 % less tuning; the longer starve no longer matches the 20 nm replica in cpbias,
so the tuning curve and its corners move too. The line helper's band_overlap and Kdl need rerunning at
every corner before it is taken.

**Run time.** A short tt line transient of the line bench's netlist (3.2 ns at 1 ps, band 0, 26 dcells,
build/mismatch/ltime): 61.7 CPU-s with the baseline dcell (18 devices), 120.5 s with attempt 1 (50
devices, +95 %), 111.3 s with attempt 3 (42 devices and the split phbuf, +80 %). The spacing bench went
from 14.4 to 25-26 CPU-minutes, over R3-7's 20.

**Next.** Attempt 3 is the best of the four runs and still misses by 2.6 ps. The row still needs these:

- p7 to p8 at 3.6 ps rms. With the starve legs shared, the rise-fall difference left comes from the
  inverters (split), the 1-fin keepers (not split), div2's duty and the buffers of p7 and p8 after
  their first stage. The one-device sweep (sens.py with the attempt's netlist) on the attempt-3 cell
  would rank them. Then comes the duty corrector on WS1/WS2 (section 7), since WS1, WS2 and L0 weigh
  15/8 each.
- The ordinary steps at 1.8 ps rms against the 0.8 ps cell sigma. A shared leg still moves its step
  0.52 ps, and phbuf's stages 2 to 4 (not to be split, section 7) carry one 10 mV draw each however
  wide they are. Averaging the starve down to the budget takes some five times the legs, which the
  line's run time can't carry. A higher starve overdrive (the Vc range and the cpbias replica) or a
  review of the budget against the bench's mismatch model is the lead's call.

## The phase-spacing issue: the shared-rail cell

The attempts below are the phase-spacing issue's, on the cell scaled 1.5x for the wire load (CI figure
20.60 ps). One-device figures come from the sensitivity bench (`make sens CORNER=ss`, bench/sens.py: the
spacing bench's nominal lock, then one full run a device with +10 mV on that device alone in cell xl3 or
the phase buffer of p3, each move carried to lock through the gain run); its ordinary-step sigma adds
one cell's moves at every offset along its chain and two buffers', which for the baseline gives 3.2 ps
against the 2.8-3.9 ps rms the spacing bench measured.

| attempt | change | devices a cell | sens at ss: cell own step / p7-p8 a cell / buffer / ordinary step (ps) | spacing bench worst_ps |
|---|---|---|---|---|
| 4 | baseline, the product cell (6-fin starves a side) | 18 | 1.86 / 2.33 / 0.77 / 3.20 | 20.60 (CI) |
| 5 | shared rails, three 2-fin legs at 60/40 nm (and 80/60, 40/30), diodes at the legs' length | 16-20 | not run: the band ends failed first (doc/notes/dcell-shared-rails.md) | not run |
| 6 | shared rails, three 3-fin legs at 40/60 nm on 4-fin diodes at 60/80 nm, 2-fin keepers, weights 0.94/1.64/3.22 fF; the phase buffers' first stage in 1-fin legs | 20 | 1.40 / 1.26 / 0.65 / 2.22 | 8.49 |

Attempt 6 (commit 026a710, `signoff sim signoff/haktap.toml spacing --corner ss`, 6.48 CPU-minutes,
767 devices against 678): nominal lock band 1 at 0.3215 V, nominal worst 0.90 ps (p7 to p8 -0.78 ps);
per seed worst 4.64 7.96 3.70 5.60 1.82 8.49 2.99 5.23 ps, p7 to p8 -4.64 -7.96 +0.88 +5.60 -0.76
+8.49 -1.91 +1.11 ps (5.0 ps rms, 5.3 predicted by the sweep), the other fourteen steps 1.00-2.43 ps rms
a seed, 1.73 ps over all, worst 5.23 ps (seed 8, an ordinary step). The legs now cost 0.30-0.56 ps each
(the product's starves 1.27-1.67); the inverters (0.44-0.61 ps) and the 2-fin keepers (0.16-0.78 ps)
lead. What it moved, by the line bench at every corner (`signoff sim ... line`, nominal and with
`--at cwire=0.3e-15`): band_low worst 141.2 ps at ss 0 C (170.0 with the wire doubled), band_high
worst 335.9 ps at ff 105 C (338.8), overlap at least 39.3 % (50.8); duty_err 1.46-1.91 ps at ss
against 0.84-0.86 before, drift 9.3 ps at ss and 2.0 at tt against 10.8-11.9. The loop, model,
power and each bench's CPU are in the clean-clone CI run of the README.

**What is left.** p7 to p8 (5.0 ps rms) is the inversion servo's (doc/inversion-servo.md); with it
perfect the worst would still be seed 8's ordinary step, 5.2 ps. The ordinary steps carry one 10 mV draw
a device whatever its size, so their sigma falls only as the square root of the devices in each group:
from 2.2 ps (20 devices a cell) to the 0.95 ps budget takes about five times the devices in the legs,
inverters and keepers and the buffers' later stages, against the run time that R4-9 already finds short.

## One draw a device, and each seed on its own band (R5-1, R5-4)

**Seen.** The attempts above drew one offset a device line, so a split into parallel parts lowered the
figure with the silicon unchanged (attempt 1 took 20.85 to 11.0 ps, and the cell of attempt 6 owed part
of its 8.49 ps to its three legs a rail and the buffers' 1-fin legs drawn apart). In silicon parallel
parts of one type and length on the same four nets match as one device. The bench also held the nominal
part's band for every seed: on eight other seeds two locked band 1 below the vc_lo threshold, where the
logic would have stepped to band 2 (the review, R5-4).

**Cause.** The bench's mismatch drew per written instance, and its lock search started every seed on the
nominal part's band.

**Fix.** `bench/mismatch.py` groups the devices of the flattened deck by type, length and their four
nets (drain and source either way round) and draws one offset a group, from a stream keyed by the group,
so no device's name or writing and nothing else in the netlist moves a draw; a fifth node (the model's
thermal terminal, inert, written on two pfd devices) is kept in the key. The spacing, servo, sensitivity,
vcmon and div2 benches all draw through it and print the merged count. The rail legs and the phase
buffers' input legs are now written as the single devices they are (electrically the same:
`nfin=1 m=9` carries the current of `nfin=9`). Each seed takes the band that the logic's search takes on
its own line: its d8b error at its own vc_lo threshold in the nominal band, then down while the lighter
band still reaches T/2 there and up while this one doesn't (a short run, a full one where it is within
2 ps); its lock search starts from that band's vc_lo run, and the bench fails where a seed finds no band
or locks outside [th_lo, th_hi]. The hand stand-in of the core's BUFx2 pair went too: the deck carries
the kit's BUFx2 cells with div16 on q's buffer, as the core does (R5-5). The new draws are new streams,
so seed k is not the part that seed k was before.

**Run.** The spacing bench in the clean-clone CI run of commit 24541d5 (named in the README; 27.4
CPU-minutes on this session's machine, on which the previous commit's noise bench also took about twice
its CPU of the last CI run): nominal band 1, lock 0.3215 V, Kdl 1445 ps/V, nominal worst 0.90 ps (p7 to
p8 -0.82 ps). 710 devices from 710 device lines: no parallel parts are left written apart (the kit's
BUFx2 pair counts as its extracted netlist writes it). The CI run of 5c399bc gave the same figures. Per seed:

| seed | band | lock Vc (V) | window (V) | worst (ps) | p7 to p8 (ps) | p15 to p0 (ps) |
|---|---|---|---|---|---|---|
| 1 | 1 | 0.3455 | 0.3074-0.3856 | 6.69 | -2.63 | +1.91 |
| 2 | 1 | 0.3338 | 0.3075-0.3857 | 5.56 | -2.24 | -2.28 |
| 3 | 1 | 0.3338 | 0.3075-0.3856 | 5.53 | +2.57 | -0.24 |
| 4 | 1 | 0.3242 | 0.3076-0.3857 | 6.27 | -1.54 | +1.04 |
| 5 | 1 | 0.3186 | 0.3075-0.3856 | 4.80 | -2.07 | -2.66 |
| 6 | 1 | 0.3304 | 0.3076-0.3857 | 10.48 | -10.48 | +3.83 |
| 7 | 2 | 0.3418 | 0.3075-0.3856 | 2.77 | +2.62 | +1.62 |
| 8 | 1 | 0.3080 | 0.3075-0.3856 | 3.86 | -2.96 | +1.56 |

worst_ps 10.48 (seed 6, p7 to p8); p7 to p8 4.34 ps rms, p15 to p0 2.14 ps rms, the other fourteen steps
2.73 ps rms, worst 6.69 ps (seed 1). Seed 7's line is too fast for band 1 at its vc_lo and takes band 2,
as the logic would; seed 8 locks 0.5 mV inside its window. An earlier run in the session, with the
key that resolved a block's pins to the bench's nets (the deck ties cpbias's up and dn together, which
merged four pairs of its replica drivers), drew other values: worst 8.36 ps, seed 1 on band 0, p7 to p8
4.47 ps rms, the others 2.77 ps rms. The rewrite check (`make rewrite CORNER=ss`, bench/rewrite.py, in
this issue's session on the committed circuits) ran seed 1 at its own lock (band 1, 0.3455 V) on the
netlist and on a copy with the rails, the buffer's input devices and a cpbias diode written as parts
(separate lines and `m`): worst 6.6889 ps on both, 710 devices from 710 and from 757 device lines, the
largest move 0.0001 ps.

**What the rule moved.** Against the clean-clone CI run of 09a065e (8.49 ps; p7 to p8 5.0 ps rms, the
other steps 1.73 ps rms, each written part drawn apart, the nominal band held for every seed): the
ordinary steps rose from 1.73 to 2.73 ps rms, as R5-1 foresaw (the review's copy read 6.6 and 8.8 ps as
the worst ordinary steps), the worst ordinary step from 5.23 to 6.69 ps, and p7 to p8 is 4.34 ps rms
against 5.0, within what eight draws can tell apart. The worst moved from 8.49 to 10.48 ps. The seeds are
new samples (every draw comes from its device's own stream now), so no seed is the part it was. With
ordinary steps near 2.7 ps sigma the worst of 112 of them lies near 7-8 ps even with p7 to p8 held by
the servo: the ordinary steps need their devices' delay gain per gate volt cut to about a third (the
issue after the servo's), and p7 to p8 the servo.

## The inversion servo in the core (the servo issue)

The servo (circuit/servo.sp) now sits in haktap_core on p7, p8, p15 and p0 and on WS1's outputs, and the
spacing bench carries it with its tp - tn held by a source: each full run reads d8b's error and the mean
charge a cycle through the held source, and Newton steps on (Vc, tp - tn), the Jacobian from the nominal
part's two gain runs and updated by Broyden's rule, take both to zero (d8b within 0.25 ps of p0, the
charge within 0.1 ps of A - B). Each attempt below is `signoff sim signoff/haktap.toml spacing --corner
ss` in the servo issue's session unless a CI run is named.

| attempt | change | nominal worst (ps) | worst_ps (seed) | p7 to p8 rms (ps) | p15 to p0 rms (ps) | other fourteen rms, worst (ps) |
|---|---|---|---|---|---|---|
| 0 | no servo (the clean-clone CI run of 24541d5, above) | 0.90 | 10.48 (6, p7 to p8) | 4.34 | 2.14 | 2.73, 6.69 |
| 1 | the servo as benched as a block, in the core | 5.0 | not run on the seeds | | | |
| 2 | its actuator's tail current given back to WS1's outputs | 1.02 | 6.60 (1, an ordinary step) | 2.00 | 1.80 | 2.73, 6.60 |

Attempt 1 stopped at the nominal part: p0 to p1 and p8 to p9 were 4.9-5.0 ps short with no mismatch,
the actuator's common-mode sink slowing tap 0's rising edges (doc/notes/servo-common-mode-sink.md).
Attempt 2 (commit 92fea85, 12.5 CPU-minutes on a machine shared with two other workers, 760 devices):
nominal band 1 at 0.3216 V, Kdl 1434 ps/V, the servo's zero charge at tp - tn = +0.2 mV with A - B at
-0.46 ps (its own nominal offset), K of A - B 361 ps/V, 14.6 aC a cycle per ps of A - B, d8b moving
0.50 ps per ps of A - B. Per seed (band; worst; p7 to p8; p15 to p0; held tp - tn):

| seed | band | worst (ps) | p7 to p8 (ps) | p15 to p0 (ps) | tp - tn (mV) |
|---|---|---|---|---|---|
| 1 | 1 | 6.60 | +0.28 | +1.62 | -22.8 |
| 2 | 1 | 5.64 | -3.32 | -2.09 | +7.9 |
| 3 | 1 | 5.27 | +0.15 | -0.06 | +35.1 |
| 4 | 1 | 6.03 | -0.80 | +0.85 | -10.2 |
| 5 | 1 | 4.61 | -2.98 | -2.64 | +17.7 |
| 6 | 1 | 5.87 | +3.24 | +2.51 | +4.2 |
| 7 | 2 | 2.56 | +0.25 | +1.88 | +29.8 |
| 8 | 1 | 3.57 | -0.94 | +1.22 | -33.5 |

The servo takes seed 6's p7 to p8 from -10.48 to +3.24 ps and the worst from 10.48 to 6.60 ps; the
worst is now an ordinary step (seed 1), which the servo does not touch (2.73 ps rms, as before). What
it leaves on the inversion steps is of two kinds. Their difference A - B, all the servo sees, is left at
its own offset: -0.93 ps mean and 0.95 ps rms about it over the seeds (1.01 ps sample sigma), as the block bench's 0.96-1.00
ps sigma at ss foretells. Their sum is not the servo's at all: the detector holds d8b (tap 8's
complement, through T8 and a buffer) on p0, so p7 to p8 plus p15 to p0 is T less the fourteen ordinary
steps, and moves with T8 and the buffers of p0 and d8b; in seeds 2, 5 and 6 both steps are 2.5-3.3 ps
off the same way. So p7 to p8 stays near 2 ps rms with a perfect servo, and falls only with the ordinary
steps (the next issue's).

The clean-clone CI run of 8c35d7d (and of 5ba2b44, identical) read the same within 0.17 ps on each seed's worst and inversion steps: worst
6.601 ps (seed 1), p7 to p8 2.07 ps rms, p15 to p0 1.85, the other fourteen 2.73 ps rms, 762 devices
(the stronger reset's two more), 16.7 CPU-minutes.

What it moved elsewhere: the servo's four lanes carry its gates (0.25 fF on p0 and p8, 0.19 fF on p7 and
p15 at tt) and every other lane and dummy a capacitor making up the same 1.43 fF, against 1.18 before;
the loop run at tt 4.8 GHz (commit 92fea85 and its successor, with the servo's state held through the
detector's wait) read spe 0.039 ps, DJ 0.123 ps, power 1.956 mW (1.836 before, the servo about 0.09 mW of
it) and step_err 15.9 % (15.3 before).

## The ordinary steps: the cell's gain per gate volt (the ordinary-step issue)

The analysis before the first attempt is doc/notes/dcell-gain-per-gate-volt.md: on the product cell the
one-device sweep (`make sens CORNER=ss`) gives an ordinary step 3.00 ps sigma, the rails 1.63 ps (Nps)
and 0.92 ps (Nns), the rest 0.16 to 0.69 ps a device. Each attempt below was judged first by the sweep
and by the line bench (`signoff sim signoff/haktap.toml line --corner C --at temp=T`, and with
`-D cwire=0.3e-15` where the nominal load passed), all in the ordinary-step issue's session; the circuits
are on the branches named. None was taken: the product cell is unchanged.

| attempt | change | sweep at ss: ordinary step / rails Nps, Nns (ps) | lock in the sweep | line bench | spacing bench |
|---|---|---|---|---|---|
| 1 (branch cell-gain, 4940914) | rails 3 fins at 20 nm on 1-fin 20 nm diodes: the same current at about twice the overdrive, gm/I 3.5 and 5.7 per volt at the lock | 1.90 / 0.69, 0.50 | band 1, 0.3733 V, Kdl 497 ps/V | band 0 overlaps band 1 by 22 % at ss 105 C, 26 % at tt 105 C; band 7 at vc_floor has no full edge at ss 0 C; band_low 182.7 ps at ss (about 220 with the wire doubled) | stopped: seed 2 found no zero of the servo's charge in 4 runs near band 0's floor; seed 1 read 3.50 ps near its lock; the servo's bn devices, on a bn from a 20 nm diode, carried about 2.4 times their current by a DC estimate at ss 105 C (not measured in the run) |
| 2 (branch cell-gain-chain, 5bf0ad6) | as 1, with the replica on a low-overdrive diode so it does not fold at vc_top, the rails 4 and 3 fins, binary band loads 0.73/1.46/2.92 fF, an lvt replica and a 120 kOhm floor current | 1.96 / not printed apart | band 2, 0.3517 V, Kdl 813 ps/V | overlap at least 41.5 %, band_low 148 ps at ss, band 7 toggles at ss 0 C, but band_high 283.8 ps at ff 105 C | not run |
| 3 (branch cell-gain-rvt, as 2 with an rvt 4-fin replica and a 60 kOhm floor) | the floor current flat over the corners lifts ss 0 C against ff 105 C | 2.23 / not printed apart | band 1, 0.3354 V, Kdl 1183 ps/V | every corner met at the nominal load (band_low 175.6 ps at ss 0 C, band_high 339.0 at ff 105 C, overlap at least 45.7 %); with the wire doubled band_low 208.9 ps at ss 0 C, against 198; drift 39.6 ps at ss against 9.3 | worst 7.39 ps (seed 8, an ordinary step); bands 1 0 0 1 1 2 1 1; per seed 3.58 4.65 5.52 2.64 7.08 4.60 3.27 7.39 ps; the other fourteen 2.36 ps rms, p7 to p8 1.73, p15 to p0 1.55 (servo's bn devices at 4, 1 and 1 fins for the new bn) |
| 3a (branch cell-gain-mid, 5671f0e) | rails 6 fins on 2-fin diodes at 20 nm, the product's loads | 2.98 / not printed apart | band 1, 0.3169 V, at its band's floor | band_high 321.2 ps at ff 105 C, the rest met at ss and ff | not run |

On the way to attempt 2 the line bench read these (ss 105 C unless named): the slvt replica with the
low-overdrive stage, band 0 overlapping 31 % and band_high 274 ps at ff 105 C; the lvt replica without a
floor, no full edge at ss 0 C; keepers starved from the rails, tuning 1.23 at ff 105 C; 3-fin keepers,
band_high 341 ps at ff 105 C but no full edge at ss 0 C and band_low 168 ps. The sweep's ranking after
attempt 1: the buffer's first stage (Nn1 0.68 ps), Nps 0.69, the inverters 0.45 to 0.64, Nns 0.50, the
keepers 0.15 to 0.46; without the rails the sum is 1.57 ps and without the buffers 1.48.

**What is left.** The rails' gain per gate volt falls only while their current has headroom at the
band's top; the bands need that headroom at ss with the wire doubled and need the floor slow at ff
105 C and live at ss 0 C at once, and no attempt holds all three (the note's analysis). The row stays
listed with the product cell's 6.60 ps. Attempt 3's spacing run lowered the ordinary steps' rms from 2.73 to 2.36 ps, as
its sweep foretold (2.23 against 3.00), and its worst, 7.39 ps, lies higher on its own draws: the draws are
keyed by the devices' nets and sizes, so another netlist is another sample, and the worst of 112 steps
at 2.4 ps sigma still sits near 7 ps.
