Written by `make crossings` (tools/results_table.py from build/signoff/crossings/spec/values.csv).

| row | limit | ss_cold | ff_hot_low | ss_rc_low_hot | ss_rc_low_cold | ff_rc_high_hot | ff_rc_high_cold | from | state |
|---|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 141.933 | 138.117 | 137.722 | 140.632 | 139.463 | 145.984 | schematic | met |
| phase_margin | >= 60 deg | 79.9098 | 68.8107 | 68.753 | 71.8162 | 77.5589 | 81.0938 | schematic | met |
| cm_phase_margin | >= 45 deg | - | - | - | - | - | - | - | no value from the run |
| booster_p_phase_margin | >= 45 deg | 74.771 | 74.229 | 73.3166 | 71.4799 | 77.0174 | 75.2615 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 83.3267 | 83.4037 | 83.2533 | 81.717 | 84.6941 | 83.3577 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.96025 | 3.37762 | 3.22251 | 3.30251 | 4.45503 | 3.97182 | schematic | met |
| booster_n_below_p2 | >= 1 | 5.09026 | 4.36606 | 4.22451 | 4.02425 | 6.04991 | 5.11228 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.72167 | 3.45784 | 3.51119 | 3.54431 | 3.67061 | 3.73973 | schematic | met |
| booster_n_above_crossover | >= 1 | 2.89548 | 2.67502 | 2.67838 | 2.90865 | 2.70296 | 2.90546 | schematic | met |
| settling | <= 175 ns | 132.983 | 137.618 | 135.074 | 124.24 | 141.202 | 132.458 | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99992 | 1.99974 | 1.9998 | 1.99981 | 1.99995 | 2.00004 | schematic | met |
| headroom | >= 50 mV | 56.6544 | 68.6384 | 50.9416 | 56.6537 | 68.6438 | 58.6805 | schematic | met |
