# flow: the planted fault without the hold margin is not caught for sure

**Seen.** The fault of the specification's section 8 for the layout takes HOLD_SLACK_MARGIN out of
the flow settings (tests/faults/flow_no_hold_margin.patch). On a scratch copy with the patch, the
flow bench gave a worst hold slack of +3.57 ps at the fast corner and +10.46 ps at the slow one, so
`flow_hold` stays met and the fault is not caught (`signoff sim signoff/haktap.toml flow` on the
copy, this issue). With BUFx2 in place of INVx1 as the inputs' driving cell, an earlier form of the
constraints, the same fault gave -0.75 ps and was caught (local run).

**Cause.** Without a margin the flow repairs hold to zero in its own view, at both corners together
and without the check's derate. It repairs in steps of one hold buffer, 11 to 18 ps at the fast
corner, so an endpoint ends anywhere from zero to about a buffer above it. The check's 5 % derate
takes about 5 ps from the worst hold path (27.7 ps without the derate and 22.3 ps with it, in the
committed flow's run). The fault is caught only where the last buffer overshoots by less than that,
which a change of a driving cell already turns around.

**Fix.** None in the flow: it is not made weaker so that its fault gets caught. The committed margin
of 25 ps keeps the check at 22.3 ps. A slip that fails `flow_hold` for sure would have to leave more
than a buffer step unrepaired, such as hold repair left out of the flow. The fault stays in as a
listed miss, and a second layout slip stands beside it, `flow_timing_repair_skipped`: the flow
settings skip the timing repair after the clock tree and after global routing. On a scratch copy with
that patch the flow bench gave a worst hold slack of -0.117 ns (setup +2.251 ns, no route violation,
4.1 CPU-minutes), so flow_hold fails and the check is seen to catch a hold slip.

**Since.** The logic's lock rule after a loss by clamp (the note on the lock flag after a loss by
clamp) changed the synthesised logic, which routes to 920 cells in place of 943. On it the same fault
gives a worst hold slack of -0.66 ps at the fast corner and +6.79 ps at the slow one, so `flow_hold`
fails and the fault is caught (the faults checks of the clean-clone CI runs of 1a1dd89 and de9f8d5). The cause above
still holds: the catch rests on the last hold buffer's overshoot, by less than a picosecond, and any
change to the logic or the flow may turn it again; `flow_timing_repair_skipped` remains the slip that
the check catches for sure.
