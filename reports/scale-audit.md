# Scale audit

`make scale-audit VARIANT=sample SCALE_AUDIT_CELLS="inv_1 buf_1 nand2_1" SCALE_AUDIT_LEVELS="1 2"` at commit d506a3496ea7 compared every index point of every table of buf_1, inv_1, nand2_1 with a direct ngspice run of the extracted netlist at each corner. The direct runs use the characteriser's bench, and each table takes the slowest of the side states that its arc allows, as the sign-off does. An entry holds when it is within 5 % or 2 ps of the direct run, and an arc holds at a corner when every entry of its four tables holds.

The corners tt_000C_1v65 and tt_110C_1v85 are not in the limits file. They are neither target corners nor fit corners of the residual.

The 44 jobs ran 0 transients and read 20548 points from the cache. `reports/verdicts/sample.toml` holds the verdict, the worst entry and the hash of the judged values of every arc, corner and level.

## Level 1

At the target corners 66.3 % of entries hold (22286 of 33624), and 0 of 36 arc and corner pairs hold on every entry. At the off-set corners 65.6 % of entries hold (4903 of 7472), and 0 of 8 pairs hold on every entry.

Share of entries within the bound (%):

| cell | table | tt_100C_1v80 | tt_n40C_1v60 | tt_025C_1v60 | tt_125C_1v60 | tt_n40C_1v80 | tt_125C_1v80 | tt_n40C_1v95 | tt_025C_1v95 | tt_125C_1v95 | tt_000C_1v65 | tt_110C_1v85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_1 | cell_rise | 93.0 | 46.0 | 61.0 | 70.0 | 68.0 | 87.0 | 71.0 | 59.0 | 69.0 | 58.0 | 86.0 |
| buf_1 | cell_fall | 72.0 | 65.0 | 79.0 | 76.0 | 66.0 | 67.0 | 100.0 | 94.0 | 72.0 | 71.0 | 69.0 |
| buf_1 | rise_transition | 76.0 | 80.0 | 85.0 | 63.0 | 83.0 | 68.0 | 95.0 | 100.0 | 68.0 | 84.0 | 73.0 |
| buf_1 | fall_transition | 85.0 | 59.0 | 79.0 | 76.0 | 92.0 | 83.0 | 78.0 | 100.0 | 84.0 | 92.0 | 85.0 |
| buf_1 | all four | 81.5 | 62.5 | 76.0 | 71.2 | 77.2 | 76.2 | 86.0 | 88.2 | 73.2 | 76.2 | 78.2 |
| inv_1 | cell_rise | 67.3 | 69.0 | 78.4 | 68.3 | 70.9 | 63.7 | 100.0 | 86.9 | 61.8 | 73.9 | 64.7 |
| inv_1 | cell_fall | 73.5 | 43.5 | 55.6 | 52.3 | 53.6 | 63.4 | 59.2 | 52.9 | 43.5 | 51.6 | 59.5 |
| inv_1 | rise_transition | 64.7 | 50.0 | 53.3 | 99.7 | 61.1 | 58.2 | 100.0 | 78.1 | 54.2 | 53.6 | 60.8 |
| inv_1 | fall_transition | 59.5 | 55.2 | 43.5 | 35.6 | 50.3 | 50.3 | 34.6 | 81.0 | 87.9 | 63.7 | 67.0 |
| inv_1 | all four | 66.3 | 54.4 | 57.7 | 64.0 | 59.0 | 58.9 | 73.4 | 74.8 | 61.8 | 60.7 | 63.0 |
| nand2_1 | cell_rise | 69.5 | 72.7 | 81.8 | 70.1 | 74.1 | 65.7 | 100.0 | 83.3 | 62.9 | 77.8 | 66.3 |
| nand2_1 | cell_fall | 81.6 | 45.5 | 58.9 | 55.5 | 68.9 | 77.3 | 65.7 | 55.3 | 54.7 | 55.7 | 69.3 |
| nand2_1 | rise_transition | 59.7 | 51.5 | 52.3 | 100.0 | 58.7 | 48.5 | 100.0 | 74.6 | 41.9 | 52.8 | 54.0 |
| nand2_1 | fall_transition | 79.2 | 56.2 | 52.5 | 15.3 | 85.2 | 43.2 | 26.9 | 93.6 | 91.7 | 64.8 | 84.1 |
| nand2_1 | all four | 72.5 | 56.5 | 61.4 | 60.2 | 71.7 | 58.7 | 73.2 | 76.7 | 62.8 | 62.8 | 68.4 |

Arcs that hold on every entry, by corner:

| cell | arc | holds at | worst miss |
|---|---|---|---|
| buf_1 | A -> X (positive_unate) | none | cell_rise at tt_n40C_1v95, 1.5 ns and 0.50 fF: 119.29 ps against 74.29 ps (+60.6 %, 12.11 times the bound) |
| inv_1 | A -> Y (negative_unate) | none | cell_fall at tt_125C_1v60, 1.5 ns and 0.50 fF: -34.01 ps against 68.25 ps (-149.8 %, 29.97 times the bound) |
| nand2_1 | A -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 0.50 fF: 19.59 ps against -38.66 ps (+150.7 %, 29.12 times the bound) |
| nand2_1 | B -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 0.50 fF: 34.79 ps against -20.46 ps (+270.0 %, 27.62 times the bound) |

Arc and corner pairs that miss, each with its worst entry:

| cell | arc | corner | table | slew (ns) | load (fF) | scaled (ps) | ngspice (ps) | error | times the bound |
|---|---|---|---|---|---|---|---|---|---|
| buf_1 | A -> X (positive_unate) | tt_100C_1v80 | fall_transition | 1.5 | 0.50 | 51.74 | 45.29 | +14.2 % | 2.85 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v60 | rise_transition | 1.5 | 0.50 | 70.55 | 49.85 | +41.5 % | 8.31 |
| buf_1 | A -> X (positive_unate) | tt_025C_1v60 | cell_rise | 1.5 | 0.50 | 181.69 | 269.83 | -32.7 % | 6.53 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v60 | cell_rise | 1.5 | 0.50 | 152.92 | 225.79 | -32.3 % | 6.45 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v80 | rise_transition | 1.093650821 | 0.50 | 46.62 | 40.38 | +15.5 % | 3.09 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v80 | fall_transition | 1.5 | 0.50 | 53.38 | 45.30 | +17.9 % | 3.57 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v95 | cell_rise | 1.5 | 0.50 | 119.29 | 74.29 | +60.6 % | 12.11 |
| buf_1 | A -> X (positive_unate) | tt_025C_1v95 | cell_rise | 1.5 | 0.50 | 109.10 | 68.33 | +59.7 % | 11.93 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v95 | rise_transition | 0.7493836704 | 0.91 | 34.13 | 41.47 | -17.7 % | 3.54 |
| buf_1 | A -> X (positive_unate) | tt_000C_1v65 | cell_rise | 1.5 | 0.50 | 173.08 | 247.91 | -30.2 % | 6.04 |
| buf_1 | A -> X (positive_unate) | tt_110C_1v85 | fall_transition | 1.5 | 0.50 | 51.05 | 43.91 | +16.3 % | 3.25 |
| inv_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | 1.5 | 0.50 | -37.78 | -5.32 | -610.0 % | 16.23 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | 1.5 | 0.50 | 4.08 | 121.97 | -96.7 % | 19.33 |
| inv_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | -10.70 | 73.99 | -114.5 % | 22.89 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v60 | cell_fall | 1.5 | 0.50 | -34.01 | 68.25 | -149.8 % | 29.97 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v80 | cell_fall | 0.6134867272 | 0.50 | 29.75 | 36.84 | -19.2 % | 3.54 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 0.50 | -42.97 | 3.63 | -1285.0 % | 23.30 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | 1.5 | 3.28 | 61.63 | 5.90 | +944.6 % | 27.87 |
| inv_1 | A -> Y (negative_unate) | tt_025C_1v95 | cell_fall | 1.5 | 4.71 | 81.69 | 36.55 | +123.5 % | 22.57 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 1.5 | 0.50 | -48.08 | -29.99 | -60.4 % | 9.05 |
| inv_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | -8.45 | 55.22 | -115.3 % | 23.06 |
| inv_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 0.50 | -41.77 | -14.45 | -189.1 % | 13.66 |
| nand2_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | 1.5 | 0.50 | 4.70 | 47.72 | -90.2 % | 18.03 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | 1.5 | 0.50 | 49.37 | 161.77 | -69.5 % | 13.90 |
| nand2_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | 36.04 | 117.60 | -69.4 % | 13.87 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v60 | cell_fall | 1.5 | 0.50 | 14.52 | 121.47 | -88.0 % | 17.61 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v80 | cell_rise | 1.5 | 0.50 | 356.91 | 420.69 | -15.2 % | 3.03 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 0.50 | -0.09 | 61.86 | -100.1 % | 20.03 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | 1.5 | 0.50 | 19.59 | -38.66 | +150.7 % | 29.12 |
| nand2_1 | A -> Y (negative_unate) | tt_025C_1v95 | cell_fall | 1.5 | 2.52 | 75.29 | 38.87 | +93.7 % | 18.21 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 1.5 | 0.50 | -8.39 | 34.36 | -124.4 % | 21.38 |
| nand2_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | 36.19 | 96.39 | -62.5 % | 12.49 |
| nand2_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 0.50 | -0.26 | 42.36 | -100.6 % | 20.12 |
| nand2_1 | B -> Y (negative_unate) | tt_100C_1v80 | cell_fall | 1.5 | 0.50 | 22.77 | 45.16 | -49.6 % | 9.92 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | 1.5 | 0.50 | 68.18 | 213.72 | -68.1 % | 13.62 |
| nand2_1 | B -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | 55.73 | 161.19 | -65.4 % | 13.09 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v60 | cell_fall | 1.5 | 0.50 | 35.30 | 130.87 | -73.0 % | 14.61 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v80 | cell_fall | 1.5 | 0.50 | 46.98 | 61.53 | -23.7 % | 4.73 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 0.50 | 18.21 | 52.92 | -65.6 % | 13.12 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | 1.5 | 0.50 | 34.79 | -20.46 | +270.0 % | 27.62 |
| nand2_1 | B -> Y (negative_unate) | tt_025C_1v95 | cell_fall | 1.5 | 2.51 | 86.50 | 38.43 | +125.1 % | 24.03 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 0.6134867272 | 0.50 | 60.84 | 44.52 | +36.6 % | 7.33 |
| nand2_1 | B -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | 54.86 | 139.94 | -60.8 % | 12.16 |
| nand2_1 | B -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 0.50 | 17.42 | 33.44 | -47.9 % | 8.01 |

Misses by input slew and load over every corner, as misses of entries:

| input slew | load below 3.3 fF | 3.3 fF to 20 fF | above 20 fF |
|---|---|---|---|
| up to 80 ps | 315 of 3828 (8.2 %) | 178 of 3476 (5.1 %) | 196 of 3916 (5.0 %) |
| 80 ps to 0.5 ns | 3368 of 5632 (59.8 %) | 1701 of 5148 (33.0 %) | 343 of 5764 (6.0 %) |
| above 0.5 ns | 3324 of 4532 (73.3 %) | 2970 of 4136 (71.8 %) | 1512 of 4664 (32.4 %) |

## Level 2

At the target corners 99.6 % of entries hold (33493 of 33624), and 22 of 36 arc and corner pairs hold on every entry. At the off-set corners 99.6 % of entries hold (7439 of 7472), and 2 of 8 pairs hold on every entry.

Share of entries within the bound (%):

| cell | table | tt_100C_1v80 | tt_n40C_1v60 | tt_025C_1v60 | tt_125C_1v60 | tt_n40C_1v80 | tt_125C_1v80 | tt_n40C_1v95 | tt_025C_1v95 | tt_125C_1v95 | tt_000C_1v65 | tt_110C_1v85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | rise_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | all four | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | cell_fall | 99.0 | 100.0 | 99.0 | 100.0 | 100.0 | 96.7 | 100.0 | 100.0 | 98.4 | 96.4 | 97.7 |
| inv_1 | rise_transition | 100.0 | 91.2 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 95.8 | 100.0 | 100.0 |
| inv_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | all four | 99.8 | 97.8 | 99.8 | 100.0 | 100.0 | 99.2 | 100.0 | 100.0 | 98.5 | 99.1 | 99.4 |
| nand2_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | cell_fall | 99.8 | 100.0 | 99.2 | 100.0 | 100.0 | 98.3 | 100.0 | 100.0 | 97.7 | 99.1 | 98.1 |
| nand2_1 | rise_transition | 100.0 | 91.9 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.8 | 100.0 | 100.0 |
| nand2_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | all four | 100.0 | 98.0 | 99.8 | 100.0 | 100.0 | 99.6 | 100.0 | 100.0 | 99.4 | 99.8 | 99.5 |

Arcs that hold on every entry, by corner:

| cell | arc | holds at | worst miss |
|---|---|---|---|
| buf_1 | A -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v60, tt_n40C_1v80, tt_n40C_1v95, tt_025C_1v95 | cell_fall at tt_000C_1v65, 1.5 ns and 0.50 fF: 49.49 ps against 55.22 ps (-10.4 %, 2.08 times the bound) |
| nand2_1 | A -> Y (negative_unate) | tt_100C_1v80, tt_125C_1v60, tt_n40C_1v80, tt_n40C_1v95, tt_025C_1v95 | rise_transition at tt_n40C_1v60, 0.9215172457 ns and 11.50 fF: 306.01 ps against 282.96 ps (+8.1 %, 1.63 times the bound) |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v60, tt_n40C_1v80, tt_n40C_1v95, tt_025C_1v95 | cell_fall at tt_110C_1v85, 1.5 ns and 0.94 fF: 42.00 ps against 47.07 ps (-10.8 %, 2.15 times the bound) |

Arc and corner pairs that miss, each with its worst entry:

| cell | arc | corner | table | slew (ns) | load (fF) | scaled (ps) | ngspice (ps) | error | times the bound |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | 1.5 | 1.34 | 19.43 | 21.83 | -11.0 % | 1.20 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | 0.9215172457 | 11.51 | 303.65 | 280.14 | +8.4 % | 1.68 |
| inv_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | 67.72 | 73.99 | -8.5 % | 1.69 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 1.34 | 26.08 | 29.84 | -12.6 % | 1.88 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 1.5 | 1.34 | -9.99 | -7.15 | -39.7 % | 1.42 |
| inv_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | 49.49 | 55.22 | -10.4 % | 2.08 |
| inv_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 1.34 | 7.49 | 10.97 | -31.7 % | 1.74 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | 0.9215172457 | 11.50 | 306.01 | 282.96 | +8.1 % | 1.63 |
| nand2_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | 110.49 | 117.60 | -6.1 % | 1.21 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 0.94 | 72.35 | 77.19 | -6.3 % | 1.25 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 1.5 | 0.94 | 44.61 | 47.82 | -6.7 % | 1.34 |
| nand2_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | 89.73 | 96.39 | -6.9 % | 1.38 |
| nand2_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 0.94 | 53.16 | 57.20 | -7.1 % | 1.41 |
| nand2_1 | B -> Y (negative_unate) | tt_100C_1v80 | cell_fall | 1.5 | 0.94 | 56.73 | 59.73 | -5.0 % | 1.00 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | 0.7493836704 | 8.79 | 243.84 | 228.32 | +6.8 % | 1.36 |
| nand2_1 | B -> Y (negative_unate) | tt_025C_1v60 | cell_fall | 1.5 | 0.50 | 149.53 | 161.19 | -7.2 % | 1.45 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v80 | cell_fall | 1.5 | 0.94 | 60.96 | 66.98 | -9.0 % | 1.80 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v95 | cell_fall | 1.5 | 0.94 | 22.69 | 26.84 | -15.5 % | 2.07 |
| nand2_1 | B -> Y (negative_unate) | tt_000C_1v65 | cell_fall | 1.5 | 0.50 | 129.04 | 139.94 | -7.8 % | 1.56 |
| nand2_1 | B -> Y (negative_unate) | tt_110C_1v85 | cell_fall | 1.5 | 0.94 | 42.00 | 47.07 | -10.8 % | 2.15 |

Misses by input slew and load over every corner, as misses of entries:

| input slew | load below 3.3 fF | 3.3 fF to 20 fF | above 20 fF |
|---|---|---|---|
| up to 80 ps | 7 of 3828 (0.2 %) | 0 of 3476 (0.0 %) | 0 of 3916 (0.0 %) |
| 80 ps to 0.5 ns | 11 of 5632 (0.2 %) | 7 of 5148 (0.1 %) | 0 of 5764 (0.0 %) |
| above 0.5 ns | 83 of 4532 (1.8 %) | 45 of 4136 (1.1 %) | 11 of 4664 (0.2 %) |
