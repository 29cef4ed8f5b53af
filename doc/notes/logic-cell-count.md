# logic: the first version came to 651 ASAP7 cells

**Seen.** Mapped by yosys on the kit's ASAP7 RVT TT libraries (`read_slang rtl/*.sv; synth -top
haktap_logic; dfflibmap` on the SEQ library; `abc` on the AO, OA, SIMPLE, INVBUF and SEQ libraries), the
first version of `rtl/` gave 651 cells (775 generic cells from `synth` alone), against the few hundred
planned for the 150 MHz flow.

**Cause.** Four 8-bit up-counters, each with a magnitude compare against its register (SETTLE, LOCK_N,
LOSS_N, the clamp count) and a hold multiplexer for standby, on top of the 39 register bits with their
write enables and the read multiplexer.

**Fix.** Counters count down from the register value to one, so the compare becomes a zero test; the
step counter doubles as the lock and loss run counter in an accepted band, where the step count is idle;
nothing is held while stby is seen, since the loop still runs until asleep stops the clock and a search
step restarts at wake anyway. The same libraries now give 595 cells, 102 of them flip-flops (asynchronous
reset). The registers, flip-flops and read multiplexer are most of what is left.

**In the flow.** The stock OpenROAD flow's own synthesis at the slow corner (CORNER = WC) gives 728
cells and 96.2 um2, 102 of them the kit's DFFASRHQNx1 (38.7 um2), the only resettable flop; routed,
without fill and taps, 943 cells and 109.9 um2, of which 103 are TIEHIx1 on the flops' unused set pins
and 142 BUFx2, most of them hold repair (flow bench, the clean-clone CI run of 2026-12-21 named in the
README). The flow rows are met with 2.23 ns of setup and 22 ps of hold slack, so the count stays on the
pending list as a budget, not a row.
