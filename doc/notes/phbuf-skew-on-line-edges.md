# phbuf: rise-fall skew near 1 ps at ss on the line's own edges

**Seen.** `bench/phbuf.sp` now drives the buffer from tap 1 of a short line (a 2 GHz complementary pair
through 300 Ohm into WS1, WS2, L0, L1, L2 and L3, every tap with a phase buffer into its lane, bias
from cpbias), in the band the logic's search would take and at the Vc where the cells make T/16 each.
At ss (band 1, 0.3201 V) the tap's edges are 44.0 ps 20-80 % and the buffer's rise delay exceeds its
fall delay by 0.96 ps (1.01 ps at the band's vc_lo threshold, 48.2 ps edges), against -0.13 ps at tt
(band 2, 40.2 ps edges) and -0.22 ps at ff (band 4, 38.9 ps): `signoff sim signoff/haktap.toml phbuf
--corner C --out build/r4/phbuf_C`, runs of commit 6aa5b7d of branch real-drive (the same figures as
the earlier session's first runs, `build/r4/phbuf_tt_b` at tt among them, not kept). The bench before, with ideal input
ramps of 10-15 ps, gave +0.14 ps at ss both ways (note "phbuf: bench failed to find an operating point
with a real flip-flop as load"). The output edge (14.1 ps at ss against 15) and the input capacitance
(0.34-0.42 fF against 1) still hold.

**Cause.** The two PMOS trims (10 and 62 fins, "skew trim" and "nulls the skew" in circuit/phbuf.sp)
were set on ideal ramps of 10-15 ps. On the tap's 39-48 ps edges the first stage switches well before
its input reaches half the supply, so the delay from the input's 50 % point depends on the input's
slope and on the dcell's unequal rising and falling edges; how much of the 0.96 ps is each was not
separated in these runs.

**Not fixed here** (no circuit is changed in this issue). The skew is common to every lane that carries
the same edge, so it moves p0..p7 against p8..p15 alike; whether it reaches a spacing or the lanes' duty
is for the spacing bench to show. A fin of I2's PMOS moves rise-fall by about -0.5 ps (circuit/phbuf.sp),
but the corners span 1.2 ps (-0.22 at ff to +0.96 at ss), so a trim alone can centre the skew over the corners, not null it
at each. The architecture sets no budget on this skew.
