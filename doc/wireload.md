# Wire-load margins

Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit 91688ae; do not edit it by hand.
Nominal run, 0.15 fF a net: /tmp/ci1/main/build/signoff/haktap, verdict OPEN, report.json of 2026-12-23 03:12 UTC.
Wire run, 0.3 fF a net: /tmp/ci1/main/build/signoff/wireload, verdict FAIL, report.json of 2026-12-23 03:35 UTC.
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
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.007 ps | +2.993 ps (+99.8 %) | 0.13 ps | +2.87 ps (+95.7 %) | +0.123 ps (-4.1 pt) |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.01 ps | +2.99 ps (+99.7 %) | 0.072 ps | +2.928 ps (+97.6 %) | +0.062 ps (-2.1 pt) |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.101 ps | +2.899 ps (+96.6 %) | 0.221 ps | +2.779 ps (+92.6 %) | +0.12 ps (-4.0 pt) |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.101 ps | +2.899 ps (+96.6 %) | 0.098 ps | +2.902 ps (+96.7 %) | -0.003 ps (+0.1 pt) |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.146 ps | +2.854 ps (+95.1 %) | 0.106 ps | +2.894 ps (+96.5 %) | -0.04 ps (+1.3 pt) |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.128 ps | +2.872 ps (+95.7 %) | 0.2 ps | +2.8 ps (+93.3 %) | +0.072 ps (-2.4 pt) |
| phase_spacing | ss | at most 4 ps | 6.601 ps | -2.601 ps (-65.0 %) | 7.497 ps | -3.497 ps (-87.4 %) | +0.896 ps (-22.4 pt) |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.088 ps | +1.912 ps (+95.6 %) | 0.193 ps | +1.807 ps (+90.3 %) | +0.105 ps (-5.2 pt) |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.181 ps | +1.819 ps (+91.0 %) | 0.197 ps | +1.803 ps (+90.1 %) | +0.016 ps (-0.8 pt) |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.164 ps | +1.836 ps (+91.8 %) | 0.101 ps | +1.899 ps (+95.0 %) | -0.063 ps (+3.2 pt) |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.121 ps | +1.879 ps (+94.0 %) | 0.125 ps | +1.875 ps (+93.8 %) | +0.004 ps (-0.2 pt) |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.116 ps | +1.884 ps (+94.2 %) | 0.184 ps | +1.816 ps (+90.8 %) | +0.068 ps (-3.4 pt) |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.091 ps | +1.909 ps (+95.5 %) | 0.155 ps | +1.845 ps (+92.2 %) | +0.064 ps (-3.2 pt) |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6003 us | +1.8997 us (+76.0 %) | 0.6003 us | +1.8997 us (+76.0 %) | +0 us (+0.0 pt) |
| cold_lock | tt temp=105 | at most 2.5 us | 0.7703 us | +1.7297 us (+69.2 %) | 0.6903 us | +1.8097 us (+72.4 %) | -0.08 us (+3.2 pt) |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +2.0697 us (+82.8 %) | 0.4303 us | +2.0697 us (+82.8 %) | +0 us (+0.0 pt) |
| cold_lock | ss temp=105 | at most 2.5 us | 0.5203 us | +1.9797 us (+79.2 %) | 0.5203 us | +1.9797 us (+79.2 %) | +0 us (+0.0 pt) |
| cold_lock | ff temp=0 | at most 2.5 us | 0.9703 us | +1.5297 us (+61.2 %) | 0.8403 us | +1.6597 us (+66.4 %) | -0.13 us (+5.2 pt) |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9203 us | +1.5797 us (+63.2 %) | 0.9303 us | +1.5697 us (+62.8 %) | +0.01 us (-0.4 pt) |
| standby_return | ff temp=105 | at most 100 ns | 16.355 ns | +83.645 ns (+83.6 %) | 16.354 ns | +83.646 ns (+83.6 %) | -0.001 ns (+0.0 pt) |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.9562 mW | +2.0438 mW (+51.1 %) | 2.0276 mW | +1.9724 mW (+49.3 %) | +0.0714 mW (-1.8 pt) |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 2.137 % | +17.863 % (+89.3 %) | 3.54 % | +16.46 % (+82.3 %) | +1.403 % (-7.0 pt) |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 9.346 % | +10.654 % (+53.3 %) | 8.913 % | +11.087 % (+55.4 %) | -0.433 % (+2.2 pt) |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 11.855 % | +8.145 % (+40.7 %) | 10.749 % | +9.251 % (+46.3 %) | -1.106 % (+5.5 pt) |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 11.061 % | +8.939 % (+44.7 %) | 20.748 % | -0.748 % (-3.7 %) | +9.687 % (-48.4 pt) |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 6.914 % | +13.086 % (+65.4 %) | 8.922 % | +11.078 % (+55.4 %) | +2.008 % (-10.0 pt) |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 0.011 % | +19.989 % (+99.9 %) | 8.149 % | +11.851 % (+59.3 %) | +8.138 % (-40.7 pt) |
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
