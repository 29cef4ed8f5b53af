# Inversion servo: the plan, the block and the servo in the core

This is the plan of the inversion servo that the architecture adds to the core (its sections 2 and 7;
the project review's R4-1 and R4-7). Its first form was written before any of the block was built and
reviewed against the specification by a reviewer with no part in its design; the fourteen findings stand
in doc/design_review.rst as S-1 to S-14, each with its failing case and fix. The section "Revised after
the review" at the end gives the plan as it now stands; where it differs, it overrides the first form.

## Job

The detector locks d8b to p0, so the step p15 to p0 is one cell's falling delay, while the step p7 to p8
collects every cell's rise-fall difference and tap 0's duty error (WS1, WS2 and L0 count 15/8 each). On
the product cell the one-device sweep at ss (bench `sens`) gives each inverter device 0.42-0.47 ps of
p7 to p8 and each keeper 0.10-0.15 ps, about 0.9 ps a cell; over 17.5 cell variances that is 3.9 ps
sigma with the starve rails shared and the starves taken out, so the row (4 ps worst of 8 seeds) can't be
met by the cells alone. The servo compares the two inversion steps and moves tap 0's duty until they are
equal. It acts in every operating mode, holds its state in standby, and is no trim: the spacing row is
taken with it running, untrimmed.

## Sensing

Two pulses from rising edges only, since the row measures rising edges: A from p7 rising to p8 rising,
B from p15 rising to p0 rising. A = p7 and not p8, B = p15 and not p0, each from one AND-NOT gate (an
inverter on the ending phase and a two-input gate); nominally A and B are each T/16 wide (31.25 ps at
2 GHz) and never overlap (A ends at T/2, B at T). The gates read the lane outputs p7, p8, p15 and p0 on
their 40 fF; the other twelve lanes and the four dummies carry a capacitor equal to a gate's input, so
every phase keeps the same load (DR-7). The gates' own offsets count in the residual. (This plan first
split the gates' devices where the one-device sweep showed it paid; parallel parts of one type and length
on the same four nets are one device and draw one offset, architecture section 2 and R5-1, so a split
lowers nothing.)

## Integrator

A fully differential charge pump into one floating capacitor Cs between nodes tp and tn: a PMOS top
source and an NMOS bottom sink in series through an H-bridge. During A the current flows top to tp,
through Cs, tn to bottom; during B top to tn, through Cs, tp to bottom; otherwise it flows through a
dump branch, so the sources never stop. The differential charge per cycle is (I_top + I_bot)/2 times
(A - B): the two sources' mismatch moves only the common mode, so the equilibrium is A = B whatever
their currents. The common mode is held by the bottom sink itself, two parallel devices whose gates are
tp and tn (no DC path off either node). Switch charge injection is the remaining offset (about 0.5 aC a
10 mV switch offset against 10 uA x 1 ps = 10 aC: about 0.05 ps).

## Actuator

Tap 0's duty moves only through an asymmetry between the two edge trains of a cell: outp rising with
outn falling against outp falling with outn rising. The actuator injects a small current into WS1's
outputs: a PMOS pair sourcing into w1p and w1n and an NMOS pair sinking from w1n and w1p, both steered
by tp - tn, so one transition of the differential signal is sped up and the other slowed. At equal tp and
tn both outputs see equal currents. Range: about +-10 ps of tap 0's duty (a current up to a tenth of the
cell's), gain K_a in ps/V of tp - tn.

## Loop

A duty change d at tap 0 moves p7 to p8 by 15d/8 and p15 to p0 by -d/8 once the main loop has taken it
up, so A - B moves by 2d. Per reference cycle the servo corrects a_s = 2 K_a I / Cs of its error. Aim
a_s = 0.02-0.05 at every corner, a fifth or less of the main loop's a (0.13-0.31), so the two loops do
not fight: about 10 uA and Cs of 20-50 fF for K_a near 30 ps/V. Settling: 5 / a_s, 100-250 reference
cycles, 0.25 us at most, inside the cold-lock budget (2.5 us; the search takes 1.2 us and the servo runs
through it).

## Standby

With awake low the top source and the bottom sink are cut and every bridge switch opens, so Cs holds
tp - tn; its leakage over a 10 us standby is budgeted at a tenth of the residual (0.05 ps). The servo
runs whenever the line runs, and draws nothing from vcp.

## Budgets

Residual inversion-step error sigma <= 0.5 ps at ss under 10 mV per device, its own offsets included;
power <= 0.1 mW at tt 2.4 GHz; settles within 0.25 us at every corner; holds its state in standby.

## Benches

- Block bench `servo` at tt, ss, ff: the servo driven by four phase buffers from a delay-cell line at
  2 GHz with a known inversion-step error (0, +-3 ps), reading its gain, its settling and its residual.
- The spacing bench instantiates the servo in its core copy. Its short runs can't wait for the servo to
  settle, so it holds tp - tn from a source and searches it with Vc: each full run reads d8b's error and
  the mean current through the held source (the servo's net charge per cycle, its own offsets included),
  and the pair (Vc, tp - tn) is stepped to null both.
- The loop run and the model carry the servo where it moves a row: the loop run presets tp - tn at the
  nominal equilibrium; the model adds the servo's first-order state with a_s and its pull on d8b.

## Revised after the review

- Leak (S-1). The bridge's top and bottom nodes swap between tp and tn every cycle, so their capacitance
  moves charge C (tp - tn) a cycle: a conductance across Cs that no source length removes (a prototype at
  ss 105 C on the product cell, build/servo: 0.49-0.70 fF a cycle, the same with 40 nm and 120 nm sources).
  The residual is that conductance over the loop's charge gain I K (K the move of A - B per volt of
  tp - tn). So the bridge nodes carry only 1-fin switches and the sources' drains, the pump current is
  about 40 uA, and K is raised by an actuator pair in weak inversion: the budget is a leak of a tenth of
  I K or less, and the block bench prints both.
- Offsets (S-2, S-3). A per-group budget: pulse gates 0.3 ps, switch drivers and switches 0.2 ps, leak
  residual 0.25 ps, in quadrature 0.44 ps. The first prototype (minimum gates, ss 105 C, 8 seeds of the
  servo's own devices) read 0.85 ps sigma; its one-device sweep put the bridge's top switches and the
  gates' input devices first (0.13-0.21 ps each). Drive the switches from their own inverters; chopping
  the gates' roles every logic cycle is the next step. (This bullet first asked to split the input devices
  as well; under R5-1 a split device is still one device, so that gains nothing.)
- Headroom (S-4). The common mode comes from the bottom sink's lvt pair (about 0.35-0.45 V), the
  actuator's slvt pair sits below it with its tail; K_(A-B) of 120 ps/V or more keeps the range inside
  +-0.1 V. The block bench runs the range's ends at ss 0 and 105 C.
- Standby (S-5). The four bridge switches and the reset switch are sram devices; the block bench prints
  the drift of tp - tn over 10 us at ff 105 C as ps of A - B. What is lost recovers at a_s after wake,
  and the model carries that recovery.
- Actuator (S-6). A pair with its tail mirrored from bn (so its current follows the cells'), enabled with
  the pump.
- Start-up (S-7). rst_n low shorts tp to tn; the servo's full range, moved to d8b, is budgeted inside the
  Vc guards (about 6 ps at 1000-1400 ps/V, 4-6 mV of the 17-19 mV).
- Enable (S-8). The pump, the sources and the actuator run on the detector's own count of eight
  reference cycles after awake (the pfd's `done`, made a port), so no pulse of the waking line is
  integrated; awake low stops it at once.
- The can-wait findings (S-9 to S-14) are taken up when the block is built: a_s bounds from wake and cold
  lock, the held search's cost and its free-running check, settling after lock and hop, the loop run's
  preset, the model's two rows, the servo in the bias-pole and spike benches and the pin-load list.

## Built as a block (first form)

circuit/servo.sp holds the servo as the revised plan has it, 48 devices (its 18 twins, once written as
70 lines, are now written as the single devices they are), and bench `servo`
(bench/servo.py, `make servo`) runs it on the line with tp - tn held. It is not yet in the core: the
core's instance, the pfd's `done` as a port, the spacing bench's two-dimensional search (S-10), the
loop run's preset (S-12) and the model's state (S-13) come next. What the build taught, against the
plan:

- The leak scales with the pump current, not with the bridge nodes' capacitance alone: with switches that
  pass the current in triode the bridge nodes follow tp and tn, and G over I stayed near 0.04 fF a uA for
  every source length and driver tried. Saturated switches (rvt PMOS, lvt NMOS, 1 fin) hold the top and
  bottom nodes at their own gate drive and halve it. The residual fraction is then (G/I) / (G/I + K),
  so K alone sets it: about 330 ps/V or more, from a weak-inversion actuator pair with an 8-fin tail on
  bn. A 40 uA pump does not pass saturated 1-fin switches at ss 0.665 V; 13-29 uA over the corners does.
- The actuator's own offset enters the residual as its offset voltage times G/I, whatever K is. Each side
  is one 8-fin device (once written as four 2-fin lines), so only a lower G/I lowers it.
- A switch's threshold sets the top node's voltage through the pulse, 0.15-0.26 ps a 10 mV, not the 0.05 ps
  of charge injection the first plan counted (S-3).
- sram switches (S-5) pass only about 4 uA at ss, too little; cutting the sink by holding bot at vss
  drained tp and tn through the off switches. Standby holds instead by an enable in the sink's source, so
  bot floats and tp, tn keep their charge (drift 0.009-0.063 ps over 10 us).
- The common mode needs a capacitor of its own, 10 fF a side; without it it swung 0.13 V each pulse.
- The range at +-0.1 V overshoots at K of 330-520 ps/V (one pulse vanished at ss 0 C): the bench takes the
  range's ends where the linear gain gives 30 ps.
- The actuator's tail is cut with bn in standby, not by done, so it acts through the eight wake cycles
  (a departure from S-6, open).
- The offset budget is missed at every corner: 0.68 / 1.00 / 0.56 ps sigma at tt / ss / ff against 0.35
  for this block's part, over 8 fixed seeds with one 10 mV draw a device (R5-1; `signoff sim
  signoff/haktap.toml servo --corner tt` and ss and ff, 2026-12-22, the R5-1 session). A second set of 8
  seeds under the same rule read 0.81 / 1.06 / 0.62 ps: a sigma from 8 seeds is good to about a quarter.
  The figures once printed, 0.66 / 0.80 / 0.57 ps, drew each twin's halves apart and so counted 70
  devices where silicon has 48 (doc/notes/servo-one-device-offset.md). The bridge's NMOS switches
  (0.25-0.26 ps a 10 mV each, one device each), the PMOS switches and the lane inputs (0.14-0.16 ps a half
  in the sweep of the split form, so about twice that a device, not rerun) and the actuator lead. A split
  lowers none of them. Chopping the gates' roles and the bridge every logic cycle would cancel the gate
  and switch terms but not the actuator's, which needs a lower G/I; a device's term falls with its delay
  gain per volt of gate (longer, at a higher overdrive).

## In the core (the servo issue)

haktap_core instantiates the servo as `xsv p7 p8 p15 p0 done vcrst bn w1p w1n vdd vss`: the detector's
count of eight reference cycles after awake is now a pfd port, `done`, and runs it; the logic's vcrst
resets it (power-up, each band step of the search, each hop or relock), through the port `rst`. Its gates
load p0 and p8 with 0.25 fF and p7 and p15 with 0.19 fF on a rising edge at tt (a deck of the servo
alone); every other lane and dummy carries a capacitor making up the same 1.43 fF (DR-7). Its gates on bn
(the top source's reference, the actuator's tail and the tail's replica, 12 fins) are in the bias load of
the pump deck and of the loop and model benches. Two faults found on the way into the core, each with a
note:

- The actuator's tail current, about 60 uA at tt, sank from both of WS1's outputs and made tap 0's
  rising edges 4.5 ps late on both sides, which A - B does not see and p0 to p1 and p8 to p9 take whole
  (5.0 ps of nominal worst). A quarter replica of the tail mirrored into both outputs gives it back
  (doc/notes/servo-common-mode-sink.md).
- The 1-fin sram reset switch had 0.23-0.3 V of drive at the common mode and took 93 ns to 18.5 us
  against vcrst's 13-20 ns (the model bench's reset deck). The reset is a 4-fin sram PMOS from an
  inverter of rst (doc/notes/model-servo-state.md).

The block in its core form, 52 devices, at tt / ss 105 C / ff 0 C (`signoff sim signoff/haktap.toml
servo --corner tt`, ss, ff, 2026-12-22, the servo issue's session): K 354 / 344 / 332 ps/V, pump 19.3 /
13.2 / 28.4 uA, leak 0.62 / 0.51 / 0.83 fF, 8.3 / 10.2 / 8.1 % of the loop's charge gain, a_s 0.027 /
0.016 / 0.044, nominal offset -0.22 / -0.30 / +0.00 ps, offset sigma over 8 seeds 0.74 / 0.96 / 0.59 ps
against 0.35, range +33.9 / -31.6, +33.8 / -31.0, +33.1 / -32.0 ps, drift over 10 us of standby
-0.010 / -0.049 / -0.009 ps against 0.05, power at 2 GHz 86 / 61 / 125 uW.

Chopping (the fallback of S-2) was built and benched on the block in the same session, on a branch
(servo-chop, doc/notes/servo-chopping.md): the gates' roles and the bridge swapped every eight line
cycles on clk_logic, with lane pass gates and a commutator, 117 devices. It cancels the gates' and
switches' terms but not the actuator's, which is its offset times the leak per pump current; the best
form read 0.29 / 0.42 / 0.31 ps at tt / ss / ff, so ss still misses 0.35. It is not in the core: it
more than doubles the servo's devices, every point of the spacing bench's held search would need a run
in each chop phase, and a chop leaves a triangle of 0.1-0.2 ps peak to peak on tap 0's duty, while on
the spacing row the servo's own residual is not what binds (the spacing note's servo section).
