# standby bench: no operating point for the asleep core, and steps over 5 ps abort

**Seen.** The first standby deck put the supply up at once and asked for the operating point of the
whole core asleep (`signoff sim signoff/haktap.toml standby --corner tt`, on the core before the Vc
reset change). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point all failed ("Transient op failed, timestep too small"), after 5.4 CPU-minutes. Two more attempts
failed the same way, with the node voltages NaN: a `.nodeset` on all 1,559 named nodes, taken from a
3 ns transient of the asleep core (4.2 CPU-minutes), and the same with `rshunt=1e12` (3.2
CPU-minutes). From 0 V with `uic`, the transient aborted ("timestep too small") with steps of at most
20 ps in the 100 ps supply ramp, with a 2 ns and a 20 ns ramp at about 0.8 of the ramp, and with
10 ps steps at 0.87 ns, just after power-up. At most 5 ps it ran 300 ns. On the core after the Vc
reset change (cpbias's ladder at 50 uA) the operating point failed again in the same way (4.8
CPU-minutes), and the final deck with 10 ps steps aborted at 0.31 ns and printed no figures.

**Cause.** Newton, started far from the solution or carried across a long step, leaves the range
where the devices are well behaved and comes back NaN, and no stepping recovers from that. With
steps of 5 ps no node moves far enough in one step. The asleep core has 1,324 devices, among them
bistable latches and nodes held only by leakage.

**Fix.** The bench starts from 0 V: the supplies ramp over the first 100 ps, as in the divider and
wake benches, the transient starts with `uic` from the `.ic` values (div2's latches among them), and
steps are at most 5 ps throughout. Over 3 ns from power-up with the clock running, 5 ps steps gave
38.33 and 35.50 uW in two windows against 38.23 and 35.44 uW with 1 ps steps, 0.3 % apart, in a
quarter of the time. The final bench gives 28.78 uW at tt, and 28.75 uW with 1 ps steps (5.5
CPU-minutes against 1.0-1.3). It costs about 3 CPU-seconds a nanosecond with ckin held and about 7
with it running.
