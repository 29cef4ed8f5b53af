# pump bench: a band-7 operating point lost with the rail servo's new values

**Seen.** In the present design dynamic gmin stepping finds the operating point of every point of the
pump bench (runs /tmp/rails/pump_tt0, pump_ss0). With the rail reservoirs at 200 fF and Rz at 30 kOhm
it fails at ss at band 7, mid-range; with 500 fF and 40 kOhm at tt and ss at band 7, vc_top (runs
/tmp/rails/pump_ss1, pump_tt2, pump_ss2). True gmin stepping, source stepping and the transient
operating point then fail too ("Transient op failed, timestep too small", the trouble named at the
hold switch S1) and the transient aborts; the bench prints no mismatch, lock offset or spike figure.

**Cause.** Not found. The capacitors carry no DC current and Rz none either (ogz hangs on Rz alone at
DC), so the DC problem is the same; what changed is the path Newton takes (the node ogz behind a larger
resistor, the transient operating point on smaller capacitors) from the state the hysteretic hold
switch was left in by the run before.

**Fix.** Not made (bench/pump.sp is outside the rail servo's files, and no design here was kept). A
nodeset of the rails and the string's middle at the held Vc, as `bias_nodeset` gives the loop bench's
decks, is the first thing to try. Any change of cpbias's rail values needs the pump bench at every
corner.
