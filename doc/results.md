# Results

Each figure below names the run that made it. A CI run is `bash .ci/run` in a fresh clone of `main` under `taskset -c 0,1` (2 cores), with an empty `HOME` and an empty `build/cache/`.

## Calibration corner, tt_025C_1v80

The sign-off of the CI sample (`signoff run signoff/lastcorner-sample.toml`) judged the written cells as follows. Every delay and slew item is the sign-off's own ngspice run on the extracted netlist, at one grid point and at one point between grid points of each table.

| cell | logic | liberty | arcs | largest delay or slew error | item |
|---|---|---|---|---|---|
| inv_1 | 1 of 1 | 3 of 3 | 9 of 9 | -0.82 % | slew/A-Y/fall/between |
| nand2_1 | 1 of 1 | 3 of 3 | 18 of 18 | -0.66 % | slew/A-Y/rise/between |
| nor2_1 | 1 of 1 | 3 of 3 | 18 of 18 | -1.65 % | delay/B-Y/fall/between |
| a21o_1 | 1 of 1 | 3 of 3 | 27 of 27 | -0.82 % | slew/A1-X/rise |
| buf_1 | 1 of 1 | 3 of 3 | 9 of 9 | -1.13 % | slew/A-X/fall/between |
| mux2_1 | 1 of 1 | 3 of 3 | 35 of 35 | -1.04 % | slew/A1-X/fall/between |

These figures come from the CI run of commit 3f08901. The error is the table against the slowest side state that the sign-off simulated. The liberty items are the cell's pins, tables and senses at tt_025C_1v80. ebufn_4 and sdfxbp_1 are not characterised yet, and the nine scaled corners have no library yet, so the sign-off's verdict is OPEN with those presence items in `signoff/pending`.

The sign-off's kit median at tt_025C_1v80 (`kit_median_error_tt_025C_1v80_extracted_pct`) was 9.58 % in the CI run of commit 3f08901, against the bound of 10 %. It is the median over the delay and slew entries of the written cells against the kit's own tables, and it lies just inside the bound. A sign-off run of the kit's own inv_1 tables against the same extraction, made while this corner was built, found the kit's cell_rise 19 % to 23 % faster than ngspice, so a corner with more single-stage cells may miss the bound.

## Characterisation jobs

One job is one cell and related pin. Transients are the ngspice runs of the job. A point answered by the cache is not counted.

| job | grid | points simulated | transients | wall (s) |
|---|---|---|---|---|
| inv_1 A | 15 by 15 | 607 | 1222 | 95 |
| nand2_1 A | 15 by 15 | 542 | 1092 | 114 |
| nand2_1 B | 15 by 15 | 527 | 1062 | 116 |
| nor2_1 A | 15 by 14 | 496 | 1001 | 113 |
| nor2_1 B | 15 by 15 | 581 | 1171 | 125 |
| a21o_1 A1 | 10 by 10 | 181 | 370 | 64 |
| a21o_1 A2 | 10 by 10 | 181 | 370 | 70 |
| a21o_1 B1 | 11 by 10 | 213 | 1298 | 226 |
| buf_1 A | 10 by 10 | 181 | 370 | 47 |
| mux2_1 A0 | 10 by 10 | 181 | 739 | 189 |
| mux2_1 A1 | 10 by 10 | 181 | 739 | 189 |
| mux2_1 S | 10 by 10, both senses | 362 | 739 | 198 |

The figures come from the CI run of commit 3f08901 on two cores. That run made one job at a time, because `.ci/run` counted the cores after it had set OMP_NUM_THREADS=1, which GNU nproc honours, so each job's wall time is its own and the step took their sum. A point of a cell with several side states takes two transients per state. The pin capacitance adds two transients per job.

## Interpolation between index points

The characteriser refines each arc's grid until bilinear interpolation at the centre of every cell agrees with a simulation there within 1.5 % or 0.5 ps, with at most 15 points an axis. The tables below still miss that budget at the cap. Each is written, and each stands in `signoff/pending` under its cell.

| job | table | between | interpolated (ps) | simulated (ps) | times the bound |
|---|---|---|---|---|---|
| inv_1 A | cell_fall | slews 81.3 and 155.4 ps, at 1.35 fF | 38.68 | 39.48 | 1.35 |
| inv_1 A | cell_fall | loads 0.94 and 1.75 fF, at 1.40 ns | 13.79 | 14.43 | 1.29 |
| nand2_1 A | cell_fall | slews 0.478 and 0.749 ns, at 1.34 fF | 75.91 | 77.16 | 1.08 |
| nand2_1 A | cell_fall | loads 40.3 and 75.4 fF, at 0.92 ns | 637.9 | 648.6 | 1.10 |
| nand2_1 B | cell_fall | slews 1.094 and 1.5 ns, at 1.34 fF | 73.20 | 74.32 | 1.01 |
| nor2_1 B | cell_fall | slews 0.282 and 0.478 ns, at 0.68 fF | 44.56 | 45.43 | 1.27 |

The figures come from the CI run of commit 3f08901. Every miss is cell_fall of a single-stage cell with a slow input, where the delay bends along both axes and goes through zero. The sign-off's own check of 5 % or 2 ps between index points passes on every table.

## Device fits

`reports/devices.md` and `reports/inversion.md` give the fitted parameters, tau beside the model at the nine target corners and the inversion voltages, from `make model-reports`. In the CI run of commit 8dbcc74 the fit made 36 ngspice runs in 92 s, and the worst tau error at a target corner, which the fit does not use, was -2.37 % (pfet_01v8_hvt at tt_n40C_1v60) against the bound of 3 %.

### Stacks

The pull networks of two and three devices in series are fitted as devices (`doc/device-fits.md`). `make model` fits the two-device stacks, and the committed reports come from its run at commit b8876cc. The three-device stacks come from one `lastcorner fit` of all nine names at commit 71acf74. In that run tau_nom of the other seven differs from the `make model` figures by 0.01 % at most.

| stack | tau_nom (ps) | V_T0 (V) | delta (mV/K) | Xk | alpha | worst target error | C V / I_on | tau over its device's |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_x2 | 9.700 | 1.053 | 0.39 | 0.798 | 0.955 | -1.31 % at tt_n40C_1v60 | +16.6 %, holds 20 % | 1.701 |
| pfet_01v8_hvt_x2 | 39.306 | 1.175 | 1.08 | 0.164 | 0.980 | -2.48 % at tt_n40C_1v60 | +21.0 %, no bound | 1.804 |
| nfet_01v8_x3 | 13.842 | 1.040 | 0.43 | 0.872 | 1.016 | -1.14 % at tt_n40C_1v60 | +16.4 %, holds 20 % | 2.428 |
| pfet_01v8_hvt_x3 | 56.400 | 1.165 | 1.13 | 0.200 | 1.032 | -2.52 % at tt_n40C_1v60 | +17.1 %, no bound | 2.589 |

Every stack holds the target bound of 3 %, and every swing integral agrees with tau within 0.04 % against the bound of 0.5 %.

The times below were taken on six cores shared with other jobs (`taskset -c 2-7`), each run on one thread from an empty cache of its own. `make -j1 model` of the five devices, with the binary of commit 48895cf, took 34.0 s, 34.2 s and 35.8 s, and 60.2 s in a first run while the cores were busier. With the two-device stacks it took 53.9 s at commit b8876cc and 54.0 s to 57.3 s in five runs at commit 71acf74. Three of its transients (1.50 V at 25 C and -40 C, 1.60 V at -40 C) run again with a 4 ns window, because the rise of pfet_01v8_hvt_x2 at the heaviest loads has not settled within 2 ns. The fit of all nine names took 173.6 s, with every one of the 19 transients run again for pfet_01v8_hvt_x3. `tests/model_devices.rs`, which fits the two stacks beside nfet_01v8 and pfet_01v8_hvt, took 41.5 s and 43.2 s against 23.0 s for the two devices alone. CI is therefore expected to grow by about 20 s in `make model` and 20 s in `make test`, which no CI run has measured yet.

## Pin capacitance against a second simulation

`tests/pincap.rs` measures inv_1 pin A of the kit's schematic netlist by charge over swing in the arc bench, and again by charging the pin with a constant 10 uA current (`decks/pincap.sp`) between 5 % and 95 % of the swing. In a run of `cargo test --release --test pincap` at commit 8dbcc74 the two gave 2.056 fF and 2.098 fF. The test fails outside 15 %, which a factor of 2 or a swapped edge would be.

## CI time

| step | commit 3f08901 (s) | commit 8dbcc74 (s) |
|---|---|---|
| build | 122 | 145 |
| tests (`make test`) | 125 | 203 |
| round trip of the CI list | 23 | 22 |
| characterisation of the sample | 1552 | 1389 |
| device fits (`make model`) | not in CI yet | 91 |
| `signoff validate` of the full configuration | 2 | 2 |
| sign-off of the sample | 11 | 7 |
| whole run | 1835 | 1859 |

Both are CI runs on two cores from an empty cache, and both ran `make -j1` for the reason given under Characterisation jobs. Commit 8dbcc74 added the device fits and the scaler's tests to CI. The plan's budget of 45 minutes for the whole run holds, and the characterisation of the sample takes about 23 to 26 minutes against the plan's 20.
