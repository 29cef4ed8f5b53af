# Block benches on real drive (R4-3): the pump, detector, phase-buffer and window-monitor figures

The four deck benches were reworked so that each block is driven by its real previous stage, or by a
clock of 15 ps edges through 300 Ohm as `bench/loop.py`'s `clock()`, and loaded by its next stage.
Every figure below comes from one run of the committed deck, `signoff sim signoff/haktap.toml BENCH
--corner C --out build/r4/BENCH_C` (run folders are not committed); tt 0.7 V 25 C, ss 0.665 V 105 C,
ff 0.735 V 0 C. The pump runs are runs of commit b38f412 of branch real-drive; the detector, phbuf and
vcmon runs are runs of commit 6aa5b7d of branch real-drive, but for `detector_tt` and `vcmon_tt`,
runs of its parent b99623e. Neither later commit changed the detector, phbuf or vcmon deck, so those
nine runs are of the same decks as at b38f412. One core a run; CPU minutes are user time from
`/usr/bin/time`. Figures marked "ideal drive" are still taken with an ideal drive or a DC level; the
lines "ideal drive, bench of commit 65b684a" are scratch runs of the pump bench before this rework on
the same circuits (`build/r4/scr/pump_ideal_C`, 1.5-1.6 CPU-minutes each), kept beside the real-drive
figures where the real drive can't yet take them (note "pump bench on real drive").

## What drives and loads each block now

| bench | drive | load | still ideal |
|---|---|---|---|
| pump | the detector (`pfd`), its ref and fb from phase buffers into 40 fF lanes (and 1.07 fF of the lanes' other pins) fed by 2.4 GHz clocks of 15 ps edges through 300 Ohm; lead 0 for the lock offset, then +20, +60, -20, -60 ps, four cycles each | vcp on loopcap behind an ammeter for the lock offset (after 20 detector cycles); vcp held through 1 Ohm where a charge or DC current is read (the currents, q20, the guard and standby currents, the bias pole); the 13 cells' and the servo's bias load | the held vcp where said; at each operating point (the DC reads) the detector is off and up, upb, dn, dnb sit at idle levels from sources through 1 Ohm; two points a band (the range's ends) in bands 0 and 7 |
| detector | ref and fb: the old PWL error sequence as clocks of 15 ps edges through 300 Ohm, each into a phase buffer and its lane | up, upb, dn, dnb into cpbias (band 0, awake, vcp held mid-range): its switch drivers and the replica's | the samplers' data and clocks stay PWL (their figures are taken with ideal drive) |
| phbuf | tap 1 of a line (2 GHz pair through 300 Ohm into WS1, WS2, L0, L1, L2, L3, every tap with a phase buffer and lane; bias from cpbias), in the band the logic's search would take (the lightest whose cells make T/16 at the vc_lo threshold) and at the Vc where they make 31.25 ps a cell | 40 fF and 1.43 fF of pins (p0's, the heaviest lane) | vcp held at the lock level (a DC level) |
| vcmon | vcp: cpbias's vcp with loopcap, pump idle, its level set through 300 Ohm where it is swept and left floating on the loop capacitor for the kickback; thresholds from cpbias's own taps; clock: clk_logic from div2 (ckin 4.8 GHz through 300 Ohm), the kit buffer and div16, as in the core | the core's | part 2 (offset over 8 seeds) keeps the comparators alone against DC levels: an offset is a DC figure |

## Figures

| block | figure | tt | ss | ff | budget (the architecture) | run (tt / ss / ff) |
|---|---|---|---|---|---|---|
| cpbias | lock_offset_ps: net overlap charge a cycle on the loop capacitor after 20 detector cycles at zero lead, worst of bands 0 and 7 at the range's ends, over the mean current | 0.710 (band 0, top, -49.6 aC) | 0.874 (band 0, top, -40.7 aC) | 0.472 (band 7, top, +25.1 aC) | 0.3 ps share of the 0.7 | pump_tt / pump_ss / pump_ff |
| cpbias | the same, ideal drive, bench of commit 65b684a (14 and 22 ps trains, vcp held) | 0.844 | 0.805 | 0.847 | 0.3 ps | scr/pump_ideal_tt / _ss / _ff |
| cpbias | lock_offset_held_ps: the same charge with vcp held through 1 Ohm (an ideal hold) | 0.930 | 1.075 | 0.265 | none of its own | pump_tt / pump_ss / pump_ff |
| cpbias | overlap at lock (the detector's reset pulse, dn's width) | 17.2 ps | 22.2 ps | 14.5 ps | 10-25 ps | pump_tt / pump_ss / pump_ff |
| cpbias | pump_mismatch_pct, real drive (lead segments of four cycles, vcp held; they read the rails' memory, note "pump bench on real drive") | 26.2 % | 12.8 % | 25.6 % | 5 % | pump_tt / pump_ss / pump_ff |
| cpbias | pump_mismatch_pct, ideal drive, bench of commit 65b684a (single pulses of 20 and 60 ps) | 3.9 % | 5.0 % | 3.3 % | 5 % | scr/pump_ideal_tt / _ss / _ff |
| cpbias | q20_mismatch_pct, real drive (third and fourth cycles of a 20 ps lead; as above) | 12.0 % | 17.5 % | 19.1 % | 5 % | pump_tt / pump_ss / pump_ff |
| cpbias | q20_first_mismatch_pct, real drive (first cycle of a 20 ps lead) | 20.0 % | 20.2 % | 12.0 % | none of its own | pump_tt / pump_ss / pump_ff |
| cpbias | q20_mismatch_pct, ideal drive, bench of commit 65b684a | 8.7 % | 9.5 % | 7.2 % | 5 % | scr/pump_ideal_tt / _ss / _ff |
| cpbias | pump current over the range's ends, band 0 / band 7, real drive (from the lead segments, as pump_mismatch_pct) | 28.2-72.3 / 14.0-37.1 uA | 23.1-47.2 / 11.6-23.9 uA | 46.6-110.9 / 25.1-55.3 uA | steps as Kdl (R3-12) | pump_tt / pump_ss / pump_ff |
| cpbias | the same, ideal drive, bench of commit 65b684a | 44.6-89.0 / 20.9-42.9 uA | 32.9-60.5 / 15.4-29.3 uA | 65.0-128.3 / 30.6-61.7 uA | steps as Kdl | scr/pump_ideal_tt / _ss / _ff |
| cpbias | rail asymmetry (vbnp above vcp less vcp above vbnn), worst point | 17.3 mV | 17.0 mV | 18.6 mV | none set | pump_tt / pump_ss / pump_ff |
| cpbias | bias spike on bn, bp (peak to peak over a lock window) | 0.33 mV | 0.46 mV | 0.29 mV | 1 mV | pump_tt / pump_ss / pump_ff |
| cpbias | bias pole, bias_tau_ns (pump idle, vcp stepped 10 mV by a source: ideal drive) | 0.152 ns | 0.220 ns | 0.119 ns | 0.25 ns | pump_tt / pump_ss / pump_ff |
| cpbias | upper clamp: vcp past vc_top with up held on by the detector, on the loop capacitor; cl_hi | 5.06 mV; rises | 3.11 mV; rises | 7.85 mV; rises | 5 mV | pump_tt / pump_ss / pump_ff |
| cpbias | lower clamp: vcp past vc_floor with dn held on; cl_lo | 3.64 mV; rises | 3.70 mV; rises | 4.30 mV; rises | 5 mV | pump_tt / pump_ss / pump_ff |
| cpbias | the clamps, ideal drive, bench of commit 65b684a (vcp on 160 fF): upper; lower | 9.11 mV; 3.43 mV, cl_lo rises | 7.32 mV; 0.75 mV, cl_lo does not rise | 12.20 mV; 4.22 mV, cl_lo rises | 5 mV | scr/pump_ideal_tt / _ss / _ff |
| cpbias | current drawn from vcp at the guard levels, pump idle (a DC read: vcp held, the switches' inputs at idle levels from sources, ideal drive; vcp also carries loopcap here) | 0.180 nA | 0.178 nA | 0.182 nA | none set ("nothing") | pump_tt / pump_ss / pump_ff |
| cpbias | current drawn from vcp in standby, vcp 30 mV below vc_floor (a DC read, ideal drive) | 0.94 nA | 33.2 nA | 0.083 nA | none set; open (note "cpbias: vcp leaks into the idle rails in standby") | pump_tt / pump_ss / pump_ff |
| cpbias | CPU per run | 5.2 min | 5.3 min | 5.2 min | | pump_tt / pump_ss / pump_ff |
| pfd | reset pulse at 2.4 / 1.6 GHz | 16.90 / 16.93 ps | 22.09 / 22.13 ps | 14.22 / 14.23 ps | 10-25 ps | detector_tt / detector_ss / detector_ff |
| pfd | up/dn skew | 0.00013 ps | 0.00016 ps | 0.00005 ps | 0.5 ps | detector_tt / detector_ss / detector_ff |
| pfd | complementary skew (up against upb, dn against dnb), worst | 0.83 ps | 1.03 ps | 0.76 ps | none set | detector_tt / detector_ss / detector_ff |
| pfd | gain error, net width against the error at the pins, worst of the test errors, 2.4 / 1.6 GHz | 15.4 / 14.7 % | 16.4 / 17.5 % | 16.3 / 17.0 % | none set | detector_tt / detector_ss / detector_ff |
| pfd | net width for +1 / -1 / +20 / -20 ps at the pins (2.4 GHz) | +1.113 / -1.154 / +20.48 / -20.49 ps | +1.150 / -1.164 / +20.59 / -20.62 ps | +1.149 / -1.163 / +20.51 / -20.52 ps | none set | detector_tt / detector_ss / detector_ff |
| pfd | start-up: first ref edge acted on, 2.4 / 1.6 GHz; enable, single-pulse and count checks | 9 / 9; pass | 10 / 9; pass | 9 / 9; pass | after 8 ref rises | detector_tt / detector_ss / detector_ff |
| pfd | net width of the first cycle after start-up (20 ps error at 2.4 GHz; 1.6 GHz start) | 20.49 / 115.0 ps | 20.62 / 115.1 ps | 20.51 / 115.0 ps | none set | detector_tt / detector_ss / detector_ff |
| pfd | pin capacitance ref / fb | 0.432 / 0.431 fF | 0.402 / 0.402 fF | 0.483 / 0.483 fF | none of its own (p0's 1.43 fF of pins) | detector_tt / detector_ss / detector_ff |
| pfd | power at 2.4 GHz; in standby | 38.4; 2.2 uW | 34.2; 10.2 uW | 46.6; 0.33 uW | 0.15 mW with the two samplers and vcmon (together 57.2 / 49.9 / 70.1 uW at tt / ss / ff) | detector_tt / detector_ss / detector_ff |
| sampler | early and late right at both signs (ideal drive: data and clocks PWL) | yes | yes | yes | right at both signs | detector_tt / detector_ss / detector_ff |
| sampler | decision offsets late / early (ideal drive) | 9 / -1 ps | 12 / -1 ps | 7 / -1 ps | under 26 ps (R2-1) | detector_tt / detector_ss / detector_ff |
| sampler | pin capacitance clock / data; power, each | 0.82 / 0.37 fF; 4.8 uW | 0.79 / 0.33 fF; 4.2 uW | 0.88 / 0.44 fF; 5.5 uW | none of its own | detector_tt / detector_ss / detector_ff |
| pfd | CPU per run | 5.1 min | 5.7 min | 5.6 min | | detector_tt / detector_ss / detector_ff |
| phbuf | band and Vc the bench locks the line at (T/16 a cell at 2 GHz) | band 2, 0.3314 V, 31.12 ps | band 1, 0.3201 V, 31.13 ps | band 4, 0.3443 V, 31.22 ps | | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | input edge from the tap, 20-80 % (at the band's vc_lo threshold) | 40.2 (43.3) ps | 44.0 (48.2) ps | 38.9 (40.8) ps | none (the line's edge) | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | output edge, 20-80 %, into 40 fF and 1.43 fF of pins (at vc_lo) | 10.09 (10.09) ps | 14.15 (14.15) ps | 7.86 (7.87) ps | 15 ps at ss | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | input capacitance (at vc_lo) | 0.374 (0.368) fF | 0.344 (0.335) fF | 0.418 (0.413) fF | 1 fF | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | rise less fall delay, skew (at vc_lo) | -0.13 (-0.13) ps | +0.96 (+1.01) ps | -0.22 (-0.22) ps | none set (note "phbuf: rise-fall skew near 1 ps at ss on the line's own edges") | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | delay | 29.6 ps | 38.6 ps | 24.6 ps | none set | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | power at 2 GHz | 58.1 uW | 52.3 uW | 67.3 uW | 1.6 mW for 20 at 2.4 GHz (80 uW each) | phbuf_tt / phbuf_ss / phbuf_ff |
| phbuf | CPU per run | 1.9 min | 2.0 min | 2.4 min | | phbuf_tt / phbuf_ss / phbuf_ff |
| vcmon | decides 5 mV either side of th_lo and th_hi (cpbias's taps), one clk_logic edge each | yes | yes | yes | one cycle | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | decision time, clk_logic's rising edge to the output's flip, worst of three | 65.4 ps | 96.6 ps | 47.5 ps | one cycle | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | kickback on vcp floating on the loop capacitor, worst of lo and hi | 0.075 mV | 0.081 mV | 0.163 mV | 0.2 mV | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | clamp flags passed to clamp_lo and clamp_hi | yes | yes | yes | R2-2 | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | power | 9.2 uW | 7.2 uW | 12.5 uW | 0.15 mW with pfd and samplers | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | offset, nominal, lo / hi (comparators alone against DC levels: ideal drive) | -0.05 / -0.05 mV | -0.05 / -0.05 mV | +0.05 / -0.05 mV | a quarter of the guard | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | offset sigma over 8 seeds, one draw a device, lo / hi (ideal drive, DC levels) | 16.2 / 37.3 mV | 16.5 / 28.7 mV | 16.1 / 51.0 mV | a quarter of the guard: 4.46 / 4.24 / 4.69 mV | vcmon_tt / vcmon_ss / vcmon_ff |
| vcmon | CPU per run | 5.0 min | 4.9 min | 4.8 min | | vcmon_tt / vcmon_ss / vcmon_ff |

Met on real drive: the reset pulse, the up/dn skew, the detector's start-up, the phase buffer's edge
and input capacitance, vcmon's decisions, decision time and kickback, the bias spikes, and the lower
clamp at every corner, where cl_lo now rises at ss too (the bench before read vcp 0.75 mV past vc_floor
at ss with no flag, on 160 fF and ideal pulses). Not met: lock_offset_ps (0.47-0.87 ps against 0.3),
the upper clamp at tt and ff (5.06 and 7.85 mV against 5; 7.3-12.2 mV on the old bench), vcmon's
offset (as before), and the charge mismatch of one 20 ps pulse (7.2-9.5 % on ideal drive against 5).
The current mismatch is met on ideal drive (3.3-5.0 %, at ss by 0.013 %); the real-drive current
figures (12.8-26.2 %) are not yet a measure of the switches (note "pump bench on real drive").
