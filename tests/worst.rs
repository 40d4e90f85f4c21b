// Worst-corner finder against the scaler, and its refusal of bad inputs

use std::path::Path;
use std::process::{Command, Output, Stdio};

use lastcorner::corner::worst;
use lastcorner::liberty;

#[path = "support/worst.rs"]
#[allow(dead_code)]
mod support;

use support::{case, inputs, job, root, scratch, Inputs, LIMITS_FILE as LIMITS};

#[test]
fn finder_gives_the_values_that_scale_writes() {
    let folder = scratch("written");
    let inputs = inputs("inv_1", &folder);
    let job = job(&inputs, &folder, &[1.60, 1.80, 1.95], &[-40.0, 25.0, 125.0]);
    let evaluated = worst::evaluate(&job).unwrap();

    eprintln!("scale inv_1 to tt_n40C_1v80 by level 2 and compare every entry with the finder's");
    let fragment = folder.join("scaled.lib");
    let scale = lastcorner::scale::Job {
        stages: inputs.stages.clone(),
        lib: inputs.lib.clone(),
        models: case("models"),
        corner: "tt_n40C_1v80".into(),
        limits: root().join(LIMITS),
        out: fragment.clone(),
        law: lastcorner::scale::SlewLaw::Derate,
        measure: None,
        cache: folder.join("cache"),
        level: 2,
        thresholds: vec![inputs.thresholds.clone()],
        residual: Some(inputs.residual.clone()),
    };
    lastcorner::scale::run(&scale).unwrap();
    let library = liberty::read_own(&fragment).unwrap();
    let timing = library.groups("cell").next().unwrap().group("pin", "Y").unwrap().groups("timing").next().unwrap();
    let arcs = &evaluated.points[1][0];
    let mut compared = 0;
    for edge in &arcs[0].edges {
        let (delay, slew) = if edge.output == "rise" { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        for (name, values) in [(delay, &edge.delay), (slew, &edge.slew)] {
            let table = liberty::Table::from_group(timing.groups(name).next().unwrap(), "scaled.lib").unwrap();
            for (i, row) in values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    let written = table.values[i][j];
                    assert!((written - value).abs() <= 1e-9 * value.abs().max(1e-3), "{name} ({i}, {j}): written {written}, finder {value}");
                    compared += 1;
                }
            }
        }
    }
    eprintln!("  {compared} entries agree to the written digits");
    assert!(compared > 4 * 100);
    let _ = std::fs::remove_dir_all(&folder);
}

fn lastcorner(arguments: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .current_dir(folder)
        .args(arguments)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .output()
        .unwrap()
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// Arguments of lastcorner worst on the committed inv_1, with one of them replaced
fn arguments(inputs: &Inputs, folder: &Path, replace: &[(&str, String)]) -> Vec<String> {
    let mut options = vec![
        ("--stages", inputs.stages.display().to_string()),
        ("--lib", inputs.lib.display().to_string()),
        ("--models", case("models").display().to_string()),
        ("--limits", root().join(LIMITS).display().to_string()),
        ("--thresholds", inputs.thresholds.display().to_string()),
        ("--residual", inputs.residual.display().to_string()),
        ("--pending", case("pending_none").display().to_string()),
        ("--vdd", "1.60,1.80,1.95".to_string()),
        ("--temp", "-40,25,125".to_string()),
        ("--out", folder.join("out.txt").display().to_string()),
        ("--toml", folder.join("out.toml").display().to_string()),
        ("--summary", folder.join("out.summary.md").display().to_string()),
    ];
    for (option, value) in replace {
        let slot = options.iter_mut().find(|(o, _)| o == option).unwrap();
        slot.1 = value.clone();
    }
    let mut words = vec!["worst".to_string()];
    for (option, value) in options {
        words.push(format!("{option}={value}"));
    }
    words
}

#[test]
fn bad_inputs_fail_naming_the_file() {
    let folder = scratch("bad");
    let inputs = inputs("inv_1", &folder);
    let run = |replace: &[(&str, String)]| {
        let words = arguments(&inputs, &folder, replace);
        let words: Vec<&str> = words.iter().map(String::as_str).collect();
        lastcorner(&words, &folder)
    };

    eprintln!("the committed inputs give all three reports, left-out rows of the pending list named");
    let output = run(&[("--pending", case("pending_inv_1").display().to_string())]);
    assert!(output.status.success(), "{}", text(&output));
    let report = std::fs::read_to_string(folder.join("out.txt")).unwrap();
    assert!(report.contains("left out at tt_n40C_1v60 (-40 C), so a worst that falls there at 1.60 V is not given: left out of the written library"), "{report}");
    let summary = std::fs::read_to_string(folder.join("out.summary.md")).unwrap();
    eprintln!("{summary}");

    // at 1.60 V cell_rise is worst cold at every point, where inv_1 is left out, and
    // cell_fall worst hot at some points, where it is written, and cold at the rest
    let line = |table: &str| summary.lines().find(|l| l.starts_with("| inv_1 |") && l.contains(&format!("| {table} |"))).unwrap().to_string();
    assert!(line("cell_rise").contains("| cell_rise | left out (tt_n40C_1v60) |"), "{summary}");
    assert!(line("cell_fall").contains("| cell_fall | both: hot (125 C) at "), "{summary}");
    assert!(line("cell_fall").contains(", left out (tt_n40C_1v60) at "), "{summary}");
    assert!(std::fs::read_to_string(folder.join("out.toml")).unwrap().starts_with("# Written by lastcorner worst"));

    eprintln!("the fit corners lie outside the model's range, and every figure there is marked extrapolated");
    let output = run(&[("--vdd", "1.55,2.00".to_string()), ("--temp", "-45,60,130".to_string())]);
    assert!(output.status.success(), "{}", text(&output));
    let report = std::fs::read_to_string(folder.join("out.txt")).unwrap();
    let summary = std::fs::read_to_string(folder.join("out.summary.md")).unwrap();
    assert!(summary.starts_with("| cell | arc | table | 1.55 V extrapolated | 2.00 V extrapolated |"), "{summary}");
    for line in report.lines().filter(|l| l.starts_with("  | 0.01 | 0.50 |")) {
        eprintln!("  {line}");
        assert!(line.contains(" C extrapolated |") && line.contains("V extrapolated, "), "{line}");
    }
    assert!(!report.contains("60 C extrapolated"), "60 C lies in the range");

    // garbled and missing inputs
    let missing = folder.join("missing.toml").display().to_string();
    let garbled_models = folder.join("garbled_models");
    std::fs::create_dir_all(&garbled_models).unwrap();
    std::fs::copy(case("models/pfet_01v8_hvt.toml"), garbled_models.join("pfet_01v8_hvt.toml")).unwrap();
    std::fs::copy(root().join("tests/cases/model/garbled_number.toml"), garbled_models.join("nfet_01v8.toml")).unwrap();
    let lonely_models = folder.join("lonely_models");
    std::fs::create_dir_all(&lonely_models).unwrap();
    std::fs::copy(case("models/pfet_01v8_hvt.toml"), lonely_models.join("pfet_01v8_hvt.toml")).unwrap();
    let garbled_lib = root().join("tests/cases/audit/garbled.lib").display().to_string();
    let cases: Vec<(&str, String, String)> = vec![
        ("--lib", garbled_lib.clone(), format!("{garbled_lib}:")),
        ("--lib", missing.clone(), missing.clone()),
        ("--models", garbled_models.display().to_string(), format!("{}", garbled_models.join("nfet_01v8.toml").display())),
        ("--models", lonely_models.display().to_string(), format!("{}", lonely_models.join("nfet_01v8.toml").display())),
        ("--thresholds", case("garbled_threshold.toml").display().to_string(), format!("{}: TOML parse error at line 6", case("garbled_threshold.toml").display())),
        ("--thresholds", missing.clone(), missing.clone()),
        ("--pending", case("pending_garbled").display().to_string(), format!("{}:2:", case("pending_garbled").display())),
        ("--pending", case("pending_unknown_corner").display().to_string(), format!("{}:1:", case("pending_unknown_corner").display())),
        ("--vdd", "1.60:1.95x".to_string(), "--vdd 1.60:1.95x:".to_string()),
        ("--temp", "-40:125:5".to_string(), "--temp -40:125:5:".to_string()),
        ("--temp", "-40,-45".to_string(), "must rise".to_string()),
        ("--temp", "60".to_string(), "no sweep at 1.60 V and 60 C".to_string()),
    ];
    for (option, value, expected) in cases {
        let _ = std::fs::remove_file(folder.join("out.txt"));
        let output = run(&[(option, value.clone())]);
        let log = text(&output);
        eprintln!("  {option} {value}: {}", log.trim());
        assert_eq!(output.status.code(), Some(1), "{option} {value}: {log}");
        assert!(log.contains(&expected), "{option} {value}: expected {expected:?} in {log}");
        assert!(!folder.join("out.txt").exists(), "{option} {value} wrote a report");
    }
    let _ = std::fs::remove_dir_all(&folder);
}
