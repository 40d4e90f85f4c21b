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
            let residual = Residual::solve(&points, fit.basis, fit.limits, &label)?;
            let reports = residual.reports(&points);
            if let Err(miss) = crate::scale::residual::check_reports(&reports, fit.limits, &label) {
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
