# pump bench on real drive: its first decks cost too much and read the overlap before it settled

**Seen.** The first `bench/pump.sp` driven by the detector (`pfd` from two phase buffers into 40 fF
lanes, clocks of 15 ps edges through 300 Ohm, vcp on loopcap) ran one 30 ns transient a band and Vc
point at 1 ps steps: 82 CPU-seconds for its first 6 ns at tt, so about 7 minutes a point and 40 for the
bench. A second deck (4 points, 2 ps steps, lead segments of 8 then 5 cycles) took 11.9 CPU-minutes at
tt (`build/r4/pump_tt_b`, a run of the earlier session, not kept, as are the other `build/r4` runs this
note names before "What moved at tt" without a commit) and read the lock offset on the loop capacitor right after a 60 ps dn train:
-0.78 ps at band 0's floor against +0.33 ps in a third deck (`build/r4/pump_tt_c`) that read it after a
zero-lead start.

**Cause.** Cost: the deck holds cpbias, loopcap, the detector and two phase buffers, about 330 BSIM-CMG
devices; at tt a time step cost 3.4 ms of model evaluation at 2.7 iterations a step, so the cost is the
run's length in steps (the note "loop bench: the block tables at first took several times their 3
CPU-minutes" measured the same per-device cost). Reading: the overlap replica's servo and the pump rails
carry the history of the cycles before. A run of 80 cycles at zero lead on the loop capacitor at band 0's
floor (scratch copy of the run folder, `build/r4/scr/long_b0lo.sp`, 2 ps steps) read the net overlap
charge a cycle as -3.8, +4.2, +10.0, +13.5 and then 14.3-14.7 aC in blocks of four cycles from the
detector's first: the servo settles in about 16 cycles, and a sustained dn lead before it leaves the
rails low for longer.

**Fix.** One transient a point: the detector's 8-cycle count, then zero lead for 28 cycles on the loop
capacitor (the lock offset read over the last 8, after 20), then vcp held for 4 cycles of zero lead and
four leads of 4 cycles each (+20, +60, -20, -60 ps). Two points a band (the range's ends, 5 mV inside)
in bands 0 and 7, the middle of the range left out for run time; 2.5 ps maximum step. 11.0
CPU-minutes at tt on the old machine (`build/r4/pump_tt` of the earlier session), 5.2 on this one
(`build/r4/pump_tt`, runs of commit b38f412 of branch real-drive).

**Seen next.** At ss the first clamp runs never released the detector: ref stopped after its 8th edge
(for the lower clamp) and the detector acts from the 10th at ss (`first_edge_2g4 = 10`, detector bench,
`build/r4/det_ss`; the same in `build/r4/detector_ss` of commit 6aa5b7d), so dn never rose and vcp stayed 55.8 mV above vc_floor (`build/r4/pump_ss_d`); the
flags `clamp_*_held` also looked from 4 ns, before that first cycle. **Fix.** ref stops after its 10th
edge, and the flags look from 5 ns.

**Seen next: no operating point at ff.** At ff every analysis of the deck failed its operating point
(gmin stepping, source stepping and the transient op: "Transient op failed, timestep too small", a run
of the earlier session, not kept), so the bench printed nothing there. **Cause.** The detector: the
same deck without it (its outputs tied to their idle levels) converged in 2 s, and with it the
operating point failed with its awake high or low, with node sets on its latches, with `rshunt=1e12`
and with KLU (scratch copies of that run, not kept). Why its edge cells and counter defeat every
homotopy at ff and not at tt or ss was not found. Starting from zero with `uic`, as the detector bench
does, leaves cpbias's rails and servo still moving after 8 ns at ff. **Fix.** The detector is off at
each operating point: its supply is a source of its own that rises from 0 V over the first 20 ps, and
its four outputs are held at their idle levels (up and dn at 0 V, upb and dnb at vdd) through 1 Ohm
switches that open at 0.2 ns, before awake rises at 0.3 ns and long before the detector's first
cycle. Each operating point is then the converging one of cpbias and loopcap with idle switches, and
each transient starts from it as before, so no node voltages need carrying into `.ic` (the loop
bench's way, which a plain deck can't script). The ff run now completes, in 5.2 CPU-minutes (`build/r4/pump_ff`, runs of
commit b38f412 of branch real-drive; 5.0 in the run of commit 6aa5b7d, `build/r4/superseded/pump_ff`).
At its operating points the unpowered detector's output devices draw some 0.65 mA through the 1 Ohm
holds at ff (scratch `build/r4/scr/ffop.sp`), which leaves upb and dnb 0.3 mV below vdd; cpbias's
switches stay off. **What moved at tt.** Nothing that the bench prints beyond its fourth digit: the
same deck before the change (a scratch copy of the run of commit 6aa5b7d, `build/r4/superseded/pump_tt`,
with the detector on vdd, its operating points, clamp runs and bias pole only, `build/r4/scr/pump_tt_old`)
read
i_vcp_guard_na 0.1794 against 0.1797, i_vcp_standby_na 0.93886 against 0.93898, clamp_lo_err_mv 2.3902
against 2.3903 and the same clamp_hi_err_mv and bias_tau_ns; the lock points read +10.39, -49.56, +30.21
and -63.00 aC, against +10.4, -49.6, +30.2 and -63.0 before the change (from a run of the earlier
session, not kept),
so lock_offset_ps 0.710 and lock_offset_held_ps 0.930 are unchanged.

**Seen next: the lower clamp read before vcp reached vc_floor.** The runs of commit 6aa5b7d read
clamp_lo_err_mv 2.39 at tt and -4.95 at ss (vcp still 4.9 mV above the floor), cl_lo never seen at
either (`build/r4/superseded/pump_tt`, `pump_ss`). **Cause.** On the detector's drive dn turns on only
at fb's edge after ref's tenth, near 4.7 ns, and vcp, falling from mid-range while the pump current
shrinks near the floor, crosses vc_floor near 7.7 ns at tt: in a scratch copy of that run
(`build/r4/scr/clamp_tt`, 14 ns) vcp reads 0.3064 V at 7.5 ns and 0.3023 V at 8.0 ns, cl_lo rises near
8.2 ns and vcp then rests at 0.3020 V, 3.1 mV below vc_floor (0.3051 V). The reading at 7.95 ns caught
vcp still falling and the flag not yet up. **Fix.** Both clamp runs last 13 ns and are read at 12.95 ns
(commit b38f412).

**Not fixed: the held currents read the rails' memory.** On real drive pump_mismatch_pct reads
26.2 / 12.8 / 25.6 % at tt / ss / ff and q20_mismatch_pct 12.0 / 17.5 / 19.1 % (`build/r4/pump_tt`, `pump_ss`, `pump_ff`, runs of
commit b38f412), against 3.9 / 5.0 / 3.3 % and 8.7 / 9.5 / 7.2 % from the bench of commit 65b684a (ideal pulses of 6 ps edges,
one up and one dn pulse of 20 and of 60 ps apart, the same circuits; scratch copies
`build/r4/scr/pump_ideal_tt`, `_ss`, `_ff`). **Cause.** The four lead segments of four cycles each
(+20, +60, -20, -60 ps) leave the pump rails no time to settle, and each segment starts from the one
before. A scratch copy of the tt run at band 0's floor (`build/r4/scr/cycles_tt`) read the charge a
cycle through the hold source as 2521, 2423, 2371 and 2356 aC over the +60 ps segment and -2309,
-2133, -2005 and -1916 aC over the -60 ps one, vbnn rising 7 mV over the latter: the rails' common
mode follows a sustained lead (the pending list's rails-second-mode), so the currents are differences
of charges on a moving baseline, more the rails' memory than the switches' mismatch. A deck with one
lead of each kind, each followed by seven cycles of zero lead, its charge summed over the lead and
its recovery (`build/r4/scr/newlead_tt`, band 0's floor at tt), read 13.0 % and 5.3 % there against
26.2 % and 0.2 %, but its zero-lead baseline still drifted 2 aC a cycle (the overlap servo settling
again after the hold closes) and the recovery after a 60 ps lead was not over in seven cycles (-3.7 to
+24 aC a cycle against about 20 at rest). Taking each lead's own cycle alone against the two cycles
just before it, the same scratch run gives 924 and -861 aC for the 20 ps leads and 2659 and -2461 aC
for the 60 ps ones: about 43.4 and 40.0 uA, 8 % apart, and 7 % between the 20 ps charges, against
44.6 and 44.6 uA (0.1 %) on ideal drive at the same point; what is left between the two drives there
was not separated. **Open.** A real-drive current needs a settled baseline
(some 16 more held cycles a point, about a third more run time) or a second run a point without the
lead; not done yet, so the bench's lead segments stand as they were. Until then
the currents' and one 20 ps pulse's mismatch are taken with ideal drive (the bench of commit 65b684a),
and the real-drive figures are printed beside them.

