# vcmon: offset inside a quarter of the guard without more kickback

**Seen.** R3-4 and R3-10. The StrongARM had 1-fin inputs straight on vcp: about 14 mV of offset sigma
from 10 mV per device, against a guard of 15 % of the range (17-19 mV), and splitting its inputs for
a smaller offset multiplies the kickback into vcp, which the loop turns into jitter (Kdl times it).

**Fix.** Each comparator now sees vcp through a continuous preamp: an NMOS pair of 40 fins a side on
100 kohm loads, so no load device adds mismatch and the load drop tracks the reference resistor. Its
gain of about 7 divides the StrongARM's offset. vcp meets only the preamp's gates. 12 fF on each
preamp output swallows the StrongARM's kick at the clock edges, so what reaches vcp through the pair's
drain capacitance stays near 0.1 mV; the outputs settle in about 1.2 ns, well within the half cycle
before an edge. The thresholds now come from cpbias's ladder; vcmon's own 400 kohm ladder is gone.

The pair was written as 40 one-fin devices a side and the StrongARM's inputs as two one-fin devices a
side, and the bench drew an offset for each line. The 2.2 mV sigma claimed for the pair and the
figures below counted those parallel parts as separate devices. In silicon each side is one device
and draws one 10 mV offset (R5-1), so the pair alone gives about 14 mV.

**Attempts** (8 parts of 10 mV delvtrand per device line, parallel parts drawn apart; offset sigma
lo / hi against guard/4):

| design | run | sigma lo / hi | kick |
|---|---|---|---|
| 32 fins a side, gain 5, 10 fF | own deck, tt, sgauss draws | 2.34 / 3.95 mV, against 4.46 | 0.075 mV |
| 32 fins a side, gain 7 | own deck, tt, same draws | 1.89 / 3.73 mV | 0.085 mV |
| 40 fins a side, gain 7, 12 fF | `signoff sim signoff/haktap.toml vcmon --corner tt` | 2.72 / 5.55 mV, against 4.46 | 0.099 mV |
| the same | `signoff sim signoff/haktap.toml vcmon --corner ss` | 2.92 / 6.67 mV, against 4.24 | 0.062 mV |
| the same | `signoff sim signoff/haktap.toml vcmon --corner ff` | 2.62 / 9.29 mV, against 4.69 | 0.151 mV |

The first two rows drew with ngspice's sgauss; the last two with numpy default_rng 1 to 8, one draw a
line. The ff figure of 9.29 mV was also cut by the bench's search span (vcmon-offset-search-span.md):
the same deck with a span of +-96 mV gave 2.62 / 10.28 mV (old circuit and draws, ff, plain ngspice on
signoff's ff header, 2026-12-22).

**R5-1.** circuit/vcmon.sp now writes each preamp side as one 40-fin device and each StrongARM input
as one 2-fin device, the same currents (at tt the bench's part 1 gave the same crossing times and
75.35 ps on the old and the new netlist, 2026-12-22), and vcmon_in8 is gone. The bench draws one
offset a device: tools/vcmon_draws.py writes part k's draws with mismatch.draw(k, key) for each
one-device group of the deck's own bias and comparator pair (32 devices and 32 lines a comparator;
the old netlist had 112 lines). Figures from `signoff sim signoff/haktap.toml vcmon --corner C` on
2026-12-22 (runs in /tmp/vcmon_r51/run_C, search span +-192 mV):

| corner | sigma lo / hi | guard/4 | worst seed, hi | kick | decision |
|---|---|---|---|---|---|
| tt | 16.19 / 37.29 mV | 4.46 mV | -100.8 mV | 0.099 mV | 75.35 ps |
| ss | 16.49 / 28.71 mV | 4.24 mV | -75.2 mV | 0.062 mV | 106.82 ps |
| ff | 16.11 / 50.99 mV | 4.69 mV | -139.8 mV | 0.151 mV | 57.13 ps |

**Still open** (the design is left as it is; a later issue recovers the offset). One comparator's
offsets follow a linear sum of single-device sensitivities (own deck, tt, 10 mV on one device at a
time): the input pair 1.0 mV/mV, the StrongARM's inputs 0.14, its cross-coupled pairs 0.02-0.07, every
other device 0.01 or less. So the lo comparator's 16 mV is the pair's own draw (14 mV expected), and
the hi comparator's seeds match the sum within 1.2 mV but for seed 1. There the tail's draw (+33 mV)
and the bias diode's (-18 mV) cut the preamp's tail current, which sets its gain in weak inversion,
so the StrongARM's input draws (31 mV apart) pass almost undivided: -101 mV at tt, -34 mV without the
bias diode's draw, -13 mV without the tail's, -44 mV without the StrongARM input's (own deck, tt,
search span +-300 mV). A device draws 10 mV whatever its size, so the pair's own 14 mV is three times
a quarter of the guard: only an offset that is cancelled (R3-10) meets it, and the preamp's gain wants
a tail current that the bias's and the tail's draws cannot take away.
