# Wire load doubled: the bias's operating point failed in two block decks

**Seen (2026-12-21, whole signoff run with `-D cwire=0.3e-15` on commit 70a7ccd).** The loop run at tt,
3.2 GHz stopped in its preset deck (cpbias and loopcap at an operating point, vcp held at 0.3267 V):
"DC solution failed", gmin and source stepping failed, "Transient op failed ... trouble with node bp".
The model run at ff 105 C stopped in the rails deck (three cpbias, a transient): "initial timepoint:
trouble with node bpo". Neither deck had failed at the nominal wire load.

**Cause.** Newton's first steps from zero put the bias's diodes and the rail servo far from their
state and the iteration ran to NaN; only ngspice's last resort, a transient to the operating point, had
found it, and the capacitances that one sees include the wire. A deck run alone with the wire doubled
failed the same way; the failure does not depend on the wire but on where the bias starts.

**Fix.** Both decks are run once more, on failure, with a nodeset near where cpbias settles at its vcp:
bn at vc (its diode matches the replica), bp at vdd - vc, the rails vc +- 35 mV and the string's middle
at vc (`bias_nodeset` in `bench/deck.py`). The failed preset deck converged with it at once
(bn 0.3175 V, bp 0.3513 V, vbnp 0.3680 V) and the failed rails deck ran to its end. A deck that runs
without the nodeset is untouched, so the nominal figures do not move.

**Since (2026-12-21, the nominal run of `make wireload` on the scaled cell).** The rails deck failed
the same way at the nominal wire load, at ff 105 C and at one other corner, and ran with the nodeset.
That run was voided all the same: the retry's line quoted ngspice's "Error: ..." text, and signoff
reads such a line in a command's output as the bench's own error, so 14 runs gave no value although
each had gone on to its figures. The retry now prints only which deck failed and how it is run again.

**Since (the phase-spacing issue, clean-clone CI run of commit 026a710).** With the shared-rail cell's
cpbias (longer bias diodes and the internal copy bni) the model bench's hold-leakage deck failed at ss
(both loop points at ss and the model at ss 105 C): three operating points in one deck, vcap held at
vc_floor, the middle and vc_top through loopcap in standby, and the third, at vc_top, ended "Transient op
failed ... trouble with node vcph". In standby vcp floats between the open hold switch and the stopped
pump, held only by leakage, and Newton's start from the previous point did not reach it. The deck is now
one deck a level, each run once more on failure with a nodeset of vcp at that level; alone at ss
105 C the failed point then converged at once (vcp 0.4094 V against vcap 0.4024 V, 27 pA). The bias
nodeset also starts bni at vc, and its note on bn says the cells' longer diode sits a little above vc.
