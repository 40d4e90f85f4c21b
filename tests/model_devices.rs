// Device and stack fits and inversion voltage against ngspice

use std::collections::BTreeMap;

use lastcorner::model::bench::DeviceBench;
use lastcorner::model::device::Polarity;
use lastcorner::model::flow::{self, HAND_BOUND, INTEGRAL_BOUND, INVERSION_BOUND, TARGET_BOUND};
use lastcorner::model::inversion::Crossing;
use lastcorner::model::points::CALIBRATION;
use lastcorner::model::report::{self, DeviceFile};
use lastcorner::scale;
use lastcorner::spice::Cache;

struct Outcome {
    name: String,
    holds: bool,
    figure: String,
}

// libngspice holds one instance per process, so every run is in this one test.
#[test]
fn hd_devices_against_ngspice() {
    let scratch = std::env::temp_dir().join(format!("lastcorner-devices-{}", std::process::id()));
    let names: Vec<String> = ["nfet_01v8", "pfet_01v8_hvt", "nfet_01v8_x2", "pfet_01v8_hvt_x2"]
        .iter()
        .map(|s| s.to_string())
        .collect();

    println!("devices: a device the models do not hold fails");
    let error = flow::devices(&["nfet_01v8_hvt".to_string()]).unwrap_err();
    println!("  {error}");
    assert!(error.contains("no subcircuit sky130_fd_pr__nfet_01v8_hvt"), "{error}");
    let error = flow::devices(&["nokit_nfet".to_string()]).unwrap_err();
    assert!(error.contains("sky130_fd_pr__nokit_nfet"), "{error}");

    println!("devices: loads without an input capacitance fail, naming the deck");
    let mut bench = DeviceBench::new(flow::devices(&names).unwrap(), Cache::open(&scratch).unwrap()).unwrap();
    let error = bench.transient(CALIBRATION, &BTreeMap::new()).unwrap_err();
    println!("  {error}");
    assert!(
        error.contains("decks/device_tau.sp") && error.contains("nfet_01v8"),
        "{error}"
    );
    drop(bench);

    println!("devices: sweep, fit and checks of {}", names.join(", "));
    let run = flow::fit_devices(&names, &scratch).unwrap();
    println!(
        "devices: {} ngspice runs, {} cached, {:.1} s",
        run.effort.runs, run.effort.cached, run.effort.seconds
    );
    let fitted: Vec<&str> = run.fits.iter().map(|fit| fit.device.name).collect();
    assert_eq!(fitted, names, "a device or stack is missing from the fit");

    let mut outcomes = Vec::new();
    for fit in &run.fits {
        let name = fit.device.name;
        let worst = fit.worst_target().unwrap();
        outcomes.push(Outcome {
            name: format!("targets {name}"),
            holds: fit.targets_hold(),
            figure: format!(
                "{:+.2} % at {} (bound {} %)",
                worst.error * 100.0,
                worst.point.corner(),
                TARGET_BOUND * 100.0
            ),
        });
        outcomes.push(Outcome {
            name: format!("swing integral {name}"),
            holds: fit.integral_holds(),
            figure: format!(
                "{:+.3} % (bound {} %)",
                fit.hand.integral_error * 100.0,
                INTEGRAL_BOUND * 100.0
            ),
        });
        match fit.hand_holds() {
            Some(holds) => outcomes.push(Outcome {
                name: format!("C V / I_on {name}"),
                holds,
                figure: format!("{:+.1} % (bound {} %)", fit.hand.error * 100.0, HAND_BOUND * 100.0),
            }),
            None => println!("devices: C V / I_on {name}: {:+.1} % (no bound)", fit.hand.error * 100.0),
        }

        // write the fit file, read it back and hand it to the scaler's checked reader
        let path = scratch.join("model").join(format!("{name}.toml"));
        let text = DeviceFile::from_fit(fit).and_then(|file| file.to_text()).unwrap();
        report::write_atomic(&path, &text).unwrap();
        let read = DeviceFile::read(&path).unwrap();
        assert_eq!((read.device.as_str(), read.series), (name, fit.device.series));
        let checked = scale::device::Device::parse_fit(&text, &path.display().to_string());
        outcomes.push(Outcome {
            name: format!("scaler reads {name}.toml"),
            holds: checked.is_ok(),
            figure: checked.err().unwrap_or_else(|| "accepted".to_string()),
        });

        // a stack is slower than its device, and faster than its devices one after another
        if fit.device.is_stack() {
            let single = run
                .fits
                .iter()
                .find(|other| other.device.name == fit.device.element)
                .expect("the stack's device is fitted beside it");
            let penalty = fit.model.fixed.tau_nom / single.model.fixed.tau_nom;
            outcomes.push(Outcome {
                name: format!("stack penalty {name}"),
                holds: penalty > 1.0 && penalty < f64::from(fit.device.series),
                figure: format!(
                    "tau {penalty:.3} times that of {} (between 1 and {})",
                    single.device.name, fit.device.series
                ),
            });
        }
    }

    for inversion in &run.inversions {
        let name = inversion.device.name;
        match (inversion.device.polarity, &inversion.second_run) {
            (Polarity::N, Some(second)) => outcomes.push(Outcome {
                name: format!("second run {name}"),
                holds: second.holds(),
                figure: format!(
                    "{:+.3} % at {:.4} V (bound {} %)",
                    second.difference * 100.0,
                    second.vdd,
                    INVERSION_BOUND * 100.0
                ),
            }),
            (Polarity::P, None) => outcomes.push(Outcome {
                name: format!("none below {name}"),
                holds: inversion.crossings.iter().all(|c| matches!(c, Crossing::NoneBelow(_))),
                figure: inversion
                    .crossings
                    .iter()
                    .map(|c| c.to_string())
                    .collect::<Vec<_>>()
                    .join(", "),
            }),
            (_, second) => panic!(
                "{name}: unexpected crossing result {:?}, second run {second:?}",
                inversion.crossings
            ),
        }
    }

    // judge every check
    let mut failures = Vec::new();
    for outcome in &outcomes {
        let verdict = if outcome.holds {
            "holds"
        } else {
            failures.push(format!("{}: {}", outcome.name, outcome.figure));
            "MISS"
        };
        println!("devices: {}: {} ({verdict})", outcome.name, outcome.figure);
    }
    let _ = std::fs::remove_dir_all(&scratch);
    assert!(failures.is_empty(), "checks that miss: {failures:?}");
}
