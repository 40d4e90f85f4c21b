// lastcorner command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Duration;

use clap::{Parser, Subcommand};

use lastcorner::characterize::{cell, fit_runs, header::Corner, join, threshold};
use lastcorner::corner::worst;
use lastcorner::files::{refuse_overwrite, same_file};
use lastcorner::liberty;
use lastcorner::model::{flow, report};
use lastcorner::path;
use lastcorner::scale::{self, audit, gate};

#[derive(Parser)]
#[command(name = "lastcorner", version, about = "Liberty corners for sky130_fd_sc_hd from one ngspice characterisation")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the arcs of one cell and related pin at a corner
    Characterize {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit Liberty that gives functions, units and thresholds
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long)]
        lef: PathBuf,
        /// Specification file holding the corner table
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// Output path without extension: OUT.lib and OUT.stages.toml are written
        #[arg(long)]
        out: PathBuf,
        /// Index points of the cell that the audit added (config/index_points/CELL.toml)
        #[arg(long)]
        index_points: Option<PathBuf>,
    },
    /// Join the part fragments of one cell, checking that every arc is there
    Join {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        kit_lib: PathBuf,
        /// Output path without extension
        #[arg(long)]
        out: PathBuf,
        parts: Vec<PathBuf>,
    },
    /// Merge cell fragments of one corner into a library
    Merge {
        #[arg(long)]
        out: PathBuf,
        fragments: Vec<PathBuf>,
    },
    /// Fit tau, delta, Xk and alpha of devices over the supply and temperature sweep
    Fit {
        /// Devices without the sky130_fd_pr__ prefix, such as nfet_01v8, or stacks such as nfet_01v8_x2
        #[arg(required = true)]
        devices: Vec<String>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// Folder for DEVICE.toml and DEVICE.fit.txt
        #[arg(long)]
        out: PathBuf,
        /// Markdown report of every device
        #[arg(long)]
        report: PathBuf,
    },
    /// Report the supply at which each device's current is the same at two temperatures
    Inversion {
        /// Devices without the sky130_fd_pr__ prefix, such as pfet_01v8_hvt
        #[arg(required = true)]
        devices: Vec<String>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// Markdown report
        #[arg(long)]
        report: PathBuf,
    },
    /// Scale a calibration fragment to another corner stage by stage
    Scale {
        /// Stage tables written beside the fragment by characterize
        #[arg(long)]
        stages: PathBuf,
        /// Calibration fragment
        #[arg(long)]
        lib: PathBuf,
        /// Folder of the device fits, one DEVICE.toml each
        #[arg(long)]
        models: PathBuf,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// derate (s' = s * Der) or split (drive part by Der, input-ramp part by equation 5)
        #[arg(long, default_value = "derate")]
        slew_law: String,
        /// Extracted netlist to simulate at the corner on a few entries, for comparison
        #[arg(long)]
        measure: Option<PathBuf>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// 1 (equations 5 and 7 alone) or 2 (the level-2 law)
        #[arg(long, default_value_t = 1)]
        level: u8,
        /// Switching thresholds of `lastcorner threshold`, one file for each related pin (level 2)
        #[arg(long)]
        thresholds: Vec<PathBuf>,
        /// Residual fits of `lastcorner residual` (level 2)
        #[arg(long)]
        residual: Option<PathBuf>,
    },
    /// Fit the level-2 residual of a cell on its fit runs, beside its stages
    Residual {
        /// Stage tables written beside the fragment by characterize
        #[arg(long)]
        stages: PathBuf,
        /// Calibration fragment
        #[arg(long)]
        lib: PathBuf,
        /// Folder of the device and stack fits
        #[arg(long)]
        models: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Switching thresholds of `lastcorner threshold`, one file for each related pin
        #[arg(long)]
        thresholds: Vec<PathBuf>,
        /// Fit runs of `lastcorner fit-runs`, one file for each related pin
        #[arg(long)]
        runs: Vec<PathBuf>,
        /// Add the cubic slew and load terms S^3, S^2*x and S*x^2 to a table whose fit misses its own points
        #[arg(long)]
        cubic: bool,
        /// Write and mark fits that miss their own points, and exit 0; the audit then judges them
        #[arg(long)]
        keep_misses: bool,
        #[arg(long)]
        out: PathBuf,
    },
    /// Switching threshold V_M and crossover current I_M of every stage, from DC sweeps
    Threshold {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit Liberty that gives the functions
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Corner of the limits file, or one named by the kit's pattern such as tt_n45C_1v55 (-45 C, 1.55 V), given once for each corner
        #[arg(long)]
        corner: Vec<String>,
        /// Supply of a corner outside the limits file (V), paired in order with --temp
        #[arg(long)]
        vdd: Vec<f64>,
        /// Temperature of a corner outside the limits file (C), paired in order with --vdd
        #[arg(long, allow_negative_numbers = true)]
        temp: Vec<f64>,
        /// Corner that l = ln(I_M,cal / I_M) is taken against
        #[arg(long, default_value = "tt_025C_1v80")]
        calibration: String,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        /// TOML file of every figure
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Worst temperature and supply of every arc, edge and table of a cell over a range, by the level-2 law
    ///
    /// Every scaled delay and slew entry is evaluated at every supply and temperature of the
    /// range by the code that `scale --level 2` writes the libraries with. A temperature or supply
    /// outside the limits file's corners is computed and marked extrapolated, and temperatures
    /// within 0.1 ps of the worst are named with it. An arc that an arc: row of the pending list
    /// leaves out at a target corner gets no worst temperature at that corner's supply.
    Worst {
        /// Stage tables written beside the calibration fragment by characterize
        #[arg(long)]
        stages: PathBuf,
        /// Calibration fragment (Liberty)
        #[arg(long)]
        lib: PathBuf,
        /// Folder of the device and pull network fits, one DEVICE.toml each
        #[arg(long)]
        models: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Switching thresholds of `lastcorner threshold` at every point of the range, one file for each related pin
        #[arg(long, required = true)]
        thresholds: Vec<PathBuf>,
        /// Residual fits of `lastcorner residual`
        #[arg(long)]
        residual: PathBuf,
        /// Pending list whose arc: rows name the arcs left out of the written libraries
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Supplies (V): LOW:HIGH by --step-vdd, a list such as 1.60,1.80,1.95, or one value
        #[arg(long, default_value = "1.60:1.95")]
        vdd: String,
        /// Step of a supply range (V)
        #[arg(long, default_value_t = 0.05)]
        step_vdd: f64,
        /// Temperatures (C): LOW:HIGH by --step-temp, a list such as -40,25,125, or one value
        #[arg(long, default_value = "-40:125", allow_hyphen_values = true)]
        temp: String,
        /// Step of a temperature range (C)
        #[arg(long, default_value_t = 5.0)]
        step_temp: f64,
        /// Text report of every table and index point
        #[arg(long)]
        out: PathBuf,
        /// The same report in TOML
        #[arg(long)]
        toml: PathBuf,
        /// Summary rows: hot-worst or cold-worst at each supply for every arc and table
        #[arg(long)]
        summary: PathBuf,
    },
    /// Print the --vdd and --temp pairs of `lastcorner threshold` that sweep every point of a range
    WorstGrid {
        /// Supplies (V): LOW:HIGH by --step-vdd, a list, or one value
        #[arg(long, default_value = "1.60:1.95")]
        vdd: String,
        /// Step of a supply range (V)
        #[arg(long, default_value_t = 0.05)]
        step_vdd: f64,
        /// Temperatures (C): LOW:HIGH by --step-temp, a list, or one value
        #[arg(long, default_value = "-40:125", allow_hyphen_values = true)]
        temp: String,
        /// Step of a temperature range (C)
        #[arg(long, default_value_t = 5.0)]
        step_temp: f64,
    },
    /// Simulate the fit points of one cell and related pin at the corners of the residual fit
    FitRuns {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit Liberty that gives functions, units and thresholds
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Calibration stages file, whose index ranges the fit points span
        #[arg(long)]
        stages: PathBuf,
        /// Fit corner by the kit's name pattern, such as tt_n45C_1v55 (-45 C, 1.55 V); give it once for each corner
        #[arg(long = "corner", required = true)]
        corners: Vec<String>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Compare every entry of scaled fragments of one cell and related pin with direct runs at their corner
    Audit {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit Liberty that gives functions, units and thresholds
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        #[arg(long)]
        corner: String,
        /// LEVEL=FRAGMENT, once for each level, such as 1=build/sample/scaled/level1/tt_n40C_1v60/CELL.lib
        #[arg(long = "scaled", required = true)]
        scaled: Vec<String>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Compare every written arc of one cell and related pin with direct runs at 13 fixed points of each table
    ///
    /// The points are the four grid corners, the centre, and the middle of the interval next to
    /// each corner along each axis. The centre of an axis with an even count of points is the
    /// middle of its middle interval. A point that two rules give is simulated and counted once.
    /// Any point outside the limits file's bound fails the command, and so does a failed run.
    /// Several corners can be judged on one bench, which loads the device models once. Give
    /// --corner and --lib once for each corner, and --out once for each or not at all, in the same order.
    Gate {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        /// Corner of the limits file, or one named by the kit's pattern such as tt_n45C_1v55 (-45 C, 1.55 V)
        #[arg(long = "corner", required = true)]
        corners: Vec<String>,
        /// Written corner library, or a scaled fragment, of each corner
        #[arg(long = "lib", required = true)]
        libs: Vec<PathBuf>,
        /// Report of every point (TOML) of each corner, printed after the summary when no --out is given
        #[arg(long = "out")]
        outs: Vec<PathBuf>,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit Liberty that gives functions, units and thresholds
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Judge only this arc, which every library must hold, such as 'A->Y' or 'S->X(positive_unate)'
        #[arg(long)]
        arc: Option<String>,
        /// Judge only this table, such as cell_rise
        #[arg(long)]
        table: Option<String>,
        /// TOML file of [[row]] points that a written table once missed; the rows of this cell, pin and corners are judged too
        #[arg(long)]
        rows: Option<PathBuf>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
    },
    /// Merge audit parts into the verdicts file and the audit report
    AuditReport {
        #[arg(required = true)]
        parts: Vec<PathBuf>,
        #[arg(long)]
        out_verdicts: PathBuf,
        #[arg(long)]
        out_report: PathBuf,
        /// Limits file whose corners are the target corners
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Command named in both files
        #[arg(long, default_value = "make scale-audit")]
        command: String,
        /// Commit of the tree that made the parts
        #[arg(long)]
        commit: String,
        /// Folder of the cells' index point files, to which the points that the written level needs between entries are added
        #[arg(long)]
        index_points: Option<PathBuf>,
        /// Level whose tables are written
        #[arg(long, default_value = "2")]
        written_level: String,
    },
    /// Write the library of one corner from level-2 fragments, keeping each arc whose audit verdict passed
    WriteCorner {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Verdicts file of lastcorner audit-report
        #[arg(long)]
        verdicts: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// Level-2 fragments of the corner, one cell each
        #[arg(required = true)]
        fragments: Vec<PathBuf>,
    },
    /// Compare the arc rows of the pending list with the arcs that the level-2 verdicts leave out
    CheckPending {
        /// Verdicts file of lastcorner audit-report
        #[arg(long)]
        verdicts: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Limits file whose corners other than the calibration corner are the target corners
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tt_025C_1v80")]
        calibration: String,
        /// Cell whose arcs are compared, once for each cell; by default every cell of the verdicts
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// Sign-off configuration whose [[fault]] entries name arcs that must not stand in the list
        #[arg(long = "faults")]
        faults: Vec<PathBuf>,
        /// Print the arc rows that should stand, and compare nothing
        #[arg(long)]
        print: bool,
    },
    /// Print the input pins of cells as make variables
    Pins {
        #[arg(long)]
        kit_lib: PathBuf,
        cells: Vec<String>,
    },
    /// Format, edit, subset, split, compare and round-trip Liberty files
    Lib {
        #[command(subcommand)]
        command: LibCommand,
    },
    /// Time the ten-cell path in OpenSTA and ngspice, and find its worst temperature
    Path {
        #[command(subcommand)]
        command: PathCommand,
    },
}

#[derive(Subcommand)]
enum PathCommand {
    /// Merge every arc of a corner's level-2 fragments into the library that OpenSTA times the path on
    Library {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Verdicts file of lastcorner audit-report, against whose hashes every arc is checked
        #[arg(long)]
        verdicts: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// Level-2 fragments of the corner, one cell each
        #[arg(required = true)]
        fragments: Vec<PathBuf>,
    },
    /// Simulate the path (decks/path.sp) in ngspice for both input edges at each corner
    Spice {
        /// Folder of the extracted netlists, one CELL.spice each
        #[arg(long)]
        netlists: PathBuf,
        /// Kit Liberty that gives the thresholds
        #[arg(long)]
        kit_lib: PathBuf,
        #[arg(long, default_value = "signoff/lastcorner.limits.toml")]
        limits: PathBuf,
        /// Corner of the limits file, once for each
        #[arg(long = "corner", required = true)]
        corners: Vec<String>,
        #[arg(long, default_value = "build/cache")]
        cache: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Time the path in OpenSTA on one library for each corner
    Sta {
        /// Structural Verilog of the path
        #[arg(long, default_value = "tests/cases/path/chain.v")]
        netlist: PathBuf,
        #[arg(long, default_value = "tcl/path.tcl")]
        script: PathBuf,
        #[arg(long, default_value = "sta")]
        sta: String,
        /// Kit Liberty that gives the slew of the input ramp
        #[arg(long)]
        kit_lib: PathBuf,
        /// CORNER=LIBRARY, once for each corner
        #[arg(long = "lib", required = true)]
        libraries: Vec<String>,
        /// Folder of OpenSTA's logs
        #[arg(long)]
        logs: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Compare OpenSTA with ngspice: each delay within 10 % and the same worst temperature at each supply
    Check {
        /// Runs file of lastcorner path spice
        #[arg(long)]
        spice: PathBuf,
        /// Timed file of lastcorner path sta
        #[arg(long)]
        sta: PathBuf,
        /// Verdicts file of lastcorner audit-report, which names the path arcs left out of the written libraries
        #[arg(long)]
        verdicts: PathBuf,
        #[arg(long, default_value = "tt_025C_1v80")]
        calibration: String,
        /// Report (Markdown)
        #[arg(long)]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum LibCommand {
    /// Parse and write back in the writer's layout
    Fmt {
        file: PathBuf,
        /// Output file, which may be the input; written beside it and renamed into place
        #[arg(long)]
        out: PathBuf,
        /// Accept a line end in place of the ';' that ends an attribute, as OpenSTA does
        #[arg(long)]
        lenient: bool,
    },
    /// Apply edits in order: set PATH VALUE, add PATH STATEMENT, delete PATH
    ///
    /// A path uses Liberty's names, such as cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]/when.
    /// set replaces an attribute's value, a complex attribute's arguments or a whole group given as Liberty text.
    /// add appends one statement to a group. Each path must name exactly one item; [n] picks the n-th match.
    /// Options go before the edits.
    Edit {
        file: PathBuf,
        /// Output file, which may be the input; written beside it and renamed into place
        #[arg(long)]
        out: PathBuf,
        #[arg(long)]
        lenient: bool,
        #[arg(required = true, trailing_var_arg = true, allow_hyphen_values = true)]
        edits: Vec<String>,
    },
    /// Check a library and list every problem with its line
    ///
    /// Refused are: an entry of index_1 to index_4 or values that is not a number, a table
    /// whose values differ in shape from its index (rows against index_1 and entries against
    /// index_2, or one row against index_1 for a table of one variable), a float attribute
    /// such as area or capacitance that is not a number, a related_pin, function, when or
    /// three_state that names a pin the cell does not have or does not parse, a table whose
    /// template is not defined, and a template whose point counts differ from a table's own
    /// index (a driver waveform excepted). Each problem is printed as FILE:LINE: message. The
    /// exit status is 0 for a clean library, 1 for a broken one and 2 for a file that cannot be
    /// read or parsed.
    Check {
        file: PathBuf,
        /// Accept a line end in place of the ';' that ends an attribute, as OpenSTA does
        #[arg(long)]
        lenient: bool,
    },
    /// Keep named cells, pins or arcs; the header is kept whole
    ///
    /// --pin drops the timing and internal_power groups related only to the pins it leaves out,
    /// and refuses a function, when or three_state that names one of them.
    Subset {
        file: PathBuf,
        /// Output file, which must not be the input, because the cells left out would be lost
        #[arg(long)]
        out: PathBuf,
        #[arg(long)]
        lenient: bool,
        /// Cell kept whole
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// CELL/PIN: the cell with only the named pins
        #[arg(long = "pin")]
        pins: Vec<String>,
        /// Path to timing groups: their cell keeps only the named timing groups
        #[arg(long = "arc")]
        arcs: Vec<String>,
    },
    /// Write one library per cell as CELL.lib in a folder and print their paths in file order
    ///
    /// Every part is written to a temporary file first, and the parts are renamed into place only
    /// when all were written, so a failed split leaves no part and no earlier part is replaced.
    Split {
        file: PathBuf,
        #[arg(long)]
        out_dir: PathBuf,
        #[arg(long)]
        lenient: bool,
        /// Write CELL.lib.gz
        #[arg(long)]
        gzip: bool,
    },
    /// Compare two libraries as trees and print the first difference, or every one with --all
    ///
    /// Exits 0 for the same tree, 1 for trees that differ and 2 for an error, such as a file
    /// that is missing or does not parse.
    Diff {
        first: PathBuf,
        second: PathBuf,
        #[arg(long)]
        lenient: bool,
        /// Print every difference in file order, not only the first
        #[arg(long)]
        all: bool,
        /// Compare numbers by value within an absolute tolerance in the library's own units
        /// (ns and pF in the project's libraries), such as 1e-4, or a relative one in percent
        /// of the larger number, such as 0.5%; give both to accept a number within either
        #[arg(long, value_name = "TOLERANCE")]
        tolerance: Vec<String>,
    },
    /// Print the cells of a library, and with --arcs every pin, timing group and table shape
    List {
        file: PathBuf,
        #[arg(long)]
        lenient: bool,
        /// Print every pin, its timing groups (related pin, timing type, sense) and the shape of
        /// each table with its template
        #[arg(long)]
        arcs: bool,
    },
    /// Parse, write and parse again, then compare OpenSTA's messages on the original and the copy
    ///
    /// With --result the outcome goes to that file and the exit status says only whether it was written.
    Roundtrip {
        #[arg(required = true)]
        files: Vec<PathBuf>,
        #[arg(long)]
        lenient: bool,
        /// Project libraries, on which OpenSTA must report nothing
        #[arg(long)]
        own: bool,
        /// Folder of the copies, kept where a check failed
        #[arg(long, default_value = "build/roundtrip/copies")]
        written_dir: PathBuf,
        /// Path of the copy; only with one file
        #[arg(long)]
        written: Option<PathBuf>,
        /// Result file; only with one file
        #[arg(long)]
        result: Option<PathBuf>,
        /// Keep the copy of a file that passed
        #[arg(long)]
        keep_written: bool,
        #[arg(long, default_value = "sta")]
        sta: String,
        /// OpenSTA script that reads one file; by default tcl/read_liberty.tcl of the sources the
        /// binary was built from, or of the folders above the binary
        #[arg(long)]
        sta_script: Option<PathBuf>,
        /// Time limit of one OpenSTA read (s)
        #[arg(long, default_value_t = 600)]
        sta_seconds: u64,
    },
    /// Gather round trip results into a report; fails on any failure that is not a known miss
    RoundtripReport {
        #[arg(required = true)]
        results: Vec<PathBuf>,
        /// Known misses, FAMILY then the start of the failure on each line
        #[arg(long)]
        known: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// Command named in the report
        #[arg(long, default_value = "make roundtrip")]
        command: String,
        /// Count of the files that find found
        #[arg(long)]
        found: Option<usize>,
        /// Count of the files found that are not Liberty
        #[arg(long, default_value_t = 0)]
        excluded: usize,
        /// Count of the parallel jobs of the run
        #[arg(long)]
        jobs: Option<usize>,
        /// Wall time of the run (s)
        #[arg(long)]
        wall: Option<f64>,
        /// Text of the split and merge check
        #[arg(long)]
        split_merge: Option<PathBuf>,
    },
}

fn run(cli: Cli) -> Result<ExitCode, String> {
    match cli.command {
        Command::Characterize { cell, pin, netlist, kit_lib, lef, limits, corner, cache, out, index_points } => {
            let mut inputs = vec![netlist.as_path(), kit_lib.as_path(), lef.as_path(), limits.as_path()];
            inputs.extend(index_points.as_deref());
            refuse_overwrite(&[&out.with_extension("lib"), &out.with_extension("stages.toml")], &inputs)?;
            let corner = Corner::from_limits(&limits, &corner)?;
            let job = cell::Job { cell, pin, netlist, kit_lib, lef, corner, cache, out, index_points };
            let report = cell::run(&job)?;
            println!("{report}");
        }
        Command::Join { cell, kit_lib, out, parts } => {
            println!("{}", join::join(&cell, &parts, &kit_lib, &out)?);
        }
        Command::Merge { out, fragments } => {
            let inputs: Vec<&Path> = fragments.iter().map(PathBuf::as_path).collect();
            refuse_overwrite(&[&out], &inputs)?;
            let mut read = Vec::new();
            for path in &fragments {
                read.push((path.display().to_string(), liberty::read_own(path)?));
            }
            let Some((_, first)) = read.first() else {
                return Err("merge needs at least one fragment".to_string());
            };
            let mut header = first.clone();
            header.items.retain(|item| !matches!(item, liberty::Item::Group(g) if g.kind == "cell"));
            let mut owners = std::collections::HashMap::new();
            for (file, fragment) in &read {
                for cell in fragment.groups("cell") {
                    owners.entry(cell.name().unwrap_or("").to_string()).or_insert(file.clone());
                }
            }
            let header_file = fragments[0].display().to_string();
            let mut merged = liberty::merge(header, read).map_err(|e| e.to_string())?;
            liberty::assign_templates(&mut merged).map_err(|e| format!("{} is not written: {e}", out.display()))?;

            // name the fragment whose lines a problem counts in
            let file_of = |problem: &liberty::Problem| match &problem.cell {
                Some(cell) => owners.get(cell).cloned(),
                None => Some(header_file.clone()),
            };
            liberty::write_checked(&out, &merged, &file_of)?;
            println!("{}: {} fragments merged", out.display(), fragments.len());
        }
        Command::Fit { devices, cache, out, report: report_path } => {
            let run = flow::fit_devices(&devices, &cache)?;
            for fit in &run.fits {
                let name = fit.device.name;
                let file = report::DeviceFile::from_fit(fit)?;
                report::write_atomic(&out.join(format!("{name}.toml")), &file.to_text()?)?;
                report::write_atomic(&out.join(format!("{name}.fit.txt")), &report::lmfit_text(fit))?;
                println!(
                    "{name}: {} {:.3} ps, V_T0 {:.4} V, delta {:.3} mV/K, Xk {:.3}, alpha {:.3}; targets {}{} ({:+.2} % at {}); C V / I_on {} ({:+.1} %); swing integral {} ({:+.3} %)",
                    fit.device.tau_name(),
                    file.parameters.tau_nom_ps,
                    file.parameters.vt_nom_v,
                    file.parameters.delta_v_per_k * 1e3,
                    file.parameters.xk,
                    file.parameters.alpha,
                    if file.check.target_holds { "hold" } else { "miss" },
                    if file.check.contrast { ", contrast" } else { "" },
                    file.check.target_worst_pct,
                    file.check.target_worst_corner,
                    file.check.on_current_result,
                    file.check.on_current_error_pct,
                    if file.check.integral_holds { "holds" } else { "misses" },
                    file.check.integral_error_pct
                );
            }
            report::write_atomic(&report_path, &report::devices_markdown(&run))?;
            println!(
                "fit: {} ngspice runs, {} cached, {} deck loads, {} longer windows, {:.1} s",
                run.effort.runs,
                run.effort.cached,
                run.effort.deck_loads,
                run.effort.longer_windows,
                run.effort.seconds
            );

            // fail on a missed target of a device that is not a contrast
            let failures: Vec<String> = run.fits.iter().filter_map(|fit| fit.target_failure()).collect();
            if !failures.is_empty() {
                return Err(format!("target check: {}", failures.join("; ")));
            }
        }
        Command::Inversion { devices, cache, report: report_path } => {
            let run = flow::inversion_devices(&devices, &cache)?;
            for inversion in &run.inversions {
                let crossings: Vec<String> = inversion.crossings.iter().map(|c| c.to_string()).collect();
                let check = match &inversion.second_run {
                    Some(second) => format!(
                        "; second run {} ({:+.3} %)",
                        if second.holds() { "holds" } else { "misses" },
                        second.difference * 100.0
                    ),
                    None => String::new(),
                };
                println!("{}: {}{check}", inversion.device.name, crossings.join(", "));
            }
            report::write_atomic(&report_path, &report::inversion_markdown(&run))?;
            println!(
                "inversion: {} ngspice runs, {} cached, {} deck loads, {:.1} s",
                run.effort.runs, run.effort.cached, run.effort.deck_loads, run.effort.seconds
            );
        }
        Command::Scale { stages, lib, models, corner, limits, out, slew_law, measure, cache, level, thresholds, residual } => {
            let fits = std::fs::read_dir(&models)
                .and_then(|entries| entries.map(|entry| entry.map(|entry| entry.path())).collect::<Result<Vec<_>, _>>())
                .map_err(|e| format!("{}: {e}", models.display()))?;
            let mut inputs = vec![lib.as_path(), stages.as_path(), limits.as_path()];
            inputs.extend(measure.as_deref());
            inputs.extend(fits.iter().map(PathBuf::as_path));
            inputs.extend(thresholds.iter().map(PathBuf::as_path));
            inputs.extend(residual.as_deref());
            refuse_overwrite(&[&out], &inputs)?;
            let law = scale::SlewLaw::parse(&slew_law)?;
            let job = scale::Job { stages, lib, models, corner, limits, out, law, measure, cache, level, thresholds, residual };
            println!("{}", scale::run(&job)?);
        }
        Command::Threshold { cell, pin, netlist, kit_lib, limits, corner, vdd, temp, calibration, cache, out } => {
            if let Some(path) = &out {
                refuse_overwrite(&[path], &[&netlist, &kit_lib, &limits])?;
            }
            let corners = threshold::corners(&limits, &corner, &vdd, &temp)?;
            let calibration = Corner::from_limits(&limits, &calibration)?;
            let job = threshold::Job { cell, pin, netlist, kit_lib, calibration, corners, cache, out };
            println!("{}", threshold::run(&job)?);
        }
        Command::Residual { stages, lib, models, limits, thresholds, runs, cubic, keep_misses, out } => {
            let mut inputs = vec![stages.as_path(), lib.as_path(), limits.as_path()];
            inputs.extend(thresholds.iter().map(PathBuf::as_path));
            inputs.extend(runs.iter().map(PathBuf::as_path));
            refuse_overwrite(&[&out], &inputs)?;
            let job = scale::calibrate::Job { stages, lib, models, limits, thresholds, runs, out, cubic, keep_misses };
            println!("{}", scale::calibrate::run(&job)?);
        }
        Command::Worst {
            stages, lib, models, limits, thresholds, residual, pending, vdd, step_vdd, temp, step_temp, out, toml, summary,
        } => {
            let grid = worst_grid(&vdd, step_vdd, &temp, step_temp)?;
            let mut inputs = vec![stages.as_path(), lib.as_path(), limits.as_path(), residual.as_path(), pending.as_path()];
            inputs.extend(thresholds.iter().map(PathBuf::as_path));
            refuse_overwrite(&[&out, &toml, &summary], &inputs)?;
            let range = format!("--vdd {vdd}{} --temp {temp}{}", range_step(&vdd, step_vdd, "V"), range_step(&temp, step_temp, "C"));
            let job = worst::Job {
                stages, lib, models, limits, thresholds, residual: Some(residual), pending, grid, range, out, toml, summary,
            };
            println!("{}", worst::run(&job)?);
        }
        Command::WorstGrid { vdd, step_vdd, temp, step_temp } => {
            print!("{}", worst_grid(&vdd, step_vdd, &temp, step_temp)?.threshold_arguments());
        }
        Command::FitRuns { cell, pin, netlist, kit_lib, limits, stages, corners, cache, out } => {
            refuse_overwrite(&[&out], &[&netlist, &kit_lib, &limits, &stages])?;
            let job = fit_runs::Job { cell, pin, netlist, kit_lib, limits, stages, corners, cache, out };
            println!("{}", fit_runs::run(&job)?);
        }
        Command::Audit { cell, pin, netlist, kit_lib, limits, corner, scaled, cache, out } => {
            let scaled = scaled.iter().map(|s| audit::parse_scaled(s)).collect::<Result<Vec<_>, _>>()?;
            let mut inputs = vec![netlist.as_path(), kit_lib.as_path(), limits.as_path()];
            inputs.extend(scaled.iter().map(|(_, path)| path.as_path()));
            refuse_overwrite(&[&out], &inputs)?;
            let job = audit::Job { cell, pin, netlist, kit_lib, limits, corner, scaled, cache, out };
            let part = audit::run(&job)?;
            audit::write_part(&part, &job.out)?;
            println!("{}", audit::summary(&part));
        }
        Command::Gate { cell, pin, corners, libs, outs, netlist, kit_lib, limits, arc, table, rows, cache } => {
            let mut inputs: Vec<&Path> = libs.iter().map(PathBuf::as_path).collect();
            inputs.extend([netlist.as_path(), kit_lib.as_path(), limits.as_path()]);
            let reports: Vec<&Path> = outs.iter().map(PathBuf::as_path).collect();
            refuse_overwrite(&reports, &inputs)?;
            if let Some(k) = (1..outs.len()).find(|&k| outs[..k].iter().any(|o| same_file(o, &outs[k]))) {
                return Err(format!("{} is named twice as --out", outs[k].display()));
            }
            let targets = gate::Target::pair(corners, libs, outs)?;
            let rows = match &rows {
                Some(path) => gate::Row::read(path)?,
                None => Vec::new(),
            };
            let job = gate::Job { cell, pin, netlist, kit_lib, limits, targets, arc, table, rows, cache };
            let mut failures = Vec::new();
            let reports = gate::run(&job)?;
            for (report, target) in reports.iter().zip(&job.targets) {
                match &target.out {
                    Some(path) => {
                        report.write(path)?;
                        println!("{}", report.summary());
                    }
                    None => println!("{}\n{}", report.to_text()?, report.summary()),
                }
                failures.extend(report.failure());
            }
            if reports.len() > 1 {
                let transients: usize = reports.iter().map(|r| r.transients).sum();
                let cached: usize = reports.iter().map(|r| r.cached).sum();
                println!("{} corners on one bench: {transients} transients run, {cached} points from the cache", reports.len());
            }
            if !failures.is_empty() {
                return Err(failures.join("\n"));
            }
        }
        Command::AuditReport { parts, out_verdicts, out_report, limits, command, commit, index_points, written_level } => {
            let mut inputs: Vec<&Path> = parts.iter().map(PathBuf::as_path).collect();
            inputs.push(&limits);
            refuse_overwrite(&[&out_verdicts, &out_report], &inputs)?;
            if commit.trim().is_empty() {
                return Err("--commit is empty".to_string());
            }
            let targets = Corner::names_in(&limits)?;
            let index_points = index_points.map(|folder| (folder, written_level));
            let run = audit::report::Run { command, commit, targets, verdicts: out_verdicts.display().to_string(), index_points };
            println!("{}", audit::report::run(&parts, &run, &out_verdicts, &out_report)?);
        }
        Command::WriteCorner { corner, limits, verdicts, out, fragments } => {
            let mut inputs: Vec<&Path> = fragments.iter().map(PathBuf::as_path).collect();
            inputs.extend([verdicts.as_path(), limits.as_path()]);
            refuse_overwrite(&[&out], &inputs)?;
            let job = audit::written::Job { corner, limits, verdicts, fragments, out };
            println!("{}", audit::written::run(&job)?);
        }
        Command::CheckPending { verdicts, pending, limits, calibration, cells, faults, print } => {
            let job = audit::pending::Job { verdicts, pending, limits, calibration, cells, faults };
            if print {
                print!("{}", audit::pending::print(&job)?);
            } else {
                println!("{}", audit::pending::check(&job)?);
            }
        }
        Command::Pins { kit_lib, cells } => {
            let file = kit_lib.display().to_string();
            let kit = liberty::parse_file(&kit_lib).map_err(|e| e.to_string())?;
            for name in cells {
                let view = cell::CellView::read(&kit, &name, &file)?;
                println!("PINS_{name} := {}", view.inputs.join(" "));
            }
        }
        Command::Lib { command } => return run_lib(command),
        Command::Path { command } => return run_path(command),
    }
    Ok(ExitCode::SUCCESS)
}

fn run_path(command: PathCommand) -> Result<ExitCode, String> {
    match command {
        PathCommand::Library { corner, limits, verdicts, out, fragments } => {
            let mut inputs: Vec<&Path> = fragments.iter().map(PathBuf::as_path).collect();
            inputs.extend([verdicts.as_path(), limits.as_path()]);
            refuse_overwrite(&[&out], &inputs)?;
            let job = audit::written::Job { corner, limits, verdicts, fragments, out };
            println!("{}", path::library::run(&job)?);
        }
        PathCommand::Spice { netlists, kit_lib, limits, corners, cache, out } => {
            refuse_overwrite(&[&out], &[&kit_lib, &limits])?;
            let job = path::spice::Job { netlists, kit_lib, limits, corners, cache, out };
            println!("{}", path::spice::run(&job)?);
        }
        PathCommand::Sta { netlist, script, sta, kit_lib, libraries, logs, out } => {
            let mut pairs = Vec::new();
            for given in &libraries {
                let (corner, library) =
                    given.split_once('=').ok_or_else(|| format!("--lib {given}: give CORNER=LIBRARY"))?;
                pairs.push((corner.to_string(), PathBuf::from(library)));
            }
            let mut inputs: Vec<&Path> = pairs.iter().map(|(_, library)| library.as_path()).collect();
            inputs.extend([netlist.as_path(), script.as_path(), kit_lib.as_path()]);
            refuse_overwrite(&[&out], &inputs)?;
            let kit_file = kit_lib.display().to_string();
            let kit = liberty::parse_file(&kit_lib).map_err(|e| e.to_string())?;
            let ramp_per_slew = lastcorner::characterize::header::ramp_per_slew(&kit, &kit_file)?;
            let job = path::sta::Job { program: sta, script, netlist, libraries: pairs, logs, out };
            println!("{}", path::sta::run(&job, path::sta::input_slew_ns(ramp_per_slew))?);
        }
        PathCommand::Check { spice, sta, verdicts, calibration, out } => {
            refuse_overwrite(&[&out], &[&spice, &sta, &verdicts])?;
            let job = path::check::Job { spice, sta, verdicts, calibration, out };
            let outcome = path::check::run(&job)?;
            print!("{}", outcome.report);
            if !outcome.misses.is_empty() {
                for miss in &outcome.misses {
                    eprintln!("path: {miss}");
                }
                eprintln!("path: {} figures miss; the report is {}", outcome.misses.len(), job.out.display());
                return Ok(ExitCode::FAILURE);
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}

fn worst_grid(vdd: &str, step_vdd: f64, temp: &str, step_temp: f64) -> Result<worst::Grid, String> {
    let supplies = worst::parse_axis(vdd, step_vdd, "--vdd", "V")?;
    let temperatures = worst::parse_axis(temp, step_temp, "--temp", "C")?;
    worst::Grid::new(supplies, temperatures)
}

fn range_step(text: &str, step: f64, unit: &str) -> String {
    if text.contains(':') {
        format!(" by {step} {unit}")
    } else {
        String::new()
    }
}

fn mode(lenient: bool) -> liberty::Mode {
    if lenient {
        liberty::Mode::Lenient
    } else {
        liberty::Mode::Strict
    }
}

fn read(path: &Path, lenient: bool) -> Result<liberty::Group, String> {
    let parsed = liberty::parse_file_with(path, mode(lenient)).map_err(|error| {
        let hint = !lenient
            && error.message.starts_with("missing ';'")
            && liberty::parse_file_with(path, liberty::Mode::Lenient).is_ok();
        if hint {
            format!("{error} (the file reads with --lenient, which takes a line end for ';' as OpenSTA does)")
        } else {
            error.to_string()
        }
    })?;
    if let Some((line, column)) = parsed.line_ends.first() {
        eprintln!(
            "{}: {} line ends read as ';', the first at line {line}, column {column}",
            path.display(),
            parsed.line_ends.len()
        );
    }
    Ok(parsed.library)
}

/// Save a library that passes the check, whose lines count in `source`
fn save_checked(path: &Path, library: &liberty::Group, source: &Path) -> Result<(), String> {
    let source = source.display().to_string();
    liberty::write_checked(path, library, &|_| Some(source.clone()))?;
    println!("{}: {} cells written", path.display(), library.groups("cell").count());
    Ok(())
}

fn save(path: &Path, library: &liberty::Group) -> Result<(), String> {
    liberty::write_file(path, library).map_err(|e| e.to_string())?;
    println!("{}: {} cells written", path.display(), library.groups("cell").count());
    Ok(())
}

fn run_lib(command: LibCommand) -> Result<ExitCode, String> {
    match command {
        LibCommand::Fmt { file, out, lenient } => save(&out, &read(&file, lenient)?)?,
        LibCommand::Edit { file, out, lenient, edits } => {
            let edits = liberty::Edit::parse_words(&edits)?;
            let mut library = read(&file, lenient)?;
            for edit in &edits {
                println!("{}", edit.apply(&mut library).map_err(|e| format!("{}: {e}", file.display()))?);
            }
            save_checked(&out, &library, &file)?;
        }
        LibCommand::Subset { file, out, lenient, cells, pins, arcs } => {
            let arcs = arcs.iter().map(|arc| liberty::Path::parse(arc).map_err(|e| e.to_string())).collect::<Result<_, _>>()?;
            refuse_overwrite(&[&out], &[&file])?;
            let keep = liberty::Keep { cells, pins, arcs };
            let library = read(&file, lenient)?;
            let kept = liberty::subset(&library, &keep).map_err(|e| format!("{}: {e}", file.display()))?;
            save_checked(&out, &kept, &file)?;
        }
        LibCommand::Check { file, lenient } => {
            let library = read(&file, lenient)?;
            let shown = file.display().to_string();
            let problems = liberty::check(&library);
            if !problems.is_empty() {
                for problem in &problems {
                    eprintln!("{}", problem.in_file(&shown));
                }
                let counted = if problems.len() == 1 { "1 problem".to_string() } else { format!("{} problems", problems.len()) };
                eprintln!("lastcorner: {shown}: {counted}, so the library is refused");
                return Ok(ExitCode::from(1));
            }
            println!("{shown}: {} cells, no problems", library.groups("cell").count());
        }
        LibCommand::Split { file, out_dir, lenient, gzip } => {
            let library = read(&file, lenient)?;
            if let Some(item) = liberty::header_after_cells(&library) {
                eprintln!(
                    "{}: {} at line {} follows the first cell, and a merge of the split puts it before the cells",
                    file.display(),
                    item.name(),
                    item.line()
                );
            }
            let parts = liberty::split(&library).map_err(|e| format!("{}: {e}", file.display()))?;
            let extension = if gzip { "lib.gz" } else { "lib" };
            let files: Vec<(PathBuf, &liberty::Group)> =
                parts.iter().map(|(name, part)| (out_dir.join(format!("{name}.{extension}")), part)).collect();
            let outputs: Vec<&Path> = files.iter().map(|(path, _)| path.as_path()).collect();
            refuse_overwrite(&outputs, &[&file])?;

            // write every part or none
            std::fs::create_dir_all(&out_dir).map_err(|e| format!("{}: {e}", out_dir.display()))?;
            liberty::write_files(&files).map_err(|e| format!("{e}, so no part is written"))?;
            for path in &outputs {
                println!("{}", path.display());
            }
            eprintln!("{}: {} cells split into {}", file.display(), parts.len(), out_dir.display());
        }
        LibCommand::Diff { first, second, lenient, all, tolerance } => {
            let tolerance = liberty::Tolerance::parse(&tolerance)?;
            let left = read(&first, lenient)?;
            let right = read(&second, lenient)?;
            let found = liberty::differences(&left, &right, tolerance, if all { None } else { Some(1) });
            let pair = format!("{} and {}", first.display(), second.display());
            let within = if tolerance.is_some() { " within the tolerance" } else { "" };
            match found.as_slice() {
                [] => println!("{pair}: same tree{within}, {} cells", left.groups("cell").count()),
                [only] if !all => println!("{pair} differ at {only}"),
                _ => {
                    for difference in &found {
                        println!("{difference}");
                    }
                    println!("{pair} differ at {} {}", found.len(), if found.len() == 1 { "place" } else { "places" });
                }
            }
            if !found.is_empty() {
                return Ok(ExitCode::from(1));
            }
        }
        LibCommand::List { file, lenient, arcs } => {
            let library = read(&file, lenient)?;
            let (text, counts) = liberty::list(&library, arcs);
            print!("{text}");
            eprintln!("{}: {} cells, {} pins, {} timing groups, {} tables", file.display(), counts.cells, counts.pins, counts.timing, counts.tables);
        }
        LibCommand::Roundtrip { files, lenient, own, written_dir, written, result, keep_written, sta, sta_script, sta_seconds } => {
            if files.len() > 1 && (result.is_some() || written.is_some()) {
                return Err("--result and --written take one file".to_string());
            }
            if let Some(path) = &result {
                let inputs: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
                refuse_overwrite(&[path], &inputs)?;
            }
            let script = liberty::sta::find_script(sta_script.as_deref(), &liberty::sta::script_places())?;
            let run = liberty::sta::StaRun { program: sta, script, limit: Duration::from_secs(sta_seconds) };
            let mut failed = 0;
            for source in &files {
                let copy = match &written {
                    Some(path) => path.clone(),
                    None => written_dir.join(source.file_name().ok_or_else(|| format!("{} names no file", source.display()))?),
                };
                let check = liberty::roundtrip::Check {
                    source: source.clone(),
                    shown: liberty::roundtrip::shown_name(source),
                    written: copy,
                    mode: mode(lenient),
                    own,
                    sta: run.clone(),
                    keep_written,
                };
                let outcome = check.run();
                match outcome.failure() {
                    None => println!("PASS {}: {} cells, {} OpenSTA messages on both, {:.2} s", outcome.file, outcome.cells, outcome.sta_original.unwrap_or(0), outcome.seconds + outcome.sta_seconds),
                    Some(failure) => {
                        failed += 1;
                        println!("FAIL {}: {failure}", outcome.file);
                    }
                }
                if let Some(path) = &result {
                    outcome.write(path)?;
                }
            }
            if failed > 0 && result.is_none() {
                return Err(format!("{failed} of {} files failed the round trip", files.len()));
            }
        }
        LibCommand::RoundtripReport { results, known, out, command, found, excluded, jobs, wall, split_merge } => {
            let mut inputs: Vec<&Path> = results.iter().map(PathBuf::as_path).collect();
            inputs.push(&known);
            inputs.extend(split_merge.as_deref());
            refuse_overwrite(&[&out], &inputs)?;
            let known_text = std::fs::read_to_string(&known).map_err(|e| format!("{}: {e}", known.display()))?;
            let known = liberty::roundtrip::read_known(&known_text, &known.display().to_string())?;
            let entries: Vec<liberty::roundtrip::Entry> = results
                .iter()
                .map(|path| liberty::roundtrip::Entry { name: liberty::roundtrip::name_from_result(path), result: liberty::roundtrip::FileResult::read(path) })
                .collect();
            let split_merge = match split_merge {
                Some(path) => Some(std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?),
                None => None,
            };
            let run = liberty::roundtrip::Run { command, found, excluded, jobs, wall, split_merge };
            let report = liberty::roundtrip::report(&entries, &known, &run);
            lastcorner::files::write_text(&out, &report.markdown)?;
            for line in &report.summary {
                println!("{line}");
            }
            println!("report: {}", out.display());
            if !report.passed {
                return Err("the round trip has failures that are not known misses".to_string());
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}

fn main() -> ExitCode {
    let cli = Cli::parse();

    // keep standard output for an output named -
    let arguments: Vec<_> = std::env::args_os().collect();
    if lastcorner::files::names_standard_output(&arguments) {
        if let Err(error) = lastcorner::files::claim_standard_output() {
            eprintln!("lastcorner: standard output: {error}");
            return ExitCode::FAILURE;
        }
    }

    // lib diff and lib check exit 1 for what they find and 2 for an error, as diff does
    let failure = match &cli.command {
        Command::Lib { command: LibCommand::Diff { .. } | LibCommand::Check { .. } } => 2,
        _ => 1,
    };
    match run(cli) {
        Ok(status) => status,
        Err(message) => {
            eprintln!("lastcorner: {message}");
            ExitCode::from(failure)
        }
    }
}
