# model: the line table against the core it stands for (R5-2)

**Seen.** In the clean-clone CI runs before this issue the model's phase step started 3.6-13.7 ps off
half a period while the core, at the same band and preset Vc, sat 13.1-16.7 ps off, and the model
locked at another Vc. A rerun of the loop bench at ff, 4.8 GHz on commit 65b684a (this issue's session,
/tmp/base) showed it plainly: the core's held cycles at the preset read 15.2 ps, the line deck's own run at
the preset 14.5 ps, and the model's first cycle 6.8 ps; the core locked at 0.3552 V and the model at
0.3498 V.

**Causes.** Three, in the order of their size.

1. The model read the loop bench's line table at five points over the range, 0.15 of it apart at the lock
   side, and interpolated a monotone cubic between them; the lock search's own line runs, a few mV from
   the lock and the preset, stayed out of the table. The cubic missed the preset by 7.6 ps at ff.
2. The line deck measures one rising edge some time after one falling edge, and that time, the hold,
   moves the delay: each band capacitor behind an open switch keeps the charge the falling edge left,
   and the next edge drags it. At ff 0 C, band 3, 0.339 V the delay read 243.9, 236.5, 232.2 and
   229.5 ps with 150, 200, 250 and 320 ps of hold (four runs of the line deck, this issue's session), about
   0.15 ps per ps near half a period. The table's decks held 0.75 times 1.35 times the band's delay at
   th_lo (233 ps at ff, 4.8 GHz) and the lock search's decks 0.75 times T/2 + 60 ps (201 ps), so the same
   Vc read up to 7 ps apart in one run, and the table was not monotonic once the search's points were in
   it. In the core, and in the running line, the input's half period lies between the two edges.
3. What the line deck leaves out of the core (div2's edges and tap 0's duty, the falling chain that d8b
   follows, the servo's actuator on WS1, the periodic bias from cpbias) leaves 1-3 ps (the offsets below).

**Fix.** Every line deck of the loop bench holds half the reference period between its edges, and its
time step is the core run's, 2 ps (5 ps moved a delay by 0.2 ps). The lock search's runs join the
model's table. The core gives its own d8b against p0 twice with vcp held and the detector off: at the lock
Vc in the servo's held run (both of its windows, taken to the servo's zero-charge tp - tn) and at the
preset in the core run's own held cycles, now six before the detector is enabled, the last two read
(the first four settle from .ic). The table's points are moved by the core's offset from the line deck,
linear from the preset to the lock and held beyond, so at the two Vc where the model runs the table is
the core's own. The model bench's line table takes each line's hold as its own delay (where the loop
would lock on it), from the two points above it, and a point whose hold missed by more than 3 % runs
again on its own delays.

**What the loop run prints now** (the model's step and the core from the same band and preset): the
line deck's offsets at the preset and the lock; the core's and the model's d8b against p0 at the preset
and at the core's own lock Vc; over the settling cycles the pump's Vc step a cycle per ps of error and
the line's ps per mV, on the core, on the model and, for the pump, the product I/C; both figures of a
(Kdl I/C and the settling's 1 - exp(-T/tau)) with their ratio; and the rails' 1/e time against the
loop's. The loop's settling cycles come from the slower of the product and the model's own settling,
taken from a model step before the core run.

**First figures** (loop bench at ff, 4.8 GHz, this issue's session, before the rails' issue was closed):
offsets 1.08 ps at the preset and 2.62 ps at the lock; preset 18.98 ps on both; at the core's lock Vc the
model reads -0.02 ps against the core's 0.13; the line's gain 1.604 ps/mV in the model against 1.592 in
the core run and 1.582 from the core's two held points (0.8 % apart). The pump's step disagrees: the core
moves vcp 0.116 mV a cycle per ps over its settling cycles, the model 0.154, the product I/C 0.182. The
core's gain grows as the error shrinks (0.13-0.14 mV per ps at 19-12 ps of error, 0.19-0.20 at 5-2 ps):
its rails' common mode lags vcp (1/e 0.70 ns against the loop's 1.45 ns) and each long pulse drains them,
which the model's first-order rail state carries only in part. So the transistors settle in 1.454 ns and
the model in 1.652 ns (13.6 %; 3.0 % in the CI run, where the misplaced table made up for it). The
rails' issue (R5-3) takes that mode out.
