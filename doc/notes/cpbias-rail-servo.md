# cpbias: the rail servo rang, sat off-balance and let the rails collapse

Three faults of the symmetric rails, met in order (pump bench and the loop run at tt, 4.8 GHz):

1. **Offset.** With a 2-fin slvt top source the OTA had to sit 0.1 V off balance; its gain of about 10
   left vm 10-20 mV away from vcp, so the rails were 20 mV asymmetric and the pump mismatch reached 51 %.
   Fix: the OTA's tail on bn (its current follows I(Vc) like the rail sink) and the top source 4x the
   OTA's mirror diode (rvt, l = 80 nm, 8 fins), so the OTA rests balanced at every Vc: rail asymmetry
   under 2.5 mV at tt.
2. **Ringing.** The rails' common mode is an integrator; with the OTA's output pole at 5 fF the servo
   rang for 15 ns after power-up. Fix: 40 kOhm + 100 fF from the OTA output to vdd (dominant pole plus
   zero); the rails now settle without overshoot.
3. **Collapse.** In the first transistor loop run the rails had 100 fF reservoirs: each up pulse of
   acquisition took about 12 mV from vbnp, faster than the slow servo could return it; vbnp fell below
   vcp, `up` then discharged vcp, and Vc ran to 0.18 V, through the lower clamp. Fix: 1 pF reservoirs,
   six times the loop capacitor, so moving Vc across its whole range moves a rail by a sixth of that.

## The rails' common mode five times faster than the loop (R5-3): three attempts, 2026-12-23

**Aim.** The rails' common mode back to 1/e of a 6 mV vcp step in at most 0.25 ns at ff and tt and
0.5 ns at ss, at the six lock points of the clean-clone CI run (tt 4.8 GHz band 1 Vc 0.334 V, tt 3.2
band 3 0.327, ss 4.8 band 1 0.359, ss 3.2 band 2 0.319, ff 4.8 band 3 0.354, ff 3.2 band 6 0.344), while
the pump bench's mismatch, 20 ps charge mismatch, lock offset, clamp errors and bias spike stay as they
are, and the rails do not collapse.

**Bench.** `bench/rails.py` now takes the band, Vc, the period and the pulse source (ideal pulses, or
the detector itself with its own reset width and edges), and adds a fourth cpbias, the overlap copy on
an unstepped vcp. The 1/e time is read on the stepped copy's common mode less the unstepped one's, on
the whole waveform from the middle of vcp's 20 ps ramp: the pulses' ripple drops out, and a rail that
settles within one period can be timed (the old reading sampled once a period, 0.2 ns after the step at
the earliest). The second-order fit samples that curve five times per 1/e time and falls back to one
real pole where the pair does not settle. `python3 bench/rails.py HEADER NETLIST DIR BAND VC T_REF
ideal|pfd` runs one point. All figures below are from a scratch driver running it at the six points
with headers holding signoff's `.param` lines for each corner (folders under /tmp/rails, named in the
tables), two ngspice at a time.

**Present design (commit 65b684a).** 1/e time in ns:

| run | tt 4.8 | tt 3.2 | ss 4.8 | ss 3.2 | ff 4.8 | ff 3.2 |
|---|---|---|---|---|---|---|
| detector pulses (base) | 1.27 | 1.29 | 2.29 | 2.51 | 0.61 | 0.64 |
| ideal pulses (base_id) | 1.25 | 1.28 | 2.24 | 2.47 | 0.60 | 0.64 |

The detector's pulses change the 1/e time by 2.4 % or less, so the attempts were compared with ideal
pulses (35 s a point against 8-10 CPU-minutes with the detector, whose supply ramp needs a 2 ps
step ceiling). The reservoir the pump's charge comes from reads 0.91-1.47 pF.

With the detector's pulses attempt 1 reads 0.209, 0.216, 0.372 and 0.415 ns (the ff points were not
run for want of time). The shares k_up and k_dn are less sure once the rails are fast: the headroom
moves for one or two periods only, and at 2.4 GHz k_up reads 6.6-7.0 /V with the detector against
16-22 /V with ideal pulses.

**What sets the speed.** Above the servo's zero the loop is OTA gm times Rz times Nrt's gm over the
rails' common-mode capacitance: 0.187 mS x 10 kOhm x 0.638 mS over about 2.5 pF, 0.45e9 rad/s at tt
(op of cpbias at Vc 0.334 V). Og's own capacitance (Nrt's 4.0 fF gate and the OTA's drains) puts a pole
at 1/(Rz C_og), which bounds Rz near 30 kOhm for a crossover of 4e9 rad/s. cpbias draws 268 uA at that
op (0.187 mW of its 0.2 mW share), so the OTA cannot take much more current. With gm fixed, the 1/e
time and a pump pulse's step on its rail trade one for the other: tau times q/C is q/gm_eff.

| attempt | change | tt 4.8 | tt 3.2 | ss 4.8 | ss 3.2 | ff 4.8 | ff 3.2 | folder |
|---|---|---|---|---|---|---|---|---|
| 1 | Crp, Crn 1 pF to 200 fF; Rz 10k to 30k | 0.21 | 0.22 | 0.37 | 0.41 | 0.13 | 0.13 | a1_id |
| 1, detector pulses | as attempt 1 | 0.21 | 0.22 | 0.37 | 0.41 | not run | not run | a1_pfd |
| 2 | Crp, Crn 500 fF; Rz 40k | 0.34 | 0.35 | 0.68 | 0.74 | 0.20 | 0.21 | a2_id |
| 3 | 350 fF; Rz 25k; OTA tail 1.5x, loads 12 fins and Nrt as stacks of four 20 nm gates | 0.39 | 0.40 | 0.83 | 0.86 | 0.22 | 0.24 | a3_id |

Pump bench (`signoff sim signoff/haktap.toml pump --corner C --out /tmp/rails/pump_C<attempt>`; 0 is
the present design):

| run | pump_mismatch_pct | q20_mismatch_pct | lock_offset_ps | clamp_lo / hi err mV | i_pump band 0 uA |
|---|---|---|---|---|---|
| tt 0 | 3.89 | 8.71 | 0.84 | 3.43 / 9.11 | 44.6-89.0 |
| ss 0 | 4.99 | 9.46 | 0.80 | 0.75 / 7.32 (cl_lo not seen) | 32.9-60.5 |
| tt 1 | 4.97 | 8.98 | 1.15 | 8.15 / 17.13 | 37.7-78.9 |
| ss 1 | aborted at band 7, mid-range (transient op failed) | | | 6.83 / not reached | 30.6-57.1 |
| ff 1 | 10.23 | 8.26 | 1.55 | 10.59 / 23.71 | 49.3-108.6 |
| tt 2 | aborted at band 7, vc_top; the other five points 1.74, 7.80, 0.89 | | | 4.98 / 13.20 | 42.9-85.8 |
| ss 2 | aborted at band 7, vc_top; the other five points 1.87, 7.85, 0.74 | | | 4.54 / 9.80 | 32.3-59.4 |

bias_spike_mv read 0.0013 at tt and 0.0019 at ff in attempt 1 (0.0011 at tt before); the aborted runs
print none. The standby current into vcp did not change (1.0 nA at tt, 33.4 nA at ss, as before).

1. **Attempt 1** meets the aim at all six points. It rings at ff (the common mode overshoots by 2.0 mV
   of the 6 mV step at 4.8 GHz, 0.9 mV at tt, none at ss). The pump's charge now steps its rail about
   five times as far: a 60 ps pulse of 45 uA takes about 10 mV from a 0.25 pF rail, so the bench's pump
   current (from the 20 and 60 ps pulses) reads 15 % low, the mismatch rises from 3.89 to 4.97 % at tt
   (band 0 at vc_floor from 0.14 to 4.12 %), the lock offset from 0.84 to 1.15 ps, and the clamp
   errors from 3.4 and 9.1 to 8.2 and 17.1 mV: with the rail held, the pump keeps its full current
   into the clamp, where the 1 pF rail used to sag (vcp then rises faster than the comparator acts).
   At ff the up current stands 6-10 % above the down current at every point (10.2 % at band 7, vc_top,
   against the 5 % of DR-11). In the rail bench the rails kept 23-38 mV of headroom under the 40 ps lead
   pulses at tt 4.8, ss 3.2 and ff 4.8 GHz (no collapse). Closed loop, below. Not kept: it loses the
   mismatch, lock offset and clamp figures, and the pump bench aborts at ss (commit c6204dc holds it,
   the next commit restores the present cpbias).
2. **Attempt 2** halves the rail step (500 fF): the points that ran keep their mismatch, 20 ps
   mismatch and lock offset, but the 1/e time misses the aim at tt and ss (0.34 and 0.74 ns), the
   upper clamp error still grows (13.2 mV at tt), and the pump bench aborts at band 7 at vc_top at both
   corners, so its worst point is not measured. Not kept.
3. **Attempt 3** tried for more OTA gm within the power share: the tail on 6 fins (24.8 uA, 1.31x, since
   the tail enters triode), the loads at 12 fins and the top source, both as stacks of four 20 nm
   gates so the OTA still rests balanced (z 0.19 mV below vcp at tt). cpbias then draws 274 uA (0.192
   mW). The stacked top source has twice the gate capacitance of the 80 nm device (four gates of 1.5
   to 2.2 fF against 4.0 fF) and less gm, so og's pole fell and the servo got slower than attempt 2.
   Not kept; its pump bench was not run.

**Closed loop with attempt 1** (`signoff sim signoff/haktap.toml loop --corner C --at fin=F --out
/tmp/rails/loop_<C><F>_a1`; the settling's a is 1 - exp(-T / tau_transistors), T = 2 / fin):

| point | I (uA) | a, product | tau transistors / model (ns) | a, settling | product / settling | step_err (%) | spe, DJ p-p (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ff 4.8, CI run | 55.6 | 0.281 | 1.55 / 1.60 | 0.236 | 1.19 | 3.0 | 0.094, 0.106 | 7.8 |
| ff 4.8, attempt 1 | 46.0 | 0.233 | 1.50 / 1.77 | 0.242 | 0.96 | 17.9 | 0.144, 0.069 | 14.4 |
| ss 3.2, CI run | 30.2 | 0.161 | 5.76 / 4.66 | 0.103 | 1.57 | 19.1 | 0.059, 0.176 | 11.4 |
| ss 3.2, attempt 1 | 27.7 | 0.147 | 4.16 / 4.56 | 0.140 | 1.05 | 9.7 | 0.022, 0.231 | 20.1 |

Both lock (locked = 1) and the product and the settling agree within 6 %. At ss the transistors settle
28 % faster; at ff they settle 3 % faster and the product falls instead: the pump table's current
comes from 20 and 60 ps pulses, and each now takes its rail down several mV. The rail rows the loop
bench fitted (default point, ideal pulses, band 0) read 0.13 ns at ff and 0.42 ns at ss. Power reads
2.44 and 1.23 mW, as before. cpbias's own devices did not change, so its DC draw is that of the
present design. The model, fitted from the rail bench at its default point, moves the other way at ff:
step_err 17.9 % against 3.0 (model 1.77 ns, transistors 1.50).

**What is left.** With the power share as it stands, a rail five times faster is also a rail that steps
five times as far under each pulse, and the pump's figures follow the step. Three ways out remain
untried: a larger share of power for the servo (about 10 mS of gm_eff holds 1 pF rails at 0.25 ns,
against 1.1 mS now); feeding each rail, while its switch is on, a switched copy of the top source or of
the sink, so that the pulse's charge does not come from the reservoir; or a current-steering pump, in
which the string's half hands its current to the switch. The clamp comparators' delay, hidden so far
by the sagging rail, shows once the rail holds (17 mV at tt, 24 mV at ff, against 5 mV in the
architecture's row; 9.1 mV now).

**Failures met.** The pump bench lost a band-7 operating point with attempts 1 and 2 (note
pump-bench-op-band7), and small reservoirs lost the pump's figures (note cpbias-small-reservoir). The
detector's decks in the rail bench stall at the detector's supply ramp with a time step ceiling of 20 ps
(tt) or 5 ps (ff); 2 ps runs, at about 9 CPU-minutes a point against the ideal pulses' 0.6.
