# loop run: the transistor loop settles in two modes; the model has one

**Seen.** At tt, 4.8 GHz (band 1, Kdl 783 ps/V, 49.4 uA, 187 fF: a = 0.207 from the block tables) the
core's phase error fell from about 30 to 0.25 ps by cycle 32, rose again to 1.61 ps by cycle 50 and was
still falling slowly at cycle 56, the end of a 57-cycle run. Over its last 20 cycles the static phase
error moved by 0.45 ps (`spe_drift_ps`), and dj_pp_ps read 1.23 ps against 0.23 ps in a 100-cycle run
of the same core. The 1/e time of the transistors' step was 2.24 ns against the model's 1.17 ns
(`step_err_pct` 47.8, against the 20 % row); the model's own tau_ns was 1.44 ns (a = 0.25 a cycle).

**Cause.** A first-order loop of a = 0.2 settles to 0.1 ps in 26 cycles, which is what the run was
trimmed to. The transistor loop also has the slow mode of the pump's rails, which follow vcp only
through the rail servo (doc/notes/loop-rail-tracking.md): the pump's current differs from its held-Vc
value while Vc moves, and the error rings with a period of some 50 cycles. The pump table is measured
with vcp held, so the model sees neither.

**Fix (bench).** The run settles for at least 40 cycles (70 at most), so the 20-cycle window lies past
the slow mode's first swing, and it prints `spe_drift_ps` beside the figures. **Open (cpbias, model):**
the rails' common mode must follow vcp within a cycle or two (DR-6's rule), or the model must carry
the rails' pole; until then model_agreement fails.

**Since (2026-12-21).** Part of the slow settling was the bench's start: the core lost 15 mV of its
preset at t = 0 and began 40-55 ps off lock (the note on the loop preset, second part). With vcp held
through the wait the error starts at the preset's 15-18 ps and the transistors' 1/e time at tt, 4.8 GHz
reads 1.80 ns against 2.40 ns. The model now carries the rails' common mode as a state of its own
(the note on the model's rail mode). The settling floor is 20 cycles, with the detector enabled after 3 cycles of line settling.
