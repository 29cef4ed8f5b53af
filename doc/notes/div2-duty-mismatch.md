# div2: duty spread under mismatch was 0.5-0.6 ps sigma with 2-fin rvt devices

**Seen.** div2 mismatch deck (build/dev, not a signoff bench): 10 mV sigma delvtrand on every
device, 24 fixed seeds, tt, 4 GHz input. With the edge-setting devices 2-fin rvt (each split in two
1-fin devices): sigma about 0.5 ps of the q-qb crossing duty and 0.6 ps of q's own duty. DR-5 gives
sigma 0.25 ps at tap 0 for div2 and the wave-shaping cells together.

**Cause.** A one-device-at-a-time sweep (+10 mV each) showed the output inverters (0.17-0.20 ps per
device) and the slave's clock devices (0.12-0.17 ps per device) set nearly all of it; the master, the
mux, the keepers and the en flip-flop move an edge by under 0.01 ps each.

**Fix.** Those devices are slvt (more overdrive, so less current change per mV and faster edges) and
each is four parallel 1-fin devices (output inverters 4 fins each way, the slave's input stage 4 fins
a device, c2 4 + 4, c1 2 + 3). Same deck: sigma 0.13 ps (q-qb crossing) and 0.22 ps (q alone) at
tt; at ss 105 C 0.21 ps and 0.33 ps, so q's own duty still misses 0.25 ps there; power
at 4.8 GHz went from 17.5 to 22.6 uW (tt), fmax at ss 105 C from 8 to 10 GHz. The systematic duty
error was re-centred afterwards (see the note on the clock phases).

## What the one-device rule moved (R5-1)

**Seen.** The figures above, and the README's 0.19 / 0.16 ps at tt (the parity divider's work,
doc/notes/div2-wake-parity.md), drew one offset for each 1-fin part. Under R5-1 parallel parts of one
type and length on the same four nets are one device with one offset, so those figures counted the
split devices at a fraction of their variance: four parts drawn apart average to half the sigma of
one device, so each 4-fin group counted at a quarter of its variance, c1's 2-fin PMOS at a half and
its 3-fin NMOS at a third. The old sweep put nearly all of the spread on exactly those devices, so
the split was never the gain it seemed: splitting changes no silicon and no figure.

**Fix.** circuit/div2.sp writes each group as the one device it is (16 groups in 61 of its 167 lines;
now 122 lines for 122 devices, fins summed, no size, net or function changed), each with the reason
for its size beside it. The divider bench is unchanged by it (`signoff sim signoff/haktap.toml divider
--corner tt`, 2026-12-22): fmax 12 GHz at 0 and 105 C before and after, duty_err_ps 0.045632 and
0.18381 before, 0.045628 and 0.18381 after, power 29.83 and 31.725 uW both times. The wake bench reads
the same too (standby 16.246 uW, both parities right, phase errors 0.00005 and 0.0215 ps).

**The spread bench.** `make spread CORNER=..` (bench/spread.py) drives div2 as the core does: ckin
through 300 Ohm with 15 ps edges at 4.8 GHz, q and qb into WS1 (band 1, the band the loop takes at
4.8 GHz at tt and ss; bp and bn from cpbias with vcp at its th_lo) with WS2 as WS1's load, the kit
BUFx2 pair, div16 on q's buffer, 0.5 fF on qb's, the wire load on every net. It draws one offset a
div2 device (bench/mismatch.py), nothing elsewhere, over seeds 1 to 8, and measures the mean of two q
periods from 0.6 ns, where the periods agree within 0.002 ps. Time steps of 0.5 ps: 0.25 ps moved a
seed's q duty by 0.005 ps, 1 ps moved every run by about -0.02 ps alike.

Runs of `signoff sim signoff/haktap.toml spread --corner C --out /tmp/spread/run2_C`, 2026-12-22
(sigma over the 8 seeds; nominal is the run without offsets):

| corner | q duty nominal | q sigma | qb sigma | q - qb crossing sigma | CPU min |
|---|---|---|---|---|---|
| tt, 25 C | +0.154 ps | 0.463 ps | 0.480 ps | 0.164 ps | 5.45 |
| ss, 105 C | +0.311 ps | 0.661 ps | 0.706 ps | 0.224 ps | 5.57 |
| ff, 0 C | +0.050 ps | 0.359 ps | 0.364 ps | 0.127 ps | 5.88 |

The crossing's nominal duty error is -0.0004 ps at each corner. The line's input sees the crossing.
q and qb alone spread about three times as much, often alike: in seeds 4 and 7 both move by +0.35
to +1.36 ps over the corners, a shift common to both outputs (as an offset in the shared clock phases
would give) that the crossing doesn't see.

The true sigma lies between about 0.7 and 1.8 times an 8-seed figure (90 %, chi-square with 7 degrees
of freedom). The same bench before the key change of bench/mismatch.py (058cb11), the same seeds drawn
as other numbers, gave the crossing 0.274, 0.398 and 0.210 ps and q alone 0.278, 0.403 and 0.207 ps
(tt, ss, ff; 5.29, 5.63 and 5.27 CPU min). Pooled over both sets (16 draws a corner) the crossing
reads 0.23 ps at tt, 0.32 ps at ss 105 C and 0.17 ps at ff 0 C. A throw-away run of the same bench at
tt on the div2 before the rewrite, each 1-fin part drawn apart as the old figures did, gave the
crossing 0.164 ps and q 0.273 ps: on 8 seeds the rule's effect is inside the sampling spread, so only
a one-device sweep of div2 in this deck would give a seed-free figure.

**Open.** DR-5 budgets 0.25 ps and section 7 wants 0.15 ps for the inversion steps without the
servo. The crossing meets 0.25 ps on the bench's seeds at every corner but not on the other set at
tt and ss, and pooled it misses at ss 105 C; 0.15 ps is missed at tt and ss on either set. The
inversion servo is what nulls div2's duty at the line (architecture section 2). q's own nominal duty
in the core's load is +0.311 ps at ss 105 C, just over the 0.3 ps systematic budget; the crossing's
is zero.
