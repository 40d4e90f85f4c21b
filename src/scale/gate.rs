// Scale gate against direct runs

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterize::arcs::Arc;
use crate::characterize::cell::{kit_pin, open_bench, write_atomic, ArcRun, KitPin, TABLES};
use crate::characterize::header::Corner;
use crate::liberty::{self, Group, Table};
use crate::scale::audit::{check_corner, timing_tables};
use crate::scale::measure::{Comparison, Limits};

pub struct Job {
    pub cell: String,
    pub pin: String,
    pub netlist: PathBuf,
    pub kit_lib: PathBuf,
    pub limits: PathBuf,
    /// Corners judged on one bench, in order
    pub targets: Vec<Target>,
    /// Only this arc, as A->Y or S->X(positive_unate)
    pub arc: Option<String>,
    /// Only this table
    pub table: Option<String>,
    /// Rows of fixed points, of which the job judges those of its cell, pin and corners
    pub rows: Vec<Row>,
    pub cache: PathBuf,
}

/// A point that a written table once missed, judged by the gate beside its own points
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub cell: String,
    /// As A->Y or S->X(positive_unate)
    pub arc: String,
    pub corner: String,
    pub table: String,
    /// Input slew (ns) and load (pF), read from the table by interpolation
    pub slew: f64,
    pub load: f64,
    /// What was found there, with the commit
    pub found: String,
    /// File and line, for messages
    #[serde(skip)]
    pub place: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowsFile {
    row: Vec<Row>,
}

impl Row {
    /// Read a rows file, each row checked and named by its file and line
    pub fn read(path: &Path) -> Result<Vec<Row>, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        let parsed: RowsFile = toml::from_str(&text).map_err(|e| crate::scale::audit::report::toml_error(&file, &text, &e))?;
        let lines: Vec<usize> =
            text.lines().enumerate().filter(|(_, line)| line.trim() == "[[row]]").map(|(k, _)| k + 1).collect();
        if lines.len() != parsed.row.len() {
            return Err(format!("{file}: {} rows read from {} [[row]] headers", parsed.row.len(), lines.len()));
        }
        let mut rows = Vec::new();
        for (mut row, line) in parsed.row.into_iter().zip(lines) {
            row.place = format!("{file}:{line}");
            ArcName::parse(&row.arc).map_err(|e| format!("{}: {e}", row.place))?;
            if !TABLES.contains(&row.table.as_str()) {
                return Err(format!("{}: table {} is none of {}", row.place, row.table, TABLES.join(", ")));
            }
            if !(row.slew.is_finite() && row.slew > 0.0 && row.load.is_finite() && row.load > 0.0) {
                return Err(format!("{}: slew {} ns and load {} pF must be positive", row.place, row.slew, row.load));
            }
            Corner::from_name(&row.corner).map_err(|e| format!("{}: {e}", row.place))?;
            rows.push(row);
        }
        Ok(rows)
    }
}

/// One corner, the library judged there and the file of its report
#[derive(Debug, Clone)]
pub struct Target {
    pub corner: String,
    /// Written corner library or scaled fragment
    pub lib: PathBuf,
    /// Report of every point, printed instead when there is none
    pub out: Option<PathBuf>,
}

impl Target {
    /// Pair the corners, libraries and reports of the command line in order. Reports may be
    /// left out altogether.
    pub fn pair(corners: Vec<String>, libs: Vec<PathBuf>, outs: Vec<PathBuf>) -> Result<Vec<Target>, String> {
        if corners.is_empty() || corners.len() != libs.len() || !(outs.is_empty() || corners.len() == outs.len()) {
            return Err(format!(
                "give --corner and --lib once for each corner, and --out once for each or not at all, in the same order ({} corners, {} libraries, {} reports)",
                corners.len(),
                libs.len(),
                outs.len()
            ));
        }
        if let Some(k) = (1..corners.len()).find(|&k| corners[..k].contains(&corners[k])) {
            return Err(format!("corner {} is named twice", corners[k]));
        }
        let outs: Vec<Option<PathBuf>> = if outs.is_empty() { vec![None; corners.len()] } else { outs.into_iter().map(Some).collect() };
        Ok(corners.into_iter().zip(libs).zip(outs).map(|((corner, lib), out)| Target { corner, lib, out }).collect())
    }
}

/// Place on one axis: an index point, or the middle of the interval from point i to point i + 1
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    Point(usize),
    Middle(usize),
}

impl Place {
    pub fn value(self, axis: &[f64]) -> f64 {
        match self {
            Place::Point(i) => axis[i],
            Place::Middle(i) => 0.5 * (axis[i] + axis[i + 1]),
        }
    }

    /// Name with points counted from 1
    pub fn describe(self) -> String {
        match self {
            Place::Point(i) => format!("point {}", i + 1),
            Place::Middle(i) => format!("middle of points {} and {}", i + 1, i + 2),
        }
    }
}

/// Ends of an axis, the middles of the intervals next to them, and its centre
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AxisPlaces {
    pub first: Place,
    pub last: Place,
    pub next_to_first: Place,
    pub next_to_last: Place,
    pub centre: Place,
}

/// Places of an axis of n points. The centre of an odd count is its middle point, and of an
/// even count the middle of its middle interval. A single point stands for every place.
pub fn axis_places(n: usize) -> Result<AxisPlaces, String> {
    match n {
        0 => Err("an axis has no points".to_string()),
        1 => Ok(AxisPlaces {
            first: Place::Point(0),
            last: Place::Point(0),
            next_to_first: Place::Point(0),
            next_to_last: Place::Point(0),
            centre: Place::Point(0),
        }),
        _ => Ok(AxisPlaces {
            first: Place::Point(0),
            last: Place::Point(n - 1),
            next_to_first: Place::Middle(0),
            next_to_last: Place::Middle(n - 2),
            centre: if n % 2 == 1 { Place::Point(n / 2) } else { Place::Middle(n / 2 - 1) },
        }),
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Corner,
    Centre,
    NextToCorner,
    Row,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Corner => "grid corner",
            Kind::Centre => "centre",
            Kind::NextToCorner => "next to a grid corner",
            Kind::Row => "row",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GatePoint {
    pub kind: Kind,
    pub slew: Place,
    pub load: Place,
}

impl GatePoint {
    pub fn describe(&self) -> String {
        format!("{} at slew {} and load {}", self.kind.name(), self.slew.describe(), self.load.describe())
    }
}

/// The gate's points of a table of rows by columns: the four grid corners, the centre, and the
/// middle of the interval next to each corner along each axis. A point that two rules give, as
/// the middles of both ends of a 2-point axis are, is kept once under its first rule in that order.
pub fn gate_points(rows: usize, columns: usize) -> Result<Vec<GatePoint>, String> {
    let slew = axis_places(rows).map_err(|e| format!("index_1: {e}"))?;
    let load = axis_places(columns).map_err(|e| format!("index_2: {e}"))?;
    let corners = [(slew.first, load.first), (slew.first, load.last), (slew.last, load.first), (slew.last, load.last)];
    let next_slew = |s: Place| if s == slew.first { slew.next_to_first } else { slew.next_to_last };
    let next_load = |l: Place| if l == load.first { load.next_to_first } else { load.next_to_last };

    let mut candidates: Vec<GatePoint> =
        corners.iter().map(|&(s, l)| GatePoint { kind: Kind::Corner, slew: s, load: l }).collect();
    candidates.push(GatePoint { kind: Kind::Centre, slew: slew.centre, load: load.centre });
    for &(s, l) in &corners {
        candidates.push(GatePoint { kind: Kind::NextToCorner, slew: next_slew(s), load: l });
        candidates.push(GatePoint { kind: Kind::NextToCorner, slew: s, load: next_load(l) });
    }

    let mut points: Vec<GatePoint> = Vec::new();
    for candidate in candidates {
        if !points.iter().any(|p| (p.slew, p.load) == (candidate.slew, candidate.load)) {
            points.push(candidate);
        }
    }
    Ok(points)
}

/// The table's own entry at an index point, its bilinear lookup elsewhere
pub fn table_value(table: &Table, point: &GatePoint) -> f64 {
    match (point.slew, point.load) {
        (Place::Point(i), Place::Point(j)) => table.values[i][j],
        (slew, load) => table.lookup(slew.value(&table.index_1), load.value(&table.index_2)),
    }
}

/// Arc named on the command line: related pin, output and an optional sense
#[derive(Debug, Clone, PartialEq)]
pub struct ArcName {
    pub related_pin: String,
    pub output: String,
    pub timing_sense: Option<String>,
}

impl ArcName {
    pub fn parse(text: &str) -> Result<ArcName, String> {
        let refuse = || format!("--arc {text:?} is not of the form A->Y or S->X(positive_unate)");
        let (related, rest) = text.split_once("->").ok_or_else(refuse)?;
        let (output, sense) = match rest.split_once('(') {
            Some((output, sense)) => (output, Some(sense.trim().strip_suffix(')').ok_or_else(refuse)?.trim())),
            None => (rest, None),
        };
        let word = |w: &str| !w.is_empty() && !w.contains(|c: char| c.is_whitespace() || "()->".contains(c));
        let (related, output) = (related.trim(), output.trim());
        if !word(related) || !word(output) || sense.is_some_and(|s| !word(s)) {
            return Err(refuse());
        }
        Ok(ArcName { related_pin: related.into(), output: output.into(), timing_sense: sense.map(str::to_string) })
    }

    pub fn matches(&self, arc: &Arc) -> bool {
        self.related_pin == arc.related_pin
            && self.output == arc.output
            && self.timing_sense.as_ref().is_none_or(|s| *s == arc.timing_sense)
    }
}

pub fn label(arc: &Arc) -> String {
    format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense)
}

/// An arc that the library holds, with its four tables in the order of TABLES
#[derive(Debug, Clone)]
pub struct Written {
    pub arc: Arc,
    pub tables: Vec<Table>,
}

/// The arcs of a cell that a library holds at a corner, and those of the list that it leaves
/// out. A library without the cell leaves every arc out. A timing group of one of the arcs'
/// related pins that is none of the arcs, or that has a `when`, cannot be judged and fails.
pub fn written_arcs(
    library: &Group,
    file: &str,
    cell: &str,
    arcs: &[Arc],
    corner: &Corner,
) -> Result<(Vec<Written>, Vec<Arc>), String> {
    check_corner(library, file, "library", corner)?;
    let cells: Vec<&Group> = library.groups("cell").filter(|c| c.name() == Some(cell)).collect();
    let found = match cells.as_slice() {
        [] => return Ok((Vec::new(), arcs.to_vec())),
        [one] => *one,
        [_, second, ..] => return Err(format!("{file}:{}: a second cell {cell}", second.line)),
    };

    // gather every timing group of the arcs' related pins
    let mut timings: Vec<(usize, &Group)> = Vec::new();
    for pin in found.groups("pin") {
        let output = pin.name().unwrap_or_default();
        for timing in pin.groups("timing") {
            let related = timing.attr_str("related_pin").unwrap_or_default();
            if !arcs.iter().any(|a| a.related_pin == related) {
                continue;
            }
            let sense = timing.attr_str("timing_sense").unwrap_or_default();
            let shown = format!("{related} -> {output} ({sense})");
            let k = arcs
                .iter()
                .position(|a| a.related_pin == related && a.output == output && a.timing_sense == sense)
                .ok_or_else(|| format!("{file}:{}: timing {shown} of {cell} is no arc of its function", timing.line))?;
            if let Some(when) = timing.attr_item("when") {
                return Err(format!("{file}:{}: timing {shown} has a when, and the gate judges arcs without one", when.line));
            }
            if timings.iter().any(|(other, _)| *other == k) {
                return Err(format!("{file}:{}: a second timing {shown}", timing.line));
            }
            timings.push((k, timing));
        }
    }

    let mut written = Vec::new();
    let mut left_out = Vec::new();
    for (k, arc) in arcs.iter().enumerate() {
        match timings.iter().find(|(other, _)| *other == k) {
            Some((_, timing)) => {
                let tables = timing_tables(timing, file, &label(arc))?;
                written.push(Written { arc: arc.clone(), tables });
            }
            None => left_out.push(arc.clone()),
        }
    }
    Ok((written, left_out))
}

/// The written and left-out arcs that --arc names, all of them without it. An arc that it
/// names and the library leaves out is returned as the error.
pub fn select(written: Vec<Written>, left_out: Vec<Arc>, name: Option<&ArcName>) -> Result<(Vec<Written>, Vec<Arc>), String> {
    let Some(name) = name else {
        return Ok((written, left_out));
    };
    let missing: Vec<String> = left_out.iter().filter(|a| name.matches(a)).map(label).collect();
    if !missing.is_empty() {
        return Err(missing.join(" and no "));
    }
    Ok((written.into_iter().filter(|w| name.matches(&w.arc)).collect(), Vec::new()))
}

/// One table at one point, scaled and simulated (ns)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PointResult {
    pub arc: String,
    pub table: String,
    pub kind: String,
    pub place: String,
    pub slew: f64,
    pub load: f64,
    pub scaled: f64,
    pub simulated: f64,
    pub error_pct: f64,
    pub error_ps: f64,
    pub times_bound: f64,
    pub holds: bool,
}

impl PointResult {
    pub fn judge(point: &GatePoint, comparison: &Comparison, limits: &Limits) -> Result<PointResult, String> {
        let place = format!("slew {} and load {}", point.slew.describe(), point.load.describe());
        PointResult::judge_at(point.kind, place, comparison, limits)
    }

    pub fn judge_at(kind: Kind, place: String, comparison: &Comparison, limits: &Limits) -> Result<PointResult, String> {
        let c = comparison;
        if !(c.scaled.is_finite() && c.simulated.is_finite()) {
            return Err(format!(
                "scale gate: {} {} at {} ns and {} pF: scaled {:e} ns against {:e} ns simulated is not a finite pair",
                c.arc, c.table, c.slew, c.load, c.scaled, c.simulated
            ));
        }
        Ok(PointResult {
            arc: c.arc.clone(),
            table: c.table.clone(),
            kind: kind.name().into(),
            place,
            slew: c.slew,
            load: c.load,
            scaled: c.scaled,
            simulated: c.simulated,
            error_pct: c.error_pct(),
            error_ps: c.error_ps(),
            times_bound: c.times_bound(limits),
            holds: c.holds(limits),
        })
    }

    pub fn describe(&self, corner: &str) -> String {
        format!(
            "{} {} at {corner}, {} at {}, {} ns and {} pF: {:.2} ps scaled against {:.2} ps in ngspice ({:+.2} %, {:+.2} ps, {:.2} times the bound)",
            self.arc,
            self.table,
            self.kind,
            self.place,
            self.slew,
            self.load,
            self.scaled * 1e3,
            self.simulated * 1e3,
            self.error_pct,
            self.error_ps,
            self.times_bound
        )
    }
}

/// Point furthest outside the bound, or nearest to it when all hold; the first of a tie
pub fn worst<'a>(points: impl IntoIterator<Item = &'a PointResult>) -> Option<&'a PointResult> {
    let mut found: Option<&PointResult> = None;
    for point in points {
        if found.is_none_or(|f| point.times_bound > f.times_bound) {
            found = Some(point);
        }
    }
    found
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Report {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub library: String,
    pub bound_pct: f64,
    pub bound_ps: f64,
    /// pass, miss, or nothing to judge when the library leaves out every arc of the pin
    pub verdict: String,
    pub arcs_judged: usize,
    pub left_out: Vec<String>,
    pub transients: usize,
    pub cached: usize,
    pub point: Vec<PointResult>,
}

impl Report {
    pub fn read(path: &Path) -> Result<Report, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.to_string().trim_end()))
    }

    /// The report as TOML, with a first line naming the command
    pub fn to_text(&self) -> Result<String, String> {
        let text = toml::to_string(self).map_err(|e| format!("report of {} at {}: {e}", self.cell, self.corner))?;
        Ok(format!(
            "# Written by lastcorner gate --cell {} --pin {} --corner {} from direct ngspice runs\n{text}",
            self.cell, self.pin, self.corner
        ))
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        write_atomic(path, &self.to_text()?)
    }

    pub fn misses(&self) -> Vec<&PointResult> {
        self.point.iter().filter(|p| !p.holds).collect()
    }

    /// One line for each arc and table, and a last line with the verdict and the runs
    pub fn summary(&self) -> String {
        let mut lines = Vec::new();
        let mut tables: Vec<(&str, &str)> = Vec::new();
        for p in &self.point {
            if !tables.contains(&(p.arc.as_str(), p.table.as_str())) {
                tables.push((&p.arc, &p.table));
            }
        }
        for (arc, table) in &tables {
            let points: Vec<&PointResult> = self.point.iter().filter(|p| p.arc == *arc && p.table == *table).collect();
            let within = points.iter().filter(|p| p.holds).count();
            if let Some(w) = worst(points.iter().copied()) {
                lines.push(format!(
                    "{} {arc} {table} at {}: {within} of {} points within {} % or {} ps; worst {:+.2} % ({:+.2} ps, {:.2} times the bound) at {} ns and {} pF",
                    self.cell,
                    self.corner,
                    points.len(),
                    self.bound_pct,
                    self.bound_ps,
                    w.error_pct,
                    w.error_ps,
                    w.times_bound,
                    w.slew,
                    w.load
                ));
            }
        }
        for p in self.point.iter().filter(|p| p.kind == Kind::Row.name()) {
            lines.push(format!(
                "row {} {} {} at {}, {} ns and {} pF: {:.2} ps against {:.2} ps ({:+.2} %, {:.2} times the bound), {}",
                p.place,
                p.arc,
                p.table,
                self.corner,
                p.slew,
                p.load,
                p.scaled * 1e3,
                p.simulated * 1e3,
                p.error_pct,
                p.times_bound,
                if p.holds { "holds" } else { "misses" }
            ));
        }
        for arc in &self.left_out {
            lines.push(format!("{} {arc} at {}: left out of {}, nothing to judge", self.cell, self.corner, self.library));
        }
        if self.arcs_judged == 0 {
            lines.push(format!(
                "nothing to judge at {}: {} leaves out every arc of pin {}, and signoff/pending lists the arcs left out; {} transients run",
                self.corner, self.library, self.pin, self.transients
            ));
            return lines.join("\n");
        }
        lines.push(format!(
            "{} at {}: {} of {} table points outside {} % or {} ps on {}; {} transients run, {} points from the cache",
            self.verdict,
            self.corner,
            self.misses().len(),
            self.point.len(),
            self.bound_pct,
            self.bound_ps,
            count(self.arcs_judged, "arc"),
            self.transients,
            self.cached
        ));
        lines.join("\n")
    }

    /// Ok when every point holds or nothing was judged, else the failure with every missed point
    pub fn failure(&self) -> Option<String> {
        let misses = self.misses();
        if misses.is_empty() {
            return None;
        }
        let mut lines: Vec<String> = misses.iter().map(|p| format!("scale gate miss: {} {}", self.cell, p.describe(&self.corner))).collect();
        let worst = worst(misses.iter().copied()).expect("misses are not empty");
        lines.push(format!(
            "scale gate failed: {} of {} points of {} at {} miss {} % or {} ps in {}; the worst is {}",
            misses.len(),
            self.point.len(),
            self.cell,
            self.corner,
            self.bound_pct,
            self.bound_ps,
            self.library,
            worst.describe(&self.corner)
        ));
        Some(lines.join("\n"))
    }
}

/// A count with its noun, in the plural unless it is one
pub fn count(n: usize, noun: &str) -> String {
    if n == 1 {
        format!("1 {noun}")
    } else {
        format!("{n} {noun}s")
    }
}

/// Read and check every input, then simulate the gate's points of every written arc of the pin
/// at each corner in turn, on one bench that moves from corner to corner
pub fn run(job: &Job) -> Result<Vec<Report>, String> {
    let limits = Limits::read(&job.limits)?;
    let KitPin { header, view, arcs, .. } = kit_pin(&job.kit_lib, &job.cell, &job.pin)?;

    // pick the arc and table asked for
    let name = match &job.arc {
        Some(text) => {
            let name = ArcName::parse(text)?;
            if name.related_pin != job.pin {
                return Err(format!("--arc {text} does not start at --pin {}", job.pin));
            }
            if !arcs.iter().any(|a| name.matches(a)) {
                let all: Vec<String> = arcs.iter().map(label).collect();
                return Err(format!("--arc {text} is no arc of {}, whose arcs of pin {} are {}", job.cell, job.pin, all.join(", ")));
            }
            Some(name)
        }
        None => None,
    };
    let tables: Vec<&str> = match &job.table {
        Some(table) => vec![*TABLES
            .iter()
            .find(|t| **t == table)
            .ok_or_else(|| format!("--table {table} is none of {}", TABLES.join(", ")))?],
        None => TABLES.to_vec(),
    };

    // read the written arcs of every corner before any run
    let mut libraries = Vec::new();
    for target in &job.targets {
        let corner = Corner::resolve(&job.limits, &target.corner)?;
        let file = target.lib.display().to_string();
        let library = liberty::read_own(&target.lib)?;
        let (written, left_out) = written_arcs(&library, &file, &job.cell, &arcs, &corner)?;
        let (written, left_out) = select(written, left_out, name.as_ref())
            .map_err(|missing| format!("scale gate: {file} holds no {missing} of {} at {}, so the arc asked for cannot be judged", job.cell, corner.name))?;

        // rows of this cell, pin and corner, each on an arc that the library holds
        let mut rows = Vec::new();
        for row in job.rows.iter().filter(|r| r.cell == job.cell && r.corner == corner.name) {
            let row_arc = ArcName::parse(&row.arc).map_err(|e| format!("{}: {e}", row.place))?;
            if row_arc.related_pin != job.pin {
                continue;
            }
            let k = written.iter().position(|w| row_arc.matches(&w.arc)).ok_or_else(|| {
                format!("scale gate: {}: {file} holds no {} of {} at {}, so the row cannot be judged", row.place, row.arc, job.cell, corner.name)
            })?;
            rows.push((k, row.clone()));
        }
        libraries.push((corner, file, written, left_out, rows));
    }

    // open the extracted cell on the characteriser's bench
    let first = &libraries.first().ok_or("the gate needs one corner at least")?.0;
    let (subckt, outputs, mut bench) = open_bench(&job.cell, &job.netlist, &view, first, &header.thresholds, &job.cache)?;

    // judge each corner in turn on the moved bench
    let mut reports = Vec::new();
    for (corner, file, written, left_out, rows) in libraries {
        bench.set_corner(&corner)?;
        let (transients, cached) = (bench.transients, bench.cached);
        let mut results = Vec::new();
        for found in &written {
            let name = label(&found.arc);
            let grid = &found.tables[0];
            let points = gate_points(grid.index_1.len(), grid.index_2.len()).map_err(|e| format!("{file}: {name}: {e}"))?;
            let mut run = ArcRun::new(&mut bench, &found.arc, &subckt, &outputs)?;
            for point in &points {
                let (slew, load) = (point.slew.value(&grid.index_1), point.load.value(&grid.index_2));
                let values = run.values(slew, load).map_err(|e| {
                    format!("scale gate: {} {name} at {}, {slew} ns and {load} pF: the run failed, so the arc cannot be judged: {e}", job.cell, corner.name)
                })?;
                for &table in &tables {
                    let column = TABLES.iter().position(|t| *t == table).expect("a table of TABLES");
                    let comparison = Comparison {
                        arc: name.clone(),
                        table: table.to_string(),
                        slew,
                        load,
                        scaled: table_value(&found.tables[column], point),
                        simulated: values[column],
                    };
                    results.push(PointResult::judge(point, &comparison, &limits)?);
                }
            }
            eprintln!("{} {name} at {}: {}, {} transients run so far", job.cell, corner.name, count(points.len(), "point"), bench.transients);
        }

        // rows, read from the table by interpolation as OpenSTA reads it
        for (k, row) in &rows {
            let found = &written[*k];
            let name = label(&found.arc);
            let mut run = ArcRun::new(&mut bench, &found.arc, &subckt, &outputs)?;
            let values = run.values(row.slew, row.load).map_err(|e| {
                format!("scale gate: {}: {} {name} at {}, {} ns and {} pF: the run failed, so the row cannot be judged: {e}", row.place, job.cell, corner.name, row.slew, row.load)
            })?;
            let column = TABLES.iter().position(|t| *t == row.table).expect("a row's table is one of TABLES");
            let comparison = Comparison {
                arc: name.clone(),
                table: row.table.clone(),
                slew: row.slew,
                load: row.load,
                scaled: found.tables[column].lookup(row.slew, row.load),
                simulated: values[column],
            };
            results.push(PointResult::judge_at(Kind::Row, format!("{} ({})", row.place, row.found), &comparison, &limits)?);
            eprintln!("{} {name} at {}: {}, {} transients run so far", job.cell, corner.name, row.place, bench.transients);
        }

        let verdict = if written.is_empty() {
            "nothing to judge"
        } else if results.iter().all(|p| p.holds) {
            "pass"
        } else {
            "miss"
        };
        reports.push(Report {
            cell: job.cell.clone(),
            pin: job.pin.clone(),
            corner: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            library: file,
            bound_pct: limits.percent,
            bound_ps: limits.picoseconds,
            verdict: verdict.to_string(),
            arcs_judged: written.len(),
            left_out: left_out.iter().map(label).collect(),
            transients: bench.transients - transients,
            cached: bench.cached - cached,
            point: results,
        });
    }
    Ok(reports)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    use crate::characterize::arcs::{Sense, SideState};

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases");
    const INV: &str = "sky130_fd_sc_hd__inv_1";
    const LIMITS: Limits = Limits { percent: 5.0, picoseconds: 2.0 };

    fn inv_arc() -> Arc {
        Arc {
            output: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            side_states: vec![SideState { values: BTreeMap::new(), sense: Sense::Negative }],
        }
    }

    fn places(points: &[GatePoint]) -> Vec<(Place, Place)> {
        points.iter().map(|p| (p.slew, p.load)).collect()
    }

    fn corners_case() -> String {
        std::fs::read_to_string(Path::new(CASES).join("audit/inv_1_tt_n40C_1v60_corners.lib")).unwrap()
    }

    fn read_text(text: &str) -> Result<(Vec<Written>, Vec<Arc>), String> {
        let library = liberty::parse_str(text, "edited.lib").map_err(|e| e.to_string())?;
        liberty::check_numbers(&library, "edited.lib").map_err(|e| e.to_string())?;
        written_arcs(&library, "edited.lib", INV, &[inv_arc()], &Corner::from_name("tt_n40C_1v60").unwrap())
    }

    fn kit_lib() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    fn job(lib: PathBuf, netlist: &str, arc: Option<&str>) -> Job {
        let scratch = std::env::temp_dir().join(format!("lastcorner-gate-{}", std::process::id()));
        Job {
            cell: INV.into(),
            pin: "A".into(),
            netlist: Path::new(env!("CARGO_MANIFEST_DIR")).join(netlist),
            kit_lib: kit_lib(),
            limits: Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lastcorner.limits.toml"),
            targets: vec![Target { corner: "tt_n40C_1v60".into(), lib, out: Some(scratch.join("gate.toml")) }],
            arc: arc.map(str::to_string),
            table: None,
            rows: Vec::new(),
            cache: scratch.join("cache"),
        }
    }

    const ROW: &str = "[[row]]\ncell = \"sky130_fd_sc_hd__inv_1\"\narc = \"A->Y\"\ncorner = \"tt_n40C_1v60\"\ntable = \"cell_fall\"\nslew = 0.62\nload = 0.006\nfound = \"a case\"\n";

    #[test]
    fn rows_read_with_their_lines() {
        eprintln!("a rows file reads, each row named by its line, and a bad row fails with its line");
        let rows = Row::read(&write_case("rows.toml", &format!("# cases\n\n{ROW}\n{}", ROW.replace("0.62", "0.3")))).unwrap();
        assert_eq!(rows.len(), 2);
        assert!(rows[0].place.ends_with("rows.toml:3") && rows[1].place.ends_with("rows.toml:12"), "{:?}", rows);
        assert_eq!((rows[1].slew, rows[1].load), (0.3, 0.006));

        let second = |row: String| format!("{ROW}\n{row}");
        let cases = [
            ("table", second(ROW.replace("cell_fall", "cell_fall_3d")), "rows.toml:10: table cell_fall_3d is none of"),
            ("slew", second(ROW.replace("0.62", "-0.62")), "rows.toml:10: slew -0.62 ns"),
            ("load", second(ROW.replace("0.006", "0")), "rows.toml:10: slew 0.62 ns and load 0 pF"),
            ("arc", second(ROW.replace("A->Y", "A-Y")), "rows.toml:10: --arc \"A-Y\""),
            ("corner", second(ROW.replace("tt_n40C_1v60", "nokit_025C_1v80")), "rows.toml:10:"),
            ("garbled", second(ROW.replace("slew = 0.62", "slew = 0.6x2")), "rows.toml:15"),
            ("unknown key", second(ROW.replace("found", "seen")), "unknown field"),
            ("missing key", second(ROW.replace("found = \"a case\"\n", "")), "missing field"),
        ];
        for (what, text, expected) in cases {
            let error = Row::read(&write_case("rows.toml", &text)).unwrap_err();
            eprintln!("  {what}: {error}");
            assert!(error.contains(expected), "{what}: {error}");
        }
        let error = Row::read(&Path::new(CASES).join("gate/missing.toml")).unwrap_err();
        assert!(error.contains("missing.toml"), "{error}");
    }

    #[test]
    fn a_row_on_a_left_out_arc_fails_before_any_run() {
        eprintln!("a row whose arc the library leaves out at its corner cannot be judged, and stops the gate");
        let netlist = "tests/fixtures/stages/sky130_fd_sc_hd__inv_1.spice";
        let left_out = write_case("row_left_out.lib", &corners_case().replace(INV, "sky130_fd_sc_hd__buf_1"));
        let mut job = job(left_out, netlist, None);
        job.cache = std::env::temp_dir().join(format!("lastcorner-gate-row-{}", std::process::id()));
        job.rows = Row::read(&write_case("rows.toml", ROW)).unwrap();
        let error = run(&job).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("rows.toml:1") && error.contains("holds no A->Y") && error.contains("the row cannot be judged"), "{error}");
        assert!(!job.cache.exists(), "no bench was opened");

        // a row of another corner or pin is left to the job that judges it
        job.rows[0].corner = "tt_n40C_1v95".into();
        assert_eq!(run(&job).unwrap()[0].verdict, "nothing to judge");
    }

    fn write_case(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("lastcorner-gate-cases-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn thirteen_points_on_wide_grids() {
        eprintln!("13 distinct points on 3 by 3, 4 by 5 and 10 by 17 grids");
        use Place::{Middle, Point};
        for (rows, columns) in [(3, 3), (4, 5), (5, 4), (10, 17)] {
            let points = gate_points(rows, columns).unwrap();
            eprintln!("  {rows} by {columns}: {} points", points.len());
            assert_eq!(points.len(), 13, "{rows} by {columns}");
            let kinds = |kind| points.iter().filter(|p| p.kind == kind).count();
            assert_eq!((kinds(Kind::Corner), kinds(Kind::Centre), kinds(Kind::NextToCorner)), (4, 1, 8));
        }

        // the first corner and the points next to it, and the centre of an even and an odd axis
        let points = gate_points(4, 5).unwrap();
        assert_eq!(
            places(&points),
            [
                (Point(0), Point(0)),
                (Point(0), Point(4)),
                (Point(3), Point(0)),
                (Point(3), Point(4)),
                (Middle(1), Point(2)),
                (Middle(0), Point(0)),
                (Point(0), Middle(0)),
                (Middle(0), Point(4)),
                (Point(0), Middle(3)),
                (Middle(2), Point(0)),
                (Point(3), Middle(0)),
                (Middle(2), Point(4)),
                (Point(3), Middle(3)),
            ]
        );
        assert_eq!(axis_places(4).unwrap().centre, Middle(1));
        assert_eq!(axis_places(5).unwrap().centre, Point(2));
        assert_eq!(axis_places(2).unwrap().centre, Middle(0));
    }

    #[test]
    fn short_axes_count_a_point_once() {
        eprintln!("a 2-point axis has one interval, so the points next to both of its ends are one point");
        use Place::{Middle, Point};
        for (rows, columns, count) in [(2, 2, 9), (2, 3, 11), (3, 2, 11), (2, 10, 11), (1, 1, 1), (1, 4, 5), (1, 2, 3)] {
            let points = gate_points(rows, columns).unwrap();
            let mut seen = places(&points);
            seen.sort();
            seen.dedup();
            eprintln!("  {rows} by {columns}: {} points", points.len());
            assert_eq!((points.len(), seen.len()), (count, count), "{rows} by {columns}");
        }

        // on 2 by 2 the middle of the slew axis stands next to the first and the last slew once each load
        let points = gate_points(2, 2).unwrap();
        assert_eq!(
            places(&points),
            [
                (Point(0), Point(0)),
                (Point(0), Point(1)),
                (Point(1), Point(0)),
                (Point(1), Point(1)),
                (Middle(0), Middle(0)),
                (Middle(0), Point(0)),
                (Point(0), Middle(0)),
                (Middle(0), Point(1)),
                (Point(1), Middle(0)),
            ]
        );

        // a single entry is its own corner and centre
        let single = gate_points(1, 1).unwrap();
        assert_eq!((single[0].kind, single[0].slew, single[0].load), (Kind::Corner, Point(0), Point(0)));
        assert!(gate_points(0, 3).unwrap_err().contains("index_1"));
        assert!(gate_points(3, 0).unwrap_err().contains("index_2"));
    }

    #[test]
    fn values_off_the_grid_are_the_bilinear_lookup() {
        eprintln!("grid entries as written, middles by bilinear interpolation in both axes and in the last interval");
        let table = Table {
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![0.011, 0.023, 0.17], vec![0.052, 0.067, 0.21], vec![0.31, 0.36, 0.59]],
        };
        let points = gate_points(3, 3).unwrap();
        let at = |slew, load| points.iter().find(|p| (p.slew, p.load) == (slew, load)).unwrap();
        use Place::{Middle, Point};
        let cases = [
            (Point(2), Point(2), 0.59),
            (Point(1), Point(1), 0.067),
            (Middle(0), Point(0), (0.011 + 0.052) / 2.0),
            (Point(2), Middle(1), (0.36 + 0.59) / 2.0),
            (Middle(1), Point(2), (0.21 + 0.59) / 2.0),
        ];
        for (slew, load, expected) in cases {
            let found = table_value(&table, at(slew, load));
            eprintln!("  {slew:?} {load:?}: {found}");
            assert!((found - expected).abs() < 1e-12, "{slew:?} {load:?}: {found} against {expected}");
        }

        // the middle of the last interval of both axes, which no rule of the gate picks on a 3 by 3 grid
        let corner = GatePoint { kind: Kind::Centre, slew: Middle(1), load: Middle(1) };
        let expected = (0.067 + 0.21 + 0.36 + 0.59) / 4.0;
        assert!((table_value(&table, &corner) - expected).abs() < 1e-12);
        assert_eq!(Middle(1).value(&table.index_1), 0.55);
    }

    fn judged(scaled: f64, simulated: f64) -> PointResult {
        let point = GatePoint { kind: Kind::Corner, slew: Place::Point(0), load: Place::Point(0) };
        let comparison = Comparison { arc: "A -> Y (negative_unate)".into(), table: "cell_rise".into(), slew: 0.01, load: 0.0005, scaled, simulated };
        PointResult::judge(&point, &comparison, &LIMITS).unwrap()
    }

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        eprintln!("entries just inside and just past each bound, above and below the simulated figure");
        for (scaled, simulated, holds) in [
            (1.0499, 1.0, true),
            (1.0501, 1.0, false),
            (0.9501, 1.0, true),
            (0.9499, 1.0, false),
            (0.01199, 0.010, true),
            (0.01201, 0.010, false),
            (0.00801, 0.010, true),
            (0.00799, 0.010, false),
        ] {
            let point = judged(scaled, simulated);
            eprintln!("  {scaled} against {simulated}: {:+.3} %, {:+.3} ps, {:.4} times the bound", point.error_pct, point.error_ps, point.times_bound);
            assert_eq!(point.holds, holds, "{scaled} against {simulated}");
            assert_eq!(point.times_bound <= 1.0, holds, "{scaled} against {simulated}");
        }

        // a figure that is not finite cannot be judged
        let point = GatePoint { kind: Kind::Corner, slew: Place::Point(0), load: Place::Point(0) };
        let comparison = Comparison { arc: "A -> Y".into(), table: "cell_fall".into(), slew: 0.01, load: 0.0005, scaled: 0.1, simulated: f64::NAN };
        let error = PointResult::judge(&point, &comparison, &LIMITS).unwrap_err();
        assert!(error.contains("scale gate") && error.contains("not a finite pair"), "{error}");
    }

    fn report(points: Vec<PointResult>) -> Report {
        Report {
            cell: INV.into(),
            pin: "A".into(),
            corner: "tt_n40C_1v95".into(),
            vdd: 1.95,
            temp: -40.0,
            library: "lastcorner__tt_n40C_1v95.lib".into(),
            bound_pct: 5.0,
            bound_ps: 2.0,
            verdict: if points.iter().all(|p| p.holds) { "pass" } else { "miss" }.into(),
            arcs_judged: 1,
            left_out: Vec::new(),
            transients: 26,
            cached: 0,
            point: points,
        }
    }

    #[test]
    fn worst_miss_in_both_orders() {
        eprintln!("two unequal misses and a point that holds, in both orders");
        let small = judged(1.06, 1.0);
        let large = judged(1.12, 1.0);
        let within = judged(1.01, 1.0);
        for points in [vec![small.clone(), large.clone(), within.clone()], vec![within.clone(), large.clone(), small.clone()]] {
            assert_eq!(worst(&points).unwrap().scaled, 1.12);
            let failure = report(points).failure().unwrap();
            eprintln!("{failure}");
            let last = failure.lines().last().unwrap();
            assert!(last.contains("scale gate failed: 2 of 3 points"), "{last}");
            assert!(last.contains("1120.00 ps scaled against 1000.00 ps in ngspice (+12.00 %, +120.00 ps, 2.40 times the bound)"), "{last}");
            assert_eq!(failure.lines().filter(|l| l.starts_with("scale gate miss: ")).count(), 2);
        }

        // a tie keeps the first, and points that all hold give no failure
        let twin = PointResult { table: "cell_fall".into(), ..large.clone() };
        assert_eq!(worst(&[large.clone(), twin.clone()]).unwrap().table, "cell_rise");
        assert_eq!(worst(&[twin.clone(), large]).unwrap().table, "cell_fall");
        assert!(report(vec![within.clone(), judged(0.97, 1.0)]).failure().is_none());
        assert!(report(Vec::new()).failure().is_none());
    }

    #[test]
    fn report_reads_back() {
        eprintln!("a report written and read again, and one cut short");
        let written = report(vec![judged(1.06, 1.0), judged(1.01, 1.0)]);
        let path = write_case("report.toml", "");
        written.write(&path).unwrap();
        assert_eq!(Report::read(&path).unwrap(), written);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# Written by lastcorner gate --cell sky130_fd_sc_hd__inv_1 --pin A --corner tt_n40C_1v95"));
        let cut = write_case("cut.toml", &text[..text.len() / 2]);
        let error = Report::read(&cut).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("cut.toml"), "{error}");
    }

    #[test]
    fn arc_names() {
        eprintln!("--arc with and without a sense, and names that are not arcs");
        let name = ArcName::parse("A->Y").unwrap();
        assert_eq!((name.related_pin.as_str(), name.output.as_str(), name.timing_sense.as_deref()), ("A", "Y", None));
        assert!(name.matches(&inv_arc()));
        let name = ArcName::parse("S -> X (positive_unate)").unwrap();
        assert_eq!(name.timing_sense.as_deref(), Some("positive_unate"));
        let name = ArcName::parse("A->Y(positive_unate)").unwrap();
        assert!(!name.matches(&inv_arc()));
        for bad in ["A", "A->", "->Y", "A->Y(", "A->Y()", "A B->Y", "A->Y->Z", "A->Y(negative unate)"] {
            assert!(ArcName::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn written_and_left_out_arcs() {
        eprintln!("an arc in the library, an arc left out, and a library without the cell");
        let text = corners_case();
        let (written, left_out) = read_text(&text).unwrap();
        assert_eq!((written.len(), left_out.len()), (1, 0));
        assert_eq!(written[0].tables.len(), 4);
        assert_eq!((written[0].tables[0].index_1.len(), written[0].tables[0].index_2.len()), (2, 3));

        // the timing group removed from the pin
        let start = text.find("            timing () {").unwrap();
        let end = text[start..].find("\n            }\n").unwrap() + start + "\n            }\n".len();
        let without = format!("{}{}", &text[..start], &text[end..]);
        let (written, left_out) = read_text(&without).unwrap();
        assert_eq!((written.len(), left_out.len()), (0, 1));
        assert_eq!(label(&left_out[0]), "A -> Y (negative_unate)");

        // a corner library that holds other cells only
        let (written, left_out) = read_text(&text.replace(INV, "sky130_fd_sc_hd__buf_1")).unwrap();
        assert_eq!((written.len(), left_out.len()), (0, 1));
    }

    #[test]
    fn arc_of_one_sense_is_picked_beside_the_other() {
        eprintln!("a pin with arcs of both senses: --arc with a sense judges one, an arc left out fails only when it is named");
        let negative = inv_arc();
        let positive = Arc { timing_sense: "positive_unate".into(), ..inv_arc() };
        let text = corners_case();
        let library = liberty::parse_str(&text, "edited.lib").unwrap();
        let arcs = [positive.clone(), negative.clone()];
        let (written, left_out) = written_arcs(&library, "edited.lib", INV, &arcs, &Corner::from_name("tt_n40C_1v60").unwrap()).unwrap();
        assert_eq!((written.len(), left_out.len()), (1, 1));

        // the written sense alone
        let name = ArcName::parse("A->Y(negative_unate)").unwrap();
        let (picked, left) = select(written.clone(), left_out.clone(), Some(&name)).unwrap();
        assert_eq!((picked.len(), left.len()), (1, 0));
        assert_eq!(picked[0].arc, negative);

        // the sense left out, and both senses
        for named in ["A->Y(positive_unate)", "A->Y"] {
            let error = select(written.clone(), left_out.clone(), Some(&ArcName::parse(named).unwrap())).map(|_| ()).unwrap_err();
            eprintln!("  {named}: {error}");
            assert_eq!(error, "A -> Y (positive_unate)");
        }

        // without --arc every arc is kept as it stands
        let (all, left) = select(written, left_out, None).unwrap();
        assert_eq!((all.len(), left.len()), (1, 1));
    }

    #[test]
    fn libraries_that_cannot_be_judged_fail() {
        eprintln!("another corner, a second cell, a timing of no arc, a when, a second timing and a missing table");
        let text = corners_case();
        let cell_start = text.find("    cell (").unwrap();
        let cell = &text[cell_start..text.rfind('}').unwrap()];
        let timing_start = text.find("            timing () {").unwrap();
        let timing_end = text[timing_start..].find("\n            }\n").unwrap() + timing_start + "\n            }\n".len();
        let timing = &text[timing_start..timing_end];
        let cases = [
            ("another corner", text.replace("nom_voltage : 1.6000000000", "nom_voltage : 1.9500000000"), "the library is at 1.95 V and -40 C"),
            ("second cell", format!("{}{cell}}}\n", &text[..text.rfind('}').unwrap()]), "a second cell sky130_fd_sc_hd__inv_1"),
            ("no arc", text.replace("negative_unate", "positive_unate"), "timing A -> Y (positive_unate) of sky130_fd_sc_hd__inv_1 is no arc"),
            ("when", text.replacen("timing_type : \"combinational\";", "timing_type : \"combinational\";\n                when : \"A\";", 1), "has a when"),
            ("second timing", text.replacen(timing, &format!("{timing}{timing}"), 1), "a second timing A -> Y"),
            ("missing table", text.replacen("rise_transition (", "rise_slew (", 1), "has no rise_transition"),
        ];
        for (what, edited, expected) in cases {
            assert_ne!(edited, text, "{what}: the edit did not apply");
            let error = read_text(&edited).map(|_| ()).unwrap_err();
            eprintln!("  {what}: {error}");
            assert!(error.contains(expected), "{what}: {error}");
            assert!(error.starts_with("edited.lib"), "{what}: {error}");
        }
    }

    #[test]
    fn corners_pair_with_libraries_and_reports() {
        eprintln!("corners, libraries and reports paired in order, and counts that differ");
        let names = |n: &[&str]| n.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let paths = |n: &[&str]| n.iter().map(PathBuf::from).collect::<Vec<_>>();
        let targets = Target::pair(names(&["tt_n40C_1v60", "tt_125C_1v95"]), paths(&["a.lib", "b.lib"]), paths(&["a.toml", "b.toml"])).unwrap();
        assert_eq!((targets[1].corner.as_str(), targets[1].lib.as_path()), ("tt_125C_1v95", Path::new("b.lib")));
        assert_eq!(targets[1].out.as_deref(), Some(Path::new("b.toml")));
        let printed = Target::pair(names(&["tt_n40C_1v60", "tt_125C_1v95"]), paths(&["a.lib", "b.lib"]), Vec::new()).unwrap();
        assert!(printed.iter().all(|t| t.out.is_none()));
        for (corners, libs, outs) in [
            (vec!["tt_n40C_1v60"], vec!["a.lib", "b.lib"], vec!["a.toml"]),
            (vec!["tt_n40C_1v60", "tt_125C_1v95"], vec!["a.lib", "b.lib"], vec!["a.toml"]),
            (vec![], vec![], vec![]),
        ] {
            let error = Target::pair(names(&corners), paths(&libs), paths(&outs)).unwrap_err();
            assert!(error.contains("once for each corner"), "{error}");
        }
        let error = Target::pair(names(&["tt_n40C_1v60", "tt_n40C_1v60"]), paths(&["a.lib", "b.lib"]), paths(&["a.toml", "b.toml"])).unwrap_err();
        assert!(error.contains("corner tt_n40C_1v60 is named twice"), "{error}");
    }

    #[test]
    fn a_later_corner_fails_before_any_run() {
        eprintln!("a garbled library or a left-out arc at the second corner stops the gate before the first corner runs");
        let netlist = "tests/fixtures/stages/sky130_fd_sc_hd__inv_1.spice";
        let case = Path::new(CASES).join("audit/inv_1_tt_n40C_1v60_corners.lib");
        let scratch = std::env::temp_dir().join(format!("lastcorner-gate-later-{}", std::process::id()));
        let second = |lib: PathBuf| Target { corner: "tt_n40C_1v60".into(), lib, out: Some(scratch.join("second.toml")) };

        let mut garbled = job(case.clone(), netlist, None);
        garbled.cache = scratch.join("cache");
        garbled.targets[0].corner = "tt_n40C_1v95".into();
        garbled.targets[0].lib = write_case("first_1v95.lib", &corners_case().replace("nom_voltage : 1.6000000000", "nom_voltage : 1.9500000000"));
        garbled.targets.push(second(Path::new(CASES).join("audit/garbled.lib")));
        let error = run(&garbled).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("garbled.lib:16:"), "{error}");
        assert!(!garbled.cache.exists(), "no bench was opened");

        let mut left_out = job(case, netlist, Some("A->Y"));
        left_out.targets[0].corner = "tt_n40C_1v95".into();
        left_out.targets[0].lib = garbled.targets[0].lib.clone();
        left_out.targets.push(second(write_case("second.lib", &corners_case().replace(INV, "sky130_fd_sc_hd__buf_1"))));
        let error = run(&left_out).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("second.lib holds no A -> Y") && error.contains("at tt_n40C_1v60"), "{error}");
    }

    #[test]
    fn bad_inputs_fail_before_any_run() {
        eprintln!("a garbled library, a missing library, a missing netlist, an arc the library leaves out, an unknown arc or table");
        let netlist = "tests/fixtures/stages/sky130_fd_sc_hd__inv_1.spice";
        let case = Path::new(CASES).join("audit/inv_1_tt_n40C_1v60_corners.lib");

        let error = run(&job(Path::new(CASES).join("audit/garbled.lib"), netlist, None)).map(|_| ()).unwrap_err();
        eprintln!("  garbled: {error}");
        assert!(error.contains("garbled.lib:16:"), "{error}");

        let error = run(&job(Path::new(CASES).join("audit/missing.lib"), netlist, None)).map(|_| ()).unwrap_err();
        eprintln!("  missing library: {error}");
        assert!(error.contains("missing.lib"), "{error}");

        let error = run(&job(case.clone(), "tests/fixtures/stages/missing.spice", None)).map(|_| ()).unwrap_err();
        eprintln!("  missing netlist: {error}");
        assert!(error.contains("missing.spice"), "{error}");

        let text = corners_case();
        let left_out = write_case("left_out.lib", &text.replace(INV, "sky130_fd_sc_hd__buf_1"));
        let error = run(&job(left_out.clone(), netlist, Some("A->Y"))).map(|_| ()).unwrap_err();
        eprintln!("  left out: {error}");
        assert!(error.contains("scale gate") && error.contains("holds no A -> Y (negative_unate)"), "{error}");

        let error = run(&job(case.clone(), netlist, Some("B->Y"))).map(|_| ()).unwrap_err();
        eprintln!("  other pin: {error}");
        assert!(error.contains("does not start at --pin A"), "{error}");
        let error = run(&job(case.clone(), netlist, Some("A->X"))).map(|_| ()).unwrap_err();
        eprintln!("  no arc: {error}");
        assert!(error.contains("is no arc of sky130_fd_sc_hd__inv_1"), "{error}");
        let mut bad_table = job(case.clone(), netlist, Some("A->Y"));
        bad_table.table = Some("cell_rise_3d".into());
        let error = run(&bad_table).map(|_| ()).unwrap_err();
        assert!(error.contains("--table cell_rise_3d is none of"), "{error}");

        // without --arc a pin left out has nothing to judge, and no run is made
        let reports = run(&job(left_out, netlist, None)).unwrap();
        assert_eq!(reports.len(), 1);
        let report = &reports[0];
        eprintln!("{}", report.summary());
        assert!(report.summary().lines().last().unwrap().starts_with("nothing to judge at tt_n40C_1v60: "));
        assert_eq!((report.verdict.as_str(), report.point.len(), report.transients), ("nothing to judge", 0, 0));
        assert_eq!(report.left_out, ["A -> Y (negative_unate)"]);
        assert!(report.failure().is_none());
    }
}
