# noise: random jitter of d8b against p0 is 1.2-1.6 ps against the stretch row's 0.3 ps

**Seen.** The noise bench at ckin 3.2 GHz (`signoff sim signoff/haktap.toml noise --corner C`, in the
session of the noise issue, and the CI run named in the README) estimates rj_rms_ps 1.422 at tt, 1.522
at ss and 1.191 at ff. By block group at tt: cpbias 1.172 ps (68 % of the variance), the eight line
cells 0.564, the three front cells on both edges 0.489, div2 0.212, the phase buffers of p0 and d8b
0.180, loopcap 0.118. The cells' and buffers' noise is all white at these biases:
the kit's flicker adds nothing that the loop's high-pass leaves in the band (7.5 MHz to 800 MHz at tt).

**Cause.** Two things, each alone above the row.

The cells are starved. A cell's edge is its load charged by a starve device near weak inversion, and
the white channel noise of that device, integrated over the edge through the impulse sensitivity, gives
about d sqrt(2 kT gamma / (C V Vov)) per edge: with d = 39 ps, C about 5 fF, V = 0.35 V and an overdrive of
about 0.1 V that is 0.2-0.3 ps, and the bench reads 0.20 ps a cell at tt (0.564 / sqrt 8). The d8b edge
passes eleven cells and p0's three more, so the cells alone give 0.75 ps at tt.

The bias is common to every cell. cpbias makes bp and bn from a replica and two diodes of 2 fins
each at a few microamps, with 5 fF on each line for the bias pole (DR-6). Their white noise moves
every cell together, and d8b against p0 moves by 1.36 ps per mV of bp and 1.70 ps per mV of bn (the
bench's two runs 2 mV off). The replica (n.xcp.nrep) and the bp diode (n.xcp.nbpd) give 0.72 and 0.68 ps
each.

**Fix, not made.** The bias share can fall with a quieter replica: more current in the replica and its
diodes, with the capacitance on bp and bn scaled with it so that the bias pole stays where DR-6 put it.
Sixteen times the replica current would cut its noise voltage four times for some 0.2 mW. The cells'
share falls only with more charge per edge at more overdrive: to bring the cells from 0.75 to under
0.3 ps takes about six times C V Vov, so about six times the line's power, near the whole 4 mW of the
binding active power row. So the row is out of reach of this cell at this power by the analysis above;
it stays on `signoff/pending` as unmet with its figures, and the cell's rework for phase spacing (shared
starve rails, R4-1) is where a less starved cell would be weighed against it.

**Shown by.** The noise bench at every corner (rj_rms_ps and rj_GROUP_ps, its ten largest contributors,
contributors.csv and phase_noise.csv in its run folder); the datasheet's noise plot.
