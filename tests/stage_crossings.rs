// Stage crossings of buf_1 against a second simulation

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use lastcorner::characterize::bench::Bench;
use lastcorner::characterize::cell::{ArcRun, CellView};
use lastcorner::characterize::header::{Corner, KitHeader};
use lastcorner::characterize::netlist::Subckt;
use lastcorner::liberty;
use lastcorner::spice::{Cache, Edge};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CELL: &str = "sky130_fd_sc_hd__buf_1";
const DECK: &str = "tests/cases/stages/buf_1_entry.sp";
const NETLIST: &str = "tests/fixtures/stages/sky130_fd_sc_hd__buf_1.spice";
/// Largest difference of a stage delay or slew from the second run
const BOUND: f64 = 0.02;

/// Measured results of an ngspice batch run, by name. A failed measurement is an error.
fn measures(output: &str, names: &[String]) -> Result<BTreeMap<String, f64>, String> {
    if let Some(line) = output.lines().find(|l| l.contains("failed!") || l.trim_start().starts_with("Error")) {
        return Err(format!("ngspice reports: {}", line.trim()));
    }
    let mut found = BTreeMap::new();
    for name in names {
        let value = output
            .lines()
            .find_map(|line| {
                let (left, right) = line.split_once('=')?;
                (left.trim() == name).then(|| right.split_whitespace().next().unwrap_or_default().to_string())
            })
            .ok_or_else(|| format!("no result for {name}"))?;
        let number: f64 = value.parse().map_err(|_| format!("result {name} = {value} is not a number"))?;
        if !number.is_finite() {
            return Err(format!("result {name} is {number}"));
        }
        found.insert(name.clone(), number);
    }
    Ok(found)
}

fn within(recorded: f64, second: f64) -> bool {
    (recorded - second).abs() <= BOUND * second.abs()
}

/// Slew and load of the entry, from the deck's own parameters (ns, pF)
fn entry(deck: &str) -> (f64, f64) {
    let mut values = BTreeMap::new();
    for line in deck.lines().filter(|l| l.starts_with(".param")) {
        for word in line.split_whitespace().skip(1) {
            if let Some((name, value)) = word.split_once('=') {
                if let Ok(number) = value.parse::<f64>() {
                    values.insert(name.to_string(), number);
                }
            }
        }
    }
    let get = |name: &str| *values.get(name).unwrap_or_else(|| panic!("{DECK}: no number for .param {name}"));
    (get("slew"), get("load"))
}

#[test]
fn stage_delays_agree_with_a_second_run() {
    let root = Path::new(ROOT);
    let deck_text = std::fs::read_to_string(root.join(DECK)).unwrap();
    let (slew, load) = entry(&deck_text);
    eprintln!("buf_1 A -> X at {slew} ns and {load} pF");

    // set up the characteriser's bench as lastcorner characterize does
    let kit_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let kit_path =
        PathBuf::from(kit_root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let kit_file = kit_path.display().to_string();
    let kit = liberty::parse_file(&kit_path).unwrap_or_else(|e| panic!("{e}"));
    let thresholds = KitHeader::read(&kit, &kit_file).unwrap().thresholds;
    let view = CellView::read(&kit, CELL, &kit_file).unwrap();
    let arcs = view.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related_pin == "A" && a.output == "X").expect("arc A -> X");
    let outputs: Vec<String> = view.outputs.iter().map(|(o, _)| o.clone()).collect();
    let corner = Corner::from_limits(&root.join("signoff/lastcorner.limits.toml"), "tt_025C_1v80").unwrap();
    let subckt = Subckt::read(&root.join(NETLIST), CELL).unwrap();

    // check that the deck's thresholds, ramp and corner are the bench's
    assert_eq!((thresholds.input, thresholds.output), (0.5, 0.5), "50 % crossings in {DECK}");
    assert_eq!(
        (thresholds.slew_low, thresholds.slew_high, thresholds.derate),
        (0.2, 0.8, 1.0),
        "20-80 % slews in {DECK}"
    );
    assert!((thresholds.ramp_per_slew * 0.6 - 1.0).abs() < 1e-6, "ramp of slew/0.6 in {DECK}");
    assert_eq!((corner.vdd, corner.temp, corner.process.as_str()), (1.8, 25.0, "tt"), "corner of {DECK}");

    let scratch = std::env::temp_dir().join(format!("lastcorner-stage-crossings-{}", std::process::id()));
    let cache = Cache::open(&scratch).unwrap();
    let mut bench =
        Bench::new(CELL, &root.join(NETLIST), &subckt.ports, &view.inputs, &outputs, &corner, &thresholds, cache)
            .unwrap();
    let mut run = ArcRun::new(&mut bench, arc, &subckt, &outputs).unwrap();
    eprintln!("record the stages through the characteriser's bench");
    let recorded: Vec<(&str, Vec<_>)> = [("rise", Edge::Rise), ("fall", Edge::Fall)]
        .into_iter()
        .map(|(name, edge)| {
            let (mut entries, chosen) = run.stages(slew, load, edge).unwrap();
            (name, entries.swap_remove(chosen).nodes)
        })
        .collect();
    let _ = std::fs::remove_dir_all(&scratch);

    // run the deck in a plain ngspice process
    eprintln!("run ngspice -b {DECK}");
    // Cap OpenMP at one thread, because ngspice takes its thread count from
    // num_threads (2 by default) and not from OMP_NUM_THREADS.
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(root.join(DECK))
        .env("OMP_NUM_THREADS", "1")
        .env("OMP_THREAD_LIMIT", "1")
        .output()
        .expect("ngspice must be on the PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice -b {DECK} failed with {}:\n{text}", output.status);
    let names: Vec<String> = ["rise", "fall"]
        .iter()
        .flat_map(|edge| ["a", "mid", "x", "mid_slew", "x_slew"].map(|what| format!("{edge}_{what}")))
        .collect();
    let second = measures(&text, &names).unwrap_or_else(|e| panic!("{DECK}: {e}"));
    let ns = |name: String| second[&name] * 1e9;

    let mut misses = Vec::new();
    for (edge, stages) in &recorded {
        let chain: Vec<&str> = stages.iter().map(|s| s.node.as_str()).collect();
        assert_eq!(chain, ["a_27_47#", "X"], "chain of A {edge}, which the deck probes");
        let delays =
            [ns(format!("{edge}_mid")) - ns(format!("{edge}_a")), ns(format!("{edge}_x")) - ns(format!("{edge}_mid"))];
        let slews = [ns(format!("{edge}_mid_slew")), ns(format!("{edge}_x_slew"))];

        // compare each stage
        eprintln!("A {edge}: stage, recorded and second run (ps)");
        for (k, stage) in stages.iter().enumerate() {
            for (what, mine, theirs) in [("delay", stage.delay, delays[k]), ("slew", stage.slew, slews[k])] {
                let verdict = if within(mine, theirs) { "holds" } else { "misses" };
                eprintln!(
                    "  {} {what}: {:.3} against {:.3} ({:+.2} %), {verdict}",
                    stage.node,
                    mine * 1e3,
                    theirs * 1e3,
                    100.0 * (mine / theirs - 1.0)
                );
                if !within(mine, theirs) {
                    misses.push(format!("A {edge} {} {what}", stage.node));
                }
            }
        }

        // compare the sum with the cell delay of the second run
        let sum: f64 = stages.iter().map(|s| s.delay).sum();
        let cell = ns(format!("{edge}_x")) - ns(format!("{edge}_a"));
        eprintln!("  sum of stages {:.3} against 50 % to 50 % {:.3}", sum * 1e3, cell * 1e3);
        if !within(sum, cell) {
            misses.push(format!("A {edge} sum of stages"));
        }

        // show that a swapped or missing stage misses
        let swapped = [stages[1].delay, stages[0].delay];
        let all_on_first = [sum, 0.0];
        let all_on_last = [0.0, sum];
        for (name, wrong) in
            [("swapped", swapped), ("whole delay on the first", all_on_first), ("whole delay on the last", all_on_last)]
        {
            let misses_too = wrong.iter().zip(&delays).any(|(w, d)| !within(*w, *d));
            eprintln!(
                "  {name} stages {:.3} and {:.3} would {}",
                wrong[0] * 1e3,
                wrong[1] * 1e3,
                if misses_too { "miss" } else { "hold" }
            );
            assert!(misses_too, "a {name} stage of A {edge} would pass the check");
        }
    }
    assert!(misses.is_empty(), "outside {} %: {misses:?}", BOUND * 100.0);
}

#[test]
fn bound_holds_on_both_sides() {
    eprintln!("check 2 % either way");
    assert!(within(1.0199, 1.0));
    assert!(!within(1.0201, 1.0));
    assert!(within(0.9801, 1.0));
    assert!(!within(0.9799, 1.0));
    assert!(!within(1.0, 1.0205));
    assert!(!within(1.0205, 1.0));
}

#[test]
fn ngspice_results_must_all_be_there() {
    eprintln!("read .meas results, missing and failed ones");
    let names = vec!["rise_a".to_string(), "rise_x_slew".to_string()];
    let good = "rise_a              =   5.83333e-11\n\
                rise_x_slew         =  2.606053e-10 targ=  4.294457e-10 trig=  1.688405e-10\n";
    let found = measures(good, &names).unwrap();
    assert_eq!((found["rise_a"], found["rise_x_slew"]), (5.83333e-11, 2.606053e-10));
    let error = measures("rise_a = 5.8e-11\n", &names).unwrap_err();
    assert!(error.contains("no result for rise_x_slew"), "{error}");
    let failed = format!(
        "{good}Error: measure  rise_x  when(WHEN) : out of interval\n .meas tran rise_x when v(xrise)=2.5 rise=1 failed!\n"
    );
    assert!(measures(&failed, &names).unwrap_err().contains("out of interval"));
    let garbled = "rise_a = 5.8e-1x1\nrise_x_slew = 2.6e-10\n";
    assert!(measures(garbled, &names).unwrap_err().contains("not a number"));
}
