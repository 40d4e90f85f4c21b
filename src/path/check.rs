// Timed path against ngspice, and its worst temperature

use std::path::PathBuf;

use super::spice::Run;
use super::sta::Timed;
use super::BOUND_PCT;
use crate::corner::worst::{worst_temperatures, TIE_PS};
use crate::scale::audit::written::{split_arc, Verdicts, WRITTEN_LEVEL};

/// One cell of the path in both tools
#[derive(Debug, Clone, PartialEq)]
pub struct CellDelay {
    pub instance: String,
    pub cell: String,
    pub arc: String,
    /// Edge of the cell's output
    pub edge: String,
    pub sta_ns: f64,
    pub spice_ns: f64,
}

/// One corner and input edge in both tools
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub input: String,
    pub output: String,
    pub sta_ns: f64,
    pub spice_ns: f64,
    pub cells: Vec<CellDelay>,
}

impl Point {
    /// OpenSTA against ngspice (%)
    pub fn error_pct(&self) -> f64 {
        (self.sta_ns - self.spice_ns) / self.spice_ns * 100.0
    }

    pub fn holds(&self) -> bool {
        self.error_pct().abs() <= BOUND_PCT
    }
}

/// The worst temperatures of one supply and input edge in both tools
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub vdd: f64,
    pub input: String,
    /// Temperature, OpenSTA delay and ngspice delay (ns), coolest first
    pub delays: Vec<(f64, f64, f64)>,
    pub sta: Vec<f64>,
    pub spice: Vec<f64>,
}

impl Worst {
    pub fn agrees(&self) -> bool {
        sets_agree(&self.sta, &self.spice)
    }
}

/// Two sets of worst temperatures agree when they share one
pub fn sets_agree(first: &[f64], second: &[f64]) -> bool {
    first.iter().any(|a| second.iter().any(|b| a == b))
}

/// Pair each ngspice run with the OpenSTA path of its corner and input edge
pub fn pair(runs: &[Run], timed: &[Timed]) -> Result<Vec<Point>, String> {
    let mut points = Vec::new();
    for run in runs {
        let matching: Vec<&Timed> = timed.iter().filter(|t| t.corner == run.corner && t.input == run.input).collect();
        let [path] = matching.as_slice() else {
            return Err(format!("{} {} input: {} OpenSTA paths against one ngspice run", run.corner, run.input, matching.len()));
        };
        if path.output != run.output {
            return Err(format!(
                "{} {} input: OpenSTA's path ends on a {} output and ngspice's on a {} output",
                run.corner, run.input, path.output, run.output
            ));
        }
        points.push(Point {
            corner: run.corner.clone(),
            vdd: run.vdd,
            temp: run.temp,
            input: run.input.clone(),
            output: run.output.clone(),
            sta_ns: path.arrival_ns,
            spice_ns: run.delay_ns,
            cells: cell_delays(run, path)?,
        });
    }
    if let Some(stray) = timed.iter().find(|t| !runs.iter().any(|r| r.corner == t.corner && r.input == t.input)) {
        return Err(format!("{} {} input: OpenSTA timed a path that ngspice did not run", stray.corner, stray.input));
    }
    if points.is_empty() {
        return Err("path: no corner to compare".to_string());
    }
    Ok(points)
}

/// Each cell's delay: OpenSTA's from its output row, ngspice's between the arrivals at its input and output.
/// A path that OpenSTA reports without cells is paired on its whole delay only.
fn cell_delays(run: &Run, path: &Timed) -> Result<Vec<CellDelay>, String> {
    let mut cells = Vec::new();
    for pair in path.row.windows(2) {
        let (input, output) = (&pair[0], &pair[1]);
        let (Some((instance, pin)), Some((out_instance, out_pin))) = (input.pin.split_once('/'), output.pin.split_once('/')) else {
            continue;
        };
        if instance != out_instance {
            continue;
        }
        cells.push(CellDelay {
            instance: instance.to_string(),
            cell: output.cell.clone(),
            arc: format!("{pin} -> {out_pin}"),
            edge: output.edge.clone(),
            sta_ns: output.delay_ns,
            spice_ns: 0.0,
        });
    }
    if cells.is_empty() {
        return Ok(cells);
    }
    if cells.len() != run.arrival_ns.len() {
        return Err(format!(
            "{} {} input: OpenSTA's path crosses {} cells and ngspice measured {}",
            run.corner,
            run.input,
            cells.len(),
            run.arrival_ns.len()
        ));
    }
    let mut before = 0.0;
    for (cell, arrival) in cells.iter_mut().zip(&run.arrival_ns) {
        cell.spice_ns = arrival - before;
        before = *arrival;
    }
    Ok(cells)
}

/// The cell whose delays differ most between the two tools, the first of equals
pub fn largest_difference(cells: &[CellDelay]) -> Option<&CellDelay> {
    let mut largest: Option<&CellDelay> = None;
    for cell in cells {
        let difference = (cell.sta_ns - cell.spice_ns).abs();
        if largest.is_none_or(|found| difference > (found.sta_ns - found.spice_ns).abs()) {
            largest = Some(cell);
        }
    }
    largest
}

/// The worst temperatures of every supply with two temperatures or more, for each input edge
pub fn worst(points: &[Point]) -> Result<Vec<Worst>, String> {
    let mut supplies: Vec<f64> = points.iter().map(|p| p.vdd).collect();
    supplies.sort_by(f64::total_cmp);
    supplies.dedup();
    let mut found = Vec::new();
    for vdd in supplies {
        for input in ["rise", "fall"] {
            let mut delays: Vec<(f64, f64, f64)> =
                points.iter().filter(|p| p.vdd == vdd && p.input == input).map(|p| (p.temp, p.sta_ns, p.spice_ns)).collect();
            delays.sort_by(|a, b| a.0.total_cmp(&b.0));
            if delays.windows(2).any(|pair| pair[0].0 == pair[1].0) {
                return Err(format!("path: two runs at {vdd} V and one temperature for a {input} input"));
            }
            if delays.len() < 2 {
                continue;
            }
            let sta = worst_temperatures(&delays.iter().map(|d| (d.0, d.1)).collect::<Vec<_>>())?;
            let spice = worst_temperatures(&delays.iter().map(|d| (d.0, d.2)).collect::<Vec<_>>())?;
            found.push(Worst { vdd, input: input.to_string(), delays, sta, spice });
        }
    }
    if found.is_empty() {
        return Err("path: no supply has two temperatures, so no worst temperature is found".to_string());
    }
    Ok(found)
}

/// A path arc that the written library of a corner leaves out
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub times_bound: f64,
}

/// Cell, related pin and output of each cell on a timed path
pub fn path_arcs(path: &Timed) -> Result<Vec<(String, String, String)>, String> {
    let mut arcs = Vec::new();
    for pair in path.row.windows(2) {
        let (input, output) = (&pair[0], &pair[1]);
        let (Some((instance, pin)), Some((out_instance, out_pin))) = (input.pin.split_once('/'), output.pin.split_once('/')) else {
            continue;
        };
        if instance == out_instance && input.cell == output.cell {
            arcs.push((output.cell.clone(), pin.to_string(), out_pin.to_string()));
        }
    }
    if arcs.is_empty() {
        return Err(format!("{} {} input: the path crosses no cell", path.corner, path.input));
    }
    Ok(arcs)
}

/// The path arcs whose level-2 verdict missed, at every corner with verdicts
pub fn left_out(timed: &[Timed], verdicts: &Verdicts, calibration: &str) -> Result<Vec<LeftOut>, String> {
    let mut found: Vec<LeftOut> = Vec::new();
    for path in timed.iter().filter(|t| t.corner != calibration) {
        for (cell, pin, output) in path_arcs(path)? {
            let entries: Vec<_> = verdicts
                .at(&path.corner, WRITTEN_LEVEL)
                .filter(|e| {
                    e.verdict.cell == cell
                        && split_arc(&e.verdict.arc).is_ok_and(|(related, out, _)| related == pin && out == output)
                })
                .collect();
            if entries.is_empty() {
                return Err(format!(
                    "{}: no level-{WRITTEN_LEVEL} verdict of {cell} {pin} -> {output} at {}, so the written library's arcs are unknown",
                    verdicts.file, path.corner
                ));
            }
            for entry in entries.into_iter().filter(|e| e.verdict.verdict != "pass") {
                let verdict = &entry.verdict;
                if found.iter().any(|l| l.corner == path.corner && l.cell == cell && l.arc == verdict.arc) {
                    continue;
                }
                found.push(LeftOut {
                    corner: path.corner.clone(),
                    cell: cell.clone(),
                    arc: verdict.arc.clone(),
                    table: verdict.worst_table.clone(),
                    slew_ns: verdict.worst_slew,
                    load_pf: verdict.worst_load,
                    times_bound: verdict.worst_times_bound,
                });
            }
        }
    }
    Ok(found)
}

pub struct Job {
    pub spice: PathBuf,
    pub sta: PathBuf,
    pub verdicts: PathBuf,
    pub calibration: String,
    pub out: PathBuf,
}

/// The report, and the misses that fail the check
pub struct Outcome {
    pub report: String,
    pub misses: Vec<String>,
}

fn ps(ns: f64) -> String {
    format!("{:.2}", ns * 1e3)
}

fn temperatures(list: &[f64]) -> String {
    list.iter().map(|t| format!("{t} C")).collect::<Vec<_>>().join(" and ")
}

/// Judge every point and supply, and write the report
pub fn judge(runs: &[Run], timed: &[Timed], verdicts: &Verdicts, calibration: &str) -> Result<Outcome, String> {
    let points = pair(runs, timed)?;
    let worst = worst(&points)?;
    let left = left_out(timed, verdicts, calibration)?;
    let mut misses = Vec::new();
    let mut text = vec![
        "# Timed path".to_string(),
        String::new(),
        format!(
            "The ten-cell chain of tests/cases/path/chain.v, driven by an 800 ps full-swing ramp, as timed by OpenSTA (tcl/path.tcl) and simulated by ngspice (decks/path.sp). At each scaled corner OpenSTA reads the whole level-2 output, and at {calibration} the calibration library. Each delay must lie within {BOUND_PCT} % of ngspice's, and at each supply and input edge the worst temperature from OpenSTA must be one of ngspice's. Two temperatures whose delays lie within {TIE_PS} ps of each other are both worst."
        ),
        String::new(),
        "| corner | input | output | OpenSTA (ps) | ngspice (ps) | error | within 10 % |".to_string(),
        "|---|---|---|---|---|---|---|".to_string(),
    ];
    for point in &points {
        let holds = point.holds();
        if !holds {
            misses.push(format!(
                "{} {} input: OpenSTA {} ps against ngspice {} ps, {:+.2} %",
                point.corner,
                point.input,
                ps(point.sta_ns),
                ps(point.spice_ns),
                point.error_pct()
            ));
        }
        text.push(format!(
            "| {} | {} | {} | {} | {} | {:+.2} % | {} |",
            point.corner,
            point.input,
            point.output,
            ps(point.sta_ns),
            ps(point.spice_ns),
            point.error_pct(),
            if holds { "yes" } else { "no" }
        ));
    }

    // worst temperature of each supply and edge
    text.extend([
        String::new(),
        "## Worst temperature".to_string(),
        String::new(),
        "| supply | input | OpenSTA (ps) | ngspice (ps) | worst in OpenSTA | worst in ngspice | agree |".to_string(),
        "|---|---|---|---|---|---|---|".to_string(),
    ]);
    for found in &worst {
        let list = |pick: fn(&(f64, f64, f64)) -> f64| {
            found.delays.iter().map(|d| format!("{} at {} C", ps(pick(d)), d.0)).collect::<Vec<_>>().join(", ")
        };
        let agrees = found.agrees();
        if !agrees {
            misses.push(format!(
                "{} V {} input: the worst temperature is {} in OpenSTA and {} in ngspice",
                found.vdd,
                found.input,
                temperatures(&found.sta),
                temperatures(&found.spice)
            ));
        }
        text.push(format!(
            "| {} V | {} | {} | {} | {} | {} | {} |",
            found.vdd,
            found.input,
            list(|d| d.1),
            list(|d| d.2),
            temperatures(&found.sta),
            temperatures(&found.spice),
            if agrees { "yes" } else { "no" }
        ));
    }

    // cell delays: every cell at the calibration corner, the largest difference elsewhere
    text.extend([
        String::new(),
        "## Cell delays".to_string(),
        String::new(),
        "A cell's delay in ngspice runs from the 50 % crossing of its input net to that of its output net, and in OpenSTA it is the cell's row of the path report. The figures are for reading only, and no bound applies to them.".to_string(),
    ]);
    for point in points.iter().filter(|p| p.corner == calibration && !p.cells.is_empty()) {
        text.extend([
            String::new(),
            format!("{} input at {}:", point.input, point.corner),
            String::new(),
            "| instance | cell | arc | output | OpenSTA (ps) | ngspice (ps) | difference (ps) |".to_string(),
            "|---|---|---|---|---|---|---|".to_string(),
        ]);
        for cell in &point.cells {
            text.push(format!(
                "| {} | {} | {} | {} | {} | {} | {:+.2} |",
                cell.instance,
                cell.cell,
                cell.arc,
                cell.edge,
                ps(cell.sta_ns),
                ps(cell.spice_ns),
                (cell.sta_ns - cell.spice_ns) * 1e3
            ));
        }
    }
    text.extend([
        String::new(),
        "The cell with the largest difference at each corner and input edge:".to_string(),
        String::new(),
        "| corner | input | instance | cell | arc | OpenSTA (ps) | ngspice (ps) | difference (ps) |".to_string(),
        "|---|---|---|---|---|---|---|---|".to_string(),
    ]);
    for point in &points {
        if let Some(cell) = largest_difference(&point.cells) {
            text.push(format!(
                "| {} | {} | {} | {} | {} | {} | {} | {:+.2} |",
                point.corner,
                point.input,
                cell.instance,
                cell.cell,
                cell.arc,
                ps(cell.sta_ns),
                ps(cell.spice_ns),
                (cell.sta_ns - cell.spice_ns) * 1e3
            ));
        }
    }

    // path arcs that the written libraries leave out
    text.extend([String::new(), "## Path arcs left out of the written libraries".to_string(), String::new()]);
    if left.is_empty() {
        text.push("The written library of every corner holds every path arc.".to_string());
    } else {
        text.push(format!(
            "OpenSTA times these arcs from the whole level-2 output, although the verdicts in {} (commit {}) leave them out of the written library of their corner.",
            verdicts.file, verdicts.commit
        ));
        text.extend([
            String::new(),
            "| corner | cell | arc | worst table | slew (ns) | load (fF) | times the bound |".to_string(),
            "|---|---|---|---|---|---|---|".to_string(),
        ]);
        for arc in &left {
            text.push(format!(
                "| {} | {} | {} | {} | {:.4} | {:.2} | {:.2} |",
                arc.corner,
                arc.cell,
                arc.arc,
                arc.table,
                arc.slew_ns,
                arc.load_pf * 1e3,
                arc.times_bound
            ));
        }
    }

    // result
    let held = points.iter().filter(|p| p.holds()).count();
    let agreed = worst.iter().filter(|w| w.agrees()).count();
    text.extend([
        String::new(),
        "## Result".to_string(),
        String::new(),
        format!(
            "{held} of {} delays lie within {BOUND_PCT} %, and the worst temperature agrees at {agreed} of {} supplies and edges.",
            points.len(),
            worst.len()
        ),
    ]);
    Ok(Outcome { report: text.join("\n") + "\n", misses })
}

/// Judge the path files and write the report, which is written whether the path holds or not
pub fn run(job: &Job) -> Result<Outcome, String> {
    let runs = super::spice::read(&job.spice)?;
    let timed = super::sta::read(&job.sta)?;
    let verdicts = Verdicts::read(&job.verdicts)?;
    let outcome = judge(&runs, &timed, &verdicts, &job.calibration)?;
    crate::files::write_text(&job.out, &outcome.report)?;
    Ok(outcome)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// One run and its timed path at 1.95 V
    fn point(temp: f64, input: &str, sta_ns: f64, spice_ns: f64) -> (Run, Timed) {
        let corner = format!("tt_{temp}C_1v95");
        let run = Run {
            corner: corner.clone(),
            vdd: 1.95,
            temp,
            input: input.to_string(),
            output: input.to_string(),
            delay_ns: spice_ns,
            input_slew_ns: 0.48,
            output_slew_ns: 0.05,
            arrival_ns: vec![spice_ns],
        };
        let timed = Timed {
            corner,
            library: "path.lib".to_string(),
            input: input.to_string(),
            output: input.to_string(),
            arrival_ns: sta_ns,
            row: Vec::new(),
        };
        (run, timed)
    }

    /// Worst temperatures of the rise input from (temperature, OpenSTA, ngspice) in the order given
    fn worst_of(values: &[(f64, f64, f64)]) -> Worst {
        let (runs, timed): (Vec<Run>, Vec<Timed>) = values.iter().map(|(t, sta, spice)| point(*t, "rise", *sta, *spice)).unzip();
        let points = pair(&runs, &timed).unwrap();
        let found = worst(&points).unwrap();
        assert_eq!(found.len(), 1);
        found.into_iter().next().unwrap()
    }

    fn cell(instance: &str, sta_ns: f64, spice_ns: f64) -> CellDelay {
        CellDelay {
            instance: instance.to_string(),
            cell: "sky130_fd_sc_hd__inv_1".to_string(),
            arc: "A -> Y".to_string(),
            edge: "fall".to_string(),
            sta_ns,
            spice_ns,
        }
    }

    #[test]
    fn the_largest_cell_difference_is_picked_in_both_orders() {
        // u1 is 3 ps slow, u2 5 ps fast
        let cells = vec![cell("u1", 0.103, 0.100), cell("u2", 0.095, 0.100)];
        assert_eq!(largest_difference(&cells).unwrap().instance, "u2");
        let reversed: Vec<CellDelay> = cells.into_iter().rev().collect();
        assert_eq!(largest_difference(&reversed).unwrap().instance, "u2");
        assert!(largest_difference(&[]).is_none());
    }

    #[test]
    fn cell_delays_come_from_both_tools_and_must_count_alike() {
        let text = include_str!("../../tests/cases/path/opensta.tt_n40C_1v60.txt");
        let timed = crate::path::sta::parse(text, "opensta.log", "tt_n40C_1v60", "path.lib").unwrap();
        let rise = &timed[0];
        let (mut run, _) = point(-40.0, "rise", rise.arrival_ns, 1.0);
        run.corner = rise.corner.clone();
        run.arrival_ns = (1..=10).map(|k| 0.1 * k as f64).collect();
        let cells = cell_delays(&run, rise).unwrap();
        assert_eq!(cells.len(), 10);
        assert_eq!((cells[0].instance.as_str(), cells[0].arc.as_str(), cells[0].edge.as_str()), ("u1", "A -> Y", "fall"));
        assert!((cells[0].sta_ns - 0.122102).abs() < 1e-9, "{}", cells[0].sta_ns);
        assert!(cells.iter().all(|c| (c.spice_ns - 0.1).abs() < 1e-12));
        assert_eq!(cells[9].arc, "B1 -> X");

        run.arrival_ns.pop();
        let error = cell_delays(&run, rise).unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("crosses 10 cells and ngspice measured 9"), "{error}");
    }

    #[test]
    fn sets_agree_when_they_share_a_temperature() {
        assert!(sets_agree(&[-40.0, 125.0], &[125.0]));
        assert!(sets_agree(&[125.0], &[-40.0, 125.0]));
        assert!(!sets_agree(&[-40.0], &[125.0]));
        assert!(!sets_agree(&[125.0], &[-40.0]));
        assert!(!sets_agree(&[], &[25.0]));
    }

    #[test]
    fn hottest_worst_within_the_tie_agrees_in_both_orders() {
        // OpenSTA: 125 C slowest by 0.11 ps, past the tie; ngspice: -40 C and 125 C 0.05 ps apart
        let values = [(-40.0, 1.0, 1.00005), (25.0, 0.999, 0.999), (125.0, 1.00011, 1.0)];
        for order in [values.to_vec(), values.iter().rev().copied().collect()] {
            let found = worst_of(&order);
            eprintln!("order {:?}: OpenSTA {:?}, ngspice {:?}", order.iter().map(|v| v.0).collect::<Vec<_>>(), found.sta, found.spice);
            assert_eq!(found.sta, vec![125.0]);
            assert_eq!(found.spice, vec![-40.0, 125.0]);
            assert!(found.agrees());
        }
    }

    #[test]
    fn coolest_worst_just_past_the_tie_disagrees_in_both_orders() {
        // ngspice: -40 C slower than 125 C by 0.101 ps, just past 0.1 ps; OpenSTA: 125 C
        let values = [(-40.0, 1.0, 1.000101), (25.0, 0.999, 0.999), (125.0, 1.00011, 1.0)];
        for order in [values.to_vec(), values.iter().rev().copied().collect()] {
            let found = worst_of(&order);
            assert_eq!(found.sta, vec![125.0]);
            assert_eq!(found.spice, vec![-40.0]);
            assert!(!found.agrees());
        }

        // the same with the coolest worst in OpenSTA and the hottest in ngspice
        let values = [(-40.0, 1.00011, 1.0), (125.0, 1.0, 1.000101)];
        for order in [values.to_vec(), values.iter().rev().copied().collect()] {
            let found = worst_of(&order);
            assert_eq!((found.sta.as_slice(), found.spice.as_slice()), ([-40.0].as_slice(), [125.0].as_slice()));
            assert!(!found.agrees());
        }
    }

    #[test]
    fn a_delay_just_past_the_bound_misses() {
        let (run, timed) = point(25.0, "fall", 1.1001, 1.0);
        let points = pair(&[run], &[timed]).unwrap();
        assert!(!points[0].holds(), "{:.4} %", points[0].error_pct());
        let (run, timed) = point(25.0, "fall", 0.8999, 1.0);
        assert!(!pair(&[run], &[timed]).unwrap()[0].holds());
        let (run, timed) = point(25.0, "fall", 1.0999, 1.0);
        assert!(pair(&[run], &[timed]).unwrap()[0].holds());
    }

    #[test]
    fn unpaired_or_swapped_figures_fail() {
        let (run, mut timed) = point(25.0, "rise", 1.0, 1.0);
        timed.output = "fall".to_string();
        let error = pair(&[run.clone()], &[timed]).unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("ends on a fall output"), "{error}");

        let (_, other) = point(125.0, "rise", 1.0, 1.0);
        assert!(pair(&[run.clone()], &[other.clone()]).unwrap_err().contains("0 OpenSTA paths"));
        let (_, timed) = point(25.0, "rise", 1.0, 1.0);
        assert!(pair(&[run.clone()], &[timed, other]).unwrap_err().contains("ngspice did not run"));
        assert!(pair(&[], &[]).is_err());

        // one supply with a single temperature has no worst
        let (_, timed) = point(25.0, "rise", 1.0, 1.0);
        let points = pair(&[run], &[timed]).unwrap();
        assert!(worst(&points).is_err());
    }
}
