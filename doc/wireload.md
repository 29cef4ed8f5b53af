# Wire-load margins

Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit 41f82f4-dirty; do not edit it by hand.
Nominal run, 0.15 fF a net: /tmp/ci7/main/build/signoff/haktap, verdict OPEN, report.json of 2026-12-22 21:16 UTC.
Wire run, 0.3 fF a net: build/signoff/wireload, verdict OPEN, report.json of 2026-12-22 21:36 UTC.
Both runs were made on the same decks and circuits (their reports' input hashes). The margin is in the row's unit and as a share of the limit, the move in the unit and in points of that share.

| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |
|---|---|---|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 107.709 ps | +90.291 ps (+45.6 %) | 125.461 ps | +72.539 ps (+36.6 %) | +17.752 ps (-9.0 pt) |
| band_low | tt temp=105 | at most 198 ps | 108.64 ps | +89.36 ps (+45.1 %) | 126.265 ps | +71.735 ps (+36.2 %) | +17.625 ps (-8.9 pt) |
| band_low | ss temp=0 | at most 198 ps | 141.594 ps | +56.406 ps (+28.5 %) | 170.362 ps | +27.638 ps (+14.0 %) | +28.768 ps (-14.5 pt) |
| band_low | ss temp=105 | at most 198 ps | 140.115 ps | +57.885 ps (+29.2 %) | 167.923 ps | +30.077 ps (+15.2 %) | +27.808 ps (-14.0 pt) |
| band_low | ff temp=0 | at most 198 ps | 86.974 ps | +111.026 ps (+56.1 %) | 97.691 ps | +100.309 ps (+50.7 %) | +10.717 ps (-5.4 pt) |
| band_low | ff temp=105 | at most 198 ps | 89.063 ps | +108.937 ps (+55.0 %) | 99.877 ps | +98.123 ps (+49.6 %) | +10.814 ps (-5.5 pt) |
| band_high | tt temp=0 | at least 328 ps | 662.69 ps | +334.69 ps (+102.0 %) | 666.28 ps | +338.28 ps (+103.1 %) | +3.59 ps (+1.1 pt) |
| band_high | tt temp=105 | at least 328 ps | 495.14 ps | +167.14 ps (+51.0 %) | 500.03 ps | +172.03 ps (+52.4 %) | +4.89 ps (+1.5 pt) |
| band_high | ss temp=0 | at least 328 ps | 1108.46 ps | +780.46 ps (+237.9 %) | 1114.83 ps | +786.83 ps (+239.9 %) | +6.37 ps (+1.9 pt) |
| band_high | ss temp=105 | at least 328 ps | 757.12 ps | +429.12 ps (+130.8 %) | 764.29 ps | +436.29 ps (+133.0 %) | +7.17 ps (+2.2 pt) |
| band_high | ff temp=0 | at least 328 ps | 427.5 ps | +99.5 ps (+30.3 %) | 430.21 ps | +102.21 ps (+31.2 %) | +2.71 ps (+0.8 pt) |
| band_high | ff temp=105 | at least 328 ps | 335.7 ps | +7.7 ps (+2.3 %) | 338.7 ps | +10.7 ps (+3.3 %) | +3 ps (+0.9 pt) |
| band_overlap | tt temp=0 | at least 10 % | 57.7668 % | +47.7668 % (+477.7 %) | 64.377 % | +54.377 % (+543.8 %) | +6.6102 % (+66.1 pt) |
| band_overlap | tt temp=105 | at least 10 % | 45.0221 % | +35.0221 % (+350.2 %) | 55.8883 % | +45.8883 % (+458.9 %) | +10.8662 % (+108.7 pt) |
| band_overlap | ss temp=0 | at least 10 % | 54.9868 % | +44.9868 % (+449.9 %) | 64.8537 % | +54.8537 % (+548.5 %) | +9.8669 % (+98.7 pt) |
| band_overlap | ss temp=105 | at least 10 % | 39.3658 % | +29.3658 % (+293.7 %) | 50.8404 % | +40.8404 % (+408.4 %) | +11.4746 % (+114.7 pt) |
| band_overlap | ff temp=0 | at least 10 % | 63.7266 % | +53.7266 % (+537.3 %) | 71.9755 % | +61.9755 % (+619.8 %) | +8.2489 % (+82.5 pt) |
| band_overlap | ff temp=105 | at least 10 % | 51.5737 % | +41.5737 % (+415.7 %) | 59.8555 % | +49.8555 % (+498.6 %) | +8.2818 % (+82.8 pt) |
| divider_toggle | tt temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | tt temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | ss temp=0 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ss temp=105 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ff temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| divider_toggle | ff temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.002 ps | +2.998 ps (+99.9 %) | 0.105 ps | +2.895 ps (+96.5 %) | +0.103 ps (-3.4 pt) |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.034 ps | +2.966 ps (+98.9 %) | 0.026 ps | +2.974 ps (+99.1 %) | -0.008 ps (+0.3 pt) |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.059 ps | +2.941 ps (+98.0 %) | 0.147 ps | +2.853 ps (+95.1 %) | +0.088 ps (-2.9 pt) |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.148 ps | +2.852 ps (+95.1 %) | 0.03 ps | +2.97 ps (+99.0 %) | -0.118 ps (+3.9 pt) |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.054 ps | +2.946 ps (+98.2 %) | 0.108 ps | +2.892 ps (+96.4 %) | +0.054 ps (-1.8 pt) |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.094 ps | +2.906 ps (+96.9 %) | 0.044 ps | +2.956 ps (+98.5 %) | -0.05 ps (+1.7 pt) |
| phase_spacing | ss | at most 4 ps | 6.601 ps | -2.601 ps (-65.0 %) | 7.497 ps | -3.497 ps (-87.4 %) | +0.896 ps (-22.4 pt) |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.081 ps | +1.919 ps (+96.0 %) | 0.338 ps | +1.662 ps (+83.1 %) | +0.257 ps (-12.9 pt) |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.191 ps | +1.809 ps (+90.5 %) | 0.24 ps | +1.76 ps (+88.0 %) | +0.049 ps (-2.5 pt) |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.176 ps | +1.824 ps (+91.2 %) | 0.277 ps | +1.723 ps (+86.1 %) | +0.101 ps (-5.1 pt) |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.179 ps | +1.821 ps (+91.0 %) | 0.078 ps | +1.922 ps (+96.1 %) | -0.101 ps (+5.0 pt) |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.436 ps | +1.564 ps (+78.2 %) | 0.273 ps | +1.727 ps (+86.3 %) | -0.163 ps (+8.1 pt) |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.106 ps | +1.894 ps (+94.7 %) | 0.226 ps | +1.774 ps (+88.7 %) | +0.12 ps (-6.0 pt) |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6103 us | +1.8897 us (+75.6 %) | 0.6103 us | +1.8897 us (+75.6 %) | +0 us (+0.0 pt) |
| cold_lock | tt temp=105 | at most 2.5 us | 0.7803 us | +1.7197 us (+68.8 %) | 0.7003 us | +1.7997 us (+72.0 %) | -0.08 us (+3.2 pt) |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +2.0697 us (+82.8 %) | 0.4303 us | +2.0697 us (+82.8 %) | +0 us (+0.0 pt) |
| cold_lock | ss temp=105 | at most 2.5 us | 0.4903 us | +2.0097 us (+80.4 %) | 0.5203 us | +1.9797 us (+79.2 %) | +0.03 us (-1.2 pt) |
| cold_lock | ff temp=0 | at most 2.5 us | 0.9903 us | +1.5097 us (+60.4 %) | 0.8603 us | +1.6397 us (+65.6 %) | -0.13 us (+5.2 pt) |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9403 us | +1.5597 us (+62.4 %) | 0.9503 us | +1.5497 us (+62.0 %) | +0.01 us (-0.4 pt) |
| standby_return | ff temp=105 | at most 100 ns | 18.23 ns | +81.77 ns (+81.8 %) | 18.854 ns | +81.146 ns (+81.1 %) | +0.624 ns (-0.6 pt) |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.9561 mW | +2.0439 mW (+51.1 %) | 2.0276 mW | +1.9724 mW (+49.3 %) | +0.0715 mW (-1.8 pt) |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 18.819 % | +1.181 % (+5.9 %) | 14.289 % | +5.711 % (+28.6 %) | -4.53 % (+22.6 pt) |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 16.912 % | +3.088 % (+15.4 %) | 13.485 % | +6.515 % (+32.6 %) | -3.427 % (+17.1 pt) |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 19.105 % | +0.895 % (+4.5 %) | 0.447 % | +19.553 % (+97.8 %) | -18.658 % (+93.3 pt) |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 9.092 % | +10.908 % (+54.5 %) | 16.882 % | +3.118 % (+15.6 %) | +7.79 % (-39.0 pt) |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 2.366 % | +17.634 % (+88.2 %) | 0.059 % | +19.941 % (+99.7 %) | -2.307 % (+11.5 pt) |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 3.025 % | +16.975 % (+84.9 %) | 19.932 % | +0.068 % (+0.3 %) | +16.907 % (-84.5 pt) |
| random_jitter | tt | at most 0.3 ps | 1.50844 ps | -1.20844 ps (-402.8 %) | 1.47044 ps | -1.17044 ps (-390.1 %) | -0.038 ps (+12.7 pt) |
| random_jitter | ss | at most 0.3 ps | 1.58474 ps | -1.28474 ps (-428.2 %) | 1.40295 ps | -1.10295 ps (-367.6 %) | -0.18179 ps (+60.6 pt) |
| random_jitter | ff | at most 0.3 ps | 1.30091 ps | -1.00091 ps (-333.6 %) | 1.23956 ps | -0.93956 ps (-313.2 %) | -0.06135 ps (+20.4 pt) |
| standby_power | tt | at most 50 uW | 28.969 uW | +21.031 uW (+42.1 %) | 34.008 uW | +15.992 uW (+32.0 %) | +5.039 uW (-10.1 pt) |
| logic_bench | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| logic_reset | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_routed | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_setup | tt | at least 0 ns | 2.23421 ns | +2.23421 ns | 2.23421 ns | +2.23421 ns | +0 ns |
| flow_hold | tt | at least 0 ns | 0.022256 ns | +0.022256 ns | 0.022256 ns | +0.022256 ns | +0 ns |

wireload: 20 rows, 68 points compared; 0 failures
