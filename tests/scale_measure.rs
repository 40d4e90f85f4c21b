// Direct comparison against a second simulation

use std::path::{Path, PathBuf};
use std::process::Command;

use lastcorner::scale::{self, SlewLaw};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/scale");
const LIMITS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml");

fn sample(name: &str) -> PathBuf {
    Path::new(CASES).join("sample").join(name)
}

/// Delay and falling slew of inv_1 for a rising input, from ngspice in batch mode
fn batch_run(dir: &Path, netlist: &Path) -> (f64, f64) {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let deck = format!(
        "* inv_1 at tt_125C_1v60, rising input of 1.5 ns slew, 0.5 fF load
.lib \"{root}/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include \"{}\"
.temp 125
Vvpwr VPWR 0 1.6
Vvgnd VGND 0 0
Vvpb VPB 0 1.6
Vvnb VNB 0 0
Va A 0 pwl(0 0 50p 0 2.55n 1.6)
Cload Y 0 0.5f
Xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.tran 1p 4n
.meas tran input when v(a)=0.8 rise=1
.meas tran output when v(y)=0.8 fall=1
.meas tran high when v(y)=1.28 fall=1
.meas tran low when v(y)=0.32 fall=1
.end
",
        netlist.display()
    );
    std::fs::write(dir.join("inv_1.sp"), deck).unwrap();
    // Cap OpenMP at one thread, because ngspice takes its thread count from
    // num_threads (2 by default) and not from OMP_NUM_THREADS.
    let run = Command::new("ngspice")
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .env("OMP_THREAD_LIMIT", "1")
        .args(["-b", "inv_1.sp"])
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&run.stdout).to_string();
    let measure = |name: &str| {
        text.lines()
            .find_map(|line| {
                let (left, right) = line.split_once('=')?;
                (left.trim() == name).then(|| right.split_whitespace().next()?.parse::<f64>().ok()).flatten()
            })
            .unwrap_or_else(|| panic!("ngspice gave no {name}:\n{text}"))
    };
    ((measure("output") - measure("input")) * 1e12, (measure("low") - measure("high")) * 1e12)
}

/// Scaled and simulated picoseconds of one row of the comparison table
fn row(report: &str, table: &str) -> (f64, f64) {
    let line = report
        .lines()
        .find(|l| l.contains(&format!("| {table} | tt_125C_1v60 | 1.5 | 0.0005 |")))
        .unwrap_or_else(|| panic!("no {table} row in:\n{report}"));
    let cells: Vec<&str> = line.split('|').map(str::trim).collect();
    (cells[6].parse().unwrap(), cells[7].parse().unwrap())
}

#[test]
fn measured_entry_matches_a_batch_run() {
    eprintln!("inv_1 at tt_125C_1v60, 1.5 ns and 0.5 fF: lastcorner scale --measure against ngspice -b");
    let dir = std::env::temp_dir().join(format!("lastcorner-scale-measure-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let netlist = sample("sky130_fd_sc_hd__inv_1.spice");
    let job = scale::Job {
        stages: sample("sky130_fd_sc_hd__inv_1.stages.toml"),
        lib: sample("sky130_fd_sc_hd__inv_1.lib"),
        models: sample("models"),
        corner: "tt_125C_1v60".to_string(),
        limits: PathBuf::from(LIMITS),
        out: dir.join("inv_1.lib"),
        law: SlewLaw::Derate,
        measure: Some(netlist.clone()),
        cache: dir.join("cache"),
        level: 1,
        thresholds: Vec::new(),
        residual: None,
    };
    let report = scale::run(&job).unwrap();
    let (_, delay) = row(&report, "cell_fall");
    let (_, slew) = row(&report, "fall_transition");
    eprintln!("  lastcorner: cell_fall {delay} ps, fall_transition {slew} ps");

    let (batch_delay, batch_slew) = batch_run(&dir, &netlist);
    eprintln!("  ngspice -b: cell_fall {batch_delay:.2} ps, fall_transition {batch_slew:.2} ps");
    assert!((delay - batch_delay).abs() <= 0.005 * batch_delay.abs(), "{delay} against {batch_delay}");
    assert!((slew - batch_slew).abs() <= 0.005 * batch_slew, "{slew} against {batch_slew}");
}
