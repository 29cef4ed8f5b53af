# model bench: the pump table's top point reads no up current at ss 0 C

**Seen.** In the clean-clone CI run of 2026-12-21 the model bench at ss 0 C stopped while making its
pump table: "pump current not positive at band 3, Vc 0.4019 V: up -0.00, dn 41.56 uA". So cold_lock
and the model's figures have no value at ss 0 C; the other five runs gave cold_lock_us 0.43-0.96 and
wake_settle_ns 11.4-14.5.

**Cause.** The table's points are vc_floor, the middle and vc_top itself. The upper clamp comparator
blocks up at vc_top by design, and at ss 0 C it trips a little below the ladder's vc_top, so the point
on vc_top sees up gated off. The pump bench takes its points 5 mV inside each end for this reason.

**Fix planned then.** Take the model's pump points 5 mV inside vc_floor and vc_top, as the pump bench
does, and let the fit hold the end values flat to the range's ends.

**Fix (2026-12-21).** The model and loop benches take their pump points 5 mV inside vc_floor and vc_top,
and the fit holds the end values flat out to the clamp levels (a point on the clamp level would read
the gated current). The model's up current at lock at ss, 4.8 GHz was 28 % low with the old top point
(the note on the model's rail mode).
