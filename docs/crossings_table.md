Written by `make crossings` (tools/results_table.py from build/signoff/crossings/spec/values.csv).

| row | limit | ss_cold | ff_hot_low | ss_rc_low_hot | ss_rc_low_cold | ff_rc_high_hot | ff_rc_high_cold | from | state |
|---|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 141.98 | 138.117 | 137.722 | 140.646 | 139.463 | 145.984 | schematic | met |
| phase_margin | >= 60 deg | 78.1493 | 68.1032 | 68.042 | 70.4886 | 75.6719 | 79.1885 | schematic | met |
| cm_phase_margin | >= 45 deg | 86.765 | 53.4629 | 51.7224 | 61.4564 | 77.6951 | 88.8459 | schematic | met |
| booster_p_phase_margin | >= 45 deg | 74.7624 | 74.3066 | 73.38 | 71.4906 | 77.0458 | 75.2564 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 83.3272 | 83.4053 | 83.2547 | 81.7178 | 84.6953 | 83.3585 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.94934 | 3.32235 | 3.17233 | 3.26461 | 4.43335 | 3.96102 | schematic | met |
| booster_n_below_p2 | >= 1 | 5.08286 | 4.30675 | 4.16962 | 3.98701 | 6.03323 | 5.10638 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.8278 | 3.52023 | 3.57392 | 3.61953 | 3.75961 | 3.84934 | schematic | met |
| booster_n_above_crossover | >= 1 | 2.97417 | 2.71561 | 2.71911 | 2.96371 | 2.76264 | 2.98594 | schematic | met |
| settling | <= 175 ns | 137.538 | 141.462 | 138.249 | 127.86 | 147.141 | 137.429 | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99992 | 1.99988 | 1.9998 | 1.99981 | 1.99995 | 2.00004 | schematic | met |
| headroom | >= 50 mV | 56.6544 | 68.6384 | 50.9416 | 56.6537 | 68.6438 | 58.6805 | schematic | met |
