# vcmon bench: no operating point once div2, div16 and cpbias share the deck

**Seen.** The first real-drive `bench/vcmon.sp` (vcmon on cpbias's vcp and loopcap, clocked by div16 as
clk_logic is made in the core, ckin at 4.8 GHz through 300 Ohm) stopped before its transient at tt:
dynamic gmin stepping, true gmin stepping and source stepping failed, then "Transient op failed,
timestep too small". The same deck with `itl1=1000 srcsteps=50` (the pump bench's options), an
operating point alone, failed the same way in 2.4 CPU-minutes (scratch copy of the run folder
`build/r4/vcmon_tt_a`; from a run of the earlier session, not kept, as is `build/r4/vcmon_tt_c` below).

**Cause.** Not isolated to one block. The deck now holds bistable loops with no input to pick their
state at 0 V clock: div2's and div16's latches, the kit buffers between them and WS1's keeper. The note
"phbuf: bench failed to find an operating point with a real flip-flop as load" met the same thing with
one kit flop.

**Fix.** Part 1 starts from zero node voltages with ramped supplies (`uic`), as the detector bench does.
It runs twice: a first pass to 9.5 ns reads cpbias's th_lo, th_hi, vc_floor and vc_top at 9 ns and
the first clk_logic edge after 2 ns; the second pass sets vcp's levels from those taps and times them
from that edge, and fails its decision check when the edge moved by more than 50 ps. Part 2 (the
offset search on the comparators alone) keeps its operating point.

**Seen next.** The first run from `uic` at tt (`build/r4/vcmon_tt_c`) read vc_lo low after an edge with
vcp 5 mV below th_lo (`a1` 0.1 mV): that edge came 2.35 ns after vcp had been 10 mV above vc_top for the
clamp-flag check, about 95 mV past th_lo. **Cause.** The preamp's loads and 12 fF caps recover with
some 1.2 ns (circuit/vcmon.sp), so 2.35 ns after a step that saturates it about 13 % of the step is
still there, as much as a 5 mV signal's gain of 7. **Fix.** The bench lets one clock edge (e1) pass after the
clamp-flag check and checks the decisions from e2, 9 ns after that check. The tt run of the fixed
deck (`build/r4/vcmon_tt`, a run of commit b99623e of branch real-drive, 5.0 CPU-minutes) reads vc_lo
high after e2 (`a1` 0.700 V) and every other decision right (`decide_ok` 1), a decision time of 65 ps
and 0.075 mV of kickback; ss and ff decide right too (`build/r4/vcmon_ss`, `vcmon_ff`, runs of commit
6aa5b7d, the same vcmon deck). In the loop vcp moves at the
pump's rate, but the Vc reset takes it to vc_top within 1-2 ns: whether the first decision after a
reset can be wrong this way was not run (for the lead's open list).
