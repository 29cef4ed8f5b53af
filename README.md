# Haktap

Haktap is a 16-phase delay-locked loop (DLL) clocking IP for a quad serial-lane receiver, designed on
the ASAP7 predictive FinFET kit at 0.7 V. It halves the lanes' 3.2-4.8 GHz clock to 1.6-2.4 GHz and
gives each lane's phase picker 16 phases, 26-39 ps apart, from an eight-cell current-starved
pseudo-differential delay line locked to half a period. A self-symmetric charge pump, band
calibration over eight switched-load bands, lock detection and a fast-relocking standby complete it.
This is a pre-layout design: every analog block is a hand-written transistor netlist.

## Block diagram

```
ckin 3.2-4.8 GHz ─► div2 ─q/qb─► WS1 ─► WS2 ─► L0 ─► L1 ─► … ─► L7 ─► T8 ─► T9 ─► DL (load stage)
                    ▲ awake │                  tap0   tap1      tap7   tap8   tap9
                    │       └─► buffer pair ─► div16 ─► clk_logic (ckin/32: 100-150 MHz)
 taps 0..7 and complements ─► phbuf ─► p0..p15 (lanes, 40 fF each)
 tap 8, tap 9 and complements ─► phbuf ─► d8, d8b, d9, d9b (40 fF dummies)
 pfd: ref = p0, fb = d8b ─ up/dn ─► cpbias (symmetric rails, switches, bias bp/bn) ─ vcp ─► loopcap
 early = d9b sampled at p0↑;  late = d8 sampled at p1↑;  vcmon: vcp against the band guards ─► vc_lo, vc_hi
 logic (not built yet): band[2:0], vcrst, pfd_en, awake ◄─ early, late, vc_lo, vc_hi
```

One leaf block a file in `circuit/` (`dcell`, `div2`, `div16`, `phbuf`, `pfd`, `cpbias`, `loopcap`,
`vcmon`, `sampler`); `circuit/haktap_core.sp` assembles them.

## Results

RESULTS_TABLE

## Tools the project needs

- **`signoff`**, the machine's sign-off command: it runs the benches at every corner and holds each
  figure to the specification's locked rows. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
  `signoff/pending`.
- ngspice (with the kit's BSIM-CMG model through OSDI), Python 3 with NumPy, GNU make. `.ci/run`
  installs what is missing.

## Set-up

    make loop      # the main job: the loop on transistors at the typical corner, printing its rows
                   # (CORNER=ss|ff, FIN=3.2e9 choose the corner and the input frequency)
    make test      # what CI runs: signoff run, whole, on every configuration in signoff/, then signoff/pending

Other targets: `make line`, `make divider`, `make pump`, `make detector`, `make hold`, `make phbuf`,
`make vcmon` (one bench at CORNER), `make wireload` (every row with the wire load doubled).
`make standby`, `make model` and `make datasheet` are not built yet and say so.

## Benches

| bench | kind | what it prints |
|---|---|---|
| line | deck | band_min_ps, band_max_ps, overlap_min_pct over the Vc range it reads from cpbias (vc_floor_v, vc_top_v), Kdl, duty_err_ps at tap 0 through div2, drift_ps (same Vc at 0 and 105 C) |
| divider | deck | fmax_ghz of div2, its duty error and power, div16's fmax, hold_ok |
| loop | command (`bench/loop.py`) | the line measured at the corner, the band the search would end in, the lock point and Kdl; then the whole core on transistors from Vc preset 15 ps slow: spe_ps, locked, dj_pp_ps, power_mw, the 16 spacings |
| pump | deck | I_up, I_dn and their mismatch over [vc_floor, vc_top], rail asymmetry, bias pole (bias_tau_ns) |
| detector | deck | reset pulse, up/dn skew, gain error near zero, start-up count, early/late at both signs, sampler decision offset |
| hold | deck | hold leakage, droop over 10 us, wake step, switch on-resistance |
| phbuf | deck | output edge, input capacitance, power, rise/fall skew |
| vcmon | deck | decisions at +-5 mV around both thresholds, threshold offset, kickback |

The behavioural stand-ins with which the loop was first closed are in `bench/behavioural/` (its README
names the decks and what each swaps in).

## Run time

RUNTIME_TABLE

## Status

What is not built yet or not met stands in `signoff/pending`, a row each with its reason and best
figure; CI prints it. Design failures met on the way are in `docs/notes/`, one note each with cause and
fix. `docs/review.md` maps every finding of the design reviews to the test or run that shows it.
