# servo: the actuator's tail current slowed tap 0's rising edges

**Seen.** The first spacing run with the servo in the core (`signoff sim signoff/haktap.toml spacing
--corner ss`, 2026-12-22, the inversion-servo issue's session) locked the nominal part, with no
mismatch, with p0 to p1 and p8 to p9 both 4.9-5.0 ps short and the inversion steps within 0.5 ps: a
nominal worst of 5.0 ps against 0.90 without the servo, more than the row's 4 ps before any mismatch.
Reruns of that deck at the same Vc (in a scratch folder) took the servo apart: with its inputs held
static and the actuator on WS1's outputs the two steps stayed 4.5 ps short; with the actuator's tail off
but its drains on WS1's outputs (their capacitance alone) they were +0.15 ps, as with no servo.

**Cause.** The actuator is an NMOS pair on w1p and w1n with its tail mirrored from bn, about 60 uA at
tt, near a cell's own current. The pair sinks that current from both of WS1's outputs all the time, so
both rise slower and fall faster; WS2 and L0 restore most of it, but tap 0's rising edges on both sides
come about 4.5 ps late against its falling ones. That is the same on p0 and p8, so A - B, all the servo
sees, is blind to it, while the steps out of tap 0 (p0 to p1, p8 to p9) take it whole. The block bench
reads only p0, p7, p8 and p15, so it never showed.

**Fix.** The tail's current is given back to the same two nodes: a quarter-size replica of the tail
(Nkr, on bn) into a PMOS diode (Npr), mirrored twice over into w1p and w1n by two PMOS sources (Nsp,
Nsn), half the tail each. The common-mode current cancels to the mirrors' accuracy while the pair's
differential current, the part that moves the duty, is left alone. On the same deck the two steps came
back to +0.32 ps. The four devices add a quarter of the tail's current (the servo bench's power at tt, 2 GHz, went from 67 to 86 uW
with them and the stronger reset) and 4 fins of gate on bn (in the bias load of the
pump deck and the loop bench). The mirrors' own offsets move tap 0's rising edges on both sides alike,
so they land on p0 to p1 and p8 to p9 with the cells' offsets; the spacing bench draws them with the
rest.
