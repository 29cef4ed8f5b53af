# Wire-load margins

Generated file: made by `make wireload` (tools/wireload.py --doc) from runs of the tree at commit 330e23f; do not edit it by hand.
Nominal run, 0.15 fF a net: build/signoff/haktap, verdict OPEN, report.json of 2026-12-21 21:39 UTC.
Wire run, 0.3 fF a net: build/signoff/wireload, verdict FAIL, report.json of 2026-12-21 21:59 UTC.
Both runs were made on the same decks and circuits (their reports' input hashes). The margin is in the row's unit and as a share of the limit, the move in the unit and in points of that share.

| row | corner | limit | figure 0.15 fF | margin | figure 0.3 fF | margin | move |
|---|---|---|---|---|---|---|---|
| band_low | tt temp=0 | at most 198 ps | 110.166 ps | +87.834 ps (+44.4 %) | 128.838 ps | +69.162 ps (+34.9 %) | +18.672 ps (-9.4 pt) |
| band_low | tt temp=105 | at most 198 ps | 118.358 ps | +79.642 ps (+40.2 %) | 138.405 ps | +59.595 ps (+30.1 %) | +20.047 ps (-10.1 pt) |
| band_low | ss temp=0 | at most 198 ps | 142.311 ps | +55.689 ps (+28.1 %) | 172.128 ps | +25.872 ps (+13.1 %) | +29.817 ps (-15.1 pt) |
| band_low | ss temp=105 | at most 198 ps | 150.215 ps | +47.785 ps (+24.1 %) | 181.093 ps | +16.907 ps (+8.5 %) | +30.878 ps (-15.6 pt) |
| band_low | ff temp=0 | at most 198 ps | 90.253 ps | +107.747 ps (+54.4 %) | 101.899 ps | +96.101 ps (+48.5 %) | +11.646 ps (-5.9 pt) |
| band_low | ff temp=105 | at most 198 ps | 98.369 ps | +99.631 ps (+50.3 %) | 110.995 ps | +87.005 ps (+43.9 %) | +12.626 ps (-6.4 pt) |
| band_high | tt temp=0 | at least 328 ps | 639.99 ps | +311.99 ps (+95.1 %) | 648.16 ps | +320.16 ps (+97.6 %) | +8.17 ps (+2.5 pt) |
| band_high | tt temp=105 | at least 328 ps | 544.11 ps | +216.11 ps (+65.9 %) | 552.37 ps | +224.37 ps (+68.4 %) | +8.26 ps (+2.5 pt) |
| band_high | ss temp=0 | at least 328 ps | 1064.51 ps | +736.51 ps (+224.5 %) | 1079.42 ps | +751.42 ps (+229.1 %) | +14.91 ps (+4.5 pt) |
| band_high | ss temp=105 | at least 328 ps | 833.1 ps | +505.1 ps (+154.0 %) | 844.96 ps | +516.96 ps (+157.6 %) | +11.86 ps (+3.6 pt) |
| band_high | ff temp=0 | at least 328 ps | 410.09 ps | +82.09 ps (+25.0 %) | 415.32 ps | +87.32 ps (+26.6 %) | +5.23 ps (+1.6 pt) |
| band_high | ff temp=105 | at least 328 ps | 368.95 ps | +40.95 ps (+12.5 %) | 374.33 ps | +46.33 ps (+14.1 %) | +5.38 ps (+1.6 pt) |
| band_overlap | tt temp=0 | at least 10 % | 61.2229 % | +51.2229 % (+512.2 %) | 68.8719 % | +58.8719 % (+588.7 %) | +7.649 % (+76.5 pt) |
| band_overlap | tt temp=105 | at least 10 % | 53.6972 % | +43.6972 % (+437.0 %) | 62.9578 % | +52.9578 % (+529.6 %) | +9.2606 % (+92.6 pt) |
| band_overlap | ss temp=0 | at least 10 % | 59.0786 % | +49.0786 % (+490.8 %) | 67.9421 % | +57.9421 % (+579.4 %) | +8.8635 % (+88.6 pt) |
| band_overlap | ss temp=105 | at least 10 % | 49.7529 % | +39.7529 % (+397.5 %) | 60.926 % | +50.926 % (+509.3 %) | +11.1731 % (+111.7 pt) |
| band_overlap | ff temp=0 | at least 10 % | 66.1223 % | +56.1223 % (+561.2 %) | 73.793 % | +63.793 % (+637.9 %) | +7.6707 % (+76.7 pt) |
| band_overlap | ff temp=105 | at least 10 % | 59.0363 % | +49.0363 % (+490.4 %) | 67.8442 % | +57.8442 % (+578.4 %) | +8.8079 % (+88.1 pt) |
| divider_toggle | tt temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | tt temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 8 GHz | +3 GHz (+60.0 %) | -4 GHz (-80.0 pt) |
| divider_toggle | ss temp=0 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ss temp=105 | at least 5.0 GHz | 8 GHz | +3 GHz (+60.0 %) | 6 GHz | +1 GHz (+20.0 %) | -2 GHz (-40.0 pt) |
| divider_toggle | ff temp=0 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| divider_toggle | ff temp=105 | at least 5.0 GHz | 12 GHz | +7 GHz (+140.0 %) | 12 GHz | +7 GHz (+140.0 %) | +0 GHz (+0.0 pt) |
| static_phase_error | tt fin=3200000000.0 | at most 3 ps | 0.021 ps | +2.979 ps (+99.3 %) | 0.118 ps | +2.882 ps (+96.1 %) | +0.097 ps (-3.2 pt) |
| static_phase_error | tt fin=4800000000.0 | at most 3 ps | 0.012 ps | +2.988 ps (+99.6 %) | 0.222 ps | +2.778 ps (+92.6 %) | +0.21 ps (-7.0 pt) |
| static_phase_error | ss fin=3200000000.0 | at most 3 ps | 0.014 ps | +2.986 ps (+99.5 %) | 0.138 ps | +2.862 ps (+95.4 %) | +0.124 ps (-4.1 pt) |
| static_phase_error | ss fin=4800000000.0 | at most 3 ps | 0.019 ps | +2.981 ps (+99.4 %) | 0.13 ps | +2.87 ps (+95.7 %) | +0.111 ps (-3.7 pt) |
| static_phase_error | ff fin=3200000000.0 | at most 3 ps | 0.014 ps | +2.986 ps (+99.5 %) | 0.003 ps | +2.997 ps (+99.9 %) | -0.011 ps (+0.4 pt) |
| static_phase_error | ff fin=4800000000.0 | at most 3 ps | 0.024 ps | +2.976 ps (+99.2 %) | 0.106 ps | +2.894 ps (+96.5 %) | +0.082 ps (-2.7 pt) |
| phase_spacing | ss | at most 4 ps | 20.597 ps | -16.597 ps (-414.9 %) | 21.526 ps | -17.526 ps (-438.1 %) | +0.929 ps (-23.2 pt) |
| deterministic_jitter | tt fin=3200000000.0 | at most 2 ps | 0.166 ps | +1.834 ps (+91.7 %) | 0.166 ps | +1.834 ps (+91.7 %) | +0 ps (+0.0 pt) |
| deterministic_jitter | tt fin=4800000000.0 | at most 2 ps | 0.193 ps | +1.807 ps (+90.3 %) | 0.186 ps | +1.814 ps (+90.7 %) | -0.007 ps (+0.4 pt) |
| deterministic_jitter | ss fin=3200000000.0 | at most 2 ps | 0.203 ps | +1.797 ps (+89.8 %) | 0.252 ps | +1.748 ps (+87.4 %) | +0.049 ps (-2.4 pt) |
| deterministic_jitter | ss fin=4800000000.0 | at most 2 ps | 0.549 ps | +1.451 ps (+72.5 %) | 0.141 ps | +1.859 ps (+93.0 %) | -0.408 ps (+20.4 pt) |
| deterministic_jitter | ff fin=3200000000.0 | at most 2 ps | 0.102 ps | +1.898 ps (+94.9 %) | 0.109 ps | +1.891 ps (+94.5 %) | +0.007 ps (-0.3 pt) |
| deterministic_jitter | ff fin=4800000000.0 | at most 2 ps | 0.265 ps | +1.735 ps (+86.8 %) | 0.109 ps | +1.891 ps (+94.5 %) | -0.156 ps (+7.8 pt) |
| loop_locks | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ss fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks | ff fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=3200000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| loop_locks_typical | tt fin=4800000000.0 | at least 1 | 1 | +0 (+0.0 %) | 1 | +0 (+0.0 %) | +0 (+0.0 pt) |
| cold_lock | tt temp=0 | at most 2.5 us | 0.6103 us | +1.8897 us (+75.6 %) | 0.6103 us | +1.8897 us (+75.6 %) | +0 us (+0.0 pt) |
| cold_lock | tt temp=105 | at most 2.5 us | 0.6903 us | +1.8097 us (+72.4 %) | 0.6103 us | +1.8897 us (+75.6 %) | -0.08 us (+3.2 pt) |
| cold_lock | ss temp=0 | at most 2.5 us | 0.4303 us | +2.0697 us (+82.8 %) | 0.3003 us | +2.1997 us (+88.0 %) | -0.13 us (+5.2 pt) |
| cold_lock | ss temp=105 | at most 2.5 us | 0.5203 us | +1.9797 us (+79.2 %) | 0.4303 us | +2.0697 us (+82.8 %) | -0.09 us (+3.6 pt) |
| cold_lock | ff temp=0 | at most 2.5 us | 0.8603 us | +1.6397 us (+65.6 %) | 0.9003 us | +1.5997 us (+64.0 %) | +0.04 us (-1.6 pt) |
| cold_lock | ff temp=105 | at most 2.5 us | 0.9403 us | +1.5597 us (+62.4 %) | 0.9903 us | +1.5097 us (+60.4 %) | +0.05 us (-2.0 pt) |
| standby_return | ff temp=105 | at most 100 ns | 16.992 ns | +83.008 ns (+83.0 %) | 17.617 ns | +82.383 ns (+82.4 %) | +0.625 ns (-0.6 pt) |
| active_power | tt fin=4800000000.0 | at most 4 mW | 1.8168 mW | +2.1832 mW (+54.6 %) | 1.8365 mW | +2.1635 mW (+54.1 %) | +0.0197 mW (-0.5 pt) |
| model_agreement | tt fin=3200000000.0 | at most 20 % | 11.619 % | +8.381 % (+41.9 %) | 10.952 % | +9.048 % (+45.2 %) | -0.667 % (+3.3 pt) |
| model_agreement | tt fin=4800000000.0 | at most 20 % | 0.459 % | +19.541 % (+97.7 %) | 25.328 % | -5.328 % (-26.6 %) | +24.869 % (-124.3 pt) |
| model_agreement | ss fin=3200000000.0 | at most 20 % | 4.438 % | +15.562 % (+77.8 %) | 15.364 % | +4.636 % (+23.2 %) | +10.926 % (-54.6 pt) |
| model_agreement | ss fin=4800000000.0 | at most 20 % | 7.985 % | +12.015 % (+60.1 %) | 11.553 % | +8.447 % (+42.2 %) | +3.568 % (-17.8 pt) |
| model_agreement | ff fin=3200000000.0 | at most 20 % | 1.872 % | +18.128 % (+90.6 %) | 7.557 % | +12.443 % (+62.2 %) | +5.685 % (-28.4 pt) |
| model_agreement | ff fin=4800000000.0 | at most 20 % | 4.385 % | +15.615 % (+78.1 %) | 3.395 % | +16.605 % (+83.0 %) | -0.99 % (+5.0 pt) |
| random_jitter | tt | at most 0.3 ps | 1.4219 ps | -1.1219 ps (-374.0 %) | 1.3388 ps | -1.0388 ps (-346.3 %) | -0.0831 ps (+27.7 pt) |
| random_jitter | ss | at most 0.3 ps | 1.52224 ps | -1.22224 ps (-407.4 %) | 1.62138 ps | -1.32138 ps (-440.5 %) | +0.09914 ps (-33.0 pt) |
| random_jitter | ff | at most 0.3 ps | 1.19055 ps | -0.89055 ps (-296.9 %) | 1.18351 ps | -0.88351 ps (-294.5 %) | -0.00704 ps (+2.3 pt) |
| standby_power | tt | at most 50 uW | 28.7802 uW | +21.2198 uW (+42.4 %) | 33.8394 uW | +16.1606 uW (+32.3 %) | +5.0592 uW (-10.1 pt) |
| logic_bench | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| logic_reset | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_routed | tt | at most 0 | 0 | +0 | 0 | +0 | +0 |
| flow_setup | tt | at least 0 ns | 2.23421 ns | +2.23421 ns | 2.23421 ns | +2.23421 ns | +0 ns |
| flow_hold | tt | at least 0 ns | 0.022256 ns | +0.022256 ns | 0.022256 ns | +0.022256 ns | +0 ns |

wireload: 20 rows, 68 points compared; 0 failures
