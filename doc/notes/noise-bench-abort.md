# noise: a kicked phase-buffer run aborted once with the wire doubled

**Seen.** In the first `make wireload` run of the ordinary-step issue's session (nominal run: the
clean-clone CI run of 50f42f7; doubled run in build/signoff/wireload, later moved aside), the noise bench
at ff stopped: its kicked phase-buffer run `buf_pos` aborted in ngspice with "Timestep too small; time =
2.3125e-08, timestep = 2.5e-24: trouble with node vb2#branch" after gmin stepping through a singular
matrix at `n.xin.n3#di`. random_jitter had no figure at ff, and the make target's comparison failed on
it ("measured in the nominal run only"), so doc/wireload.md was not written. The other 18 rows compared
without a failure.

**Cause.** The deck, rerun alone, aborts the same way at the same instant, 23.125 ns, a rising edge of the
line's drive (its period 625 ps), with trap and with gear, and with rshunt 1e12 or gmin 1e-15 added; the
second `make wireload` run stopped there too. The phase-buffer decks ran at the kicked runs' 2 ps step,
and ASAP7 may need 1 ps or less (the tool notes); at 1 ps the same deck runs to its end (25771 rows).
ngspice still writes the rows it has and echoes the deck's last line after an abort, so the bench's
check of the log for "aborted", not the data file, is what caught it.

**Fix.** The phase-buffer decks of the noise bench (its unkicked run and its kicked pair) run at 1 ps
(bench/noise.py, BSTEP); the line's and div2's stay at 2 ps. The buffer runs take about 20 CPU-seconds
each instead of 10. The clean-clone CI run and the `make wireload` run that the README names are of this
fix.
