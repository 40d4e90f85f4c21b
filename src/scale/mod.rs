//! Scaling to other corners
pub mod audit;
pub mod device;
pub mod library;
pub mod measure;
pub mod stage;

use std::path::PathBuf;

use crate::characterize::cell::StagesFile;
use crate::characterize::header::{Corner, KitHeader};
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
    let scaler = Scaler {
        devices: &devices,
        calibration: calibration_point,
        target: Point::of(&corner),
        ramp_per_slew: ramp_per_slew(&header, &lib_file)?,
        law: job.law,
    };
    let scaled = scaler.scale(&stages, &stages_file)?;
    let (library, summary) =
        library::scaled_library(&fragment, &lib_file, &stages, &scaled, &calibration, &corner, job.law)?;
    liberty::write_own(&job.out, &library)?;

    // report
    let fallbacks: usize = scaled.iter().flat_map(|a| &a.edges).map(|e| e.fallbacks).sum();
    let mut report = vec![format!(
        "{}: {} at {} from {}, {} tables, slew law {}, {} stage columns fitted on their two largest ramps, {} power items left out",
        job.out.display(),
        stages.cell,
        corner.name,
        calibration.name,
        summary.tables,
        job.law.name(),
        fallbacks,
        summary.power_removed
    )];
    if let Some(extrapolated) = library::extrapolation(&corner) {
        report.push(format!("{}: {extrapolated}", job.out.display()));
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
