# loop bench: the block tables at first took several times their 3 CPU-minutes

**Seen.** The first version of the block benches in `bench/loop.py` (model mode, tt) spent 2.2 CPU
minutes on the pump table alone, 0.8 on the detector and samplers, and about 11 were due for the
line table (eight full lines at six Vc points), against the architecture's 3 minutes for the whole
model bench. The detector's run also failed its operating point ("trouble with node ref").

**Cause.** Each BSIM-CMG device costs about 80 us a time step here (120 copies of cpbias, 4,000
devices, 209 steps: 70 s); KLU in place of the default solver saves only 10 %. Cost is devices times
steps, and the tables had many of both: five pulse kinds a copy, a sampler for every 1 ps of lead, full
13-cell lines over 1.8 ns at 2 ps steps.

**Fix.** Pump: three copies a band and Vc point (overlap; up leading 40 ps; dn leading 40 ps) over
0.35 ns. Samplers: bisection in two short runs of 12 and 8 flops (1.3 ps bracket). Detector: from a
supply ramp with uic, as the detector bench does, 2 ps maximum step. Line: a short chain (WS1, WS2,
L0 to L3, load stage; every tap with a phase buffer's input stage), tap 0 to tap 8 taken as eight
times the mean delay of L1 and L2, the first edge from an operating point, 5 ps maximum step. At tt
25 C, Vc = 0.33 V, the short chain gives 193.6-554.2 ps for bands 0-7 against 193.9-554.6 ps for the
full line (each cell of the full line within 0.1 ps of its neighbours), at 0.23 against 1.42 CPU
minutes. The model bench then took 2.78 CPU minutes at tt 25 C (`build/loop/run.sh model tt 25`).

**Since.** cpbias as redesigned on 2026-12-20 (band legs, gated switch drivers, an overlap replica and
clamp comparators) has 113 devices against 33. Each line and each pump copy carries one, so the pump
table alone took over 10 CPU minutes at ff 0 C (`signoff sim build/loop/try.toml loop --corner ff --at
fin=4.8e9`, 72 copies; its window was then cut from 0.33 to 0.19 ns). The 3-minute budget of the
model bench no longer holds with a cpbias a copy; sharing one cpbias between the eight lines of a run
(the cells' bias does not depend on the band) is the next step, but it changes the kickback each bias
node sees.
KLU in place of ngspice's default solver then pays: eight bands of the pump deck at one Vc point (24
copies of the new cpbias) took 15 s with KLU against 100 s without, at tt 25 C. The decks with many copies
(pump, wake, line) now set `klu`; the core, detector, sampler and operating-point decks keep the default
solver (for the core KLU changes nothing, 2.78 against 2.85 CPU minutes for 6 ns at 4.8 GHz, and the
ladder's operating point failed with KLU where the default converges). A deck that fails with KLU is
run once more without it.

**Third round (2026-12-21).** The clean-clone CI run of that morning spent 8-9 CPU minutes a loop
run and 7-10 a model run on the block tables, 4.2-5.2 of them on the wake deck (five cpbias and four
loopcaps, with 3410 forced steps of 0.5 ps around the wake edge, which ngspice's breakpoint handling
cut to some 13,000). Changes: the loop capacitance and bias pole moved to a short deck of their own
(identical figures); the wake deck, now only in the model bench, keeps three copies and forces 1 ps
steps for 1.5 ns after wake (the wake steps within 0.002 mV of the 0.5 ps deck at ss 105 C, ff 0 C
and tt 0 C, where 0.5 ps for 0.2 ns had stalled at ss 105 C); and the loop bench measures only what its
run uses: every band's line at the vc_lo threshold, its own band over the range, the pump in that
band, no standby and no samplers (its logic is held). A loop run's tables then take about 2.7 CPU
minutes (tt, 4.8 GHz, with three other runs on the machine) against 8-9.
