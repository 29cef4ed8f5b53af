# Wire-load margins

Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit 09a065e; do not edit it by hand.
Nominal run, 0.15 fF a net: build/signoff/haktap, verdict OPEN, report.json of 2026-12-22 02:26 UTC.
Wire run, 0.3 fF a net: build/signoff/wireload, verdict FAIL, report.json of 2026-12-22 02:45 UTC.
Both runs were made on the same decks and circuits (their reports' input hashes). The margin is in the row's unit and as a share of the limit, the move in the unit and in points of that share.

| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |
|---|---|---|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 107.594 ps | +90.406 ps (+45.7 %) | 125.358 ps | +72.642 ps (+36.7 %) | +17.764 ps (-9.0 pt) |
| band_low | tt temp=105 | at most 198 ps | 108.529 ps | +89.471 ps (+45.2 %) | 126.164 ps | +71.836 ps (+36.3 %) | +17.635 ps (-8.9 pt) |
| band_low | ss temp=0 | at most 198 ps | 141.233 ps | +56.767 ps (+28.7 %) | 170.046 ps | +27.954 ps (+14.1 %) | +28.813 ps (-14.6 pt) |
| band_low | ss temp=105 | at most 198 ps | 139.759 ps | +58.241 ps (+29.4 %) | 167.613 ps | +30.387 ps (+15.3 %) | +27.854 ps (-14.1 pt) |
| band_low | ff temp=0 | at most 198 ps | 87.05 ps | +110.95 ps (+56.0 %) | 97.763 ps | +100.237 ps (+50.6 %) | +10.713 ps (-5.4 pt) |
| band_low | ff temp=105 | at most 198 ps | 89.152 ps | +108.848 ps (+55.0 %) | 99.959 ps | +98.041 ps (+49.5 %) | +10.807 ps (-5.5 pt) |
| band_high | tt temp=0 | at least 328 ps | 662.52 ps | +334.52 ps (+102.0 %) | 666.11 ps | +338.11 ps (+103.1 %) | +3.59 ps (+1.1 pt) |
| band_high | tt temp=105 | at least 328 ps | 495.01 ps | +167.01 ps (+50.9 %) | 499.91 ps | +171.91 ps (+52.4 %) | +4.9 ps (+1.5 pt) |
| band_high | ss temp=0 | at least 328 ps | 1107.97 ps | +779.97 ps (+237.8 %) | 1114.37 ps | +786.37 ps (+239.7 %) | +6.4 ps (+2.0 pt) |
| band_high | ss temp=105 | at least 328 ps | 756.64 ps | +428.64 ps (+130.7 %) | 763.86 ps | +435.86 ps (+132.9 %) | +7.22 ps (+2.2 pt) |
| band_high | ff temp=0 | at least 328 ps | 427.6 ps | +99.6 ps (+30.4 %) | 430.3 ps | +102.3 ps (+31.2 %) | +2.7 ps (+0.8 pt) |
| band_high | ff temp=105 | at least 328 ps | 335.85 ps | +7.85 ps (+2.4 %) | 338.84 ps | +10.84 ps (+3.3 %) | +2.99 ps (+0.9 pt) |
| band_overlap | tt temp=0 | at least 10 % | 57.7303 % | +47.7303 % (+477.3 %) | 64.35 % | +54.35 % (+543.5 %) | +6.6197 % (+66.2 pt) |
| band_overlap | tt temp=105 | at least 10 % | 44.9607 % | +34.9607 % (+349.6 %) | 55.855 % | +45.855 % (+458.5 %) | +10.8943 % (+108.9 pt) |
| band_overlap | ss temp=0 | at least 10 % | 54.867 % | +44.867 % (+448.7 %) | 64.7841 % | +54.7841 % (+547.8 %) | +9.9171 % (+99.2 pt) |
| band_overlap | ss temp=105 | at least 10 % | 39.254 % | +29.254 % (+292.5 %) | 50.7594 % | +40.7594 % (+407.6 %) | +11.5054 % (+115.1 pt) |
| band_overlap | ff temp=0 | at least 10 % | 63.7604 % | +53.7604 % (+537.6 %) | 72.0036 % | +62.0036 % (+620.0 %) | +8.2432 % (+82.4 pt) |
| band_overlap | ff temp=105 | at least 10 % | 51.6044 % | +41.6044 % (+416.0 %) | 59.8986 % | +49.8986 % (+499.0 %) | +8.2942 % (+82.9 pt) |
| divider_toggle | tt temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | tt temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | ss temp=0 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ss temp=105 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ff temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| divider_toggle | ff temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.075 ps | +2.925 ps (+97.5 %) | 0.138 ps | +2.862 ps (+95.4 %) | +0.063 ps (-2.1 pt) |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.026 ps | +2.974 ps (+99.1 %) | 0.005 ps | +2.995 ps (+99.8 %) | -0.021 ps (+0.7 pt) |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.046 ps | +2.954 ps (+98.5 %) | 0.129 ps | +2.871 ps (+95.7 %) | +0.083 ps (-2.8 pt) |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.131 ps | +2.869 ps (+95.6 %) | 0.018 ps | +2.982 ps (+99.4 %) | -0.113 ps (+3.8 pt) |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.093 ps | +2.907 ps (+96.9 %) | 0.049 ps | +2.951 ps (+98.4 %) | -0.044 ps (+1.5 pt) |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.117 ps | +2.883 ps (+96.1 %) | 0.001 ps | +2.999 ps (+100.0 %) | -0.116 ps (+3.9 pt) |
| phase_spacing | ss | at most 4 ps | 8.489 ps | -4.489 ps (-112.2 %) | 7.552 ps | -3.552 ps (-88.8 %) | -0.937 ps (+23.4 pt) |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.15 ps | +1.85 ps (+92.5 %) | 0.22 ps | +1.78 ps (+89.0 %) | +0.07 ps (-3.5 pt) |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.208 ps | +1.792 ps (+89.6 %) | 0.231 ps | +1.769 ps (+88.4 %) | +0.023 ps (-1.2 pt) |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.211 ps | +1.789 ps (+89.5 %) | 0.294 ps | +1.706 ps (+85.3 %) | +0.083 ps (-4.2 pt) |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.266 ps | +1.734 ps (+86.7 %) | 0.088 ps | +1.912 ps (+95.6 %) | -0.178 ps (+8.9 pt) |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.091 ps | +1.909 ps (+95.5 %) | 0.125 ps | +1.875 ps (+93.8 %) | +0.034 ps (-1.7 pt) |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.118 ps | +1.882 ps (+94.1 %) | 0.107 ps | +1.893 ps (+94.7 %) | -0.011 ps (+0.5 pt) |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6103 us | +1.8897 us (+75.6 %) | 0.6103 us | +1.8897 us (+75.6 %) | +0 us (+0.0 pt) |
| cold_lock | tt temp=105 | at most 2.5 us | 0.6503 us | +1.8497 us (+74.0 %) | 0.7003 us | +1.7997 us (+72.0 %) | +0.05 us (-2.0 pt) |
| cold_lock | ss temp=0 | at most 2.5 us | 0.3903 us | +2.1097 us (+84.4 %) | 0.4303 us | +2.0697 us (+82.8 %) | +0.04 us (-1.6 pt) |
| cold_lock | ss temp=105 | at most 2.5 us | 0.4903 us | +2.0097 us (+80.4 %) | 0.5203 us | +1.9797 us (+79.2 %) | +0.03 us (-1.2 pt) |
| cold_lock | ff temp=0 | at most 2.5 us | 0.8603 us | +1.6397 us (+65.6 %) | 0.9003 us | +1.5997 us (+64.0 %) | +0.04 us (-1.6 pt) |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9003 us | +1.5997 us (+64.0 %) | 0.9103 us | +1.5897 us (+63.6 %) | +0.01 us (-0.4 pt) |
| standby_return | ff temp=105 | at most 100 ns | 16.992 ns | +83.008 ns (+83.0 %) | 17.617 ns | +82.383 ns (+82.4 %) | +0.625 ns (-0.6 pt) |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.8364 mW | +2.1636 mW (+54.1 %) | 1.899 mW | +2.101 mW (+52.5 %) | +0.0626 mW (-1.6 pt) |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 16.156 % | +3.844 % (+19.2 %) | 12.101 % | +7.899 % (+39.5 %) | -4.055 % (+20.3 pt) |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 17.779 % | +2.221 % (+11.1 %) | 15.013 % | +4.987 % (+24.9 %) | -2.766 % (+13.8 pt) |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 15.75 % | +4.25 % (+21.2 %) | 3.975 % | +16.025 % (+80.1 %) | -11.775 % (+58.9 pt) |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 9.922 % | +10.078 % (+50.4 %) | 16.982 % | +3.018 % (+15.1 %) | +7.06 % (-35.3 pt) |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 9.428 % | +10.572 % (+52.9 %) | 4.47 % | +15.53 % (+77.7 %) | -4.958 % (+24.8 pt) |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 10.53 % | +9.47 % (+47.4 %) | 26.39 % | -6.39 % (-31.9 %) | +15.86 % (-79.3 pt) |
| random_jitter | tt | at most 0.3 ps | 1.50834 ps | -1.20834 ps (-402.8 %) | 1.47278 ps | -1.17278 ps (-390.9 %) | -0.03556 ps (+11.9 pt) |
| random_jitter | ss | at most 0.3 ps | 1.58903 ps | -1.28903 ps (-429.7 %) | 1.40658 ps | -1.10658 ps (-368.9 %) | -0.18245 ps (+60.8 pt) |
| random_jitter | ff | at most 0.3 ps | 1.29866 ps | -0.99866 ps (-332.9 %) | 1.23939 ps | -0.93939 ps (-313.1 %) | -0.05927 ps (+19.8 pt) |
| standby_power | tt | at most 50 uW | 28.9317 uW | +21.0683 uW (+42.1 %) | 33.9696 uW | +16.0304 uW (+32.1 %) | +5.0379 uW (-10.1 pt) |
| logic_bench | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| logic_reset | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_routed | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_setup | tt | at least 0 ns | 2.23421 ns | +2.23421 ns | 2.23421 ns | +2.23421 ns | +0 ns |
| flow_hold | tt | at least 0 ns | 0.022256 ns | +0.022256 ns | 0.022256 ns | +0.022256 ns | +0 ns |

wireload: 20 rows, 68 points compared; 0 failures
