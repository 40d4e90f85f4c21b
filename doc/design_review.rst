=============
Design review
=============

The findings of the first table were raised against the plan before any code
was written. Each finding is listed with its severity, a failing case worked
on the kit's tables and netlists or with ngspice, and the fix that was taken
into the design. Each row names the test or run that covers it in this
project, or says that it is not built yet. The later tables hold what the
first build found, the review of level-2 scaling, the cases of a second
reading of the plan and the repairs from a clean-clone run. The scaling
follows the model of *Temperature Dependence in Low Power CMOS UDSM
Process* (sections 2 and 3), called the paper below.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 24 22 18 13

   * - \#
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 1
     - Arcs of more than one stage are scaled with the device of the output
       stage.
     - high
     - Kit ratios from 25 C to 100 C at 1.80 V, 10 ps and 0.5 fF are 1.048
       (buf_1 rise), 0.950 (inv_1 rise), 0.958 (clkbuf_8 fall) and 1.092 (inv_1
       fall). Scaling by the output edge gives buf_1 rise 46.6 ps against 51.4
       ps and clkbuf_8 fall 112.5 ps against 98.9 ps, both the wrong way. The
       N-for-rise fault would pass on buf_1.
     - Each arc is scaled stage by stage from the 50 % crossings and slews of
       its internal nets, which the calibration transient records. A stage
       uses the device of the edge at its output.
     - A test that scales buf_1 cell_rise and clkbuf_8 cell_fall to
       tt_100C_1v80 and expects the kit's sign of change. The sign-off arcs
       items of buf_1 at the scaled corners.
     - The stage record is built and written beside each fragment, and
       level 1 scales each arc stage by stage from it. The sign test scales
       buf_1 and inv_1 cell_rise from tt_025C_1v80 to tt_100C_1v80 at 10 ps
       and 0.5 fF and passes on the fits of ``make model`` (buf_1 +0.37 %
       against the kit's +4.79 %, inv_1 -8.35 % against -5.04 %, in a run of
       ``cargo test --release --test scale_sample`` at commit 02d9331). It
       passes on the sign alone, by a thin margin. clkbuf_8 cell_fall, scaled
       the same way from the full variant's calibration stages, goes from
       104.86 ps to 101.31 ps (-3.39 % against the kit's -4.21 %, in a run of
       ``clkbuf_8_cell_fall_takes_the_kit_sign_when_hot`` at commit 5e5b617
       with that test added). The sign-off items of buf_1 at the
       scaled corners are not built yet.
   * - 2
     - Equation 5 of the paper, worked with the device threshold, leaves a
       negative output term.
     - high
     - inv_1 cell_fall at 1.5 ns and 0.5 fF has a 435 ps slope term in a 31.7
       ps delay. The output term is -403 ps and the delay at 100 C is -51 ps
       against the kit's 56.9 ps. At 1.2 ns and 2 fF it gives 63 ps against 143
       ps at 1.60 V and -40 C, and -120 ps against 93 ps at 1.60 V and 125 C.
       The slope-term fault cannot fail there.
     - V_eff is read from the slope of the calibration table against tau_in
       (level 1). Level 2 fits effective parameters per arc from cell runs
       off the target corners and off the grid. A negative output term stops
       the scaler with an error. The slope-term fault is aimed at the
       scaler's hand-worked test at the widest slew.
     - Fixed cases of inv_1 cell_fall at 1.2 ns and 2 fF (143 ps at 1.60 V
       and -40 C, 93 ps at 1.60 V and 125 C, -24.9 ps at 1.95 V and -40 C)
       compared with direct ngspice runs. The sign-off arcs items of inv_1
       cell_fall at tt_100C_1v80 and tt_125C_1v60.
     - Not built yet.
   * - 3
     - The accuracy budget overruns the 5 % of the specification.
     - high
     - A 5 % device check and 2 % interpolation give 7.1 %. The paper's model
       missed by 7.2 % at its cold, high-supply corner.
     - The 5 % is split into 3 % for the model, 1.5 % for interpolation and
       0.5 % for measurement. The fitted tau is checked within 3 % at target
       corners that the fit does not use.
     - The fit's test at the target corners. The refinement tests of row 8.
     - Built. ``make model`` fails when nfet_01v8, pfet_01v8 or
       pfet_01v8_hvt misses 3 % at any of the nine target corners, which the
       fit does not use (worst -2.37 %, pfet_01v8_hvt at tt_n40C_1v60, see
       row 14). The 1.5 % interpolation share is built in the grid refinement
       (row 13).
   * - 4
     - Setup and hold times are scaled with one factor.
     - high
     - From 25 to 100 C the kit's sdfxbp_1 D setup goes from 5.9 to 15.6 ps at
       1.5 ns clock slew but from 335 to 324 ps at 1.5 ns data slew. D hold
       there goes from 7.9 to -1.9 ps. One factor gives an optimistic 5.5 to
       6.5 ps.
     - The arrivals of data and clock at the master latch are recorded at the
       bisection point and scaled as chains of stages. The constraint is
       their difference plus the residual at the calibration corner.
     - A direct bisection at tt_100C_1v80 and tt_125C_1v60 on the entries at
       (1.5 ns, 10 ps) and (10 ps, 1.5 ns), within 10 % or 5 ps.
     - Not built yet.
   * - 5
     - One sign-off configuration serves both the CI sample and the full
       library.
     - high
     - Listing 12 cells fails 30 presence items in CI for mux4_1, fa_2 and
       clkbuf_8. Listing 9 leaves unlisted cells in the full libraries. Pending
       rows of one run fail the other.
     - Two configurations, both including the locked limits. The
       ``lastcorner-sample`` variant of ``lastcorner`` serves CI, and
       ``lastcorner`` serves the full library.
     - ``signoff validate`` on both configurations. ``signoff run --only
       liberty`` on both with mux4_1 built.
     - Built. CI runs the whole sign-off of the sample and ``signoff
       validate`` on the full configuration. With mux4_1 built, the full
       configuration's ``--only logic,liberty,arcs,reference`` run passes
       every item at tt_025C_1v80 and fails on the nine scaled libraries,
       which are not built yet, so the calibration corner was judged from a
       copy whose scaled corners have no ``lib`` (``doc/results.md``).
   * - 6
     - The flip-flop is characterised in one job.
     - high
     - From the kit's Liberty, sdfxbp_1 needs 680 clock-to-output transients
       and 108 bisections of about 12 transients. That is near 25 min on one
       thread, against 15 min for the whole sample.
     - One make job per cell and related pin, each with a separate run folder,
       part fragment and stages file. Each constrained pin is a separate job,
       and a bisection starts from the bracket of the neighbouring point. A
       join step per cell fails when an arc of the cell's function is missing.
       The budgets are restated from a timed run.
     - ``make -j2`` under ``taskset -c 0,1`` from an empty cache, printing
       the transients and wall time of each job.
     - The job split and the join step are built. sdfxbp_1 and the timed run
       on 2 cores are not built yet.
   * - 7
     - Fault entries re-run the sign-off and the build.
     - high
     - A fault item that spans nine corners re-runs most of the arcs check on
       one core. A Rust patch without a ``build`` leaves the clean libraries
       in the copy, and ``make`` as the build repeats the characterisation.
     - Each fault names one item and has a ``build`` that rebuilds only the
       binary and the scaled fragments. CI has a budget line for the faults
       check.
     - The time of the faults check in the sign-off report, and the build
       log of each fault, which shows no characterisation.
     - Built. Each fault names one arc, table and corner, and its build is
       ``make rescale``, which rebuilds the binary, refits the residual and
       rescales one fragment, with no characterisation in its log. The
       faults check runs in CI, and ``doc/results.md`` gives its time.
   * - 8
     - Grid refinement has no floor and no cap.
     - high
     - ebufn_4 disable tables change sign between 0.28 ns and 0.65 ns slew in
       every load column, so a 2 % midpoint test cannot pass and the build runs
       on. A smooth table already needs about twice the runs.
     - A midpoint is accepted within 1.5 % or 0.5 ps, and an axis holds at
       most 15 points. At the cap the refinement stops and names the table,
       the interval and its miss (row 13 says why this is no longer a build
       error).
     - Unit tests on a table that changes sign in its last interval, in both
       directions, and on a smooth table that gains no point. The index
       count of the ebufn_4 disable arc, printed by the build.
     - The refinement and its unit tests are built. The ebufn_4 index count
       is not built yet, because ebufn_4 is not characterised yet.
   * - 9
     - The kit median is missed by the first cell measured.
     - medium
     - ngspice on the kit's plain inv_1 netlist is 13.5 % off the kit's
       tt_025C_1v80 tables at the median (the kit's cell_rise 16 % fast).
       Leaving that corner out would drop the 25 C library that the path needed
       at 1.80 V.
     - The median is measured on the first extracted cells and the bound is
       not widened. No corner is marked unlike the kit, because that would
       switch the comparison off. A corner that misses is left out of the
       written libraries and listed with its median, and it still feeds
       scaling. The timed path runs at 1.60 V and 1.95 V, where every corner
       is scaled. A 20 % class bound and an ``unlike_kit`` mark were proposed
       and not taken.
     - The sign-off reference items at tt_025C_1v80 and tt_100C_1v80, with
       the median printed in the CI log.
     - The tt_025C_1v80 item runs in CI. The median on the extracted cells
       is just inside the bound (the results document gives the run and the
       figure). The tt_100C_1v80 item is not built yet.
   * - 10
     - Yosys cannot map a register onto the libraries.
     - medium
     - ``dfflibmap`` stops on the sample library with "D flip-flops are not
       supported", because its only flop is the scan flop sdfxbp_1.
     - A techmap rule maps registers onto sdfxbp_1 with SCE and SCD tied low,
       and ``abc -liberty`` maps the logic.
     - The mapping run, whose ``stat`` lists sdfxbp_1 and no ``$_DFF_``
       cell.
     - Not built yet.
   * - 11
     - The cache key leaves out the contents of the netlist and the model
       files.
     - medium
     - The deck names the netlist and model library by path. A changed
       extraction or model file replays old results while the sign-off
       simulates the new netlist.
     - The key hashes the deck as ngspice reads it, with every ``.include``
       and ``.lib`` resolved to its content, together with the corner and
       the ngspice version.
     - Tests that change one capacitor in a copy of a netlist, then one line
       in a copy of a model file, and expect a cache miss each time.
     - Built, with both tests.
   * - 12
     - The worst-corner finder ignores arcs that were left out.
     - medium
     - The finder rescales by itself, so it would report a worst temperature
       for an arc that missed its bound and is not in the written library.
     - A left-out arc is reported as left out with its measured error, and a
       path through one stops with an error.
     - A finder test with one arc on the pending list.
     - Not built yet.

Findings of the first build
===========================

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 24 22 18 13

   * - \#
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - 13
     - Fifteen points an axis cannot hold 1.5 % or 0.5 ps between points on
       inv_1.
     - high
     - With a slow input (1 ns to 1.5 ns) inv_1 cell_fall is curved along the
       load axis over its whole range, and at light loads it bends along the
       slew axis where the delay goes through zero. Starting from 7, 10, 12
       and 15 geometric points, and from a slew axis spaced evenly above 1 ns,
       the refinement always ran out of points. The final grid misses by 1.35
       times the bound (38.7 ps against 39.5 ps) and 1.29 times (13.8 ps
       against 14.4 ps). buf_1 and the other combinational cells meet the
       bound with 10 points an axis.
     - The refinement adds one point a round to each axis, at the middle of
       its worst interval, and stops at 15. A table that still misses is
       written, and each miss is printed by the job, kept in the stages
       file and listed by cell in the pending list. The sign-off's arcs
       check (5 % or 2 ps on and between grid points) stays the gate. The
       1.5 % budget was not widened.
     - The unit test on a table that changes sign in its last interval,
       which must end at the cap naming the table and interval. The pending
       row of inv_1.
     - Built. The cap is now 24 points an axis, set from run time (review
       row L4), and inv_1, nand2_1 and nor2_1 meet the bound with 18
       points or fewer.
   * - 14
     - The extracted threshold does not describe how tau moves with supply.
     - high
     - With V_Tnom and delta from the extracted saturation threshold and only
       Xk and alpha fitted, equation 7 missed the 3 % bound at tt_n40C_1v95
       for every device (nfet_01v8 -3.53 %, pfet_01v8 -4.03 %,
       pfet_01v8_hvt -5.23 %), and the sweep's own residuals reached -4 % to
       -7 % at 2.00 V and -40 C.
     - V_T0 and delta are fitted jointly with Xk and alpha as effective
       parameters of equation 7, starting from the extracted values, which
       stay in the device report for the threshold table and the inversion
       voltages. The fitted alpha lies below 1 for every device and V_T0
       lies near 1.1 V, so neither is the device's own threshold or velocity
       saturation index.
     - The target check of ``make model`` at the nine unseen corners, and
       the unit tests that recover four known parameters and fail on a
       bound or a singular sweep.
     - Built. Worst target error -2.37 % (pfet_01v8_hvt), -1.62 %
       (nfet_01v8) and -1.57 % (pfet_01v8).
   * - 15
     - Level 1 cannot follow a slow input into a small load.
     - high
     - Scaled with the device fits alone, inv_1 cell_fall at 1.5 ns and
       0.5 fF comes out at -33.4 ps at tt_125C_1v60 against 68.3 ps in
       ngspice, and -17.5 ps at tt_n40C_1v95 against -73.4 ps. buf_1
       cell_rise at the same point is 32 % low and 61 % high. With a slow
       input the delay follows the gate's switching threshold, the balance
       of N and P, which neither derating factor carries. Fast inputs and
       large loads stay within about 3 %. One slew factor per stage misses
       by up to 19 % (case 1 of the second reading).
     - Level 2, which fits effective parameters per arc from cell runs off
       the target corners and off the grid, and a slew law that depends on
       the input ramp. Neither is built yet, so the scaled corners are not
       written into the libraries that the sign-off reads.
     - ``make VARIANT=sample scale-measure``, which compares scaled entries of
       inv_1 and buf_1 with direct ngspice runs at tt_125C_1v60 and
       tt_n40C_1v95. The figures here come from its run on the commit that
       added it to the Makefile, with the fits of ``make model``.
     - Level 1 is built and tested against equations 5 and 7 worked by hand.
       Level 2 is built for inv_1, buf_1 and nand2_1 and audited on whole
       tables (review row L1). It writes no signed-off library yet.

Review of level-2 scaling
=========================

Level 1 was built and measured (row 15), so the plan gained a level-2 law,
an accuracy gate and new fault targets. One reviewer who had no part in
them read the requirements, the plan and the results of a probe of the
law, and worked cases through them from the probe's stored runs. All five
findings were taken into the plan. The figures in the failing cases are
the probe's, not this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 24 22 18 13

   * - \#
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - L1
     - The gate would leave out nearly every path arc, so the timed path
       could never run.
     - high
     - With the probe's form a gate grid point misses for inv_1 at 9 of 9
       target corners (cell_fall at 1.5 ns and 0.5 fF, tt_125C_1v95: -23.8
       ps against -30.0 ps), nand2_1 at 9 of 9 and buf_1 at 7 of 9. The
       grid's corners lay outside the residual's fit range (30 ps to 1.4 ns,
       0.7 to 120 fF): 0.6 % of entries missed inside it and 14 % to 18 %
       at the grid's corners. Time scaling reads the calibration table at
       1.5 ns / 0.812 = 1.85 ns.
     - Fit slews and loads span each arc's own index range at the fit
       corners, the calibration stages run out to the longest ramp that
       time scaling reads, and the timed path is timed on the scaler's whole
       output and judged against ngspice at the path level.
     - ``make scale-audit`` per arc and corner, and the timed path's own
       check.
     - Partly built. The fit runs span each arc's index range and add a
       block of slow inputs into light loads, and the stage records run
       from 5 ps to 2 ns. The audit of the six path cells found level 2
       within the bound on 99.6 % of entries at the nine target corners
       and 86 of 117 arc and corner pairs on every entry
       (``reports/scale-audit.md``, run of commit 2ff6370), and those 86
       are written. The gate is built and runs in CI. The timed path is
       not built yet.
   * - L2
     - The residual was made weaker so that a fault shows.
     - high
     - The residual that vanishes at zero slew held 98.4 % of entries and 2
       of 27 arc and corner pairs at every grid corner and centre, the full
       basis 99.1 % and 15 of 27. Under the full basis, refitted, the
       delta_P fault still moves inv_1 cell_rise at tt_n40C_1v95 to 2.02
       times the bound at 10 ps and 0.5 fF, a gate point.
     - The full basis. Each fault fails wherever it does on its named arc.
     - The three scaling faults as ``[[fault]]`` entries, with the full
       basis.
     - Partly built. The residual has the full basis and adds S^3, S^2*x
       and S*x^2 only to a table that the quadratic basis cannot fit
       (``src/scale/residual.rs``, ``src/scale/calibrate.rs``), and the
       delay tables take l^2 besides. The faults are built. With the
       residual refitted under each fault, the gate finds the delta_P fault
       at 1.36 times the bound on inv_1 cell_rise at tt_n40C_1v95 (10 ps
       and 141.5 fF) and the N-for-rise fault at 1.50 times, while the
       slope-term fault leaves inv_1 cell_fall within the bound at every
       corner where inv_1 is written, because the refitted residual takes
       up the dropped term (``doc/results.md``, runs of commit 29f8445). It
       is caught by the hand-worked test only, and stays in the pending
       list. Over all six path cells and nine corners, judged entry by
       entry from the audit's cache at commit 527ec2e, the fault leaves 223
       of 75,924 entries outside the bound against 230 clean, so the
       design document's figure of 618 of 720 entries at 1.5 ns does not
       hold for this residual.
   * - L3
     - The faults named arcs that the clean build leaves out, and a
       rebuild's gate would drop the damaged arc.
     - high
     - Under the slew-only basis inv_1 is left out at tt_n40C_1v95
       (cell_rise at 10 ps and 0.5 fF: 25.8 ps against 23.4 ps) and at
       tt_n40C_1v60. The sign-off has no arcs item for an arc that is not
       written, so a fault aimed there could never trip, and a gate that
       leaves the arc out passes the faulted copy too.
     - A fault names an arc that the clean build writes, and its command
       runs the gate on that arc and corner in strict mode, which fails
       instead of leaving the arc out. A CI test fails when a fault's named
       arc stands in the pending list.
     - The faults check and that CI test.
     - Built. Each fault's command runs the gate strictly on its named arc,
       table and corner, and ``make scale-check`` in CI fails when a fault's
       arc stands in the pending list. inv_1 is left out at tt_n40C_1v60
       (rise_transition 1.68 times the bound, ``reports/verdicts/sample.toml``),
       so the slope-term fault names inv_1 cell_fall at tt_n40C_1v80, where
       inv_1 is written.
   * - L4
     - The cap of 15 points would stop the sample build, and the budget
       split overruns.
     - high
     - inv_1 cell_fall misses the 1.5 % or 0.5 ps midpoint bound by 1.35
       times at 15 points (38.68 ps against 39.48 ps), nand2_1 by 1.10. A
       rule that stops writes no library, and carrying on gives 3 % + 2.0 %
       + 0.5 % = 5.5 %.
     - The cap is set from run time, not from the bound. A table that still
       misses is written and listed, and the gate and the audit judge the
       interpolated value between points, so the model's and the
       interpolation's errors are measured together.
     - The refinement's own test at the cap, and the between-point items of
       the gate and the audit.
     - Built for the cap. The cap is 24 points an axis, set from measured
       run time: with every single-stage job of the sample at the cap on
       both axes, the sample step was estimated at 700 s to 724 s on two
       cores against the plan's 750 s. inv_1, nand2_1 and nor2_1 meet the
       midpoint bound with 18 points or fewer (inv_1 18 by 17, 1,672
       transients against 1,312 at 15). The audit runs at the index points
       only, so it does not judge values between them, and the gate, which
       would, is not built yet.
   * - L5
     - Arcs that pass a 13-point gate still break the bound elsewhere.
     - high
     - Under the full basis, inv_1 at tt_025C_1v95 passes every gate grid
       point but misses 11 entries (cell_fall at 1.5 ns and 4.71 fF: 41.7
       ps against 36.6 ps), and inv_1 at tt_n40C_1v95, nand2_1 at
       tt_n40C_1v95 and tt_125C_1v60 and buf_1 at tt_025C_1v95 likewise.
       The inv_1 misses follow the zero crossing of cell_fall along the 1.5
       ns row, which moves with the corner.
     - The whole-table audit decides which arcs are written. Its verdicts
       are committed with a hash of the scaled values they judged, CI fails
       when a written arc's hash differs, and the 13-point gate stays in CI
       as a spot check.
     - ``reports/verdicts/VARIANT.toml`` against the build in CI, and the
       gate.
     - Built. ``make scale-audit`` writes the verdicts with a blake3 hash
       of each arc's values, and ``reports/verdicts/sample.toml`` holds
       those of the six path cells for both levels. In CI ``make
       scale-check`` writes each corner only from arcs whose hash equals
       their verdict's and compares the arc rows of the pending list with
       the verdicts, and ``make scale-gate`` judges every written arc at
       its 13 points. The first hash covered every value as the file spells
       it, and the project's CI failed on it (a21o_1 B1 at tt_n40C_1v80).
       A CI run of the same commit here with 6 jobs failed too (a21o_1 B1
       and nor2_1 B at three corners), where runs with 2 and 8 jobs had
       passed. Its calibration stages differ from the audited build's in
       the last two or three digits, and its scaled values by up to 2.2e-8
       of a value (mux2_1 A0 at tt_n40C_1v60). ngspice's results also
       change with the processor's features, because libm picks its code
       by them (seen here by turning AVX2 and FMA off through
       ``GLIBC_TUNABLES``: 1e-15 V at most in an inv_1 transient). The hash
       now places each value on a grid whose step is a hundredth of its
       bound (5 % or 2 ps), shifted by the one of 256 offsets that keeps
       the values farthest from its lines, and the verdict records the
       offset and that least distance. A value that moves less than the
       distance keeps the hash, and one that moves a whole step (5e-4 of a
       value above 40 ps, 20 fs below) breaks it. The least distance of a
       level-2 verdict is 1.7e-3 steps, and the 6-job run moves no value of
       an arc by more than 0.0058 of its arc's distance, so its libraries
       are written from the committed verdicts.

Cases from a second review
==========================

These cases were found by reading the plan. Each was simulated in ngspice
with the kit's schematic subcircuits and the ``tt`` models of the combined
library, one block at one corner. The rule that follows from each case holds
for the part that it concerns, whether that part is built or not.

.. list-table::
   :header-rows: 1
   :widths: 3 16 30 28 12

   * - Case
     - Claim
     - What the simulation gave
     - Rule
     - State
   * - 1
     - One slew factor per stage cannot hold 5 % over a table.
     - inv_1 fall_transition from tt_025C_1v80 to tt_125C_1v60 grows by 1.341
       at 10 ps and 100 fF, by 1.135 at 150 ps and 10 fF and by 1.124 at
       1.5 ns and 0.5 fF. No single factor lies within 5 % of both ends. The
       rising case at tt_n40C_1v95 spans only 0.929 to 0.952, so there the
       claim does not hold.
     - The slew of a stage is split into a drive part, scaled by the
       derating of its edge, and an input-ramp part, calibrated from the
       slew table as the slope term is for delay.
     - Scaling is not built yet. The case stands under the pending row of
       edge scaling.
   * - 2
     - Minimum pulse width has no scaling rule.
     - sdfxbp_1 needs 96.0 ps (high pulse) and 130.7 ps (low pulse) at
       tt_025C_1v80 with a 10 ps clock edge, and 121.0 ps and 158.6 ps at
       tt_125C_1v60, so 21 % to 26 % more. With a 100 ps slope the growth is
       5 % to 26 % by polarity and data value.
     - Minimum pulse width is bisected at each target corner or scaled
       through its stage chain, and both polarities are checked by direct
       bisection at the slowest corner.
     - sdfxbp_1 is not built yet. The case stands under its cell row in the
       pending list.
   * - 3
     - Internal power counts the load's energy twice.
     - inv_1 at 1.80 V and 25 C, 100 ps input, 100 fF: VPWR gives 329.5 fJ
       on the rising output against C·V² = 324 fJ, and returns 1.4 fJ on the
       falling one. Subtracting C·V²/2 from each edge gives 20.3 fJ and
       -17.3 fJ at 9.5 fF, within 1.8 fJ of the kit's convention. Leakage
       with A high flows mostly into VPB (2.72 pW against 0.008 pW from
       VPWR).
     - Internal power is the energy from every supply on an edge less C·V²/2
       of the load, and leakage is the power of every supply (VPWR and VPB)
       at the operating point with gmin at 1e-15.
     - The characteriser writes neither yet. The case stands under the cell
       rows of inv_1 and buf_1.
   * - 4
     - Parallel jobs of one cell share a run folder and a fragment.
     - Not simulated: it is a flow fault.
     - Each job of a cell and related pin has its own run folder
       (``run/CELL/PIN``), part fragment and stages file. A join step per
       cell fails when an arc of the cell's function is missing.
     - Built, with tests of the join on a missing part, a repeated part and
       parts whose headers differ.

Repairs from a clean-clone run
==============================

These faults were found by running the landed project from a clean clone.
Each fix is at its cause, each has a test that failed before the fix, and
none of them eases a bound.

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 24 22 18 13

   * - \#
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - CI ran the flow one job at a time.
     - high
     - ``.ci/run`` exported OMP_NUM_THREADS=1 before it called ``nproc``,
       and GNU nproc honours that variable, so every CI run so far ran
       ``make -j1``. The sample step of commit feb8632 took 1432 s on two
       cores, the sum of its jobs' wall times.
     - ``.ci/jobs`` counts the cores with ``env -u OMP_NUM_THREADS nproc``,
       ``.ci/run`` calls it before it sets the variable, and the CI log
       prints the job count.
     - ``tests/ci_jobs.sh`` in ``make test``, with the variable unset, 1
       and 3.
     - Built.
   * - R2
     - The scaler read fits whose own target check had failed.
     - high
     - The committed test fits said ``target_holds = false`` (-3.53 % for
       nfet_01v8 and -5.23 % for pfet_01v8_hvt at tt_n40C_1v95), and
       ``lastcorner scale`` read them and exited 0.
     - The scaler reads the fit's ``[check]`` and refuses a failed check,
       one past the bound, a missing or garbled check, and a fit whose
       device is not the one its file name says, naming the file, device,
       corner and error. The test fits were copied again from ``make
       model``. Fits with round numbers for the hand-worked tests are read
       for their parameters alone.
     - Unit tests in ``src/scale/device.rs`` and tests in
       ``tests/scale_sample.rs``.
     - Built.
   * - R3
     - The buf_1 sign test was ignored with no pending row.
     - medium
     - It failed on the rejected fits (buf_1 cell_rise -0.80 % against the
       kit's +4.79 %).
     - Run again on the fits of ``make model``.
     - ``buf_1_and_inv_1_cell_rise_move_apart_when_hot``.
     - Passes (buf_1 +0.37 %, inv_1 -8.35 %), see row 1.
   * - R4
     - An output that is one of the inputs was overwritten.
     - high
     - ``lastcorner scale --out`` equal to ``--lib``, to the stages file or
       to a fit wrote Liberty over it and exited 0. A fragment of
       ``merge``, a part of ``join`` or ``lib split``, the input of ``lib
       subset`` and the result of ``lib roundtrip`` could be overwritten
       the same way.
     - Every command that writes compares each output with its inputs as
       files (device and inode, or the canonical folder and name) and
       refuses with both paths before anything is written. ``lib fmt`` and
       ``lib edit`` may rewrite their input in place through a temporary
       file.
     - ``tests/liberty_commands.rs`` and ``tests/join.rs``, which also check
       that the inputs keep their bytes.
     - Built.
   * - R5
     - An edited cache entry was replayed.
     - high
     - A stored 68.25 ps edited to 18.25 ps was replayed and the run exited
       0. A garbled or unreadable entry was counted as a miss and run again.
     - Each entry ends with a blake3 checksum over its key and its text. An
       entry that is unreadable, garbled, cut short, has no checksum or
       fails it is an error naming the entry. The cache format number was
       raised, so older entries are never read.
     - ``tests/spice_cache.rs`` and the unit tests of the cache.
     - Built.
   * - R6
     - The refinement's tests passed with its worst picks reversed.
     - medium
     - ``max_by`` turned into ``min_by`` and the axis decision forced to one
       side passed every test. ``bilinear`` was tested only at cell centres.
     - Tests only.
     - Two misses of unequal size in both orders along each axis, a table
       curved along load only, ``bilinear`` and the Liberty lookup off the
       grid in both axes and in the last interval on tables whose corners
       all differ. Each reversal was tried once on the source and failed
       at least one of them before it was undone.
     - Built.
   * - R7
     - A NaN target error that is not the first was never picked.
     - high
     - ``worst()`` compared with ``>``, which is false for a NaN, so a fit
       with one NaN target after the first was judged as holding.
     - A non-finite error anywhere is an error naming its corner. The
       scaler's worst entry, the line fit of tau and the least and greatest
       figures of the device report keep or refuse a NaN the same way.
     - NaN and infinity first, in the middle, last and alone.
     - Built.
   * - R8
     - A failed ``lib split`` left its earlier parts behind.
     - medium
     - A folder at the path of a later part left the first part written and
       exited 1.
     - Every part is written to a temporary file beside its target, and all
       are renamed only when every one was written.
     - ``split_writes_every_part_or_none`` and a unit test of the writer.
     - Built.
   * - R9
     - A table entry that is no number was written into a library.
     - medium
     - ``merge`` of a fragment holding ``0.0249x0500532`` in ``values``
       exited 0, and OpenSTA warned on the merged library.
     - The parser keeps the text, so ``lib fmt`` gives the file back byte
       for byte. ``characterize``, ``join``, ``merge`` and ``scale`` check
       every entry of ``index_1``, ``index_2``, ``index_3`` and ``values``
       and name the file, line, row, entry and value.
     - Committed cases under ``tests/cases/liberty`` and
       ``tests/cases/join``. What ``characterize`` writes is checked by a
       unit test only.
     - Built.
   * - R10
     - Stage chains took the shortest path, and stage crossings were only
       summed.
     - high
     - The S arc of mux2_1 with A0 high and A1 low switches the S inverter
       (a_505_21#) before the mux node a_76_199#, but the breadth-first walk
       left the inverter out. Delay moved from one stage to another still
       added up to the fragment's delay, and nothing compared a stage with a
       second simulation.
     - The chain is found by a switch-level evaluation of the extracted
       netlist before and after the input edge, for each side state and
       edge, and each state's transient probes its own chain. A floating or
       fighting net, a path turned on by two switching gates, or one table
       whose slowest states run through different chains stops the
       characteriser with an error.
     - ``tests/stage_chains.rs`` names each stage of every arc of the six
       path cells, on the kit schematic and on the extraction.
       ``tests/stage_crossings.rs`` compares the stage delays and slews of
       buf_1 at 10 ps and 18.5 fF with a separate ``ngspice -b`` run within
       2 % (worst 0.07 %, in a run of that test at commit 68660b4).
     - Built. A transmission gate is followed through the device of its
       edge, a P device to VPWR and an N device to VGND, so the S1 arcs of
       mux4_1, whose gate S1 and its inverse turn on at once, have a chain
       (``named_cells_name_one_arc_stage_by_stage``). The finder has no
       level for the enable of ebufn_4, which stands in the pending list.
   * - R11
     - A corner library without an inverter cannot be used for mapping.
     - high
     - inv_1 is left out at tt_125C_1v95 (cell_fall 1.29 times the bound),
       so that library holds no inverter and ABC stops on every design
       (status B). The other nine sample libraries map the five designs of
       ``tests/cases/map`` and are proven equal to their source.
     - inv_1 must hold at every corner that is written. A probe at commit
       1c87660 fitted the residual's slew and load terms straight to the
       306 entries of inv_1 rise_transition at tt_n40C_1v60, which the
       method never does, as a bound on what the basis can reach: weighted
       least squares with the cubic terms still misses at 1.51 times the
       bound, and only a minimax fit reaches 0.97. The law alone is about
       15 % slow along a ridge where the calibration output slew is a third
       of the input slew (0.155 ns at 1 fF to 1.5 ns at 21.6 fF). Nine
       more fit points a fit corner on that ridge (2,611 transients) moved
       inv_1 at tt_n40C_1v60 from 1.68 to 1.38 times the bound, held its
       cell_fall and cell_rise at tt_125C_1v95, and made a21o_1 B1 at
       tt_125C_1v60 and mux2_1 A1 at tt_025C_1v60 miss, so it was not
       taken. These probes were chosen after seeing the audit at the
       target corners.
     - ``make map`` in CI, which fails unless the libraries that fail are
       exactly those that the ``check:yosys_map`` row names.
     - Open at tt_125C_1v95. inv_1 holds at tt_n40C_1v60 in the audit of
       commit e7a5e35, whose transition residuals take K and D (row R14);
       nand2_1 still misses there.
   * - R12
     - The hash of a verdict broke between runs of one commit.
     - high
     - A verdict hash over the values as written failed in the project's CI
       and in a CI run here with 6 jobs, because the calibration stages of
       two runs differ in the last digits and the fits carry that to 2.2e-8
       of a scaled value.
     - The hash sits on a grid of a hundredth of the bound, shifted to keep
       the values off its lines, and each verdict records its offset and
       margin (row L5 above).
     - ``src/scale/audit/fingerprint.rs`` tests, and ``write-corner`` on the
       fragments of the 6-job run against the committed verdicts.
     - Built.
   * - R13
     - Written tables missed between index points.
     - high
     - mux2_1 A1 fall_transition at tt_n40C_1v80, 620 ps and 6.15 fF: +5.59 %.
     - The audit judges middles and centres at target corners, and adds
       index points.
     - ``tests/cases/gate/rows.toml``; the verdicts.
     - Built.
   * - R14
     - A grown grid left out arcs that held.
     - high
     - mux2_1 A0 and A1 fall_transition, tt_125C_1v80, 1.094 ns: +6.2 %.
     - Transition residuals take K and D; fit runs beside each knee.
     - ``tests/cases/gate/rows.toml``; the verdicts.
     - Built.
