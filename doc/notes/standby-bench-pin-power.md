# standby bench: the ckin pin read an eighth of its power

**Seen.** The first form of the standby bench took the ckin pin's power as the power that the ckin
source delivers through its 300 Ohm, and read 0.078 uW at tt (the deck on signoff's tt header and
netlist). That is an eighth of C V^2 f for the pin's 0.26 fF (div2's input inverter and the wire) at
0.7 V and 4.8 GHz, 0.61 uW.

**Cause.** The bench's ideal source ramps in 15 ps, against the pin's RC of 0.1 ps, so it charges the
pin almost without loss and takes the stored energy back on the falling edge. A real driver is a
CMOS stage, which draws the pin's charge from its own supply on every rising edge and never gets
it back.

**Fix.** pin_uw is the charge that flows into the pin over the first half of each period (the rise and
the high level), times the supply, averaged over the window: 0.60 uW at tt, 0.61 uW with 1 ps steps.
A second form, the charge of every step with positive current, depended on the step: 0.74 uW with
5 ps steps, 0.61 uW with 1 ps. pin_uw stands beside power_uw, which is the core's own supply alone,
as the standby row asks.
