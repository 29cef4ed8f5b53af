# Haktap

Haktap is a 16-phase delay-locked loop (DLL) clocking IP for a quad serial-lane receiver, designed on
the ASAP7 predictive FinFET kit at 0.7 V. It halves the lanes' 3.2-4.8 GHz clock to 1.6-2.4 GHz and
gives each lane's phase picker 16 phases, 26-39 ps apart, from an eight-cell current-starved
pseudo-differential delay line locked to half a period. A self-symmetric charge pump whose overlap
charge a pulsed replica nulls, an inversion servo that holds the two inversion steps equal, band calibration over eight switched-load bands by its own logic, lock
and loss detection and a fast-relocking standby complete it. This is a pre-layout design: every analog
block is a hand-written transistor netlist, the logic is SystemVerilog, and a C++ model around the
Verilated logic, fitted from block benches at each corner, runs cold lock, standby and wake.

## Block diagram

```
ckin 3.2-4.8 GHz ─► div2 ─q/qb─► WS1 ─► WS2 ─► L0 ─► L1 ─► … ─► L7 ─► T8 ─► T9 ─► DL (load stage)
                    ▲ awake │                  tap0   tap1      tap7   tap8   tap9
                    │       └─► buffer pair ─► div16 ─► clk_logic (ckin/32: 100-150 MHz)
 taps 0..7 and complements ─► phbuf ─► p0..p15 (lanes, 40 fF each)
 tap 8, tap 9 and complements ─► phbuf ─► d8, d8b, d9, d9b (40 fF dummies)
 pfd: ref = p0, fb = d8b ─ up/dn ─► cpbias (band-stepped pump, overlap replica, clamp comparators) ─ vcp ─► loopcap
 early = d9b sampled at p0↑;  late = d8 sampled at p1↑;  vcmon: vcp against th_lo, th_hi ─► vc_lo, vc_hi
 cpbias clamp flags ─► vcmon ─► clamp_lo, clamp_hi
 logic (rtl/): band[2:0], vcrst, pfd_en, sleep, awake ◄─ early, late, vc_lo, vc_hi, clamp_lo, clamp_hi, stby, rst_n, registers
 inversion servo: p7 to p8 against p15 to p0 ─► WS1's outputs (tap 0's duty); runs on pfd's done, reset by vcrst
```

## Results

Figures from the clean-clone CI run of commit 91688ae on 2026-12-23, in the session of the issue on the
model as the core runs (`bash .ci/run` with an empty HOME, a fresh clone with the shared documents beside
it: `make test`, which runs `signoff run signoff/haktap.toml`, on 8 cores), on schematic netlists at
every corner of the locked limits: tt 0.7 V 25 C, ss 0.665 V 105 C, ff 0.735 V 0 C; the line, divider
and model rows at 0 and 105 C at each, the loop rows at 3.2 and 4.8 GHz input. It took 24 minutes of
wall time and 160.9 CPU-minutes by `tools/runtime.py` (faults 26.1), and ended SIGNOFF OPEN: every
binding row met except phase_spacing, the stretch row random_jitter missed, and four of the six planted
faults caught; phase_spacing, random_jitter and the two faults not caught are on `signoff/pending`. In
this run the model's tables come from the core's own environment and the loop run checks the model in
the core (R5-2): model_agreement reads 0.0-11.9 % against 2.4-19.1 % in the run before (the clean-clone
CI run of 41f82f4), each point's comparison in the loop tables below. Each row per corner with its
margin (the share of the limit left), made by `tools/results.py` from that run's `values.csv`; the rows
with the wire load doubled are under Wire load below. The run-time table below comes from that run too. A last clean-clone CI run on commit fddb7f5 (documents only since 91688ae)
ended the same: exit 0 in 23 minutes, SIGNOFF OPEN, values.csv identical, 153.9 CPU-minutes by
`tools/runtime.py` (faults 20.4), and so did one on commit 5aee08e (the bench scripts' ngspice runner and the
search's band rule each made one piece of code): exit 0 in 25 minutes, values.csv identical, 167.3
CPU-minutes (faults 18.6). A clean-clone CI run on commit de9f8d5, whose logic sets locked again after a
loss by clamp only once the flag is released (Logic, below), ended exit 0 in 24 minutes, SIGNOFF OPEN,
with values.csv identical but for the flow's slack rows on the changed logic (flow_setup 2.205 ns,
flow_hold 0.0219 ns, 920 routed cells) and five of the six planted faults caught, flow_no_hold_margin
among them (Faults, below), in 162.2 CPU-minutes by `tools/runtime.py` (faults 20.7, the model bench
30.6). A clean-clone CI run on commit 122931b (documents only since de9f8d5) ended exit 0 in 26
minutes, SIGNOFF OPEN, with every results row of the datasheet as in the de9f8d5 run, in 181.1
CPU-minutes (faults 19.9, the model bench 34.8). One on commit ee952e6 (a bench constant named since,
the same checks) ended the same in 31 minutes, but in 208.7 CPU-minutes, over the architecture's 200
(faults 32.3, the model bench 38.8, the loop bench 76.3), its benches 176.4 against 161.2 in the
122931b run on the same netlists, the machine's speed; this is on `signoff/pending` (budget-faults-cpu).
`doc/datasheet.md`, made by `make datasheet` from that last run, holds its rows with the ports,
registers, sequences and plots.

| row | corner | limit | figure | margin |
|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 107.7 ps | +46 % |
| band_low | tt temp=105 | at most 198 ps | 108.6 ps | +45 % |
| band_low | ss temp=0 | at most 198 ps | 141.6 ps | +28 % |
| band_low | ss temp=105 | at most 198 ps | 140.1 ps | +29 % |
| band_low | ff temp=0 | at most 198 ps | 86.97 ps | +56 % |
| band_low | ff temp=105 | at most 198 ps | 89.06 ps | +55 % |
| band_high | tt temp=0 | at least 328 ps | 662.7 ps | +102 % |
| band_high | tt temp=105 | at least 328 ps | 495.1 ps | +51 % |
| band_high | ss temp=0 | at least 328 ps | 1108 ps | +238 % |
| band_high | ss temp=105 | at least 328 ps | 757.1 ps | +131 % |
| band_high | ff temp=0 | at least 328 ps | 427.5 ps | +30 % |
| band_high | ff temp=105 | at least 328 ps | 335.7 ps | +2 % |
| band_overlap | tt temp=0 | at least 10 % | 57.77 % | +478 % |
| band_overlap | tt temp=105 | at least 10 % | 45.02 % | +350 % |
| band_overlap | ss temp=0 | at least 10 % | 54.99 % | +450 % |
| band_overlap | ss temp=105 | at least 10 % | 39.37 % | +294 % |
| band_overlap | ff temp=0 | at least 10 % | 63.73 % | +537 % |
| band_overlap | ff temp=105 | at least 10 % | 51.57 % | +416 % |
| divider_toggle | tt temp=0 | at least 5.0 GHz | 12 GHz | +140 % |
| divider_toggle | tt temp=105 | at least 5.0 GHz | 12 GHz | +140 % |
| divider_toggle | ss temp=0 | at least 5.0 GHz | 8 GHz | +60 % |
| divider_toggle | ss temp=105 | at least 5.0 GHz | 8 GHz | +60 % |
| divider_toggle | ff temp=0 | at least 5.0 GHz | 12 GHz | +140 % |
| divider_toggle | ff temp=105 | at least 5.0 GHz | 12 GHz | +140 % |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.007 ps | +100 % |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.01 ps | +100 % |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.101 ps | +97 % |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.101 ps | +97 % |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.146 ps | +95 % |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.128 ps | +96 % |
| phase_spacing | ss | at most 4 ps | 6.601 ps | -65 % |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.088 ps | +96 % |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.181 ps | +91 % |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.164 ps | +92 % |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.121 ps | +94 % |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.116 ps | +94 % |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.091 ps | +95 % |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 % |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 % |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 % |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 % |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 % |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 % |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 % |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 % |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6003 us | +76 % |
| cold_lock | tt temp=105 | at most 2.5 us | 0.7703 us | +69 % |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +83 % |
| cold_lock | ss temp=105 | at most 2.5 us | 0.5203 us | +79 % |
| cold_lock | ff temp=0 | at most 2.5 us | 0.9703 us | +61 % |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9203 us | +63 % |
| standby_return | ff temp=105 | at most 100 ns | 16.36 ns | +84 % |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.956 mW | +51 % |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 2.137 % | +89 % |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 9.346 % | +53 % |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 11.86 % | +41 % |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 11.06 % | +45 % |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 6.914 % | +65 % |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 0.011 % | +100 % |
| random_jitter | tt | at most 0.3 ps | 1.508 ps | -403 % |
| random_jitter | ss | at most 0.3 ps | 1.585 ps | -428 % |
| random_jitter | ff | at most 0.3 ps | 1.301 ps | -334 % |
| standby_power | tt | at most 50 uW | 28.97 uW | +42 % |
| logic_bench | tt | at most 0 | 0 |  |
| logic_reset | tt | at most 0 | 0 |  |
| flow_routed | tt | at most 0 | 0 |  |
| flow_setup | tt | at least 0 ns | 2.234 ns |  |
| flow_hold | tt | at least 0 ns | 0.02226 ns |  |

The stretch row standby_power is met at 28.9 uW (Standby power, below); the stretch row random_jitter is
missed at 1.30-1.58 ps against 0.3, an estimate (Noise, below; listed on `signoff/pending`). The flow rows
are met with no routing violation and positive slack at both corners (Flow, below).

Loop run detail (bench `loop`, the same run; both tables by `tools/loopdetail.py` from its folders): the
band the search would take, the lock point and line gain, the loop gain a both ways (the product
Kdl I / C at that point and 1 - exp(-T / tau) as the transistors settle), the rails' common-mode 1/e time
against the loop's, then the core on transistors from the preset:

| corner, input | band | Vc lock (V) | Kdl (ps/V) | I (uA) | a, product | a, settling | product / settling | rails 1/e (ns) | rails / loop tau | spe (ps) | locked | DJ p-p (ps) | power (mW) | worst spacing error (ps) | core cycles | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 4.8 GHz | 1 | 0.3332 | 1562 | 47.3 | 0.213 | 0.164 | 1.30 | 1.26 | 0.54 | 0.010 | 1 | 0.181 | 1.96 | 0.95 | 57 | 8.0 |
| tt, 3.2 GHz | 3 | 0.3264 | 2653 | 35.0 | 0.267 | 0.227 | 1.18 | 1.29 | 0.53 | 0.007 | 1 | 0.088 | 1.44 | 1.34 | 52 | 10.0 |
| ss, 4.8 GHz | 1 | 0.3584 | 834 | 43.8 | 0.093 | 0.072 | 1.29 | 2.28 | 0.41 | 0.101 | 1 | 0.121 | 1.72 | 0.88 | 93 | 10.8 |
| ss, 3.2 GHz | 2 | 0.3183 | 1939 | 30.0 | 0.148 | 0.107 | 1.39 | 2.49 | 0.45 | 0.101 | 1 | 0.164 | 1.23 | 1.08 | 70 | 12.0 |
| ff, 4.8 GHz | 3 | 0.3538 | 1556 | 55.5 | 0.283 | 0.249 | 1.14 | 0.61 | 0.42 | 0.128 | 1 | 0.091 | 2.44 | 0.96 | 51 | 7.9 |
| ff, 3.2 GHz | 6 | 0.3430 | 2494 | 38.5 | 0.315 | 0.278 | 1.13 | 0.65 | 0.34 | 0.146 | 1 | 0.116 | 1.83 | 1.43 | 49 | 9.9 |

The static phase error is 0.007-0.146 ps, against the architecture's budget of 0.7 ps and the row's 3;
the deterministic jitter is 0.09-0.18 ps p-p. As the plan's section 3 judges the loop gain, the upper
bound on the product and the lower bound on the settling: the product reaches 0.315 at ff, 3.2 GHz,
above 0.3, and the settling is 0.072 at ss, 4.8 GHz, below 0.1, where the lock sits high in band 1 and
Kdl is 834 ps/V (budget-loop-gain on the pending list). The product stands 13-39 % above the settling:
the pump rails' common mode settles in 0.61-2.49 ns, 0.34-0.54 of the loop's tau against the fifth the
plan holds (R5-3; three attempts on cpbias's rail servo each lost the pump bench's figures, note on the
rail servo; rails-second-mode on the pending list). The loop's settling cycles come from the slower of
the product and the model's own step. The inversion servo runs in the core: before the core run two held
runs of the whole core at the lock point (vcp held, the detector off) find its zero-charge tp - tn, and
the core run holds the servo there until ten cycles past the detector's wait (S-12,
doc/notes/loop-servo-preset.md); from its release to the run's end tp - tn moved 0.16-2.0 mV. The core
starts from a preset held through the detector's wait, 14.6-17.9 ps off lock. Active power at tt,
4.8 GHz is 1.96 mW. The worst spacing error of the loop's own 16 spacings, without mismatch, is
0.88-1.43 ps.

The model checked in the core (R5-2; doc/notes/model-in-core.md): the line deck's own offset from the
core at the preset and at the lock, by which the model's line table is moved; d8b against p0 from the
same band and preset Vc and at the core's own lock Vc; over the first settling cycles vcp's step a
cycle per ps of error and d8b's move a mV of vcp, each on the core, the model and, for the pump, the
product I/C; and the step's 1/e time on both:

| corner, input | offset of the line deck, preset / lock (ps) | d8b - p0 at preset, core / model (ps) | d8b - p0 at core's lock Vc, core / model (ps) | vcp step, core / model / I/C (mV a cycle a ps) | d8b a mV, core / model (ps) | tau transistors / model (ns) | step_err (%) |
|---|---|---|---|---|---|---|---|
| tt, 4.8 GHz | 1.05 / 2.35 | 15.60 / 15.60 | 0.01 / -0.02 | 0.090 / 0.103 / 0.136 | 1.699 / 1.683 | 2.33 / 2.11 | 9.3 |
| tt, 3.2 GHz | 1.35 / 2.78 | 19.05 / 19.05 | -0.01 / -0.27 | 0.067 / 0.074 / 0.101 | 2.684 / 2.692 | 2.43 / 2.48 | 2.1 |
| ss, 4.8 GHz | 1.55 / 2.24 | 18.06 / 18.06 | 0.10 / 0.03 | 0.073 / 0.071 / 0.112 | 0.966 / 0.946 | 5.57 / 4.96 | 11.1 |
| ss, 3.2 GHz | 1.27 / 2.43 | 16.06 / 16.06 | -0.10 / -0.21 | 0.050 / 0.058 / 0.076 | 2.007 / 2.022 | 5.53 / 4.88 | 11.9 |
| ff, 4.8 GHz | 1.08 / 2.62 | 18.98 / 18.98 | 0.13 / -0.02 | 0.116 / 0.120 / 0.182 | 1.592 / 1.583 | 1.45 / 1.45 | 0.0 |
| ff, 3.2 GHz | 2.47 / 3.33 | 17.25 / 17.25 | -0.15 / -0.39 | 0.099 / 0.089 / 0.126 | 2.572 / 2.566 | 1.92 / 1.79 | 6.9 |

At the core's lock Vc the model's d8b sits within 0.26 ps of the core's everywhere (the issue asked for
1 ps), and the line's gain agrees within 2.1 %. The model's vcp step a cycle stays within 16 % of the
core's, both 21-37 % below the product I/C over the first cycles: the core's pump loses charge to its
rails at large errors. The model's step settles within 0.0-11.9 % of the transistors, under the 10 %
aimed at in four of the six points and at 11.1 and 11.9 % at ss, where the model settles faster
(model-in-core on the pending list). What changed: every line deck holds half the reference period between
its edges (the delay moved 0.15 ps per ps of hold), the lock search's line runs join the table, the
table is moved by the core's own offset, the rail and bias-pole decks run at the lock band, Vc and
reference with the detector's reset width, and the model's rails carry the rail servo's two fitted paths
(its overshoot) rather than one pole; the note on the model in the core has the runs and the attempts.

The model's figures (bench `model`, the same run; the model fitted from the block tables made in each
run): cold_lock_us 0.97 at ff 0 C, 0.92 at ff 105 C, 0.43 at ss 0 C, 0.52 at ss 105 C, 0.60 at tt 0 C,
0.77 at tt 105 C, each the worst of 3.2, 4.0 and 4.8 GHz and of the servo's equilibrium at either end of
its range, from zero and from that equilibrium at power-up, against 2.5 us, so cold lock keeps over half
its limit everywhere; wake_settle_ns after 10 us of standby 12.6-18.3 ns, 16.4 ns at ff 105 C against
100 ns. The model carries the inversion servo's state (S-13, doc/notes/model-servo-state.md): a_s
0.019-0.051, its pull on d8b 0.50-0.51 ps a ps of A - B, its reset under vcrst 0.86-2.62 ns and its
standby drift, each from short held runs of the servo on the line in each model run (bench/servo_state.py,
0.4-0.9 CPU-minutes of the run); at its range's ends (+-28 to +-33 ps) it moved the band the search takes
by one either way at some corners in the note's runs, and lock holds everywhere. The Vc reset's 1/e time from vc_floor (vcrst_tau_ns) is 1.41 ns at tt, 1.90-1.91 ns at ss and
1.02-1.03 ns at ff, 0 and 105 C alike, so the two logic cycles of VCRST at 4.8 GHz (13.3 ns) hold at
least seven of them: vcrst_short_pct, the share of the step still missing as VCRST ends, is 0.057 %
at worst (ss 0 C). div2 restarts on its old ckin/2 grid after both holds at every corner (div2_slip 0).
Each model run measured its own tables and ran the model in 4.2-6.3 CPU-minutes on this run's machine
(Run time); its line table holds each point on its own delay and runs a point again where the hold
missed by over 3 %, 1.7-3.0 CPU-minutes of the run. The rail and bias-pole decks run at the 4.0 GHz
lock, where the bias pole reads 0.13-0.24 ns (0.236 at ss 105 C, against 0.25). The hold-leakage deck
runs one level a deck, each again with a nodeset of vcp on failure: at ss its top level needed it (the
note on the bias's operating point).

Line detail (bench `line`, the same run): every corner and temperature meets the three band rows
(table above) with the shared-rail cell (the note on shared starve rails); band 7 at the floor at ff
105 C is the thinnest margin, 335.7 ps against 328 (2.3 %). Adjacent bands overlap by 39-64 % of the
wider span and step by 1.13-1.19 on average; each band tunes at least 1.57x over the range (1.57 at ff
105 C, 1.61 at tt 105 C, 1.68 at ss 105 C). duty_err_ps (p8 rising against p0 rising, what the spacings
see) is 0.05-0.18 ps at tt and ff and 1.46-1.91 ps at ss, against its 0.3 ps budget (0.84-0.86 before,
on the pending list; the line bench's four lines carry no servo, while in the core the servo holds p7 to p8
against p15 to p0, which this error enters); drift_ps (the same Vc at 0 and 105 C)
0.99-9.3 ps, against 10.8-11.9 before. The bench took 13.3 CPU-minutes for its six runs, 2.5 at most. Its taps carry
the netlist's own phase-buffer load and q's buffer drives div16, as in the core (R5-5; 0.1-0.4 ps on the
band ends).

The spacing row (bench `spacing`, ss, the same run): worst_ps 6.60 ps against 4 (seed 1, an ordinary
step), 10.48 ps without the servo (the run of 24541d5, seed 6's p7 to p8); without mismatch 1.01 ps.
Each of 8 seeds draws one 10 mV offset a device, parallel parts merged (762 devices, the servo's among
them), and locks on the band its own line takes by the logic's rule, inside that band's window: band 1
for seven seeds at 0.309-0.347 V, band 2 for seed 7. The servo sits in the deck on p7, p8, p15, p0 and
WS1's outputs with its tp - tn held by a source; Newton steps on (Vc, tp - tn) from the nominal part's
gains take each seed to d8b on p0 within 0.15 ps and the servo's charge a cycle within 0.1 ps of A - B
of zero (S-10), at held tp - tn from -33 to +35 mV. p7 to p8 is 2.07 ps rms over the seeds (4.34 without
the servo), p15 to p0 1.85 ps rms, the other fourteen steps 2.73 ps rms, worst 6.60 ps. The servo leaves
the inversion steps' difference at its own offset (about 1 ps sigma at ss, as its block bench says) and
cannot touch their sum, which the detector sets through T8 and the buffers of p0 and d8b: in three seeds
both steps are 2.1-3.5 ps off the same way. A free run of seed 1 (`make freerun`, the servo with its Cs,
300 cycles from tp - tn = 0, outside CI, on a spacing run of this issue's session) came within 0.102 ps
of the held search, against the 0.1 ps asked (servo-freerun on the pending list). The one-device sweep
(`make sens CORNER=ss`, the issue on drawing mismatch once per device, without the servo) gives an
ordinary step 3.00 ps sigma against the architecture's 0.95: the cell's delay gain per gate volt must
fall to about a third. The ordinary-step issue put numbers on each lever (doc/notes/dcell-gain-per-gate-volt.md)
and made three attempts on the rails' overdrive and the cells' bias (doc/notes/spacing-split-devices.md,
on branches cell-gain, cell-gain-chain, cell-gain-rvt): the sweep fell to 1.90, 1.96 and 2.23 ps, but
none kept the bands covering 198 to 328 ps at both wire loads with 35 % overlap and band 7 toggling at
ss 0 C; the best, attempt 3, read band_low 208.9 ps at ss 0 C with the wire doubled, and its spacing run
2.36 ps rms on the other steps, worst 7.39 ps on its own draws. A rail's gm/I falls only as far as its
current headroom at the band's top allows, and the bands need that headroom at every corner, so the
product cell stays and the row stays listed. The loop's own inversion steps come out 7s/8
short of T/16 for a static phase error s, under 0.13 ps at the loop runs' s. Under mismatch, 10 mV a
device drawn once per merged device on the whole core (1148), the loop's own static phase error at ss,
4.8 GHz (`make spemis`, outside CI, on a4b3831 in the session of the issue on the model as the core
runs) settles at -2.69, +6.81 and -5.98 ps on seeds 1, 3 and 4, and seed 2 does not settle in 90 cycles
(-16.5 ps and drifting): the worst settled seed takes 7/8 of its +6.81 ps, 5.96 ps, out of the inversion
steps, beside the spacing row's 4 ps, and one diagnostic run puts nearly all of it in cpbias's devices
(doc/notes/loop-spe-mismatch.md; spe-mismatch on `signoff/pending`).

Block figures (project benches; each names the command and the run that made it). The pump, detector,
phase-buffer and window-monitor benches drive their block from its real previous stage and load it with
its next (R4-3; the note on block benches on real drive has every figure at tt, ss and ff with its run); a
figure still taken with an ideal drive says so:

| block | figure | result | budget (the architecture) |
|---|---|---|---|
| div2 | duty error; power at 4.8 GHz; fmax (`make divider`, every corner at 0 and 105 C, the div2 work of an earlier issue) | 0.015-0.20 ps; 26-36 uW; 8 GHz at ss, 12 GHz at tt and ff | 0.3 ps; 150 uW; 6 GHz at ss |
| div2 | restart parity after an odd and an even hold (`make wake`, tt, ss, ff, the div2 work) | right in both, within 0.11 ps of the old grid | R2-3 |
| div2 | duty spread under 10 mV mismatch, one draw a device (R5-1), 8 seeds on div2's 122 devices, 4.8 GHz in the core's load (WS1, WS2, the kit BUFx2 pair, div16), q alone / q - qb crossing (`make spread`, tt, ss 105 C, ff 0 C, this issue's session on the committed div2) | tt 0.46 / 0.16 ps sigma, ss 0.66 / 0.22, ff 0.36 / 0.13; q's nominal duty error +0.15 / +0.31 / +0.05 ps; an earlier draw of the same seeds (the key before 058cb11) gave the crossing 0.27 / 0.40 / 0.21 ps, so eight seeds settle this figure only to within about a factor of two | 0.25 ps (section 7: 0.15 ps without the servo) |
| div2 | standby power, held, tt 4.8 GHz (`make wake`) | 16.2 uW, 6.7 of it the parity divider | 15 uW with the input pin |
| cpbias | current mismatch; charge mismatch of one 20 ps pulse (`make pump`, ideal drive: single pulses of 20 and 60 ps on a held vcp, the bench of 65b684a run in this issue's session; on the detector's drive the four-cycle lead segments read the rails still settling from the segment before, 12.8-26.2 % and 12.0-19.1 %, not a measure of the switches) | 3.9 / 5.0 / 3.3 %; 8.7 / 9.5 / 7.2 % at tt / ss / ff | 5 % |
| cpbias | phase shift of the pump alone at zero lead (lock_offset_ps): the detector's own pulses from phase buffers, vcp on the loop capacitor, worst of bands 0 and 7 at the range's ends (`make pump`, real drive, runs of b38f412 in this issue's session) | 0.71 / 0.87 / 0.47 ps at tt / ss / ff (0.84 / 0.81 / 0.85 on ideal drive); at the loop's own 4.8 GHz lock points 0.05 / 0.26-0.31 / 0.02-0.03 ps | 0.3 ps share of 0.7 |
| cpbias | pump current, band 0 / band 7, over the range (ideal drive, as the current mismatch) | 44.6-89.0 / 20.9-42.9 uA at tt, a step of 1.11 a band | steps as Kdl (R3-12) |
| cpbias | bias pole (pump bench, vcp stepped 10 mV by a source: ideal drive); bias spikes on the detector's drive; current drawn from vcp at the guards (a DC read), tt / ss / ff (`make pump`, runs of b38f412) | 0.152 / 0.220 / 0.119 ns; 0.33 / 0.46 / 0.29 mV; 0.18 nA | 0.25 ns; 1 mV; nothing |
| cpbias | clamp: vcp past vc_floor / vc_top with dn or up held on by the detector, vcp on the loop capacitor; flags, tt / ss / ff (`make pump`, runs of b38f412) | 3.6 / 3.7 / 4.3 mV; 5.1 / 3.1 / 7.9 mV; cl_lo and cl_hi rise everywhere (on ideal drive and 160 fF: 9.1 / 7.3 / 12.2 mV past vc_top, and cl_lo not at ss) | 5 mV |
| pfd | reset pulse, tt / ss / ff, ref and fb from phase buffers into their lanes, up and dn into cpbias's drivers (`make detector`, real drive, runs of 6aa5b7d and b99623e in this issue's session) | 16.9 / 22.1 / 14.2 ps | 10-25 ps |
| pfd | up/dn skew; net width at +-1 ps and +-20 ps (its gain near lock) | under 0.001 ps; 1.11-1.16 ps and 20.48-20.62 ps, a gain error of 15-16 % at 1 ps | 0.5 ps |
| sampler | early and late at both signs; decision offsets late / early (ideal drive: data and clocks from sources) | right everywhere; 7-12 / -1 ps | under 26 ps (R2-1) |
| dcell | one device's 10 mV offset at the spacing bench's lock, ss, every part of a device together (R5-1) (`make sens CORNER=ss`, rerun in the ordinary-step issue's session on the committed cell, the same figures): the cell's own step, p7 to p8 a cell, an ordinary step with every cell and buffer drawn | 1.97 ps, 1.30 ps, 3.00 ps sigma (1.40, 1.26, 2.22 with the rail legs and the buffers' input legs drawn apart; 1.86, 2.33, 3.20 on the cell before); rails 1.63 (pull-up) and 0.92 ps (pull-down), inverters 0.45-0.60, keepers 0.16-0.80 ps each; a phase buffer 0.85 ps, its input pull-down 0.69 | own step 0.7 ps, rise-fall 0.2 ps a cell, ordinary step 0.95 ps |
| servo | at tt / ss / ff (`make servo`, the servo issue's session, on the committed servo, 52 devices; ss at 105 C, ff at 0 C): K; pump current; leak and its share of the loop's charge gain; a_s; offset, nominal and sigma over 8 seeds on its own devices, one draw a device (R5-1); range; drift over 10 us of standby; power at 2 GHz | 354 / 344 / 332 ps/V; 19.3 / 13.2 / 28.4 uA; 0.62 / 0.51 / 0.83 fF, 8.3 / 10.2 / 8.1 %; 0.027 / 0.016 / 0.044; -0.22 / -0.30 / +0.00 ps, 0.74 / 0.96 / 0.59 ps (chopped on a branch, 117 devices: 0.29 / 0.42 / 0.31, not in the core); +33.9/-31.6, +33.8/-31.0, +33.1/-32.0 ps; -0.010 / -0.049 / -0.009 ps; 86 / 61 / 125 uW; 4.2-4.5 CPU-minutes a corner | residual 10 %; a_s 0.01-0.05; offset sigma 0.35 ps of the 0.5; range +-12 ps; drift 0.05 ps; 0.1 mW |
| phbuf | edge 20-80 % at ss; input capacitance; rise less fall delay, tt / ss / ff, on tap 1 of a line at 2 GHz in the band the logic's search takes, with the tap's own 39-44 ps edges (`make phbuf`, real drive, runs of 6aa5b7d) | 14.2 ps; 0.34-0.42 fF; -0.13 / +0.96 / -0.22 ps (note "phbuf: rise-fall skew near 1 ps at ss on the line's own edges") | 15 ps; 1 fF |
| loopcap | leakage; droop over 10 us; net wake step with cpbias in standby, ff 105 C (`make hold CORNER=ff` at 105 C, an earlier issue's session, 320 fF) | 0.042 nA; 3.1 mV; 8.3 / 10.7 / 11.8 mV at floor / middle / top | 0.5 nA; 37 mV; 5 mV |
| vcmon | decides 5 mV; decision time; kickback, on cpbias's vcp and taps, clocked by div16 from div2 (`make vcmon`, real drive, runs of 6aa5b7d and b99623e); offset sigma lo / hi against a quarter of the guard, 8 seeds, one draw a device (R5-1: each preamp side is one 40-fin device; the comparators alone against DC levels, ideal drive, the same runs) | yes; 65 / 97 / 48 ps; 0.075 / 0.081 / 0.163 mV; 16.2 / 37.3, 16.5 / 28.7, 16.1 / 51.0 mV against 4.46, 4.24, 4.69 | one cycle; 0.2 mV; a quarter of the guard |
| logic | cells after the flow's synthesis at WC; routed, without fill and taps (bench `flow`, the CI run) | 728; 943 cells, 109.9 um2 | a few hundred |

Crossings, run once outside CI on 2026-12-20 and 21 (slow and cold, fast and hot at the low supply,
passives spread against the corner), on the delay cell before it was scaled for the wire load and not
rerun since: every binding row held where run (line at ff 105 C with
cspread 1.15: 126.0 / 441.4 ps, 68.5 %; divider 8-12 GHz); the pump's overlap charge and upper clamp
and the loopcap wake step miss their budgets there as at the corners, and at ss 0 C the lower clamp
flag does not rise. The table, the runs and what was not run are in the note on crossings
(doc/notes/crossings.md); each miss is listed on `signoff/pending`.

## Flow

The logic goes through the kit's stock OpenROAD flow for ASAP7 by one short script, `flow/flow.py`
with `flow/config.mk` and `flow/constraint.sdc`: synthesis at CORNER = WC, repair at CORNERS slow and
fast with a hold margin of 25 ps, 35 % utilisation, routed with 2 threads; then OpenRCX's parasitics
of the routed layout, and OpenSTA at each corner alone with a 5 % derate (early 0.95, late 1.05 on
cells and nets) at 150 MHz, ckin/32 at 4.8 GHz. In the CI run named under Results (bench `flow`, 8.0
CPU-minutes on this run's machine, 3.0 on the machine of the run of 09a065e):

| figure | slow corner | fast corner | row |
|---|---|---|---|
| detailed-routing violations | 0 | | flow_routed, at most 0 |
| worst setup slack | 2.234 ns | 2.462 ns | flow_setup, at least 0 |
| worst hold slack | 0.047 ns | 0.022 ns | flow_hold, at least 0 |

The logic is 728 cells and 96.2 um2 after synthesis, 102 of them flip-flops (38.7 um2), and 943
cells and 109.9 um2 routed, without fill and taps. The flip-flops take the cells: the kit's only
resettable flop (DFFASRHQNx1) needs a tie cell on its unused set pin, 103 TIEHIx1 in the routed
netlist, and the repair adds 142 BUFx2, most of them hold buffers on the synchronisers' and counters'
short paths. By module, in a yosys run on the slow libraries during the issue of the flow, faults and standby power, haktap_ctrl is 404
cells with 47 flip-flops (the search, lock, loss and wake counters of 8 bits each, and the decrements
and comparisons on them), haktap_regs 212 with 39 (four 8-bit count registers, the control and band
registers, the read mux), the seven two-flop synchronisers 38 with 14, the reset synchroniser 4 with 2.
That is more than the few hundred the plan assumed (budget-logic-cells, the logic's cell-count note).
The first floorplan, 45 % and a placement density of 0.60, routed clean but took 6.5 CPU-minutes (the
note on the flow's route run time).

## Standby power

Bench `standby`, a deck of the whole core asleep as the logic leaves it (awake low, band 1, vcrst and
pfd_en low, vcap at its lock point) with ckin at 4.8 GHz, the top lane rate and the worst case, into
div2's pin through 300 Ohm with 15 ps edges. It starts from 0 V with the supply ramped over 100 ps, since
no operating point of the asleep core converges (the note on the standby bench's start), holds ckin
for 10 ns while the slow nodes settle, and averages the supply over 8 whole ckin periods after 4 of
entry; the 8 periods before give the same within 0.1 %. In the CI run, tt: power_uw 29.0 uW against
50 (standby_power met; 28.9 before the servo, 28.8 on the cell before). Of it, 16.2 uW is the clock (div2's clock phases and the parity divider that
runs through standby, R2-3), 8.9 uW vcmon's bias, which has no enable, and 3.8 uW leakage (the servo's
with it: in standby its pump, sink and actuator are off) and loopcap's follower; the ckin pin costs a CMOS driver 0.60 uW more, outside the core's supply (the note
on the standby bench's pin power). vcmon is left without an enable: the row holds 42 % of its limit
without one. At ff 105 C, a figure of its own and no row, on the cell before the shared rails, the same bench gave 81.9 uW, 48.6 of it
leakage, 13.1 vcmon and 20.3 the clock (`make standby CORNER=ff` on the clone of the CI run, which
also gave hold leakage and standby_return 17.0 ns there; 4.4 minutes in all). At tt and 105 C, again a
figure of its own (`make standby`, whose TEMP is 105 C by default, in the session of the noise issue),
it gave 59.3 uW, 32.7 of it leakage (the cell before the shared rails, not rerun): the row's 50 uW holds at typical temperature only. That the 8-period average stands for microseconds was shown once outside CI: the same deck, its ladder started from 0 V, with the clock running for 1 us at tt (115 CPU-minutes) averaged 28.772 and 28.771 uW over its two halves against the bench's 28.780 uW, and vcap moved 0.024 mV over the last 450 ns (the note on the standby bench's settling).

## Noise

Bench `noise` (`bench/noise.py`) estimates the rms random jitter of d8b against p0, the stretch row
random_jitter, at tt, ss and ff with ckin at 3.2 GHz, where the line is longest and the loop bandwidth
lowest. It is an estimate, not a noise transient: ngspice has no periodic noise analysis and its
devices are silent in a transient run. In order, it runs:

| step | what runs | what it gives |
|---|---|---|
| lock point | a line of WS1, WS2, L0, L1..L6 and a load stage, each tap with a phase buffer's load (its first stage and its second stage's gates, from the netlist), driven by an ideal complementary pair at the reference; bp and bn from sources at the values cpbias makes at each Vc (an operating point) | the band the search takes (the lightest whose eight cells reach T/2 at vc_lo, by bisection), the Vc where eight cells make T/2 within 0.25 ps (secant), Kdl, and d8b against p0 per mV of bp and of bn from two runs 2 mV off |
| loop | cpbias and loopcap at the lock Vc: an operating point with up held, an AC point at 1 MHz | a = Kdl I / C and the loop bandwidth, -ln(1 - a) fref / 2 pi |
| impulse sensitivities | triangular charge kicks, 2 ps wide and of 4-150 aC (a few mV on each node): on every node of cells L1 and L5 (outputs, starve nodes, the switched loads that are on) at 12 times from 3 cell delays before the cell's crossing to 0.8 after; on d8b's phase buffer's four stage nodes at 9 times; on div2's clock, slave and output nodes at both of q's transitions, 4 times each | h(node, tau), the edge's shift per unit charge. Each kick is read from a stage above the kicked stage's input to a stage after it, so that its pull on that input counts: L1's kicks from WS2's output to tap 3 and L5's from tap 3 to tap 6, on both of a cell's edges (a p-rising kick stands for the mirrored node's p-falling one), four kicks a cycle; the buffer once a cycle, read at its output; div2 two stages three apart at each transition. Each kick set runs with both signs and the shift is half the difference |
| device noise | every device of the representative cell (L3) at its 12 bias points, of the buffer and of div2 at theirs, copied with its terminal voltages into one `.noise` deck on the default solver | each device's drain current noise: white at 10 GHz, flicker from its rise at 1 kHz |
| bias noise | `.noise` of cpbias and loopcap at the lock point, pump off, 13 cells' starve gates as the load, vcap's level held through a noiseless 1 GOhm that stands for the loop | d8b against p0 per root hertz from each device, through bp and bn |
| combination | per edge, white variance 1/2 integral of h^2 S, flicker gain integral of h root K, each device's h that of its source node less its drain's | the edge sequence's density, through the first-order DLL's high-pass H(z) = (1 - 1/z) / (1 - (1 - a)/z), integrated from a tenth of the loop bandwidth to half the reference |

The d8b edge passes div2 (q falling), WS1, WS2, L0 and L1..T8 on their p-falling edge and d8b's buffer;
p0's passes div2 (q rising), the three front cells on their p-rising edge (each device counted as its
mirror twin on the other side; a shared rail device is its own twin, so its flicker moves both edges
alike and adds nothing to the front cells' difference, while its white noise counts on both) and p0's
buffer. Every line cell stands on L3's bias
points and on the sensitivities kicked into L1 and L5, and p0's buffer on d8b's. The bench prints rj_rms_ps, the jitter of each
block group, the white share of each and its ten largest contributors, and writes phase_noise.csv (dBc/Hz
by group), contributors.csv and isf.csv in its run folder. Left out, and said in its output and on
`signoff/pending` (noise-scope): div2's master latch, parity divider and enable retimer, 84 devices that
hold their state while the slave passes the edge; the cells T9 and DL beyond tap 8; the pump's noise
during its pulses; vcmon; the bias noise above half the reference, which would alias into the band.

In the CI run named under Results (bench `noise`, ckin 3.2 GHz; an estimate):

| corner | band | Vc lock (V) | Kdl (ps/V) | a | bandwidth (MHz) | line cells | front cells | phase buffers | div2 | cpbias | loopcap | rj_rms_ps | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.3269 | 2476 | 0.248 | 72.6 | 0.683 | 0.591 | 0.180 | 0.210 | 1.170 | 0.118 | 1.508 | 6.6 |
| ss | 2 | 0.3186 | 1902 | 0.138 | 37.9 | 0.763 | 0.661 | 0.264 | 0.314 | 1.145 | 0.108 | 1.585 | 5.4 |
| ff | 6 | 0.3440 | 2408 | 0.313 | 95.4 | 0.579 | 0.501 | 0.153 | 0.165 | 1.022 | 0.102 | 1.301 | 5.5 |

The groups' columns are ps rms. The largest single contributors at tt are cpbias's replica Nrep (0.73 ps)
and its bp diode Nbpd (0.69 ps), then its bn diode Nbnd (0.40 ps) and its mirror Nbpm (0.36 ps); of the
cells, the rail devices Nps and Nns over the eight line cells (0.35 ps each; each rail is one device now)
and the keeper Nkn2 (0.24 ps). Against the
cell before the shared rails (1.42 / 1.52 / 1.19 ps) the cells' share grew with the 2-fin keepers. The datasheet plots the phase noise by group.

The row is missed by four to five times (the note on random jitter). The cells are starved: a cell's
white noise gives about d sqrt(2 kT gamma / (C V Vov)) per edge, about 0.2 ps a cell at tt, and the two
edges pass fourteen cell edges between them. The bias is common to every cell: d8b against p0 moves by about
1.4 ps per mV of bp and 1.7 ps per mV of bn, and cpbias's replica and diodes are 2-fin devices at a few
microamps. A quieter replica could cut the bias share at some 0.2 mW, but the cells' share needs about
six times their charge and overdrive per edge, near the whole 4 mW of the active power row, so the row
stays listed as unmet with its figures. The kit's flicker adds nothing that the loop leaves in the
band: the cells', buffers' and div2's variance is all white.

The line cells' estimate was checked once outside CI against a seeded noise transient at tt (the note
on the noise bench's cross-check): 90 `trrandom` current sources, seeded by `.option seed`, on the
devices of five cells, each of the device's white density from `.noise` held constant, 150 cycles over
three seeds. The transient gave 647.8 fs rms (plus or minus 37.8) for the five cells' delay against the
bench's 696.7 fs for the same constant densities, and 670.1 fs with the kicks read end to end as the
bench now reads them: 3.3 % apart, within the transient's statistical error. The same work showed that
reading a kick across its own cell and the next, as the bench first did, takes in the kick's pull on
the cell's input and other kicks' leaks, so the bench now reads each kick from a stage above the kicked
cell's input (rj_line_cells_ps 0.594 before, 0.564 now at tt). The weighting of each device's density
through the cycle, which lowers the cells' figure by a third, has no transient check yet (noise-scope).

## Faults

Six `[[fault]]` entries in `signoff/haktap.toml`, each a patch in `tests/faults/` whose first lines say
that it is a deliberate test bug, applied by signoff's faults check to a copy; each is aimed at the
shortest bench whose row it fails (R4-4). In the CI run named under Results:

| fault | slip | row | result | CPU minutes |
|---|---|---|---|---|
| div2_slave_on_master_phase | div2's parity divider's slave latch clocked on its master's phase | divider_toggle, 6 runs | caught: 0 GHz at every corner | 5.6 |
| div2_restart_parity_lost | div2's input mux fed from its own toggle path, not the parity divider (R2-3) | standby_return, one model run at ff 105 C | caught: 1200 ns, a phase that never returns (div2_slip 1 from the wake deck) | 4.3 |
| hold_switch_plain | loopcap's hold switch as one plain transmission gate (DR-13) | standby_return | not caught: the model refuses a Vc outside its table, no figure (listed) | 4.2 (wall time) |
| band_search_on_window | the band search steps on early, the lock window, not on vc_lo (DR-2) | logic_bench | caught: 14 failures | 0.2 |
| flow_no_hold_margin | the flow settings without HOLD_SLACK_MARGIN | flow_hold | not caught: +3.57 ps; on the present logic caught, -0.66 ps (below) | 4.7 |
| flow_timing_repair_skipped | the flow's timing repair after the clock tree and global routing skipped | flow_hold | caught: -0.117 ns | 4.4 |

The plain hold switch leaks +25 nA into vcap at ff 105 C and takes it past vc_top in 10 us; inside
its table the model can't fail standby_return at all, since recovery is logarithmic in the error, so
the architecture's other slip that moves a model row stands beside it (the note on the plain hold
switch fault); that miss stays in and is listed on `signoff/pending`. Without its margin the flow
repairs hold to zero in its own view in steps of one hold buffer, and the check's derate takes only
about 5 ps, so whether this fault is caught rests on the last buffer's overshoot (the note on the
flow's hold fault): on the present logic, whose lock rule after a loss by clamp changed its cells, the
faults check of the clean-clone CI run of de9f8d5 catches it at -0.66 ps at the fast corner.

## Wire load

ASAP7 gets no drawn analog block, so the layout step of Haktap is the wire-load rerun: `make wireload`
runs the whole sign-off again with `-D cwire=0.3e-15`, every local net's wire load doubled from
0.15 fF, into `build/signoff/wireload` beside the nominal run, and `tools/wireload.py` prints each row
and corner at both loads with its margin and move. A row missing from either run, a figure it can't
read, two runs on different sources, or a row met at 0.15 fF and failed at 0.3 fF without a
`wireload-ROW` line on `signoff/pending` makes it fail. Every local net carries the wire: each block's
internal nets, the core's pins toward the clock input, the logic and the lanes, the line bench's and
the loop script's copies of the line, the spacing bench's copy of the core, and in the loop script's
block decks every net at a block's pin; `tests/test_wires.py` checks every circuit, bench deck and
copy for a net left out.

The table is from `make wireload NOMINAL=<clone>/build/signoff/haktap`, run on the clone of the
clean-clone CI run of 91688ae named under Results in the session of the issue on the model as the core
runs; its doubled run took 20 minutes of wall time and 142 minutes of user time. That run ended SIGNOFF
FAIL and the comparison failed on model_agreement, 20.75 % at ss, 4.8 GHz with the wire doubled against
at most 20, which the clone's list did not yet carry; with wireload-model_agreement on `signoff/pending`
(its cause below) `tools/wireload.py` compared the same two runs again with no failures and wrote
`doc/wireload.md`, whose table follows. The margin is in the row's unit and as a share of the limit, the
move in the unit and in points of that share.

| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |
|---|---|---|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 107.709 ps | +90.291 ps (+45.6 %) | 125.461 ps | +72.539 ps (+36.6 %) | +17.752 ps (-9.0 pt) |
| band_low | tt temp=105 | at most 198 ps | 108.64 ps | +89.36 ps (+45.1 %) | 126.265 ps | +71.735 ps (+36.2 %) | +17.625 ps (-8.9 pt) |
| band_low | ss temp=0 | at most 198 ps | 141.594 ps | +56.406 ps (+28.5 %) | 170.362 ps | +27.638 ps (+14.0 %) | +28.768 ps (-14.5 pt) |
| band_low | ss temp=105 | at most 198 ps | 140.115 ps | +57.885 ps (+29.2 %) | 167.923 ps | +30.077 ps (+15.2 %) | +27.808 ps (-14.0 pt) |
| band_low | ff temp=0 | at most 198 ps | 86.974 ps | +111.026 ps (+56.1 %) | 97.691 ps | +100.309 ps (+50.7 %) | +10.717 ps (-5.4 pt) |
| band_low | ff temp=105 | at most 198 ps | 89.063 ps | +108.937 ps (+55.0 %) | 99.877 ps | +98.123 ps (+49.6 %) | +10.814 ps (-5.5 pt) |
| band_high | tt temp=0 | at least 328 ps | 662.69 ps | +334.69 ps (+102.0 %) | 666.28 ps | +338.28 ps (+103.1 %) | +3.59 ps (+1.1 pt) |
| band_high | tt temp=105 | at least 328 ps | 495.14 ps | +167.14 ps (+51.0 %) | 500.03 ps | +172.03 ps (+52.4 %) | +4.89 ps (+1.5 pt) |
| band_high | ss temp=0 | at least 328 ps | 1108.46 ps | +780.46 ps (+237.9 %) | 1114.83 ps | +786.83 ps (+239.9 %) | +6.37 ps (+1.9 pt) |
| band_high | ss temp=105 | at least 328 ps | 757.12 ps | +429.12 ps (+130.8 %) | 764.29 ps | +436.29 ps (+133.0 %) | +7.17 ps (+2.2 pt) |
| band_high | ff temp=0 | at least 328 ps | 427.5 ps | +99.5 ps (+30.3 %) | 430.21 ps | +102.21 ps (+31.2 %) | +2.71 ps (+0.8 pt) |
| band_high | ff temp=105 | at least 328 ps | 335.7 ps | +7.7 ps (+2.3 %) | 338.7 ps | +10.7 ps (+3.3 %) | +3 ps (+0.9 pt) |
| band_overlap | tt temp=0 | at least 10 % | 57.7668 % | +47.7668 % (+477.7 %) | 64.377 % | +54.377 % (+543.8 %) | +6.6102 % (+66.1 pt) |
| band_overlap | tt temp=105 | at least 10 % | 45.0221 % | +35.0221 % (+350.2 %) | 55.8883 % | +45.8883 % (+458.9 %) | +10.8662 % (+108.7 pt) |
| band_overlap | ss temp=0 | at least 10 % | 54.9868 % | +44.9868 % (+449.9 %) | 64.8537 % | +54.8537 % (+548.5 %) | +9.8669 % (+98.7 pt) |
| band_overlap | ss temp=105 | at least 10 % | 39.3658 % | +29.3658 % (+293.7 %) | 50.8404 % | +40.8404 % (+408.4 %) | +11.4746 % (+114.7 pt) |
| band_overlap | ff temp=0 | at least 10 % | 63.7266 % | +53.7266 % (+537.3 %) | 71.9755 % | +61.9755 % (+619.8 %) | +8.2489 % (+82.5 pt) |
| band_overlap | ff temp=105 | at least 10 % | 51.5737 % | +41.5737 % (+415.7 %) | 59.8555 % | +49.8555 % (+498.6 %) | +8.2818 % (+82.8 pt) |
| divider_toggle | tt temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | tt temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | ss temp=0 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ss temp=105 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ff temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| divider_toggle | ff temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.007 ps | +2.993 ps (+99.8 %) | 0.13 ps | +2.87 ps (+95.7 %) | +0.123 ps (-4.1 pt) |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.01 ps | +2.99 ps (+99.7 %) | 0.072 ps | +2.928 ps (+97.6 %) | +0.062 ps (-2.1 pt) |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.101 ps | +2.899 ps (+96.6 %) | 0.221 ps | +2.779 ps (+92.6 %) | +0.12 ps (-4.0 pt) |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.101 ps | +2.899 ps (+96.6 %) | 0.098 ps | +2.902 ps (+96.7 %) | -0.003 ps (+0.1 pt) |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.146 ps | +2.854 ps (+95.1 %) | 0.106 ps | +2.894 ps (+96.5 %) | -0.04 ps (+1.3 pt) |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.128 ps | +2.872 ps (+95.7 %) | 0.2 ps | +2.8 ps (+93.3 %) | +0.072 ps (-2.4 pt) |
| phase_spacing | ss | at most 4 ps | 6.601 ps | -2.601 ps (-65.0 %) | 7.497 ps | -3.497 ps (-87.4 %) | +0.896 ps (-22.4 pt) |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.088 ps | +1.912 ps (+95.6 %) | 0.193 ps | +1.807 ps (+90.3 %) | +0.105 ps (-5.2 pt) |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.181 ps | +1.819 ps (+91.0 %) | 0.197 ps | +1.803 ps (+90.1 %) | +0.016 ps (-0.8 pt) |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.164 ps | +1.836 ps (+91.8 %) | 0.101 ps | +1.899 ps (+95.0 %) | -0.063 ps (+3.2 pt) |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.121 ps | +1.879 ps (+94.0 %) | 0.125 ps | +1.875 ps (+93.8 %) | +0.004 ps (-0.2 pt) |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.116 ps | +1.884 ps (+94.2 %) | 0.184 ps | +1.816 ps (+90.8 %) | +0.068 ps (-3.4 pt) |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.091 ps | +1.909 ps (+95.5 %) | 0.155 ps | +1.845 ps (+92.2 %) | +0.064 ps (-3.2 pt) |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6003 us | +1.8997 us (+76.0 %) | 0.6003 us | +1.8997 us (+76.0 %) | +0 us (+0.0 pt) |
| cold_lock | tt temp=105 | at most 2.5 us | 0.7703 us | +1.7297 us (+69.2 %) | 0.6903 us | +1.8097 us (+72.4 %) | -0.08 us (+3.2 pt) |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +2.0697 us (+82.8 %) | 0.4303 us | +2.0697 us (+82.8 %) | +0 us (+0.0 pt) |
| cold_lock | ss temp=105 | at most 2.5 us | 0.5203 us | +1.9797 us (+79.2 %) | 0.5203 us | +1.9797 us (+79.2 %) | +0 us (+0.0 pt) |
| cold_lock | ff temp=0 | at most 2.5 us | 0.9703 us | +1.5297 us (+61.2 %) | 0.8403 us | +1.6597 us (+66.4 %) | -0.13 us (+5.2 pt) |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9203 us | +1.5797 us (+63.2 %) | 0.9303 us | +1.5697 us (+62.8 %) | +0.01 us (-0.4 pt) |
| standby_return | ff temp=105 | at most 100 ns | 16.355 ns | +83.645 ns (+83.6 %) | 16.354 ns | +83.646 ns (+83.6 %) | -0.001 ns (+0.0 pt) |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.9562 mW | +2.0438 mW (+51.1 %) | 2.0276 mW | +1.9724 mW (+49.3 %) | +0.0714 mW (-1.8 pt) |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 2.137 % | +17.863 % (+89.3 %) | 3.54 % | +16.46 % (+82.3 %) | +1.403 % (-7.0 pt) |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 9.346 % | +10.654 % (+53.3 %) | 8.913 % | +11.087 % (+55.4 %) | -0.433 % (+2.2 pt) |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 11.855 % | +8.145 % (+40.7 %) | 10.749 % | +9.251 % (+46.3 %) | -1.106 % (+5.5 pt) |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 11.061 % | +8.939 % (+44.7 %) | 20.748 % | -0.748 % (-3.7 %) | +9.687 % (-48.4 pt) |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 6.914 % | +13.086 % (+65.4 %) | 8.922 % | +11.078 % (+55.4 %) | +2.008 % (-10.0 pt) |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 0.011 % | +19.989 % (+99.9 %) | 8.149 % | +11.851 % (+59.3 %) | +8.138 % (-40.7 pt) |
| random_jitter | tt | at most 0.3 ps | 1.50844 ps | -1.20844 ps (-402.8 %) | 1.47044 ps | -1.17044 ps (-390.1 %) | -0.038 ps (+12.7 pt) |
| random_jitter | ss | at most 0.3 ps | 1.58474 ps | -1.28474 ps (-428.2 %) | 1.40295 ps | -1.10295 ps (-367.6 %) | -0.18179 ps (+60.6 pt) |
| random_jitter | ff | at most 0.3 ps | 1.30091 ps | -1.00091 ps (-333.6 %) | 1.23956 ps | -0.93956 ps (-313.2 %) | -0.06135 ps (+20.4 pt) |
| standby_power | tt | at most 50 uW | 28.969 uW | +21.031 uW (+42.1 %) | 34.008 uW | +15.992 uW (+32.0 %) | +5.039 uW (-10.1 pt) |
| logic_bench | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| logic_reset | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_routed | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_setup | tt | at least 0 ns | 2.23421 ns | +2.23421 ns | 2.23421 ns | +2.23421 ns | +0 ns |
| flow_hold | tt | at least 0 ns | 0.022256 ns | +0.022256 ns | 0.022256 ns | +0.022256 ns | +0 ns |

The first doubled run, on the 4-fin delay cell, failed band_low at ss (222.8 ps at 105 C, 212.0 ps at
0 C, against at most 198), lost the loop at ss, 4.8 GHz and the model's cold lock at 4.8 GHz at ss, and
two bias decks lost their operating point. The cell was then scaled 1.5x with heavier band weights (the
note on the fastest band at ss with the wire doubled), and the bias decks are run again with a nodeset
when their operating point fails (the note on the bias's operating point). The shared-rail cell holds
every band row at both loads (band_low 170.4 ps at ss 0 C with the wire doubled, band_high 335.7 and
338.7 ps at ff 105 C, its thinnest margin, 2.3 % of the limit at the nominal load). model_agreement
reads 3.5-10.7 % with the wire doubled at five points and 20.75 % at ss, 4.8 GHz, where the loop locks
band 0 at 0.334 V and the model settles in 4.49 ns against the transistors' 5.67 (19.93 % at ff, 4.8 GHz
in the run of 41f82f4, before the model's tables came from the core's environment): the model, with the
rail servo's two fitted paths, settles faster than the transistors at eleven of the twelve points of the
two runs, and one pole of the same 1/e time would leave it slower at ten, so the rails' step holds a
third, faster pole that neither form carries (wireload-model_agreement and model-in-core on the pending
list; doc/notes/model-in-core.md). The spacing row moves from 6.60 to 7.50 ps with the wire doubled,
random_jitter by -0.18 to -0.04 ps, standby_power from 29.0 to 34.0 uW, still met.

## Logic

`rtl/` holds the logic, one module a file: `haktap_logic` (the top, with `awake`), `haktap_ctrl`
(search, lock, loss, drift and hop, standby), `haktap_regs` (the register block), `haktap_sync2` (a
two-flip-flop synchroniser that can be cleared) and `haktap_rstsync` (the reset synchroniser). It runs
on clk_logic, ckin/32. The stock flow's synthesis at the slow corner maps it to 728 cells, 102 of them
flip-flops, and it routes to 943 cells (Flow, above; the logic's cell-count note).

| port | direction | meaning |
|---|---|---|
| clk | in | clk_logic, ckin/32; stops while asleep |
| rst_n | in | asserts every flip-flop asynchronously, releases synchronously |
| stby | in | standby request, asynchronous |
| early, late, vc_lo, vc_hi, clamp_lo, clamp_hi | in | asynchronous, each through a two-flip-flop synchroniser |
| addr[2:0], wdata[7:0], we | in | register write port, synchronous |
| rdata[7:0] | out | register read, combinational |
| band[2:0] | out | band code to the line and the pump |
| vcrst | out | drives Vc to vc_top, the shortest delay |
| pfd_en | out | detector enable |
| sleep, asleep | out | sleep request and its flip-flop |
| awake | out | !(stby & asleep) \| !rst_n, combinational: div2 enable, bias enable, hold switch |
| locked, lost, cal_fail, drift, searching | out | status, also in STATUS |

Registers:

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] search_en, [1] force_band, [2] relock_on_loss, [3] hop, [4] restart (write 1, reads 0) | 0x01 | search_en low holds the logic idle (vcrst high, pfd_en low). A write with restart set restarts the search one cycle after the write. force_band and BAND_FORCE take effect at the next start (reset, restart, search_en rising, relock after loss). Set hop wherever the die's temperature can move after the search: a band taken cold can run out of range hot, and with hop off the loop then rests on vc_floor with lost set. |
| 1 | BAND_FORCE | [2:0] | 0 | The band used when force_band is set: no search, lock detection still runs, no hop. |
| 2 | STATUS | [0] locked, [1] lost (write 1 to clear), [2] cal_fail, [3] drift, [4] searching, [7:5] band | 0x10 | Read only except lost. cal_fail and drift clear at each start of the search. |
| 3 | LOCK_N | [7:0] | 16 | Consecutive in-window cycles before locked (0 counts as 1). |
| 4 | LOSS_N | [7:0] | 4 | Consecutive out-of-window cycles, or cycles with a clamp flag held, before the loss and clamp rules act. |
| 5 | SETTLE | [7:0] | 8 | Cycles after vcrst is released before the band is decided. |
| 6 | WAKE_N | [7:0] | 16 | Cycles after wake in which vc_lo and vc_hi are ignored for drift and hop (R2-4). |
| 7 | ID | [7:0] | 0x48 | Read only. |

Sequence with the reset values of the registers:

| step | cycles | vcrst | pfd_en | searching | what happens |
|---|---|---|---|---|---|
| reset (rst_n low) | any | 1 | 0 | 1 | Every flip-flop clears at once; band 0; awake held high so the clock runs. |
| release | 2 | 1 | 0 | 1 | The reset synchroniser lets go. |
| VCRST | 2 | 1 | 0 | 1 | Vc is driven to vc_top (five 1/e times or more at 4.8 GHz, R4-2); the clamp synchronisers are cleared. The reset ends on this count, never on clamp_hi (R4-10). |
| SETTLE | 8 | 0 | 1 | 1 | The loop runs. A clamp flag held LOSS_N cycles: clamp_hi ends the search in cal_fail, clamp_lo steps the band (cal_fail in band 7). |
| DECIDE | 3 | 0 | 1 | 1 | On the last cycle, vc_lo in bands 0-6 steps to the next band; late in band 0 or early in band 7 sets cal_fail, the loop left running; otherwise the band is accepted. |
| TRACK | 16 | 0 | 1 | 0 | locked after LOCK_N cycles in the window. |

Cold lock takes 2 + 13 (k + 1) + 16 cycles when band k is accepted: 122 cycles, 1.22 us at 100 MHz, in
band 7. While locked, LOSS_N cycles out of the window or a clamp flag held LOSS_N cycles clear locked and
set lost (R2-2), and locked rises again only after LOCK_N consecutive in-window cycles with no clamp flag
held; with relock_on_loss the search restarts from band 0. vc_lo or vc_hi while locked sets
drift; with hop the band steps one heavier (vc_lo) or lighter (vc_hi) and the search runs from there.
In standby, sleep rises on the third clock edge after stby and asleep on the fourth; awake then falls and
the clock stops, band code, lock state and registers kept. At wake awake rises at once; on the third
clock edge the logic clears sleep and asleep, flushes the vc_lo and vc_hi synchronisers and starts the
WAKE_N count. Standby entered during a search restarts that band's step at wake, since Vc drooped.

### Temperature ramp after lock

The logic bench runs the model's temperature ramp (`haktap_model --run ramp`, DR-4) on
`tests/cases/ramp_tt`: the model bench's tables at tt 0 C and 105 C from one run, the clean-clone CI run
of commit 5d81ed1 of 2026-12-21 (`python3 tools/cases.py --ramp-from`). The model locks from cold on the
0 C fit, then over 20 us moves every table and block figure linearly in temperature from the 0 C fit to
the 105 C fit, blended anew every 2 ns, and holds 2 us at 105 C: the line delay, the pump currents and
overlap charge, the clamp levels and thresholds, the loop capacitance, reset pulse, sampler offsets,
bias pole and rail mode, the hold leakage and the wake step. The blend is an approximation, since
nothing is measured between the two ends. Low in the range the line is faster hot at a fixed Vc (band
1 at th_lo: 236.4 ps at 0 C, 216.0 ps at 105 C), so warming pulls Vc down toward th_lo. The input is 3 %
above band 1's edge at 0 C, 4.357 GHz, where Vc locks at 0.3261 V, 3.5 mV above th_lo. In the CI run
named under Results (bench `logic`):

| case | largest phase error during the ramp | lock held (lost never rose) | drift | band before, after | relock |
|---|---|---|---|---|---|
| hop off | 0.105 ps | yes, locked at 105 C with Vc 0.3141 V | rose at 36.0 C, Vc 0.3228 V at th_lo | 1, 1 | none |
| hop on | 67.95 ps, 0.44 ps while locked | yes | rose at 36.0 C | 1, 2 | 29 logic cycles, 213 ns |

Without hop, band 1 still reaches half a period above vc_floor at 105 C (244.2 ps against 229.5), so
lock holds with drift set. That is at tt. At the slow corner a band taken at 0 C may not reach half the
period at 105 C, so hop must be set. With hop the logic steps to band 2, the band the search takes at 105 C,
through a Vc reset: for those 29 cycles (VCRST 2, SETTLE 8, DECIDE 3, LOCK_N 16) locked is low and the
lanes' phase is off by up to 68 ps, so the hop is not hitless. The final error in band 2, -0.38 ps, is the
105 C tables' own lock error. A die warms over milliseconds or longer; the 20 us ramp is already
thousands of the loop's 1/e times, so the loop tracks both quasi-statically, and no tracking lag shows:
the largest error without hop is the 0 C lock's own static error, 0.103 ps. The two cases take 0.2
CPU-seconds each.

## Blocks and ports

One leaf block a file in `circuit/`; `circuit/haktap_core.sp` assembles them.

| block | ports | operation |
|---|---|---|
| haktap_core | ckin b0 b1 b2 vcrst pfd_en awake p0..p15 early late vc_lo vc_hi clamp_lo clamp_hi clk_logic vdd vss | The assembly. The logic's outputs (band code, vcrst, pfd_en, awake) are inputs here and its inputs (early, late, vc_lo, vc_hi, clamp_lo, clamp_hi) and clock clk_logic outputs. p0..p7 are taps 0..7 and p8..p15 their complements, each through a phbuf into 40 fF. Every tap 0..9 and complement carries exactly the next stage's input and one phbuf (DR-7); every phase output and dummy carries the same pin load as p0 (the detector's, a sampler's and the servo's pins, 1.43 fF at tt); the servo reads p7, p8, p15 and p0 and acts on WS1's outputs; every local net carries {cwire*cspread}. |
| div2 | ck en q qb vdd vss | Static master-slave divide-by-2 of differential C2MOS latches, the q and qb sides mirror copies net for net, so q/qb cross at mid-swing. The master is transparent while ck is low, the slave while ck is high. en comes from asynchronous logic (awake) and is retimed on ck inside. A free-running parity divider toggles on every ck rise, in standby too; while en is high the master takes its next state from it, so after standby q restarts on the ckin/2 grid it had before (R2-3). |
| dcell | inp inn outp outn bp bn b0 b1 b2 vdd vss | Current-starved pseudo-differential delay cell; outp follows inp, so the pair is non-inverting. One pull-up rail device on bp and one pull-down rail device on bn a cell (9 fins each), shared by both sides, so both edge trains draw on the same rails and a rail's offset moves rising and falling edges alike (R4-1); raising Vc raises the current and shortens the delay. Band 0 (b2..b0 = 000) is the lightest load, band 7 the heaviest (0.94, 1.64 and 3.22 fF switched on each output). A cross-coupled keeper makes outp and outn cross at mid-swing. |
| phbuf | in out vdd vss | Four slvt inverters at minimum length, tapered about 3x a stage (2n/3p, 7n/10p, 18n/24p, 48n/62p fins) into 40 fF of lane wiring and one flip-flop pin; the first stage is the only load on its tap (0.27-0.37 fF), and the PMOS of the second and last stages are trimmed a fin so that rise and fall delays match. |
| pfd | ref fb en awake up upb dn dnb done vdd vss | Tri-state detector of two hand-made resettable edge cells (the kit's resettable flop resets too slowly), an AOI21 reset through a two-inverter delay whose one shared pair ends both output pulses at once, so the net width is the error and up and dn overlap by the reset pulse (no dead zone). It acts when en and awake are high, after a ripple counter has seen 8 ref rises since awake (done, a port, which runs the inversion servo), released on ref's falling edge; the start-up logic hangs on its own pin inverter, so ref's and fb's edge paths are exact copies. |
| servo | p7 p8 p15 p0 done rst bn w1p w1n vdd vss | The inversion servo (doc/inversion-servo.md), in the core on p7, p8, p15, p0 and WS1's outputs. Two pulses from rising edges only, a = p7 and not p8, b = p15 and not p0, steer a top source mirrored from bn through an H-bridge of saturated switches into a floating 250 fF between tp and tn, one way during a and the other during b, and through a dump otherwise; a bottom lvt pair on tp and tn sets the common mode. A weak-inversion pair on WS1's outputs, its tail on bn, turns tp - tn into tap 0's duty, and a quarter replica of that tail mirrored into both outputs gives back its common-mode current, so the servo nulls p7 to p8 against p15 to p0 and leaves tap 0's rising edges where they were. done (eight reference cycles after awake, the pfd's) runs it; rst (the logic's vcrst) shorts tp to tn through a 4-fin sram PMOS; in standby Cs holds its state. 52 devices. |
| cpbias | up upb dn dnb bias_en vcrst b0 b1 b2 vcp bp bn th_lo th_hi cl_lo cl_hi vdd vss | Replica at Vc makes bp and bn for the cells through diodes longer than the cells' legs (60 and 80 nm against 40 and 60), and an internal 20 nm copy of bn for its own rails, OTA and clamp tails; the rails vbnp and vbnn carry 2.5 I(Vc) through a string of always-on copies of the pump switches whose middle an OTA holds at vcp, so up matches down; the pump current is 2.5 I(Vc) x 8/(6 + b), stepping about 1.12 a band as the line's Kdl does (R3-12). An AND(up, dn) replica of the switches drives the servo so that the overlap charge integrates to zero (R3-11). Two continuous comparators block dn below vc_floor and up above vc_top and give the clamp flags cl_lo and cl_hi (R3-9). The ladder, 50 uA, gives vc_top, th_hi, th_lo and vc_floor; vcrst drives vcp to vc_top through a 16-fin lvt gate from the ladder's 3.4 kOhm, a 1/e time of 1.0-1.9 ns into the loop capacitor, so the two logic cycles of VCRST hold five of them at 4.8 GHz (R4-2; the note on the Vc reset path); bias_en low stops every bias current and holds both flags low. |
| loopcap | vcp vcap hold_n vdd vss | The loop capacitor, 320 fF x cspread on vcap, behind a bootstrapped two-gate hold stack; hold_n high connects vcap to vcp, low isolates it, a follower of vcap holding the stack's middle node. |
| vcmon | vcp th_lo th_hi cl_lo cl_hi ck vc_lo vc_hi clamp_lo clamp_hi vdd vss | Clocked window comparator: vc_lo is 1 when vcp is below th_lo (the long-delay guard), vc_hi when above th_hi; both held from one rising edge of ck to the next. Passes cpbias's clamp flags to the logic as clamp_lo and clamp_hi. |
| sampler | d ck q vdd vss | Kit flip-flop (DFFHQNx1) with an inverter on D, so that its QN is q, and an always-on transmission gate on the clock that moves both decisions about 4 ps earlier. Used twice: early is d9b at p0 rising, late is d8 at p1 rising; the inverter hands early's rising data to the flop's fast falling decision and late's falling data to the slow one, which has 26 ps of room in lock at 4.8 GHz (R2-1). |
| div16 | ck q vdd vss | Ripple of four toggle stages, each a static master-slave flip-flop of clocked inverters with its inverted output fed back, all 1-fin rvt (the kit's flip-flop and its parasitic network made the benches 3x slower a step); from div2's buffered q, clk_logic is ckin/32. |

## Tools the project needs

- **`signoff`**, the machine's sign-off command: it runs the benches at every corner and holds each
  figure to the specification's locked rows. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
  `signoff/pending`.
- ngspice (with the kit's BSIM-CMG model through OSDI), Python 3 with NumPy (and matplotlib 3.10.8 with
  Pillow 11.3.0 for `make datasheet`, which installs them), GNU make, Verilator and a
  C++17 compiler (the model), Icarus Verilog (the reset test). `.ci/run` installs what is missing.
- The kit's stock OpenROAD flow at FLOW_HOME with yosys, openroad and OpenSTA's `sta` (the logic's flow).
  They come with the machine's image, not as packages; `.ci/run` fails plainly where one is missing.

## Set-up

    make loop      # the main job: the loop on transistors at CORNER (tt) and FIN (4.8e9), printing its rows
    make test      # what CI runs: the model built, the measurement tests, signoff run on every
                   # configuration in signoff/, then signoff/pending

Other targets: `make model STEP=phase` (the model's phase step against the transistor loop's, at
CORNER and FIN), `make standby CORNER=ff` (hold leakage on transistors at TEMP, 105 C by default, then
sleep and wake on the model fitted at that corner, then the standby bench's power at that corner and
temperature), `make logic` (the logic bench and the reset test), `make flow` (the logic's flow bench),
`make line`, `make divider`, `make spacing`, `make pump`, `make detector`, `make hold`, `make phbuf`,
`make vcmon`, `make wake` (one bench at CORNER), `make unit` (the measurement tests alone), `make search`
(a directed Icarus test of the logic's search around a stand-in loop, outside CI),
`make noise` (the noise bench at CORNER), `make sens` (the one-device sensitivity sweep of a line cell
and a phase buffer at CORNER, ss for the spacing row), `make servo` (the inversion servo's block bench at CORNER), `make freerun RUN=... SEED=k` (the servo free for 300 cycles on one seed of a spacing run, against its held search), `make rewrite` (the rewrite check of R5-1 at CORNER, ss for the spacing row), `make spread` (div2's duty spread under mismatch at CORNER), `make spemis SEEDS="1 2 3 4"` (the loop bench at ss, 4.8 GHz with its core on each seed's offsets, a folder a seed, and the table of all seeds), `make wireload` (every row with the wire load doubled, beside
the nominal run, and each margin's move; see Wire load; it also writes `doc/wireload.md`),
`make datasheet` (`doc/datasheet.md` and its plots `doc/*.png` from the run of `make test` in
`build/signoff/haktap` and its record `build/signoff/run.txt`, with `doc/wireload.md`; it installs
matplotlib and Pillow at pinned versions if they are missing, fails on a missing or unreadable run, and
gives the same bytes from the same run).
The tables of the logic bench in `tests/cases/` are made by `python3 tools/cases.py --from-run
RUN_FOLDER` from a model run's tables (tt, from a model run at tt 105 C), `--ramp-from MODEL_FOLDER` for
the temperature ramp's pair at tt 0 C and 105 C from one run, with the made-up sets beside them; `python3 tools/cases.py --standin` writes `tests/cases/standin`, a fixed synthetic set for
the unit tests of the fit and the model (see their README files).

## Benches

| bench | kind | what it prints |
|---|---|---|
| line | deck | band_min_ps, band_max_ps, overlap_min_pct over the range it reads from cpbias (vc_floor_v, vc_top_v), tune_min_ratio, band_ratio, Kdl of bands 0, 3 and 7, duty_err_ps (p8 rising against p0 rising, R3-6) and duty_p0_width_ps, drift_ps (same Vc at 0 and 105 C); four lines through div2 from a 300 Ohm driver, the long end at 1.6 GHz |
| divider | deck | fmax_ghz of div2 (swept to 12 GHz), its duty error and power, div16's fmax, hold_ok |
| model | command (`bench/loop.py model`) | the block tables at the corner (the line at five points of the range and one 15 mV below vc_floor, where a wake step can leave vcap; the pump 5 mV inside the clamp levels; hold leakage and the wake step; samplers, ladder, loop capacitance, bias pole; the Vc reset's 1/e time vcrst_tau_ns from vc_floor and vcrst_short_pct, the share of that step still missing after two logic cycles at 4.8 GHz (R4-2); div2's restart after an odd and an even hold, from the wake bench's deck, as div2_slip (R2-3); the pump rails' slow mode from `bench/rails.py`), the servo's state (`bench/servo_state.py`: a_s, its pull on d8b and p0, its range ends, its reset time and standby drift, from short held runs of the servo on the line at 2 GHz, S-13), `bench/fit.py`, then the model: cold_lock_us and wake_settle_ns, each the worst of 3.2, 4.0 and 4.8 GHz and of the servo's equilibrium at either end of its range; a phase that never returns within the model's 1.5 us after wake counts as 1200 ns, the run less its 300 ns hold time, a lower bound |
| loop | command (`bench/loop.py loop`) | the same block figures, but only what its run uses: the line of every band at the vc_lo threshold (what the search visits), then the band the search would take over the range and the pump in that band, no standby and no samplers (its logic is held); the band the search would take, vc_lock_v, kdl_ps_per_v, i_pump_ua, loop_gain_a, the preset; the servo's preset (S-12): two runs of the whole core at the lock point, vcp held and the detector off, the servo's tp - tn held at 0 and 10 mV, its zero charge between them (servo_preset_vd_v); the whole core on transistors, the servo held at that preset through the detector's wait like vcp: spe_ps, locked, dj_pp_ps, power_mw, the 16 spacings, servo_vd_move_mv (tp - tn from the detector's start to the end); step_err_pct with tau_transistors_ns and tau_model_ns |
| spacing | command (`bench/spacing.py`) | worst_ps of the 16 spacings at 2 GHz, ss, over 8 fixed seeds of 10 mV delvtrand, one draw a device with parallel parts merged (`bench/mismatch.py`, R5-1), each seed on the band the logic's search takes on its own line and locked inside that band's window (R5-4): per seed its band, lock Vc, window, worst and the two inversion steps; the rms of p7 to p8, of p15 to p0 and of the other fourteen steps; the figure without mismatch; the merged device count; div2 through the core's kit BUFx2 pair with div16 on q's buffer; the inversion servo on p7, p8, p15, p0 and WS1 with its tp - tn held by a source, Newton steps on (Vc, tp - tn) taking d8b's error within 0.25 ps and the servo's mean charge a cycle within 0.1 ps of A - B of zero (S-10): the servo's zero-charge tp - tn, its gain K of A - B, its charge per ps of A - B and its pull on d8b at the nominal lock, and per seed its held tp - tn and residual |
| freerun | command (`bench/freerun.py`), run by `make freerun RUN=<a spacing run's folder> SEED=k`, outside CI | seed k of that spacing run at its lock Vc with the servo free (its Cs in place) from tp - tn = 0 for 300 reference cycles, against a held run at the bench's tp - tn: both worst and inversion steps, the servo's final tp - tn, max_spacing_move_ps against 0.1 ps (S-10) |
| rewrite | command (`bench/rewrite.py`), run by `make rewrite` | the spacing bench's seed 1 at its own band and lock on the netlist and on a copy with devices written as parts (separate lines and `m`): both runs' merged device counts, device lines and figures, rewrite_max_delta_ps against 0.01 ps (R5-1) |
| logic | command (`bench/logic.py`), no corners | failures of the self-checking cases around the Verilated logic and the model, the temperature ramp after lock with hop off and on among them; reset_unknown of the Icarus reset test |
| noise | command (`bench/noise.py`) | rj_rms_ps, an estimate from impulse sensitivities and device noise at ckin 3.2 GHz (Noise, above), with the band, lock Vc, Kdl, pump current, loop capacitance, loop gain and bandwidth it used, the jitter by block group and its largest contributors |
| sens | command (`bench/sens.py`), run by `make sens` | the spacing bench's nominal lock, then one full run a device with +10 mV on that device, all its parallel parts together (one device, R5-1; 24 in L3 and the buffer), for every device of cell L3 and of p3's phase buffer, each move carried to lock through the gain run: every device's move of its own step, of p7 to p8 and of p15 to p0; per step the root sum of squares; cell_own_step_sigma_ps, cell_inv_7_8_sigma_ps, buffer_sigma_ps, ordinary_step_sigma_ps (one cell's moves at every offset along its chain and two buffers') and inv_7_8_sigma_ps (17.5 cell variances) |
| servo | command (`bench/servo.py`), run by `make servo` | the servo on the line (WS1 to L7 and a load, ideal complementary drive through 300 Ohm at 2 GHz, bias from cpbias, p0, p8, p7 and p15 through phase buffers into 40 fF), the band and Vc where seven cells make 7T/16, tp - tn held by a source: servo_k_ps_per_v (A - B per volt), servo_i_ua, servo_leak_ff and servo_residual_pct (the leak over the loop's charge gain), servo_a_s, servo_offset_ps and servo_offset_sigma_ps (8 fixed seeds of 10 mV on the servo's own devices), servo_range_ps at both ends, servo_drift_ps (10 us of standby), servo_power_uw |
| pump | deck | cpbias on the detector's pulses (ref and fb from phase buffers into their lanes, vcp on the loop capacitor; held through 1 Ohm where a current is read): I_up, I_dn per band at the range's ends, pump_mismatch_pct, q20_mismatch_pct, the net overlap charge, lock_offset_ps, bias_tau_ns, the clamp test and the current drawn from vcp |
| detector | deck | pfd from phase buffers driven by 15 ps clocks through 300 Ohm, up and dn into cpbias's drivers: reset pulse, up/dn skew, gain error near zero, start-up count, early/late at both signs, sampler decision offsets |
| hold | deck | hold leakage, droop over 10 us, the net wake step with cpbias in standby, on-resistance |
| phbuf | deck | phbuf on tap 1 of a line at 2 GHz in the band the search takes, into its lane: output edge, input capacitance, power, rise/fall skew |
| vcmon | deck | on cpbias's vcp and taps, clocked by div16 from div2: decisions at +-5 mV around both thresholds, decision time, kickback, threshold offset, offset sigma over 8 fixed seeds against the guard (one draw a device, written into the deck by `tools/vcmon_draws.py`; a trip point at the end of the +-192 mV search prints no figure), clamp flags |
| spread | command (`bench/spread.py`), run by `make spread` | div2 from ckin through 300 Ohm at 4.8 GHz into WS1 (band 1, Vc at th_lo) and WS2, the kit BUFx2 pair and div16, 8 seeds of one draw a device on div2 alone: the nominal and sigma of q's, qb's and the q - qb crossing's duty error, each seed's, div2's merged device count |
| wake | deck | div2's phase after an odd and an even count of held ckin periods against the old grid, div2's standby power |
| standby | deck | power_uw, the core's supply asleep at tt with ckin running at 4.8 GHz into div2's pin through 300 Ohm and 15 ps edges, codes held (band 1, vcap at its lock point), averaged over 8 ckin periods after 10 ns held and 4 periods of entry; beside it power_w1_uw over the 8 periods before (the same within 0.1 %), static_uw (the held window), clock_uw, vcmon_uw, leak_uw, pin_uw (what a CMOS driver pays for the pin) and the slow nodes' voltages and moves |
| flow | command (`flow/flow.py`), no corners | the logic through the kit's stock OpenROAD flow for ASAP7 at 150 MHz (synthesis at CORNER = WC, CORNERS slow fast, hold margin 25 ps, 2 threads), routed; then OpenRCX's parasitics and OpenSTA at each corner alone with a 5 % derate (early 0.95, late 1.05 on cells and nets): route_violations, setup_slack_ns and hold_slack_ns (the worst of both corners), cells and area_um2 without fill and taps; a missing report or section, an unparsed line, a check_setup warning or a driver without parasitics fails it |

The loop run holds the logic's outputs at preset codes (band, vcrst low, awake high, pfd_en high after
3 reference cycles): within its reference cycles the logic's clock and counters would change nothing.
cpbias, loopcap and the detector start from a preset (the detector's idle state, its count of 8 done,
from a short transient of its own; cpbias and loopcap from an operating point at the preset Vc), and an
ideal switch added to the bench's copy of the core holds vcp at the preset while the line settles,
released as the detector is enabled. The run starts 15 ps slow of the lock point (15 ps fast where slow
would leave the range), settles for what its loop gain needs and at least 20 cycles, steps at most 2 ps
and T/200, and takes its figures over the last 20 whole cycles. The model bench's and the loop's tables
are made in their own run; benches share no results. The behavioural stand-ins with which the loop was
first closed are in `bench/behavioural/`, with one deck, `loop_b.sp`, whose `.param swap` (0 to 3) puts
in the transistor line, pump and detector one at a time; the four decks it replaces are held at commit
a2a6a9a.

## Run time

CPU minutes per bench and per fault in the clean-clone CI run of 91688ae named under Results (8 cores;
the whole `.ci/run` took 24 minutes of wall time and 158 minutes of user time by `time`, the unit tests
and the model's build included), made by `tools/runtime.py` from that run's folders, beside each
bench's share in the architecture's section 6. A deck bench's run is one ngspice thread, so its wall
time stands for its CPU time; a command bench prints its own CPU minutes, which count both threads where
the spacing bench runs two seeds at once, the flow's two threads and the noise bench's kicked pairs. A
fault's rerun is counted the same way in its own folder; the hold-switch fault's model run stopped
without printing its CPU, so its wall time stands.

| bench | runs | CPU minutes | longest run (min) | share (min) |
|---|---|---|---|---|
| divider | 6 | 2.1 | 0.4 | 9 |
| flow | 1 | 4.7 | 4.7 | 5 |
| line | 6 | 13.3 | 2.5 | 30 |
| logic (wall time) | 1 | 0.1 | 0.1 | 1 |
| loop | 6 | 58.5 | 12.0 | 72 |
| model | 6 | 30.4 | 6.3 | 30 |
| noise | 3 | 9.7 | 3.3 | 12 |
| spacing | 1 | 14.8 | 14.8 | 20 |
| standby | 1 | 1.2 | 1.2 | 2 |
| fault band_search_on_window: logic (wall time) | 1 | 0.0 | 0.0 |  |
| fault band_search_on_window: build (wall time) | 1 | 0.2 | 0.2 |  |
| fault div2_restart_parity_lost: model | 1 | 5.2 | 5.2 |  |
| fault div2_slave_on_master_phase: divider | 6 | 5.0 | 1.0 |  |
| fault flow_no_hold_margin: flow | 1 | 5.3 | 5.3 |  |
| fault flow_timing_repair_skipped: flow | 1 | 5.2 | 5.2 |  |
| fault hold_switch_plain: model (wall time) | 1 | 5.1 | 5.1 |  |
| benches | 31 | 134.8 | | 181 |
| faults' reruns | 12 | 26.1 | | 19 |
| all | 43 | 160.9 | | 200 |

The whole run, 160.9 CPU-minutes, is inside the architecture's 200 (R3-7, R3-13, R4-4): on a 2-core
machine about 80 minutes against CI's 120. Two shares are missed. The faults' reruns took 26.1 against
19: the two flow faults rerun the whole flow at 5.2-5.3 CPU-minutes each, where the flow bench itself
read 4.7 in this run and 3.5 in the run of 41f82f4 on the same flow, so most of that is the machine's
speed (the same three benches took 178 and 310 CPU-minutes in two runs of an earlier issue), and the two
model faults 5.1-5.2 each, as the model bench's runs now cost (budget-faults-cpu on `signoff/pending`).
The model bench took 30.4 against 30 (23.1 in the run of 41f82f4): its line table holds each point on
its own delay and runs the point again where the hold missed by over 3 %, 1.7-3.0 CPU-minutes of a run;
at ss 0 C every point ran twice. The loop bench took 58.5 against 72 (56.0
before): its line decks now hold T/2 between their edges and the servo's held run doubles as the lock's
offset, so the in-core comparisons cost little, and its settling cycles come from the slower of the
product and the model's own step (46-80 cycles before, 49-93 now).

What the issue's cuts cost, each shown by a run: the rail and bias-pole decks pulse cpbias with ideal
pulses of the detector's own reset width rather than the detector itself, 0.19-0.45 CPU-minutes a run
against about 5 at ff and 8-10 at tt and ss; in a run of the same deck with the detector as the source at
ff, 4.8 GHz (this session, the note on the model in the core) the rails' 1/e time read the same,
0.608 ns, and k_up 19.5 against 23.0 /V, which moves the model's own step tau by 0.8 % (1.557 against
1.570 ns, offline on the CI run's params). The line decks run at the core run's 2 ps time step; 5 ps
moved a delay by 0.2 ps (one run at ff 0 C, band 3). The pump, detector, phase-buffer and window-monitor
benches run outside CI (no row uses them): 5.2-5.3, 5.1-5.7, 1.9-2.4 and 4.8-5.0 CPU-minutes a corner on
real drive (the note on block benches on real drive). `make spemis` runs outside CI, 10.1-11.0
CPU-minutes a seed.

## Status

What is not built yet or not met stands in `signoff/pending`, a row each with its reason and best
figure; CI prints it. Design failures met on the way are in `doc/notes/`, one note each with its cause
and fix, and each row still missed keeps its attempts there. `doc/design_review.rst` is the project's
review table: a row for each finding of the design reviews (DR-1 to DR-13, R2-1 to R2-4, R3-1 to
R3-13, R4-1 to R4-10, S-1 to S-14 from the review of the inversion servo's plan, doc/inversion-servo.md, and R5-1 to R5-5 from the review of the shared-rail landing)
with its failing case, severity, fix and the test or run that covers it.
