# loop: the transistor loop's operating point failed at some Vc presets

**Seen.** The first run of the all-transistor swap deck (`bench/behavioural/loop_b_line_pump_pfd.sp` at
commit a2a6a9a, now `bench/behavioural/loop_b.sp` with `swap=3`; tt, fref 2.4 GHz) stopped at some of
its preset points with "Transient op failed, timestep too small ... initial timepoint: trouble with node
xws1.sp", at vcp = 0.36 and 0.352 V but not at 0.39 or 0.343 V; run again, the failures moved to other
points (0.37 V). A failed analysis left `meas` printing 0 for both edge times, so the deck's guard
(which tested for a negative sentinel) passed, and the preset search read an offset of 0 ps and went on
from it.

**Cause.** The operating point of the whole loop (twelve cells, cpbias with its OTA and clamps, the
detector's kit flip-flops), with vcp held by `.ic`, needs more Newton iterations than ngspice's default
limit of 100 (`itl1`). When plain Newton gives up, gmin and source stepping are tried and fail here too
(more steps made it fail at every point). Which points fail depends on the start, so it looked random.

**Fix.** Every loop deck sets `.option itl1=1000`: plain Newton then converges at every preset tried
(0.29 to 0.43 V, both frequencies). The guards now test each edge time for `<= 0`, so a failed analysis
stops the run with an error instead of feeding a zero into the search.
