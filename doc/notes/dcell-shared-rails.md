# dcell: shared starve rails compress the fast bands' tuning

**Seen.** The first shared-rail cells of the phase-spacing issue (one pull-up and one pull-down rail a
cell, three legs of 2 fins, inverters and keepers as before, the cpbias diodes at the legs' length) were
run in a quick deck outside the benches (build/cellx/line.py: eight bands side by side, ideal
complementary drive through 300 Ohm, cpbias making bp and bn from a held Vc, 8-cell delays at 0.43 and
0.6 vdd). Against the product cell of the time:

| cell | band 0, ss 105 C: top / floor (ps) | tuning | band 7 floor, ff 105 C (ps) | band 7 floor, ss 0 C, 1.6 GHz |
|---|---|---|---|---|
| product (separate starves, 6 fins) | 148 / 281 | 1.90 | 377 | 1085 ps, full swing |
| legs 60/40 nm (N/P) | 132 / 196 | 1.48 | 274 | 929 ps (at 0.8 GHz) |
| legs 80/60 nm | 145 / 204 | 1.41 | 286 | 962 ps (at 0.8 GHz) |
| legs 80/60 nm at twice the density | 219 / 258 | 1.18 | not run | not run |
| legs 60/40 nm, weights 0.98/2.1/4.6 fF | 136 / 205 | 1.51 | 365 | bands 6 and 7 lose their swing |

**Cause.** Between edges no current flows, so the shared node charges to the rail through the legs; at
an edge it gives that charge to the switching output before the legs' current takes over. The node
holds both sides' inverter sources and the legs' drains, about twice a side's node, and longer legs at a
higher overdrive leave a larger swing on it. The burst is a fixed charge an edge: it is a large share of
band 0's load at low current and a small share of band 7's. So band 0 runs fast at the floor (its
tuning falls from 1.9 to 1.4-1.5), and the band loads act more at ss 0 C floor than at ff 105 C floor
(band 7 over band 0 at the floor: 3.6 against 2.45 for the 60/40 nm legs). Raising the weights until band
7 holds 328 ps at ff 105 C takes band 7 past its swing at 1.6 GHz at ss 0 C (R4-8 foresaw the move; its
direction at ss 0 C floor turned out the other way, faster, since the burst dominates there).
Legs at twice the density lose their headroom at vc_top: 219 ps against 198 for band 0.

**Fix.** A helper's search over leg length, count and density, inverter and keeper size, weights and
the diodes' length (build/cellx2, about 40 candidates, each at ss, ff and tt, 0 and 105 C, at both wire
loads) found one cell that holds both ends: legs of 3 fins, three a rail, at 40 nm (PMOS) and 60 nm
(NMOS), on cpbias diodes of 4 fins at 60 and 80 nm (the legs shorter than their diodes gain current at
low Vc more than at high, which narrows the corner spread at the floor), keepers of 2 fins (they slow the
low-current end, tuning 1.57 at ff 105 C, and restore band 7's swing at ss 0 C), weights 0.94/1.64/3.22
fF. In the quick deck: band 0 at the top 136-166 ps at ss, band 7 at the floor 349-352 ps at ff 105 C,
tuning at least 1.57, overlap at least 39 %, full swing at ss 0 C floor (tap 4 at 0.908-0.916 of vdd).
cpbias keeps its pump, OTA and clamp tails on an internal copy of the old 20 nm bn diode (`bni`), so
their currents are as before. Band 7's delay at ff 105 C and its swing at ss 0 C sit on one line for every
keeper, weight and density tried; only the diodes' length against the legs' moved off it.
