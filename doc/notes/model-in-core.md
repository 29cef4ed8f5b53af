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

**First figures** (loop bench at ff, 4.8 GHz, this issue's session, rails still fitted at the rail bench's
default point): offsets 1.08 ps at the preset and 2.62 ps at the lock; preset 18.98 ps on both; at the
core's lock Vc the model reads -0.02 ps against the core's 0.13; the line's gain 1.604 ps/mV in the model
against 1.592 in the core run and 1.582 from the core's two held points (0.8 % apart). The pump's step
disagrees: the core moves vcp 0.116 mV a cycle per ps over its first six settling cycles, the model 0.154,
the product I/C 0.182. The core's gain grows as the error shrinks (0.13-0.14 mV per ps at 19-12 ps of
error, 0.19-0.20 at 5-2 ps), so the transistors settled in 1.454 ns and the model in 1.652 ns (13.6 %).

**The rails at the lock point.** The rail deck then moved to the loop's own lock band, Vc and reference,
with both pulses on for the corner's own reset width (the issue asks for the detector's pulses; at ff,
4.8 GHz a run of the deck with the detector itself as the source read k_up 19.5 and k_dn 26.6 /V and a
1/e time of 0.608 ns against 23.0, 25.7 /V and 0.608 ns with ideal pulses of the reset width, so the
ideal pulses stand in at a fifteenth of the cost). Two faults came with it, each fixed:

1. At ss, 4.8 GHz the rail fit failed (a reservoir of -78 pF). Between pulses the current of the
   source that holds vcp rings from step to step under trapezoidal integration by 9 % of the pulses'
   peak, and a pulse span read from 5 % of the peak took the whole period. The span now starts at a
   fifth of the peak and ends 20 ps after the last point above it (commit 654b46d).
2. The model grew slower than the transistors wherever it runs: with the lock point's larger headroom
   shares (k_up 23 /V at ff, 4.8 GHz against 15.7 at the default point) its first-order rail state
   held vcp's move back by a quarter at every error, where the core's pump reaches the product I/C
   near lock.

Loop runs of commit 654b46d at the six CI points (this issue's session, one ngspice a run, folders not
kept), and the model's step from each run's own params and preset, run again offline with the rail
state changed (step tau in ns, and its difference from the transistors'):

| point | transistors | first order (the run) | second order | first order, detector's width | second order, detector's width |
|---|---|---|---|---|---|
| tt 4.8 GHz | 2.335 | 2.265 (-3.0 %) | 2.189 (-6.2 %) | 2.145 (-8.1 %) | 2.085 (-10.7 %) |
| tt 3.2 GHz | 2.431 | 2.721 (+11.9 %) | 2.573 (+5.8 %) | 2.596 (+6.8 %) | 2.472 (+1.7 %) |
| ss 4.8 GHz | 5.580 | 5.519 (-1.1 %) | 5.118 (-8.3 %) | 5.222 (-6.4 %) | 4.851 (-13.1 %) |
| ss 3.2 GHz | 5.538 | 4.987 (-10.0 %) | 4.987 (-10.0 %) | 4.719 (-14.8 %) | 4.719 (-14.8 %) |
| ff 4.8 GHz | 1.454 | 1.773 (+21.9 %) | 1.570 (+8.0 %) | 1.680 (+15.5 %) | 1.510 (+3.9 %) |
| ff 3.2 GHz | 1.920 | 2.169 (+13.0 %) | 1.946 (+1.3 %) | 2.056 (+7.1 %) | 1.856 (-3.3 %) |

The runs' own step_err_pct, on the bench's trace measure, read 4.0, 15.3, 6.1, 11.9, 23.5 and 14.2 %:
ff, 4.8 GHz missed the 20 % row. Second order: the rail servo's two fitted paths (direct and
integrating) in place of one pole of the same 1/e time. The rail bench's step overshoots (at ff,
4.8 GHz the common mode is back to -0.96 mV of a 6 mV step at 0.83 ns and +1.44 mV at 1.67 ns); the
single pole never returns the rails past Vc, so it keeps the lag that holds the pump back. At ss,
3.2 GHz the fit falls back to one real pole, and both columns are the same. The detector's width: the
detector adds to each lead 0.13-0.16 ps at 1 ps, 0.36-0.40 ps at 5 and 0.49-0.61 ps at 20 (its bench on
real drive, note "Block benches on real drive"), a gain of 1.15 near lock; carried by the model as a
later end of the leading pulse, it took the model faster than the transistors at tt and ss 4.8 GHz and
ss 3.2 GHz, so what the detector adds near lock is not all of the chain's small-error gain (the pump's
response to a 1 ps lead inside the overlap was not measured). The fit takes the second order alone
(commit a4b3831): worst 10.0 % offline, at ss, 3.2 GHz, where the model settles faster than the
transistors, as before this issue.

**Left.** Over the first six settling cycles the model's vcp step a cycle per ps is still 9-33 % above
the core's (ss 3.2 GHz 0.058 against 0.050 mV, tt 3.2 GHz 0.088 against 0.067), and the product I/C
above both: the core's pump loses a quarter of its charge to the rails at large errors and none near
lock, which the model's linear headroom shares do not carry. The rails' common mode stays at 0.34-0.54
of the loop's tau, against a fifth (three attempts on cpbias's rail servo, note "cpbias: the rail servo
rang, sat off-balance and let the rails collapse").

**In CI.** The clean-clone CI run of 91688ae (the README's loop tables) reads step_err 9.3, 2.1, 11.1,
11.9, 0.0 and 6.9 % at tt 4.8, tt 3.2, ss 4.8, ss 3.2, ff 4.8 and ff 3.2 GHz, the model faster than the
transistors at four of them. `make wireload` on its clone reads 3.5-10.7 % with the wire doubled at five
points and 20.75 % at ss, 4.8 GHz (band 0 at 0.334 V; model 4.49 ns, transistors 5.67), over the row.
The same offline rerun of every point of both runs with one pole of the 1/e time instead gives the model
slower than the transistors at ten of the twelve, by 4-25 % (23.5 % at ff, 4.8 GHz nominal), so neither
form holds all twelve. The rail bench's step shows why: at ff, 4.8 GHz the common mode is back by 6 % of
the step in the first 0.1 ns, where the fitted pair's direct path returns 16 % and the single pole 15 %;
a third, faster pole in the servo (og, the OTA's output, behind Rz) delays the rails' return within each
reference period, which is where the pump feels it. Carrying that pole means a third rail state and a
three-pole fit of the same step; not done in this issue (wireload-model_agreement and model-in-core on
the pending list).
