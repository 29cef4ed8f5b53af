# Margins under a fifth of the limit at the nominal wire load

**Seen (the two runs of `make wireload` of 2026-12-21 named in the README, 0.15 and 0.3 fF).** One
binding row with a figure keeps less than 20 % of its limit at the nominal load: band_high at ff 105 C,
368.9 ps against at least 328 (12.5 %), 374.3 ps with the wire doubled (14.1 %). At ff 0 C it keeps 25 %.
The loop_locks rows are 0/1 figures and the logic rows counts held at 0, so their margin is nil by
construction and says nothing. With the wire doubled, band_low at ss 105 C keeps 8.5 % (181.1 ps
against at most 198) and the divider 20 % at ss (6 GHz against 5).

**What sets band_high.** The slowest band, band 7, at the bottom of the clamped control range
(vc_floor) at the fast corner when hot: the starve devices' current there against the cell's own load
and band 7's three capacitors, 5.3 fF a side. Band 0 at the top of Vc at ss 105 C sets band_low from
the other end, and the two pull against each other through the cell's current: a stronger cell widens
band_low and narrows band_high by about the same ratio.

**What would widen it.** Heavier band weights move band 7 alone: from 0.85/1.49/2.92 to 0.89/1.57/3.06
fF band_high at ff 105 C went from 368.9 to 380.4 ps for 0.2 ps more at band 0 at ss 105 C (the note on
the fastest band at ss with the wire doubled). They are bounded from the other side: with 3.06 fF and
the wire doubled, band 7 at the bottom of Vc at ss 0 C no longer gave tap 8 a full edge at 1.6 GHz.
More reach then needs more range rather than more load: a lower vc_floor (more of the starve
current's own tuning, which cpbias's ladder sets, at the cost of headroom for the guard and the clamp
at the bottom of the range), or more bands (a fourth band bit), whose slowest member need not run at
the slow corner's bottom of Vc.

**Since (the phase-spacing issue, the CI run of commit c405898 and its `make wireload`).** On the
shared-rail cell band_high at ff 105 C keeps 335.9 ps (2.4 % of the limit) at the nominal load and
338.8 ps (3.3 %) with the wire doubled. The same bound holds, tighter: the shared node's stored charge
makes band 7 at ss 0 C floor lose its swing at lighter weights than before, and band 7's delay at ff
105 C floor and its swing at ss 0 C floor sat on one line for every keeper, weight and density tried (the
note on shared starve rails); only the cpbias diodes' length against the legs moved the pair. band_low at
ss 0 C with the wire doubled keeps 14.1 %.
