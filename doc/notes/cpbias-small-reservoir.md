# cpbias: a fast rail servo on small reservoirs loses the pump's figures

**Seen.** With the rail reservoirs at 200 fF and Rz at 30 kOhm (commit c6204dc, the rail servo note's
attempt 1) the rails' common mode settles in 0.13-0.41 ns at the six lock points, but the pump bench
(`signoff sim signoff/haktap.toml pump --corner C`, runs /tmp/rails/pump_tt1, pump_ff1, pump_ss1)
reads a mismatch of 4.97 % at tt (3.89 before) and 10.2 % at ff, a lock offset of 1.15 and 1.55 ps
(0.84 at tt before), clamp errors of 17.1 mV at tt and 23.7 mV at ff (9.1 at tt before), and at ss it
aborts at band 7.

**Cause.** The servo's gm is fixed by the power share (cpbias draws 0.187 mW of its 0.2 mW at tt), so
the 1/e time and the step a pump pulse takes from its rail are traded one for the other: their product
is the pulse's charge over gm_eff. A 60 ps pulse of 45-110 uA takes 10-25 mV from a 0.25 pF rail, the
currents fall with their headroom at different rates up and down, and the pump table and the mismatch
follow. Held up, the rail also keeps the pump's full current into the clamp, where the 1 pF rail used to
sag, so the clamp comparators' own delay shows.

**Fix.** None kept: the branch's cpbias is the present one. The rail servo note lists what remains
(more power for the servo, a switched feed of each rail while its switch is on, a current-steering
pump).
