// Scaling against equations 5 and 7 worked by hand

use std::path::{Path, PathBuf};

use lastcorner::characterize::cell::StagesFile;
use lastcorner::characterize::header::Corner;
use lastcorner::scale::{Devices, Point, Scaler, SlewLaw};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/scale");
const LIMITS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml");
const RAMP: f64 = 1.0 / 0.6;

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn point(corner: &str) -> Point {
    Point::of(&Corner::from_limits(Path::new(LIMITS), corner).unwrap())
}

fn hand_devices() -> Devices {
    Devices::read_parameters(&case("hand/models")).unwrap()
}

fn scaler<'a>(devices: &'a Devices, corner: &str) -> Scaler<'a> {
    Scaler {
        devices,
        calibration: point("tt_025C_1v80"),
        target: point(corner),
        ramp_per_slew: RAMP,
        law: SlewLaw::Derate,
    }
}

fn within(found: f64, hand: f64, bound: f64, what: &str) {
    let error = (found - hand).abs() / hand.abs();
    eprintln!("  {what}: {:.6} ps against {:.6} ps by hand ({:.2e})", found * 1e3, hand * 1e3, error);
    assert!(error <= bound, "{what}: {found} against {hand}");
}

#[test]
fn two_stages_by_hand() {
    eprintln!("scale the hand two-stage arc to tt_n40C_1v60 at 0.6 ns and 1 fF");
    let devices = hand_devices();
    let stages = StagesFile::read(&case("hand/two_stages.stages.toml")).unwrap();
    let scaled = scaler(&devices, "tt_n40C_1v60").scale(&stages, "two_stages").unwrap();
    let edge = &scaled[0].edges[0];

    // equation 7 at 1.6 V and 233.15 K for each fit
    let der_n = (233.15f64 / 298.15).powf(0.8) * (1.6 / 1.8) * (1.2f64 / (1.6 - 0.6 - 0.001 * 65.0)).powf(1.5);
    let der_p = (233.15f64 / 298.15).powf(0.7) * (1.6 / 1.8) * (1.05f64 / (1.6 - 0.75 - 0.002 * 65.0)).powf(1.7);

    // stage 1 falls: slope 0.12 ns/ns on the ramps 0.5 and 1.0 ns, V_eff 1.8 * (0.12 * 2.5 - 0.25) = 0.09 V
    let veff_1 = 0.09 + 0.001 * 65.0;
    let stage_1 = 1.0 / 2.5 * (0.25 + veff_1 / 1.6) + (0.140 - 0.12 * 1.0) * der_n;

    // stage 2 rises: slope 0.2 ns/ns on all three ramps, V_eff 1.8 * (0.2 * 2.7 - 0.35) = 0.342 V
    let ramp_2 = 0.150 / 0.6 * der_n;
    let veff_2 = 0.342 + 0.002 * 65.0;
    let stage_2 = ramp_2 / 2.7 * (0.35 + veff_2 / 1.6) + (0.060 - 0.2 * 0.25) * der_p;

    within(edge.delay[2][0], stage_1 + stage_2, 1e-3, "cell_rise");
    within(edge.slew[2][0], 0.072 * der_p, 1e-3, "rise_transition");
    assert_eq!(edge.fallbacks, 1, "stage 2 at 10 fF fits on its two largest ramps");
}

#[test]
fn calibration_corner_gives_back_the_tables() {
    eprintln!("scale the hand two-stage arc to its own corner");
    let devices = hand_devices();
    let stages = StagesFile::read(&case("hand/two_stages.stages.toml")).unwrap();
    let scaled = scaler(&devices, "tt_025C_1v80").scale(&stages, "two_stages").unwrap();
    let edge = &scaled[0].edges[0];
    let stage = &stages.arc[0].edges[0].stages;
    for i in 0..3 {
        for j in 0..2 {
            let sum = stage[0].delay[i][j] + stage[1].delay[i][j];
            assert!((edge.delay[i][j] - sum).abs() < 1e-12, "delay ({i}, {j}): {} against {sum}", edge.delay[i][j]);
            assert!((edge.slew[i][j] - stage[1].slew[i][j]).abs() < 1e-12);
        }
    }
}

#[test]
fn negative_output_term_stops() {
    eprintln!("a table whose fitted slope leaves a negative output term");
    let devices = hand_devices();
    let stages = StagesFile::read(&case("hand/negative_output.stages.toml")).unwrap();
    let error = scaler(&devices, "tt_100C_1v80").scale(&stages, "negative_output.stages.toml").unwrap_err();
    eprintln!("  {error}");
    for part in [
        "negative_output.stages.toml",
        "arc A -> Y (negative_unate)",
        "input rise",
        "stage 1 (Y fall)",
        "index_1 point 2 (0.3 ns)",
        "index_2 point 1 (0.001 pF)",
        "-140.0000 ps",
    ] {
        assert!(error.contains(part), "{part} missing from: {error}");
    }
}

/// One stage whose output term is `margin` at the two slow ramps
fn margin_case(margin: f64) -> StagesFile {
    let text = std::fs::read_to_string(case("hand/negative_output.stages.toml")).unwrap();
    let mut file: StagesFile = toml::from_str(&text).unwrap();
    let stage = &mut file.arc[0].edges[0].stages[0];
    stage.delay = vec![vec![0.01, 0.01], vec![0.05 + margin, 0.05], vec![0.1 + margin, 0.1]];
    file
}

#[test]
fn output_term_on_both_sides_of_zero() {
    eprintln!("output terms of +1 fs and -1 fs");
    let devices = hand_devices();
    let scaler = scaler(&devices, "tt_125C_1v60");
    assert!(scaler.scale(&margin_case(1e-6), "plus").is_ok());
    let error = scaler.scale(&margin_case(-1e-6), "minus").unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("index_1 point 2") && error.contains("negative"), "{error}");
}

#[test]
fn split_law_keeps_the_calibration_and_moves_the_slew() {
    eprintln!("the split slew law at the calibration corner and at tt_n40C_1v60");
    let devices = hand_devices();
    let stages = StagesFile::read(&case("hand/two_stages.stages.toml")).unwrap();
    let mut same = scaler(&devices, "tt_025C_1v80");
    same.law = SlewLaw::Split;
    let edge = &same.scale(&stages, "two_stages").unwrap()[0].edges[0];
    assert!((edge.slew[2][0] - 0.072).abs() < 1e-12);

    // stage 2 slew at 10 fF: fit 0.1 ns/ns on the ramps 0.15 and 0.25 ns, W_eff 1.8 * (0.1 * 2.7 - 0.35) = -0.144 V
    let mut cold = scaler(&devices, "tt_n40C_1v60");
    cold.law = SlewLaw::Split;
    let edge = &cold.scale(&stages, "two_stages").unwrap()[0].edges[0];
    let der_n = (233.15f64 / 298.15).powf(0.8) * (1.6 / 1.8) * (1.2f64 / (1.6 - 0.6 - 0.001 * 65.0)).powf(1.5);
    let der_p = (233.15f64 / 298.15).powf(0.7) * (1.6 / 1.8) * (1.05f64 / (1.6 - 0.75 - 0.002 * 65.0)).powf(1.7);

    // stage 1 slew under the same law: fit 0.12 ns/ns, W_eff 0.09 V, drive part 0.15 - 0.12 = 0.03 ns
    let ramp_1 = (1.0 / 2.5 * (0.25 + (0.09 + 0.001 * 65.0) / 1.6) + 0.03 * der_n) / 0.6;
    let weff = -0.144 + 0.002 * 65.0;
    let hand = ramp_1 / 2.7 * (0.35 + weff / 1.6) + (0.140 - 0.1 * 0.25) * der_p;
    within(edge.slew[2][1], hand, 1e-3, "rise_transition, split law");
}

/// A TOML file of the level-2 cases, read as plain values
fn toml_of(path: &Path) -> toml::Value {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn numbers(value: &toml::Value) -> Vec<f64> {
    value.as_array().unwrap().iter().map(|v| v.as_float().unwrap()).collect()
}

fn number(value: &toml::Value, key: &str) -> f64 {
    value[key].as_float().unwrap_or_else(|| panic!("{key} is not a number"))
}

/// The part of the threshold file that a rising input of inv_1 runs through, at one corner
fn rising_stage<'a>(sweeps: &'a toml::Value, corner: &str) -> &'a toml::Value {
    let record = sweeps["corner"].as_array().unwrap().iter().find(|c| c["name"].as_str() == Some(corner)).unwrap();
    let parts: Vec<&toml::Value> =
        record["part"].as_array().unwrap().iter().filter(|p| p["input_edge"].as_str() == Some("rise")).collect();
    assert_eq!(parts.len(), 1, "one part with a rising input at {corner}");
    let stages = parts[0]["stage"].as_array().unwrap();
    assert_eq!(stages.len(), 1, "inv_1 has one stage");
    &stages[0]
}

#[test]
fn level_2_widest_slew_by_hand() {
    eprintln!("scale inv_1 cell_fall to tt_n40C_1v60 at 1.5 ns and 0.5 fF by level 2, and work the entry by hand");
    let level2 = Path::new(CASES).join("level2");
    let models = Path::new(CASES).join("sample/models");
    let stages_path = level2.join("sky130_fd_sc_hd__inv_1.stages.toml");
    let lib_path = level2.join("sky130_fd_sc_hd__inv_1.lib");
    let sweeps_path = level2.join("sky130_fd_sc_hd__inv_1.A.toml");
    let scratch = std::env::temp_dir().join(format!("lastcorner-hand-{}", std::process::id()));
    std::fs::create_dir_all(&scratch).unwrap();
    let residual_path = scratch.join("sky130_fd_sc_hd__inv_1.residual.toml");
    let fragment_path = scratch.join("sky130_fd_sc_hd__inv_1.lib");

    // fit the residual on the committed fit runs, as make residuals does
    eprintln!("  fit the residual of inv_1 on its fit runs");
    let fit = lastcorner::scale::calibrate::Job {
        stages: stages_path.clone(),
        lib: lib_path.clone(),
        models: models.clone(),
        limits: LIMITS.into(),
        thresholds: vec![sweeps_path.clone()],
        runs: vec![level2.join("sky130_fd_sc_hd__inv_1.A.fitruns.toml")],
        out: residual_path.clone(),
        cubic: true,
        keep_misses: true,
    };
    lastcorner::scale::calibrate::run(&fit).unwrap();

    // scale the fragment by the scaler itself
    eprintln!("  scale the fragment to tt_n40C_1v60");
    let job = lastcorner::scale::Job {
        stages: stages_path.clone(),
        lib: lib_path,
        models: models.clone(),
        corner: "tt_n40C_1v60".into(),
        limits: LIMITS.into(),
        out: fragment_path.clone(),
        law: SlewLaw::Derate,
        measure: None,
        cache: scratch.join("cache"),
        level: 2,
        thresholds: vec![sweeps_path.clone()],
        residual: Some(residual_path.clone()),
    };
    lastcorner::scale::run(&job).unwrap();
    let fragment = lastcorner::liberty::read_own(&fragment_path).unwrap();
    let cell = fragment.groups("cell").next().unwrap();
    let timing = cell.group("pin", "Y").unwrap().groups("timing").next().unwrap();
    let table = lastcorner::liberty::Table::from_group(timing.groups("cell_fall").next().unwrap(), "fragment").unwrap();
    let row = table.index_1.len() - 1;
    assert_eq!((table.index_1[row], table.index_2[0]), (1.5, 0.0005));
    let found = table.values[row][0];

    // check the corner against its name
    let target = point("tt_n40C_1v60");
    assert_eq!((target.vdd, target.theta), (1.6, -40.0 + 273.15));
    let (vdd, theta, vdd_nom, theta_nom): (f64, f64, f64, f64) = (1.6, 233.15, 1.8, 298.15);

    // work Der of equation 7 for the stage's network, nfet_01v8
    let fit_n = toml_of(&models.join("nfet_01v8.toml"));
    let p = &fit_n["parameters"];
    let (vt, delta, xk, alpha) =
        (number(p, "vt_nom_v"), number(p, "delta_v_per_k"), number(p, "xk"), number(p, "alpha"));
    let der = (theta / theta_nom).powf(xk) * (vdd / vdd_nom)
        * ((vdd_nom - vt) / (vdd - vt + delta * (theta - theta_nom))).powf(alpha);

    // read the stage's calibration delay at tau' / Der along its own input ramps, at the first load
    let stages = toml_of(&stages_path);
    let arc = &stages["arc"][0];
    let edge = arc["edges"].as_array().unwrap().iter().find(|e| e["input"].as_str() == Some("rise")).unwrap();
    let stage = &edge["stages"][0];
    assert_eq!((stage["edge"].as_str(), stage["network"].as_str()), (Some("fall"), Some("nfet_01v8")));
    let ramps: Vec<f64> = numbers(&arc["stage_index_1"]).iter().map(|s| s / 0.6).collect();
    let delays: Vec<f64> = stage["delay"].as_array().unwrap().iter().map(|r| numbers(r)[0]).collect();
    let tau = 1.5 / 0.6;
    let read = tau / der;
    let k = ramps.windows(2).position(|w| w[0] <= read && read <= w[1]).expect("tau' / Der lies on the stage rows");
    let d = delays[k] + (read - ramps[k]) / (ramps[k + 1] - ramps[k]) * (delays[k + 1] - delays[k]);

    // add the slope term, g = tau * (V_M / V - 1/2) for a rising input, at the target less at calibration
    let sweeps = toml_of(&sweeps_path);
    let (calibration, moved) = (rising_stage(&sweeps, "tt_025C_1v80"), rising_stage(&sweeps, "tt_n40C_1v60"));
    let (vm, vm_moved, l) = (number(calibration, "vm_v"), number(moved, "vm_v"), number(moved, "l"));
    let slope = tau * (vm_moved / vdd - 0.5) - tau * (vm / vdd_nom - 0.5);

    // sum the residual of cell_fall, c_pq * phi_p(S, C) * psi_q(V, theta)
    let residual = toml_of(&residual_path);
    let fit = residual["fit"]
        .as_array()
        .unwrap()
        .iter()
        .find(|f| f["edge"].as_str() == Some("rise") && f["table"].as_str() == Some("cell_fall"))
        .unwrap();
    let (s, x) = (1.5f64, (0.0005f64 * 1000.0).ln());
    let (v, t) = ((vdd - 1.8) / 0.2, (-40.0 - 25.0) / 100.0);
    let phi = |name: &str| match name {
        "1" => 1.0,
        "S" => s,
        "x" => x,
        "S*x" => s * x,
        "S^2" => s * s,
        "x^2" => x * x,
        "S^3" => s * s * s,
        "S^2*x" => s * s * x,
        "S*x^2" => s * x * x,
        other => panic!("slew and load term {other}"),
    };
    let psi = |name: &str| match name {
        "v" => v,
        "t" => t,
        "v*t" => v * t,
        "v^2" => v * v,
        "t^2" => t * t,
        "l" => l,
        "l*v" => l * v,
        "l^2" => l * l,
        other => panic!("corner term {other}"),
    };
    let mut r = 0.0;
    for (p, row) in fit["coefficients"].as_array().unwrap().iter().enumerate() {
        for (q, c) in numbers(row).iter().enumerate() {
            r += c * phi(fit["phi"][p].as_str().unwrap()) * psi(fit["psi"][q].as_str().unwrap());
        }
    }

    let hand = der * d + slope + r;
    eprintln!(
        "  Der_N {der:.5}, read at {:.4} ns: Der * d {:.3} ps, slope term {:+.3} ps (V_M {vm:.4} V to {vm_moved:.4} V), residual {:+.3} ps",
        read,
        der * d * 1e3,
        slope * 1e3,
        r * 1e3
    );
    within(found, hand, 1e-3, "cell_fall at 1.5 ns and 0.5 fF, tt_n40C_1v60");

    // keep the slope term far above the 0.1 % bound, so that a scaler without it fails here
    assert!(slope.abs() > 0.1 * hand.abs(), "slope term {slope} ns against {hand} ns");
    std::fs::remove_dir_all(&scratch).ok();
}
