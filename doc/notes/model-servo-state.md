# model: the inversion servo's state for cold lock and wake (S-13)

**What the model carries.** One state x, the servo's move of A - B (p7 to p8 less p15 to p0) from
tp = tn, in ps. Once a reference cycle (on p0's rising edge), while awake and after the detector's count
of eight edges from awake (its `done`), x moves toward its equilibrium by a_s of what is left:

    x <- x + a_s (x_eq - x)

While `vcrst` is high the reset switch across Cs pulls x toward zero, x <- x exp(-h / tau_rst), beside
the pump; in standby Cs holds x but for its drift, dx/dt from the block's drift at the two range ends,
linear in x between them. awake low clears the count at once. x acts through WS1's duty: the edges that
make p0 rise leave WS1 p0_pull x later, the other train (the one d8b rises on) (p0_pull + pull) x
later, so d8b moves pull x against p0, and every tap and sampler sees the same move as in the circuit.
The main loop takes up the move of d8b as a slow disturbance of its phase error.

The equilibrium x_eq is the end of the servo's range, the largest correction it can be asked for
(about +-30 ps of A - B), at either end: `haktap_model --servo lo|hi` (tp - tn low or high at that
end). `--servo-start zero|eq` sets x at power-up: tp = tn, or already at x_eq (a reset of a running
part, which Cs holds through). Params without the servo (the loop bench's fit, the committed stand-in
tables) run as before; params with it refuse a run that does not pick an end. The loop run's step
starts with x at x_eq (its core is preset at the servo's equilibrium, S-12).

**How the model bench measures it.** After the line table, bench/servo_state.py runs the servo bench's
line deck (bench/servo.py, 2 GHz, tp - tn held by a source, with a phase buffer on t8n as the core's
d8b into p0's pin load) in the band the search would take and at the Vc where the model bench's own
line table gives T/2 from tap 0 to tap 8 (up to two Vc steps where seven cells miss 7T/16 by more
than 1.5 ps; one was taken in four of the six runs). Two runs at tp - tn = -+30 mV give K and the check; two at the range's ends, where K gives
30 ps, give x_lo and x_hi, the pulls (the chord of d8b against p0, and of p0 against the input, over
the range) and a_s (the chord of the charge a cycle over the range, leak included, over the
capacitance across tp and tn). The reset switch's conductance comes from an operating point of the
held servo with rst low and then high (done low, tn held at its running level), tau_rst = Cs / g;
the drift from the servo bench's standby deck (10 us) at each end. Eight to ten decks, 0.54-0.80
CPU-minutes a run, 1.3-1.4 a corner's two temperatures (`# cpu servo state` in the bench's output);
the whole model bench took 3.0-3.8 CPU-minutes a run. The model now runs cold lock at 3.2, 4.0 and
4.8 GHz for both ends and both starts, and wake for both ends; each row takes the worst.

**Figures** (`signoff sim signoff/haktap.toml model --corner tt -j 2` and ss and ff, 2026-12-22, on
commit 94f0bc9 of this branch, tt and ff once before it with the same figures; the "no servo" column is
the same run's tables without the servo rows, fitted and run again).

| corner | a_s | pull | p0_pull | x_lo / x_hi (ps) | tau_rst (ns) | drift lo / hi (ps/us) |
|---|---|---|---|---|---|---|
| tt 0 C | 0.0379 | 0.503 | -0.298 | +29.54 / -31.18 | 2993 | -0.003 / +0.002 |
| tt 105 C | 0.0343 | 0.504 | -0.272 | +29.80 / -30.99 | 234 | -0.019 / +0.017 |
| ss 0 C | 0.0323 | 0.522 | -0.341 | +30.53 / -34.01 | 18535 | -0.003 / +0.002 |
| ss 105 C | 0.0257 | 0.509 | -0.286 | +30.13 / -32.68 | 673 | -0.028 / +0.027 |
| ff 0 C | 0.0478 | 0.503 | -0.284 | +29.23 / -29.82 | 600 | -0.005 / +0.003 |
| ff 105 C | 0.0469 | 0.503 | -0.268 | +29.98 / -30.26 | 93 | -0.012 / +0.010 |

| corner | cold_lock_us no servo / lo / hi | wake_settle_ns no servo / lo / hi |
|---|---|---|
| tt 0 C | 0.6103 / 0.6103 / 0.6003 | 14.49 / 15.10 / 14.51 |
| tt 105 C | 0.6503 / 0.6903 / 0.7803 | 18.87 / 19.48 / 19.51 |
| ss 0 C | 0.3903 / 0.4303 / 0.3903 | 16.37 / 16.98 / 15.76 |
| ss 105 C | 0.4903 / 0.5203 / 0.6103 | 21.37 / 22.60 / 22.01 |
| ff 0 C | 0.8603 / 0.9003 / 0.9903 | 13.87 / 13.85 / 13.88 |
| ff 105 C | 0.9003 / 0.9403 / 0.9003 | 16.99 / 18.23 / 15.76 |

cold_lock's worst is 0.99 us (ff 0 C, hi end) against 2.5, standby_return (ff 105 C) 18.23 ns against
100: both keep more than half their limits. The two power-up states give the same cold lock at every
corner: the servo runs through the 40 ns power-up reset (its count runs on awake) and has settled
before the first band's decision. x was within 0.0001 ps of x_eq as locked rose in every cold run
(S-11), and standby moved it by at most 0.28 ps of A - B (ss 105 C). The cost in cold lock is the
band: a pull of 15 ps of d8b moves the search by a band either way (ff 105 C, 4.8 GHz: band 3 at the
lo end, 5 at the hi end, 4 without the servo; ss 0 C, 4.0 GHz: band 0 at the lo end). The wake figure
moves by up to 1.2 ns because x_eq moves the lock point's Vc by pull x / Kdl, about 10 mV, not
because x moves at wake.

**Failure: the reset does not reset.** servo.sp's reset switch, one sram fin with its gate at vdd and
its channel at the common mode (0.42-0.47 V), conducts 16-2340 nA/V: across the 217-293 fF of Cs that is
a 1/e time of 93 ns at ff 105 C to 18.5 us at ss 0 C, against the two logic cycles (13-20 ns) of
`vcrst`. So vcrst takes back at most a sixth of x (ff 105 C) and at 0 C almost none; tp - tn after
power-up is whatever it comes up at until the pump moves it. Cause: the sram device chosen for the
least leakage across Cs in standby (S-5) has almost no drive at 0.23-0.3 V of gate overdrive. The
model carries the measured time, not a reset to zero; the rows above show it costs nothing there,
since the pump settles x within the first band either way. S-7's fix (rst_n shorts tp to tn) is not
met by the block as drawn: it needs a stronger or boosted reset device, or the pump held off while
vcrst is high, if a true reset is wanted.

**Fix.** The reset is now a 4-fin sram PMOS across Cs, its gate on an inverter of rst (the servo's port,
the logic's vcrst, which the core wires to it directly): at the common mode it has 0.45 V of gate drive,
1.3 uA a 2-fin device at 20 mV and ss 105 C against 10 nA for the 1-fin NMOS (an operating point of each
device alone, in this issue's session), so about 2.2 ns into Cs, and 0.3 pA off, so standby holds. The
model bench measures its time as before (servo_rst_tau_ns); the figures above are the first form's, the
CI run named in the README has the new ones.

**Failure: the reset deck's first form.** Held at tp - tn with the common mode set by the servo
bench's 1 Tohm pair, the operating point with done low read 125 uS at tt: with the sink off the nodes
sit where leakage puts them, near ground, and the sram switch sees the whole supply on its gate. Fix:
tn held from a source at its running level (the -+30 mV runs' common mode). Also, at ss 105 C the
operating point of the range's low end failed with both solvers; such a deck is now run once more
with a nodeset of tp and tn at the common mode, and counted (`servo_retries`).

**Open.** a_s and the pulls are taken at 2 GHz (the middle input); K, and so a_s, follow the cells'
current, so 1.6 and 2.4 GHz would read somewhat apart. x_eq at the range end is a bound, not a part's
figure.
