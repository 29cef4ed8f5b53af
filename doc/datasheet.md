# Haktap datasheet

Generated file: made by `make datasheet` (tools/datasheet.py) with its plots, doc/*.png, from one signoff run of `make test`: the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores (its run record, build/signoff/run.txt), verdict OPEN. Do not edit it by hand; the tables of ports, registers and the sequence are taken from the README by heading, the wire-load table from doc/wireload.md, the open items from signoff/pending.

## What it is

Haktap is a 16-phase delay-locked loop (DLL) clocking IP for a quad serial-lane receiver, designed on
the ASAP7 predictive FinFET kit at 0.7 V. It halves the lanes' 3.2-4.8 GHz clock to 1.6-2.4 GHz and
gives each lane's phase picker 16 phases, 26-39 ps apart, from an eight-cell current-starved
pseudo-differential delay line locked to half a period. A self-symmetric charge pump whose overlap
charge a pulsed replica nulls, an inversion servo that holds the two inversion steps equal, band calibration over eight switched-load bands by its own logic, lock
and loss detection and a fast-relocking standby complete it. This is a pre-layout design: every analog
block is a hand-written transistor netlist, the logic is SystemVerilog, and a C++ model around the
Verilated logic, fitted from block benches at each corner, runs cold lock, standby and wake.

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

## Ports

The core and its leaf blocks (the README's Blocks and ports section):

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

The logic (the README's Logic section):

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

## Registers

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

## Operating modes and sequences

The logic's sequence with the reset values of its registers (the README's Logic section):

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

The logic's counts in time at the ends of the input range (clk_logic is ckin/32: 100 MHz at 3.2 GHz, 150 MHz at 4.8 GHz), from the cycles of the sequence table and the registers' reset values:

| sequence | cycles | at 3.2 GHz | at 4.8 GHz |
|---|---|---|---|
| reset release | 2 | 20 ns | 13.3 ns |
| Vc reset (VCRST) | 2 | 20 ns | 13.3 ns |
| one band of the search (VCRST, SETTLE, DECIDE) | 13 | 130 ns | 86.7 ns |
| lock flag after the band is accepted (TRACK, LOCK_N) | 16 | 160 ns | 107 ns |
| cold lock in band 0 | 2 + 13 + 16 | 310 ns | 207 ns |
| cold lock in band 7 | 2 + 13 x 8 + 16 | 1.22 us | 813 ns |
| loss of lock (LOSS_N) | 4 | 40 ns | 26.7 ns |
| drift and hop ignored after wake (WAKE_N) | 16 | 160 ns | 107 ns |

Cold lock on the model at each corner, from reset release to the lock flag with the band search, and the band it accepts (the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; bench `model`, run folders spec/model/CORNER_temp_T):

| corner | 3.2 GHz | 4.0 GHz | 4.8 GHz | worst |
|---|---|---|---|---|
| tt 0 C | 0.6003 us (band 3) | 0.4163 us (band 2) | 0.2869 us (band 1) | 0.6003 us |
| tt 105 C | 0.7703 us (band 5) | 0.4882 us (band 3) | 0.3202 us (band 2) | 0.7703 us |
| ss 0 C | 0.4303 us (band 1) | 0.3443 us (band 1) | 0.2002 us (band 0) | 0.4303 us |
| ss 105 C | 0.5203 us (band 2) | 0.3283 us (band 1) | 0.2869 us (band 1) | 0.5203 us |
| ff 0 C | 0.9703 us (band 7) | 0.6402 us (band 5) | 0.4002 us (band 3) | 0.9703 us |
| ff 105 C | 0.9203 us (band 7) | 0.6803 us (band 6) | 0.4469 us (band 4) | 0.9203 us |

Wake on the model after 10 us of standby: the time from wake until the phase stays within 1 ps of its locked value (same runs; the row standby_return holds the fast corner at 105 C):

| corner | 3.2 GHz | 4.0 GHz | 4.8 GHz | worst |
|---|---|---|---|---|
| tt 0 C | 12.603 ns | 10.108 ns | 9.23 ns | 12.603 ns |
| tt 105 C | 16.353 ns | 13.58 ns | 10.897 ns | 16.353 ns |
| ss 0 C | 18.256 ns | 17.607 ns | 16.759 ns | 18.256 ns |
| ss 105 C | 17.603 ns | 15.08 ns | 12.981 ns | 17.603 ns |
| ff 0 C | 13.228 ns | 10.579 ns | 8.009 ns | 13.228 ns |
| ff 105 C | 16.355 ns | 13.081 ns | 10.066 ns | 16.355 ns |

The Vc reset on transistors: the 1/e time from vc_floor to vc_top of cpbias into the loop capacitor, and the share of that step still missing as the two cycles of VCRST end at 4.8 GHz (same runs, the model bench's block tables):

| corner | 1/e time | share missing |
|---|---|---|
| tt 0 C | 1.41 ns | 0.005 % |
| tt 105 C | 1.41 ns | 0.005 % |
| ss 0 C | 1.91 ns | 0.057 % |
| ss 105 C | 1.9 ns | 0.05 % |
| ff 0 C | 1.02 ns | 0 % |
| ff 105 C | 1.03 ns | 0 % |

![Wake after standby on the model](wake.png)

Figure: the phase after 10 us of standby at ff 105 C, from the model (the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; spec/model/ff_temp_105/wake_F.csv, the model's traces fitted from the schematic's block tables); the larger move of p0 and d8b from their locked places, each reference cycle after wake, for each input. The wake instant is the trace's settling point less the bench's wake_settle_Fg_ns. At 3.2 GHz Vc goes from 0.3398 V at lock to 0.3391 V after standby (wake_3.2.log), and the phase settles 16.355 ns after wake and stays within 0.84 ps to the run's end (1499 ns). At 4.0 GHz Vc goes from 0.3513 V at lock to 0.3504 V after standby (wake_4.0.log), and the phase settles 13.081 ns after wake and stays within 0.889 ps to the run's end (1500 ns). At 4.8 GHz Vc goes from 0.3441 V at lock to 0.3434 V after standby (wake_4.8.log), and the phase settles 10.066 ns after wake and stays within 0.878 ps to the run's end (1500 ns).

## Results per corner

From the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores, verdict OPEN.

Each row of the specification as the limits lock it:

| row | what it measures | limit |
|---|---|---|
| band_low | shortest tap0-to-tap8 delay of the fastest band, at the control voltage's short-delay end (transistors, line bench) | at most 198 ps |
| band_high | longest tap0-to-tap8 delay of the slowest band, at the control voltage's long-delay end (transistors, line bench) | at least 328 ps |
| band_overlap | least overlap of two adjacent bands, as a share of the wider band's span (transistors, line bench) | at least 10 % |
| divider_toggle | highest input frequency at which the divide-by-2 divides correctly (transistors, divider bench) | at least 5 GHz |
| static_phase_error | \|mean rising-edge offset\| of inverted tap 8 against tap 0 once locked, untrimmed (transistors, loop run) | at most 3 ps |
| phase_spacing | worst \|spacing - 31.25 ps\| of the 16 adjacent phases at 2 GHz over the fixed seeds, untrimmed (transistors, line bench) | at most 4 ps |
| deterministic_jitter | peak-to-peak deviation of any phase output's rising edges from an ideal periodic grid once locked (transistors, loop run) | at most 2 ps |
| loop_locks | 1 when the loop, started from preset codes with a phase error, holds inverted tap 8 within 5 ps of tap 0 on each of the last 20 reference cycles (transistors, loop run) | at least 1 |
| loop_locks_typical | 1 when the loop at the typical corner, started from preset codes with a phase error, holds inverted tap 8 within 5 ps of tap 0 on each of the last 20 reference cycles (transistors, loop run) | at least 1 |
| cold_lock | from reset release to the lock flag, band search included, worst over 3.2, 4.0 and 4.8 GHz input (model) | at most 2.5 us |
| standby_return | after 10 us of standby, time from wake until the phase stays within 1 ps of its locked value, worst over 3.2, 4.0 and 4.8 GHz input (model) | at most 100 ns |
| active_power | average supply power of every transistor block in the locked loop run, phase buffers into 40 fF each (transistors) | at most 4 mW |
| model_agreement | \|tau(model) - tau(transistors)\| / tau(transistors) for the 1/e settling of the phase-step response (model against loop run) | at most 20 % |
| random_jitter | rms random jitter of inverted tap 8 against tap 0, from impulse sensitivities and device noise | at most 0.3 ps (stretch) |
| standby_power | supply power in standby, clocks stopped, codes held (transistors) | at most 50 uW (stretch) |
| logic_bench | failed checks of the self-checking logic bench around the model, the case where calibration can't succeed included | at most 0 |
| logic_reset | logic outputs still unknown after reset in the Icarus reset test | at most 0 |
| flow_routed | detailed-routing violations of the logic in the kit's stock OpenROAD flow | at most 0 |
| flow_setup | worst setup slack at the slow and fast corners with a 5% derate, at 150 MHz | at least 0 ns |
| flow_hold | worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns |

Each row per corner, with its margin (the distance to the limit in the row's unit, positive when met, and as a share of the limit) and the bench and run folder that made it. The netlist column is signoff's: schematic for transistor netlists and the model fitted from them, configured for the logic and its flow.

| row | corner | limit | figure | margin | share of the limit | status | netlist | bench, run folder |
|---|---|---|---|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 107.709 ps | +90.291 ps | +45.6 % | met | schematic | line, spec/line/tt_temp_0 |
| band_low | tt temp=105 | at most 198 ps | 108.64 ps | +89.36 ps | +45.1 % | met | schematic | line, spec/line/tt_temp_105 |
| band_low | ss temp=0 | at most 198 ps | 141.594 ps | +56.406 ps | +28.5 % | met | schematic | line, spec/line/ss_temp_0 |
| band_low | ss temp=105 | at most 198 ps | 140.115 ps | +57.885 ps | +29.2 % | met | schematic | line, spec/line/ss_temp_105 |
| band_low | ff temp=0 | at most 198 ps | 86.974 ps | +111.026 ps | +56.1 % | met | schematic | line, spec/line/ff_temp_0 |
| band_low | ff temp=105 | at most 198 ps | 89.063 ps | +108.937 ps | +55.0 % | met | schematic | line, spec/line/ff_temp_105 |
| band_high | tt temp=0 | at least 328 ps | 662.69 ps | +334.69 ps | +102.0 % | met | schematic | line, spec/line/tt_temp_0 |
| band_high | tt temp=105 | at least 328 ps | 495.14 ps | +167.14 ps | +51.0 % | met | schematic | line, spec/line/tt_temp_105 |
| band_high | ss temp=0 | at least 328 ps | 1108.46 ps | +780.46 ps | +237.9 % | met | schematic | line, spec/line/ss_temp_0 |
| band_high | ss temp=105 | at least 328 ps | 757.12 ps | +429.12 ps | +130.8 % | met | schematic | line, spec/line/ss_temp_105 |
| band_high | ff temp=0 | at least 328 ps | 427.5 ps | +99.5 ps | +30.3 % | met | schematic | line, spec/line/ff_temp_0 |
| band_high | ff temp=105 | at least 328 ps | 335.7 ps | +7.7 ps | +2.3 % | met | schematic | line, spec/line/ff_temp_105 |
| band_overlap | tt temp=0 | at least 10 % | 57.7668 % | +47.7668 % | +477.7 % | met | schematic | line, spec/line/tt_temp_0 |
| band_overlap | tt temp=105 | at least 10 % | 45.0221 % | +35.0221 % | +350.2 % | met | schematic | line, spec/line/tt_temp_105 |
| band_overlap | ss temp=0 | at least 10 % | 54.9868 % | +44.9868 % | +449.9 % | met | schematic | line, spec/line/ss_temp_0 |
| band_overlap | ss temp=105 | at least 10 % | 39.3658 % | +29.3658 % | +293.7 % | met | schematic | line, spec/line/ss_temp_105 |
| band_overlap | ff temp=0 | at least 10 % | 63.7266 % | +53.7266 % | +537.3 % | met | schematic | line, spec/line/ff_temp_0 |
| band_overlap | ff temp=105 | at least 10 % | 51.5737 % | +41.5737 % | +415.7 % | met | schematic | line, spec/line/ff_temp_105 |
| divider_toggle | tt temp=0 | at least 5 GHz | 12 GHz | +7 GHz | +140.0 % | met | schematic | divider, spec/divider/tt_temp_0 |
| divider_toggle | tt temp=105 | at least 5 GHz | 12 GHz | +7 GHz | +140.0 % | met | schematic | divider, spec/divider/tt_temp_105 |
| divider_toggle | ss temp=0 | at least 5 GHz | 8 GHz | +3 GHz | +60.0 % | met | schematic | divider, spec/divider/ss_temp_0 |
| divider_toggle | ss temp=105 | at least 5 GHz | 8 GHz | +3 GHz | +60.0 % | met | schematic | divider, spec/divider/ss_temp_105 |
| divider_toggle | ff temp=0 | at least 5 GHz | 12 GHz | +7 GHz | +140.0 % | met | schematic | divider, spec/divider/ff_temp_0 |
| divider_toggle | ff temp=105 | at least 5 GHz | 12 GHz | +7 GHz | +140.0 % | met | schematic | divider, spec/divider/ff_temp_105 |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.007 ps | +2.993 ps | +99.8 % | met | schematic | loop, spec/loop/tt_fin_3200000000.0 |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.01 ps | +2.99 ps | +99.7 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.101 ps | +2.899 ps | +96.6 % | met | schematic | loop, spec/loop/ss_fin_3200000000.0 |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.101 ps | +2.899 ps | +96.6 % | met | schematic | loop, spec/loop/ss_fin_4800000000.0 |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.146 ps | +2.854 ps | +95.1 % | met | schematic | loop, spec/loop/ff_fin_3200000000.0 |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.128 ps | +2.872 ps | +95.7 % | met | schematic | loop, spec/loop/ff_fin_4800000000.0 |
| phase_spacing | ss | at most 4 ps | 6.601 ps | -2.601 ps | -65.0 % | missed, pending | schematic | spacing, spec/spacing/ss |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.088 ps | +1.912 ps | +95.6 % | met | schematic | loop, spec/loop/tt_fin_3200000000.0 |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.181 ps | +1.819 ps | +91.0 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.164 ps | +1.836 ps | +91.8 % | met | schematic | loop, spec/loop/ss_fin_3200000000.0 |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.121 ps | +1.879 ps | +94.0 % | met | schematic | loop, spec/loop/ss_fin_4800000000.0 |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.116 ps | +1.884 ps | +94.2 % | met | schematic | loop, spec/loop/ff_fin_3200000000.0 |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.091 ps | +1.909 ps | +95.5 % | met | schematic | loop, spec/loop/ff_fin_4800000000.0 |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/tt_fin_3200000000.0 |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/ss_fin_3200000000.0 |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/ss_fin_4800000000.0 |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/ff_fin_3200000000.0 |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/ff_fin_4800000000.0 |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/tt_fin_3200000000.0 |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 | +0.0 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6003 us | +1.8997 us | +76.0 % | met | schematic | model, spec/model/tt_temp_0 |
| cold_lock | tt temp=105 | at most 2.5 us | 0.7703 us | +1.7297 us | +69.2 % | met | schematic | model, spec/model/tt_temp_105 |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +2.0697 us | +82.8 % | met | schematic | model, spec/model/ss_temp_0 |
| cold_lock | ss temp=105 | at most 2.5 us | 0.5203 us | +1.9797 us | +79.2 % | met | schematic | model, spec/model/ss_temp_105 |
| cold_lock | ff temp=0 | at most 2.5 us | 0.9703 us | +1.5297 us | +61.2 % | met | schematic | model, spec/model/ff_temp_0 |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9203 us | +1.5797 us | +63.2 % | met | schematic | model, spec/model/ff_temp_105 |
| standby_return | ff temp=105 | at most 100 ns | 16.355 ns | +83.645 ns | +83.6 % | met | schematic | model, spec/model/ff_temp_105 |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.9562 mW | +2.0438 mW | +51.1 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 2.137 % | +17.863 % | +89.3 % | met | schematic | loop, spec/loop/tt_fin_3200000000.0 |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 9.346 % | +10.654 % | +53.3 % | met | schematic | loop, spec/loop/tt_fin_4800000000.0 |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 11.855 % | +8.145 % | +40.7 % | met | schematic | loop, spec/loop/ss_fin_3200000000.0 |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 11.061 % | +8.939 % | +44.7 % | met | schematic | loop, spec/loop/ss_fin_4800000000.0 |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 6.914 % | +13.086 % | +65.4 % | met | schematic | loop, spec/loop/ff_fin_3200000000.0 |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 0.011 % | +19.989 % | +99.9 % | met | schematic | loop, spec/loop/ff_fin_4800000000.0 |
| random_jitter | tt | at most 0.3 ps | 1.50844 ps | -1.20844 ps | -402.8 % | missed | schematic | noise, spec/noise/tt |
| random_jitter | ss | at most 0.3 ps | 1.58474 ps | -1.28474 ps | -428.2 % | missed | schematic | noise, spec/noise/ss |
| random_jitter | ff | at most 0.3 ps | 1.30091 ps | -1.00091 ps | -333.6 % | missed | schematic | noise, spec/noise/ff |
| standby_power | tt | at most 50 uW | 28.969 uW | +21.031 uW | +42.1 % | met | schematic | standby, spec/standby/tt |
| logic_bench | tt | at most 0 | 0 | +0 |  | met | configured | logic, spec/logic/tt |
| logic_reset | tt | at most 0 | 0 | +0 |  | met | configured | logic, spec/logic/tt |
| flow_routed | tt | at most 0 | 0 | +0 |  | met | configured | flow, spec/flow/tt |
| flow_setup | tt | at least 0 ns | 2.205 ns | +2.205 ns |  | met | configured | flow, spec/flow/tt |
| flow_hold | tt | at least 0 ns | 0.021932 ns | +0.021932 ns |  | met | configured | flow, spec/flow/tt |

## Delay line tuning

![Delay against Vc for every band](tuning.png)

Figure: tap 0 to tap 8 delay (eight times the mean cell delay of tap 0 to tap 2) against Vc for the eight bands at each corner and temperature, at five points of the range and one 15 mV below vc_floor, on the schematic (transistors: the model bench's line decks, the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; spec/model/CORNER_temp_T/tables/line.csv); the guards vc_floor and vc_top (solid) and the thresholds th_lo and th_hi (dashed) from the same runs' blocks.csv; the shaded strip is half the period over the input range, 208.3 to 312.5 ps. The rows band_low and band_high come from the line bench's whole line, not from these tables.

## Loop

The loop on transistors at each corner and input (the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; bench `loop`, run folders spec/loop/CORNER_fin_F): the band the search would take, the lock point and line gain, the pump current and loop gain a, then the core's static phase error, jitter and power, and the phase step's 1/e time on transistors and on the model from the same band and preset.

| corner, input | band | Vc lock (V) | Kdl (ps/V) | I pump (uA) | a | spe (ps) | DJ p-p (ps) | power (mW) | tau transistors (ns) | tau model (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 3.2 GHz | 3 | 0.3264 | 2653 | 35 | 0.267 | 0.007 | 0.088 | 1.444 | 2.430 | 2.482 |
| tt 4.8 GHz | 1 | 0.3332 | 1562 | 47.3 | 0.213 | 0.010 | 0.181 | 1.956 | 2.333 | 2.115 |
| ss 3.2 GHz | 2 | 0.3183 | 1939 | 30 | 0.148 | 0.101 | 0.164 | 1.231 | 5.535 | 4.879 |
| ss 4.8 GHz | 1 | 0.3584 | 834 | 43.8 | 0.093 | 0.101 | 0.121 | 1.725 | 5.572 | 4.956 |
| ff 3.2 GHz | 6 | 0.3430 | 2494 | 38.5 | 0.315 | 0.146 | 0.116 | 1.830 | 1.919 | 1.786 |
| ff 4.8 GHz | 3 | 0.3538 | 1556 | 55.5 | 0.283 | 0.128 | 0.091 | 2.439 | 1.454 | 1.454 |

![Lock transient, transistors and model](lock.png)

Figure: the phase step at tt 4.8 GHz (band 1), d8b against p0 each reference cycle, on the schematic (transistors: the loop run) and on the model from the same band and preset Vc (the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; spec/loop/tt_fin_4800000000.0/lock_transient.csv and model_step.csv). 1/e times 2.333 ns and 2.115 ns, 9.35 % apart (model_agreement); each is taken after its own detector's wait, as the loop bench takes them.

## Noise

![Phase noise by source](noise.png)

Figure: single-sideband phase noise of d8b against p0 after the loop's high-pass, by block group, on the schematic (transistors: bench `noise`, the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores; spec/noise/tt/phase_noise.csv, spec/noise/ss/phase_noise.csv, spec/noise/ff/phase_noise.csv).

Random jitter by block group (contributors.csv of the same runs), an estimate from impulse sensitivities and device noise, not a noise transient (the README's Noise section); the row random_jitter takes the total, 1.50844 ps at tt, 1.58474 ps at ss, 1.30091 ps at ff.

| corner | group | rj rms (ps) | share (%) |
|---|---|---|---|
| tt | line cells | 0.6825 | 20.5 |
| tt | front cells | 0.591 | 15.3 |
| tt | phase buffers | 0.1811 | 1.4 |
| tt | div2 | 0.2101 | 1.9 |
| tt | cpbias | 1.17 | 60.2 |
| tt | loopcap | 0.1184 | 0.6 |
| ss | line cells | 0.7631 | 23.2 |
| ss | front cells | 0.6609 | 17.4 |
| ss | phase buffers | 0.265 | 2.8 |
| ss | div2 | 0.3142 | 3.9 |
| ss | cpbias | 1.145 | 52.2 |
| ss | loopcap | 0.108 | 0.5 |
| ff | line cells | 0.5788 | 19.8 |
| ff | front cells | 0.5012 | 14.8 |
| ff | phase buffers | 0.1536 | 1.4 |
| ff | div2 | 0.1648 | 1.6 |
| ff | cpbias | 1.022 | 61.8 |
| ff | loopcap | 0.1017 | 0.6 |

## Wire load

Every row with the wire load doubled beside the nominal run, from doc/wireload.md, which `make wireload` generates; its first lines name the two runs that made it, which need not be the run above.

Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit 91688ae; do not edit it by hand.
Nominal run, 0.15 fF a net: /tmp/ci1/main/build/signoff/haktap, verdict OPEN, report.json of 2026-12-23 03:12 UTC.
Wire run, 0.3 fF a net: /tmp/ci1/main/build/signoff/wireload, verdict FAIL, report.json of 2026-12-23 03:35 UTC.
Both runs were made on the same decks and circuits (their reports' input hashes). The margin is in the row's unit and as a share of the limit, the move in the unit and in points of that share.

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

wireload: 20 rows, 68 points compared; 0 failures

## Run time

CPU minutes per bench and per fault's rerun in the signoff run of commit ee952e6 on 2026-12-23 19:50 UTC, 8 cores, by tools/runtime.py from the run's folders (a deck bench's wall time stands for its CPU time; a command bench prints its own).

| bench | runs | CPU minutes | longest run (min) | share (min) |
|---|---|---|---|---|
| divider | 6 | 3.5 | 0.8 | 9 |
| flow | 1 | 4.5 | 4.5 | 5 |
| line | 6 | 20.2 | 3.7 | 30 |
| logic (wall time) | 1 | 0.1 | 0.1 | 1 |
| loop | 6 | 76.3 | 15.6 | 72 |
| model | 6 | 38.8 | 8.2 | 30 |
| noise | 3 | 11.9 | 4.2 | 12 |
| spacing | 1 | 19.8 | 19.8 | 20 |
| standby | 1 | 1.4 | 1.4 | 2 |
| fault band_search_on_window: logic (wall time) | 1 | 0.1 | 0.1 |  |
| fault band_search_on_window: build (wall time) | 1 | 0.2 | 0.2 |  |
| fault div2_restart_parity_lost: model | 1 | 6.8 | 6.8 |  |
| fault div2_slave_on_master_phase: divider | 6 | 7.0 | 1.5 |  |
| fault flow_no_hold_margin: flow | 1 | 6.0 | 6.0 |  |
| fault flow_timing_repair_skipped: flow | 1 | 5.8 | 5.8 |  |
| fault hold_switch_plain: model (wall time) | 1 | 6.4 | 6.4 |  |
| benches | 31 | 176.4 | | 181 |
| faults' reruns | 12 | 32.3 | | 19 |
| all | 43 | 208.7 | | 200 |

## Pending

What is not built yet or not met, with its reason and best figure (signoff/pending):

Rows built and not met (figures from the CI run named in the README):

- `stretch-random-jitter`: open (a stretch row, a note to signoff, so listed under a key of its own): rj_rms_ps 1.508 / 1.585 / 1.301 ps at tt / ss / ff against 0.3 (noise bench, an estimate from impulse sensitivities and device noise at ckin 3.2 GHz, the clean-clone CI run of 91688ae named in the README; 1.422 / 1.522 / 1.191 on the cell before the shared rails); cpbias's bias noise is 60 % of the variance at tt (1.17 ps: its replica and diodes move every cell together), the line cells 0.68 ps and the front cells 0.59 ps, the rail devices and the 2-fin keepers among the largest of the cells'. By analysis the cells alone need about six times their charge and overdrive per edge, near the whole 4 mW active power row, so the row is out of reach of this cell at this power; no attempt recorded yet (doc/notes/noise-random-jitter.md)
- `haktap:spec:phase_spacing`: open: worst 6.60 ps against 4 (ss, 8 fixed seeds, spacing bench, the clean-clone CI run of 91688ae named in the README, and the same in every clean-clone CI run since 8c35d7d), with the inversion servo in the core and in the bench's deck, its tp - tn held and searched with Vc to its zero charge (S-10), mismatch drawn once per device (R5-1: 762 devices) and each seed on the band its own logic takes, inside that band's window (R5-4: seven seeds on band 1, seed 7 on band 2); 10.48 ps without the servo (the run of 24541d5). The worst is now an ordinary step (seed 1): the other fourteen steps are 2.73 ps rms, worst 6.60 ps, and the one-device sweep gives an ordinary step 3.00 ps sigma against the 0.95 ps budget (the next issue's, the cell's delay gain per gate volt). p7 to p8 is 2.07 ps rms (4.34 without the servo) and p15 to p0 1.85: the servo leaves their difference at its own offset (about 1 ps sigma at ss) and their sum, which the detector sets through T8 and the buffers of p0 and d8b, moves with the ordinary steps. Eight attempts of the spacing issues and the servo's are recorded in doc/notes/spacing-split-devices.md; the ordinary-step issue's three attempts on the rails' gain per gate volt took the sweep's ordinary step to 1.90, 1.96 and 2.23 ps, and none kept the bands covering 198 to 328 ps at both wire loads with 35 % overlap and band 7 toggling at ss 0 C (the best, attempt 3, band_low 208.9 ps at ss 0 C with the wire doubled; its spacing run, other steps 2.36 ps rms against 2.73, worst 7.39 ps on its own draws): the rails' current headroom at the band's top bounds their gm/I, so the product cell stays and the row stays unmet at its best figure (doc/notes/dcell-gain-per-gate-volt.md)

Faults not caught (signoff's faults check; the notes name the runs):

- `haktap:faults:hold_switch_plain`: not caught: loopcap's hold switch as one plain transmission gate leaks +25 nA into vcap at ff 105 C (model bench, on a copy), which takes vcap past vc_top in 10 us of standby; the model refuses a Vc outside its line table (DR-3), so the run has no figure, a crash and no catch. Inside the table the row can't fail, recovery being logarithmic in the error (DR-13). The slip div2_restart_parity_lost moves standby_return through the model instead (doc/notes/fault-hold-switch.md)

Parts of the specification built in part (the project's own keys):

- `spe-mismatch`: open: the loop's own static phase error under 10 mV per device, one draw a merged device (1148), at ss, 4.8 GHz (make spemis, outside CI, on a4b3831 in the session of the issue on the model as the core runs): seeds 1, 3 and 4 settle at -2.69, +6.81 and -5.98 ps, and seed 2 does not settle in the bench's 90 cycles (-16.52 ps, drifting 0.66 ps over the window, a failed seed): two settled seeds miss the row's 3 ps, all four the architecture's 0.7 ps budget; 7/8 of the worst settled seed, 5.96 ps, shortens the inversion steps beside the spacing row's 4 ps. In one diagnostic run of seed 3 with cpbias's devices undrawn it settled at +0.38 ps: nearly all of it is the pump and what sets its rails (doc/notes/loop-spe-mismatch.md)
- `budget-servo-offset`: open: the servo's own offset sigma over 8 seeds of 10 mV, one draw a device (its 52 devices in the core's form), is 0.74 / 0.96 / 0.59 ps at tt / ss / ff (bench servo, the servo issue's session) against its 0.35 ps part of the 0.5 ps residual, and the spacing bench's seeds leave A - B 1.0 ps sigma about its nominal at ss; the bridge's switches, the lane inputs and the actuator lead. Chopping the gates' roles and the bridge every eight line cycles on clk_logic (117 devices, on the branch servo-chop, commit a676021) read 0.29 / 0.42 / 0.31 ps: ss still misses, the actuator's offset times the leak per pump current being the floor, and it is not in the core (doc/notes/servo-chopping.md). Standby drift at ss 105 C is -0.049 ps against 0.05 and power 86 uW at tt (2 GHz, the bench) against 0.1 mW: both met, the drift by 0.001 ps
- `servo-freerun`: open (S-10): seed 1 of a spacing run of this issue's session with the servo free (its Cs in place) for 300 reference cycles from tp - tn = 0 moved a spacing by at most 0.102 ps from the held search at the same Vc (`make freerun`, its worst 6.599 against 6.597 ps, p7 to p8 +0.300 against +0.280 ps), against 0.1 ps: the free servo settles 0.7 mV from the held zero, its Cs carrying each pulse's ripple that the held source does not
- `servo-range-pull`: open (S-7): the servo's full range (+-32 ps of A - B) pulls d8b about 16 ps, against the 6 ps the plan budgeted inside the Vc guards; with its equilibrium at either end the model's search takes a band either side of the one it takes without it (model bench notes, doc/notes/model-servo-state.md), and cold lock still holds at every corner with at least 60 % of its limit
- `noise-scope`: open: the noise bench's estimate leaves out div2's master latch, parity divider and enable retimer (84 devices holding their state while the slave passes the edge), the cells T9 and DL beyond tap 8, the pump's noise during its pulses, vcmon, the inversion servo's 52 devices (its pulses, its pump and its actuator on WS1's outputs), and the bias noise above half the reference that would alias into the band; every line cell stands on one cell's bias points and p0's buffer on d8b's; the weighting of each device's density through the cycle (a third off the cells' figure) has no transient check, only the constant-density one at tt (README, Noise; doc/notes/noise-crosscheck.md)

Budgets of the architecture not met (project benches; figures and runs in the README):

- `budget-faults-cpu`: open: the faults' reruns took 26.1 CPU-minutes in the clean-clone CI run of 91688ae named in the README against the architecture's share of 19 (18.5 and 19.4 in two runs of an earlier issue on the same faults): the two flow faults rerun the whole flow at 5.2-5.3 each where the flow bench read 4.7 in the same run and 3.5 before, the machine's speed, and the two model faults 5.1-5.2 each, as the model bench now costs; the model bench took 30.4 against its 30 (its line table runs a point again where its hold missed by over 3 %); the whole run 160.9 against 200; a last clean-clone CI run on fddb7f5, documents only since, read 20.4 for the faults, 29.8 for the model bench and 153.9 in all, and one on 5aee08e 18.6 and 167.3, and one on de9f8d5 (the logic's lock rule after a loss by clamp) 20.7, 30.6 for the model bench and 162.2 in all, and one on 30ad957 (a logic-bench refactor since, values identical) 30.9 and 193.8, its benches 162.9 against 141.5 on the same benches, the machine's speed, and one on 122931b (documents only since) 19.9, 34.8 for the model bench and 181.1 in all, and one on ee952e6 (a bench constant named since, the same checks) 32.3, 38.8 for the model bench, 76.3 for the loop bench against its 72 and 208.7 in all, over the 200 of the whole run, its benches 176.4 against 161.2 in the 122931b run on the same netlists, the machine's speed: the faults' share is met in one of these seven runs and the whole run's 200 in all but the last
- `budget-pump-overlap`: open: the pump alone shifts the phase by 0.71 / 0.87 / 0.47 ps at tt / ss / ff (pump bench lock_offset_ps on real drive: the detector's own pulses from phase buffers, vcp on the loop capacitor, the worst of bands 0 and 7 at the range's ends; runs of b38f412 in the session of the issue on the model as the core runs) against its 0.3 ps share; at the loop's own 4.8 GHz lock points the same deck reads 0.05 / 0.26-0.31 / 0.02-0.03 ps; four attempts in doc/notes/cpbias-overlap-charge.md
- `budget-pump-mismatch`: open: the up and down currents differ 3.9 / 5.0 / 3.3 % at tt / ss / ff (pump bench pump_mismatch_pct on ideal drive, single pulses of 20 and 60 ps on a held vcp, the bench of 65b684a run in the session of the issue on the model as the core runs) against 5 %, met at ss by 0.013 points, and the charge of one 20 ps pulse 8.7 / 9.5 / 7.2 % (q20_mismatch_pct); on the detector's drive the bench's four-cycle lead segments read the rails still settling from the segment before (12.8-26.2 % and 12.0-19.1 %), so no real-drive figure of the switches exists yet (doc/notes/pump-bench-real-drive.md)
- `budget-clamp-top`: open: vcp passes vc_top by 5.06 / 3.11 / 7.85 mV at tt / ss / ff with up held on by the detector, vcp on the loop capacitor (pump bench on real drive, runs of b38f412 in the session of the issue on the model as the core runs; 9.1 / 7.3 / 12.2 mV on ideal drive and 160 fF) against 5 mV: missed at tt and ff; five attempts in doc/notes/cpbias-clamp-gating.md
- `budget-clamp-lo-flag`: open at the crossing only: on real drive cl_lo rises at tt, ss and ff and vcp stops 3.6-4.3 mV past vc_floor (pump bench, runs of b38f412); at ss 0 C, the crossing, the earlier ideal-drive bench saw vcp rest on the bottom rail 1.2-1.9 mV above vc_floor with cl_lo never rising, and that crossing was not rerun on real drive
- `budget-wake-step`: open: the net vcap step of a standby cycle with cpbias in standby is 8.3-11.8 mV at ff 105 C with the 320 fF capacitor (hold bench, an earlier issue's session), 13.1-20.8 mV with 160 fF, against 5 mV; the closing switches take their channel charge from vcp, the middle node and vcap (doc/notes/loopcap-wake-with-cpbias.md)
- `budget-vcmon-offset`: open: offset sigma lo / hi over 8 fixed seeds, one draw a device (R5-1: each preamp side is one 40-fin device, drawn once), 16.2 / 37.3, 16.5 / 28.7, 16.1 / 51.0 mV at tt / ss / ff against a quarter of the guard, 4.46 / 4.24 / 4.69 mV (bench vcmon, its comparators alone against DC levels, an ideal drive as an offset is a DC figure; the same figures in its runs on real drive of 6aa5b7d and b99623e in the session of the issue on the model as the core runs); the input pair's own draw gives about 14 mV, and seed 1's tail and bias draws cut the preamp's gain so its hi comparator reaches -101 / -75 / -140 mV; only offset cancellation (R3-10) reaches the budget (doc/notes/vcmon-offset-guard.md)
- `budget-div2-standby`: open: the core asleep at tt, 4.8 GHz, draws 16.2 uW for its clock (div2's clock phases and the parity divider, which runs through standby, R2-3) and the ckin pin 0.60 uW more from a CMOS driver (standby bench, the clean-clone CI run of 91688ae named in the README), against the budget line of 15 uW for input pin and div2 clock; the standby row itself is met at 28.9 uW against 50
- `budget-loop-gain`: open: judged as the plan's section 3 says, the upper bound on the product Kdl I / C and the lower bound on the settling 1 - exp(-T / tau) (loop bench, the clean-clone CI run of 91688ae named in the README): the product reaches 0.315 at ff 3.2 GHz, above 0.3, and the settling is 0.072 at ss 4.8 GHz, below 0.1, where the lock sits high in band 1 and Kdl is 834 ps/V (0.107-0.278 elsewhere); the product stands 13-39 % above the settling while the pump rails' common mode is 0.34-0.54 of the loop's tau (rails-second-mode)
- `budget-duty`: open: duty_err_ps (p8 rising against p0 rising) is 0.05-1.91 ps over the line runs (line bench, the clean-clone CI run of 91688ae named in the README), 1.46 ps at ss 105 C and 1.91 ps at ss 0 C against 0.3 ps systematic (DR-5); 0.84-0.86 at ss on the cell before the shared rails; the line bench's four lines carry no servo; in the core the servo holds p7 to p8 against p15 to p0, which this error enters, but the line bench's figure is taken without it
- `budget-div2-sigma`: open: div2's duty spread under 10 mV mismatch, one draw a device (R5-1), 8 seeds at 4.8 GHz in the core's load (bench spread, make spread, this issue's session): sigma of the q - qb crossing 0.16 ps at tt, 0.22 at ss 105 C, 0.13 at ff 0 C, within 0.25 ps (DR-5) on these draws but 0.27 / 0.40 / 0.21 ps on an earlier draw of the same seeds (pooled 0.23 / 0.32 / 0.17), so not shown met; section 7's 0.15 ps for the inversion steps without the servo is missed at tt and ss; q alone 0.46-0.66 ps, and q's nominal duty error at ss 105 C is +0.31 ps against 0.3 (doc/notes/div2-duty-mismatch.md)
- `budget-band-ratio`: open: adjacent bands step 1.09-1.35 one by one, 1.13-1.19 on average (line bench band_ratio, the clean-clone CI run of 91688ae named in the README), not a near-constant ratio; band 0's first step is the largest; seven decoded unary loads would even it, at about 40 more devices a cell (doc/notes/dcell-band-coverage.md)
- `budget-logic-cells`: open: the logic is 728 ASAP7 cells after the flow's synthesis at WC and 943 routed (flow bench, the clean-clone CI run of 91688ae named in the README), more than the few hundred planned for the 150 MHz flow: 102 flip-flops with async set and reset, a tie cell on each one's unused set pin, and 142 repair buffers; the flow rows are met (doc/notes/logic-cell-count.md)
- `budget-drift`: open: drift_ps, the same Vc at 0 and 105 C, is 1.0-9.3 ps (line bench, the clean-clone CI run of 91688ae named in the README; 10.8-11.9 on the cell before), 9.3 ps at ss, near a guard's worth there: hop or relock is needed on warming (DR-4)

Crossings run once outside CI (doc/notes/crossings.md), listed rather than made rows:

- `crossing-pump-overlap`: open: lock_offset_ps 1.02 at ss 0 C, 0.475 at ff 0.665 V 105 C, 0.535 at ff with passives 1.15, against 0.3
- `crossing-clamp-top`: open: clamp_hi_err_mv 11.0 at ff 0.665 V 105 C, 12.4 at ff with passives 1.15, 7.7 at ss 0 C, against 5
- `crossing-wake-step`: open: wake_step_mv 19.0 at ff 0.665 V 105 C and 7.2 at ss 0 C, against 5
- `crossing-passives`: open: signoff sim refuses --at rspread and --at cspread on a bench whose deck text never names the parameter (detector, phbuf, pump use neither; divider, hold, vcmon, line only cspread), so the passives crossing of those ran as plain reruns of signoff's own decks (doc/notes/crossings.md)
- `crossing-vcmon`: not run: vcmon at ss 0 C and at both passives crossings, and its offset at every crossing (a run takes over 10 minutes); hold at both passives crossings; line at the crossings other than ff 105 C with cspread 1.15

Findings of the review of the shared-rail landing for the issues after this one (doc/design_review.rst):

- `wireload-model_agreement`: open: with every local net's wire doubled (make wireload on the clone of the clean-clone CI run of 91688ae, the session of the issue on the model as the core runs) model_agreement reads 20.75 % at ss 4.8 GHz against 20 (3.5-10.7 % at the other five points; 11.06 % at 0.15 fF): the loop locks band 0 at 0.334 V there and the model settles in 4.49 ns against the transistors' 5.67. With the rail servo's two fitted paths the model settles faster than the transistors at eleven of the twelve points of both runs (by 0-21 %; 2.1 % slower at tt 3.2 GHz), with one pole of the same 1/e time slower at ten of them (by 4-25 %, 23.5 % at ff 4.8 GHz at 0.15 fF): the rail bench's step starts later than either form returns it (at ff 4.8 GHz 6 % of the step back in the first 0.1 ns against 16 % for the fitted pair), a third, faster pole that the model's rail state leaves out (doc/notes/model-in-core.md)
- `model-in-core`: open (R5-2): built, the loop run checks the model in the core at every CI point (the loop tables in the README, the clean-clone CI run of 91688ae): at the core's lock Vc the model's d8b sits within 0.26 ps of the core's, the line's gain within 2.1 %, the vcp step a cycle per ps within 16 %, and model_agreement reads 0.0-11.9 %, over the 10 % the issue aimed at at ss 4.8 GHz (11.1 %) and ss 3.2 GHz (11.9 %), where the model settles faster than the transistors (4.96 against 5.57 ns, 4.88 against 5.53): the core's pump loses charge to its rails at large errors and none near lock (21-37 % below the product I/C over the first cycles), which the model's linear headroom shares carry only in part; carrying the detector's own extra width near lock (a gain of 1.15 at 1 ps) took those points further off (13.1 and 14.8 % offline), so the chain's small-error gain is not the detector's alone (doc/notes/model-in-core.md). With the wire doubled ss 4.8 GHz reads 20.75 % (wireload-model_agreement)
- `rails-second-mode`: open (R5-3): the pump rails' common mode settles with a 1/e time of 0.61-2.49 ns at the six CI lock points, 0.34-0.54 of the loop's tau against the fifth the plan holds (loop bench rails_over_loop_tau, the clean-clone CI run of 91688ae). Three recorded attempts on cpbias's rail servo (smaller reservoirs with a larger zero resistor; 500 fF; more OTA gain within the power share) reached 0.13-0.41 ns at the lock points with attempt 1, but each lost the pump bench's mismatch, lock offset or clamp figures or its band-7 operating point, and cpbias stays as it was: with the power share as it stands a rail five times faster steps five times as far under each pulse (doc/notes/cpbias-rail-servo.md); the model carries the rails' two paths instead (model-in-core)
