// Path delay of the engine against a separate ngspice batch run of the same deck

use std::path::{Path, PathBuf};
use std::process::Command;

use lastcorner::characterize::bench::models_path;
use lastcorner::characterize::header::Corner;
use lastcorner::path::spice::{self, Job};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const LIMITS: &str = "signoff/lastcorner.limits.toml";
const CORNER: &str = "tt_n40C_1v60";

fn root() -> &'static Path {
    Path::new(ROOT)
}

fn kit_lib() -> PathBuf {
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    PathBuf::from(kit).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// The falling-input deck at the corner with measurements at 50 %, run by `ngspice -b` (ns)
fn batch_delay(folder: &Path) -> f64 {
    let corner = Corner::from_limits(&root().join(LIMITS), CORNER).unwrap();
    let netlists = root().join("tests/fixtures/stages");
    let deck = spice::deck(&netlists, &models_path().unwrap(), &corner).unwrap();
    let half = corner.vdd / 2.0;
    let measures = format!(
        ".meas tran path_delay trig v(path_in) val={half} fall=1 targ v(path_out) val={half} fall=1\n.tran 1p 8n\n.end"
    );
    let text = deck.text.replace(" lo=0 hi=1", " lo=1 hi=0").replace(".tran 'tstep' 'tstop'\n.end", &measures);
    assert!(text.contains(" lo=1 hi=0") && text.contains(".meas tran path_delay"), "the deck's .param or .tran line was not found");
    let file = folder.join("path_fall.sp");
    std::fs::write(&file, text).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&file).current_dir(folder).env("OMP_NUM_THREADS", "1").output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    let line = printed
        .lines()
        .find(|l| l.trim_start().starts_with("path_delay"))
        .unwrap_or_else(|| panic!("ngspice -b printed no path_delay:\n{printed}\n{}", String::from_utf8_lossy(&output.stderr)));
    let value = line.split('=').nth(1).unwrap().split_whitespace().next().unwrap();
    value.parse::<f64>().unwrap() * 1e9
}

#[test]
fn engine_path_delay_agrees_with_a_batch_run() {
    let folder = std::env::temp_dir().join(format!("lastcorner-path-ngspice-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    eprintln!("simulate the path at {CORNER} through the engine");
    let job = Job {
        netlists: root().join("tests/fixtures/stages"),
        kit_lib: kit_lib(),
        limits: root().join(LIMITS),
        corners: vec![CORNER.to_string()],
        cache: folder.join("cache"),
        out: folder.join("ngspice.toml"),
    };
    let (runs, _) = spice::simulate(&job).unwrap();
    let engine = runs.iter().find(|r| r.input == "fall").unwrap();
    assert_eq!(engine.output, "fall");

    eprintln!("simulate the falling input again with ngspice -b");
    let batch = batch_delay(&folder);
    let error = (engine.delay_ns - batch) / batch * 100.0;
    eprintln!("engine {:.3} ps, ngspice -b {:.3} ps, {error:+.3} %", engine.delay_ns * 1e3, batch * 1e3);
    let _ = std::fs::remove_dir_all(&folder);
    assert!(error.abs() <= 0.5, "{error:+.3} % against 0.5 %");

    // the input ramp is the paper's 800 ps, 480 ps between 20 % and 80 %
    assert!((engine.input_slew_ns - 0.48).abs() < 0.002, "{} ns", engine.input_slew_ns);
}
