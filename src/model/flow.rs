//! Fit and inversion flows

use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

use crate::characterize::bench::models_path;
use crate::model::bench::{DcMode, DeviceBench, LOAD_RATIOS, SWEEP_STEP};
use crate::model::device::{self, Device, Polarity};
use crate::model::fit::{self, FitReport, Fixed, Model, Sample, Start};
use crate::model::inversion::{self, Crossing, Curve};
use crate::model::points::{self, Point, CALIBRATION, INVERSION_TEMPS, SWEEP, TARGETS, THRESHOLD_TEMPS};
use crate::model::tau::{self, Line};
use crate::model::threshold;
use crate::spice::Cache;

/// Bound of the fitted tau against ngspice at the target corners
pub const TARGET_BOUND: f64 = 0.03;
/// Bound of tau_N at the calibration point against C V / I_on
pub const HAND_BOUND: f64 = 0.20;
/// Bound of tau at the calibration point against the DC output characteristic,
/// the measurement share of the error budget
pub const INTEGRAL_BOUND: f64 = 0.005;
/// Bound of the currents at -40 C and 125 C at a reported inversion voltage
pub const INVERSION_BOUND: f64 = 0.005;

/// Temperature pairs of the inversion search (C)
pub const PAIRS: [(f64, f64); 3] = [(-40.0, 25.0), (25.0, 125.0), (-40.0, 125.0)];
/// The pair whose crossing is run again on its own
pub const SECOND_RUN_PAIR: (f64, f64) = (-40.0, 125.0);

/// Figures of one device at one tau point
#[derive(Debug, Clone, PartialEq)]
pub struct TauPoint {
    pub point: Point,
    /// tau (s)
    pub tau: f64,
    pub line: Line,
    /// Input capacitance measured in the same run (F)
    pub cin: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TargetCheck {
    pub point: Point,
    pub measured: f64,
    pub model: f64,
    pub error: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct HandCheck {
    /// Drain current at Vgs = Vds = 1.80 V, 25 C (A)
    pub on_current: f64,
    /// The device's share of the structure's input capacitance (F)
    pub capacitance: f64,
    /// C V / I_on (s)
    pub by_hand: f64,
    /// tau over the hand figure, less one
    pub error: f64,
    /// C / 0.6 times the integral of dV / Id over the 20 % to 80 % swing at Vgs = V (s)
    pub by_integral: f64,
    /// tau over the integral figure, less one
    pub integral_error: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DeviceFit {
    pub device: &'static Device,
    /// Extracted threshold magnitude at each temperature (C, V)
    pub thresholds: Vec<(f64, f64)>,
    /// Extracted threshold at the calibration point, which starts the fit (V)
    pub vt_extracted: f64,
    /// Least-squares delta of the extracted thresholds, which starts the fit (V/K)
    pub delta_extracted: f64,
    pub delta_extracted_stderr: f64,
    /// Input capacitance at the calibration point, which sets the loads (F)
    pub cin_nom: f64,
    pub taus: Vec<TauPoint>,
    pub model: Model,
    pub report: FitReport,
    pub targets: Vec<TargetCheck>,
    pub hand: HandCheck,
}

impl DeviceFit {
    pub fn tau_at(&self, point: Point) -> Option<&TauPoint> {
        self.taus.iter().find(|entry| entry.point == point)
    }

    pub fn worst_target(&self) -> Result<&TargetCheck, String> {
        worst(&self.targets).map_err(|e| format!("{}: fitted {}: {e}", self.device.name, self.device.tau_name()))
    }

    pub fn targets_hold(&self) -> bool {
        matches!(self.worst_target(), Ok(worst) if within(worst.error, TARGET_BOUND))
    }

    /// A missed target of a device that is not a contrast, or a target of any
    /// device whose error is not finite, naming the corner and error
    pub fn target_failure(&self) -> Option<String> {
        target_failure(self.device, &self.targets)
    }

    /// The C V / I_on bound holds for tau_N, and a P device has none
    pub fn hand_holds(&self) -> Option<bool> {
        match self.device.polarity {
            Polarity::N => Some(within(self.hand.error, HAND_BOUND)),
            Polarity::P => None,
        }
    }

    pub fn integral_holds(&self) -> bool {
        within(self.hand.integral_error, INTEGRAL_BOUND)
    }
}

/// Whether a relative error lies within a bound, in either direction
pub fn within(error: f64, bound: f64) -> bool {
    error.is_finite() && error.abs() <= bound
}

/// The worst target of a device that misses the bound and is not a contrast.
/// A target without a finite error fails a contrast device too, because it is
/// a broken measurement or model rather than a miss.
pub fn target_failure(device: &Device, targets: &[TargetCheck]) -> Option<String> {
    let worst = match worst(targets) {
        Ok(worst) => worst,
        Err(error) => return Some(format!("{}: fitted {}: {error}", device.name, device.tau_name())),
    };
    if device.contrast || within(worst.error, TARGET_BOUND) {
        return None;
    }
    Some(format!(
        "{}: fitted {} misses {} % at {} ({:+.2} %)",
        device.name,
        device.tau_name(),
        TARGET_BOUND * 100.0,
        worst.point.corner(),
        worst.error * 100.0
    ))
}

/// The target with the largest error magnitude, the first of equals. An error
/// that is not finite anywhere in the list fails, naming its corner, because
/// it cannot be ranked against the others.
pub fn worst(targets: &[TargetCheck]) -> Result<&TargetCheck, String> {
    if let Some(broken) = targets.iter().find(|target| !target.error.is_finite()) {
        return Err(format!(
            "target error at {} is {} (model {:e} s against {:e} s measured)",
            broken.point.corner(),
            broken.error,
            broken.model,
            broken.measured
        ));
    }
    let (first, rest) = targets.split_first().ok_or("no target corners to check")?;
    let mut chosen = first;
    for target in rest {
        if target.error.abs() > chosen.error.abs() {
            chosen = target;
        }
    }
    Ok(chosen)
}

#[derive(Debug, Clone, PartialEq)]
pub struct SecondRun {
    pub vdd: f64,
    pub cold: f64,
    pub hot: f64,
    /// Difference over the mean
    pub difference: f64,
}

impl SecondRun {
    pub fn holds(&self) -> bool {
        within(self.difference, INVERSION_BOUND)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct DeviceInversion {
    pub device: &'static Device,
    /// One crossing for each pair of PAIRS
    pub crossings: Vec<Crossing>,
    /// Every crossing of each pair, where a pair crosses more than once
    pub all_crossings: Vec<Vec<f64>>,
    /// Threshold magnitude at each inversion temperature (C, V)
    pub thresholds: Vec<(f64, f64)>,
    /// Currents at the -40 C and 125 C crossing from a run of their own
    pub second_run: Option<SecondRun>,
}

/// Counts and time of one command
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Effort {
    pub runs: usize,
    pub cached: usize,
    pub deck_loads: usize,
    pub longer_windows: usize,
    pub seconds: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FitRun {
    pub fits: Vec<DeviceFit>,
    pub inversions: Vec<DeviceInversion>,
    pub effort: Effort,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InversionRun {
    pub inversions: Vec<DeviceInversion>,
    pub effort: Effort,
}

/// Devices by name, checked against the kit's models
pub fn devices(names: &[String]) -> Result<Vec<&'static Device>, String> {
    let models = models_path()?;
    let subcircuits = device::model_subcircuits(&models, "tt")?;
    let library = models
        .file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_default();
    device::select(names, &subcircuits, &format!("{library} section tt"))
}

fn sign(device: &Device) -> f64 {
    match device.polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

/// Threshold magnitude of every device at each temperature
pub fn thresholds(bench: &mut DeviceBench, temps: &[f64]) -> Result<BTreeMap<String, Vec<(f64, f64)>>, String> {
    let mut found: BTreeMap<String, Vec<(f64, f64)>> = BTreeMap::new();
    for temp in temps {
        eprintln!("devices: threshold sweep at {temp} C");
        let sweep = bench.dc_sweep(DcMode::Threshold { vds: CALIBRATION.vdd }, *temp)?;
        for device in bench.devices.clone() {
            let current = &sweep.current[device.name];
            let vt = threshold::saturation_threshold(&sweep.sweep, current, sign(device)).map_err(|e| {
                format!(
                    "decks/device_dc.sp: measurement threshold of {} at {temp} C: {e}",
                    device.name
                )
            })?;
            found.entry(device.name.to_string()).or_default().push((*temp, vt));
        }
    }
    Ok(found)
}

/// Inversion voltages, thresholds and second runs of every device
pub fn inversions(bench: &mut DeviceBench) -> Result<Vec<DeviceInversion>, String> {
    let mut curves: BTreeMap<String, Vec<Curve>> = BTreeMap::new();
    for temp in INVERSION_TEMPS {
        eprintln!("devices: supply sweep at {temp} C");
        let sweep = bench.dc_sweep(DcMode::Supply, temp)?;
        for device in &bench.devices {
            let current: Vec<f64> = sweep.current[device.name].iter().map(|i| i.abs()).collect();
            curves.entry(device.name.to_string()).or_default().push(Curve {
                temp,
                supply: sweep.sweep.clone(),
                current,
            });
        }
    }
    let thresholds = thresholds(bench, &INVERSION_TEMPS)?;

    let mut found = Vec::new();
    for device in bench.devices.clone() {
        let device_curves = &curves[device.name];
        let curve = |temp: f64| {
            device_curves
                .iter()
                .find(|curve| curve.temp == temp)
                .expect("a curve at every inversion temperature")
        };
        let mut crossings = Vec::new();
        let mut all = Vec::new();
        for (cold, hot) in PAIRS {
            let label = |e: String| format!("{}: inversion between {cold} C and {hot} C: {e}", device.name);
            crossings.push(inversion::inversion(curve(cold), curve(hot)).map_err(label)?);
            all.push(inversion::crossings(curve(cold), curve(hot)).map_err(label)?);
        }

        // run the -40 C and 125 C crossing again on its own
        let (cold_temp, hot_temp) = SECOND_RUN_PAIR;
        let pair = PAIRS
            .iter()
            .position(|pair| *pair == SECOND_RUN_PAIR)
            .expect("the pair is searched");
        let second_run = match crossings[pair] {
            Crossing::At(vdd) => {
                eprintln!(
                    "devices: {} at {vdd:.4} V, {cold_temp} C and {hot_temp} C on their own",
                    device.name
                );
                let cold = bench.on_current(vdd, cold_temp)?[device.name];
                let hot = bench.on_current(vdd, hot_temp)?[device.name];
                Some(SecondRun {
                    vdd,
                    cold,
                    hot,
                    difference: (cold - hot) / ((cold + hot) / 2.0),
                })
            }
            Crossing::NoneBelow(_) => None,
        };
        found.push(DeviceInversion {
            device,
            crossings,
            all_crossings: all,
            thresholds: thresholds[device.name].clone(),
            second_run,
        });
    }
    Ok(found)
}

/// Sweep, fit and check every device
pub fn fit_devices(names: &[String], cache_dir: &Path) -> Result<FitRun, String> {
    let start = Instant::now();
    let selected = devices(names)?;
    let cache = Cache::open(cache_dir).map_err(|e| format!("{}: {e}", cache_dir.display()))?;
    let mut bench = DeviceBench::new(selected.clone(), cache)?;

    // extract thresholds from DC sweeps
    let threshold_table = thresholds(&mut bench, &THRESHOLD_TEMPS)?;
    let inversions = inversions(&mut bench)?;
    eprintln!(
        "devices: on-current and output characteristic at {}",
        CALIBRATION.label()
    );
    let on_current = bench.on_current(CALIBRATION.vdd, CALIBRATION.temp)?;
    let output = bench.dc_sweep(DcMode::Output { vgs: CALIBRATION.vdd }, CALIBRATION.temp)?;
    let mut swing_integrals = BTreeMap::new();
    for device in &selected {
        let integral = swing_integral(&output.sweep, &output.current[device.name], CALIBRATION.vdd)
            .map_err(|e| format!("decks/device_dc.sp: measurement swing integral of {}: {e}", device.name))?;
        swing_integrals.insert(device.name, integral);
    }

    // measure tau at every point
    eprintln!("devices: input capacitance at {}", CALIBRATION.label());
    let cin_nom = bench.calibration_cin()?;
    let mut taus: BTreeMap<String, Vec<TauPoint>> = BTreeMap::new();
    for point in points::tau_points() {
        eprintln!("devices: transient at {} ({})", point.label(), point.corner());
        let run = bench.transient(point, &cin_nom)?;
        for device in &selected {
            let (tau, line) = tau::tau_from_transitions(&LOAD_RATIOS, &run.transitions[device.name], device.symmetry())
                .map_err(|e| {
                    format!(
                        "decks/device_tau.sp: measurement tau of {} at {}: {e}",
                        device.name,
                        point.label()
                    )
                })?;
            taus.entry(device.name.to_string()).or_default().push(TauPoint {
                point,
                tau,
                line,
                cin: run.cin[device.name],
            });
        }
    }

    // fit each device
    let mut fits = Vec::new();
    for device in &selected {
        eprintln!("devices: fit of {}", device.name);
        let device_taus = taus.remove(device.name).expect("tau at every point");
        let thresholds = threshold_table[device.name].clone();
        let fit = fit_one(
            device,
            thresholds,
            device_taus,
            cin_nom[device.name],
            on_current[device.name],
            swing_integrals[device.name],
        )?;
        let worst = match fit.worst_target() {
            Ok(worst) => format!("worst target {:+.2} % at {}", worst.error * 100.0, worst.point.corner()),
            Err(error) => error,
        };
        eprintln!(
            "devices: {} {} {:.3} ps, V_T0 {:.4} V, delta {:.3} mV/K, Xk {:.3}, alpha {:.3}, {worst}",
            device.name,
            device.tau_name(),
            fit.model.fixed.tau_nom * 1e12,
            fit.model.vt_nom,
            fit.model.delta * 1e3,
            fit.model.xk,
            fit.model.alpha,
        );
        fits.push(fit);
    }

    let effort = Effort {
        runs: bench.runs,
        cached: bench.cached,
        deck_loads: bench.deck_loads,
        longer_windows: bench.longer_windows,
        seconds: start.elapsed().as_secs_f64(),
    };
    Ok(FitRun {
        fits,
        inversions,
        effort,
    })
}

/// Threshold, delta, fit and checks of one device from its measurements
pub fn fit_one(
    device: &'static Device,
    thresholds: Vec<(f64, f64)>,
    taus: Vec<TauPoint>,
    cin_nom: f64,
    on_current: f64,
    swing_integral: f64,
) -> Result<DeviceFit, String> {
    let name = device.name;
    let theta_nom = CALIBRATION.theta();
    let vt_nom = thresholds
        .iter()
        .find(|(temp, _)| *temp == CALIBRATION.temp)
        .map(|(_, vt)| *vt)
        .ok_or_else(|| format!("{name}: no threshold at {} C", CALIBRATION.temp))?;
    let kelvin: Vec<(f64, f64)> = thresholds
        .iter()
        .map(|(temp, vt)| (temp + points::ZERO_CELSIUS, *vt))
        .collect();
    let (delta, delta_stderr) =
        threshold::delta_least_squares(&kelvin, theta_nom, vt_nom).map_err(|e| format!("{name}: delta: {e}"))?;
    let start = Start { vt_nom, delta };

    let tau_at = |point: Point| {
        taus.iter()
            .find(|entry| entry.point == point)
            .map(|entry| entry.tau)
            .ok_or_else(|| format!("{name}: no tau at {}", point.label()))
    };
    let tau_nom = tau_at(CALIBRATION)?;
    let fixed = Fixed {
        vdd_nom: CALIBRATION.vdd,
        theta_nom,
        tau_nom,
    };
    let samples = SWEEP
        .iter()
        .map(|point| {
            Ok(Sample {
                vdd: point.vdd,
                theta: point.theta(),
                tau: tau_at(*point)?,
            })
        })
        .collect::<Result<Vec<Sample>, String>>()?;
    let (model, report) = fit::fit(fixed, start, &samples).map_err(|e| format!("{name}: fit: {e}"))?;

    // check the unseen targets
    let mut targets = Vec::new();
    for point in TARGETS {
        let measured = tau_at(point)?;
        let predicted = model
            .tau(point.vdd, point.theta())
            .ok_or_else(|| format!("{name}: the model has no value at {}", point.label()))?;
        targets.push(TargetCheck {
            point,
            measured,
            model: predicted,
            error: predicted / measured - 1.0,
        });
    }

    // compare with C V / I_on and the swing integral
    if on_current.is_nan() || on_current <= 0.0 {
        return Err(format!("{name}: on-current {on_current:e} A is not positive"));
    }
    let capacitance = cin_nom / device.symmetry();
    let by_hand = capacitance * CALIBRATION.vdd / on_current;
    let by_integral = capacitance * swing_integral / crate::model::bench::SLEW_TO_SWING;
    let hand = HandCheck {
        on_current,
        capacitance,
        by_hand,
        error: tau_nom / by_hand - 1.0,
        by_integral,
        integral_error: tau_nom / by_integral - 1.0,
    };

    Ok(DeviceFit {
        device,
        thresholds,
        vt_extracted: vt_nom,
        delta_extracted: delta,
        delta_extracted_stderr: delta_stderr,
        cin_nom,
        taus,
        model,
        report,
        targets,
        hand,
    })
}

/// Integral of dV / |Id| over the 20 % to 80 % swing of an output sweep at
/// Vgs = vdd, the discharge time per farad of a current-source device (s/F)
pub fn swing_integral(drain: &[f64], current: &[f64], vdd: f64) -> Result<f64, String> {
    if drain.len() != current.len() {
        return Err(format!("{} drain voltages but {} currents", drain.len(), current.len()));
    }
    let (low, high) = (0.2 * vdd, 0.8 * vdd);

    // keep the swing and one step either side, where the current must be finite and nonzero
    let mut window = Vec::new();
    let mut inverse = Vec::new();
    for (index, (v, i)) in drain.iter().zip(current).enumerate() {
        if *v < low - SWEEP_STEP || *v > high + SWEEP_STEP {
            continue;
        }
        if !(i.is_finite() && i.abs() > 0.0) {
            return Err(format!("current {i:e} A at {v} V cannot be inverted (point {index})"));
        }
        window.push(*v);
        inverse.push(1.0 / i.abs());
    }
    crate::spice::integrate(&window, &inverse, low, high).map_err(|e| e.to_string())
}

/// Inversion voltages of every device
pub fn inversion_devices(names: &[String], cache_dir: &Path) -> Result<InversionRun, String> {
    let start = Instant::now();
    let selected = devices(names)?;
    let cache = Cache::open(cache_dir).map_err(|e| format!("{}: {e}", cache_dir.display()))?;
    let mut bench = DeviceBench::new(selected, cache)?;
    let inversions = inversions(&mut bench)?;
    let effort = Effort {
        runs: bench.runs,
        cached: bench.cached,
        deck_loads: bench.deck_loads,
        longer_windows: bench.longer_windows,
        seconds: start.elapsed().as_secs_f64(),
    };
    Ok(InversionRun { inversions, effort })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn target(temp: f64, error: f64) -> TargetCheck {
        TargetCheck {
            point: Point::new(1.8, temp),
            measured: 1.0,
            model: 1.0 + error,
            error,
        }
    }

    #[test]
    fn worst_target_in_both_orders() {
        let cold = target(-40.0, -0.031);
        let hot = target(125.0, 0.02);
        assert_eq!(worst(&[cold.clone(), hot.clone()]).unwrap().point.temp, -40.0);
        assert_eq!(worst(&[hot.clone(), cold.clone()]).unwrap().point.temp, -40.0);
        let larger_hot = target(125.0, 0.05);
        assert_eq!(worst(&[cold.clone(), larger_hot.clone()]).unwrap().point.temp, 125.0);
        assert_eq!(worst(&[larger_hot, cold]).unwrap().point.temp, 125.0);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn non_finite_target_fails_in_any_position() {
        eprintln!("check a NaN or infinite target error fails first, last and alone");
        let n = device::find("nfet_01v8").unwrap();
        let contrast = device::find("nfet_01v8_lvt").unwrap();
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let broken = target(100.0, bad);
            let finite = [target(-40.0, 0.001), target(25.0, -0.002)];
            let lists = [
                vec![broken.clone(), finite[0].clone(), finite[1].clone()],
                vec![finite[0].clone(), finite[1].clone(), broken.clone()],
                vec![finite[0].clone(), broken.clone(), finite[1].clone()],
                vec![broken.clone()],
            ];
            for targets in lists {
                let error = worst(&targets).unwrap_err();
                eprintln!("  {error}");
                assert!(error.contains("tt_100C_1v80"), "{error}");
                for device in [n, contrast] {
                    let failure = target_failure(device, &targets).expect("a non-finite target fails");
                    assert!(failure.contains(device.name) && failure.contains("tt_100C_1v80"), "{failure}");
                }
            }
        }
    }

    #[test]
    fn missed_targets_fail_except_contrast() {
        let n = device::find("nfet_01v8").unwrap();
        let contrast = device::find("nfet_01v8_lvt").unwrap();
        let inside = [target(25.0, 0.01), target(-40.0, -0.0299)];
        let past = [target(25.0, 0.01), target(-40.0, -0.0301)];
        assert_eq!(target_failure(n, &inside), None);
        let failure = target_failure(n, &past).unwrap();
        assert!(
            failure.contains("nfet_01v8") && failure.contains("tt_n40C_1v80") && failure.contains("-3.01 %"),
            "{failure}"
        );
        assert_eq!(target_failure(contrast, &past), None);
        for name in ["pfet_01v8", "pfet_01v8_hvt"] {
            assert!(target_failure(device::find(name).unwrap(), &past).is_some(), "{name}");
        }
        assert!(target_failure(n, &[target(25.0, f64::NAN)]).is_some());
    }

    #[test]
    fn bound_edges() {
        for bound in [TARGET_BOUND, HAND_BOUND, INTEGRAL_BOUND] {
            assert!(within(bound * 0.999, bound));
            assert!(within(-bound * 0.999, bound));
            assert!(!within(bound * 1.001, bound));
            assert!(!within(-bound * 1.001, bound));
        }
        assert!(!within(f64::NAN, TARGET_BOUND));
    }

    #[test]
    fn swing_integral_of_a_constant_current() {
        let drain: Vec<f64> = (0..=390).map(|i| i as f64 * 0.005).collect();
        let current = vec![-2e-4; drain.len()];
        let integral = swing_integral(&drain, &current, 1.8).unwrap();
        assert!((integral - 1.08 / 2e-4).abs() < 1e-6, "{integral}");

        // a current that halves at mid swing takes the average of 1/I
        let halved: Vec<f64> = drain.iter().map(|v| if *v < 0.9 { 1e-4 } else { 2e-4 }).collect();
        let integral = swing_integral(&drain, &halved, 1.8).unwrap();
        let expected = (0.9 - 0.36) / 1e-4 + (1.44 - 0.9) / 2e-4;
        assert!(
            (integral - expected).abs() / expected < 0.01,
            "{integral} against {expected}"
        );

        let mut dead = current.clone();
        dead[100] = 0.0;
        assert!(swing_integral(&drain, &dead, 1.8).is_err());

        // no current at 0 V, outside the swing, is fine
        let mut off = current.clone();
        off[0] = 0.0;
        assert!(swing_integral(&drain, &off, 1.8).is_ok());

        // a sweep that stops short of 80 % fails
        assert!(swing_integral(&drain[..250], &current[..250], 1.8).is_err());
        assert!(swing_integral(&drain[..10], &current, 1.8).is_err());
    }

    /// Fit of a device or stack on tau from a known model, with the given
    /// on-current at the calibration point
    fn synthetic_fit(name: &str, on_current: f64) -> DeviceFit {
        let device = device::find(name).unwrap();
        let truth = Model {
            fixed: fit::Fixed {
                vdd_nom: CALIBRATION.vdd,
                theta_nom: CALIBRATION.theta(),
                tau_nom: 9.7e-12,
            },
            vt_nom: 1.05,
            delta: 0.4e-3,
            xk: 0.8,
            alpha: 0.95,
        };
        let line = Line {
            slope: 0.0,
            intercept: 0.0,
            worst_deviation: 0.0,
        };
        let taus = points::tau_points()
            .into_iter()
            .map(|point| TauPoint {
                point,
                tau: truth.tau(point.vdd, point.theta()).unwrap(),
                line,
                cin: 2.3e-15,
            })
            .collect();
        let thresholds = THRESHOLD_TEMPS.iter().map(|temp| (*temp, 0.65 - 0.7e-3 * (temp - 25.0))).collect();
        fit_one(device, thresholds, taus, 2.3e-15, on_current, 9.7e-12 * 0.6 / (2.3e-15 / device.symmetry())).unwrap()
    }

    #[test]
    fn stack_hand_check_takes_one_device_share() {
        eprintln!("C V / I_on of a stack: C_IN over the stack's symmetry factor, with the bound on N stacks only");
        let symmetry = (2.0 * 0.65 + 1.0) / 0.65;
        let capacitance = 2.3e-15 / symmetry;

        // on-currents that put C V / I_on just inside and just past 20 % below tau
        let at_error = |error: f64| capacitance * CALIBRATION.vdd * (1.0 + error) / 9.7e-12;
        let inside = synthetic_fit("nfet_01v8_x2", at_error(0.1999));
        eprintln!("  nfet_01v8_x2 at +19.99 %: {:+.3} %", inside.hand.error * 100.0);
        assert!((inside.hand.capacitance - capacitance).abs() < 1e-27);
        assert!((inside.hand.error - 0.1999).abs() < 1e-9, "{}", inside.hand.error);
        assert_eq!(inside.hand_holds(), Some(true));
        assert!(inside.integral_holds(), "{}", inside.hand.integral_error);
        let past = synthetic_fit("nfet_01v8_x2", at_error(0.2001));
        assert_eq!(past.hand_holds(), Some(false));
        let below = synthetic_fit("nfet_01v8_x2", at_error(-0.2001));
        assert_eq!(below.hand_holds(), Some(false));

        // a P stack reports its figure without a bound
        let p = synthetic_fit("pfet_01v8_hvt_x2", 1e-4);
        assert_eq!(p.hand_holds(), None);
        assert!((p.hand.capacitance - 2.3e-15 / 2.65).abs() < 1e-27);

        // an exact model meets every target, and a stack's miss fails as a device's does
        assert!(inside.targets_hold() && inside.target_failure().is_none());
        let stack = device::find("nfet_01v8_x2").unwrap();
        let failure = target_failure(stack, &[target(25.0, 0.01), target(-40.0, -0.0301)]).unwrap();
        assert!(failure.contains("nfet_01v8_x2") && failure.contains("-3.01 %"), "{failure}");
    }

    #[test]
    fn second_run_bound_edges() {
        let run = |difference: f64| SecondRun {
            vdd: 1.0,
            cold: 1.0,
            hot: 1.0,
            difference,
        };
        assert!(run(0.00499).holds());
        assert!(run(-0.00499).holds());
        assert!(!run(0.00501).holds());
        assert!(!run(-0.00501).holds());
    }
}
