// Device fit on synthetic tau

use std::path::Path;

use lastcorner::model::fit::{
    self, bounds, FitError, Fixed, Model, Sample, Start, ALPHA_BOUND, DELTA_BOUND, NAMES, XK_BOUND,
};
use lastcorner::model::points::{Point, SWEEP, TARGETS};
use lastcorner::model::report::DeviceFile;

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/model");

fn fixed() -> Fixed {
    Fixed {
        vdd_nom: 1.8,
        theta_nom: 298.15,
        tau_nom: 5.5e-12,
    }
}

/// Extracted threshold and delta, where every fit starts
fn start() -> Start {
    Start {
        vt_nom: 0.6,
        delta: 1.0e-3,
    }
}

/// Model with V_T0, delta, Xk and alpha in the order of NAMES
fn model(values: [f64; 4]) -> Model {
    Model {
        fixed: fixed(),
        vt_nom: values[0],
        delta: values[1],
        xk: values[2],
        alpha: values[3],
    }
}

/// tau of a known model at some points, each scaled by its own factor
fn synthetic_at(values: [f64; 4], points: &[Point], noise: &[f64]) -> Vec<Sample> {
    let truth = model(values);
    points
        .iter()
        .enumerate()
        .map(|(i, point)| Sample {
            vdd: point.vdd,
            theta: point.theta(),
            tau: truth.tau(point.vdd, point.theta()).unwrap() * noise.get(i).copied().unwrap_or(1.0),
        })
        .collect()
}

fn synthetic(values: [f64; 4], noise: &[f64]) -> Vec<Sample> {
    synthetic_at(values, &SWEEP, noise)
}

/// Deterministic noise of about +-width / 2, from a fixed seed
fn noise(count: usize, width: f64) -> Vec<f64> {
    let mut state: u64 = 0x2545_f491_4f6c_dd1d;
    (0..count)
        .map(|_| {
            state = state
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            let unit = (state >> 11) as f64 / (1u64 << 53) as f64;
            1.0 + width * (unit - 0.5)
        })
        .collect()
}

/// Effective parameters near those of the hd devices
const TRUTH: [f64; 4] = [1.05, 0.5e-3, 0.6, 0.85];

#[test]
fn recovers_known_parameters() {
    println!("fit: exact synthetic tau from V_T0 1.05 V, delta 0.5 mV/K, Xk 0.6, alpha 0.85");
    let (found, report) = fit::fit(fixed(), start(), &synthetic(TRUTH, &[])).unwrap();
    println!("fit: {:?}", found.values());
    for ((name, value), truth) in NAMES.iter().zip(found.values()).zip(TRUTH) {
        assert!((value - truth).abs() < 1e-6 * truth.abs().max(1e-3), "{name}: {value}");
    }
    assert!(report.chi_square < 1e-20);
    assert_eq!(report.rows, SWEEP.len() - 1);
    assert_eq!(report.residuals.len(), SWEEP.len());
    assert!(report.residuals.iter().filter(|r| !r.fitted).count() == 1);

    // predict the unseen targets exactly
    for target in TARGETS {
        let error = found.tau(target.vdd, target.theta()).unwrap()
            / model(TRUTH).tau(target.vdd, target.theta()).unwrap()
            - 1.0;
        assert!(error.abs() < 1e-6, "{}: {error}", target.corner());
    }
}

#[test]
fn noisy_tau_within_its_errors() {
    println!("fit: synthetic tau with +-0.1 % noise from a fixed seed");
    let (found, report) = fit::fit(fixed(), start(), &synthetic(TRUTH, &noise(SWEEP.len(), 0.002))).unwrap();
    for (j, parameter) in report.parameters.iter().enumerate() {
        println!(
            "fit: {} {:.6} +/- {:.6} (truth {})",
            parameter.name, parameter.value, parameter.stderr, TRUTH[j]
        );
        assert_eq!(parameter.name, NAMES[j]);
        assert_eq!(parameter.bound, bounds(1.8)[j]);
        assert!(parameter.stderr > 0.0, "{}", parameter.name);
        assert!(
            (parameter.value - TRUTH[j]).abs() < 4.0 * parameter.stderr,
            "{}: {} +/- {}",
            parameter.name,
            parameter.value,
            parameter.stderr
        );
    }

    // check the correlation matrix
    for j in 0..4 {
        assert!((report.correlation[j][j] - 1.0).abs() < 1e-12);
        for k in 0..4 {
            assert!((report.correlation[j][k] - report.correlation[k][j]).abs() < 1e-12);
            assert!(report.correlation[j][k].abs() <= 1.0 + 1e-12);
        }
    }
    assert_eq!(report.correlation_of("Xk", "alpha"), report.correlation[2][3]);

    // predict the targets within 0.5 %
    for target in TARGETS {
        let error = found.tau(target.vdd, target.theta()).unwrap()
            / model(TRUTH).tau(target.vdd, target.theta()).unwrap()
            - 1.0;
        assert!(error.abs() < 0.005, "{}: {error}", target.corner());
    }
}

#[test]
fn parameter_driven_to_its_bound_fails() {
    let [vt, delta, xk, alpha] = TRUTH;
    let cases = [
        ("V_T0 below its lower bound", [-0.2, delta, xk, alpha], "V_T0", 0.0),
        ("delta above its upper bound", [0.6, 6e-3, xk, alpha], "delta", DELTA_BOUND.high),
        ("delta below its lower bound", [0.6, -6e-3, xk, alpha], "delta", DELTA_BOUND.low),
        ("Xk above its upper bound", [vt, delta, 4.5, alpha], "Xk", XK_BOUND.high),
        ("Xk below its lower bound", [vt, delta, -0.3, alpha], "Xk", XK_BOUND.low),
        ("alpha above its upper bound", [vt, delta, xk, 2.7], "alpha", ALPHA_BOUND.high),
        ("alpha below its lower bound", [vt, delta, xk, 0.4], "alpha", ALPHA_BOUND.low),
    ];
    for (label, values, name, edge) in cases {
        println!("fit: {label}");
        match fit::fit(fixed(), start(), &synthetic(values, &[])) {
            Err(FitError::OnBound { name: found, bound, .. }) => {
                assert_eq!((found, bound), (name, edge), "{label}");
            }
            other => panic!("{label}: {other:?}"),
        }
    }

    // V_T0 past 1.7 V leaves no overdrive at 1.50 V, so that case has supplies from 1.80 V up
    println!("fit: V_T0 above its upper bound");
    let high: Vec<Point> = [(1.8, -40.0), (1.8, 0.0), (1.8, 125.0), (1.9, 25.0), (2.0, -40.0), (2.0, 125.0), (2.1, 25.0)]
        .iter()
        .map(|(vdd, temp)| Point::new(*vdd, *temp))
        .collect();
    match fit::fit(fixed(), start(), &synthetic_at([1.75, delta, xk, alpha], &high, &[])) {
        Err(FitError::OnBound { name, bound, .. }) => assert_eq!((name, bound), ("V_T0", 1.7)),
        other => panic!("V_T0 above its upper bound: {other:?}"),
    }

    // pass just inside the range
    for (label, values) in [
        ("V_T0 0.05 V", [0.05, delta, xk, alpha]),
        ("delta 4.5 mV/K", [0.6, 4.5e-3, xk, alpha]),
        ("delta -4.5 mV/K", [0.6, -4.5e-3, xk, alpha]),
        ("Xk 3.9", [vt, delta, 3.9, alpha]),
        ("alpha 0.55", [vt, delta, xk, 0.55]),
    ] {
        println!("fit: {label}, inside its bounds");
        let (found, _) = fit::fit(fixed(), start(), &synthetic(values, &[])).unwrap();
        for (j, value) in found.values().iter().enumerate() {
            assert!((value - values[j]).abs() < 1e-5, "{label}: {} {value}", NAMES[j]);
        }
    }
}

#[test]
fn singular_sweeps_fail() {
    // Xk and delta act only through temperature, so one temperature leaves
    // Xk, delta and V_T0 with two figures between them
    for temp in [25.0, -40.0] {
        println!("fit: every point at {temp} C");
        let points: Vec<Point> = [1.5, 1.6, 1.7, 1.9, 2.0, 2.1]
            .iter()
            .map(|vdd| Point::new(*vdd, temp))
            .collect();
        let error = fit::fit(fixed(), start(), &synthetic_at(TRUTH, &points, &[])).unwrap_err();
        println!("fit: {error}");
        assert!(matches!(error, FitError::Singular { .. }), "{temp} C: {error}");
    }
}

#[test]
fn bad_sweeps_fail() {
    println!("fit: a garbled tau");
    let mut samples = synthetic(TRUTH, &[]);
    samples[3].tau = f64::NAN;
    assert!(matches!(fit::fit(fixed(), start(), &samples), Err(FitError::Input(_))));

    println!("fit: a supply below the starting threshold");
    let mut samples = synthetic(TRUTH, &[]);
    samples.push(Sample {
        vdd: 0.45,
        theta: 298.15,
        tau: 1e-10,
    });
    assert!(matches!(
        fit::fit(fixed(), start(), &samples),
        Err(FitError::Overdrive { .. })
    ));

    println!("fit: four points away from the calibration point");
    let samples: Vec<Sample> = synthetic(TRUTH, &[]).into_iter().take(5).collect();
    assert_eq!(
        fit::fit(fixed(), start(), &samples).unwrap_err(),
        FitError::TooFewPoints(4)
    );

    println!("fit: garbled calibration figures");
    let mut broken = fixed();
    broken.tau_nom = 0.0;
    assert!(matches!(
        fit::fit(broken, start(), &synthetic(TRUTH, &[])),
        Err(FitError::Input(_))
    ));

    println!("fit: starts on or past a bound");
    for (label, vt_nom, delta) in [
        ("V_T0 on its upper bound", 1.7, 1e-3),
        ("delta past its upper bound", 0.6, 5.1e-3),
        ("delta past its lower bound", 0.6, -5.1e-3),
        ("V_T0 not a number", f64::NAN, 1e-3),
    ] {
        let error = fit::fit(fixed(), Start { vt_nom, delta }, &synthetic(TRUTH, &[])).unwrap_err();
        println!("  {label}: {error}");
        assert!(matches!(error, FitError::Input(_)), "{label}: {error}");
    }
}

#[test]
fn equation_seven_by_hand() {
    // Der at tt_n40C_1v95 with V_T0 0.6 V, delta 1 mV/K, Xk 1.2, alpha 1.4:
    // (233.15/298.15)^1.2 = 0.744459, 1.95/1.8 = 1.083333,
    // (1.2 / (1.95 - 0.6 - 0.065))^1.4 = (1.2/1.285)^1.4 = 0.908635
    let by_model = model([0.6, 1.0e-3, 1.2, 1.4]);
    let corner = Point::new(1.95, -40.0);
    let der = by_model.derating(corner.vdd, corner.theta()).unwrap();
    let by_hand = 0.744459 * 1.083333 * 0.908635;
    println!("fit: Der at {} is {der:.6}, by hand {by_hand:.6}", corner.corner());
    assert!((der / by_hand - 1.0).abs() < 1e-5);
}

#[test]
fn fit_files_read_back() {
    println!("fit file: the written layout reads");
    let file = DeviceFile::read(&Path::new(CASES).join("nfet_01v8.toml")).unwrap();
    assert_eq!(file.device, "nfet_01v8");
    assert_eq!(file.parameters.alpha, 1.46);
    assert_eq!(file.calibration.theta, 298.15);

    let faults = [
        ("garbled_number.toml", 24),
        ("unknown_field.toml", 19),
        ("missing_xk.toml", 17),
        ("missing_extracted.toml", 17),
    ];
    for (name, line) in faults {
        println!("fit file: {name} fails at line {line}");
        let error = DeviceFile::read(&Path::new(CASES).join(name)).unwrap_err();
        println!("  {error}");
        assert!(error.contains(&format!("{name}:{line}:")), "{error}");
    }
    println!("fit file: a missing file fails");
    let error = DeviceFile::read(&Path::new(CASES).join("no_such_device.toml")).unwrap_err();
    assert!(error.contains("no_such_device.toml"), "{error}");
}

#[test]
fn stack_fit_files_read_back() {
    println!("fit file: a stack's file reads, and the scaler's checked reader takes it");
    let path = Path::new(CASES).join("nfet_01v8_x2.toml");
    let file = DeviceFile::read(&path).unwrap();
    assert_eq!((file.device.as_str(), file.series), ("nfet_01v8_x2", 2));
    assert_eq!(file.model, "sky130_fd_pr__nfet_01v8");
    let text = std::fs::read_to_string(&path).unwrap();
    let checked = lastcorner::scale::device::Device::parse_fit(&text, "nfet_01v8_x2.toml").unwrap();
    assert_eq!(checked.name.as_deref(), Some("nfet_01v8_x2"));

    let faults = [
        ("stack_without_series.toml", "series"),
        ("stack_garbled_series.toml", "stack_garbled_series.toml:4:"),
        ("stack_wrong_series.toml", "stack_wrong_series.toml:4: series is 3, but nfet_01v8_x2 has 2"),
        ("stack_zero_series.toml", "stack_zero_series.toml:4: series is 0"),
    ];
    for (name, expected) in faults {
        println!("fit file: {name} fails");
        let error = DeviceFile::read(&Path::new(CASES).join(name)).unwrap_err();
        println!("  {error}");
        assert!(error.contains(name) && error.contains(expected), "{error}");
    }
}
