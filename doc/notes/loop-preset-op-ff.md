# loop run: the bias preset's operating point fails at ff with the final cpbias

**Seen.** In the clean-clone CI run of 2026-12-21 both loop runs at ff (0 C, 3.2 and 4.8 GHz input)
stopped after the band search and lock point (band 6 and band 2, a = 0.31 and 0.30): the preset deck,
cpbias with loopcap and the detector at the preset Vc, found no operating point ("Transient op failed,
timestep too small; trouble with node xcp.enb"). So the loop rows had no figure at ff.

**Cause.** Not cpbias. The same deck without the detector converges at ff 0 C (a throw-away deck), and the detector alone, idle with ref, fb and en low, fails its operating point there too
("trouble with node xpfd.refb"): its latches and keepers give gmin and source stepping no path. A
transient of that deck from a supply ramp with `uic` stopped the same way at 92 ps, the detector
still in it.

**Fix.** The preset takes the detector's idle state from a short transient of the detector alone (the
detector bench's start: supply ramp, awake rising, ref counting its 8 edges with en low, then resting
low), read from the last point of its raw file, and cpbias with loopcap from an operating point with
the detector's idle outputs as sources. Both ran at ff 0 C, and the core locked at ff at 3.2 and 4.8 GHz in
the later clean-clone CI runs of 2026-12-21 (the README's Results).

# loop run: the core lost 15 mV of its preset at the start

**Seen.** In the same CI run every core run began 40-55 ps off lock instead of the preset's 15 ps:
vcp read 0.3117 V 20 fs after the start against its preset 0.3266 V (tt, 4.8 GHz), and the error then
fell almost linearly for 15-30 cycles, slewing rather than settling. The 1/e time of the transistors
was 2.4-5.4 ns, partly this start.

**Cause.** The core starts from `.ic` with `uic`. Only cpbias, loopcap and the detector are preset;
every other node starts at 0 V, and its first step couples through the gates on vcp (vcmon's input
pairs, the replica and the comparators) into the loop capacitor.

**Fix.** The bench holds vcp at the preset through the detector's 8-cycle wait by an ideal switch (an
element added to the bench's copy of the core, not to the circuit) and releases it as the detector is
enabled. At tt, 4.8 GHz the error then starts at 17.6 ps (the core locks 2 mV above the line bench's
lock point) and falls as a first-order loop's, to 0.1 ps by cycle 22; the transistors' 1/e time reads
1.80 ns against 2.40 ns before. The settling floor of the run was cut from 40 to 25 cycles with it, and later to 20.
