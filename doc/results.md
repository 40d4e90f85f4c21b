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

These figures come from the CI run of commit 3f08901. The error is the table against the slowest side state that the sign-off simulated. The liberty items are the cell's pins, tables and senses at tt_025C_1v80. ebufn_4 and sdfxbp_1 are not characterised yet, so the sign-off's verdict is OPEN with their presence items in `signoff/pending`.

The sign-off's kit median at tt_025C_1v80 (`kit_median_error_tt_025C_1v80_extracted_pct`) was 9.58 % in the CI run of commit 3f08901, against the bound of 10 %. In the CI run of commit 994001b, with the grids of up to 24 points an axis, the arcs check again passed 116 of 116 items and the kit median was 9.46 %. It is the median over the delay and slew entries of the written cells against the kit's own tables, and it lies just inside the bound. A sign-off run of the kit's own inv_1 tables against the same extraction, made while this corner was built, found the kit's cell_rise 19 % to 23 % faster than ngspice, so a corner with more single-stage cells may miss the bound.

## Named cells at the calibration corner

`make VARIANT=full characterize` builds o2bb2ai_2, mux4_1, fa_2 and clkbuf_8 beside the six path cells. The kit's tt_025C_1v80 Liberty writes no `when` on the timing groups of these four cells, so each timing group holds the slowest of its side states. A pin that drives its output both ways has one group for each sense, as the kit has for S0 and S1 of mux4_1 and for A, B and CIN to SUM of fa_2. That gives 22 timing groups, as many as the kit writes for these cells.

| job | grid | side states | points simulated | transients | wall (s) |
|---|---|---|---|---|---|
| o2bb2ai_2 A1_N | 10 by 10 | 3 | 181 | 1286 | 530 |
| o2bb2ai_2 A2_N | 10 by 10 | 3 | 181 | 1286 | 530 |
| o2bb2ai_2 B1 | 11 by 11 | 3 | 243 | 1676 | 636 |
| o2bb2ai_2 B2 | 16 by 14 | 3 | 526 | 3428 | 1332 |
| mux4_1 A0 | 10 by 10 | 8 | 181 | 3444 | 2241 |
| mux4_1 A1 | 10 by 10 | 8 | 181 | 3444 | 2235 |
| mux4_1 A2 | 10 by 10 | 8 | 181 | 3428 | 2245 |
| mux4_1 A3 | 10 by 10 | 8 | 181 | 3428 | 2030 |
| mux4_1 S0 | 10 by 10, both senses | 8 a sense | 362 | 6884 | 3809 |
| mux4_1 S1 | 11 by 10, both senses | 8 a sense | 434 | 8003 | 3640 |
| fa_2 A | COUT 12 by 10, SUM 10 by 10 a sense | 2 a group | 607 | 2673 | 1645 |
| fa_2 B | COUT 11 by 10, SUM 10 by 10 a sense | 2 a group | 577 | 2557 | 1662 |
| fa_2 CIN | COUT 12 by 10, SUM 10 by 10 a sense | 2 a group | 609 | 2681 | 1684 |
| clkbuf_8 A | 11 by 10 | 1 | 217 | 504 | 192 |

The jobs ran four at a time under `taskset -c 2-7`, on cores that other jobs shared, at commit 1060002 for fa_2 and at commit 49f136f for the others. clkbuf_8 was run once more from an empty cache of its own, which gave the same fragment byte for byte. Its largest load is 1.134 pF, against 0.14 pF to 0.28 pF for the other three cells. The whole `make VARIANT=full -j4 characterize` took 110 minutes of wall time and 360 minutes of processor time, with the six path cells answered by the cache. The four cells add up to 24,400 s of job time, so about 3.4 hours are expected on two cores.

The sign-off judged the tt_025C_1v80 library of the full variant at commit 1060002. `signoff run signoff/lastcorner.toml --only logic,liberty,arcs,reference` passes every item at tt_025C_1v80 but fails, because the nine scaled libraries are not built and each of their items is an error that names the missing file, and the liberty check does not run at all. The corner was therefore judged with a copy of `signoff/lastcorner.toml` under `build/full/calibration/` whose nine scaled corners have no `lib`, which the sign-off takes as a corner left out (`liberty:CORNER/present`, a row of `signoff/pending`). That run ended SIGNOFF PARTIAL, with logic 11 of 11, arcs 306 of 306 and reference 1 of 1 items passed, and liberty open on the presence items of the nine scaled corners, ebufn_4 and sdfxbp_1.

| cell | logic | liberty | arcs | largest delay or slew error | item |
|---|---|---|---|---|---|
| o2bb2ai_2 | 1 of 1 | 3 of 3 | 36 of 36 | -1.44 % | delay/B1-Y/fall/between |
| mux4_1 | 1 of 1 | 3 of 3 | 70 of 70 | +2.58 % | delay/S0-X~neg/fall/between |
| fa_2 | 2 of 2 | 3 of 3 | 75 of 75 | -1.22 % | slew/A-SUM~neg/fall/between |
| clkbuf_8 | 1 of 1 | 3 of 3 | 9 of 9 | -0.29 % | slew/A-X/fall |

The six path cells passed their 116 arcs items, with the largest error on inv_1 (delay/A-Y/fall/between, 7.45 ps against 7.71 ps, -3.37 % and inside the 2 ps floor). The error is the table against the slowest side state that the sign-off simulated. The kit median at tt_025C_1v80 (`kit_median_error_tt_025C_1v80_extracted_pct`) was 5.97 % over 17,824 entries of the ten cells, against 9.46 % for the six path cells alone, with a21o_1 still furthest at 11.2 %. The kit median at tt_100C_1v80 of the full variant is not measured, because its scaled libraries are not written yet.

## Scaled corners in the sign-off

The sign-off of the sample reads the ten corner libraries of `make library` and `make scale`, with the arcs that the audit passed (see Level-2 scaling below). In the CI run of commit c155fe3 on 8 cores, OpenSTA read every library with no complaint and Yosys read every one, and the arcs check passed all 1,020 items. These are the delay, slew and capacitance items of every written arc, each delay and slew at one grid point and one point between grid points, as the sign-off's own ngspice runs on the extracted netlists.

| corner | delay and slew items passed |
|---|---|
| tt_025C_1v80 | 104 of 104 |
| tt_100C_1v80 | 104 of 104 |
| tt_n40C_1v60 | 40 of 40 |
| tt_025C_1v60 | 96 of 96 |
| tt_125C_1v60 | 104 of 104 |
| tt_n40C_1v80 | 96 of 96 |
| tt_125C_1v80 | 104 of 104 |
| tt_n40C_1v95 | 96 of 96 |
| tt_025C_1v95 | 104 of 104 |
| tt_125C_1v95 | 56 of 56 |

The kit median at tt_100C_1v80 (`kit_median_error_tt_100C_1v80_extracted_pct`), over the written arcs of the scaled library against the kit's own tables, was 9.08 % against the bound of 10 %, and 9.46 % at tt_025C_1v80. The liberty check is open only on the presence items of the cells that the audit leaves out at a corner and of ebufn_4 and sdfxbp_1, each in `signoff/pending`.

## Characterisation jobs

One job is one cell and related pin. Transients are the ngspice runs of the job. A point answered by the cache is not counted.

| job | grid | points simulated | transients | wall (s) |
|---|---|---|---|---|
| inv_1 A | 18 by 17 | 781 | 1672 | 91 |
| nand2_1 A | 18 by 16 | 676 | 1456 | 106 |
| nand2_1 B | 16 by 15 | 558 | 1214 | 83 |
| nor2_1 A | 15 by 14 | 496 | 1085 | 76 |
| nor2_1 B | 17 by 15 | 639 | 1377 | 87 |
| a21o_1 A1 | 10 by 10 | 181 | 430 | 48 |
| a21o_1 A2 | 10 by 10 | 181 | 430 | 44 |
| a21o_1 B1 | 11 by 10 | 213 | 1478 | 150 |
| buf_1 A | 10 by 10 | 181 | 430 | 29 |
| mux2_1 A0 | 10 by 10 | 181 | 859 | 127 |
| mux2_1 A1 | 10 by 10 | 181 | 859 | 139 |
| mux2_1 S | 10 by 10, both senses | 362 | 859 | 144 |

The figures come from the CI run of commit 994001b on two cores, two jobs at a time (`taskset -c 0,1`, its log prints `=== jobs: 2`). Each job also simulates the stage rows past the table (5 ps, 1.75 ns and 2 ns at every load), 60 to 180 transients a job, and the grids may grow to 24 points an axis. A point of a cell with several side states takes two transients per state, and the pin capacitance adds two transients per job. The CI run of commit 3f08901 made one job at a time, because `.ci/run` counted the cores after it had set OMP_NUM_THREADS=1, which GNU nproc honours.

## Interpolation between index points

The characteriser refines each arc's grid until bilinear interpolation at the centre of every cell agrees with a simulation there within 1.5 % or 0.5 ps. The cap on points an axis was 15, and the tables below missed the budget at that cap in the CI run of commit 3f08901.

| job | table | between | interpolated (ps) | simulated (ps) | times the bound |
|---|---|---|---|---|---|
| inv_1 A | cell_fall | slews 81.3 and 155.4 ps, at 1.35 fF | 38.68 | 39.48 | 1.35 |
| inv_1 A | cell_fall | loads 0.94 and 1.75 fF, at 1.40 ns | 13.79 | 14.43 | 1.29 |
| nand2_1 A | cell_fall | slews 0.478 and 0.749 ns, at 1.34 fF | 75.91 | 77.16 | 1.08 |
| nand2_1 A | cell_fall | loads 40.3 and 75.4 fF, at 0.92 ns | 637.9 | 648.6 | 1.10 |
| nand2_1 B | cell_fall | slews 1.094 and 1.5 ns, at 1.34 fF | 73.20 | 74.32 | 1.01 |
| nor2_1 B | cell_fall | slews 0.282 and 0.478 ns, at 0.68 fF | 44.56 | 45.43 | 1.27 |

The cap is now 24 points an axis, set from run time: estimated from single-job runs, the sample step on two cores stays within the plan's 750 s even if every single-stage job reaches the cap on both axes. In the CI run of commit 994001b every table met the budget, with at most 18 points an axis (inv_1 18 by 17, nand2_1 A 18 by 16, nand2_1 B 16 by 15, nor2_1 B 17 by 15). In single-job runs of `lastcorner characterize` with the stage rows, the cap of 24 against 15 added 360 transients to inv_1 A (1,672 against 1,312), 274 to nand2_1 A, 62 to nand2_1 B and 116 to nor2_1 B, and the counts at 24 equal those of the CI run. The sign-off's own check of 5 % or 2 ps between index points passes on every table.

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

## Switching thresholds and crossover currents

`lastcorner threshold` (`doc/method.md`) was run on the netlists of `tests/fixtures/stages/`, which are copies of the sample extraction, at commit 548c5d5. Each cell and pin was one run at tt_025C_1v80, tt_n40C_1v60 and tt_125C_1v95, under `taskset -c 2-7` from an empty cache. Every stage gave the same figures for a rising and a falling input, and the second stage of buf_1 the same with A held high or low, so each stage appears once. l is ln(I_M at tt_025C_1v80 / I_M).

| cell | pin | side inputs | stage | input | tt_025C_1v80 V_M (V) | I_M (uA) | tt_n40C_1v60 V_M (V) | I_M (uA) | l | tt_125C_1v95 V_M (V) | I_M (uA) | l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | none | Y | A | 0.7972 | 6.910 | 0.6789 | 0.3350 | 3.026 | 0.8966 | 24.68 | -1.273 |
| buf_1 | A | none | a_27_47# | A | 0.8031 | 5.628 | 0.6880 | 0.2848 | 2.984 | 0.8979 | 19.71 | -1.253 |
| buf_1 | A | none | X | a_27_47# | 0.8031 | 5.628 | 0.6880 | 0.2848 | 2.984 | 0.8979 | 19.71 | -1.253 |
| nand2_1 | A | B=1 | Y | A | 0.8036 | 6.512 | 0.6792 | 0.3331 | 2.973 | 0.9238 | 21.81 | -1.209 |
| nand2_1 | B | A=1 | Y | B | 0.7986 | 6.819 | 0.6791 | 0.3340 | 3.016 | 0.9010 | 24.21 | -1.267 |

The two stages of buf_1 have devices of the same widths and lengths, so their figures are equal. At every stage and corner the current drawn from the stage's own VPWR and the current returned to its own VGND agreed within 0.0004 %.

| job | DC sweeps | wall (s) |
|---|---|---|
| inv_1 A | 3 | 5.3 |
| buf_1 A | 3 | 6.5 |
| nand2_1 A | 3 | 5.0 |
| nand2_1 B | 3 | 4.9 |

Most of each job is the load of the device models. buf_1 A took 4.9 s at tt_025C_1v80 alone and 8.2 s at all ten corners, so each further corner costs about 0.4 s.

A run of `cargo test --release --test threshold -- --include-ignored` at commit 70e8992 compared these figures with separate ngspice runs. At tt_n40C_1v60 the output of inv_1 lags the 100 ns ramp on each edge, so that case misses and is kept as a listed miss. The middle of both edges there lies within 1.3 mV of the DC figure.

| check | DC figure | separate run | distance |
|---|---|---|---|
| inv_1 V_M at tt_025C_1v80 against a 100 ns ramp, rising and falling | 0.79722 V | 0.80013 V and 0.79433 V | +2.92 mV and -2.88 mV |
| inv_1 V_M at tt_125C_1v95, the same | 0.89662 V | 0.89808 V and 0.89515 V | +1.47 mV and -1.47 mV |
| inv_1 V_M at tt_n40C_1v60, the same (listed miss) | 0.67890 V | 0.70567 V and 0.65471 V | +26.76 mV and -24.19 mV |
| each buf_1 stage at tt_025C_1v80 against an inverter of its own devices | 0.80315 V, 5.6282 uA | 0.80315 V, 5.6283 uA | +0.001 mV, -0.002 % |
| inv_1 I_M at tt_025C_1v80 and tt_n40C_1v60 against the architecture | 6.9097 uA, 0.3350 uA, ratio 20.62 | 6.9 uA, 0.33 uA, ratio 20.91 | +0.14 %, +1.52 %, -1.36 % |

## Level-2 scaling of the six path cells

`make scale-audit` compared every entry of the four tables of each arc, scaled to each corner by both levels, with direct ngspice runs of the extracted netlist at that corner, with every side state that the arc allows and each table taking the slowest. At the nine target corners it also compared each table read by interpolation, as OpenSTA reads it, at the middle of every index interval along both axes on each index line and at the centre of every cell. `reports/scale-audit.md` and `reports/verdicts/sample.toml` were written by the run of commit e7a5e35 on 8 cores, whose scaler is that of commit 3026928. Its calibration stages and switching thresholds were built from an empty cache in the same session, its fit runs are those of the CI run of commit d17a920 from an empty cache, and its 200,858 direct runs came from the cache of that session's audit of commit c8e4415, whose points are the same. The local fit runs had been replayed from a cache that holds runs with other settling windows, and inv_1 at tt_025C_1v60 then hashed off its verdict in that CI run.

| | level 1 | level 2 |
|---|---|---|
| entries within 5 % or 2 ps at the nine target corners | 66.7 % (54,545 of 81,756) | 99.9 % (81,650 of 81,756) |
| points between entries within the bound, target corners | 66.9 % (148,276 of 221,544) | 99.9 % (221,345 of 221,544) |
| entries within the bound at tt_000C_1v65 and tt_110C_1v85 | 65.7 % | 99.9 % (18,151 of 18,168) |
| arc and corner pairs that hold on every entry and between entries, target corners | 0 of 117 | 106 of 117 |
| arc and corner pairs that hold on every entry, off-set corners | 0 of 26 | 24 of 26 |

The 13 arcs (mux2_1 S counts once for each sense) by the nine target corners give 117 pairs. `make scale` writes the 106 that hold, and each of the other 11 stands in `signoff/pending` with its worst entry or point between entries. A number in the table below is that point's error in multiples of the bound, marked b where it lies between entries.

| cell | arc | tt_100C_1v80 | tt_n40C_1v60 | tt_025C_1v60 | tt_125C_1v60 | tt_n40C_1v80 | tt_125C_1v80 | tt_n40C_1v95 | tt_025C_1v95 | tt_125C_1v95 | written |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A -> Y | yes | yes | yes | yes | yes | yes | yes | yes | 1.29 | 8 |
| nand2_1 | A -> Y | yes | 1.20 | yes | yes | yes | yes | yes | yes | yes | 8 |
| nand2_1 | B -> Y | yes | 1.04 | yes | yes | yes | yes | yes | yes | yes | 8 |
| nor2_1 | A -> Y | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |
| nor2_1 | B -> Y | yes | 1.29 | yes | yes | yes | yes | yes | yes | 1.07 | 7 |
| a21o_1 | A1 -> X | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |
| a21o_1 | A2 -> X | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |
| a21o_1 | B1 -> X | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |
| buf_1 | A -> X | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |
| mux2_1 | A0 -> X | yes | 1.40 b | yes | yes | yes | yes | yes | yes | yes | 8 |
| mux2_1 | A1 -> X | yes | 1.53 b | yes | yes | yes | yes | yes | yes | yes | 8 |
| mux2_1 | S -> X, negative_unate | yes | 4.00 | 1.09 | yes | 2.08 | yes | 1.41 | yes | yes | 5 |
| mux2_1 | S -> X, positive_unate | yes | yes | yes | yes | yes | yes | yes | yes | yes | 9 |

Every miss but two is a transition table. At tt_n40C_1v60 nand2_1 A and B and nor2_1 B miss on rise_transition at 0.155 ns to 0.219 ns and 0.5 fF (+5.2 % to +6.4 %), and mux2_1 A0 and A1 on fall_transition between entries at 0.922 ns and 0.5 fF (+7.0 % and +7.6 %). mux2_1 S with a falling output misses at tt_n40C_1v60, tt_n40C_1v80 and tt_n40C_1v95 at 0.155 ns and 0.94 fF, by 4.00 times at tt_n40C_1v60 (46.05 ps against 57.56 ps), and at tt_025C_1v60 at 0.478 ns and 1.75 fF (1.09 times); its residual also misses 14 of its own 306 fit points. The two delay tables that miss are inv_1 cell_fall at tt_125C_1v95 (1.297 ns and 3.28 fF, 46.63 ps against 43.80 ps) and nor2_1 B cell_fall there (1.297 ns and 3.55 fF, 39.20 ps against 37.05 ps). nor2_1 A, a21o_1 A1, A2 and B1, buf_1 and mux2_1 S with a rising output hold every entry and every point between entries at all nine target corners. At the off-set corners mux2_1 S misses at tt_000C_1v65 with both senses (1.50 and 1.07 times the bound, fall_transition at 0.478 ns and 0.749 ns).

### Points between entries and the knee of a transition

The first audit that judged points between entries, on the grids and fits of commit 5079eb3, found six mux2_1 pairs that held on every entry and missed between them, all fall_transition at light loads and slews from 0.33 ns to 0.68 ns. The audit then added index points to mux2_1 (`config/index_points/sky130_fd_sc_hd__mux2_1.toml`), and the fit runs take the log middles beside each added slew. The row of `tests/cases/gate/rows.toml` at tt_n40C_1v80 (A1, 620 ps and 6.15 fF) read 80.65 ps against 76.40 ps at 5079eb3 and reads 78.70 ps against 76.40 ps (+3.02 %) in the written library of the run above. The audit of that run adds no index point.

A transition at a light load stays at its fast-input value until the input slew passes a knee, where it starts to follow the input. For mux2_1 A0 and A1 falling, behind the slow mux node, the knee lies near 0.45 ns at tt_025C_1v80. In the fit runs it lies near 0.40 ns at tt_130C_1v70 and, in the audit, near 0.65 ns at tt_025C_1v60, while the law moves it the other way: at tt_125C_1v80 the law holds A0 fall_transition at 51.63 ps to 51.66 ps from 0.155 ns to 0.749 ns at 0.5 fF and rises after, against 46.42 ps to 59.01 ps in ngspice. A residual that is a polynomial in S cannot follow that, and at commit c8e4415 it left a bump at the 1.094 ns index slew: 71.77 ps against 67.56 ps at 0.5 fF for A1, 1.23 to 1.27 times the bound, so A0 and A1 were left out at tt_125C_1v80 and tt_125C_1v95. The transition residuals now take K, the part of the law's move of the rise over the fastest slew that the fit gives back, and D, the slope of the calibration table along ln S, and the fit runs take points beside the knee of each output slew (see the method). The rows of `tests/cases/gate/rows.toml` at tt_125C_1v80 (1.094 ns, A0 at 0.61 fF and A1 at 0.72 fF) read 69.73 ps against 68.73 ps and 71.06 ps against 70.06 ps in the written library.

Against the audit of commit c8e4415, whose direct runs are the same, no pair that was written is left out. Eight pairs are written that were left out: mux2_1 A0 at tt_125C_1v80 and tt_125C_1v95, A1 at tt_100C_1v80, tt_125C_1v80 and tt_125C_1v95, inv_1 and a21o_1 B1 at tt_n40C_1v60, and nand2_1 A at tt_125C_1v95. At the off-set corners mux2_1 A0 and A1 at tt_000C_1v65 and tt_110C_1v85 hold now, and mux2_1 S with a rising output at tt_000C_1v65 misses (1.07 times, 0.92 before).

The ten-cell chain of the README goes through mux2_1 A0 with S low. OpenSTA on the written libraries of tt_n40C_1v80, tt_025C_1v80 and tt_125C_1v80 times it at 1046.25 ps, 1005.81 ps and 970.08 ps with a rising input and 1030.84 ps, 976.39 ps and 922.66 ps with a falling one, against 974.89 ps, 945.99 ps and 923.66 ps, and 956.52 ps, 916.30 ps and 875.66 ps in ngspice (+5.0 % to +7.8 %), so -40 C is worst in both tools on both edges at 1.80 V. These are the figures of `make path`, which times the scaler's whole output, because every arc of the chain is written at those corners.

The scaler's choices below were made after seeing audit results that include the target corners, so the target corners are not unseen by the choice of the method. No fit uses them.

| audit run | change | pairs written | entries within the bound |
|---|---|---|---|
| commit 52cec8c | side states scaled on their own, each table the slowest | 68 of 117 | 97.9 % |
| commit 2ff6370 | a transition entry starts from the slowest state's calibration slew, not from the delay's stages | 86 of 117 | 99.6 % |
| commit 5fe4756 | the delay residuals take l^2 beside the seven corner terms | 100 of 117 | 99.7 % |
| commit 26e65bd | points between entries judged, index points added to mux2_1, fit runs beside the added slews | 98 of 117, judged between entries too | 99.7 % |
| commit e7a5e35 | the transition residuals take K and D, and fit runs beside the knee of each output slew that only the transition tables take | 106 of 117, judged between entries too | 99.9 % |

On the fit points of inv_1 cell_fall at 1.5 ns and 0.5 fF of the build of commit 4311dae, the run less the law follows about 58 ps times l across the nine fit corners with 12.5 ps rms left over, and 6.3 ps once l^2 is added.

The residual fits reach their own fit points on every table but two, under 5 % or 2 ps: rise_transition (fall input) of nor2_1 B leaves 1 of its 414 points outside the bound (tt_n45C_1v55, 0.429 ns and 1.72 fF, 1.06 times), and fall_transition of mux2_1 S with a falling output leaves 14 of 306 (worst 1.82 times at tt_n45C_1v55). `make residuals` keeps and marks them, and they stand under their cells in `signoff/pending`.

The fit runs made 613 to 622 transients an arc and side state, 10,461 for the six cells, in the build of commit 2ea0f22 on 8 cores. The runs beside the knee added 2,394 to the six cells in this session's build, 108 for buf_1 A to 648 for a21o_1 B1 with its three side states. The audit on the index alone took 55,696 transients at eleven corners, about the cost of a direct characterisation of those corners on the same grids. The points between entries at the nine target corners raise that to 177,972.

## Scaling faults

Each fault was planted in a copy of the tree of commit e3fc9b8 with `patch -p1`, rebuilt and rescaled with `make rescale` as its build does, and its rescaled fragment of inv_1 was judged entry by entry with `lastcorner audit` against direct ngspice runs. The inputs are the stages, switching thresholds, fit runs and device fits of the sample build, and the clean rows are the same tree without a patch. The same runs at commit 28e03f5 on the committed cases of `tests/cases/scale/level2/` and the fits of `tests/cases/scale/sample/models/` gave the same figures.

| fault | table and corner | entries within 5 % or 2 ps | worst entry | times the bound |
|---|---|---|---|---|
| none | inv_1 cell_rise, tt_n40C_1v95 | 306 of 306 | -0.75 % (-1.22 ps) at 0.48 ns and 0.94 fF | 0.15 |
| delta_P sign | inv_1 cell_rise, tt_n40C_1v95 | 295 of 306 | -6.76 % (-68.76 ps) at 10 ps and 141.5 fF | 1.35 |
| N for rise | inv_1 cell_rise, tt_n40C_1v95 | 293 of 306 | -7.48 % (-76.07 ps) at 10 ps and 141.5 fF | 1.50 |
| none | inv_1 cell_fall, tt_n40C_1v60 | 306 of 306 | +2.72 % (+2.03 ps) at 81 ps and 8.83 fF | 0.54 |
| slope term | inv_1 cell_fall, tt_n40C_1v60 | 306 of 306 | +2.80 % (+2.10 ps) at 81 ps and 8.83 fF | 0.56 |

The two rising-edge faults also break rise_transition at tt_n40C_1v95 (256 and 250 of 306 entries within the bound, worst 1.53 and 1.68 times), and leave cell_fall and fall_transition as they were. Their worst cell_rise entry is a grid corner of the table, which the gate simulates.

The slope-term fault is not caught there. The residual, fitted again under the fault, takes up the dropped term. In the hand-worked test at commit e3fc9b8, at 1.5 ns and 0.5 fF, the term was -46.46 ps, the refitted residual 45.60 ps smaller than the clean one (+139.46 ps against +185.06 ps), and the scaled entry moved from 118.81 ps to 119.66 ps. The term is a slew times a smooth function of the corner, which the residual's products of S with the corner terms can follow, so a refit takes it up wherever it shows.

The same faults in a copy of commit 29f8445, whose delay residuals take l^2, each rebuilt with `make rescale` and judged with `lastcorner gate` as its command does:

| fault | arc, table and corner | gate points within the bound | worst point | times the bound |
|---|---|---|---|---|
| delta_P sign | inv_1 cell_rise, tt_n40C_1v95 | 10 of 13 | 948.27 ps against 1017.19 ps at 10 ps and 141.5 fF | 1.36 |
| N for rise | inv_1 cell_rise, tt_n40C_1v95 | 10 of 13 | 941.13 ps against 1017.19 ps at 10 ps and 141.5 fF | 1.50 |
| slope term | inv_1 cell_fall, tt_n40C_1v80 | 13 of 13 | -1.24 % at 10 ps and 141.5 fF | 0.25 |

Under the slope-term fault the gate holds inv_1 cell_fall at all seven corners where inv_1 is written (worst 0.63 times the bound, at tt_025C_1v95). The fault names tt_n40C_1v80 because the audit leaves inv_1 out at tt_n40C_1v60. `level_2_widest_slew_by_hand` (`tests/scale_hand.rs`) holds on the clean tree and fails under `slope_term.patch` (120.86 ps scaled against 74.41 ps by hand at commit 29f8445), so the hand-worked test catches the fault and the gate does not. The fault stands in `signoff/pending`.

The slope-term fault was then planted in a copy of commit 527ec2e and rescaled for all six path cells at the nine target corners with `make rescale`, and each rescaled fragment was judged entry by entry against the cached direct runs of the audit (108 cell, pin and corner jobs of `lastcorner audit`, no transient run). Under the fault 223 of the 75,924 level-2 entries miss the bound, against 230 in the clean build, and no table has more misses than in the clean build. `make scale-gate` on the rescaled fragments misses at the same five cell, pin and corner jobs as on the clean fragments, all at arcs that the audit leaves out. The largest move at a gate point is nand2_1 B cell_fall at tt_n40C_1v80, 1.5 ns and 0.5 fF, from 0.43 to 0.77 times the bound. The design document (Level 2: the written libraries) expects the fault to leave 618 of 720 entries at 1.5 ns outside the bound. In this build the refitted residual takes the dropped term up on every arc, so no gate at 5 % or 2 ps catches it unless the residual loses its products of S with the corner terms, which design review row L2 rules out.

A fault's build logs no characterisation. `make rescale` alone takes 0.45 s for one cell and corner, and the rebuild of the crate takes the rest of the build.

## Worst corners

`make worst` on the sample build of commit 0c802b1, with the default range of 1.60 V to 1.95 V by 0.05 V and -40 C to 125 C by 5 C (272 points) and the `signoff/pending` of that commit, gave the worst temperature of every arc of the six path cells below at 1.60, 1.80 and 1.95 V. Each entry says whether the hottest (hot) or the coldest (cold) temperature of the range is worst at every index point of the table, and when the table has both, the count of each kind and the span of the temperatures that the points name. Temperatures within 0.1 ps of the worst are named with it, so a point whose entries are that flat over part of the range names a span. A point named tie is flat within 0.1 ps from -40 C to 125 C, and between names a worst temperature inside the range. Where the worst of a point falls on a target corner that leaves the arc out of the written library, no worst temperature is given there and the entry names the corner (left out). `build/sample/worst/CELL.txt` gives every index point.

| cell | arc | table | 1.60 V | 1.80 V | 1.95 V |
|---|---|---|---|---|---|
| inv_1 | A -> Y (negative_unate) | cell_fall | both: between (-35 C to 5 C) at 10, hot (115 C to 125 C) at 176, left out (tt_n40C_1v60) at 120 of 306 points | both: cold (-40 C) at 65, tie at 4, hot (120 C to 125 C) at 237 of 306 points | left out (tt_125C_1v95) |
| inv_1 | A -> Y (negative_unate) | fall_transition | both: between (-5 C to 115 C) at 10, hot (90 C to 125 C) at 296 of 306 points | hot (120 C, 125 C) | left out (tt_125C_1v95) |
| inv_1 | A -> Y (negative_unate) | cell_rise | left out (tt_n40C_1v60) | cold (-40 C) | cold (-40 C, -35 C) |
| inv_1 | A -> Y (negative_unate) | rise_transition | both: between (-20 C to 110 C) at 57, hot (40 C to 125 C) at 49, left out (tt_n40C_1v60) at 200 of 306 points | both: cold (-40 C to -25 C) at 187, between (-35 C to 50 C) at 46, tie at 2, hot (25 C to 125 C) at 71 of 306 points | both: cold (-40 C to 75 C) at 247, between (-35 C to 55 C) at 9, left out (tt_125C_1v95) at 50 of 306 points |
| nand2_1 | A -> Y (negative_unate) | cell_fall | both: between (-35 C to -15 C) at 3, hot (125 C) at 215, left out (tt_n40C_1v60) at 70 of 288 points | hot (125 C) | left out (tt_125C_1v95) |
| nand2_1 | A -> Y (negative_unate) | fall_transition | both: between (20 C to 85 C) at 3, hot (95 C to 125 C) at 285 of 288 points | hot (125 C) | left out (tt_125C_1v95) |
| nand2_1 | A -> Y (negative_unate) | cell_rise | left out (tt_n40C_1v60) | cold (-40 C) | cold (-40 C) |
| nand2_1 | A -> Y (negative_unate) | rise_transition | both: between (-10 C to 115 C) at 41, hot (35 C to 125 C) at 50, left out (tt_n40C_1v60) at 197 of 288 points | both: cold (-40 C to -30 C) at 180, between (-35 C to 35 C) at 32, tie at 1, hot (-10 C to 125 C) at 75 of 288 points | both: cold (-40 C to -25 C) at 212, left out (tt_125C_1v95) at 76 of 288 points |
| nand2_1 | B -> Y (negative_unate) | cell_fall | both: between (-35 C to 50 C) at 10, hot (75 C to 125 C) at 150, left out (tt_n40C_1v60) at 80 of 240 points | both: cold (-40 C to -35 C) at 70, hot (120 C to 125 C) at 170 of 240 points | hot (125 C) |
| nand2_1 | B -> Y (negative_unate) | fall_transition | hot (125 C) | hot (125 C) | hot (125 C) |
| nand2_1 | B -> Y (negative_unate) | cell_rise | left out (tt_n40C_1v60) | cold (-40 C) | cold (-40 C) |
| nand2_1 | B -> Y (negative_unate) | rise_transition | both: between (10 C to 95 C) at 23, hot (60 C to 125 C) at 57, left out (tt_n40C_1v60) at 160 of 240 points | both: cold (-40 C to -35 C) at 139, between (-35 C to 30 C) at 27, tie at 1, hot (5 C to 125 C) at 73 of 240 points | both: cold (-40 C to -30 C) at 172, tie at 1, hot (-35 C to 125 C) at 67 of 240 points |
| nor2_1 | A -> Y (negative_unate) | cell_fall | both: cold (-40 C to -25 C) at 50, between (-35 C to -10 C) at 9, hot (-30 C to 125 C) at 151 of 210 points | both: cold (-40 C) at 30, tie at 2, hot (125 C) at 178 of 210 points | hot (125 C) |
| nor2_1 | A -> Y (negative_unate) | fall_transition | hot (125 C) | hot (125 C) | hot (125 C) |
| nor2_1 | A -> Y (negative_unate) | cell_rise | cold (-40 C) | cold (-40 C) | cold (-40 C) |
| nor2_1 | A -> Y (negative_unate) | rise_transition | both: cold (-40 C) at 182, hot (125 C) at 28 of 210 points | both: cold (-40 C) at 166, hot (120 C to 125 C) at 44 of 210 points | both: cold (-40 C to -30 C) at 163, between (-35 C to -20 C) at 1, tie at 1, hot (-30 C to 125 C) at 45 of 210 points |
| nor2_1 | B -> Y (negative_unate) | cell_fall | both: between (-35 C to 20 C) at 6, hot (-30 C to 125 C) at 129, left out (tt_n40C_1v60) at 120 of 255 points | both: cold (-40 C) at 89, tie at 2, hot (120 C to 125 C) at 164 of 255 points | left out (tt_125C_1v95) |
| nor2_1 | B -> Y (negative_unate) | fall_transition | both: between (30 C to 95 C) at 3, hot (90 C to 125 C) at 252 of 255 points | hot (120 C, 125 C) | left out (tt_125C_1v95) |
| nor2_1 | B -> Y (negative_unate) | cell_rise | left out (tt_n40C_1v60) | cold (-40 C) | cold (-40 C) |
| nor2_1 | B -> Y (negative_unate) | rise_transition | both: between (-35 C to 80 C) at 56, hot (30 C to 125 C) at 6, left out (tt_n40C_1v60) at 193 of 255 points | both: cold (-40 C to -15 C) at 205, between (-35 C to 45 C) at 36, hot (35 C to 125 C) at 14 of 255 points | both: cold (-40 C to 85 C) at 239, between (-35 C to 110 C) at 11, left out (tt_125C_1v95) at 5 of 255 points |
| a21o_1 | A1 -> X (positive_unate) | cell_rise | both: cold (-40 C to -20 C) at 79, tie at 1, hot (125 C) at 20 of 100 points | both: cold (-40 C) at 53, hot (125 C) at 47 of 100 points | both: cold (-40 C) at 36, hot (125 C) at 64 of 100 points |
| a21o_1 | A1 -> X (positive_unate) | rise_transition | both: cold (-40 C) at 86, hot (120 C to 125 C) at 14 of 100 points | both: cold (-40 C) at 70, tie at 1, hot (120 C to 125 C) at 29 of 100 points | both: cold (-40 C) at 62, tie at 1, hot (120 C to 125 C) at 37 of 100 points |
| a21o_1 | A1 -> X (positive_unate) | cell_fall | both: cold (-40 C) at 90, hot (125 C) at 10 of 100 points | both: cold (-40 C) at 82, hot (125 C) at 18 of 100 points | both: cold (-40 C) at 77, hot (120 C to 125 C) at 23 of 100 points |
| a21o_1 | A1 -> X (positive_unate) | fall_transition | both: between (-20 C to 10 C) at 5, hot (105 C to 125 C) at 95 of 100 points | hot (90 C to 125 C) | hot (115 C to 125 C) |
| a21o_1 | A2 -> X (positive_unate) | cell_rise | both: cold (-40 C to -25 C) at 81, hot (120 C to 125 C) at 19 of 100 points | both: cold (-40 C) at 70, hot (120 C to 125 C) at 30 of 100 points | both: cold (-40 C) at 54, hot (125 C) at 46 of 100 points |
| a21o_1 | A2 -> X (positive_unate) | rise_transition | both: cold (-40 C) at 88, tie at 1, hot (125 C) at 11 of 100 points | both: cold (-40 C) at 70, tie at 1, hot (120 C to 125 C) at 29 of 100 points | both: cold (-40 C) at 62, tie at 1, hot (120 C to 125 C) at 37 of 100 points |
| a21o_1 | A2 -> X (positive_unate) | cell_fall | both: cold (-40 C) at 91, hot (125 C) at 9 of 100 points | both: cold (-40 C) at 84, hot (125 C) at 16 of 100 points | both: cold (-40 C) at 80, hot (125 C) at 20 of 100 points |
| a21o_1 | A2 -> X (positive_unate) | fall_transition | both: between (-25 C to 0 C) at 4, hot (-15 C to 125 C) at 96 of 100 points | hot (90 C to 125 C) | hot (120 C, 125 C) |
| a21o_1 | B1 -> X (positive_unate) | cell_rise | left out (tt_n40C_1v60) | both: cold (-40 C to -35 C) at 98, hot (90 C to 125 C) at 12 of 110 points | both: cold (-40 C) at 82, hot (110 C to 125 C) at 28 of 110 points |
| a21o_1 | B1 -> X (positive_unate) | rise_transition | both: hot (125 C) at 18, left out (tt_n40C_1v60) at 92 of 110 points | both: cold (-40 C to -35 C) at 79, tie at 1, hot (120 C to 125 C) at 30 of 110 points | both: cold (-40 C to -35 C) at 72, tie at 1, hot (110 C to 125 C) at 37 of 110 points |
| a21o_1 | B1 -> X (positive_unate) | cell_fall | both: hot (125 C) at 11, left out (tt_n40C_1v60) at 99 of 110 points | both: cold (-40 C) at 91, hot (125 C) at 19 of 110 points | both: cold (-40 C) at 86, hot (125 C) at 24 of 110 points |
| a21o_1 | B1 -> X (positive_unate) | fall_transition | both: between (40 C to 95 C) at 4, hot (95 C to 125 C) at 104, left out (tt_n40C_1v60) at 2 of 110 points | both: between (-10 C to 45 C) at 4, hot (110 C to 125 C) at 106 of 110 points | both: cold (-40 C to -15 C) at 2, between (-30 C to 5 C) at 1, hot (-20 C to 125 C) at 107 of 110 points |
| buf_1 | A -> X (positive_unate) | cell_rise | cold (-40 C) | both: cold (-40 C to -35 C) at 91, tie at 1, hot (15 C to 125 C) at 8 of 100 points | both: cold (-40 C to -35 C) at 64, tie at 2, hot (105 C to 125 C) at 34 of 100 points |
| buf_1 | A -> X (positive_unate) | rise_transition | both: cold (-40 C) at 91, hot (125 C) at 9 of 100 points | both: cold (-40 C to -35 C) at 82, tie at 1, hot (120 C to 125 C) at 17 of 100 points | both: cold (-40 C to -35 C) at 75, tie at 2, hot (110 C to 125 C) at 23 of 100 points |
| buf_1 | A -> X (positive_unate) | cell_fall | both: cold (-40 C) at 81, between (-30 C to -20 C) at 1, hot (125 C) at 18 of 100 points | both: cold (-40 C) at 73, hot (125 C) at 27 of 100 points | both: cold (-40 C to -35 C) at 68, hot (105 C to 125 C) at 32 of 100 points |
| buf_1 | A -> X (positive_unate) | fall_transition | both: between (45 C to 105 C) at 3, hot (120 C to 125 C) at 97 of 100 points | both: between (5 C to 40 C) at 2, hot (25 C to 125 C) at 98 of 100 points | hot (120 C, 125 C) |
| mux2_1 | A0 -> X (positive_unate) | cell_rise | both: between (-35 C to 0 C) at 7, hot (115 C to 125 C) at 8, left out (tt_n40C_1v60) at 85 of 100 points | both: cold (-40 C to 25 C) at 75, between (25 C) at 2, hot (120 C to 125 C) at 23 of 100 points | both: cold (-40 C) at 63, between (70 C to 80 C) at 1, left out (tt_125C_1v95) at 36 of 100 points |
| mux2_1 | A0 -> X (positive_unate) | rise_transition | both: hot (120 C to 125 C) at 29, left out (tt_n40C_1v60) at 71 of 100 points | both: cold (-40 C) at 61, hot (120 C to 125 C) at 39 of 100 points | both: cold (-40 C) at 55, left out (tt_125C_1v95) at 45 of 100 points |
| mux2_1 | A0 -> X (positive_unate) | cell_fall | both: between (-30 C) at 1, hot (125 C) at 6, left out (tt_n40C_1v60) at 93 of 100 points | both: cold (-40 C) at 83, hot (125 C) at 17 of 100 points | both: cold (-40 C) at 75, left out (tt_125C_1v95) at 25 of 100 points |
| mux2_1 | A0 -> X (positive_unate) | fall_transition | both: between (80 C to 120 C) at 3, hot (95 C to 125 C) at 97 of 100 points | hot (100 C to 125 C) | left out (tt_125C_1v95) |
| mux2_1 | A1 -> X (positive_unate) | cell_rise | both: between (-35 C to 5 C) at 7, hot (120 C to 125 C) at 8, left out (tt_n40C_1v60) at 85 of 100 points | both: cold (-40 C to -35 C) at 73, between (20 C to 30 C) at 4, hot (120 C to 125 C) at 23 of 100 points | both: cold (-40 C) at 63, left out (tt_125C_1v95) at 37 of 100 points |
| mux2_1 | A1 -> X (positive_unate) | rise_transition | both: hot (120 C to 125 C) at 30, left out (tt_n40C_1v60) at 70 of 100 points | both: cold (-40 C) at 61, hot (120 C to 125 C) at 39 of 100 points | both: cold (-40 C) at 55, left out (tt_125C_1v95) at 45 of 100 points |
| mux2_1 | A1 -> X (positive_unate) | cell_fall | both: between (-35 C to -30 C) at 1, hot (125 C) at 6, left out (tt_n40C_1v60) at 93 of 100 points | both: cold (-40 C) at 83, tie at 1, hot (125 C) at 16 of 100 points | both: cold (-40 C) at 76, between (5 C to 60 C) at 1, left out (tt_125C_1v95) at 23 of 100 points |
| mux2_1 | A1 -> X (positive_unate) | fall_transition | both: between (-10 C to 115 C) at 3, hot (95 C to 125 C) at 97 of 100 points | hot (95 C to 125 C) | left out (tt_125C_1v95) |
| mux2_1 | S -> X (positive_unate) | cell_rise | both: cold (-40 C to -25 C) at 82, between (-35 C to 15 C) at 5, hot (100 C to 125 C) at 13 of 100 points | both: cold (-40 C to -15 C) at 75, tie at 1, hot (30 C to 125 C) at 24 of 100 points | both: cold (-40 C) at 67, between (60 C to 75 C) at 4, left out (tt_125C_1v95) at 29 of 100 points |
| mux2_1 | S -> X (positive_unate) | rise_transition | both: cold (-40 C) at 80, tie at 1, hot (120 C to 125 C) at 19 of 100 points | both: cold (-40 C) at 64, tie at 1, hot (120 C to 125 C) at 35 of 100 points | both: cold (-40 C) at 57, left out (tt_125C_1v95) at 43 of 100 points |
| mux2_1 | S -> X (positive_unate) | cell_fall | both: cold (-40 C to -35 C) at 89, between (-35 C to -15 C) at 6, hot (125 C) at 5 of 100 points | both: cold (-40 C to -30 C) at 86, hot (125 C) at 14 of 100 points | both: cold (-40 C) at 78, left out (tt_125C_1v95) at 22 of 100 points |
| mux2_1 | S -> X (positive_unate) | fall_transition | both: between (0 C to 90 C) at 17, hot (10 C to 125 C) at 83 of 100 points | both: between (45 C to 120 C) at 9, hot (80 C to 125 C) at 91 of 100 points | left out (tt_125C_1v95) |
| mux2_1 | S -> X (negative_unate) | cell_fall | both: between (-35 C to -10 C) at 11, hot (125 C) at 7, left out (tt_n40C_1v60) at 82 of 100 points | both: between (-35 C to -25 C) at 1, hot (125 C) at 23, left out (tt_n40C_1v80) at 76 of 100 points | both: between (-5 C to 120 C) at 5, hot (100 C to 125 C) at 36, left out (tt_n40C_1v95) at 59 of 100 points |
| mux2_1 | S -> X (negative_unate) | fall_transition | both: between (-35 C to 60 C) at 16, hot (60 C to 125 C) at 75, left out (tt_025C_1v60, tt_n40C_1v60) at 9 of 100 points | hot (95 C to 125 C) | hot (120 C, 125 C) |
| mux2_1 | S -> X (negative_unate) | cell_rise | left out (tt_n40C_1v60) | both: between (-10 C to 115 C) at 10, left out (tt_n40C_1v80) at 90 of 100 points | both: between (-10 C to 110 C) at 3, hot (95 C to 125 C) at 15, left out (tt_n40C_1v95) at 82 of 100 points |
| mux2_1 | S -> X (negative_unate) | rise_transition | both: hot (120 C to 125 C) at 10, left out (tt_n40C_1v60) at 90 of 100 points | both: hot (120 C to 125 C) at 30, left out (tt_n40C_1v80) at 70 of 100 points | both: hot (120 C to 125 C) at 40, left out (tt_n40C_1v95) at 60 of 100 points |

cell_fall of inv_1, nand2_1 B and nor2_1 is hot-worst at fast inputs and cold-worst at slow inputs into light loads, which is the paper's inversion on a table. At 1.80 V inv_1 cell_fall is cold-worst at 65 points, all at slews from 0.22 ns to 1.5 ns with loads up to 21.55 fF, nand2_1 B at slews from 0.22 ns with loads up to 30.76 fF, nor2_1 A from 0.38 ns and nor2_1 B from 0.22 ns, both with loads up to 23.40 fF. cell_rise of inv_1, nand2_1 and nor2_1 is cold-worst at every point, as the P devices of sky130 carry more current hot. The two-stage cells (a21o_1, buf_1, mux2_1) are cold-worst at most points at 1.60 V and hot-worst at more points as the supply rises, for example a21o_1 A1 cell_rise at 20, 47 and 64 of its 100 points at 1.60, 1.80 and 1.95 V.

The finder reads the code that `lastcorner scale --level 2` writes with. `finder_gives_the_values_that_scale_writes` (`tests/worst.rs`) scales the committed inv_1 of `tests/cases/worst/` to tt_n40C_1v80 both ways and finds every one of the 4 tables of 306 entries equal within 1e-9 of the value. A second simulation checks one index point of three tables at 1.60 V with direct runs of the extracted netlist on the characteriser's bench at -40, 25 and 125 C, in `tests/worst_ngspice_inv_1.rs` and `tests/worst_ngspice_buf_1.rs`, run at commit c77bd3f:

| cell and table | entry | finder at -40, 25, 125 C (ps) | ngspice (ps) | worst temperature of both |
|---|---|---|---|---|
| inv_1 cell_rise | 20.4 ps, 8.83 fF | 134.80, 115.90, 98.76 | 133.37, 115.99, 98.88 | -40 C |
| inv_1 cell_fall | 20.4 ps, 8.83 fF | 47.97, 51.53, 57.18 | 47.83, 51.69, 57.40 | 125 C |
| buf_1 cell_rise | 20.4 ps, 18.47 fF | 321.03, 284.97, 253.29 | 319.83, 285.25, 253.40 | -40 C |

The entry sits at the second slew of each table, where inv_1 cell_fall changes by 9.6 ps over the range. The middle entry of inv_1 (0.28 ns, 8.83 fF) was run first and also agreed (-40 C in both), but there ngspice gives 144.41, 144.28 and 144.27 ps, so -40 C is worst by 0.13 ps, just past the tie of 0.1 ps, and the tests take an entry whose temperatures lie further apart. These two tests need the 1.60 V point in the model, and they read a pending list without arc rows.

Under `tests/faults/worst_selector.patch`, in a copy of the tree of commit 60d4fbf, `selector_picks_the_hottest_where_it_is_worst` names -40 C where 125 C is worst, listed coolest first and hottest first, and `selector_picks_the_coolest_where_it_is_worst` names 125 C in both orders. The tie and between tests fail too. Without the patch all ten tests of the selector pass. In that copy, on this machine with other jobs running, the fault's build took 40 s and its command 43 s, most of which is the build of the test binary.

The threshold sweeps set the cost. On this machine, one job at a time with other jobs running, the sweeps of the 1.60, 1.80 and 1.95 V rows (92 new points a pin) took 1,189 s over the twelve pins, 293 s of them for mux2_1 S. The other five supplies (167 new points a pin) took 1,746 s, 514 s of them for mux2_1 S, and 1,016 s of wall time with two jobs. The whole default grid therefore takes about 2,900 s of sweeps, which by that sum is about 25 minutes on 2 cores, and CI already takes about 58 minutes. CI runs `make worst` on the supplies 1.60, 1.80 and 1.95 V and the temperatures -40, 25 and 125 C, whose sweeps `make thresholds` has run, and that step took 2 s here with the cache warm. `lastcorner worst` itself takes 0.4 s to 2.0 s a cell on the default grid.

## Timed path

`make path` on the sample build of commit e7a5e35, with the fit runs of the CI run of commit d17a920, timed the ten-cell chain in OpenSTA on the whole level-2 output of each corner (the calibration library at tt_025C_1v80) and simulated it in ngspice. The input is an 800 ps full-swing ramp. Each delay runs from the input at 50 % to the output of the last a21o_1 at 50 %, and the error is OpenSTA's against ngspice's.

| supply | temperature | rise input, OpenSTA (ps) | ngspice (ps) | error | fall input, OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|---|---|
| 1.60 V | -40 C | 1456.49 | 1362.25 | +6.92 % | 1377.02 | 1264.62 | +8.89 % |
| 1.60 V | 25 C | 1341.68 | 1263.87 | +6.16 % | 1261.77 | 1174.61 | +7.42 % |
| 1.60 V | 125 C | 1221.73 | 1169.10 | +4.50 % | 1134.69 | 1076.85 | +5.37 % |
| 1.80 V | -40 C | 1046.25 | 974.89 | +7.32 % | 1030.84 | 956.52 | +7.77 % |
| 1.80 V | 25 C | 1005.81 | 945.99 | +6.32 % | 976.39 | 916.30 | +6.56 % |
| 1.80 V | 125 C | 970.08 | 923.66 | +5.03 % | 922.66 | 875.66 | +5.37 % |
| 1.95 V | -40 C | 864.28 | 805.33 | +7.32 % | 872.27 | 814.65 | +7.07 % |
| 1.95 V | 25 C | 853.20 | 799.33 | +6.74 % | 844.24 | 793.84 | +6.35 % |
| 1.95 V | 125 C | 847.46 | 804.73 | +5.31 % | 818.87 | 778.29 | +5.21 % |

Every delay lies within the bound of 10 %, the largest error being +8.89 % (fall input at tt_n40C_1v60). The worst temperature is -40 C in both tools at every supply and on both edges, so all six agree. The narrowest is the rise input at 1.95 V, where ngspice's delay falls from -40 C to 25 C and rises again to 125 C, and -40 C is slower than 125 C by only 0.60 ps. OpenSTA's delay falls steadily there, by 16.8 ps over the range. The path is inverted at every supply, slower at -40 C than at 125 C, as the paper's process B is, and it flattens as the supply rises.

OpenSTA is slower than ngspice on every point, by 4.5 % to 8.9 %, and by 6.3 % and 6.6 % at the calibration corner, where no scaling is involved. The report's cell delays show where. At tt_025C_1v80 two cells give most of it: mux2_1 A0 -> X on the falling output (282.66 ps in OpenSTA against 244.95 ps in ngspice) and a21o_1 B1 -> X on the falling output (151.31 ps against 104.59 ps). The other eight cells lie within 8.1 ps of ngspice on both edges. Both arcs are characterised at their slowest side state, as the kit's tables are, while the path holds the mux's A1 low and both of the a21o_1's A1 and A2 low, the latter with its two parallel pull-up devices on. The same two cells give the largest difference at every corner (27.35 ps to 74.59 ps). The gap is thus the tables' pessimism against one side state, which scaling carries to every corner, not an error of the scaler.

The paper's own path (section 4.B) gives, in its tables 8 and 10, Eldo against the model at a worst-case process and 1.08 V. These are listed for comparison only, with no bound:

| temperature | process A, simulated (ns) | process A, model | process B, simulated (ns) | process B, model |
|---|---|---|---|---|
| -40 C | 2.178 | 2.261 (+4 %) | 3.197 | 3.381 (+5.7 %) |
| 25 C | 2.263 | 2.231 (-2 %) | 3.032 | 3.129 (+3.2 %) |
| 125 C | 2.178 | 2.073 (-5 %) | 2.868 | 2.794 (-2.6 %) |

On sky130 at 1.60 V the path behaves as the paper's process B does, worst at the coldest temperature, with 16.5 % (rise input) and 17.4 % (fall input) more delay at -40 C than at 125 C in ngspice, against 11.5 % for process B. The paper's errors of its model lie between -5 % and +5.7 %. Here OpenSTA on the scaled libraries lies between +4.5 % and +9.0 %, and from -40 C to 125 C at 1.60 V its delay on the rise input drops by 16.0 %, against 14.2 % in ngspice.

Two further checks are tests. `tests/path.rs` times the committed library of tt_n40C_1v60 in OpenSTA and sums the ten cells' table delays, each looked up at its own input slew and load from the library: they agree to 0.0001 % on both edges. `tests/path_ngspice.rs` simulates the falling input at tt_n40C_1v60 through the engine and again with `ngspice -b` and `.meas` on the same deck: 1264.619 ps against 1264.604 ps.

## CI time

| step | commit 3f08901 (s) | commit 8dbcc74 (s) | commit 48895cf (s) | commit 994001b (s) | commit 17c56a2 (s) | commit 29f8445 (s) |
|---|---|---|---|---|---|---|
| make jobs | 1 | 1 | 2 | 2 | 2 | 2 |
| build | 122 | 145 | 76 | 85 | 179 | 156 |
| tests (`make test`) | 125 | 203 | 130 | 325 | 424 | 459 |
| round trip of the CI list | 23 | 22 | 9 | 8 | 13 | 14 |
| characterisation of the sample | 1552 | 1389 | 368 | 576 | 943 | 826 |
| device fits (`make model`) | not in CI yet | 91 | 37 | 81 | 138 | 139 |
| switching thresholds | not in CI yet | | | | 181 | with the fit runs |
| fit runs of the residual | not in CI yet | | | | 1069 | 1074 |
| residuals, scaling, written corners and the pending check (`make scale-check`) | not in CI yet | | | | 4 | 5 |
| scale gate | not in CI yet | | | | 361 | 383 |
| `signoff validate` of the full configuration | 2 | 2 | 1 | 1 | 3 | 1 |
| sign-off of the sample | 11 | 7 | 5 | 6 | 383 | 433, the sum of its checks |
| of which the faults check | no faults yet | | | | 331 | 310 |
| whole run | 1835 | 1859 | 627 | 1082 | 3698 | 3490, the sum of its steps |

All six are CI runs on two cores (`taskset -c 0,1`) from an empty cache. The first two ran `make -j1` for the reason given under Characterisation jobs, and the later ones, which count the cores without OMP_NUM_THREADS, ran two jobs at a time. Commit 8dbcc74 added the device fits and the scaler's tests to CI. Commit 994001b added the stage rows, the cap of 24 points, the stack fits in `make model` and the level-2 tests, and took 18 minutes.

Commits 17c56a2 and 29f8445 added the level-2 flow of this issue: the threshold sweeps and fit runs of the six cells, the written corners, the gate, the sign-off of ten corners and the three faults. The run of commit 29f8445 takes the fit runs and the threshold sweeps in one step, longest jobs first. Its sign-off step failed on the faults check, because the pending row of the slope-term fault was keyed to `lastcorner` and the sign-off of the sample reads rows of `lastcorner-sample`. Every check ran, so its times stand, and the row is keyed to both now. The failed step printed no time of its own, so the table gives the sum of its checks' times. The whole run took about 58 minutes, within the limit of 60 and over the target of 45. The fit runs are the largest new step.

The machine was slower on the day of these two runs than on the day of commit 994001b. `make model` took 138 s and 139 s against 81 s, with the same device sweeps and fits and no other job on cores 0 and 1, and the build 156 s to 179 s against 85 s. Other jobs ran on the remaining six cores during the run of commit 17c56a2 and during the first half of the run of commit 29f8445. No run of this issue was made on an otherwise idle machine, so the 45-minute target is not shown to hold.

Two later CI runs ran six jobs on six cores, not two, while other jobs of the project shared the machine, so their times are no measure of the two-core target.

| step | commit 39fca65 (s) | commit 7b1d334 (s) |
|---|---|---|
| build | 142 | 132 |
| tests (`make test`) | 363 | 384 |
| round trip of the CI list | 16 | 7 |
| characterisation of the sample | 593 | 420 |
| device fits (`make model`) | 122 | 129 |
| switching thresholds and fit runs | 555 | 574 |
| `make scale-check` | 1 | 3 |
| `make map` | not in CI yet | 5 |
| scale gate | 234 | 204 |
| `signoff validate` of the full configuration | 2 | 1 |
| sign-off of the sample | 240 | 245 |
| whole run | 2268 | 2104 |

The run of commit 39fca65 had libm's AVX2, AVX-512 and FMA code turned off through `GLIBC_TUNABLES`, as on a processor without them, and its written corners passed the hash check against the verdicts made on this machine with that code on. Both ended SIGNOFF OPEN on rows of the pending list only, with the arcs check at 1020 of 1020 items.
