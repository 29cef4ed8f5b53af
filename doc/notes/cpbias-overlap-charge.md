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

**The two figures.** Before this change the pump bench read `lock_offset_ps` 0.84 ps at tt on this
commit's circuits (`signoff sim signoff/haktap.toml pump --corner tt --out build/r4/pump_old_tt`): the
worst net charge of the last two cycles of a 14 ps and a 22 ps train of ideal pulses (6 ps edges, up and
dn exactly together), vcp held by a source through 1 Ohm, divided by the mean of the two single-pulse
currents; bands 0 and 7 at the range's ends and middle. The loop's own static phase error in the CI run
the README names is 0.002-0.148 ps (`spe_ps`, the mean of d8b less p0 over the loop run's last 20
cycles).

**The bench on real drive.** The pump bench now drives cpbias from the detector, whose ref and fb come
from phase buffers into 40 fF lanes fed by clocks of 15 ps edges through 300 Ohm, at zero lead, so the
overlap is the detector's own reset pulse (17.2 ps at tt, 22.2 at ss); vcp rests on loopcap and the net
charge a cycle is read by an ammeter in front of the loop capacitor after 20 detector cycles. It reads
`lock_offset_ps` 0.71 ps at tt (`build/r4/pump_tt`) and 0.87 ps at ss (`build/r4/pump_ss`), each the
worst of four points: band 0 at the top of the range, -49.6 and -40.7 aC a cycle. The same runs read,
with vcp held for four more cycles of zero lead, 0.93 and 1.08 ps (`lock_offset_held_ps`). ff did not run:
the deck has no operating point there (note "pump bench on real drive").

**Why they differ.** Three things, each measured:

1. The bench takes the worst over the range's ends, the loop reads its own lock point. The net overlap
   charge changes sign across the range: in band 0 at tt it is +10.4 aC a cycle 5 mV above vc_floor and
   -49.6 aC 5 mV below vc_top (+0.32 and -0.71 ps), in band 7 -0.2 and -7.7 aC. Every lock point of the
   CI runs lies 22-68 mV above vc_floor (of a 112-125 mV range), in the lower half, where the charge is
   small. The bench's deck at the loop's own
   tt, 4.8 GHz lock point (band 1, Vc 0.3336 V, the README's loop table), zero lead on the loop
   capacitor for 80 cycles (scratch copy of the run folder, `build/r4/scr/long_b1lk.sp`, 2 ps steps),
   settles at +5.5 to +5.6 aC a cycle from the 16th detector cycle on: 0.12 ps at the loop's 47.5 uA,
   beside the loop's 0.034 ps. The rest of the loop's figure (the detector's paths, the lanes' pin
   loads) was not separated here.
2. The overlap servo needs some 16 cycles. In a run of 80 cycles at band 0's floor (tt, `build/r4/scr/long_b0lo.sp`)
   the charge a cycle reads -3.8, +4.2, +10.0, +13.5 aC in the first four blocks of four cycles and then
   14.2-14.7 aC. The old bench read its trains after 14 and 10 cycles from idle, and the loop's own run
   lasts 46-80 cycles with its figure from the last 20.
3. A held vcp reads a different charge from vcp on the loop capacitor: at tt +30.2 against +10.4 aC at
   band 0's floor and -63.0 against -49.6 aC at its top (`build/r4/pump_tt`). On loopcap vcp moves
   during the pulses behind the hold switches' two transmission gates; held by 1 Ohm it does not, and
   the main switches and the replica no longer see the same vcp. The loop runs on the loop capacitor,
   so only the loopcap figure is its.

The ideal drive's own part (equal, instant edges and a fixed 22 ps width at every corner) was not
separated from these three. Both figures stand: the bench's lock offset is the pump's worst over its
range, 0.71-0.87 ps against the 0.3 ps share (not met, on the pending list as before), and the loop's
static phase error is the figure at its lock points, where the overlap charge passes near zero.
