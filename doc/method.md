# Method

## Level-2 scaling

Level 2 scales each arc stage by stage, like level 1, and adds what level 1 lacks. You build it for a cell with `make thresholds fit-runs residuals` and get its scaled fragments with `make scaled`, which writes `build/VARIANT/scaled/level2/CORNER/CELL.lib` beside the level-1 fragments under `level1/`. `make scale` writes the corner libraries from the level-2 fragments, with the arcs whose audit verdict passed. Level 1 stays as the paper's reference and writes no library.

A stage with input ramp tau' (its 20-80 % slew over 0.6) at the target gets

d' = Der * d(tau' / Der, C) + g(V_M', V', tau') - g(V_M, V_nom, tau'), s' = Der * s(tau' / Der, C)

where g = sigma * tau * (V_M / V - 1/2), sigma is +1 for a rising stage input and -1 for a falling one, and Der is equation 7 for the stage's own pull network (`nfet_01v8`, `nfet_01v8_x2`, `pfet_01v8_hvt` and so on, as the characteriser records it, fitted as a device is, see `doc/device-fits.md`). d and s are read from the stage's calibration record along its own input ramp at the same load: the arc's input slew for the first stage, and the slew of the stage before for a later one. The records run from 5 ps to 2 ns in input slew, past the written table, so that time scaling reads inside them. A later stage asked for a ramp faster than any it was given at calibration takes its fastest record, because its delay flattens there. Where the ramps into a later stage fall at the fastest arc inputs, only the points whose ramps rise toward the slowest one are read. The scaler counts every stage entry read outside its records and prints the count.

An arc without `when` holds the slowest of the side states that its function allows, such as the three levels of A1 and A2 that leave a21o_1 B1 in control. The characteriser records the stages of each such state beside the stages of the slowest one (`side_state` in the stages file), and the switching thresholds are swept for each state. Level 2 scales every state with its own stages and thresholds, and each table takes the slowest state at each entry, so the delay and the transition of one entry can come from different states. A transition entry starts from the slowest state's output slew at calibration, which is the table's own value. The residual takes l of the state with the largest l, whose crossover current falls most.

Equation 5 splits a stage delay into a slope term, tau_in / (alpha + 1) * ((alpha - 1) / 2 + V_eff / V), and an output term. The slope term is the time that the input ramp takes from its 50 % point to the input voltage at which the stage switches. In level 2 that voltage is the stage's own switching threshold V_M from the DC sweep, so the threshold term g(V_M', V', tau') - g(V_M, V_nom, tau') is the slope term of level 2 and carries its move from the calibration corner to the target. Der * d(tau' / Der, C) holds the output term together with the part of the input ramp that scales with the pull network. The slope-term fault below drops g at the target and at calibration alike.

The residual r(S, C, V, T) = sum of c_pq * phi_p(S, C) * psi_q(V, T) is added to each delay and slew table of each arc edge. S is the arc's input slew in ns and x = ln(C / 1 fF). The slew and load terms phi are 1, S, x, S*x, S^2 and x^2, and the corner terms psi are v, t, v*t, v^2, t^2, l and l*v, with v = (V - 1.8 V) / 0.2 V, t = (T - 25 C) / 100 C and l = ln(I_M,cal / I_M) of the last stage. A delay table takes l^2 as well. With a slow input into a light load the last stage switches only once its input has passed V_M by the overdrive that the load current needs, and where the crossover current I_M is low that overdrive grows faster than l. In the sample fit runs of commit 4311dae, the run less the law of inv_1 cell_fall at 1.5 ns and 0.5 fF over the nine fit corners follows 58 ps times l with an rms departure of 12.5 ps, and 6.3 ps once l^2 is added. A transition table takes two more terms, each the product of a figure of the point with corner terms of its own. K is the rise of the table over the fastest slew of its index at the same load, by the law at the calibration corner, less that rise by the law at the target, so K vanishes at the calibration corner; it is taken by 1, t and v. D is the slope of the law at the calibration corner along ln S, over a span from S / 1.2 to 1.2 S kept inside the index, and is taken by the seven corner terms. Both follow the slew at which a light load's transition starts to follow a slow input. With a slow internal node ahead of the last stage, as in mux2_1 from A0 and A1, the output slew stays at its fast-input value until the input slew passes a knee near 0.45 ns at the calibration corner. In ngspice that knee moves to faster slews when hot and to slower slews at low supply, while the law reads the last stage at a ramp divided by its derating and so moves it the other way, and where that ramp is faster than every record it holds the stage at its fastest record. A polynomial in S cannot follow a knee that moves. K gives back a share of the law's own move of the rise, and D moves the calibration table along the slew axis by a share that follows the corner. Every corner term vanishes at the calibration corner, but for the 1 of K, whose K vanishes there itself. `lastcorner residual` fits the coefficients by weighted least squares (weight 1 / max(5 % of the value, 2 ps), ridge 1e-8 on unit columns) on the fit runs less the law, and writes `CELL.residual.toml` beside the stages with every fit point. A table whose fit leaves a point outside 5 % or 2 ps is fitted again with S^3, S^2*x and S*x^2 added. A fit that still misses its own points stops the command with the arc named. `make residuals` passes `--keep-misses`, so that such a fit is written and marked, its level-2 fragments name it, and the audit judges it.

The fit runs are transients of the extracted cell at 1.55, 1.70 and 2.00 V by -45, 60 and 130 C, none of them a target corner, on both input edges. Each arc runs at five slews by five loads that span its own index range (the smallest and largest index points and three between, off the index points), and at a block of three slews by three loads between the slowest and the lightest index points, where the delay follows the switching threshold and bends most with the corner. That is 34 points a corner, 612 transients an arc with one side state. Where the audit has added slews to an arc's index (`config/index_points/`), the arc also runs at the log middles of the two index intervals on either side of each added slew, at the three lightest loads of its axis. The fit points stay where the index without the added points puts them. Each arc also runs beside the knee of each output slew, where a light load's transition starts to follow a slow input: at the lightest load, the first index slew at which the calibration output slew of the slowest side state rises by more than 5 % over its value at the fastest slew. It runs at the log middles of the index intervals on either side of that slew, at the three lightest loads of its axis, and only the transition tables take these runs, so the delay residuals keep the points they had.

## Scaling faults

The three scaling faults of the specification are patches under `tests/faults/`, each planted by the sign-off in a copy of the project through a `[[fault]]` entry of `signoff/lastcorner-sample.toml` and of `signoff/lastcorner.toml`. Every patch begins with lines that say it is a deliberate test bug and what it breaks.

| fault | patch | what the patch changes | named arc, table and corner |
|---|---|---|---|
| sign of delta_P flipped | `delta_p_sign.patch` | `Device::parse` negates delta of every P fit, devices and stacks alike | inv_1 A->Y cell_rise at tt_n40C_1v95 |
| N parameters on a rising edge | `n_for_rise.patch` | `level2::network_of` gives a rising stage the N network of its stack length, so `pfet_01v8_hvt` becomes `nfet_01v8` and `pfet_01v8_hvt_x2` becomes `nfet_01v8_x2` | inv_1 A->Y cell_rise at tt_n40C_1v95 |
| slope term dropped | `slope_term.patch` | `Law::edge_at` leaves g out of every stage delay | inv_1 A->Y cell_fall at tt_n40C_1v80 |

A fault's build is `make rescale` for its cell and corner. It rebuilds the binary, fits the residual again on the fit runs already built and scales the level-2 fragment, so the fault meets the design as a rebuild would. `OPT_LEVEL=0` compiles the patched crate at opt-level 0. In the faults check on the CI tree of commit b2f8938, two faults side by side on two cores, that took 33 s to 35 s a fault against 2 min 49 s to 2 min 53 s at opt-level 3, and the refitted residual, the rescaled fragment and the gate's report were the same as with opt-level 3. The stages, thresholds and fit runs are read as they are and are no prerequisites, because their own rules depend on the binary and would characterise the cell again. The output goes under `build/VARIANT/rescaled/`, so the fragments of `make scaled` and the written libraries are not touched, and each command that runs is printed.

    make VARIANT=sample OPT_LEVEL=0 rescale RESCALE_CELLS=inv_1 RESCALE_CORNERS=tt_n40C_1v95

A fault's command runs the same `make rescale` and then `lastcorner gate` strictly on the named arc, table and corner of the rescaled fragment, and the fault is caught when the gate prints "scale gate failed". The command rescales first because the sign-off also runs it alone in a clean copy, where it must pass and where no rescaled fragment exists yet. The options `--cell`, `--arc`, `--table` and `--corner` of each command name the arc that must not stand in `signoff/pending`, and `make scale-check` fails when one does. The slope-term fault names tt_n40C_1v80 and not tt_n40C_1v60, where the hand-worked test below works its entry, because the audit leaves inv_1 out at tt_n40C_1v60 (rise_transition 1.68 times the bound).

`level_2_widest_slew_by_hand` in `tests/scale_hand.rs` scales inv_1 to tt_n40C_1v60 with a residual fitted on the committed fit runs, and works the cell_fall entry at 1.5 ns and 0.5 fF by hand from the fit of nfet_01v8, the stage record, both switching thresholds and the coefficients of the residual. The scaled entry must agree within 0.1 %. The test also requires the slope term to be more than a tenth of the entry, so that a scaler without it fails there.

## Switching threshold and crossover current

Level 2 of the scaler needs two figures for every stage of an arc, at the calibration corner and at each target corner. The switching threshold V_M is the input voltage at which the stage's output equals its input. The crossover current I_M is the current that the stage draws from the supply at V_M, through its own pull networks only. The residual takes l = ln(I_M,cal / I_M) of the last stage. `lastcorner threshold` finds V_M and I_M from DC sweeps of the extracted netlist:

```
lastcorner threshold --cell sky130_fd_sc_hd__buf_1 --pin A \
    --netlist build/sample/extract/sky130_fd_sc_hd__buf_1.spice --kit-lib $KIT_LIB \
    --limits signoff/lastcorner.limits.toml --corner tt_n40C_1v60 --corner tt_125C_1v95 \
    --cache build/cache --out sky130_fd_sc_hd__buf_1.A.thresholds.toml
```

`--corner` names a corner of the limits file and can be given more than once. A supply and temperature outside that file, such as a fit corner of the residual, is given as `--vdd 1.55 --temp -45`, one `--temp` for each `--vdd`, and is named in the kit's spelling (`tt_n45C_1v55`). The calibration corner (`--calibration`, tt_025C_1v80 by default) is always swept, because l is taken against it. The command prints one table a corner and writes every figure to the TOML file of `--out`.

| column | meaning |
|---|---|
| arc | related pin, output and timing sense of the arc part |
| side inputs | the side state, such as `B=1` |
| input edge | edge of the related pin |
| stage | output net of the stage |
| input | net that drives the stage, the related pin or the stage before |
| V_M (V) | input voltage at which the stage's output equals its input |
| I_M (uA) | current from the stage's own VPWR at V_M |
| l | ln(I_M at the calibration corner / I_M) |

### Stage settings

The stages of each arc part, side state and input edge are the ones that the characteriser finds by switch-level evaluation. Each stage is swept in a setting of its own:

| stage | swept net | held inputs |
|---|---|---|
| first | the related pin | the side inputs at their state |
| every later one | the output of the stage before, through a DC source on that net | the side inputs, and the related pin at its level after the edge |

The source on an internal net overrides the stage before it, which then drives its current into the source. This does not change V_M of the stage being swept, and that current is not counted, because the stage before stays on the shared supply. Settings that are the same for two parts or edges are swept once, so the first stage is one setting for both edges and every later stage is one setting for each level of the related pin.

### The stage's own current

All stages of a cell share VPWR in the extracted netlist, so the supply current of the cell is not the current of one stage. For each setting the deck holds a copy of the cell's subcircuit in which the devices of the stage's channel-connected group (every device joined to the stage's output through drains and sources, up to the supplies) have their VPWR and VGND terminals moved to supply nets of their own. These nets are driven by sources of their own, and I_M is the current of the stage's VPWR source. The body ties stay on the shared VPB and VNB. The internal input and output of the stage are made ports of the copy, so the sweep source and the measurement reach them. The copies are written into the deck itself, so the cache key covers them as ngspice reads them.

At V_M the current that a stage draws from its own VPWR must come back through its own VGND, because no other DC path joins its nets. The bench checks both currents and stops with an error that names the stage when they differ by more than 1 % of the larger, which would mean that current enters or leaves the stage's nets by another path, such as a device left out of its group. A device with its channel on a body tie and a resistor on a net of the stage are refused before any run, because their current would not be measured.

### Sweep and measurement

All settings of a cell and pin are copies in one deck (`decks/threshold.sp`) on one swept source, so two DC sweeps give every stage at one corner. The first runs from 0 V to the supply in 10 mV steps and finds the interval in which each stage's output crosses its input. The second runs in 1 mV steps over the span of all those intervals, widened by 10 mV on each side, and V_M and I_M are read from it. A 1 mV sweep over the whole supply costs about 15 s a corner for mux2_1, whose deck holds six copies of the cell, and the two sweeps cost about 5 s. On mux2_1 A0 at tt_025C_1v80 and tt_125C_1v95 both ways gave the same V_M and I_M to within 1e-13 V and 1e-12 uA. The device models are loaded once for all corners, and each corner sets the supply with `alterparam` and the temperature with `option temp`. V_M is interpolated linearly where the output less the input changes sign, and I_M is the stage's supply current interpolated at the same point. A stage whose output does not cross its input, crosses it more than once, or rises through it (a stage that does not invert) stops the run with an error that names the stage and corner. A sweep that ngspice cannot load or run stops the run with the deck's name, and no figures file is written. Results are cached under the deck, the ngspice build, the supply, the temperature and the step.

### Runs at a target corner

The runs whose results the scaler reads are listed below. The DC sweep of `lastcorner threshold` is the only one made at a target corner, and it is an operating-point sweep with no time axis. None of the runs made at a target corner for the scaler is a transient.

| run | corners | analysis | state |
|---|---|---|---|
| calibration stages, `lastcorner characterize` | tt_025C_1v80 | transient | built |
| device fits, `lastcorner fit` | the fit's sweep points, none of them a target corner | DC and transient | built |
| switching threshold and crossover current, `lastcorner threshold` | tt_025C_1v80 and every target corner | DC sweep | built |
| residual fit runs, `lastcorner fit-runs` | 1.55, 1.70 and 2.00 V by -45, 60 and 130 C, none of them a target corner | transient | built |

The checks that judge scaled tables (the device fit's target check, `make scale-measure`, `make scale-audit`, `make scale-gate` and the sign-off) do simulate transients at target corners. Their results are compared with the scaled tables and never enter them. The device fit's target check reaches the scaler only as a pass or a fail.

### Checks

`tests/threshold.rs` compares the DC figures with separate ngspice runs:

| test | compares | bound |
|---|---|---|
| inv_1 threshold against a slow ramp | V_M with the input voltage where the output crosses the input of a 100 ns ramp (`tests/cases/threshold/inv_1_ramp_*.sp`), on each edge at tt_025C_1v80 and tt_125C_1v95, and the middle of both edges at tt_n40C_1v60 | 5 mV |
| inv_1 on each edge at tt_n40C_1v60 | the same at tt_n40C_1v60 on each edge, a listed miss (ignored) | 5 mV |
| inv_1 crossover current | I_M at tt_025C_1v80 and tt_n40C_1v60, and their ratio, with the architecture's 6.9 uA and 0.33 uA | 5 % |
| buf_1 stage currents | V_M and I_M of each stage with a separate inverter of the stage's own devices on a supply of its own (`tests/cases/threshold/buf_1_inverters.sp`), and the sum of both stages' currents, which must miss | 1 mV, 1 % |

At tt_n40C_1v60 the output of inv_1 lags a 100 ns ramp by tens of millivolts of input, on the rising edge above V_M and on the falling edge below it, so a single edge there is no measure of the DC threshold.
