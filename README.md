# lastcorner

lastcorner writes Liberty timing for sky130_fd_sc_hd cells at the supply and temperature corners that an automotive team signs off at. You characterise each cell once at tt_025C_1v80 with ngspice on its Magic extraction. lastcorner then fits the temperature and supply model of *Temperature Dependence in Low Power CMOS UDSM Process* to the N and P devices and scales every delay and slew table stage by stage to the other corners. The libraries are read by OpenSTA and Yosys and are checked against fresh ngspice runs at every corner.

The calibration corner is built today for inv_1, buf_1, nand2_1, nor2_1, a21o_1 and mux2_1, and so are the nine scaled corners of the same cells. The full variant (`make VARIANT=full library`) adds o2bb2ai_2, mux4_1, fa_2 and clkbuf_8 at the calibration corner, whose scaled corners are not written yet. `make scale-audit` judges every entry of every scaled table against ngspice, and at the target corners every point between entries where OpenSTA interpolates, and `make scale` writes an arc at a corner only where all of them hold 5 % or 2 ps. In the audit of commit e7a5e35 that is 106 of the 117 arc and corner pairs (`reports/scale-audit.md`). The device fits are built, with the two-device pull networks of nand2_1, nor2_1, a21o_1 and mux2_1 fitted as devices of their own, and `reports/devices.md` gives them. `doc/device-fits.md` describes the stacks. `signoff/pending` lists every arc and cell that is left out at a corner, with its measured error, and everything not built yet.

## On a fresh machine

Run the main job, which builds the tool, characterises the CI sample and signs it off:

```
bash .ci/run
```

Run the tests:

```
make -j2 test
```

`make test` builds every test program once and then runs each program as a job of its own, the longest first, so `-j` sets how many run side by side. Each program's output is shown when it ends and kept in `target/release/test-runs/`. The unit tests of the library are compiled at opt-level 0, which is four times quicker to compile than the release build's opt-level 3.

Both need the tools of the `chip` machine on the PATH (Magic, ngspice with libngspice, OpenSTA, Yosys, `signoff`) and `$PDK_ROOT` holding sky130A. `.ci/run` installs the few Debian packages it uses and works with an empty `HOME`, with Cargo's files kept in `.cargo-home` inside the clone.

## Flow

`make` drives the flow, one cell and related pin a job, so `make -j` spreads the work over the cores.

| target | what it builds |
|---|---|
| `make extract` | `build/VARIANT/extract/CELL.spice`, flat Magic extraction with capacitance, checked against the kit's schematic |
| `make characterize` | `build/VARIANT/cells/tt_025C_1v80/CELL.lib` and `CELL.stages.toml` |
| `make library` | `build/VARIANT/lib/tt_025C_1v80/lastcorner__tt_025C_1v80.lib` |
| `make model` | `build/model/NAME.toml` for each device and stack, and the device and inversion reports |
| `make scale` | `build/VARIANT/lib/CORNER/lastcorner__CORNER.lib` for the nine target corners, with the level-2 arcs whose verdict passed |
| `make scale-check` | `make scale`, then the arc rows of `signoff/pending` against the verdicts |
| `make scale-measure` | scaled entries of inv_1 and buf_1 against direct ngspice runs at two corners |
| `make thresholds` | `build/VARIANT/threshold/CELL.PIN.toml`, the switching threshold and crossover current of every stage at the calibration, target, fit and audit corners (DC sweeps) |
| `make fit-runs` | `build/VARIANT/fitruns/CELL.PIN.fitruns.toml`, the transients that the residual of level 2 is fitted on |
| `make residuals` | `CELL.residual.toml` beside each calibration fragment, the level-2 residual fitted on the fit runs |
| `make scaled` | `build/VARIANT/scaled/level1/CORNER/CELL.lib` and `level2/`, the scaled fragments that the audit judges |
| `make rescale` | `build/VARIANT/rescaled/CELL.residual.toml` and `CORNER/CELL.lib` for the cells of `RESCALE_CELLS` at the corners of `RESCALE_CORNERS`, the residual and level-2 fragments made again from the stages, thresholds and fit runs already built, with no characterisation |
| `make scale-audit` | every entry of the scaled fragments against direct ngspice runs, `reports/verdicts/VARIANT.toml` and `reports/scale-audit.md` |
| `make scale-gate` | every written arc of the corner libraries at 13 fixed points of each table against direct ngspice runs, `build/VARIANT/gate/CELL.PIN.CORNER.toml` |
| `make map` | every design of `tests/cases/map` mapped by Yosys with every written library of the variant and proven equal to its source, `build/VARIANT/map/LIBRARY/DESIGN/` |
| `make worst` | `build/VARIANT/worst/CELL.txt`, `CELL.toml` and `summary.md`, the worst temperature and supply of every arc, edge and table over a supply and temperature range |
| `make path` | `build/VARIANT/path/report.md`, the ten-cell timed path in OpenSTA against ngspice at -40, 25 and 125 C and each target supply, with its worst temperature |

`CELL.stages.toml` holds the delay and 20-80 % slew of every stage of each arc, and the scaler works on these. The stages are the nets that switch on the sensitised path from the related pin to the output. They are found by a switch-level evaluation of the extracted netlist before and after the input edge, with the side inputs held, so the S arc of mux2_1 with A0 high and A1 low runs through the S inverter (a_505_21#) and with A0 low and A1 high it does not. `lastcorner characterize` stops with an error that names the net when a net floats or is joined to both supplies in that evaluation, when two switching gates turn on one path, or when the slowest side states of one table run through different stages.

A cell with two outputs, such as fa_2, is simulated with the load of the table entry on both outputs, as the sign-off loads them. The fit runs, the audit and the gate use the same bench. With the other output held at 0.5 fF, the SUM arcs of fa_2 through its carry node ran up to 3.4 % slower (782 ps against 756 ps at 10 ps and 69 fF), because the carry output's own edge couples back into that node.

Only paths of P devices are followed to VPWR and only paths of N devices to VGND, because a device of the other type passes a level one threshold short of the rail. This decides the transmission gates of mux4_1, whose two devices are gated by S1 and by its inverse (a_1290_413#). A node behind such a gate that rises is reached through the P device and so through the S1 inverter, and one that falls is reached through the N device straight from S1. A net that reaches its rail only through a device of the other type stops the run with an error.

Each stage also names its pull network, the devices that conduct from its net to the supply it moves to once the input has switched. One device is written by its name (`nfet_01v8`) and a series stack with its length (`nfet_01v8_x2` for the falling output of nand2_1, `pfet_01v8_hvt_x2` for the rising output of nor2_1). Where parallel branches conduct, as in the pull-up of a21o_1 when B1 falls with A1 and A2 low, the shortest branch through the switching gate is counted. A network that mixes two device models stops the run with an error.

The stage tables run past the Liberty tables in input slew. `stage_index_1` holds `index_1` and three stage-only slews (5 ps, 1.75 ns and 2 ns), which are simulated at every load of the table and written to the stages file only. Level-2 time scaling reads a stage at its input ramp divided by its network's derating factor, which lies between about 0.8 and 1.45 at the target corners, so it needs the stages from 6.9 ps to 1.9 ns. Level 1 reads the rows of `index_1` only. A stages file without networks or `stage_index_1` was written by an older `lastcorner`, and the scaler refuses it with an error that names the file. You write it again with `lastcorner characterize`.

`make fit-runs` simulates the characterised cells (`FIT_RUN_CELLS`) at the nine fit corners, which are 1.55, 1.70 and 2.00 V by -45, 60 and 130 C. None of them is a corner of the limits file, and `lastcorner fit-runs` refuses one that is. Each arc runs at five slews by five loads. These are the smallest and largest index points of each axis of its calibration table and three points between them, at the quarter points of the axis on a log scale. A point that lands within a quarter of its index interval (on a log scale) of an index point is moved to that distance, so no fit point lies on the grid. The index points that the audit added (see below) move no fit point. Beside each slew that the audit added, the arc also runs at the log middles of the two index intervals on either side of it, at the three lightest loads of its axis, because there the residual has to follow the table between its former index points. Beside the knee of each output slew, the first index slew at which the calibration output slew at the lightest load rises by more than 5 % over its value at the fastest slew, the arc runs at the log middles of the index intervals on either side of it, at the same three loads, and only the transition tables take those runs. One job is one cell and related pin. It loads the device models once and moves its bench from corner to corner by setting the supply parameter and `option temp`. At one entry of inv_1 at tt_n40C_1v60 (`tests/audit_entry.rs`), the moved bench, a bench loaded at that corner and a separate `ngspice -b` run agree within 0.01 %.

`make scale-audit` runs every index point of every table of the audited cells (`SCALE_AUDIT_CELLS`, every characterised cell by default) at the nine target corners and at tt_000C_1v65 and tt_110C_1v85, which are neither target nor fit corners. At the nine target corners it also runs the points between the index, where OpenSTA reads a table by interpolation: the middle of each slew interval on each load of the index, the middle of each load interval on each slew of the index, and the centre of each cell. A table of n by m points gains (2n - 1)(2m - 1) - nm such points, so the audit at a target corner costs about four times the index alone. The runs use the characteriser's bench on the extracted netlist, with every side state of each arc, and each table takes the slowest of them. Each scaled level (`SCALE_AUDIT_LEVELS`, 1 and 2 by default) is compared with the same direct runs, so `make scale-audit SCALE_AUDIT_LEVELS=1` judges level 1 alone. The fragments are read from `build/VARIANT/scaled/levelLEVEL/CORNER/CELL.lib`. One job is one cell, related pin and corner, and writes `build/VARIANT/audit/CELL.PIN.CORNER.toml`. `lastcorner audit-report` then merges these parts. An entry holds within 5 % or 2 ps of its direct run, a point between entries holds when the table's bilinear value there does, and an arc holds at a corner when every entry and every point between entries of its four tables holds.

Where a level-2 arc holds on every entry at a target corner and misses between them, the audit adds index points to that arc at the calibration corner. Each point is the middle of the interval that the missed point lies in, along each axis on which the point lies between index points, so a missed centre adds a slew and a load. `lastcorner audit-report` writes them to `config/index_points/CELL.toml`, which only grows, and rewrites a cell's file only when it gains a point. `make characterize` passes that file to each job of the cell. The job refines its grid as before, adds the file's points to its arc and refines again, so the cells that a new point splits are checked at the calibration corner too, and prints how many points it added. A point outside the grid, or an arc that the cell does not have, stops the job with the file named. After `make scale-audit` adds a point, make characterises that cell again, and you run the audit again until it adds none. Commit the files with the verdicts.

| file | contents |
|---|---|
| `reports/verdicts/VARIANT.toml` | for each cell, arc, corner and level: pass or miss, the entries and the points between them that hold, the point furthest outside the bound with its error and whether it lies between entries (`worst_between`), and a blake3 hash of the arc's values on a grid of a hundredth of the bound |
| `reports/scale-audit.md` | share of entries and of points between them within the bound, by cell, table, corner and level, the arcs that hold on every entry and between them, and the misses of entries by slew band (up to 80 ps, 80 ps to 0.5 ns, above 0.5 ns) and load band (below 3.3 fF, 3.3 to 20 fF, above 20 fF) |
| `config/index_points/CELL.toml` | index points that the audit added to the arcs of a cell |

The hash covers the `values` of cell_rise, cell_fall, rise_transition and fall_transition in that order, row by row. Each value is placed on a grid whose step is a hundredth of its bound (5 % of the value or 2 ps, whichever is larger), and the hash takes the grid cell of every value. The audit shifts the grid by the one of 256 offsets that keeps every value farthest from a grid line, and the verdict records that offset (`hash_offset`) and the least distance (`hash_margin`, in steps). A value that moves by less than the margin keeps the hash, so the last bits that ngspice and the fits give differently from run to run and on another processor do not count, while a value that moves by a whole step always changes it. Blanks, line breaks and the spelling of a number do not count. Both files name the make command and the commit of the sources, with a note when the sources differ from it. Commit the two files and never the runs. The audit costs more than a direct characterisation of every corner, so it is not part of CI.

`make scale` writes the library of each target corner with `lastcorner write-corner`. It reads the level-2 fragments of every characterised cell at that corner and `reports/verdicts/VARIANT.toml`, and keeps a timing group only when the level-2 verdict of its cell, arc and corner is a pass. It first hashes the values of every arc on its verdict's grid and compares the hash with the verdict's, so a fragment that changed after the audit stops the build with both hashes and the advice to run `make scale-audit` again. An arc with no level-2 verdict stops it too, and a verdict of level 1 is never taken in its place. A cell with no arc left is left out of that corner's library. The header comment names the verdicts file and its commit, lists what was left out and says that leakage and internal power are not scaled and are left out.

Every arc that is left out at a target corner stands in `signoff/pending` as a row of its own with the worst entry or point between entries of its verdict, as in this row from the verdicts of the audit run of commit e7a5e35:

```
arc:sky130_fd_sc_hd__mux2_1/A0->X/tt_n40C_1v60   left out of the written library: worst point between index points, fall_transition at 0.9215172457 ns and 0.50 fF, 58.86 ps against 55.00 ps in ngspice (+7.0 %, 1.40 times the bound)
```

Where one pin drives an output through arcs of two senses, the sense follows the output in the key (`S->X(positive_unate)`). `lastcorner check-pending --print` writes the rows that should stand. `make scale-check` writes every corner and then runs `lastcorner check-pending`, which fails when a left-out arc has no row, when a row stands for an arc that passes, and when a row gives other figures than its verdict. It compares the rows of the variant's own cells only. It also fails when the command of a `[[fault]]` entry of the variant's sign-off configuration names an arc (by `--cell`, `--arc` and `--corner`) that stands in the list, because a fault must damage an arc that the clean build writes.

`make scale-gate` is the spot check that CI runs on the written libraries. For every cell of `SCALE_GATE_CELLS` (the characterised cells by default), each of its related pins and each of the nine target corners, `lastcorner gate` reads `build/VARIANT/lib/CORNER/lastcorner__CORNER.lib` and simulates every arc of that pin that the library holds at 13 points of its tables. These are the four grid corners, the centre, and the middle of the interval next to each corner along each axis. The centre of an axis with an odd count of points is its middle point, and with an even count the middle of its middle interval. On an axis of two points the intervals next to both ends are one interval, and a point that two rules give is simulated and counted once, so a table of 2 by 2 points is judged at 9 points and one of 2 by N at 11. An index point is compared with the entry as written, and a point between index points with the table's bilinear lookup, as OpenSTA reads it. The runs use the audit's bench with every side state of each arc, and each table takes the slowest state. Any point outside 5 % or 2 ps fails the job with the arc, table, point, both values, the error and its multiple of the bound, and a run that fails or cannot be measured fails the job too. A pin with no arc in the library at that corner has nothing to judge and passes, because `signoff/pending` lists the arcs that are left out. Each job runs in `build/VARIANT/run/gate/CELL/PIN/CORNER/`, writes every point to `build/VARIANT/gate/CELL.PIN.CORNER.toml`, and prints one line with its transients and wall time. `SCALE_GATE_JOBS=pin` makes one job of each cell and related pin instead, which moves its bench through the corners as `make fit-runs` does and writes the same files, so the device models are loaded once a pin rather than once a corner. `SCALE_GATE_LIB` names another library, with `{corner}` and `{cell}` replaced, so `make scale-gate SCALE_GATE_LIB='build/sample/scaled/level2/{corner}/{cell}.lib'` judges the level-2 fragments. Each job also judges the rows of `SCALE_GATE_ROWS` (`tests/cases/gate/rows.toml` by default) that name its cell, pin and corner. A row is a point, on the index or between index points, where a written table once missed or where its arc was left out, read from the table by interpolation, and it stays in the file after the table is mended. A row whose arc the library leaves out fails the job, and `make scale-gate` fails unless every row was judged, so set `SCALE_GATE_ROWS=` for a run on fewer cells or corners. `lastcorner gate --arc 'A->Y' --table cell_rise` judges one arc and table, and fails when the library does not hold that arc. Without `--out` it prints the report of every point ahead of its verdict.

`make map` checks that the written libraries can be used to map logic. It maps every design of `MAP_DESIGNS` (`tests/cases/map/*.v`, small combinational blocks of NAND, AND-OR, multiplexer, XOR and majority logic, each named as its top module) with every library of `MAP_LIBS` (the calibration library and the library of each target corner). Each job runs `tcl/map.tcl` in Yosys, which reads the design, runs `synth -flatten -top`, `abc -liberty`, `opt_clean` and `stat -liberty`, and then proves the mapped netlist equal to the source with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`. For the proof the library is read with `read_liberty` and no `-lib`, so each cell is the logic of its `function`. A job fails when Yosys or ABC fails or crashes, when any cell other than a library cell is left (a `$` cell of Yosys or a cell the library does not hold), when the design maps to no cell, or when the proof fails. A design with registers fails as well, because `dfflibmap` is not run until sdfxbp_1 is built. A library that ABC cannot map fails and is never skipped, for example the library of a corner where inv_1 is left out, which has no inverter. Each job runs in `build/VARIANT/map/LIBRARY/DESIGN/` and keeps `yosys.log`, `stat.json` and its result line there. `make map` prints one PASS or FAIL line per job, then a line per library with its designs mapped, cells and time. It fails unless every job passes, except in the libraries that the `check:yosys_map` row of `signoff/pending` names as `lastcorner__CORNER`, each of which must fail, so a library that starts or stops failing must be entered in or taken off that row. `MAP_PENDING` names another pending list. It reads the libraries as they are and builds none, so you run `make library` and `make scale` first. `make map MAP_LIBS=FILE` maps with any library.

`make worst` finds the worst corner of every arc of the level-2 cells (`WORST_CELLS`) over the range `WORST_VDD` by `WORST_STEP_VDD` and `WORST_TEMP` by `WORST_STEP_TEMP`, by default 1.60 V to 1.95 V by 0.05 V and -40 C to 125 C by 5 C. A range is `LOW:HIGH` with its step, a list such as `1.60,1.80,1.95`, or one value. `lastcorner worst-grid` turns the range into `--vdd` and `--temp` pairs, and one job for each cell and related pin sweeps the switching thresholds at every point of the grid with `lastcorner threshold` into `build/VARIANT/worst/threshold/CELL.PIN.toml`. The sweeps are cached like every other ngspice run and are run again only when the range, the netlist, the limits file or the binary changes. `lastcorner worst` then evaluates every delay and slew entry of the cell at every point with the code that `lastcorner scale --level 2` writes the libraries with, including the residual, so the finder and a written arc never disagree. You get the text report `CELL.txt`, the same figures in `CELL.toml`, and `CELL.summary.md`, which `build/VARIANT/worst/summary.md` gathers for every cell.

For every arc, output edge and table the report gives the largest entry over the range with its index point, supply and temperature, the temperature coefficient at each index point in ps/K at the lowest supply, and how many index points are inverted, that is slower at the coldest temperature than at the hottest. Below that, one row for each index point gives its worst supply and temperature over the range and its worst temperature at each supply. Temperatures within 0.1 ps of the worst are named with it. A temperature outside -40 C to 125 C or a supply outside 1.60 V to 1.95 V (the span of the corners of `signoff/lastcorner.limits.toml`) is computed and always printed with the word extrapolated, so 125 C is printed plainly and 125.01 C as `125.01 C extrapolated`. The summary calls a table hot at a supply when the hottest temperature of the range is worst at all of its index points, cold when the coldest is, between when the worst lies inside the range, and tie when the coldest and the hottest are within 0.1 ps. A table with more than one of these gets a row `both:` with the count of each and the span of slews and loads of its cold-worst and hot-worst points, which is how the paper's inversion shows on a table.

An arc that an `arc:` row of `signoff/pending` leaves out of the written library at a target corner is reported as left out there with the row's measured error. At an index point whose worst temperature at that corner's supply falls on that corner, the report gives no worst temperature and names the corner instead, and the point is left out of the arc's worst over its table. Elsewhere on that supply the worst is given, because the arc is written at the other target corners of the supply. The temperature coefficient is taken at the lowest supply with no such corner, and the report names that supply. `--pending` names another list.

`make path` times the chain of section 4.B of *Temperature Dependence in Low Power CMOS UDSM Process*: inv_1, nand2_1, nor2_1, a21o_1, buf_1, mux2_1, inv_1, nand2_1, nor2_1 and a21o_1, with the side inputs tied to their non-controlling levels and the last output loaded by an inv_1. The first five data cells are entered by their first input (A, A, A1 and A0 of the mux with S low) and the second nand2_1, nor2_1 and a21o_1 by B, B and B1, so that both halves of the chain use other arcs. The structural netlist is `tests/cases/path/chain.v` and the deck `decks/path.sp`, which includes the extracted netlists, and a test checks that both hold the same chain. The input is an 800 ps full-swing ramp on both edges, 480 ps by the library's 20-80 % slew.

At each corner of `PATH_CORNERS` (by default 1.60, 1.80 and 1.95 V by -40, 25 and 125 C) `lastcorner path library` merges every arc of the corner's level-2 fragments into `build/VARIANT/path/CORNER/lastcorner_path__CORNER.lib`, checking each arc against the hash of its verdict. These libraries keep the arcs that the audit leaves out of the written libraries, are never merged into them and are never signed off. At tt_025C_1v80 the calibration library is read. `lastcorner path sta` runs `tcl/path.tcl` in OpenSTA on each library (`report_checks -unconstrained` from each input edge) and `lastcorner path spice` simulates the chain in ngspice through the project's engine and cache, from the input at 50 % to the output at 50 %. `lastcorner path check` writes the report and fails when a delay lies more than 10 % from ngspice's, or when the worst temperature at a supply and input edge from OpenSTA is not one of ngspice's. Two temperatures whose delays lie within 0.1 ps of each other are both worst, and the two tools agree when their worst temperatures share one. The report also names every path arc that the written library of a corner leaves out, with its audit error. CI runs `make path`, and it is an accuracy gate, never a pending row.

The default grid takes 272 threshold sweeps for each cell and related pin. CI runs `make worst` with the supplies 1.60, 1.80 and 1.95 V and the temperatures -40, 25 and 125 C, which the threshold sweeps of level 2 already hold, so it adds no DC sweep (see `doc/results.md` for the measured times).

`VARIANT=sample` (the default) holds the cells that CI builds. `VARIANT=full` holds all twelve cells of the design. ngspice results are cached in `build/cache/` under a hash of the deck with every included model and netlist file, the corner and the ngspice version, so a changed extraction or model file is simulated again. Each entry ends with a blake3 checksum over its key and its content. An entry that was edited, cut short or copied under another key's name stops the run with an error that names the file, and you remove that file to simulate the point again.

## Commands

| command | what it does |
|---|---|
| `lastcorner characterize` | characterise the arcs of one cell and related pin, with its pin capacitance |
| `lastcorner join` | join the parts of one cell, failing if an arc of the cell's function is missing |
| `lastcorner merge` | merge cell fragments of one corner into a library |
| `lastcorner pins` | print the input pins of cells as make variables |
| `lastcorner fit` | sweep the devices and stacks in ngspice and fit tau, V_T0, delta, Xk and alpha of equation 7 |
| `lastcorner scale` | scale a calibration fragment to a target corner stage by stage, by level 1 (equations 5 and 7) or level 2 (`doc/method.md`) |
| `lastcorner residual` | fit the level-2 residual of a cell on its fit runs |
| `lastcorner inversion` | find the supply at which each device's current is the same at two temperatures |
| `lastcorner threshold` | find the switching threshold V_M and crossover current I_M of every stage of a pin's arcs from DC sweeps, at any supply and temperature (`doc/method.md`) |
| `lastcorner fit-runs` | simulate the fit points of one cell and related pin at the fit corners |
| `lastcorner audit` | compare every entry of the scaled fragments of one cell and related pin with direct runs at one corner |
| `lastcorner audit-report` | merge the audit parts into the verdicts file and the report |
| `lastcorner write-corner` | write the library of one target corner from its level-2 fragments, keeping the arcs whose verdict passed |
| `lastcorner check-pending` | compare the arc rows of the pending list with the arcs that the level-2 verdicts leave out, or print the rows |
| `lastcorner gate` | compare the written arcs of one cell and related pin with direct runs at 13 fixed points of each table, failing on any miss |
| `lastcorner worst` | find the worst temperature and supply of every arc, edge and table of a cell over a supply and temperature range by the level-2 law |
| `lastcorner worst-grid` | print the `--vdd` and `--temp` pairs of `lastcorner threshold` that sweep every point of a range |
| `lastcorner lib fmt` | parse a Liberty file and write it back with a fixed layout |
| `lastcorner lib edit` | set, add or delete attributes and groups by path, such as `cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]` |
| `lastcorner lib subset` | keep named cells, pins or arcs |
| `lastcorner lib check` | list every problem of a library with its file and line |
| `lastcorner lib split` | write one file per cell |
| `lastcorner lib diff` | name the first difference between two Liberty trees, or every one, within a numeric tolerance |
| `lastcorner lib list` | print the cells of a library, and with `--arcs` every pin, timing group and table shape |
| `lastcorner lib roundtrip` | parse, write, parse again and compare, with OpenSTA reading both files |

`make roundtrip` runs the round trip over every Liberty file under `$PDK_ROOT` and `$FLOW_HOME/platforms` and writes `reports/roundtrip.md`. `make roundtrip-ci` runs the fixed list in `config/roundtrip_ci.txt`, one file of each family and the largest ccsnoise file. Every command reads strictly by default. `--lenient` lets a line end stand for the `;` that ends an attribute, as OpenSTA's reader allows and as many kit files need.

Every command writes its output to a temporary file beside the target and renames it into place once it is complete, so a run that fails leaves the old file whole. When the output is a symbolic link, the link is followed to its final target, also one that does not exist yet, and the new file replaces that target while the link stays a link. An output named `-` goes to standard output, and the messages that the command would print there go to standard error, so `lastcorner lib fmt a.lib --out - | less` shows the library alone. An output that is neither a regular file nor a link to one, such as a folder, `/dev/null` or another device, a named pipe or `/dev/stdout`, is refused with its path and is never replaced. Most commands check their outputs before any work is done.

If you name one of a command's inputs as its output, the command refuses and writes nothing. Paths are compared as files, so `./x/../a.lib` and a link to `a.lib` are caught as `a.lib`. `lib fmt` and `lib edit` may rewrite their input in place, because the whole file is read first and the new text is renamed over it. `lib split` writes every part to a temporary file and renames the parts only when all were written, so a failed split leaves no part behind.

`lib roundtrip` runs OpenSTA on `tcl/read_liberty.tcl`. It looks for the script in the sources that the binary was built from, then in the folder of the binary and the two folders above it, so it runs from any working folder. `--sta-script` names another script. A missing script stops the command with every place it looked in.

`lib diff` prints the first difference as a path with both sides and their lines. `--all` prints every difference in file order, followed by their count. Items are paired by kind and name, so an item that only one file holds is one difference and the items after it are still compared with their counterparts. Values are compared as written unless you give `--tolerance`, which compares numbers by value, each entry of a `values` or `index_1` list on its own, and names the first entry outside the tolerance. A bare number is an absolute tolerance in the library's own units (ns and pF in the project's libraries), and a number with `%` is relative to the larger of the two numbers. Given both, as in `--tolerance 1e-4 --tolerance 0.5%`, a number within either is equal. Text such as a function or a template name must match exactly at any tolerance.

| `lib diff` exit status | meaning |
|---|---|
| 0 | the trees are the same, within the tolerance if one is given |
| 1 | the trees differ |
| 2 | an error, such as a missing file, a file that does not parse or a malformed tolerance |

`lib list FILE` prints one line for each cell with its area and its pins by direction. With `--arcs` it also prints the power pins, registers and pins of each cell, every timing group with its related pin, timing type and sense, and the shape of each table beside its template's, as for this case library (`tests/cases/liberty/list.lib`):

```
sky130_fd_sc_hd__nand2_1  area 4.0  input A B  output Y
  pg_pin VGND  primary_ground
  pg_pin VPWR  primary_power
  pin A  input  capacitance 0.002
  pin B  input  capacitance 0.003
  pin Y  output  function (!A) | (!B)
    timing A -> Y  combinational  negative_unate
      cell_rise  3x2  template delay_3x2 3x2
      rise_transition  4x3  template delay_3x2 3x2
    timing B -> Y  combinational  negative_unate
      cell_fall  3x2  template delay_3x2 3x2
      fall_transition  3x2 (values 2x2)  template delay_3x2 3x2
```

A table without an index of its own has its template's shape. Values whose shape differs from the index are shown in parentheses, and a timing group without `timing_type` is shown as combinational, which is Liberty's default. The counts of cells, pins, timing groups and tables go to standard error.

The commands that write the project's own libraries give every table shape its own `lu_table_template`, named by its family and point counts (`lastcorner_delay_18x17` for delay and slew tables of 18 slews by 17 loads, `lastcorner_waveform_10x3` for the driver waveform). A template's index counts 1, 2, 3 as the kit's templates do, because every table gives its own index and a tool reads only the number of points from the template. ABC stops on a table whose index has another number of points than its template's. The header holds exactly the templates that its tables use, so `merge` and `write-corner` take the templates of every fragment they keep and drop those that no table uses.

The toolkit keeps every value as written, so `lib fmt` writes a garbled number back as it found it. The commands that write the project's own libraries (`characterize`, `join`, `merge`, `scale` and `write-corner`) refuse an entry of `index_1`, `index_2`, `index_3` or `values` that is not a number. An entry read from a file is reported with its file, line and value, and an entry computed by the command with its table.

### Library check

`lastcorner lib check FILE` reads a library and lists every problem it finds, one a line, as `FILE:LINE: message in PLACE`. PLACE is the path of the group in the form that `lib edit` takes, such as `cell(sky130_fd_sc_hd__nand2_1)/pin(Y)/timing[related_pin=A]/cell_rise(delay_7x7)`. The command exits with status 0 for a clean library, 1 for a broken one and 2 for a file that cannot be read or parsed. It refuses the following, and OpenSTA 3.1.0 (as installed) does what the last column says with the same file:

| refusal | example | OpenSTA |
|---|---|---|
| an entry of `index_1` to `index_4` or `values` that is not a number | `0.1x`, `1e309`, the empty entry after a last comma | warns that the entry is not a float and drops it, but reads a last comma without a message |
| a table whose values differ in shape from its index | 3 rows against 2 points of `index_1`, a row of 4 entries against 3 points of `index_2` | warns that the rows or columns differ from the axis |
| a float attribute that is not a number | `area : four`, `capacitance : 0.0x024` | reads both as 0 without a message, and warns only on `voltage_map` and the `value` of `leakage_power` |
| a `related_pin`, `function`, `when` or `three_state` that names a pin the cell does not have, or an expression that does not parse | `function : "(!A) \| (!C)"` | warns on every unknown name and then crashes with a segmentation fault on one in a `function` or `three_state`, and stops reading at an expression that does not parse |
| a table whose template is not defined, a table of the scalar template with an index of its own, and an index whose point count differs from its template's in any table but a `normalized_driver_waveform` | `index_2` of 15 points under a 2-point template | warns that the template is not found, crashes on the scalar table, and says nothing on the point counts, which the ABC of Yosys stops on with an assertion |

A table takes each index from its own group, or from its template where it has none. A driver waveform may hold other point counts than its template, because ABC does not stop on it and the kit's sky130_fd_sc_hd libraries write theirs so. Rows count against `index_1` and entries against `index_2`, and a table of one variable holds one row of `index_1` entries. A table of three or four variables holds one row for each point of all its indices but the last. The expressions take names, `!`, `'`, `&`, `*`, `|`, `+`, `^`, parentheses, `0` and `1`, and a blank between two operands means and. A name may be a pin, a variable of an `ff` or `latch` group, or a bit of a bus. The float attributes checked are the nominal process, voltage and temperature, the default values and thresholds of the header, `process`, `temperature` and `voltage` of `operating_conditions`, `resistance` and `slope` of `wire_load`, `area` and `cell_leakage_power` of a cell, the `value` of `leakage_power`, the capacitances, transitions, fanouts and pulse widths of a pin, and the numbers of `capacitive_load_unit` and `voltage_map`. A number may be quoted.

`lib edit`, `lib subset`, `merge` and `join` run the same check on the library they are about to write. A broken library is refused with every problem, nothing is written and an earlier output stays as it was. Because every written result must pass, give all the repairs of a broken library in one `lib edit` command. `lib fmt` does not check, so it still writes a broken library back as it found it. `lib subset --pin` drops the timing and `internal_power` groups related only to pins it leaves out. It refuses a `function`, `when` or `three_state` that names a left-out pin, and a list of related pins that mixes kept and left-out ones, because an expression is never cut. You keep the pins named in the refusal as well, or the whole cell with `--cell`.

`tests/liberty_check_sta.rs` reads each case of `tests/cases/check` with OpenSTA and holds exactly what it prints. It fails when OpenSTA prints anything else, and so when either of the two cases that `lib check` passes draws a message.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `signoff run signoff/lastcorner-sample.toml` judges the CI sample and `signoff run signoff/lastcorner.toml` the full library. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the list says what is not built yet.

The `[[fault]]` entries of `signoff/lastcorner-sample.toml` plant the scaling faults of `tests/faults/` in a copy of the project, and each must make the scale gate fail on its named arc. `doc/method.md` describes them.

## Crates

nom, nalgebra, clap, serde, toml, blake3 and flate2, all from the registry. libngspice is linked from the system.
