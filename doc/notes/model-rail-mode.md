# model: the pump rails' slow mode, carried by a rail state

**Seen.** In the clean-clone CI run model_agreement read 23.6 % (tt, 3.2 GHz), 48.9 % (tt, 4.8 GHz),
51.8 % (ss, 3.2 GHz) and 66.1 % (ss, 4.8 GHz) against its 20 % limit. The transistors' 1/e time was
2.40-5.40 ns and the model's 1.23-2.60 ns. The four figures come back exactly when the run's tables are
fitted again and the model's step is run from the same band and preset, with the loop run's own tau
measure on both traces.

**Cause.** The model took the pump currents from a table measured with vcp held, so it had one mode. In
the transistors the rails vbnp and vbnn follow vcp only through the rail servo (the note "loop: with 1 pF
rail reservoirs the pump's gain collapses while Vc moves"). A block bench (bench/rails.py: three cpbias
in band 0, vcp from a source stepped 6 mV at a quarter of the range, the pump pulsing every 0.5 ns with
both pulses on for 17 ps, one copy with up leading 40 ps, one with down leading 40 ps) shows three
things.

1. The rails' common mode comes back to 1/e of a vcp step in 1.31 ns at tt and 2.68 ns at ss, then
   overshoots by about a third of the step and rings. A second-order fit of the same step gives a
   direct path of 1.75 ns and an integrating path of 0.74 rad/ns at tt (4.50 ns and 0.39 rad/ns at ss).
2. Each pump current moves with its own headroom. Up's share is 16.0 /V at tt and 16.6 /V at ss,
   about one over its 60 mV headroom, as a switch in triode should have. Down's is 15.5 /V at tt but
   only 9.2 /V at ss.
3. Each pulse's charge steps its rail by q/C_r, with C_r = 1.29 pF at tt and 1.47 pF at ss (the 1 pF
   reservoir and the switches on it). When the loop moves Vc, that charge comes out of the rails too.

Also, the pump table's top point sat on vc_top, where the upper clamp gates up off; at ss, 4.8 GHz (lock
at 0.360 V) this put the model's up current 28 % low (37.2 against 51.7 uA). The pump bench now takes
its points 5 mV inside the clamp levels, and the fit holds the end values flat out to them.

**The model.** The rails' common mode vr and the servo's integral wr are states beside Vc and the bias
node (the architecture, section 5), with i the pump's current into the loop capacitor:

    vr' = (Vc - vr) / tau_r + wr - i / (2 C_r),    wr' = wn^2 (Vc - vr)
    I_up(Vc) (1 + k_up (vr - Vc)),    I_dn(Vc) (1 - k_dn (vr - Vc))

and the overlap's net current is q_ovl/reset plus the same two shares. Each step advances the two
states exactly (a 2 by 2 matrix exponential, Vc ramping over the step). With k_up = k_dn = 0, the
default when blocks.csv has no rail rows, the model is the old one.

**Attempts.** All four runs, tables of the CI run with the rail rows of bench/rails.py at the corner (tt
rows for both tt runs, ss rows for both ss runs). Figures are step_err_pct with the pump table measured
5 mV inside the clamp levels; in brackets with the CI run's pump table.

| attempt | change | tt 3.2 | tt 4.8 | ss 3.2 | ss 4.8 |
|---|---|---|---|---|---|
| none | rails follow Vc | 23.5 (23.6) | 48.8 (48.9) | 51.8 (51.8) | 52.4 (66.1) |
| 1 | first-order vr of the measured 1/e time, k_up and k_dn | 6.6 (6.6) | 21.4 (21.5) | 35.1 (35.2) | 20.9 (45.3) |
| 2 | second-order servo of the fitted paths, k_up and k_dn | 10.7 (10.7) | 29.3 (29.4) | 38.1 (38.1) | 27.6 (46.8) |
| 3 | attempt 1 and the rails' reservoir C_r | 4.2 (4.3) | 17.2 (17.3) | 32.7 (32.7) | 15.8 (41.5) |

The second-order servo is closer to the bench's step but returns the rails sooner than the first-order
one of the same 1/e time, so the model settles faster than the transistors again. The rail bench runs
are in build/rails/r_tt_c and r_ss_c, the pump tables 5 mV inside in r_tt_pump and r_ss_pump, the
tables in tables_new and tables_oldpump, and each attempt's params and model traces in att_newpump3 and
att_oldpump3.

**Result.** The fit takes attempt 3. Three of the four runs meet the 20 % row offline (4.2, 17.2 and
15.8 %); ss at 3.2 GHz reads 32.7 %, against 51.8 % before. The rail deck costs 0.35-0.46 CPU minutes.
In the model, cold lock is unchanged at ss (0.430 us); wake settling at ss grows from 14.5 to 18.9 ns
at 3.2 GHz and from 9.2 to 17.2 ns at 4.8 GHz, the same slow mode seen after wake.

**Open.** At ss, 3.2 GHz the transistors still settle 1.5 times slower. In their first three cycles vcp moves
2.0 mV a cycle while the error falls from 56 to 38 ps, where the pump table gives 3.6-4.4 mV a cycle;
the rails' measured lag and drain explain only part of that. The core run also starts with vcp 13-16 mV below the preset (at
t = 0, from .ic), so its step is 53-67 ps against the model's 12-17 ps; starting the model from the
core's Vc at the detector's release does not close the gap (ss 3.2 GHz 32 %, tt 4.8 GHz 33 %). The rail
bench pulses at 2 GHz, between the loop's 1.6 and 2.4 GHz references; whether the rails' figures move
with the reference was not checked.

**KLU on the rail deck (2026-12-21).** In the first clean-clone CI run with the rail deck, the model
run at ff 105 C spent 22 CPU-minutes on it: KLU crawled and then failed ("failed with KLU, run again
with the default solver"), and the default solver then ran the same deck in 28 s. At tt and ss KLU took
23 s against the default solver's 28 s. The deck now runs with the default solver everywhere.
