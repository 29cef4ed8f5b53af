# servo: offsets drawn per device line, not per device

**Seen.** The servo bench drew one delvtrand for each device line of circuit/servo.sp, 70 in all, and
printed an offset sigma of 0.66 / 0.80 / 0.57 ps at tt / ss / ff over its 8 seeds. Eighteen groups of
those lines are parallel parts of one type and length on the same four nets (the lane inputs and the
gate pull-ups written as two 1-fin lines, the drivers of a and b, the PMOS bridge switches, the actuator
written as four 2-fin lines a side). In silicon each group is one device with one offset (architecture
section 2, R5-1), so the bench drew two or four independent offsets where there is one, and each group's
variance came out a half or a quarter of what it is.

**Cause.** The split was chosen for its offset (the servo's comments claimed it), and the bench's per-
line draw rewarded it. The same error stood in the delay cell and the phase buffer (the note on split
devices in the spacing bench).

**Fix.** The bench copies the servo for its instance through bench/mismatch.py (offset_copy), so each
one-device group draws one offset, keyed by its type, length and nets (the servo's own pins by name),
and prints both counts (`the servo's 48 devices (48 device lines ...)`). The twins are written as the
single devices they are (`nfin=2`, the actuator `nfin=8` a side), with no change of size or function.
Run on both forms at tt (`signoff sim signoff/haktap.toml servo --corner tt`, 2026-12-22,
/tmp/r51servo/tt_split with 70 lines and /tmp/r51servo/tt with 48): every seed's offset agreed within
0.001 ps and K, leak and range to three figures (pump current 19.90 and 19.83 uA), so the rewrite moves
no draw and no figure. The offset sigma under one draw a device is 0.681 / 1.003 / 0.557 ps at tt / ss /
ff (the same command at each corner, /tmp/r51servo/v2_*), against 0.35 ps for the block's part. Those
first two runs, and ss and ff beside them, drew their groups under keys named by the deck's nets (before
the helper kept a block's own pin names, 058cb11): an independent set of 8 seeds, 0.813 / 1.060 / 0.618
ps. A sigma from 8 seeds is good to about a quarter, so at tt and ff the change from 0.66 / 0.80 / 0.57
is inside a sample's spread; the budget is missed either way, and no split can recover it.
