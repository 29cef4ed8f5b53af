# vcmon: the offset search cut the seeds' trip points at its end

**Seen.** With one draw a device, part 6's hi comparator gave -23.95 mV at tt, the end of the bench's
search less half a step, and offset_sigma_hi_mv 17.00 mV was printed as a figure
(`signoff sim signoff/haktap.toml vcmon --corner tt`, 2026-12-22, draws of the first generated block).
With the search widened to +-96 mV the same part gave -32.48 mV and the sigma 18.94 mV.

**Cause.** The binary search took 9 halvings of +-24 mV about the threshold. A trip point beyond that
span ends at the span's end, and nothing told it from a trip point inside. The per-line figures were
cut too: the old netlist with its old draws at ff gave 27.14 mV for part 8's hi comparator and a
sigma of 10.28 mV against the 9.29 mV of the README (plain ngspice on signoff's ff header, +-96 mV).

**Fix.** The search spans +-192 mV in 12 halvings (the same 0.094 mV step), inside the rails at both
thresholds, and a trip point within 0.1 mV of the span's end prints a failure line and no offset
figure. At +-96 mV the tt run of the current draws stopped there (part 1's hi comparator at -100.8 mV).
