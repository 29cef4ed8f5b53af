# cpbias: the Vc reset took 10-20 ns against a VCRST of two logic cycles

**Seen.** The design review's R4-2 estimated the reset's time constant at about 11 ns from the
netlist. A deck of cpbias and loopcap (awake, pump off, vcp held at vc_floor and released as vcrst
rises, the loop capacitor behind the hold stack) measured the 1/e time of vcap toward vc_top at
14.5 ns at tt, 19.6 ns at ss (105 C, passives +15 %) and 10.3 ns at ff (0 C). VCRST lasts two logic
cycles, 13.3 ns at 4.8 GHz input, so each band of the search began with Vc 40-50 % of its step short of
vc_top at ss, and the model took the time as 25 kOhm times the loop capacitance, a number no bench
made.

**Cause.** The ladder that makes vc_top carried 5 uA: 33.6 kOhm at vtop, and the 2-fin rvt reset gate
added about 5 ns more at ss, where its devices see under 0.3 V of overdrive at mid-supply.

**Fix.** The ladder carries 50 uA (every resistor a tenth, the same ratios, so vc_floor, the guards and
vc_top stay where they were within 0.1 mV; its enable device 40 fins for the same drop) and the reset
gate is a 16-fin lvt transmission gate. The same deck then gives 1.40 ns at tt, 1.89 ns at ss and
1.02 ns at ff: five time constants take 9.5 ns at ss, inside the 13.3 ns of VCRST at 4.8 GHz, so the
logic keeps its count of two cycles and ends the reset on that count, never on clamp_hi (R4-10). The
off gate leaks 10-20 pA into vcp at ff 105 C (12 pA before). The cost is 31 uW more while awake
(35 uW in all at tt); the ladder is off in standby.

The plan's other ways were not taken. The pump's up held on through VCRST, stopped by the upper
clamp, would charge 320 fF at 40-90 uA in about a nanosecond, but the clamp comparator's delay lets
vcp pass vc_top (the pump bench's clamp_hi_err_mv is 7.5-12.5 mV at full current), cl_hi then stays
high into SETTLE, where a clamp flag held LOSS_N cycles ends the search in cal_fail, and the drain on
the rails' reservoirs would leave the pump's common mode to recover while the search decides. A count
of five time constants at the old path would need 11 cycles of VCRST, and cold lock in band 7 would
take 1.94 us against 2.5.

**Shown by.** The model bench measures the time at every corner and temperature as vcrst_tau_ns (the
deck `vcrst` of bench/loop.py) and prints vcrst_short_pct, the share of the step still missing after
two cycles at 4.8 GHz; the fit refuses tables without the time, and the model refuses the logic's runs
without it. The logic bench's slow-reset cases run the tt tables with a time of 2.67 ns, the slowest
that two cycles allow, and check that each reset ends within 1 % of the range below vc_top, that the
search takes the band the tables give and that cold lock keeps half its limit.
