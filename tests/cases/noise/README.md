# Test inputs of the noise bench: made-up raw files and two delay cells

Two small ASCII raw files written by hand for `tests/test_noise.py`, in the form ngspice's `write` gives
with `filetype=ascii`. No figure here comes from a simulation.

| file | what it holds |
|---|---|
| noise_real.raw | a real noise plot at 1, 10 and 100 kHz: onoise_nx0 is the root of 4e-24 + 4e-20/f A^2/Hz, ONOISE_NX1 a flat 1 pA/rtHz (its name in capitals), onoise_spectrum the root of their sum |
| ac_complex.raw | a complex AC plot at 1 and 10 MHz: v(dly) is 0.3 - 0.4j, then -0.06 + 0.08j (magnitudes 0.5 and 0.1) |

Two delay-cell netlists for the bench's reading of a cell's devices, its mirror twins and its kick nodes:

| file | what it holds |
|---|---|
| dcell_split.sp | the delay cell as committed before the phase-spacing issue: each side with its own pull-up and pull-down starve device |
| dcell_shared.sp | a cell of the shared-rail topology (one pull-up and one pull-down rail a cell, three parallel legs on each), a candidate of that issue's design work; its sizes are not the product's |

The test makes its garbled copies (a wrong point count, a variable missing from the list, an unreadable
value, no values section) from these in a temporary folder.
