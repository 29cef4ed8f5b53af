Haktap design review table
==========================

The project's one review table. It has a row for each finding of the design reviews of the plan
(DR-1 to DR-13), the second review (R2-1 to R2-4) and the review of the first transistor loop and of
the revised plan (R3-1 to R3-13), and the review of the corners and wire-load landing and of its fixes
(R4-1 to R4-10), the review of the inversion servo's plan by a reviewer with no part in its design
(S-1 to S-14, doc/inversion-servo.md), and the review of the shared-rail landing (R5-1 to R5-5). Each row gives the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and its state. A state of *shown* means that a bench or run
printed it and it holds; *open* means built and printed but not met, and on ``signoff/pending``;
*not built yet* means that the part that would show it does not exist yet, and is on
``signoff/pending``. Each figure names the run that made it. The states of R4-3, R5-2 and R5-3 were read from
the clean-clone CI run of commit 91688ae named in the README and the block benches' runs on real drive of
the issue on the model as the core runs; those of DR-5, R4-1, R4-7, R5-1, R5-4 and R5-5
from the clean-clone CI run of commit 24541d5 and that issue's block runs;
the others from the clean-clone CI run of commit 09a065e of 2026-12-22, the second on the delay cell with
shared starve rails (the first, of commit c405898, differs only in the loop rows)
(rows, loop, line, model, spacing, flow, standby, noise, logic and faults), from the run of ``make wireload``
on its clone for the wire load, and from the block benches' runs that the README names; a block bench's
figure not rerun on the new cell says so.

.. list-table::
   :header-rows: 1
   :widths: 6 16 20 6 22 18 12

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - DR-1
     - The early sampler compared an edge with itself.
     - At 3.2 GHz band 0 railed 73 ps short and the search never stepped; cal_fail never rose.
     - high
     - early is d9b sampled at p0 rising, late is d8 sampled at p1 rising; the model derives both from modelled edge times.
     - Detector bench (early and late at both signs); logic bench cases loss_jump_slow and loss_jump_fast (each sampler at both signs).
     - shown: detector bench early and late right at both signs (every corner and the crossings); logic bench loss_jump_slow and loss_jump_fast pass (this session's logic bench run).
   * - DR-2
     - The band search decided on a window wider than the band step.
     - At 4.0 GHz band 1 railed 21 ps short inside the window and locked with a 21 ps error.
     - high
     - Bands step on vc_lo from the clocked window comparator after SETTLE; lock only in an accepted band.
     - Logic bench: 14 band-edge cases, 3 % either side of every edge (right band, final error under 3 ps).
     - shown: logic bench, all 14 band-edge cases pass on the tt tables.
   * - DR-3
     - Nothing held Vc at the long-delay end.
     - The loop could starve the cells below the characterised range and lock where the model has no data.
     - medium
     - cpbias gates the pump at vc_floor and vc_top; the line bench characterises that range; the model refuses a Vc outside its table.
     - Line bench prints vc_floor_v and vc_top_v; pump bench clamp test; the model exits 3 on a Vc outside its table (tests/test_model.py).
     - shown: the line bench prints its range; the model bench's line table reaches 15 mV below vc_floor, where a wake step can leave vcap; the model refuses a Vc outside its table and a band left out of it (exit 3, tests/test_model.py); the pump's clamps stop vcp within 1.9-4.1 mV of vc_floor but pass vc_top by 7.5-12.5 mV (open, budget-clamp-top).
   * - DR-4
     - Temperature drift after lock runs Vc off its band.
     - Locked at 0 C near a band's end, warming to 105 C moves the delay at fixed Vc by 10-25 %.
     - medium
     - Bands overlap by 35 % of the wider span; drift flag and optional hop while locked; drift_ps printed.
     - Line bench drift_ps; logic bench cases drift_nohop, drift_hop_down, drift_hop_up; the model's temperature ramp after lock from the tables at tt 0 and 105 C of one run (logic bench cases ramp_hop_off and ramp_hop_on on tests/cases/ramp_tt).
     - open: drift_ps 1.0-9.3 ps (line bench, the CI run of 2026-12-22; 10.8-11.9 on the cell before the shared rails); the logic's drift and hop cases pass; in the ramp from 0 to 105 C drift rises at 36 C, lock holds without hop (largest phase error 0.105 ps), and with hop the logic steps from band 1 to band 2 and relocks in 29 logic cycles, locked low and the phase off by up to 68 ps meanwhile (the logic bench in the CI run named in the README).
   * - DR-5
     - The spacing budget left out the inversion steps.
     - div2's planned duty error alone gave 4.7 ps of spacing error; the spacing bench bypassed div2.
     - high
     - Duty error at tap 0 kept at 0.3 ps; the spacing bench drives ckin through div2; split devices for averaging, withdrawn by R5-1 (parallel parts are one device).
     - Spacing bench (ss, 8 seeds); line bench duty_err_ps; the loop run prints its 16 spacings.
     - open: phase_spacing 10.48 ps against 4 (spacing bench, ss, the clean-clone CI run of 24541d5, one draw a device); duty_err_ps 0.05-1.91 ps (1.46-1.91 at ss, budget-duty); div2's crossing spread 0.13-0.22 ps sigma (bench spread, this issue's session).
   * - DR-6
     - The bias filter added a pole that the loop equation and model ignored.
     - At ff 4.8 GHz a 0.5 ns bias RC makes the transistor tau 35 % longer than the model's.
     - medium
     - Bias pole at most 0.25 ns; the model carries the bias node behind its pole.
     - Pump bench bias_tau_ns; model_agreement (loop bench) at every corner and both frequencies.
     - shown: bias_tau_ns 0.12-0.22 ns at every corner and temperature (model bench, the CI run of 2026-12-22, with the thirteen cells' legs as the load; the note on the model bench's bias load); the model carries the bias node and now the pump rails' common mode; model_agreement 9.4-17.8 % at every loop run (the CI run of 2026-12-22, the shared-rail cell; 0.5-11.6 % on the cell before); 25.4 % at tt, 4.8 GHz with the wire doubled in the earlier run of ``make wireload`` (wireload-model_agreement).
   * - DR-7
     - The dummy T9 had nothing on its output.
     - T9 switched faster than the other cells and moved both inversion steps by 1-2 ps.
     - high
     - T9 drives a load stage DL and a phbuf pair into 40 fF like every tap.
     - Loop run's 16 spacings; the planted fault that drops DL was replaced by a div2 slip, since DL left out would rerun the costliest rows (R4-4).
     - shown in the core (DL after T9, equal loads); the loop run prints its 16 spacings, the worst 0.56-1.60 ps off T/16 (the CI run of 2026-12-22; the nominal inversion step and the cell's duty error).
   * - DR-8
     - Phase nets were misnamed at the detector end.
     - ph8 was given to both inverted tap 0 and tap 8.
     - low
     - Lane outputs p0..p15, dummies d8, d8b, d9, d9b; fb is d8b.
     - The loop run probes each by name.
     - shown: the loop run probes p0..p15 and d8b by name.
   * - DR-9
     - The wake sequence did not close its budget.
     - At ff 105 C, 3.2 GHz about 60 ns passed before the detector acted; vcp floated while the bias read it.
     - high
     - awake opens the hold switch, bias and div2 at once; the detector waits 8 reference cycles; only the hold switch touches vcap.
     - Hold bench with cpbias in standby (leakage, droop, wake step); model wake run (wake_settle_ns); logic bench standby cases.
     - open: leakage 0.042 nA and droop 3.1 mV over 10 us at ff 105 C meet their budgets; the net wake step 8.3-11.8 mV misses 5 mV (hold bench, 320 fF) (budget-wake-step); wake_settle_ns 13.9-21.4 ns at every model run, 17.0 at ff 105 C (the CI run of 2026-12-22); logic standby cases pass.
   * - DR-10
     - Power-up with stby high left the logic without a clock.
     - awake stayed low with asleep powering up at 1, so a synchronous reset never acted.
     - high
     - Reset asserts asynchronously and awake includes !rst_n.
     - Icarus reset test (reset_unknown, run by the logic bench): stby high, unknown start, clock through a gated behavioural divider.
     - shown: reset_unknown = 0 (logic bench); a copy with awake lacking !rst_n gives 60 (the logic work's own trial).
   * - DR-11
     - Rails symmetric about Vc leave little headroom at 0.665 V.
     - Current mismatch of order 30 % gives about 6 ps of static phase error.
     - medium
     - Identical transmission-gate switches at the same terminal voltages; mismatch budget 5 %.
     - Pump bench pump_mismatch_pct at every corner.
     - open: pump_mismatch_pct 3.8 / 4.2 / 5.1 % at ff / tt / ss; the charge of one 20 ps pulse differs 7.5-9.6 % (budget-pump-mismatch).
   * - DR-12
     - The transistor loop and CI did not fit their time.
     - About 1,500 devices at 1 ps steps for 145 cycles: 40-50 minutes a corner.
     - medium
     - Preset 10-20 ps off lock, trimmed settling, dummies as capacitors plus one input stage.
     - The README's run-time table from CI's own log.
     - shown: the six loop runs took 42.5 CPU-minutes, 5.5-8.8 each, and the whole run with the faults 117.1 against 200 (README run-time table, the CI run of 2026-12-22); earlier runs of the same loop bench read 42.9-111.
   * - DR-13
     - The planted hold-switch fault might not fail its row.
     - Recovery is logarithmic in the error, so a plain hold device might still return in time.
     - medium
     - The faults check decides; if it does not fail, another slip that moves a model row is planted.
     - signoff's faults check: hold_switch_plain at standby_return, and div2_restart_parity_lost beside it.
     - open: the plain hold switch is not caught: it leaks +25 nA at ff 105 C, the model refuses the Vc it leaves, and no figure is a crash (haktap:faults:hold_switch_plain); div2_restart_parity_lost moves standby_return through the model to 1200 ns and is caught (the CI runs of 2026-12-21 and 2026-12-22; the note on the plain hold switch fault).
   * - R2-1
     - A sampler setup time near T/16 makes late read 1 in perfect lock.
     - ss, 4.8 GHz: d8 falls 26 ps before p1 rises.
     - high
     - late goes through the kit flop's fast decision path; the model takes early and late from edge times less the benched decision offsets.
     - Detector bench sampler_offset_ps at every corner; the model reads early_offset_ps and late_offset_ps from blocks.csv.
     - shown: late decides 7-12 ps and early -1 to -2 ps before the clock (detector bench and crossings); the model reads both offsets from blocks.csv.
   * - R2-2
     - locked stays high when Vc sits on a clamp.
     - A railed loop with a lasting phase error reads as locked.
     - high
     - A clamp flag held for LOSS_N cycles clears locked and sets lost; in search it fails the band. An in-window cycle with a clamp flag held ends the lock run, so locked stays low while the flag is held.
     - Logic bench cases loss_clamp, loss_clamp_held_lo and loss_clamp_held_hi; pump bench clamp test (flags high at each level).
     - shown in the logic: loss_clamp and both held cases pass (the clean-clone CI run of de9f8d5); the flags rise at each clamp at tt, ss, ff (pump bench); at ss 0 C cl_lo never rises (crossing-clamp-lo-cold).
   * - R2-3
     - After standby div2 can restart inverted against its former ckin/2 grid.
     - An odd count of held ckin periods moves every phase by half a period.
     - high
     - A free-running parity divider runs through standby and div2 restarts in step with it; the model measures the wake phase against the old grid.
     - Wake bench (odd and even hold counts); logic bench case standby_div2_slip_seen.
     - shown: parity_odd_ok and parity_even_ok = 1 at tt, ss, ff (wake bench); standby_div2_slip_seen passes in the logic bench.
   * - R2-4
     - Standby droop can read as drift on wake and hop a band.
     - vcmon decides about 15 cycles after wake, before the loop has taken back the droop.
     - medium
     - vc_lo and vc_hi are ignored for drift and hop for WAKE_N cycles after wake, their synchronisers flushed.
     - Logic bench cases wake_guard_lo and wake_guard_hi with hop set.
     - shown: wake_guard_lo and wake_guard_hi pass (logic bench, made-up droop tables).
   * - R3-1
     - A band gap makes the loop lock far off at ss 3.2 GHz, and the loop run hid it.
     - Band 2 reaches only 335 ps at vc_top against 312.5 ps; the loop run fell back to band 1 at the vc_lo threshold.
     - high
     - Each band tunes 1.45x over the clamped range with a near-constant band ratio; the loop run uses the band the search would take and fails where none reaches.
     - Line bench band_overlap at every corner and temperature; loop run without a fallback band; logic bench band-edge cases.
     - shown: band_overlap 39-64 % at every corner and temperature, each band tuning at least 1.57x (line bench, the CI run of 2026-12-22, the shared-rail cell); the loop run takes the band the search would take with no fallback; logic bench band-edge cases pass.
   * - R3-2
     - The heavy bands stop toggling at ss near the floor of the range.
     - At 2 GHz band 7 near vc_floor at ss no longer completes an edge in 250 ps.
     - high
     - Each band is benched at the reference that it serves, the long end at 1.6 GHz.
     - Line bench band_high at ss 0 and 105 C.
     - shown: band_high 756.7 ps at ss 105 C and 1108 ps at ss 0 C, band 7 at vc_floor driven at 1.6 GHz and toggling over the whole range (line bench, the CI run of 2026-12-22).
   * - R3-3
     - The short inversion steps are 7/8 of the static phase error, and the pump's overlap charge sets it.
     - At 2.6 ps of static phase error the inversion steps lose 2.3 ps of the 4 ps spacing row.
     - high
     - Null the charge delivered during overlap; static phase error budget 0.7 ps.
     - Pump bench net overlap charge over the range at every corner; loop run spe_ps; spacing bench.
     - open: the loop's static phase error is 0.026-0.131 ps at every corner (the CI run of 2026-12-22), with about 0.2 ps of it uncertain at ff from the step size; the pump alone leaves 0.72-0.79 ps (budget-pump-overlap); the spacing row still misses for mismatch (DR-5).
   * - R3-4
     - The window comparator's offset is as large as its guard.
     - 1-fin StrongARM inputs give about 14 mV sigma against a 17-19 mV guard.
     - high
     - Offset sigma at most a quarter of the guard without more kickback; the wider range widens the guard; the settling count after wake.
     - vcmon bench over 8 fixed seeds (offset sigma against the guard); logic bench wake cases.
     - open: offset sigma meets a quarter of the guard at the vc_lo threshold (2.6-2.9 mV) but not at vc_hi (5.55-9.29 mV against 4.2-4.7), vcmon bench, 8 seeds (budget-vcmon-offset).
   * - R3-5
     - The clamps move vcp in standby and give way in operation.
     - In standby the lower clamp pulled vcp from 0.27 to 0.579 V; in operation vcp ran to 0.18 V.
     - high
     - Every clamp leaves vcp alone in standby; vcp held within 5 mV of each clamp level by gating the pump.
     - Hold bench with cpbias in standby; pump bench clamp test.
     - open: loopcap now holds vcp at vcap in standby, so cpbias no longer moves it; the clamps hold within 5 mV of vc_floor (1.9-4.1 mV, but at ss the floor flag does not rise) and not of vc_top (7.5-12.5 mV); the net wake step is 8.3-11.8 mV at ff 105 C (budget-clamp-top, budget-clamp-lo-flag, budget-wake-step).
   * - R3-6
     - The duty figure at p0 disagrees with the loop, and no measurement had a test.
     - duty_err_ps of 2.6-7.0 ps would shorten an inversion step by 1.3-3.5 ps, which the loop did not show.
     - medium
     - Short tests for every measurement of a command bench; the duty measure examined.
     - tests/ (make unit, run by make test before signoff); the line note on the duty measure.
     - shown: the short tests in tests/ run by make test before signoff, the loop's settling measure (measure.step_tau) among them; the duty figure was the measure (the p0 high time carried the pull-up and pull-down width difference; rising edges give the line bench's duty_err_ps, the line duty-measure note).
   * - R3-7
     - CI will not fit 120 minutes on a 2-core machine.
     - Three benches already took 178 CPU-minutes.
     - high
     - At most 200 CPU-minutes in all, split by bench.
     - The README's run-time table from CI's own log.
     - shown: 117.1 CPU-minutes in the CI run of 2026-12-22 named in the README, the noise bench (10.2), flow, standby deck and faults' reruns included, against 200 (README run-time table); 113.3-118.7 in the clean-clone runs of the issue before, and without the noise bench 157.6 and 126.9 in the two before those, and 169-222 without the flow, standby and faults in earlier runs, so a noisy run may still come near 200.
   * - R3-8
     - Bias resistors too large to build.
     - 20 MOhm clamp feeds, an 800 kOhm follower bias and a 400 kOhm ladder.
     - medium
     - Bias from mirrors; no ideal resistor over 100 kOhm.
     - Netlist reading: no resistor over 100 kOhm in circuit/.
     - shown: no resistor over 100 kOhm in circuit/ (read in an earlier issue's session: the largest are 100 kOhm in cpbias and vcmon, 115 kOhm with the ss corner's 15 % spread).
   * - R3-9
     - Follower clamps biased in uA pull on vcp inside the range.
     - A follower giving 13 uA at the guard means the loop never locks.
     - high
     - Clamp by gating the pump with a continuous comparator at each level.
     - Pump bench current drawn from vcp at the guards; loop run spe_ps.
     - shown: the current drawn from vcp at the guards is 0.015-0.061 nA (pump bench); the clamps gate the switches.
   * - R3-10
     - Splitting the window comparator's inputs multiplies its kickback into jitter.
     - Nine fins an input raise the kickback to about 4 mV, about 4 ps of jitter.
     - high
     - The comparators see vcp through a continuous buffer, or cancel their offset; kickback at most 0.2 mV.
     - vcmon bench kick_mv at every corner; loop run dj_pp_ps.
     - shown: kick_mv 0.062-0.151 mV at tt, ss, ff (vcmon bench); dj_pp_ps 0.091-0.266 ps (loop bench, the CI run of 2026-12-22).
   * - R3-11
     - A DC replica can't null the overlap charge.
     - The net charge during overlap is a switching transient of -19 to -41 aC.
     - high
     - A replica pump pulsed every cycle by AND(up, dn) whose net charge the rail servo integrates to zero.
     - Pump bench net overlap charge at every corner; loop run spe_ps.
     - open: the overlap replica brings the first-cycle 87-169 aC down to 18-31 aC, 0.72-0.79 ps of phase from the pump alone against its 0.3 ps share (budget-pump-overlap).
   * - R3-12
     - The loop gain already spans more than 3:1.
     - a(ff, 3.2 GHz) over a(ss, 4.8 GHz) is about 3.05.
     - medium
     - The pump current steps down with the band code by about the band ratio; a within 0.1-0.3.
     - Loop run prints a at its point; model_agreement at every corner.
     - open: the pump current steps 1.11 a band with the line's Kdl; a = 0.096-0.335 at the loop runs' lock points (the CI run of 2026-12-22), below 0.1 at ss, 4.8 GHz and above 0.3 at ff, 3.2 GHz (budget-loop-gain); model_agreement 9.4-17.8 % at every loop run, with the rails' slow mode in the model.
   * - R3-13
     - The loop bench can't run in 12 CPU-minutes.
     - Six loop runs took 96 CPU-minutes.
     - high
     - Settling trimmed to what a needs; only the bands the search visits measured, in short runs.
     - The README's run-time table from CI's own log.
     - shown: the loop bench measures only what its run uses (every band at the vc_lo threshold, its band over the range, the pump in its band, no standby or samplers) and settles for what a needs with a floor of 20 cycles; its six runs took 42.5 CPU-minutes, 5.5-8.8 each, inside the architecture's 12 a point (README run-time table, the CI run of 2026-12-22); earlier runs of the same bench read 42.9-111 in all.
   * - R4-1
     - The phase-spacing row misses by 5x, from the cell's structure rather than the loop.
     - Each side of a cell has its own starve devices, so p7 to p8 collects every cell's rise-fall difference: the worst of 8 seeds is 20.6 ps against 4.
     - high
     - Shared starve rails a cell, long legs at a high overdrive, and an inversion servo that equalises p7 to p8 with p15 to p0 through tap 0's duty (the phase-spacing issue).
     - Spacing bench (8 seeds, ss); a one-device sensitivity sweep of the new cell; line bench band rows; the loop run's 16 spacings.
     - open: the shared-rail cell is in (one pull-up and one pull-down rail device a cell): worst_ps 10.48 ps with one draw a device (the clean-clone CI run of 24541d5; 8.49 ps with its legs drawn apart); the one-device sweep (make sens CORNER=ss, this issue's session) gives the rails 1.63 and 0.92 ps and p7 to p8 0.11-0.14 ps a rail, so a rail's offset moves both edge trains alike; the servo is built as a block, not in the core (inversion-servo); the loop runs' 16 spacings 0.56-1.60 ps off T/16.
   * - R4-2
     - The Vc reset was a guess in the model and too short in the logic.
     - The reset's 1/e time measured 14.5 / 19.6 / 10.3 ns at tt / ss / ff against two logic cycles of VCRST, 13.3 ns at 4.8 GHz; the model took 25 kOhm times C.
     - high
     - The ladder carries 50 uA and the reset gate is a 16-fin lvt gate, so five time constants fit the two cycles; VCRST ends on its count, never on clamp_hi; the model bench measures the time and the fit refuses tables without it (the note on the Vc reset path).
     - Model bench vcrst_tau_ns and vcrst_short_pct at every corner and temperature; logic bench slow_reset cases (the slowest reset two cycles allow, 2.67 ns); cold_lock at every corner.
     - shown: vcrst_tau_ns 1.41 / 1.90-1.91 / 1.02-1.03 ns at tt / ss / ff, vcrst_short_pct at most 0.057 % (model bench, the CI run); the five slow_reset cases pass with each reset within 1 % of the range of vc_top and cold lock within 1.25 us; cold_lock 0.39-0.90 us against 2.5 (model bench, the CI run of 2026-12-22).
   * - R4-3
     - Block budgets come from ideal drives.
     - The pump bench's lock_offset (0.72-0.79 ps) disagrees with the loop's static phase error (0.005-0.023 ps), and nothing says which to believe.
     - medium
     - Every block bench drives its block from its real previous stage and loads it with its next stage: the pump from the detector, whose ref and fb come from phase buffers into their lanes, with vcp on the loop capacitor; the detector into cpbias's switch drivers; phbuf on a line tap at the band's edge rate; vcmon on cpbias's vcp and taps, clocked by div16 from div2. A figure that only an ideal drive gives says so (the issue on the model as the core runs).
     - ``make pump``, ``make detector``, ``make phbuf`` and ``make vcmon`` at tt, ss and ff; the loop's spe_ps beside the pump's lock_offset_ps (the overlap note).
     - shown: the four benches ran on real drive at tt, ss and ff (runs of b38f412, 6aa5b7d and b99623e in the session of the issue on the model as the core runs; the note on block benches on real drive). lock_offset_ps reads 0.71 / 0.87 / 0.47 ps, the worst of bands 0 and 7 at the range's ends, where the overlap charge is largest; at the loop's own 4.8 GHz lock points the same deck reads 0.05 / 0.26-0.31 / 0.02-0.03 ps, beside the loop's 0.004-0.151 ps, and the overlap servo needs some 16 cycles that the old trains did not give it (the overlap note). Still on ideal drive, each said so in the README: the pump's current and 20 ps charge mismatch (the real-drive lead segments read the rails' memory, open in the note on the pump bench), the bias pole, the samplers and vcmon's offset.
   * - R4-4
     - The planned circuit fault would rerun the costliest rows.
     - DL left out reruns the loop or the spacing bench, about 100 CPU-minutes.
     - high
     - Each fault aimed at the shortest bench whose row it fails: div2's parity divider slip at divider_toggle, div2's restart parity at standby_return (one model run), the band search at the logic bench, the flow's hold slips at flow_hold.
     - signoff's faults check in CI; the README's run-time table from CI's own log, the faults' reruns included.
     - shown: four of six faults caught in the CI run (divider_toggle 0 GHz, standby_return 1200 ns through the model, logic_bench 14 failures, flow_hold -0.117 ns); hold_switch_plain and flow_no_hold_margin not caught, listed with their reasons; the faults' reruns took 18.4 CPU-minutes and the whole run 117.1 (the CI run of 2026-12-22, README run-time table).
   * - R4-5
     - The model disagrees with the transistors where the loop locks just above a band's guard.
     - With the wire doubled tt 4.8 GHz locks band 0 just above vc_lo, and the model settles 25.4 % faster than the transistors.
     - medium
     - Band weights that keep every CI lock point inside a band's middle at both loads, or the rails fitted near the guards (the phase-spacing issue).
     - make wireload (model_agreement at 0.3 fF).
     - open: with the model's tables from the core's environment (R5-2) the lock points sit inside their bands at both loads, but ``make wireload`` on the clone of the clean-clone CI run of 91688ae reads 20.75 % at ss 4.8 GHz with the wire doubled, where the loop locks band 0 at 0.334 V, 27 mV above its guard, and the model settles faster than the transistors (wireload-model_agreement on ``signoff/pending``, R5-2's); 19.93 % at ff 4.8 GHz in the run of 41f82f4.
   * - R4-6
     - A resistor ring on the lane buffers averages almost nothing.
     - Neighbouring edges of 12 ps at 31 ps spacing barely overlap, so each neighbour moves a node by about 4 %; frozen in standby the ring draws about 55 uW.
     - medium
     - The ring stays out of the design; ref comes from p0.
     - None needed while it is out of the design.
     - shown: no ring in circuit/ (read in the session of the flow and faults issue, and again in the phase-spacing issue's session, which kept it out).
   * - R4-7
     - The first spacing budget did not add up.
     - The worst of 128 draws is a tail, not 3 sigma: at 1.1 ps sigma one seed set in five misses 4 ps.
     - high
     - Ordinary step sigma at most 0.95 ps and an inversion servo with a residual sigma at most 0.5 ps (the phase-spacing issue).
     - Spacing bench with each seed's worst, p7 to p8 and the other steps' rms.
     - open: with the servo in the core the worst is an ordinary step, 6.60 ps, the other fourteen steps 2.73 ps rms and p7 to p8 2.07 ps rms over the 8 seeds (spacing bench, the clean-clone CI run named in the README); the ordinary step's sigma is 3.00 ps by the one-device sweep against 0.95. The ordinary-step issue's three attempts on the rails' gain per gate volt (doc/notes/dcell-gain-per-gate-volt.md) took the sweep to 1.90, 1.96 and 2.23 ps, and none kept the bands' cover at both wire loads with 35 % overlap and band 7's edge at ss 0 C (the best, attempt 3, read band_low 208.9 ps at ss 0 C with the wire doubled); the product cell is unchanged.
   * - R4-8
     - Shared starve rails move the band ends.
     - Band 7 comes out about 1.25x slower at the same Vc and the widest band step about 1.44.
     - medium
     - Band weights set again with the cell, taken only when all eight bands hold at ss 0 and 105 C and ff 105 C at both wire loads (the phase-spacing issue).
     - Line bench at every corner and temperature; make wireload.
     - shown: the shared-rail cell holds every band row at ss 0 and 105 C and ff 105 C at both wire loads (line bench in the CI run of 2026-12-22 and its ``make wireload``: band_low at most 141.2 / 170.0 ps, band_high at least 335.9 / 338.8 ps at ff 105 C, overlap at least 39.3 / 50.8 %; the note on shared starve rails); the shared node ran band 0 faster at low current rather than band 7 slower, and band 7's margin at ff 105 C is 2.4 % (the note on margins under a fifth).
   * - R4-9
     - Split devices would double the CI run.
     - A cell split to the first budget needs about 86 devices, some 340 CPU-minutes against 200 (estimate).
     - high
     - Long legs before more legs; split only where the sweep shows it pays; the servo takes the inversion steps (the phase-spacing issue).
     - The README's run-time table from CI's own log.
     - open: the shared-rail cell has 20 devices against 18 and splits only the legs (three a rail, where the sweep showed a 6-fin starve at 1.27-1.67 ps) and the phase buffers' first stage (its pull-down 0.62 ps); the whole CI run read 117.1 CPU-minutes, the line bench 13.4 against 13.5 and the spacing bench 6.7 (README run-time table, the CI run of 2026-12-22; 116.5 and 16.3 in the run of c405898); the ordinary steps would need about five times the devices for their budget, which the run time can't carry (the spacing split-devices note).
   * - R4-10
     - Ending the Vc reset on clamp_hi is a coin toss.
     - vcp approaches vc_top from below, so the flag rises only in parts whose comparator offset is negative.
     - high
     - The reset ends on a count; its path is made faster so that two cycles hold five time constants (R4-2).
     - Model bench vcrst_tau_ns; logic bench slow_reset cases; cold_lock at every corner.
     - shown: VCRST ends on its count of two cycles (rtl/haktap_ctrl.sv, read in the session of the flow and faults issue), never on clamp_hi; figures as R4-2.
   * - S-1
     - The servo's integrator leaks, so its loop has a finite gain.
     - The bridge's top and bottom nodes swap between tp and tn every cycle and carry charge C (tp - tn) across Cs: a reviewer's deck at ss held at +-0.1 V left 18.8-25 aC a cycle (0.19-0.28 fF), a residual of 24-32 % of each part's error, about 1 ps against 0.5; the lead's prototype read 0.49-0.70 fF whatever the sources' length.
     - high
     - Leak budgeted at a tenth of the loop's charge gain I K or less: 1-fin switches on the bridge nodes, about 40 uA of pump current, a weak-inversion actuator pair for a large K; the block bench prints the leak and the residual fraction.
     - Servo block bench (servo_leak_ff, servo_residual_pct) at tt, ss, ff.
     - shown in the block and in the core: the leak is 8.3 / 10.2 / 8.1 % of the loop's charge gain at tt / ss / ff (bench servo at tt, ss, ff in the servo issue's session, the core's form; K 332-354 ps/V); the servo is in haktap_core.
   * - S-2
     - The sensing gates alone exceed the servo's offset budget.
     - An AND-NOT gate of single 2-3 fin devices moved the pulse width 0.05-0.29 ps a device at ss 105 C: 0.60 ps a pulse, 0.85 ps for A - B; the lead's prototype read 0.85 ps sigma over 8 seeds of the servo's devices.
     - high
     - A per-group offset budget (gates 0.3, switches and drivers 0.2, leak 0.25 ps); input devices split, switches driven by their own inverters; chopping the gates' roles every logic cycle if splitting can't reach it.
     - Servo block bench servo_offset_sigma_ps (8 seeds); spacing bench with the servo.
     - open: offset sigma 0.74 / 0.96 / 0.59 ps at tt / ss / ff (bench servo at tt, ss, ff in the servo issue's session, the core's form) against 0.35 ps; chopping built and benched on the block (branch servo-chop, doc/notes/servo-chopping.md) read 0.29 / 0.42 / 0.31 ps, ss still missed, and is not in the core (budget-servo-offset).
   * - S-3
     - The plan counted only the switches' channel charge.
     - A switch's threshold offset moves its on and off instants at the driver's slew: 0.07-0.15 ps a switch in the reviewer's deck, against 0.05 ps in the first plan.
     - medium
     - Switch timing counted in the offset budget with its driver.
     - As S-2.
     - open: switch timing counted in the bench's offsets; as S-2 (budget-servo-offset).
   * - S-4
     - No headroom for +-0.33 V of tp - tn.
     - At K 30 ps/V the range needs +-0.33 V; the sink-held common mode sits near 0.32 V at ss 105 C, so the high node would reach 0.49 V of 0.665 V and the low node would starve the sink; the ss 0 C decks at +0.2 V did not converge.
     - high
     - K_(A-B) of 120 ps/V or more so the range stays inside +-0.1 V; the common mode from an lvt sink pair; the bench runs the range's ends at ss 0 and 105 C.
     - Servo block bench servo_range_ps at ss 0 and 105 C.
     - shown in the block: the range +33.1 to +33.9 / -31.0 to -32.0 ps at +-0.085-0.090 V, the pump's charge gain 100-105 % of its middle value at the ends, the common mode 0.42-0.47 V (bench servo at tt, ss, ff in the servo issue's session, the core's form).
   * - S-5
     - Standby can't hold tp - tn and the common mode runs to a rail.
     - At ff 105 C the differential leakage of 2-fin switches on tp and tn is 4.7 nA (slvt), 0.76 (lvt), 0.12 (rvt), 0.024 nA (sram): 780, 127, 20 and 4 mV on 30 fF in 10 us, against about 1 mV for a 0.05 ps budget.
     - high
     - sram bridge and reset switches; the drift printed at ff 105 C as ps of A - B; what is lost recovers at a_s after wake, and the model carries that recovery.
     - Servo block bench servo_drift_ps; model wake with the servo.
     - shown: an enable in the sink's source lets bot float in standby; drift over 10 us -0.010 / -0.049 / -0.009 ps at tt / ss / ff against 0.05 (bench servo at tt, ss, ff in the servo issue's session, the core's form); the model carries the drift (servo_drift_*_ps_per_us, the model bench in the clean-clone CI run of 8c35d7d (README)).
   * - S-6
     - The actuator's current was unbounded and did not follow the cells'.
     - With gates on tp and tn and no tail, a large tp - tn or a rail common mode after standby gives 3-5x the design current against a cell at its toggle margin at ss band 7 vc_floor; a stalled WS1 makes no pulse, so the state could stay stuck.
     - high
     - A pair with its tail mirrored from bn, enabled with the pump, so its current follows the cells' and K scales with the cells' delay.
     - Servo block bench servo_range_ps; a wake from a rail common mode at ss band 7 vc_floor.
     - open: the actuator's tail is on bn and follows the cells' current, cut with bn in standby, not by done (a departure from the fix); its common-mode current, 60 uA at tt, slowed tap 0's rising edges 4.5 ps until a replica gave it back to WS1's outputs (doc/notes/servo-common-mode-sink.md).
   * - S-7
     - The servo's power-up state is undefined.
     - A random tp - tn gives up to +-10 ps of duty, moving d8b up to 10 ps, 10-22 mV of Vc at 450-1000 ps/V, against guards of 17-19 mV: the search's vc_lo decision could be wrong by a guard.
     - high
     - rst_n low shorts tp to tn; the servo's full range moved to d8b is budgeted inside the Vc guards.
     - Model cold lock with the servo's state; logic bench band-edge cases.
     - open: rst is the logic's vcrst, through a 4-fin sram PMOS (the 1-fin sram NMOS took 93 ns to 18.5 us, the model's reset deck), now 0.86-2.5 ns against vcrst's 13-20 ns (the model bench in the clean-clone CI run of 8c35d7d (README)); the model runs cold lock from zero and from the equilibrium, both ends of the range, all at least 60 % inside their limit; the range's pull on d8b is about 16 ps against the 6 ps budgeted (servo-range-pull).
   * - S-8
     - Standby entry and wake would integrate malformed pulses.
     - One half-period pulse at wake is 10 uA x 250 ps / 30 fF, about 83 mV or 2.5 ps of duty; an unpaired pulse about 0.3 ps.
     - high
     - The pump, sources and actuator run on the detector's count of eight reference cycles after awake (the pfd's done, made a port); awake low stops them at once.
     - Servo block bench wake; model wake.
     - shown: the pfd's done is a port and runs the servo's pump, sources and sink; awake low clears it at once; the model counts the eight cycles (the model bench in the clean-clone CI run of 8c35d7d (README)).
   * - S-9
     - The servo's loop-gain bounds were stated wrongly.
     - A - B moves by twice tap 0's duty whatever the line's delay, so the loops are coupled one way only and 'a fifth of a' is no bound; the plan's own numbers gave a_s 0.012-0.03, not 0.02-0.05.
     - low
     - a_s bounded below by wake and cold lock, its spread kept small by the bn-tracking bias (S-6).
     - Servo block bench servo_a_s at tt, ss, ff.
     - shown in the block: a_s 0.027 / 0.016 / 0.044 at tt / ss / ff (bench servo at tt, ss, ff in the servo issue's session, the core's form); 0.019-0.052 over the model bench's corners at 0 and 105 C (the clean-clone CI run of 8c35d7d (README)).
   * - S-10
     - The spacing bench's held-source search is unspecified and costly.
     - It needs a floating source so the common-mode loop runs, steps of 1 ps or less across the pulses, and a two-dimensional step a seed: about +30-60 % on the spacing bench plus 10 % for the servo's devices.
     - medium
     - The cost in the README's run-time table; one free-running seed outside CI (about 300 cycles) matching the held search within 0.1 ps.
     - Spacing bench; the free-running check in the spacing note.
     - shown with one miss: the spacing bench holds tp - tn and steps (Vc, tp - tn) to d8b on p0 and the servo's charge zero (the clean-clone CI run of 8c35d7d (README): every seed within 0.15 ps and 0.10 ps of A - B; 16.7 CPU-minutes against 14.1 for the same bench in the first run of the issue and 27.4 before the servo on a slower machine); the free-running check (`make freerun`, seed 1, 300 cycles) moved a spacing by at most 0.102 ps against 0.1 (servo-freerun).
   * - S-11
     - The servo settles after the main loop reports lock.
     - The servo settles in 100-400 reference cycles, after locked rises following a search, a hop or a wake, so the phases keep moving.
     - medium
     - Cold lock and the hop case defined with the servo settled.
     - Model cold lock and ramp_hop_on with the servo.
     - shown in the model: x within 0.0001 ps of its equilibrium as locked rose in every cold run (doc/notes/model-servo-state.md).
   * - S-12
     - The loop run's preset of tp - tn.
     - A preset at the nominal zero where the true equilibrium is off by the gates' systematic offset drifts in the last 20 cycles and reads as jitter (about 0.15 ps, estimate).
     - low
     - Preset from the held search on the loop deck.
     - Loop run.
     - shown: the loop run reads the servo's zero charge on its own deck after the line has settled from .ic and holds the servo there until then (doc/notes/loop-servo-preset.md); tp - tn then moved 0.55-2.0 mV through the window, DJ 0.08-0.44 ps (the clean-clone CI run of 8c35d7d (README)).
   * - S-13
     - The model needs the servo for two rows.
     - standby_return reads p0 and d8b, and p0 moves with the duty; cold_lock's guard decision moves with the servo's state.
     - medium
     - The model carries the servo's state with a_s and its pull on d8b at wake and cold lock.
     - Model bench cold lock and wake.
     - shown: the model carries x with a_s, its pull on d8b and p0, the reset and the drift; cold_lock 0.43-0.99 us and standby_return 18.23 ns, the worst of both ends of the range (the clean-clone CI run of 8c35d7d (README)).
   * - S-14
     - The servo's loads on the bias and the lanes.
     - A top source on bp adds load and Cgd kicks of about 0.5-1 mV against the 1 mV spike budget; the lane dummies must match the gates' input, about 0.03 ps.
     - low
     - The top source mirrored from bn inside the servo; the servo in the bias-pole and spike benches and in the core's pin-load list.
     - cpbias bias-pole and spike benches; the core's pin loads.
     - shown: the servo's 12 fins on bn are in the bias load of the pump deck (tools/standins.py) and of the loop and model benches' bias pole and preset; its lane pins stand in the core's pin-load list (0.25 / 0.19 fF, every other lane and dummy made up to 1.43 fF).
   * - R5-1
     - One draw per written instance let the way a device is written set its mismatch.
     - Attempt 1 of the spacing split-devices note split starve and inverter devices into 1-fin parts: every nominal figure within 0.01 ps, worst 20.85 to 11.0 ps with the silicon unchanged; ``nfin=1 m=9`` carries the current of ``nfin=9``; with parallel parts merged the review's copy read 17.6 ps on the project's seeds and 11.4 ps on eight unseen ones.
     - high
     - ``bench/mismatch.py`` groups the devices of each drawn block by type, length and their four nets (drain and source either way round, a top-level block's pins by their own names so a bench's tie-offs merge nothing) and draws one offset a group from a stream keyed by the group; the spacing, servo, sensitivity, vcmon and div2-spread benches all use it and print the merged count; the split devices of dcell, phbuf, div2, vcmon and the servo are written as the single devices they are, and no comment claims a matching gain from a split.
     - The module's tests (a device written as lines, as ``m`` and as fins draws once; tests/test_mismatch.py, test_spacing.py, test_servo.py, test_vcmon_draws.py); the rewrite check ``make rewrite CORNER=ss`` (bench/rewrite.py): seed 1 at its own lock on the netlist and on a copy with five devices written as parts.
     - shown: rewrite check in this issue's session, seed 1 on band 1 at 0.3455 V: worst 6.6889 ps on both, 710 devices from 710 and from 757 device lines, largest move 0.0001 ps against 0.01. Every mismatch figure restated under the rule (README, pending): phase_spacing 10.48 ps over 710 devices, the other fourteen steps 2.73 ps rms against 1.73 with parts drawn apart (the clean-clone CI run of 24541d5); servo offset sigma 0.68 / 1.00 / 0.56 ps, vcmon offset sigma lo / hi 16.2 / 37.3, 16.5 / 28.7, 16.1 / 51.0 mV, div2's crossing 0.16 / 0.22 / 0.13 ps, the sweep's ordinary step 3.00 ps (this issue's session's block runs).
   * - R5-2
     - The model's tables misplace the line and its dynamics.
     - At the same band and preset Vc the core's line is 12.9-18.0 ps off half a period while the model starts 3.6-13.7 ps off; model_agreement 9.4-17.8 %, 26.4 % with the wire doubled.
     - high
     - Every line deck holds half the reference period between its edges, the lock search's line runs join the model's table, and the table is moved by the core's own offset at the preset and at the lock; the rail and bias-pole decks run at the lock band, Vc and reference with the detector's reset width; the model's rails carry the rail servo's two fitted paths. The loop run checks the model in the core (the issue on the model as the core runs, doc/notes/model-in-core.md).
     - Loop bench's in-core comparisons at every CI point (tools/loopdetail.py's second table in the README); model_agreement at both wire loads.
     - open: in the clean-clone CI run of 91688ae the model's d8b at the core's lock Vc sits within 0.26 ps of the core's, the line's gain within 2.1 %, the vcp step a cycle within 16 %, and model_agreement reads 0.0-11.9 % (2.4-19.1 % before), over the 10 % aimed at at ss 4.8 and 3.2 GHz (11.1, 11.9 %); model-in-core on ``signoff/pending``. With the wire doubled (``make wireload`` on the clone of that run) 3.5-10.7 % at five points and 20.75 % at ss 4.8 GHz, over the row (wireload-model_agreement on ``signoff/pending``): with the rail servo's two fitted paths the model settles faster than the transistors at eleven of twelve points, with one pole slower at ten, so the rails carry a third, faster pole the model leaves out.
   * - R5-3
     - The loop is not first order, and its gain is judged on the wrong figure.
     - The pump rails' common mode settles with 1/e 1.3 ns at tt and 2.7 ns at ss, about 2x from the loop's 1.45-5.54 ns; Kdl I/C stands 6-54 % above the settling.
     - high
     - The rails' common-mode tau at most a fifth of the loop's; the loop bench prints both figures of a and their ratio, and takes its settling cycles from the slower; the upper bound is judged on the product, the lower bound on the settling.
     - Loop bench (rail_1e_ns, rails_over_loop_tau, loop_gain_a, loop_gain_a_settling, loop_gain_a_ratio); the rail bench at the six lock points (bench/rails.py).
     - open: the rails stay at 0.34-0.54 of the loop's tau and the product stands 13-39 % above the settling (the clean-clone CI run of 91688ae); three recorded attempts on cpbias's rail servo reached 0.13-0.41 ns but each lost the pump bench's figures (doc/notes/cpbias-rail-servo.md); rails-second-mode and budget-loop-gain on ``signoff/pending``, the latter judged as the plan's section 3 says (0.315 product at ff 3.2 GHz, 0.072 settling at ss 4.8 GHz).
   * - R5-4
     - The spacing bench held the nominal part's band for every seed.
     - On eight unseen seeds two locked band 1 at 0.292 and 0.295 V, below the vc_lo threshold (0.3075 V), where the logic would step to band 2.
     - high
     - Each seed takes the band the logic's search takes on its own line (its d8b error at its own vc_lo threshold, down while the lighter band reaches T/2, up while this one doesn't) and locks inside [th_lo, th_hi]; the bench fails where a seed finds no band or locks outside its window.
     - Spacing bench prints each seed's band, lock Vc and window.
     - shown: in the clean-clone CI run of 24541d5 seven seeds take band 1 at 0.308-0.346 V and seed 7, too fast for band 1 at its vc_lo, band 2 at 0.342 V, each inside its window (0.3075-0.3857 V).
   * - R5-5
     - The bias-load helper ignored ``m``, and load stand-ins were hand copies.
     - ``cell_gates`` summed nfin alone; a leg written ``nfin=3 m=4`` would quadruple the gate load on bp and bn unseen; the pump bench's stand-in, ``lphin``, the line bench's ``phin`` and the spacing and noise benches' BUFx2 stand-in were copies.
     - medium
     - ``cell_gates`` reads nfin x m through ``mismatch.device`` and fails on a device or instance line it can't read; the taps' phase-buffer load is built from the netlist's phbuf (its first two stages, ``deck.tap_load``) for the loop script, the noise bench and, through ``tools/standins.py``, the line bench; the pump bench's bias load is written by the same tool from ``deck.bias_load``; the spacing and noise benches and the line bench carry the kit's BUFx2 pair with div16 on q's buffer, as the core does. The servo's devices on bn are counted once it is in the core (the next issue).
     - tests/test_rails.py (``nfin=3 m=4`` counts twelve fins; garbled lines fail), tests/test_standins.py (the committed decks match the netlist; the tap load's stages).
     - shown: the unit tests in the clean-clone CI run of 24541d5; the first CI run of this issue (5c399bc) stopped on a stiff node of the first tap load built from the netlist, since mended (doc/notes/tap-load-stiff-node.md); the model bench's bias pole carries the servo's gates on bn since the servo issue (S-14).
