# Tap load: the second stage's open output stopped the line decks

**Seen.** In the clean-clone CI run of commit 5c399bc the line decks of the loop and model benches
(line_lo, line5) and the line bench at tt 0 C and ff 0 C stopped with "Timestep too small" (time step
6e-24 s, at 0.09-0.84 ns), so the band, loop and model rows had no figure there and the two standby faults
read as failing without their fault.

**Cause.** The taps' phase-buffer load had just been built from the netlist's phbuf as its first two stages,
the second stage's output left with nothing but its 0.15 fF of wire under a 17-fin inverter: a node with
a time constant of a few femtoseconds, which ngspice's step control could not follow.

**Fix.** The load is the first stage and the second stage's gates, each second-stage device with its drain
on its own source (`deck.tap_load`), so no output node is left open. On the failing loop deck (tt, 3.2 GHz,
eight lines) the lines' delays came out within 0.05 ps of those with the whole phase buffer into its 40 fF
lane (the earlier hand stand-in, the first stage and 1 fF, read 0.2 ps lower), and the deck ran in about
40 % of the whole buffer's time. The line bench then ran at tt 0 C and ff 0 C with its rows within 0.2 ps
of the last clean-clone CI run's (band_high 662.7 and 427.5 ps).
