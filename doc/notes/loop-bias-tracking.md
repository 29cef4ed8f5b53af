# loop: transistor cells behind a plain behavioural bias ran to the top of the range

**Seen.** The first swap (transistor dcell, behavioural pump and detector) with cpbias_b's plain bias,
bn = vcp and bp fixed at 0.32 V, did not lock at fref 2.4 GHz (tt): from a preset of +18 ps the loop
pumped vcp to the top of the range (0.419 V) and stayed there 18.5 ps slow: `spe_ps = 18.53`, `locked =
0` (run: `plainbias` in `bench/behavioural/README.md`). In open loop (band 2) the offset moved only from
+36.4 to +18.1 ps over vcp 0.339-0.420 V, about 230 ps/V; with the bias of the transistor cpbias, band 1
moves from +41.1 to +16.3 ps over 0.299-0.316 V and locks at 0.332 V (1000-1400 ps/V).

**Cause.** Range and gain. dcell's pull-ups are starved by bp; with bp fixed, every edge that a pull-up
makes keeps its delay, and only the pull-down half of the line follows Vc. The line gain fell to a fifth
or less, and the band that passes the lower guard (band 2) could not be brought to T/2 inside the range,
while band 1 was still 8 ps fast at the guard (it would lock under it). Nothing in the loop is wrong:
the stand-in's bias was not the bias the cells are designed for.

**Fix.** cpbias_b makes bn and bp from vcp by the quadratic fitted to the transistor cpbias at tt
(`bench/behavioural/cpbias_fit.sp`), and `bench/behavioural/loop_b.sp` with `swap=1` (until commit
a2a6a9a `loop_b_line.sp`) instantiates it with those coefficients; it then locks at both frequencies.
The plain bias stays cpbias_b's default, for dcell_b, which reads only bn. The same run is a warning for
cpbias: if bp ever stops tracking Vc (a mirror off, bias_en slow), the loop rails at vc_top.
