# fault: a plain hold switch makes the model refuse the standby run, and standby_return never fails

**Seen.** The planted slip of the architecture, section 8: loopcap's hold switch as one plain
transmission gate from vcp to vcap (TG1's two slvt devices of 120 fins), with the follower and TG2 to TG4
removed (`tests/faults/hold_switch_plain.patch`). `signoff sim signoff/haktap.toml model --corner ff
--at temp=105` on a copy of commit ac13da9, with and without the patch (this session):

| copy | hold leakage into vcap, floor / middle / top | wake step | model at 3.2 GHz | standby_return |
|---|---|---|---|---|
| clean | -0.009 / -0.045 / -0.086 nA | -8.6 to -11.6 mV | settled 16.99 ns after wake | 16.99 ns |
| patched | +25.6 / +25.4 / +25.0 nA | +9.7 to +10.0 mV | refused: Vc = 1.22 V is outside the line table (DR-3) | not measured |

The bench exits 1 and both model rows are not measured. To signoff's faults check a run without a
figure is a crash, and a crash is no catch. On commit 5f8237f, before the faster Vc reset,
the same patch gave -18.2 nA and the same refusal.

**Cause.** Two things. In standby cpbias pulls vcp away from vcap (the notes on vcp leaking into the
idle rails and on the wake step with cpbias in standby); the stack kept that off vcap through the
follower, while one plain gate passes it: 25 nA for 10 us on 306 fF is some 0.8 V. And inside the line
table the model can't fail the row at all, as the design review's finding DR-13 feared: recovery is
logarithmic in the error. The clean tables of the run above, with the hold table or one block figure
replaced, then fit and model again (3.2 / 4.0 / 4.8 GHz):

| replaced | settled after wake (ns) |
|---|---|
| leakage -1.0 nA everywhere | 21.4 / 18.6 / 15.9 |
| leakage -1.1 nA | refused / 19.1 / refused |
| leakage +2.5 nA | 25.7 / 22.6 / 19.2 |
| leakage +3.0 nA | 27.0 / refused / 20.5 |
| bias pole 5, 10, 20 ns (0.12 ns measured) | 40.1, 87.0, 174.5 at 3.2 GHz |
| pump currents x0.10, x0.08, x0.07 | 90.1 / 72.1 / 63.4; 110.7 / 89.1 / 62.2; 125.7 / 100.6 / 70.5 |
| pump currents x0.06 | no settling at 3.2 and 4.0 GHz (the model exits without a figure) |

So any hold leakage either leaves the row met (under 27 ns) or takes vcap out of the table. Only a slow
bias pole or a pump cut to 7-8 % of its current fails the row with a figure, and neither is a slip the
benches let through: the bias-pole deck refuses a pole that has not settled within its 2.5 ns, and the
pump window is a few percent wide, between a pass and a run without a figure.

**Fix.** The slip stays in as a `[[fault]]` entry, `hold_switch_plain`, and its miss is listed on
`signoff/pending` with this reason; a design is never made weaker so that a fault gets caught. As the
architecture's section 8 asks where the hold switch does not fail its row, another circuit slip that
provably moves a model row is planted beside it: `div2_restart_parity_lost`, div2's input mux taking
both arms from its own toggle path in place of the free-running parity divider (R2-3). The model bench
now takes div2's restart from the wake bench's deck (`div2_slip`), and the model's wake run counts a
phase that never returns as its run after wake less the hold time, 1200 ns, a lower bound. On a copy of
commit 75a56f2 with that patch, `signoff sim signoff/haktap.toml model --corner ff --at temp=105` gave
div2_slip = 1 and standby_return 1200 ns at all three inputs against at most 100 (this session); the
wake bench at tt gave parity_odd_ok = 0, q one ckin period (208.33 ps) off its old grid after the odd
hold. With the same model change the pump cut to 6 % above would now fail with a figure too.
