# Scale audit

`make scale-audit VARIANT=sample SCALE_AUDIT_CELLS="inv_1 nand2_1 nor2_1 a21o_1 buf_1 mux2_1" SCALE_AUDIT_LEVELS="1 2"` at commit e7a5e35deacc compared every index point of every table of a21o_1, buf_1, inv_1, mux2_1, nand2_1, nor2_1 with a direct ngspice run of the extracted netlist at each corner. At the target corners it also read each table by bilinear interpolation, as OpenSTA does, at the middle of each interval of both axes on each index line and at the centre of each cell, and compared that with a direct run there. The direct runs use the characteriser's bench, and each table takes the slowest of the side states that its arc allows, as the sign-off does. An entry or a point between entries holds when it is within 5 % or 2 ps of the direct run, and an arc holds at a corner when every entry and every point between entries of its four tables holds.

The corners tt_000C_1v65 and tt_110C_1v85 are not in the limits file. They are neither target corners nor fit corners of the residual.

The 132 jobs ran 0 transients and read 200858 points from the cache. `reports/verdicts/sample.toml` holds the verdict, the worst entry or point between entries and the hash of the judged values of every arc, corner and level. The hash places each value on a grid whose step is a hundredth of its bound, shifted so that the values lie farthest from its lines, and gives the least distance, so that a value moved by less than that keeps the hash and one moved by a step breaks it.

## Level 1

At the target corners 66.7 % of entries hold (54545 of 81756) and 66.9 % of points between entries (148276 of 221544). 0 of 117 arc and corner pairs hold on every entry, and 0 also hold between entries. At the off-set corners 65.7 % of entries hold (11936 of 18168), and 0 of 26 pairs hold on every entry.

Share of entries within the bound (%):

| cell | table | tt_100C_1v80 | tt_n40C_1v60 | tt_025C_1v60 | tt_125C_1v60 | tt_n40C_1v80 | tt_125C_1v80 | tt_n40C_1v95 | tt_025C_1v95 | tt_125C_1v95 | tt_000C_1v65 | tt_110C_1v85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21o_1 | cell_rise | 93.5 | 52.3 | 66.8 | 62.9 | 85.8 | 83.5 | 69.0 | 62.6 | 67.7 | 64.5 | 84.2 |
| a21o_1 | cell_fall | 71.9 | 48.7 | 73.5 | 79.4 | 72.9 | 66.5 | 100.0 | 80.0 | 58.4 | 71.0 | 66.5 |
| a21o_1 | rise_transition | 59.4 | 70.3 | 84.5 | 51.3 | 71.9 | 51.0 | 87.1 | 99.7 | 53.9 | 79.7 | 56.1 |
| a21o_1 | fall_transition | 93.2 | 47.1 | 84.8 | 70.6 | 71.3 | 72.6 | 81.0 | 99.0 | 69.0 | 84.5 | 73.2 |
| a21o_1 | all four | 79.5 | 54.6 | 77.4 | 66.0 | 75.5 | 68.4 | 84.3 | 85.3 | 62.3 | 74.9 | 70.0 |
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
| mux2_1 | cell_rise | 95.4 | 50.0 | 68.1 | 89.1 | 75.4 | 88.8 | 82.0 | 64.9 | 56.6 | 63.0 | 70.3 |
| mux2_1 | cell_fall | 97.5 | 65.3 | 64.4 | 70.6 | 96.8 | 96.4 | 70.1 | 73.0 | 84.5 | 76.0 | 93.1 |
| mux2_1 | rise_transition | 44.1 | 50.7 | 75.4 | 40.4 | 52.3 | 38.8 | 55.7 | 99.5 | 39.0 | 63.5 | 40.6 |
| mux2_1 | fall_transition | 69.8 | 30.2 | 77.2 | 65.8 | 67.6 | 58.4 | 72.4 | 100.0 | 52.0 | 66.5 | 59.1 |
| mux2_1 | all four | 76.7 | 49.1 | 71.3 | 66.5 | 73.0 | 70.6 | 70.1 | 84.3 | 58.0 | 67.3 | 65.7 |
| nand2_1 | cell_rise | 69.5 | 72.7 | 81.8 | 70.1 | 74.1 | 65.7 | 100.0 | 83.3 | 62.9 | 77.8 | 66.3 |
| nand2_1 | cell_fall | 81.6 | 45.5 | 58.9 | 55.5 | 68.9 | 77.3 | 65.7 | 55.3 | 54.7 | 55.7 | 69.3 |
| nand2_1 | rise_transition | 59.7 | 51.5 | 52.3 | 100.0 | 58.7 | 48.5 | 100.0 | 74.6 | 41.9 | 52.8 | 54.0 |
| nand2_1 | fall_transition | 79.2 | 56.2 | 52.5 | 15.3 | 85.2 | 43.2 | 26.9 | 93.6 | 91.7 | 64.8 | 84.1 |
| nand2_1 | all four | 72.5 | 56.5 | 61.4 | 60.2 | 71.7 | 58.7 | 73.2 | 76.7 | 62.8 | 62.8 | 68.4 |
| nor2_1 | cell_rise | 70.5 | 17.4 | 63.4 | 73.5 | 74.0 | 62.8 | 99.8 | 89.9 | 31.6 | 48.8 | 62.4 |
| nor2_1 | cell_fall | 80.6 | 42.6 | 55.1 | 51.2 | 53.3 | 66.7 | 58.1 | 51.8 | 38.3 | 52.3 | 56.6 |
| nor2_1 | rise_transition | 68.6 | 25.8 | 67.3 | 72.3 | 69.7 | 61.5 | 100.0 | 92.5 | 63.9 | 66.9 | 66.5 |
| nor2_1 | fall_transition | 68.8 | 45.4 | 34.4 | 32.7 | 59.1 | 59.1 | 30.1 | 69.9 | 98.1 | 52.3 | 77.4 |
| nor2_1 | all four | 72.2 | 32.8 | 55.1 | 57.4 | 64.0 | 62.5 | 72.0 | 76.0 | 58.0 | 55.1 | 65.7 |

Arcs that hold on every entry and between entries, by corner:

| cell | arc | holds at | worst miss |
|---|---|---|---|
| a21o_1 | A1 -> X (positive_unate) | none | rise_transition at tt_n40C_1v60, 1.5 ns and 0.50 fF: 65.99 ps against 46.78 ps (+41.1 %, 8.21 times the bound) |
| a21o_1 | A2 -> X (positive_unate) | none | rise_transition at tt_n40C_1v60, 1.5 ns and 0.50 fF: 63.06 ps against 44.84 ps (+40.6 %, 8.13 times the bound) |
| a21o_1 | B1 -> X (positive_unate) | none | cell_rise at tt_025C_1v95, 1.5 ns and 0.50 fF: 120.75 ps against 74.48 ps (+62.1 %, 12.42 times the bound) |
| buf_1 | A -> X (positive_unate) | none | cell_rise at tt_n40C_1v95, 1.5 ns and 0.50 fF: 119.29 ps against 74.29 ps (+60.6 %, 12.11 times the bound) |
| inv_1 | A -> Y (negative_unate) | none | cell_fall at tt_125C_1v60, 1.5 ns and 0.50 fF: -34.01 ps against 68.25 ps (-149.8 %, 29.97 times the bound) |
| mux2_1 | A0 -> X (positive_unate) | none | rise_transition at tt_n40C_1v60, 1.5 ns and 0.50 fF: 92.49 ps against 61.19 ps (+51.2 %, 10.23 times the bound) |
| mux2_1 | A1 -> X (positive_unate) | none | rise_transition at tt_n40C_1v60, 1.5 ns and 0.50 fF: 92.66 ps against 61.12 ps (+51.6 %, 10.32 times the bound) |
| mux2_1 | S -> X (negative_unate) | none | cell_fall at tt_n40C_1v60, 1.5 ns and 75.52 fF: 736.29 ps against 1019.60 ps (-27.8 %, 5.56 times the bound) |
| mux2_1 | S -> X (positive_unate) | none | rise_transition at tt_n40C_1v60, 1.5 ns and 0.50 fF: 71.58 ps against 49.76 ps (+43.9 %, 8.77 times the bound) |
| nand2_1 | A -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 0.50 fF: 19.59 ps against -38.66 ps (+150.7 %, 29.12 times the bound) |
| nand2_1 | B -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 0.50 fF: 34.79 ps against -20.46 ps (+270.0 %, 27.62 times the bound) |
| nor2_1 | A -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 0.50 fF: 39.11 ps against -17.88 ps (+318.7 %, 28.50 times the bound) |
| nor2_1 | B -> Y (negative_unate) | none | cell_fall at tt_n40C_1v95, 1.5 ns and 2.60 fF: 50.65 ps against -4.05 ps (+1349.6 %, 27.35 times the bound) |

Arc and corner pairs that miss, each with its worst entry or point between entries:

| cell | arc | corner | table | point | slew (ns) | load (fF) | scaled (ps) | ngspice (ps) | error | times the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| a21o_1 | A1 -> X (positive_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | 458.18 | 394.12 | +16.3 % | 3.25 |
| a21o_1 | A1 -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 65.99 | 46.78 | +41.1 % | 8.21 |
| a21o_1 | A1 -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 282.31 | 365.68 | -22.8 % | 4.56 |
| a21o_1 | A1 -> X (positive_unate) | tt_125C_1v60 | cell_rise | entry | 1.5 | 0.50 | 253.68 | 344.67 | -26.4 % | 5.28 |
| a21o_1 | A1 -> X (positive_unate) | tt_n40C_1v80 | rise_transition | between | 1.29682541 | 0.50 | 47.11 | 40.39 | +16.6 % | 3.32 |
| a21o_1 | A1 -> X (positive_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | 437.31 | 363.52 | +20.3 % | 4.06 |
| a21o_1 | A1 -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 200.81 | 146.09 | +37.5 % | 7.49 |
| a21o_1 | A1 -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 191.85 | 150.98 | +27.1 % | 5.41 |
| a21o_1 | A1 -> X (positive_unate) | tt_125C_1v95 | cell_fall | entry | 1.093650821 | 0.50 | 343.14 | 280.33 | +22.4 % | 4.48 |
| a21o_1 | A1 -> X (positive_unate) | tt_000C_1v65 | cell_rise | entry | 1.5 | 0.50 | 270.21 | 335.28 | -19.4 % | 3.88 |
| a21o_1 | A1 -> X (positive_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | 433.72 | 364.21 | +19.1 % | 3.82 |
| a21o_1 | A2 -> X (positive_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | 508.30 | 441.53 | +15.1 % | 3.02 |
| a21o_1 | A2 -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 63.06 | 44.84 | +40.6 % | 8.13 |
| a21o_1 | A2 -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 285.59 | 381.43 | -25.1 % | 5.03 |
| a21o_1 | A2 -> X (positive_unate) | tt_125C_1v60 | cell_rise | entry | 1.5 | 0.50 | 258.36 | 336.25 | -23.2 % | 4.63 |
| a21o_1 | A2 -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 1.5 | 0.50 | 47.90 | 40.99 | +16.8 % | 3.37 |
| a21o_1 | A2 -> X (positive_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | 487.09 | 410.27 | +18.7 % | 3.74 |
| a21o_1 | A2 -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 204.67 | 154.05 | +32.9 % | 6.57 |
| a21o_1 | A2 -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 195.99 | 144.99 | +35.2 % | 7.03 |
| a21o_1 | A2 -> X (positive_unate) | tt_125C_1v95 | cell_fall | entry | 1.093650821 | 0.50 | 380.99 | 317.50 | +20.0 % | 4.00 |
| a21o_1 | A2 -> X (positive_unate) | tt_000C_1v65 | cell_rise | entry | 1.5 | 0.50 | 273.54 | 352.56 | -22.4 % | 4.48 |
| a21o_1 | A2 -> X (positive_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | 482.30 | 409.89 | +17.7 % | 3.53 |
| a21o_1 | B1 -> X (positive_unate) | tt_100C_1v80 | rise_transition | between | 0.6134867272 | 0.50 | 34.71 | 41.04 | -15.4 % | 3.09 |
| a21o_1 | B1 -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.093650821 | 0.50 | 67.80 | 45.32 | +49.6 % | 9.92 |
| a21o_1 | B1 -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 201.77 | 291.89 | -30.9 % | 6.17 |
| a21o_1 | B1 -> X (positive_unate) | tt_125C_1v60 | cell_rise | entry | 1.5 | 0.50 | 175.73 | 240.28 | -26.9 % | 5.37 |
| a21o_1 | B1 -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 1.093650821 | 0.50 | 51.49 | 43.12 | +19.4 % | 3.88 |
| a21o_1 | B1 -> X (positive_unate) | tt_125C_1v80 | rise_transition | between | 0.6134867272 | 0.50 | 33.87 | 41.80 | -19.0 % | 3.79 |
| a21o_1 | B1 -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 128.58 | 85.01 | +51.3 % | 10.25 |
| a21o_1 | B1 -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 120.75 | 74.48 | +62.1 % | 12.42 |
| a21o_1 | B1 -> X (positive_unate) | tt_125C_1v95 | cell_rise | entry | 1.5 | 0.50 | 103.20 | 81.27 | +27.0 % | 5.40 |
| a21o_1 | B1 -> X (positive_unate) | tt_000C_1v65 | cell_rise | entry | 1.5 | 0.50 | 190.28 | 268.26 | -29.1 % | 5.81 |
| a21o_1 | B1 -> X (positive_unate) | tt_110C_1v85 | rise_transition | entry | 0.4775897841 | 0.94 | 33.31 | 39.95 | -16.6 % | 3.32 |
| buf_1 | A -> X (positive_unate) | tt_100C_1v80 | fall_transition | entry | 1.5 | 0.50 | 51.74 | 45.29 | +14.2 % | 2.85 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 70.55 | 49.85 | +41.5 % | 8.31 |
| buf_1 | A -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 181.69 | 269.83 | -32.7 % | 6.53 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v60 | cell_rise | entry | 1.5 | 0.50 | 152.92 | 225.79 | -32.3 % | 6.45 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 1.093650821 | 0.50 | 46.62 | 40.38 | +15.5 % | 3.09 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v80 | fall_transition | entry | 1.5 | 0.50 | 53.38 | 45.30 | +17.9 % | 3.57 |
| buf_1 | A -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 119.29 | 74.29 | +60.6 % | 12.11 |
| buf_1 | A -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 109.10 | 68.33 | +59.7 % | 11.93 |
| buf_1 | A -> X (positive_unate) | tt_125C_1v95 | rise_transition | entry | 0.7493836704 | 0.91 | 34.13 | 41.47 | -17.7 % | 3.54 |
| buf_1 | A -> X (positive_unate) | tt_000C_1v65 | cell_rise | entry | 1.5 | 0.50 | 173.08 | 247.91 | -30.2 % | 6.04 |
| buf_1 | A -> X (positive_unate) | tt_110C_1v85 | fall_transition | entry | 1.5 | 0.50 | 51.05 | 43.91 | +16.3 % | 3.25 |
| inv_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | -37.78 | -5.32 | -610.0 % | 16.23 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 0.50 | 4.08 | 121.97 | -96.7 % | 19.33 |
| inv_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | -10.70 | 73.99 | -114.5 % | 22.89 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | -34.01 | 68.25 | -149.8 % | 29.97 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v80 | cell_fall | between | 0.6814351988 | 0.72 | 32.87 | 40.54 | -18.9 % | 3.78 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | -42.97 | 3.63 | -1285.0 % | 23.30 |
| inv_1 | A -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 3.28 | 61.63 | 5.90 | +944.6 % | 27.87 |
| inv_1 | A -> Y (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 4.71 | 81.69 | 36.55 | +123.5 % | 22.57 |
| inv_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.5 | 0.50 | -48.08 | -29.99 | -60.4 % | 9.05 |
| inv_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | -8.45 | 55.22 | -115.3 % | 23.06 |
| inv_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | -41.77 | -14.45 | -189.1 % | 13.66 |
| mux2_1 | A0 -> X (positive_unate) | tt_100C_1v80 | rise_transition | between | 0.4287001514 | 0.50 | 37.47 | 44.28 | -15.4 % | 3.08 |
| mux2_1 | A0 -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 92.49 | 61.19 | +51.2 % | 10.23 |
| mux2_1 | A0 -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 339.13 | 427.68 | -20.7 % | 4.14 |
| mux2_1 | A0 -> X (positive_unate) | tt_125C_1v60 | rise_transition | entry | 0.02037887906 | 0.50 | 33.97 | 41.13 | -17.4 % | 3.48 |
| mux2_1 | A0 -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 0.7493836704 | 0.50 | 53.07 | 43.75 | +21.3 % | 4.26 |
| mux2_1 | A0 -> X (positive_unate) | tt_125C_1v80 | rise_transition | entry | 0.3798105187 | 0.50 | 35.28 | 43.45 | -18.8 % | 3.76 |
| mux2_1 | A0 -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 240.58 | 201.33 | +19.5 % | 3.90 |
| mux2_1 | A0 -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 234.33 | 184.20 | +27.2 % | 5.44 |
| mux2_1 | A0 -> X (positive_unate) | tt_125C_1v95 | cell_rise | entry | 1.5 | 0.50 | 218.17 | 178.17 | +22.4 % | 4.49 |
| mux2_1 | A0 -> X (positive_unate) | tt_000C_1v65 | rise_transition | entry | 0.7493836704 | 0.50 | 60.02 | 49.60 | +21.0 % | 4.20 |
| mux2_1 | A0 -> X (positive_unate) | tt_110C_1v85 | rise_transition | entry | 0.3798105187 | 0.50 | 34.65 | 41.63 | -16.8 % | 3.35 |
| mux2_1 | A1 -> X (positive_unate) | tt_100C_1v80 | rise_transition | between | 0.4287001514 | 0.50 | 37.55 | 44.42 | -15.5 % | 3.09 |
| mux2_1 | A1 -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 92.66 | 61.12 | +51.6 % | 10.32 |
| mux2_1 | A1 -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 343.06 | 431.78 | -20.5 % | 4.11 |
| mux2_1 | A1 -> X (positive_unate) | tt_125C_1v60 | rise_transition | between | 0.01518943953 | 0.50 | 34.05 | 41.30 | -17.6 % | 3.51 |
| mux2_1 | A1 -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 0.7493836704 | 0.50 | 53.16 | 43.76 | +21.5 % | 4.30 |
| mux2_1 | A1 -> X (positive_unate) | tt_125C_1v80 | rise_transition | entry | 0.3798105187 | 0.50 | 35.36 | 43.62 | -18.9 % | 3.79 |
| mux2_1 | A1 -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 243.48 | 204.10 | +19.3 % | 3.86 |
| mux2_1 | A1 -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 237.54 | 187.26 | +26.9 % | 5.37 |
| mux2_1 | A1 -> X (positive_unate) | tt_125C_1v95 | cell_rise | entry | 1.5 | 0.50 | 221.82 | 181.52 | +22.2 % | 4.44 |
| mux2_1 | A1 -> X (positive_unate) | tt_000C_1v65 | rise_transition | entry | 0.7493836704 | 0.50 | 60.12 | 49.65 | +21.1 % | 4.22 |
| mux2_1 | A1 -> X (positive_unate) | tt_110C_1v85 | rise_transition | entry | 0.3798105187 | 0.50 | 34.73 | 41.76 | -16.8 % | 3.37 |
| mux2_1 | S -> X (negative_unate) | tt_100C_1v80 | fall_transition | between | 0.3798105187 | 0.50 | 49.56 | 44.56 | +11.2 % | 2.24 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 75.52 | 736.29 | 1019.60 | -27.8 % | 5.56 |
| mux2_1 | S -> X (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | 460.96 | 577.86 | -20.2 % | 4.05 |
| mux2_1 | S -> X (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | 398.58 | 481.73 | -17.3 % | 3.45 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v80 | cell_fall | entry | 1.5 | 75.52 | 626.86 | 698.64 | -10.3 % | 2.05 |
| mux2_1 | S -> X (negative_unate) | tt_125C_1v80 | fall_transition | between | 0.3798105187 | 0.50 | 51.13 | 44.80 | +14.1 % | 2.83 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 0.50 | 324.32 | 268.63 | +20.7 % | 4.15 |
| mux2_1 | S -> X (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 0.50 | 307.01 | 245.75 | +24.9 % | 4.99 |
| mux2_1 | S -> X (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.5 | 75.52 | 680.50 | 558.63 | +21.8 % | 4.36 |
| mux2_1 | S -> X (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | 441.91 | 539.88 | -18.1 % | 3.63 |
| mux2_1 | S -> X (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 75.52 | 707.21 | 629.09 | +12.4 % | 2.48 |
| mux2_1 | S -> X (positive_unate) | tt_100C_1v80 | rise_transition | entry | 0.7493836704 | 0.50 | 36.12 | 41.82 | -13.6 % | 2.72 |
| mux2_1 | S -> X (positive_unate) | tt_n40C_1v60 | rise_transition | entry | 1.5 | 0.50 | 71.58 | 49.76 | +43.9 % | 8.77 |
| mux2_1 | S -> X (positive_unate) | tt_025C_1v60 | cell_rise | entry | 1.5 | 0.50 | 337.95 | 437.66 | -22.8 % | 4.56 |
| mux2_1 | S -> X (positive_unate) | tt_125C_1v60 | rise_transition | between | 0.01 | 0.72 | 33.62 | 39.38 | -14.6 % | 2.88 |
| mux2_1 | S -> X (positive_unate) | tt_n40C_1v80 | rise_transition | entry | 1.5 | 0.50 | 54.37 | 46.10 | +17.9 % | 3.59 |
| mux2_1 | S -> X (positive_unate) | tt_125C_1v80 | rise_transition | between | 0.6134867272 | 0.50 | 33.28 | 40.19 | -17.2 % | 3.44 |
| mux2_1 | S -> X (positive_unate) | tt_n40C_1v95 | cell_rise | entry | 1.5 | 0.50 | 241.98 | 203.92 | +18.7 % | 3.73 |
| mux2_1 | S -> X (positive_unate) | tt_025C_1v95 | cell_rise | entry | 1.5 | 0.50 | 236.05 | 177.98 | +32.6 % | 6.52 |
| mux2_1 | S -> X (positive_unate) | tt_125C_1v95 | cell_rise | entry | 1.5 | 0.50 | 221.13 | 155.58 | +42.1 % | 8.43 |
| mux2_1 | S -> X (positive_unate) | tt_000C_1v65 | cell_rise | entry | 1.5 | 0.50 | 322.37 | 411.14 | -21.6 % | 4.32 |
| mux2_1 | S -> X (positive_unate) | tt_110C_1v85 | cell_rise | entry | 1.5 | 0.50 | 244.33 | 205.75 | +18.7 % | 3.75 |
| nand2_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | 4.70 | 47.72 | -90.2 % | 18.03 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 0.50 | 49.37 | 161.77 | -69.5 % | 13.90 |
| nand2_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | 36.04 | 117.60 | -69.4 % | 13.87 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | 14.52 | 121.47 | -88.0 % | 17.61 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v80 | cell_rise | between | 1.5 | 0.72 | 366.87 | 432.46 | -15.2 % | 3.03 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | -0.09 | 61.86 | -100.1 % | 20.03 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 0.50 | 19.59 | -38.66 | +150.7 % | 29.12 |
| nand2_1 | A -> Y (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 2.52 | 75.29 | 38.87 | +93.7 % | 18.21 |
| nand2_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.5 | 0.50 | -8.39 | 34.36 | -124.4 % | 21.38 |
| nand2_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | 36.19 | 96.39 | -62.5 % | 12.49 |
| nand2_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | -0.26 | 42.36 | -100.6 % | 20.12 |
| nand2_1 | B -> Y (negative_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | 22.77 | 45.16 | -49.6 % | 9.92 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 0.50 | 68.18 | 213.72 | -68.1 % | 13.62 |
| nand2_1 | B -> Y (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | 55.73 | 161.19 | -65.4 % | 13.09 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | 35.30 | 130.87 | -73.0 % | 14.61 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v80 | cell_fall | entry | 1.5 | 0.50 | 46.98 | 61.53 | -23.7 % | 4.73 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | 18.21 | 52.92 | -65.6 % | 13.12 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 0.50 | 34.79 | -20.46 | +270.0 % | 27.62 |
| nand2_1 | B -> Y (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 2.51 | 86.50 | 38.43 | +125.1 % | 24.03 |
| nand2_1 | B -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 0.6134867272 | 0.50 | 60.84 | 44.52 | +36.6 % | 7.33 |
| nand2_1 | B -> Y (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | 54.86 | 139.94 | -60.8 % | 12.16 |
| nand2_1 | B -> Y (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | 17.42 | 33.44 | -47.9 % | 8.01 |
| nor2_1 | A -> Y (negative_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | 25.01 | 47.68 | -47.6 % | 9.51 |
| nor2_1 | A -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 0.50 | 73.01 | 188.55 | -61.3 % | 12.26 |
| nor2_1 | A -> Y (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | 59.23 | 150.35 | -60.6 % | 12.12 |
| nor2_1 | A -> Y (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | 37.13 | 136.08 | -72.7 % | 14.54 |
| nor2_1 | A -> Y (negative_unate) | tt_n40C_1v80 | rise_transition | entry | 0.7493836704 | 0.50 | 137.10 | 115.95 | +18.2 % | 3.65 |
| nor2_1 | A -> Y (negative_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | 20.09 | 53.53 | -62.5 % | 12.49 |
| nor2_1 | A -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 0.50 | 39.11 | -17.88 | +318.7 % | 28.50 |
| nor2_1 | A -> Y (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 2.60 | 77.49 | 30.86 | +151.1 % | 23.32 |
| nor2_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 0.7493836704 | 0.50 | 54.72 | 42.69 | +28.2 % | 5.63 |
| nor2_1 | A -> Y (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | 58.89 | 128.24 | -54.1 % | 10.82 |
| nor2_1 | A -> Y (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | 19.44 | 33.37 | -41.7 % | 6.96 |
| nor2_1 | B -> Y (negative_unate) | tt_100C_1v80 | cell_fall | entry | 1.5 | 0.50 | -28.79 | -8.49 | -239.1 % | 10.15 |
| nor2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | cell_fall | entry | 1.5 | 0.50 | 13.43 | 138.48 | -90.3 % | 18.06 |
| nor2_1 | B -> Y (negative_unate) | tt_025C_1v60 | cell_fall | entry | 1.5 | 0.50 | -0.90 | 90.44 | -101.0 % | 20.20 |
| nor2_1 | B -> Y (negative_unate) | tt_125C_1v60 | cell_fall | entry | 1.5 | 0.50 | -23.66 | 74.59 | -131.7 % | 26.34 |
| nor2_1 | B -> Y (negative_unate) | tt_n40C_1v80 | cell_fall | between | 1.296825411 | 1.18 | 31.02 | 40.14 | -22.7 % | 4.54 |
| nor2_1 | B -> Y (negative_unate) | tt_125C_1v80 | cell_fall | entry | 1.5 | 0.50 | -33.85 | -4.01 | -745.2 % | 14.92 |
| nor2_1 | B -> Y (negative_unate) | tt_n40C_1v95 | cell_fall | entry | 1.5 | 2.60 | 50.65 | -4.05 | +1349.6 % | 27.35 |
| nor2_1 | B -> Y (negative_unate) | tt_025C_1v95 | cell_fall | entry | 1.5 | 4.50 | 82.64 | 32.37 | +155.3 % | 25.14 |
| nor2_1 | B -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.296825411 | 3.55 | 59.23 | 37.05 | +59.9 % | 11.09 |
| nor2_1 | B -> Y (negative_unate) | tt_000C_1v65 | cell_fall | entry | 1.5 | 0.50 | 0.84 | 71.28 | -98.8 % | 19.76 |
| nor2_1 | B -> Y (negative_unate) | tt_110C_1v85 | cell_fall | entry | 1.5 | 0.50 | -32.96 | -23.17 | -42.3 % | 4.90 |

Misses by input slew and load over every corner, as misses of entries:

| input slew | load below 3.3 fF | 3.3 fF to 20 fF | above 20 fF |
|---|---|---|---|
| up to 80 ps | 2432 of 9768 (24.9 %) | 712 of 7568 (9.4 %) | 425 of 9020 (4.7 %) |
| 80 ps to 0.5 ns | 8106 of 15136 (53.6 %) | 3615 of 11880 (30.4 %) | 879 of 13860 (6.3 %) |
| above 0.5 ns | 8353 of 12364 (67.6 %) | 6002 of 9416 (63.7 %) | 2919 of 10912 (26.8 %) |

## Level 2

At the target corners 99.9 % of entries hold (81650 of 81756) and 99.9 % of points between entries (221345 of 221544). 106 of 117 arc and corner pairs hold on every entry, and 106 also hold between entries. At the off-set corners 99.9 % of entries hold (18151 of 18168), and 24 of 26 pairs hold on every entry.

Share of entries within the bound (%):

| cell | table | tt_100C_1v80 | tt_n40C_1v60 | tt_025C_1v60 | tt_125C_1v60 | tt_n40C_1v80 | tt_125C_1v80 | tt_n40C_1v95 | tt_025C_1v95 | tt_125C_1v95 | tt_000C_1v65 | tt_110C_1v85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21o_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| a21o_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| a21o_1 | rise_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| a21o_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| a21o_1 | all four | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | rise_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| buf_1 | all four | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 98.4 | 100.0 | 100.0 |
| inv_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 95.8 | 100.0 | 100.0 |
| inv_1 | rise_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| inv_1 | all four | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 98.5 | 100.0 | 100.0 |
| mux2_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| mux2_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| mux2_1 | rise_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| mux2_1 | fall_transition | 100.0 | 90.7 | 99.3 | 100.0 | 97.0 | 100.0 | 98.8 | 100.0 | 100.0 | 97.0 | 100.0 |
| mux2_1 | all four | 100.0 | 97.7 | 99.8 | 100.0 | 99.2 | 100.0 | 99.7 | 100.0 | 100.0 | 99.2 | 100.0 |
| nand2_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | rise_transition | 100.0 | 99.6 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nand2_1 | all four | 100.0 | 99.9 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nor2_1 | cell_rise | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nor2_1 | cell_fall | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.4 | 100.0 | 100.0 |
| nor2_1 | rise_transition | 100.0 | 99.4 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nor2_1 | fall_transition | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| nor2_1 | all four | 100.0 | 99.8 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.8 | 100.0 | 100.0 |

Arcs that hold on every entry and between entries, by corner:

| cell | arc | holds at | worst miss |
|---|---|---|---|
| a21o_1 | A1 -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| a21o_1 | A2 -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| a21o_1 | B1 -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| buf_1 | A -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| inv_1 | A -> Y (negative_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_000C_1v65, tt_110C_1v85 | cell_fall at tt_125C_1v95, 1.296825411 ns and 3.28 fF: 46.63 ps against 43.80 ps (+6.4 %, 1.29 times the bound) |
| mux2_1 | A0 -> X (positive_unate) | tt_100C_1v80, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | fall_transition at tt_n40C_1v60, 0.9215172457 ns and 0.50 fF, between index points: 58.86 ps against 55.00 ps (+7.0 %, 1.40 times the bound) |
| mux2_1 | A1 -> X (positive_unate) | tt_100C_1v80, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | fall_transition at tt_n40C_1v60, 0.9215172457 ns and 0.50 fF, between index points: 58.96 ps against 54.78 ps (+7.6 %, 1.53 times the bound) |
| mux2_1 | S -> X (negative_unate) | tt_100C_1v80, tt_125C_1v60, tt_125C_1v80, tt_025C_1v95, tt_125C_1v95, tt_110C_1v85 | fall_transition at tt_n40C_1v60, 0.155447605 ns and 0.94 fF: 46.05 ps against 57.56 ps (-20.0 %, 4.00 times the bound) |
| mux2_1 | S -> X (positive_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_110C_1v85 | fall_transition at tt_000C_1v65, 0.7493836704 ns and 0.50 fF: 54.77 ps against 52.00 ps (+5.3 %, 1.07 times the bound) |
| nand2_1 | A -> Y (negative_unate) | tt_100C_1v80, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | rise_transition at tt_n40C_1v60, 0.155447605 ns and 0.50 fF: 47.20 ps against 44.54 ps (+6.0 %, 1.20 times the bound) |
| nand2_1 | B -> Y (negative_unate) | tt_100C_1v80, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | rise_transition at tt_n40C_1v60, 0.2187394292 ns and 0.50 fF: 59.51 ps against 56.56 ps (+5.2 %, 1.04 times the bound) |
| nor2_1 | A -> Y (negative_unate) | tt_100C_1v80, tt_n40C_1v60, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_125C_1v95, tt_000C_1v65, tt_110C_1v85 | none |
| nor2_1 | B -> Y (negative_unate) | tt_100C_1v80, tt_025C_1v60, tt_125C_1v60, tt_n40C_1v80, tt_125C_1v80, tt_n40C_1v95, tt_025C_1v95, tt_000C_1v65, tt_110C_1v85 | rise_transition at tt_n40C_1v60, 0.2187394292 ns and 0.50 fF: 87.77 ps against 82.45 ps (+6.5 %, 1.29 times the bound) |

Arc and corner pairs that miss, each with its worst entry or point between entries:

| cell | arc | corner | table | point | slew (ns) | load (fF) | scaled (ps) | ngspice (ps) | error | times the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.296825411 | 3.28 | 46.63 | 43.80 | +6.4 % | 1.29 |
| mux2_1 | A0 -> X (positive_unate) | tt_n40C_1v60 | fall_transition | between | 0.9215172457 | 0.50 | 58.86 | 55.00 | +7.0 % | 1.40 |
| mux2_1 | A1 -> X (positive_unate) | tt_n40C_1v60 | fall_transition | between | 0.9215172457 | 0.50 | 58.96 | 54.78 | +7.6 % | 1.53 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v60 | fall_transition | entry | 0.155447605 | 0.94 | 46.05 | 57.56 | -20.0 % | 4.00 |
| mux2_1 | S -> X (negative_unate) | tt_025C_1v60 | fall_transition | entry | 0.4775897841 | 1.75 | 68.27 | 64.73 | +5.5 % | 1.09 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v80 | fall_transition | entry | 0.155447605 | 0.94 | 40.75 | 45.47 | -10.4 % | 2.08 |
| mux2_1 | S -> X (negative_unate) | tt_n40C_1v95 | fall_transition | entry | 0.155447605 | 0.94 | 38.22 | 41.12 | -7.1 % | 1.41 |
| mux2_1 | S -> X (negative_unate) | tt_000C_1v65 | fall_transition | entry | 0.4775897841 | 1.75 | 64.80 | 60.29 | +7.5 % | 1.50 |
| mux2_1 | S -> X (positive_unate) | tt_000C_1v65 | fall_transition | entry | 0.7493836704 | 0.50 | 54.77 | 52.00 | +5.3 % | 1.07 |
| nand2_1 | A -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | entry | 0.155447605 | 0.50 | 47.20 | 44.54 | +6.0 % | 1.20 |
| nand2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | entry | 0.2187394292 | 0.50 | 59.51 | 56.56 | +5.2 % | 1.04 |
| nor2_1 | B -> Y (negative_unate) | tt_n40C_1v60 | rise_transition | entry | 0.2187394292 | 0.50 | 87.77 | 82.45 | +6.5 % | 1.29 |
| nor2_1 | B -> Y (negative_unate) | tt_125C_1v95 | cell_fall | entry | 1.296825411 | 3.55 | 39.20 | 37.05 | +5.8 % | 1.07 |

Misses by input slew and load over every corner, as misses of entries:

| input slew | load below 3.3 fF | 3.3 fF to 20 fF | above 20 fF |
|---|---|---|---|
| up to 80 ps | 26 of 9768 (0.3 %) | 3 of 7568 (0.0 %) | 3 of 9020 (0.0 %) |
| 80 ps to 0.5 ns | 38 of 15136 (0.3 %) | 4 of 11880 (0.0 %) | 3 of 13860 (0.0 %) |
| above 0.5 ns | 21 of 12364 (0.2 %) | 24 of 9416 (0.3 %) | 1 of 10912 (0.0 %) |
