# flow: the first floorplan routed clean but over its 5 CPU-minute budget

**Seen.** With CORE_UTILIZATION 45 and PLACE_DENSITY 0.60 the logic routed with no violation at the
end, but the detailed router needed six passes (237, 18, 10, 1, 1 and 0 violations). The last one, a
stubborn-tiles pass for a single M1 spacing violation, took 2:01 of CPU; detailed routing took 4:03
and the whole stock flow 373 s user and 17 s system, 6.5 CPU-minutes (4:17 wall, 2 threads), against
the architecture's 5 for the flow bench (local `make route` run of this issue).

**Cause.** At 0.60 density the placer packs about 930 cells into some 210 um2 of core, so the first
pass leaves 237 violations (spacing, end-of-line and shorts, mostly on M2 and M3) and one M1 spacing
violation outlives the guided passes. The first two passes cost 45 and 46 CPU-s; the stubborn-tiles
pass that clears the last violation reroutes in wide windows and cost 121 CPU-s, more than both.

**Attempts.**

1. CORE_UTILIZATION 35, PLACE_DENSITY 0.45: 139, 15, 2 and 0 violations in four passes, detailed
   routing 2:03 of CPU, the flow 234 s user and 10 s system, 4.1 CPU-minutes (local run).
2. CORE_UTILIZATION 30, PLACE_DENSITY 0.35: 290, 6, 7 and 0 in four passes, 1:51 of CPU, the flow
   232 s user and 11 s system, 4.1 CPU-minutes (local run): no gain on attempt 1 for a larger block.

**Fix.** Attempt 1 is committed. The flow bench on it (`signoff sim signoff/haktap.toml flow --out
/tmp/flowrun`) routed with 0 violations in 4.1 CPU-minutes (237.6 s user, 10.4 s system) and 3:03
wall; a bench run of the same floorplan with the earlier input drivers (BUFx2) took 3.5.
