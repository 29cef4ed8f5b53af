# Made-up raw files for the noise bench's reader

Two small ASCII raw files written by hand for `tests/test_noise.py`, in the form ngspice's `write` gives
with `filetype=ascii`. No figure here comes from a simulation.

| file | what it holds |
|---|---|
| noise_real.raw | a real noise plot at 1, 10 and 100 kHz: onoise_nx0 is the root of 4e-24 + 4e-20/f A^2/Hz, ONOISE_NX1 a flat 1 pA/rtHz (its name in capitals), onoise_spectrum the root of their sum |
| ac_complex.raw | a complex AC plot at 1 and 10 MHz: v(dly) is 0.3 - 0.4j, then -0.06 + 0.08j (magnitudes 0.5 and 0.1) |

The test makes its garbled copies (a wrong point count, a variable missing from the list, an unreadable
value, no values section) from these in a temporary folder.
