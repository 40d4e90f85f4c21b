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
