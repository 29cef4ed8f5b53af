# standby bench: the asleep core takes 50 ns to settle from power-up

**Seen.** From 0 V with ckin held, the asleep core's supply power (tt, 5 ps steps, 300 ns, 14.3
CPU-minutes, on signoff's tt header and netlist) fell from 24.0 uW over its second nanosecond to
14.06 uW at 10 ns, 12.87 at 20 ns, 12.61 at 30 ns and 12.53 at 50 ns, and stayed at 12.527 uW from
70 to 300 ns. The slow node is cpbias's ladder: th_lo stood at 0.40 V at 5 ns, 0.667 V at 20 ns and
0.6996 V at 50 ns, on its way to the supply with a time constant of about 6.8 ns; vcmon's preamps
follow it, since th_lo crosses vcp on the way. At 2.9 CPU-seconds a nanosecond, 50 ns of settling
alone is 2.4 CPU-minutes, over the bench's 2, and a few microseconds with the clock running (about
7 CPU-seconds a nanosecond) are hours.

**Cause.** With bias_en low the ladder's enable is off, so nothing draws current through the ladder and
it floats up to the supply through its resistors, slowed by the capacitance on its taps. Entering
standby from lock it starts from its active levels and takes as long.

**Fix.** The ladder's nodes start at the supply, where standby leaves them, and ckin is held 10 ns while
the rest settles; then 4 periods of entry and two windows of 8 periods each. At tt the held window
reads 12.549 uW against the 12.527 uW settled from 0 V, and the two windows 28.786 and 28.780 uW.

**Longer run (outside CI).** The same deck without the ladder's `.ic`, the clock running from 1 ns for
1 us (tt, signoff's header and netlist, 120 CPU-minutes): the supply power over 50 ns blocks fell from
28.773 uW (50-100 ns) to 28.770 uW (950-1000 ns), and averaged 28.772 uW over 101-551 ns and 28.770 uW
over 551-1001 ns, against the bench's 28.780 uW. vcap moved 0.024 mV over the last 450 ns.
