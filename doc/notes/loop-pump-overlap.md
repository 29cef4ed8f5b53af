# loop: +1 ps static phase error from the pump while up and dn overlap

**Seen.** With cpbias at sha1 de378654 (100 fF rail reservoirs), swapping it into the loop (tt) moved
the static phase error from about 0 to +1 ps. With the behavioural detector, `spe_ps` read 0.95 at fref
2.4 GHz and 1.33 at 1.6 GHz. With the transistor detector as well, it read +1.03 and +1.07 ps at
2.4 GHz (presets +17 and -17 ps) and +1.10 ps at 1.6 GHz, and +1.04 ps at a 0.5 ps step. The
transistor detector with the ideal pump gives +0.004 ps (runs in `bench/behavioural/README.md`). So
the pump is the source. The sign (fb lags: a longer up pulse every cycle) says the pump takes charge
off vcp at lock, yet the pump bench has up stronger than down at the lock point.

**Cause.** At lock, up and dn are on together for the detector's reset overlap every cycle, and that
case is not the sum of up alone and dn alone. The probe drives cpbias with vcp held by a source and
up/upb and dn/dnb pulsed together, 16 ps wide with 5 ps edges, every 417 ps. It gives this net charge
into vcp per cycle (cpbias de378654; the probe `build/dev/behav/pump_overlap.sp` run directly in ngspice
on that version's netlist as signoff listed it for the loop runs):

| vcp (V) | 0.305 | 0.332 | 0.36 | 0.39 | 0.42 |
|---|---|---|---|---|---|
| up alone (aC) | +493 | +585 | +664 | +734 | +805 |
| dn alone (aC) | -424 | -530 | -625 | -705 | -758 |
| both together (aC) | -13 | -32 | -52 | -65 | -48 |
| as phase error (ps) | 0.43 | 0.89 | 1.26 | 1.41 | 0.95 |

Alone, up is 10 % stronger. Together, down wins by 32 aC at 0.332 V, where the loop locks: that is
0.89 ps against the loop's 0.95-1.10 ps. Against the overlap width at 0.332 V the net is -19, -32,
-41, -35 and -17 aC for 8, 16, 32, 64 and 128 ps. It is not a steady current difference, which would
grow with the width, but a transient of the two gates and the rails switching together, largest near
30 ps. The 1 pF version (381d0cef) gives -36 aC (1.02 ps) in the same probe (`pump_overlap` run in
`bench/behavioural/README.md` at commit a2a6a9a). b6ca7808 gives -47 aC (1.23 ps) at 0.332 V and
0.75-1.76 ps over the range; its loop settles at +1.24 ps (2.4 GHz) and +1.25 ps (1.6 GHz). In that
version the net also grows with the width (-22, -47, -89, -148, -203 aC for 8 to 128 ps), so a steady
current difference while both switches are on has been added to the transient (run `bh_pump_overlap_v3`,
listed in the same README at commit a2a6a9a).

**What should change (cpbias; circuit/ was not touched here).** The 3 ps row holds, but the pump's
share is at or over its 0.9 ps budget over most of the range (the architecture, section 7), and that
is at tt only. The pump bench should measure this case (up and dn on together for the detector's reset
width, from the pfd bench) and print it as ps of phase error over [vc_floor, vc_top] at every corner.
The pump can then be balanced for it, for example by DR-11's replica servo run with both switches on.
A shorter reset pulse (inside 10-25 ps) also lowers it.
