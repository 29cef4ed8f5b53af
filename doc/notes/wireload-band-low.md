# Wire load doubled: the fastest band too slow at ss

**Seen (2026-12-21, whole signoff run with `-D cwire=0.3e-15` on commit 70a7ccd, the first with every
local net wired).** band_low, the fastest band's shortest tap 0 to tap 8 delay, went from 181.8 ps to
222.8 ps at ss 105 C and from 172.8 to 212.0 ps at ss 0 C, against at most 198 ps. With it the loop
run at ss, 4.8 GHz found no band reaching T/2 = 208.3 ps ("230.9 ps at th_hi, 219.2 ps at vc_top"),
the model's cold lock at 4.8 GHz failed at ss 0 and 105 C, and at tt, 4.8 GHz the loop locked band 0
near the top of Vc (Kdl 1250 ps/V), where the model's step was 25.3 % slower than the transistors'
(model_agreement, at most 20 %). The divider row stayed met (6 GHz at ss, 8 GHz at tt, against 5).

**Cause.** The delay cell was small against its wire. Each output carries the next cell's inverter
gates, its own drains and keeper, a phase buffer's input stage, and three band capacitors behind off
switches, of which band 0 sees only the series combination with the switch node's own wire. The 0.15 fF
more on the output and on each band node added about a fifth to band 0's load, and band 0's delay
at the top of Vc at ss is the row's figure.

**Fix.** The cell scaled up, so that the wire is a smaller share: starve devices 4 to 6 fins, inverters
6 to 9 (still 1.5x the starve), band switches 1/2/4 to 2/3/7 fins, the keepers kept at one 40 nm fin;
band weights 0.47/0.83/1.61 to 0.85/1.49/2.92 fF, so that the slowest band keeps band_high; the
load stage's stand-in capacitors 1.5 to 2.0 fF for the wider next cell. Line bench at 105 C
(`signoff sim ... line`, one run each, and the runs of `make wireload`: the first pair for the row
before, D's pair for D's remaining cells, and for E the pair in the README):

| attempt | change | band_min ss, 0.3 fF | band_max ff, 0.3 fF | band_min ss, 0.15 fF | band_max ff, 0.15 fF |
|---|---|---|---|---|---|
| before | 4/6-fin cell, 0.47/0.83/1.61 fF | 222.8 | 376.7 | 181.8 | 368.3 |
| A | cell x1.5, keepers 1 fin, weights x1.5 | 178.5 | 334.9 | | |
| B | as A, keepers 2 fins at 54 nm | 198.9 | 381.8 | | |
| C | as A, weights x1.73 | 180.6 | 363.8 | 150.0 | 358.5 |
| D | as A, weights x1.9 | 181.6 | 385.8 | 150.4 | 380.4 |
| E (taken) | as A, weights x1.8 | 181.1 | 374.3 | 150.2 | 368.9 |

A left band_high 2 % above its limit with the wire doubled; the stronger keepers of B cost 11 % of
speed on every band. C and D trade band 0's series parasitics (about 1 ps) for band 7's reach.
D met every line row at both loads but one figure: with the wire doubled, band 7 at the bottom of Vc
at ss 0 C no longer gave tap 8 a full edge at 1.6 GHz (the line bench's dead point: t8p short of 80 %
of the supply within 0.4 of a period), so band_high and band_overlap had no value there. At that point
C gave 1041.3 ps and E 1079.4 ps with full edges, E leaving more of band_high at ff 105 C than C.
The cells' bias load grows with the starve devices (13 cells x 2 sides x 6 fins on bn and on bp).
The stand-ins for it in the model's block decks and the pump bench were still 156 fins from the first
cut's 6-fin starve devices, 1.5x the 4-fin cell's load; they are right again with this cell.
