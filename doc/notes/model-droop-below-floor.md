# model: a lock beside the vc_lo guard leaves the line table after 10 us of standby

**Seen.** Logic bench case `wake_guard_lo` run on the tt stand-in tables, whose hold table carries the
loopcap figures at ff 105 C (0.36 nA, 1 mV net wake step): the loop locks in band 2 at 3.75 GHz input
with Vc at 0.3259 V, 3 mV above the vc_lo threshold (0.3228 V). After 10 us of standby vcap has
drooped to 0.3033 V, and with the wake step to 0.3044 V, below vc_floor (0.3052 V). The model then
refuses the run (`Vc = 0.3044 V is outside the line table`, DR-3): the line has no data there.

**Cause.** The droop, 0.36 nA x 10 us / 160 fF = 22.5 mV, is larger than the guard between vc_floor
and the vc_lo threshold (15 % of a 118 mV range, 17.6 mV). The clamps leave vcap alone in standby
(R3-5), so nothing stops vcap below the clamp level, and the line bench characterises only
[vc_floor, vc_top]. Every lock within 22.5 mV of vc_floor meets this, at 3.2 GHz in tt's band 3 too
if the lock point sits below about 0.327 V.

**Fix (not in the model's files).** Either the droop stays inside the guard (the architecture's
budget allows 37 mV, so the hold leakage would have to fall below about 0.28 nA at ff 105 C with
C x 0.85), or the line bench characterises below vc_floor by the budgeted droop, so that the model
can follow the loop back from there. The model keeps refusing until one of them is done. The logic
bench's two wake-beside-a-guard cases use made-up hold tables (`tests/cases/madeup_droop_dn`,
`madeup_droop_up`, 10 mV of droop each way), since what they test is the logic's settling count after
wake (R2-4); the standby_return row judges the real hold table at ff 105 C.

**Since (2026-12-21).** With the tt tables of a model run in `tests/cases/tt` (net wake step -5.3 to
-9.4 mV over the range) the logic bench's standby_search case stopped the same way: searching, Vc sits
near vc_floor, and the wake step took vcap 7 mV below it (0.2990 V against 0.3056 V). The model bench
now measures the line at one more point, 15 mV below vc_floor, so the model follows the loop back
from there; the logic bench passes on those tables. A droop of the budget's 37 mV below the floor is
still outside the table and refused.
