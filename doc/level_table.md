# Power level table

Written by `make level-table` (scripts/level_table.py), which runs the model benches at every level (model, model_l2, model_l1, model_l0) at the five corners and the eight crossings on the schematic of the core, with pa_match as its schematic, on the work tree of commit 9fd5f41-dirty. It is not part of CI. The model is the on-resistance-aware model fed from the block simulations of its bench at that level; the transistors are the rf bench of the same level. P_out is in the 50 ohm load, drain efficiency is P_out over the drain supply's power, and the model's DC power is the drain supply's alone, while the transistors' DC power is both supplies'.

| Corner | Level | Fingers | Model P_out (dBm) | Model efficiency (%) | Model drain DC (mW) | Limited by | Transistors P_out (dBm) | Transistors efficiency (%) | Transistors DC (mW) | Error (dB) | Textbook P_out (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 140 | 9.24 | 35.5 | 23.66 | on-resistance | 9.33 | 47.6 | 24.01 | 0.09 | 10.56 |
| tt | 2 | 64 | 4.75 | 21.3 | 13.98 | current | 4.48 | 25.6 | 17.62 | 0.27 | 4.75 |
| tt | 1 | 32 | -0.73 | 12.0 | 7.05 | current | -0.92 | 14.0 | 10.22 | 0.19 | -0.73 |
| tt | 0 | 16 | -6.51 | 6.3 | 3.52 | current | -6.82 | 7.0 | 6.28 | 0.31 | -6.51 |
| ss_cold | 3 | 140 | 9.05 | 36.3 | 22.17 | on-resistance | 8.99 | 44.9 | 21.93 | 0.06 | 10.19 |
| ss_cold | 2 | 64 | 4.01 | 19.1 | 13.22 | current | 4.10 | 25.1 | 15.69 | 0.09 | 4.01 |
| ss_cold | 1 | 32 | -1.12 | 11.7 | 6.62 | current | -1.21 | 13.9 | 9.05 | 0.09 | -1.12 |
| ss_cold | 0 | 16 | -6.67 | 6.5 | 3.33 | current | -7.07 | 7.0 | 5.51 | 0.40 | -6.67 |
| ss_hot | 3 | 140 | 8.10 | 31.4 | 20.58 | on-resistance | 7.98 | 41.0 | 19.68 | 0.12 | 9.96 |
| ss_hot | 2 | 64 | 0.98 | 12.8 | 9.82 | on-resistance | 1.17 | 16.7 | 13.02 | 0.19 | 0.98 |
| ss_hot | 1 | 32 | -4.48 | 7.2 | 4.93 | current | -4.41 | 8.9 | 7.56 | 0.06 | -4.48 |
| ss_hot | 0 | 16 | -10.19 | 3.9 | 2.48 | current | -10.45 | 4.4 | 4.72 | 0.26 | -10.19 |
| ff_cold | 3 | 140 | 10.23 | 39.1 | 26.96 | on-resistance | 10.50 | 54.4 | 28.55 | 0.26 | 11.12 |
| ff_cold | 2 | 64 | 7.91 | 32.2 | 19.18 | current | 7.01 | 34.5 | 22.50 | 0.90 | 7.91 |
| ff_cold | 1 | 32 | 2.38 | 18.1 | 9.57 | current | 2.13 | 20.0 | 13.43 | 0.25 | 2.38 |
| ff_cold | 0 | 16 | -3.40 | 9.6 | 4.79 | on-resistance | -3.55 | 10.4 | 8.16 | 0.15 | -3.40 |
| ff_hot | 3 | 140 | 9.58 | 36.2 | 25.08 | on-resistance | 9.64 | 50.2 | 26.23 | 0.06 | 11.06 |
| ff_hot | 2 | 64 | 4.41 | 19.9 | 13.87 | current | 4.27 | 24.5 | 18.68 | 0.14 | 4.41 |
| ff_hot | 1 | 32 | -1.28 | 10.8 | 6.88 | current | -1.21 | 13.1 | 10.97 | 0.07 | -1.28 |
| ff_hot | 0 | 16 | -7.17 | 5.6 | 3.43 | current | -7.11 | 6.6 | 6.85 | 0.06 | -7.17 |
| ss_hv_cold | 3 | 140 | 10.12 | 37.9 | 27.12 | on-resistance | 10.11 | 47.5 | 27.80 | 0.01 | 11.15 |
| ss_hv_cold | 2 | 64 | 6.47 | 25.3 | 17.54 | on-resistance | 6.12 | 29.5 | 21.10 | 0.35 | 6.47 |
| ss_hv_cold | 1 | 32 | 1.19 | 14.9 | 8.85 | on-resistance | 0.91 | 16.6 | 12.19 | 0.29 | 1.19 |
| ss_hv_cold | 0 | 16 | -4.49 | 8.0 | 4.42 | current | -4.92 | 8.4 | 7.38 | 0.43 | -4.49 |
| ss_hv_hot | 3 | 140 | 9.32 | 34.0 | 25.15 | on-resistance | 9.18 | 43.9 | 24.94 | 0.13 | 11.00 |
| ss_hv_hot | 2 | 64 | 3.15 | 15.9 | 12.98 | current | 3.24 | 20.4 | 17.27 | 0.08 | 3.15 |
| ss_hv_hot | 1 | 32 | -2.37 | 8.8 | 6.56 | current | -2.39 | 10.8 | 9.96 | 0.02 | -2.37 |
| ss_hv_hot | 0 | 16 | -8.14 | 4.6 | 3.30 | current | -8.41 | 5.3 | 6.18 | 0.27 | -8.14 |
| ff_lv_cold | 3 | 140 | 9.16 | 36.9 | 22.33 | on-resistance | 9.47 | 51.8 | 23.01 | 0.31 | 10.13 |
| ff_lv_cold | 2 | 64 | 6.36 | 28.0 | 15.45 | current | 5.68 | 31.7 | 18.04 | 0.69 | 6.36 |
| ff_lv_cold | 1 | 32 | 0.91 | 16.0 | 7.71 | current | 0.67 | 18.1 | 10.65 | 0.25 | 0.91 |
| ff_lv_cold | 0 | 16 | -4.83 | 8.5 | 3.86 | current | -5.08 | 9.3 | 6.48 | 0.25 | -4.83 |
| ff_lv_hot | 3 | 140 | 8.42 | 33.5 | 20.76 | on-resistance | 8.57 | 47.4 | 21.11 | 0.15 | 10.03 |
| ff_lv_hot | 2 | 64 | 2.80 | 16.7 | 11.41 | current | 2.90 | 22.2 | 15.00 | 0.10 | 2.80 |
| ff_lv_hot | 1 | 32 | -2.84 | 9.2 | 5.66 | current | -2.64 | 11.8 | 8.77 | 0.20 | -2.84 |
| ff_lv_hot | 0 | 16 | -8.71 | 4.8 | 2.82 | current | -8.60 | 5.8 | 5.47 | 0.10 | -8.71 |
| ss_bcs_cold | 3 | 140 | 8.83 | 34.1 | 22.43 | on-resistance | 9.14 | 46.8 | 21.74 | 0.30 | 9.95 |
| ss_bcs_cold | 2 | 64 | 3.96 | 17.8 | 13.95 | current | 4.40 | 25.8 | 16.07 | 0.44 | 3.96 |
| ss_bcs_cold | 1 | 32 | -1.12 | 11.1 | 6.99 | current | -0.87 | 14.4 | 9.26 | 0.25 | -1.12 |
| ss_bcs_cold | 0 | 16 | -6.68 | 6.1 | 3.51 | current | -6.70 | 7.3 | 5.61 | 0.01 | -6.68 |
| ss_bcs_hot | 3 | 140 | 7.80 | 28.6 | 21.08 | on-resistance | 8.15 | 41.9 | 19.97 | 0.35 | 9.66 |
| ss_bcs_hot | 2 | 64 | 1.36 | 13.6 | 10.09 | current | 1.51 | 16.9 | 13.54 | 0.14 | 1.36 |
| ss_bcs_hot | 1 | 32 | -4.08 | 7.7 | 5.07 | current | -4.05 | 9.1 | 7.84 | 0.03 | -4.08 |
| ss_bcs_hot | 0 | 16 | -9.83 | 4.1 | 2.54 | current | -10.03 | 4.5 | 4.87 | 0.20 | -9.83 |
| ff_wcs_cold | 3 | 140 | 10.39 | 41.4 | 26.39 | on-resistance | 10.28 | 50.3 | 28.98 | 0.11 | 11.32 |
| ff_wcs_cold | 2 | 64 | 7.60 | 32.5 | 17.69 | current | 6.68 | 32.8 | 22.10 | 0.92 | 7.60 |
| ff_wcs_cold | 1 | 32 | 2.11 | 18.2 | 8.95 | on-resistance | 1.64 | 18.8 | 12.97 | 0.47 | 2.11 |
| ff_wcs_cold | 0 | 16 | -3.69 | 9.6 | 4.47 | on-resistance | -4.08 | 9.7 | 7.88 | 0.38 | -3.69 |
| ff_wcs_hot | 3 | 140 | 9.76 | 39.5 | 23.98 | on-resistance | 9.36 | 47.9 | 25.72 | 0.40 | 11.28 |
| ff_wcs_hot | 2 | 64 | 3.85 | 20.4 | 11.89 | current | 3.62 | 23.0 | 17.73 | 0.23 | 3.85 |
| ff_wcs_hot | 1 | 32 | -1.71 | 11.1 | 6.09 | current | -2.05 | 12.0 | 10.31 | 0.34 | -1.71 |
| ff_wcs_hot | 0 | 16 | -7.54 | 5.7 | 3.07 | current | -7.97 | 6.0 | 6.49 | 0.43 | -7.54 |

## Steps

Each step must lie between 2 and 8 dB, and level 0 at least 12 dB below level 3.

| Corner | Model 3 to 2 (dB) | Model 2 to 1 (dB) | Model 1 to 0 (dB) | Model 3 to 0 (dB) | Transistors 3 to 2 (dB) | Transistors 2 to 1 (dB) | Transistors 1 to 0 (dB) | Transistors 3 to 0 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.50 | 5.48 | 5.78 | 15.75 | 4.86 | 5.40 | 5.90 | 16.15 |
| ss_cold | 5.04 | 5.13 | 5.56 | 15.72 | 4.89 | 5.31 | 5.86 | 16.06 |
| ss_hot | 7.12 | 5.46 | 5.71 | 18.29 | 6.81 | 5.58 | 6.04 | 18.43 |
| ff_cold | 2.32 | 5.53 | 5.78 | 13.63 | 3.49 | 4.88 | 5.68 | 14.05 |
| ff_hot | 5.18 | 5.69 | 5.88 | 16.75 | 5.37 | 5.48 | 5.90 | 16.75 |
| ss_hv_cold | 3.65 | 5.27 | 5.68 | 14.61 | 4.00 | 5.21 | 5.82 | 15.03 |
| ss_hv_hot | 6.16 | 5.52 | 5.77 | 17.45 | 5.95 | 5.62 | 6.02 | 17.59 |
| ff_lv_cold | 2.79 | 5.45 | 5.74 | 13.99 | 3.80 | 5.01 | 5.74 | 14.55 |
| ff_lv_hot | 5.63 | 5.63 | 5.87 | 17.13 | 5.67 | 5.54 | 5.96 | 17.18 |
| ss_bcs_cold | 4.87 | 5.08 | 5.56 | 15.52 | 4.73 | 5.27 | 5.83 | 15.83 |
| ss_bcs_hot | 6.43 | 5.44 | 5.75 | 17.63 | 6.64 | 5.56 | 5.98 | 18.18 |
| ff_wcs_cold | 2.79 | 5.49 | 5.81 | 14.08 | 3.60 | 5.04 | 5.71 | 14.36 |
| ff_wcs_hot | 5.91 | 5.56 | 5.84 | 17.31 | 5.74 | 5.67 | 5.92 | 17.33 |

## Slice candidates

The model ranks thermometer slices a, b and c (level 0 is a, level 1 a and b, level 2 all three) in fours, since each slice is split into two halves of even finger counts. Each candidate's P_out at the lower levels is the model fed from level 2's inputs at that corner with the conducting width scaled, and its margin is the smallest distance of any step from the ends of its window or of the range from its floor, over every corner and crossing. The ten best and the slices as built:

| a | b | c | Level 2 fingers | Worst margin (dB) | Worst margin of the lower steps (dB) |
|---|---|---|---|---|---|
| 20 | 16 | 28 | 64 | 0.32 | 2.89 |
| 20 | 16 | 24 | 60 | 0.32 | 2.44 |
| 20 | 12 | 28 | 60 | 0.32 | 2.08 |
| 16 | 16 | 28 | 60 | 0.32 | 1.98 |
| 16 | 16 | 32 | 64 | 0.32 | 1.98 |
| 20 | 12 | 32 | 64 | 0.32 | 1.98 |
| 20 | 20 | 24 | 64 | 0.32 | 1.98 |
| 20 | 20 | 20 | 60 | 0.32 | 1.52 |
| 16 | 12 | 32 | 60 | 0.32 | 1.38 |
| 20 | 24 | 20 | 64 | 0.32 | 1.15 |
