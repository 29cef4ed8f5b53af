# standby bench: from power-up the asleep core took 50 ns to settle

**Seen.** On the core before the Vc reset change, the asleep core's supply power from 0 V with ckin
held (tt, 5 ps steps, 300 ns, 14.3 CPU-minutes, the deck on signoff's tt header and netlist) fell
from 24.0 uW over its second nanosecond to 12.87 uW at 20 ns and 12.53 uW at 50 ns, and stayed at
12.527 uW to 300 ns. The slow node was cpbias's ladder: th_lo stood at 0.40 V at 5 ns and 0.667 V
at 20 ns, on its way to the supply with a time constant of about 6.8 ns, and vcmon's preamps
followed it, since th_lo crosses vcp on the way. At 3 CPU-seconds a nanosecond, 50 ns of settling
alone was 2.4 CPU-minutes, over the bench's 2, and a few microseconds with the clock running (about
7 CPU-seconds a nanosecond) are hours.

**Cause.** With bias_en low the ladder's enable is off, so no current flows down the ladder and it
floats up to the supply through its resistors, then 56 kOhm at the top, slowed by the capacitance on
its taps.

**Fix.** First, an `.ic` put the ladder's nodes at the supply, where standby leaves them. The Vc reset
change then put the ladder at 50 uA (5.6 kOhm at the top), and the ladder now reaches the supply in
about 5 ns: from 0 V with ckin held the power reads 12.85 uW at 5 ns, 12.540 uW at 10 ns and
12.528 uW at 70 ns (80 ns, 5.0 CPU-minutes). The committed bench keeps the `.ic` (a deck without it was tried but not run in CI); it holds ckin 10 ns, then
runs 4 periods of entry and two windows of 8 periods each: 28.786 and 28.781 uW at tt, the held
window 12.547 uW.

**Longer run (outside CI).** The bench's deck without the `.ic`, with ckin running from 1 ns for 1 us, on the core
after the Vc reset change (tt, signoff's header and netlist, 115 CPU-minutes): the supply power
over 5 ns blocks was 28.863 uW at 5-10 ns and 28.780 uW at 10-15 ns, then over 50 ns blocks it fell
from 28.773 uW (50-100 ns) to 28.771 uW (950-1000 ns). It averaged 28.772 uW over 101-551 ns and
28.771 uW over 551-1001 ns, against the bench's 28.781 uW. vcap drooped 0.05 mV over the microsecond
and vcp moved 0.02 mV over the last 450 ns. A first run of the same length on the core before the
change gave 28.770 uW over 551-1001 ns.
