# vcmon: the bench stalled, and its first mismatch draws were garbled

**Seen.** The old two-copy vcmon bench ran more than 16 CPU-minutes at tt without finishing
(`signoff sim signoff/haktap.toml vcmon --corner tt`, stopped). A 1.5 ns deck of one new vcmon took
50,000 iterations for 1,341 time points. With a 5 ps maximum step the transient aborted ("timestep
too small") at clock edges where a comparator's input was within about 0.05 mV of its trip point.
Then signoff refused the first mismatch version: "bench/vcmon.sp has setseed".

**Cause.** With the default abstol of 1 pA the BSIM-CMG devices' terminal currents never met the
current test while nothing moved, so every point took the iteration limit. Near a trip point the
StrongARM balances on its saddle; steps of 5 ps carried it to states from which Newton could not
return. And signoff draws the samples of a row itself, so a deck may not reseed.

**Fix.** `abstol=1e-11` (4-6 iterations a point), Gear integration with steps of at most 2 ps (every
offset from 0 to 0.05 mV then decides). The 8 mismatched parts live in a second netlist of the same
deck (`.if (part == 1)`, switched by `alterparam` and `reset`), so the 150 MHz run does not carry
their 1,800 devices; their trip points come from 9 halvings of short single-decision runs. The
delvtrand draws are written into the deck as numbers, from numpy's default_rng with seeds 1 to 8.

**Seen next.** The first run with the draws written as numbers gave seed offsets that did not follow
the draws at all (ss, sigma 2.6 mV lo, 4.4 mV hi): a check printed 57 values in a vector of 112.

**Cause.** ngspice's `compose ... values` parses its list as one expression, so `0.0033 -0.013` became
one value, 0.0033 - 0.013.

**Fix.** Negative draws are written in parentheses, and the bench prints no offset sigma unless every
draw vector has its 112 values (`drawsok`).

Since the issue on drawing mismatch once per device (R5-1), the draws are one a device with parallel parts
merged, and `tools/vcmon_draws.py` writes them into the deck (doc/notes/vcmon-offset-guard.md).
