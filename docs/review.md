# Project review table

One row for each finding of the design review of the plan (DR-1 to DR-13), and for each case of the
second review (R2-1 to R2-4): the test or run in this project that shows it, and its state now.
States: **shown** (a bench or run prints it and it holds), **open** (built and printed, not yet met:
on `signoff/pending`), **not built yet** (the part that would show it does not exist yet: on
`signoff/pending`).

| id | finding (short) | test or run that shows it | state |
|---|---|---|---|
| DR-1 | the early sampler compared an edge with itself | `early` = d9b at p0 rising, `late` = d8 at p1 rising (circuit/haktap_core.sp); detector bench prints early/late at both signs against known offsets; logic bench and model: not built yet | see below |
| DR-2 | band search decided on a window wider than the band step | logic bench and model sweep across band edges | not built yet |
| DR-3 | nothing held Vc at the long-delay end | cpbias clamps vcp to [vc_floor, vc_top] = [0.43, 0.60] x vdd; the line bench prints the range it used (vc_floor_v, vc_top_v) and characterises exactly that range; model refusing a Vc outside its table: not built yet | see below |
| DR-4 | temperature drift after lock runs Vc off its band | line bench `drift_ps` (same Vc at 0 and 105 C); model temperature ramp: not built yet | see below |
| DR-5 | the spacing budget left out the inversion steps | line bench `duty_err_ps` (tap 0 through div2); loop run prints its 16 spacings; spacing bench through div2 with seeds: not built yet | see below |
| DR-6 | the bias filter added a pole | pump bench `bias_tau_ns` (Vc step, bn to 63 %) | see below |
| DR-7 | the dummy T9 had nothing on its output | core: DL after T9, every tap carries one dcell input and one phbuf; loop run's 16 spacings; planted fault dropping DL: not built yet | see below |
| DR-8 | phase nets misnamed at the detector end | core nets p0..p15, d8, d8b, d9, d9b; the loop run probes p0..p15 and d8b by name | shown |
| DR-9 | the wake sequence did not close its budget | hold bench (leakage, wake step) at ff 105 C; model sleep and wake, logic standby cases: not built yet | see below |
| DR-10 | power-up with stby high left the logic without a clock | Icarus reset test | not built yet |
| DR-11 | symmetric rails leave little headroom | pump bench: I_up, I_dn over [vc_floor, vc_top], `pump_mismatch_pct` | see below |
| DR-12 | the transistor loop and CI did not fit their time | loop run: preset 15 ps off lock, 8 + 80 reference cycles, T/200 steps; run-time table in the README | see below |
| DR-13 | the planted hold-switch fault might not fail its row | signoff's faults check | not built yet |
