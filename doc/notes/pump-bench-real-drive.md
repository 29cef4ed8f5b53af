# pump bench on real drive: its first decks cost too much and read the overlap before it settled

**Seen.** The first `bench/pump.sp` driven by the detector (`pfd` from two phase buffers into 40 fF
lanes, clocks of 15 ps edges through 300 Ohm, vcp on loopcap) ran one 30 ns transient a band and Vc
point at 1 ps steps: 82 CPU-seconds for its first 6 ns at tt, so about 7 minutes a point and 40 for the
bench. A second deck (4 points, 2 ps steps, lead segments of 8 then 5 cycles) took 11.9 CPU-minutes at
tt (`build/r4/pump_tt_b`) and read the lock offset on the loop capacitor right after a 60 ps dn train:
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
CPU-minutes at tt (`build/r4/pump_tt`).

**Seen next.** At ss the first clamp runs never released the detector: ref stopped after its 8th edge
(for the lower clamp) and the detector acts from the 10th at ss (`first_edge_2g4 = 10`, detector bench,
`build/r4/det_ss`), so dn never rose and vcp stayed 55.8 mV above vc_floor (`build/r4/pump_ss_d`); the
flags `clamp_*_held` also looked from 4 ns, before that first cycle. **Fix.** ref stops after its 10th
edge, and the flags look from 5 ns.

**Not fixed: no operating point at ff.** At ff every analysis of the deck fails its operating point
(gmin stepping, source stepping and the transient op: "Transient op failed, timestep too small",
`build/r4/pump_ff_opfail`), so the bench printed nothing there. Operating points of scratch copies of
that run (`build/r4/fscr`): without the detector (its outputs tied to their idle levels) it converges
in 2 s; with it, it fails with the detector's awake high or low, with node sets on its latches, with
`rshunt=1e12` and with KLU. The detector bench always starts from a supply ramp with `uic` for this
reason, but cpbias's rails and servo from zero node voltages are still moving after 8 ns at ff
(scratch `t_uic.sp`: x at 0.394, 0.376, 0.374, 0.380 V at 5-8 ns against vcp 0.38 V). The next step is
the loop bench's way: an operating point of the deck with the detector left out (an `.if` on a
parameter), its node voltages set as initial conditions of cpbias and loopcap, then each transient from
`uic`. Not done in this session.
