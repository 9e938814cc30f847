Written by `make crossings` (tools/results_table.py from build/signoff/crossings/spec/values.csv).

| row | limit | ss_cold | ff_hot_low | ss_rc_low_hot | ss_rc_low_cold | ff_rc_high_hot | ff_rc_high_cold | from | state |
|---|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 141.961 | 140.398 | 139.194 | 140.607 | 141.503 | 147.041 | schematic | met |
| phase_margin | >= 60 deg | 77.5107 | 67.9651 | 67.5122 | 69.7787 | 75.5378 | 78.976 | schematic | met |
| cm_phase_margin | >= 45 deg | 78.3646 | 64.9457 | 65.3246 | 63.0165 | 78.2132 | 78.0098 | schematic | met |
| booster_p_phase_margin | >= 45 deg | 74.692 | 74.4053 | 73.4401 | 71.4724 | 77.1763 | 75.3506 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 83.0155 | 83.1326 | 82.8847 | 81.3435 | 84.4665 | 83.1041 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.83036 | 3.25159 | 3.07485 | 3.17105 | 4.30206 | 3.85428 | schematic | met |
| booster_n_below_p2 | >= 1 | 4.78573 | 4.16648 | 3.9465 | 3.75883 | 5.77122 | 4.82184 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.81425 | 3.58765 | 3.59797 | 3.61012 | 3.82148 | 3.86207 | schematic | met |
| booster_n_above_crossover | >= 1 | 3.05282 | 2.79986 | 2.8033 | 3.0456 | 2.84866 | 3.0871 | schematic | met |
| settling | <= 175 ns | 135.984 | 144.873 | 142.975 | 130.902 | 146.03 | 134.661 | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99992 | 1.99988 | 1.9998 | 1.99981 | 1.99995 | 2.00004 | schematic | met |
| headroom | >= 50 mV | 74.6456 | 82.5959 | 83.3416 | 74.6448 | 82.6285 | 64.9213 | schematic | met |
