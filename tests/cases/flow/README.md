# Made-up reports for the flow script's parsing

Small texts written for `tests/test_flow.py`, in the form of the detailed router's log and DRC report,
the extraction session and OpenSTA's corner reports. No figure here comes from a run.

| file | what it holds |
|---|---|
| route_clean.log, drc_clean.rpt | three router passes ending at 0 violations, an empty DRC report |
| route_left.log, drc_left.rpt | a last pass with 2 violations, both listed in the report |
| route_cut.log | a log that stops before the first violation count |
| extract.log | 931 cells, 108.7 um2, 8 drivers with no load |
| timing_slow.rpt | setup 2234.5 ps, hold 48.25 ps |
| timing_fast.rpt | setup 2461.8 ps, hold -0.75 ps |
| timing_ns.rpt | a report in ns: setup 2.1 ns, hold 0.012 ns |
| timing_no_hold.rpt | no worst hold slack line |
| timing_garbled.rpt | a worst hold slack of 23.0.2 |
| timing_inf.rpt | a worst hold slack of INF (nothing constrained) |
| timing_setup_warning.rpt | check_setup reports unconstrained endpoints |
| timing_unannotated.rpt | 900 drivers without parasitics |
