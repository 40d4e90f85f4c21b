# Scale audit

`make scale-audit VARIANT=sample SCALE_AUDIT_CELLS="inv_1 buf_1 nand2_1" SCALE_AUDIT_LEVELS="1 2"` at commit 6597c98f721e compared every index point of every table of buf_1, inv_1, nand2_1 with a direct ngspice run of the extracted netlist at each corner. The direct runs use the characteriser's bench, and each table takes the slowest of the side states that its arc allows, as the sign-off does. An entry holds when it is within 5 % or 2 ps of the direct run, and an arc holds at a corner when every entry of its four tables holds.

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

Misses by input slew and load over every corner, as misses of entries:

| input slew | load below 3.3 fF | 3.3 fF to 20 fF | above 20 fF |
|---|---|---|---|
| up to 80 ps | 7 of 3828 (0.2 %) | 0 of 3476 (0.0 %) | 0 of 3916 (0.0 %) |
| 80 ps to 0.5 ns | 11 of 5632 (0.2 %) | 7 of 5148 (0.1 %) | 0 of 5764 (0.0 %) |
| above 0.5 ns | 83 of 4532 (1.8 %) | 45 of 4136 (1.1 %) | 11 of 4664 (0.2 %) |
