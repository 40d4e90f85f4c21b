//! Scaling to other corners
pub mod audit;
pub mod device;
pub mod gate;
pub mod calibrate;
pub mod level2;
pub mod library;
pub mod measure;
pub mod residual;
pub mod stage;

use std::path::{Path, PathBuf};

use crate::characterize::cell::StagesFile;
use crate::characterize::header::{Corner, KitHeader};
use crate::characterize::threshold;
use crate::liberty;

pub use device::{Device, Devices};
pub use stage::{Point, ScaledArc, Scaler, SlewLaw};

pub struct Job {
    pub stages: PathBuf,
    pub lib: PathBuf,
    pub models: PathBuf,
    pub corner: String,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub law: SlewLaw,
    /// Extracted netlist to simulate at the target for a comparison
    pub measure: Option<PathBuf>,
    pub cache: PathBuf,
    /// 1 for the paper's equations alone, 2 for the level-2 law
    pub level: u8,
    /// DC sweeps of `lastcorner threshold`, one file for each related pin (level 2)
    pub thresholds: Vec<PathBuf>,
    /// Fitted residual of `lastcorner residual` (level 2)
    pub residual: Option<PathBuf>,
}

/// Full swing over slew of the stage thresholds, which must match the driver ramp
pub fn ramp_per_slew(header: &KitHeader, file: &str) -> Result<f64, String> {
    let t = &header.thresholds;
    let from_thresholds = 1.0 / (t.slew_high - t.slew_low) / t.derate;
    if (from_thresholds - t.ramp_per_slew).abs() > 1e-6 * from_thresholds {
        return Err(format!(
            "{file}: the driver ramp takes {} slews for a full swing, but the slew thresholds give {from_thresholds}",
            t.ramp_per_slew
        ));
    }
    Ok(from_thresholds)
}

/// What level 2 reads besides the stages: the pull network fits, the switching thresholds
/// of each related pin and the residual
pub struct Level2Inputs {
    pub networks: level2::Networks,
    pub sweeps: Vec<(String, threshold::ThresholdFile)>,
    pub residual: Option<residual::ResidualFile>,
    /// Residual fits that miss their own points
    pub notes: Vec<String>,
}

impl Level2Inputs {
    pub fn read(
        models: &Path,
        limits: &Path,
        thresholds: &[PathBuf],
        residual_path: Option<&Path>,
        stages: &StagesFile,
        source: &str,
        calibration: Point,
    ) -> Result<Level2Inputs, String> {
        stage::check(stages, source)?;

        // fits of every network that a stage names
        let mut names = Vec::new();
        let per_state = stages.arc.iter().flat_map(|a| &a.side_state).flat_map(|state| &state.edges);
        for stage in stages.arc.iter().flat_map(|a| &a.edges).chain(per_state).flat_map(|e| &e.stages) {
            names.push(level2::network_of(stage).map_err(|e| format!("{source}: {e}"))?);
        }
        let networks = level2::Networks::read(models, names.iter().map(String::as_str), calibration)?;

        // switching thresholds, one file for each related pin
        let mut sweeps = Vec::new();
        for path in thresholds {
            let file = threshold::ThresholdFile::read(path)?;
            if file.cell != stages.cell {
                return Err(format!("{}: sweeps of {}, but the stages are of {}", path.display(), file.cell, stages.cell));
            }
            sweeps.push((path.display().to_string(), file));
        }

        // residual fits of the cell, if given
        let residual = match residual_path {
            None => None,
            Some(path) => {
                let limits = measure::Limits::read(limits)?;
                let file = residual::ResidualFile::read(path, &limits)?;
                if file.cell != stages.cell {
                    return Err(format!("{}: residual of {}, but the stages are of {}", path.display(), file.cell, stages.cell));
                }
                Some(file)
            }
        };
        let notes: Vec<String> = residual
            .iter()
            .flat_map(|file| &file.fits)
            .filter(|fit| !fit.reaches_points)
            .map(|fit| format!("the residual of {} misses its own fit points", fit.label()))
            .collect();
        Ok(Level2Inputs { networks, sweeps, residual, notes })
    }
}

/// Every arc of a stages file by the level-2 law at one corner, which the threshold
/// files must hold by its name. `scale --level 2` and `worst` both scale through here.
pub fn scale_level2_at(
    inputs: &Level2Inputs,
    stages: &StagesFile,
    source: &str,
    calibration: Point,
    corner: &Corner,
    ramp: f64,
) -> Result<(Vec<ScaledArc>, usize), String> {
    let law = level2::Law { networks: &inputs.networks, calibration, target: Point::of(corner), ramp_per_slew: ramp };
    let mut arcs = Vec::new();
    let mut outside = 0;
    for arc in &stages.arc {
        let (sweep_file, sweep) = inputs
            .sweeps
            .iter()
            .find(|(_, file)| file.pin == arc.related_pin)
            .ok_or_else(|| format!("no switching thresholds of pin {} of {} were given", arc.related_pin, stages.cell))?;
        let mut edges = Vec::new();
        for (edge_index, edge) in arc.edges.iter().enumerate() {
            let (mut scaled, l, count) = law.scale_arc_edge(arc, edge_index, sweep, sweep_file, &corner.name).map_err(|e| {
                format!("{source}: arc {} -> {} ({}): {e}", arc.related_pin, arc.output, arc.timing_sense)
            })?;

            // add the residual of each table, with K and D of each entry's slew as the fit points have them
            if let Some(file) = &inputs.residual {
                let (delay_table, slew_table) = calibrate::tables_of(edge)?;
                for (i, &slew) in arc.index_1.iter().enumerate() {
                    for (j, &load) in arc.index_2.iter().enumerate() {
                        let features =
                            calibrate::features_at(&law, arc, edge_index, slew, load, sweep, sweep_file, &corner.name)
                                .map_err(|e| {
                                    format!("{source}: arc {} -> {}, {}: {e}", arc.related_pin, arc.output, stage::entry(arc, i, j))
                                })?;
                        let at = |table: &str, features: (f64, f64)| {
                            calibrate::residual_at(
                                &file.fits,
                                arc,
                                edge,
                                table,
                                slew,
                                load,
                                corner.vdd,
                                corner.temp,
                                l,
                                features,
                            )
                        };
                        scaled.delay[i][j] += at(&delay_table, (0.0, 0.0))?;
                        scaled.slew[i][j] += at(&slew_table, (features.slew_excess, features.slew_shift))?;
                        if !(scaled.slew[i][j] > 0.0) {
                            return Err(format!(
                                "{source}: arc {} -> {}, input {}: slew {} ns with its residual at {}",
                                arc.related_pin,
                                arc.output,
                                edge.input,
                                scaled.slew[i][j],
                                stage::entry(arc, i, j)
                            ));
                        }
                    }
                }
            }
            outside += count;
            edges.push(scaled);
        }
        arcs.push(ScaledArc {
            output: arc.output.clone(),
            related_pin: arc.related_pin.clone(),
            timing_sense: arc.timing_sense.clone(),
            edges,
        });
    }
    Ok((arcs, outside))
}

/// Every arc of a stages file by the level-2 law
fn scale_level2(
    job: &Job,
    stages: &StagesFile,
    source: &str,
    calibration: Point,
    corner: &Corner,
    ramp: f64,
) -> Result<(Vec<ScaledArc>, usize, Vec<String>), String> {
    let inputs =
        Level2Inputs::read(&job.models, &job.limits, &job.thresholds, job.residual.as_deref(), stages, source, calibration)?;
    let (arcs, outside) = scale_level2_at(&inputs, stages, source, calibration, corner, ramp)?;
    Ok((arcs, outside, inputs.notes))
}

/// Scale one fragment to one corner and write it
pub fn run(job: &Job) -> Result<String, String> {
    let stages_file = job.stages.display().to_string();
    let lib_file = job.lib.display().to_string();

    // read the inputs
    let stages = StagesFile::read(&job.stages)?;
    let calibration = Corner::from_limits(&job.limits, &stages.corner)?;
    let corner = Corner::resolve(&job.limits, &job.corner)?;
    let devices = Devices::read(&job.models)?;
    let calibration_point = Point::of(&calibration);
    devices.check_calibration(calibration_point.vdd, calibration_point.theta, &calibration.name)?;
    let fragment = liberty::read_own(&job.lib)?;
    let header = KitHeader::read(&fragment, &lib_file)?;

    // scale and write
    let ramp = ramp_per_slew(&header, &lib_file)?;
    let mut misses = Vec::new();
    let (scaled, method, outside) = match job.level {
        1 => {
            let scaler = Scaler {
                devices: &devices,
                calibration: calibration_point,
                target: Point::of(&corner),
                ramp_per_slew: ramp,
                law: job.law,
            };
            let method = format!("calibration level 1, slew law {}", job.law.name());
            (scaler.scale(&stages, &stages_file)?, method, 0)
        }
        2 => {
            let (scaled, outside, notes) = scale_level2(job, &stages, &stages_file, calibration_point, &corner, ramp)?;
            let method = match job.residual {
                Some(_) => "level 2",
                None => "level 2 without its residual",
            };
            misses = notes;
            (scaled, method.to_string(), outside)
        }
        other => return Err(format!("level {other} is neither 1 nor 2")),
    };
    let (library, summary) =
        library::scaled_library(&fragment, &lib_file, &stages, &scaled, &calibration, &corner, &method)?;
    liberty::write_own(&job.out, &library)?;

    // report
    let fallbacks: usize = scaled.iter().flat_map(|a| &a.edges).map(|e| e.fallbacks).sum();
    let mut report = vec![format!(
        "{}: {} at {} from {}, {} tables, {method}, {} stage columns fitted on their two largest ramps, {} stage entries read outside their calibration ramps, {} power items left out",
        job.out.display(),
        stages.cell,
        corner.name,
        calibration.name,
        summary.tables,
        fallbacks,
        outside,
        summary.power_removed
    )];
    if let Some(extrapolated) = library::extrapolation(&corner) {
        report.push(format!("{}: {extrapolated}", job.out.display()));
    }
    for miss in &misses {
        report.push(format!("{}: {miss}", job.out.display()));
    }

    // compare with direct runs
    if let Some(netlist) = &job.measure {
        let limits = measure::Limits::read(&job.limits)?;
        let comparisons = measure::simulate(&library, &job.out.display().to_string(), netlist, &corner, &job.cache)?;
        report.push(measure::report(&corner.name, &comparisons, &limits));
        if let Some(worst) = measure::worst(&comparisons)? {
            report.push(format!(
                "worst: {} {} at {} ns and {} pF, {:+.2} % ({:+.2} ps)",
                worst.arc,
                worst.table,
                worst.slew,
                worst.load,
                worst.error_pct(),
                worst.error_ps()
            ));
        }
    }
    Ok(report.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::header::Thresholds;

    fn header(ramp_per_slew: f64) -> KitHeader {
        let thresholds =
            Thresholds { input: 0.5, output: 0.5, slew_low: 0.2, slew_high: 0.8, derate: 1.0, ramp_per_slew };
        KitHeader { items: Vec::new(), thresholds }
    }

    #[test]
    fn driver_ramp_must_match_the_slew_thresholds() {
        eprintln!("check the driver ramp against 20-80 % thresholds on both sides of the limit");
        let full = 1.0 / 0.6;
        assert!((ramp_per_slew(&header(full), "h.lib").unwrap() - full).abs() < 1e-12);
        assert!(ramp_per_slew(&header(full * (1.0 + 0.9e-6)), "h.lib").is_ok());
        let error = ramp_per_slew(&header(full * (1.0 + 1.1e-6)), "h.lib").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("h.lib"), "{error}");
        assert!(ramp_per_slew(&header(full * (1.0 - 1.1e-6)), "h.lib").is_err());
    }
}
