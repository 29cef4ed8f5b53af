Made-up inputs for the tests of tools/datasheet.py (tests/test_datasheet.py): a minimal signoff run
(signoff/haktap, with its run record signoff/run.txt), its limits, a pending list and a stand-in for the
project's README (project_readme.md) with the sections the datasheet takes its tables from. No figure
here comes from a simulation. The curves are made by formula: the line's delay falls linearly with Vc,
from 1.5 (120 + 40 b) ps at vc_floor for band b; the lock and wake traces decay exponentially (wake:
10 exp(-k/8) ps at cycle k, the first cycle 0.9 ns after wake). The noise run, spec/noise/tt, is in the
format that bench `noise` is to write: three block groups flat to 1 MHz and falling 20 dB a decade
above, with random jitter of 0.15, 0.10 and 0.06 ps rms, 0.19 ps in quadrature. Every bench log prints
a made-up CPU time, so that tools/runtime.py reads the same table from any checkout.
