// Residual of the level-2 law on off-corner runs

use crate::characterize::cell::{ArcStages, EdgeStages};
use crate::characterize::threshold::ThresholdFile;
use crate::scale::device::KELVIN;
use crate::scale::level2::{thresholds_of, Law, Networks};
use crate::scale::measure::Limits;
use crate::scale::residual::{Basis, FitEntry, FitPoint, Residual};
use crate::scale::stage::Point;

/// Tables of one input edge: the delay and the slew of its output edge
pub fn tables_of(edge: &EdgeStages) -> Result<(String, String), String> {
    match edge.output.as_str() {
        "rise" => Ok(("cell_rise".to_string(), "rise_transition".to_string())),
        "fall" => Ok(("cell_fall".to_string(), "fall_transition".to_string())),
        other => Err(format!("output edge {other:?} is neither rise nor fall")),
    }
}

/// One transient of an arc off the calibration corner, with the four tables' values
/// from the slowest side state (ns)
#[derive(Debug, Clone, PartialEq)]
pub struct RunPoint {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

impl RunPoint {
    pub fn value(&self, table: &str) -> Result<f64, String> {
        match table {
            "cell_rise" => Ok(self.cell_rise),
            "cell_fall" => Ok(self.cell_fall),
            "rise_transition" => Ok(self.rise_transition),
            "fall_transition" => Ok(self.fall_transition),
            other => Err(format!("no table {other}")),
        }
    }
}

/// Everything the fit of one arc needs
pub struct ArcFit<'a> {
    pub networks: &'a Networks,
    pub calibration: Point,
    /// Full swing of a ramp over its library slew
    pub ramp_per_slew: f64,
    pub sweeps: &'a ThresholdFile,
    pub sweeps_file: &'a str,
    pub limits: &'a Limits,
    pub basis: &'a Basis,
    /// Wider basis for a table that the first cannot fit
    pub wider: Option<&'a Basis>,
}

/// Fit points of one edge's delay and slew tables: ngspice against the law without residual
pub fn fit_points(
    fit: &ArcFit,
    arc: &ArcStages,
    edge: &EdgeStages,
    runs: &[RunPoint],
) -> Result<(Vec<FitPoint>, Vec<FitPoint>), String> {
    let (delay_table, slew_table) = tables_of(edge)?;
    let mut delays = Vec::with_capacity(runs.len());
    let mut slews = Vec::with_capacity(runs.len());
    for run in runs {
        let law = Law {
            networks: fit.networks,
            calibration: fit.calibration,
            target: Point { vdd: run.vdd, theta: run.temp + KELVIN },
            ramp_per_slew: fit.ramp_per_slew,
        };
        let (thresholds, l) = thresholds_of(fit.sweeps, fit.sweeps_file, &run.corner, arc, edge)?;
        let found = law
            .edge_at(arc, edge, run.slew, run.load, &thresholds)
            .map_err(|e| format!("{} at {} ns and {} pF: {e}", run.corner, run.slew, run.load))?;
        let point = |simulated: f64, law: f64| FitPoint {
            corner: run.corner.clone(),
            vdd: run.vdd,
            temp: run.temp,
            l,
            slew: run.slew,
            load: run.load,
            simulated,
            law,
        };
        delays.push(point(run.value(&delay_table)?, found.delay));
        slews.push(point(run.value(&slew_table)?, found.slew));
    }
    Ok((delays, slews))
}

/// Residual fits of one arc, a delay and a slew table for each input edge. A fit
/// that cannot reach its own points is kept with its reports and named in the
/// second list, so that the caller decides.
pub fn fit_arc(fit: &ArcFit, arc: &ArcStages, runs: &[RunPoint]) -> Result<(Vec<FitEntry>, Vec<String>), String> {
    let mut entries = Vec::new();
    let mut misses = Vec::new();
    for edge in &arc.edges {
        let (delay_table, slew_table) = tables_of(edge)?;
        let (delays, slews) = fit_points(fit, arc, edge, runs)?;
        for (table, points) in [(delay_table, delays), (slew_table, slews)] {
            let label = format!(
                "{} from {} ({}), {} input, {table}",
                arc.output, arc.related_pin, arc.timing_sense, edge.input
            );
            let mut residual = Residual::solve(&points, fit.basis, fit.limits, &label)?;
            let mut reports = residual.reports(&points);
            let mut checked = crate::scale::residual::check_reports(&reports, fit.limits, &label);

            // take the cubic terms only where the quadratic basis misses its own points
            if let (Err(_), Some(wider)) = (&checked, fit.wider) {
                residual = Residual::solve(&points, wider, fit.limits, &label)?;
                reports = residual.reports(&points);
                checked = crate::scale::residual::check_reports(&reports, fit.limits, &label);
            }
            if let Err(miss) = checked {
                misses.push(miss);
            }
            entries.push(FitEntry {
                output: arc.output.clone(),
                related_pin: arc.related_pin.clone(),
                timing_sense: arc.timing_sense.clone(),
                edge: edge.input.clone(),
                table,
                residual,
                reports,
            });
        }
    }
    Ok((entries, misses))
}

/// The fitted residual of one table at a point, or an error when the file has none
pub fn residual_at(
    fits: &[FitEntry],
    arc: &ArcStages,
    edge: &EdgeStages,
    table: &str,
    slew: f64,
    load: f64,
    vdd: f64,
    temp: f64,
    l: f64,
) -> Result<f64, String> {
    let entry = fits
        .iter()
        .find(|f| {
            f.output == arc.output
                && f.related_pin == arc.related_pin
                && f.timing_sense == arc.timing_sense
                && f.edge == edge.input
                && f.table == table
        })
        .ok_or_else(|| {
            format!("no residual of {} from {} ({}), {} input, {table}", arc.output, arc.related_pin, arc.timing_sense, edge.input)
        })?;
    Ok(entry.residual.value(slew, load, vdd, temp, l))
}

pub struct Job {
    pub stages: std::path::PathBuf,
    pub lib: std::path::PathBuf,
    pub models: std::path::PathBuf,
    pub limits: std::path::PathBuf,
    pub thresholds: Vec<std::path::PathBuf>,
    pub runs: Vec<std::path::PathBuf>,
    pub out: std::path::PathBuf,
    pub cubic: bool,
}

/// Fit the residual of every arc of a cell and write it beside its stages
pub fn run(job: &Job) -> Result<String, String> {
    use crate::characterize::cell::StagesFile;
    use crate::characterize::fit_runs::FitRunsFile;
    use crate::characterize::header::{Corner, KitHeader};
    use crate::scale::residual::ResidualFile;

    let source = job.stages.display().to_string();
    let stages = StagesFile::read(&job.stages)?;
    crate::scale::stage::check(&stages, &source)?;
    let limits = Limits::read(&job.limits)?;
    let calibration = Point::of(&Corner::from_limits(&job.limits, &stages.corner)?);
    let fragment = crate::liberty::read_own(&job.lib)?;
    let ramp = crate::scale::ramp_per_slew(&KitHeader::read(&fragment, &job.lib.display().to_string())?, &source)?;

    // networks of every stage
    let mut names = Vec::new();
    for stage in stages.arc.iter().flat_map(|a| &a.edges).flat_map(|e| &e.stages) {
        names.push(crate::scale::level2::network_of(stage).map_err(|e| format!("{source}: {e}"))?);
    }
    let networks = Networks::read(&job.models, names.iter().map(String::as_str), calibration)?;

    // sweeps and runs of each related pin
    let mut sweeps = Vec::new();
    for path in &job.thresholds {
        let file = ThresholdFile::read(path)?;
        if file.cell != stages.cell {
            return Err(format!("{}: sweeps of {}, but the stages are of {}", path.display(), file.cell, stages.cell));
        }
        sweeps.push((path.display().to_string(), file));
    }
    let mut runs = Vec::new();
    for path in &job.runs {
        let file = FitRunsFile::read(path)?;
        if file.cell != stages.cell || file.calibration != stages.corner {
            return Err(format!(
                "{}: runs of {} against {}, but the stages are of {} at {}",
                path.display(),
                file.cell,
                file.calibration,
                stages.cell,
                stages.corner
            ));
        }
        runs.push((path.display().to_string(), file));
    }

    // fit every arc
    let basis = Basis::new(false);
    let wider = Basis::new(true);
    let mut fits = Vec::new();
    let mut misses = Vec::new();
    let mut report = Vec::new();
    for arc in &stages.arc {
        let name = format!("arc {} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense);
        let (sweeps_file, sweep) = sweeps
            .iter()
            .find(|(_, file)| file.pin == arc.related_pin)
            .ok_or_else(|| format!("{source}: {name}: no switching thresholds of pin {} were given", arc.related_pin))?;
        let (runs_file, found) = runs
            .iter()
            .find_map(|(path, file)| {
                file.arc
                    .iter()
                    .find(|a| {
                        a.related_pin == arc.related_pin && a.output == arc.output && a.timing_sense == arc.timing_sense
                    })
                    .map(|a| (path, a))
            })
            .ok_or_else(|| format!("{source}: {name}: no fit runs were given"))?;
        let points: Vec<RunPoint> = found
            .run
            .iter()
            .map(|r| RunPoint {
                corner: r.corner.clone(),
                vdd: r.vdd,
                temp: r.temp,
                slew: r.slew,
                load: r.load,
                cell_rise: r.cell_rise,
                cell_fall: r.cell_fall,
                rise_transition: r.rise_transition,
                fall_transition: r.fall_transition,
            })
            .collect();
        let fit = ArcFit {
            networks: &networks,
            calibration,
            ramp_per_slew: ramp,
            sweeps: sweep,
            sweeps_file,
            limits: &limits,
            basis: &basis,
            wider: job.cubic.then_some(&wider),
        };
        let (entries, missed) = fit_arc(&fit, arc, &points).map_err(|e| format!("{runs_file}: {name}: {e}"))?;
        for entry in &entries {
            report.push(entry.summary(&limits)?);
        }
        fits.extend(entries);
        misses.extend(missed);
    }

    // a fit that cannot reach its own points stops the cell, and nothing is written
    if !misses.is_empty() {
        return Err(format!("{}\n{} fits miss their own points:\n{}", report.join("\n"), misses.len(), misses.join("\n")));
    }
    let file = ResidualFile { cell: stages.cell.clone(), limits, fits };
    file.write(&job.out, "lastcorner residual")?;
    report.push(format!("{}: {} fits written", job.out.display(), file.fits.len()));
    Ok(report.join("\n"))
}
