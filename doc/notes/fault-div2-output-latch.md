# fault: a clock slip in div2's output latches passes the divider row

**Seen.** Two places for the planted div2 slip (the architecture, section 8), each the slave latch
given its master's clock connection, `signoff sim signoff/haktap.toml divider --corner ss` on copies
of commit 5f8237f (this session):

| copy | fmax_ghz, 0 / 105 C | duty_err_ps, 0 / 105 C |
|---|---|---|
| clean | 8 / 8 | 0.15 / 0.10 |
| output slave (s, sb) on the master's clock | 8 / 8 | 1.16 / 2.02 |
| parity divider's slave (psb, ps) on its master's clock | 0 / 0 | not measured |

**Cause.** Since the parity divider (the note on the restart half a period off its old grid), div2's
output latches no longer toggle: they retime the parity divider (d = psb). With both output latches open
together while ck is low, q still follows psb at half the input rate, half an input period later and
with a worse duty. Only the parity divider's latch pair closes the loop that divides, so only its slip
stops div2 dividing by 2. The output slip shows in duty_err_ps alone, a block budget of 0.3 ps (DR-5)
with no row of its own; the spacing row would see it through tap 0's duty, which was not run.

**Fix.** The planted fault is the parity divider's slip (`tests/faults/div2_slave_on_master_phase.patch`):
signoff's faults check on a copy of the tree with the divider and logic benches alone reported it caught
by divider_toggle, 0 GHz at all six corners against at least 5 GHz.
