# cpbias: net charge while up and dn overlap

**Seen:** the pump bench before this change gave -19 to -41 aC net for 8 to 128 ps of overlap at
0.332 V, and 0.8 to 2.0 ps of phase shift from the pump alone at tt (README, `make pump`); the loop
runs locked 1.07 to 1.64 ps late. Budget: 0.3 ps for the pump's overlap charge (the architecture,
section 7).

**Cause:** a switching transient, not a current difference (R3-11). Even with the switches' DC
currents made equal (note "cpbias: up and down switch currents 29 % apart"), the up gate works
between vcp and vcp + step and the down gate between vcp - step and vcp, so their NMOS and PMOS cross
threshold at different points of the same gate edges. Uncorrected, the net charge of one 14 ps overlap
reaches 139 aC at the top of the range (band 0, tt: `q_ovl_first_ac`, pump bench).

**Fix:** an overlap replica. A copy of the two switches, driven by AND(up, dn) through copies of the
switch drivers, charges node z. z hangs from x (the middle of the rail string) through 100 kOhm, and
the OTA holds z, not x, at vcp. The replica's net charge each cycle flows through the 100 kOhm, so x
and the rails move against it until the replica's overlap charge, and with it the main pump's, is
near zero. No DC path is added to vcp, and without overlap pulses z = x, so the DC balance holds.

**Attempts** (scratch decks at tt, 0.36 V, 16.6 ps overlap; then the pump bench):
1. z on 20 fF to ground, one AND gate of twice the size driving both replica switches: the servo rang
   with a 6.7 ns period (the 2 ns pole of 100 kOhm and 20 fF inside the rail loop) and drifted to -9 aC.
2. The capacitor from z to x instead (no pole in the rail loop): smooth settling in about 5 cycles, to
   +6.6 aC with the doubled driver and -9 aC with a driver of the main size. The replica's edges set
   the residual.
3. One copy of the main driver for each replica switch, the second input's device 1 fin, so the
   replica's gates see the main gates' edges. Pump bench (`signoff sim signoff/haktap.toml pump
   --corner C`), net charge on the last two cycles of a 14-cycle train of 14 ps and a 10-cycle train
   of 22 ps, bands 0 and 7 over the range: at most 18 aC at tt, 31 aC at ss and 26 aC at ff
   (`q_ovl_max_ac`), that is 0.52, 0.54 and 0.60 ps (`lock_offset_ps`), against 139, 87 and 169 aC
   on the first, uncorrected cycle.
4. 160 fF from z to x (z as stiff as vcp on the loop capacitor): slower settling (8 cycles), no
   smaller residual; 100 fF kept.

**Open** (0.52-0.60 ps against the 0.3 ps share): the residual comes from the replica not seeing exactly what the main switches see (z moves
during a pulse, vcp is held; the bench on vcp behind the hold switch's 0.2 kOhm gave up to 48 aC at
tt). The servo's loop gain is about 4-7 (100 kOhm, the most an ideal resistor may be); a larger,
device-made resistance would cut what the servo leaves but not the replica's own difference.

## Why the pump bench's lock offset and the loop's static phase error differ (R4-3)

**The two figures.** The README gives the pump bench's `lock_offset_ps` as 0.72-0.79 ps over tt, ss
and ff (an earlier issue's session): the worst net charge of the last two cycles of a 14 ps and a 22 ps
train of ideal pulses (6 ps edges, up and dn exactly together), vcp held by a source through 1 Ohm,
divided by the mean of the two single-pulse currents; bands 0 and 7 at the range's ends and middle.
That bench on this branch's circuits reads 0.844 / 0.805 / 0.847 ps at tt / ss / ff (the pump bench of commit
65b684a, scratch runs `build/r4/scr/pump_ideal_tt`, `_ss`, `_ff`). The loop's own static phase error in
the CI run the README names is 0.002-0.148 ps (`spe_ps`, the mean of d8b less p0 over the loop run's
last 20 cycles; 0.034, 0.148 and 0.094 ps at tt, ss and ff with a 4.8 GHz input, where the reference is
2.4 GHz as on the pump bench).

**The bench on real drive.** The pump bench now drives cpbias from the detector, whose ref and fb come
from phase buffers into 40 fF lanes fed by clocks of 15 ps edges through 300 Ohm, at zero lead, so the
overlap is the detector's own reset pulse (17.2, 22.2 and 14.5 ps at tt, ss and ff); vcp rests on
loopcap and the net charge a cycle is read by an ammeter in front of the loop capacitor after 20
detector cycles. It reads `lock_offset_ps` 0.710 / 0.874 / 0.472 ps at tt / ss / ff (`build/r4/pump_tt`,
`pump_ss`, `pump_ff`, runs of commit b38f412 of branch real-drive), each the worst of four points: band 0
at the top of the range at tt and ss (-49.6 and -40.7 aC a cycle), band 7 at the top at ff (+25.1 aC).
The same runs read, with vcp held for four more cycles of zero lead, 0.930 / 1.075 / 0.265 ps
(`lock_offset_held_ps`). The scratch runs named below are copies of the runs of commit 6aa5b7d
(`build/r4/superseded`), whose pump deck differs from b38f412's only in when the clamp runs are read.

**Why they differ.** Three things, each measured:

1. The bench takes the worst over the range's ends, the loop reads its own lock point. The net overlap
   charge changes with Vc and band: at tt it is +10.4 aC a cycle 5 mV above vc_floor and -49.6 aC 5 mV
   below vc_top in band 0 (+0.32 and -0.71 ps), -0.2 and -7.7 aC in band 7; at ff -0.4 and +17.2 aC in
   band 0, -6.5 and +25.1 aC in band 7 (`build/r4/pump_tt`, `pump_ff`). In band 0 at tt it falls
   steadily from the floor: +10.4, +8.5 and +4.4 aC at 5, 14 and 27 mV above vc_floor and -14.3 aC at
   mid-range (scratch copy of `build/r4/pump_tt`, `build/r4/scr/pump_tt_mid`). Every lock point of the CI
   runs lies 22-68 mV above vc_floor (of a 112-125 mV range), in the lower half, where the charge is
   small. The bench's deck at the loop's own 4.8 GHz lock points (the README's loop table: band 1 at
   0.3336 V at tt, band 1 at 0.3586 V at ss, band 3 at 0.3541 V at ff), zero lead on the loop capacitor
   (scratch copies, `build/r4/scr/lock_tt`, `_ss`, `_ff`, 2.5 ps steps), settles over cycles 24 to 39 at
   +2.5 to +2.6, -11.5 to -13.7 and -1.2 to -1.5 aC a cycle: 0.053-0.055, 0.26-0.31 and 0.022-0.027 ps at the
   loop's 47.5, 43.9 and 55.6 uA, beside the loop's 0.034, 0.148 and 0.094 ps. At the lock points the
   pump's part is as small as the loop's whole figure; what else makes up the loop's figure (the
   detector's paths, the lanes' pin loads, signs taken apart) was not separated here. An earlier run of
   80 cycles at the tt lock point read +5.5 to +5.6 aC, 0.12 ps (from a run of the earlier session, not
   kept).
2. The overlap servo needs some 16 cycles. At the tt lock point (`build/r4/scr/lock_tt`) the charge a
   cycle reads -7.6, -3.0, -0.2 and +1.8 aC in blocks of four cycles from cycle 8 (the detector acts
   from cycle 9) and then +2.5 to +2.6 aC; at ss +18.9, +18.2, +5.9, -4.9 and then -11.5 to -13.7 aC. An
   80-cycle run at band 0's floor read -3.8, +4.2, +10.0, +13.5 and then 14.2-14.7 aC (from a run of the
   earlier session, not kept). The old bench read its trains after 14 and 10 cycles from idle, and the
   loop's own run lasts 46-80 cycles with its figure from the last 20.
3. A held vcp reads a different charge from vcp on the loop capacitor: at tt +30.2 against +10.4 aC at
   band 0's floor and -63.0 against -49.6 aC at its top (`build/r4/pump_tt`), at ff +14.1 against
   +25.1 aC at band 7's top (`build/r4/pump_ff`). On loopcap vcp moves during the pulses behind the hold
   switches' two transmission gates; held by 1 Ohm it does not, and the main switches and the replica
   no longer see the same vcp. The loop runs on the loop capacitor, so only the loopcap figure is its.

The ideal drive's own part (equal, instant edges and a fixed 14 or 22 ps width at every corner) was not
separated from these three. Both figures stand: the bench's lock offset is the pump's worst over its
range, 0.47-0.87 ps on real drive against the 0.3 ps share (not met, on the pending list as before),
and the loop's static phase error is the figure at its lock points, where the pump's overlap charge
comes to 0.02-0.31 ps.
