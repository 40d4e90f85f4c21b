// Audit entry of inv_1 at a target corner against a second simulation

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use lastcorner::characterize::bench::Bench;
use lastcorner::characterize::cell::{ArcRun, CellView, TABLES};
use lastcorner::characterize::header::{Corner, KitHeader};
use lastcorner::characterize::netlist::Subckt;
use lastcorner::liberty;
use lastcorner::scale::audit::Part;
use lastcorner::spice::Cache;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CELL: &str = "sky130_fd_sc_hd__inv_1";
const CORNER: &str = "tt_n40C_1v60";
const DECK: &str = "tests/cases/audit/inv_1_entry.sp";
const FRAGMENT: &str = "tests/cases/audit/inv_1_tt_n40C_1v60.lib";
const NETLIST: &str = "tests/fixtures/stages/sky130_fd_sc_hd__inv_1.spice";
const LIMITS: &str = "signoff/lastcorner.limits.toml";
/// Largest difference of a table value from the second run
const BOUND: f64 = 0.01;

/// Measured results of an ngspice batch run, by name. A failed measurement is an error.
fn measures(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    if let Some(line) = output.lines().find(|l| l.contains("failed!") || l.trim_start().starts_with("Error")) {
        return Err(format!("ngspice reports: {}", line.trim()));
    }
    let mut found = BTreeMap::new();
    for name in names {
        let value = output
            .lines()
            .find_map(|line| {
                let (left, right) = line.split_once('=')?;
                (left.trim() == *name).then(|| right.split_whitespace().next().unwrap_or_default().to_string())
            })
            .ok_or_else(|| format!("no result for {name}"))?;
        let number: f64 = value.parse().map_err(|_| format!("result {name} = {value} is not a number"))?;
        if !number.is_finite() {
            return Err(format!("result {name} is {number}"));
        }
        found.insert(name.to_string(), number);
    }
    Ok(found)
}

/// A named figure of the deck's .param lines
fn deck_param(deck: &str, name: &str) -> f64 {
    deck.lines()
        .filter(|l| l.starts_with(".param"))
        .flat_map(|l| l.split_whitespace().skip(1))
        .find_map(|word| word.split_once('=').filter(|(n, _)| *n == name).and_then(|(_, v)| v.parse().ok()))
        .unwrap_or_else(|| panic!("{DECK}: no number for .param {name}"))
}

fn within(found: f64, second: f64) -> bool {
    (found - second).abs() <= BOUND * second.abs()
}

#[test]
fn audit_entry_agrees_with_a_second_run() {
    let root = Path::new(ROOT);
    let kit_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let kit_path =
        PathBuf::from(kit_root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let deck = std::fs::read_to_string(root.join(DECK)).unwrap();
    let (slew, load) = (deck_param(&deck, "slew"), deck_param(&deck, "load"));
    let scratch = std::env::temp_dir().join(format!("lastcorner-audit-entry-{}", std::process::id()));
    std::fs::create_dir_all(&scratch).unwrap();

    // the deck's entry and corner are the fragment's
    let fragment = liberty::read_own(&root.join(FRAGMENT)).unwrap();
    let table = fragment
        .groups("cell")
        .flat_map(|c| c.groups("pin"))
        .flat_map(|p| p.groups("timing"))
        .flat_map(|t| t.groups("cell_rise"))
        .next()
        .map(|g| liberty::Table::from_group(g, FRAGMENT).unwrap())
        .expect("a cell_rise table in the fragment");
    assert_eq!((table.index_1.as_slice(), table.index_2.as_slice()), ([slew].as_slice(), [load].as_slice()), "entry of {DECK}");
    let corner = Corner::from_limits(&root.join(LIMITS), CORNER).unwrap();
    assert_eq!((deck_param(&deck, "vdd"), corner.vdd), (1.6, 1.6), "supply of {DECK}");
    assert!(deck.contains(".temp -40\n") && corner.temp == -40.0, "temperature of {DECK}");

    // the audit in a process of its own, and the deck in plain ngspice, beside the bench below
    eprintln!("run lastcorner audit on {FRAGMENT} at {CORNER}");
    let part_path = scratch.join("part.toml");
    let audit = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .current_dir(&scratch)
        .env("OMP_NUM_THREADS", "1")
        .args(["audit", "--cell", CELL, "--pin", "A", "--corner", CORNER])
        .arg("--netlist")
        .arg(root.join(NETLIST))
        .arg("--kit-lib")
        .arg(&kit_path)
        .arg("--limits")
        .arg(root.join(LIMITS))
        .arg("--scaled")
        .arg(format!("1={}", root.join(FRAGMENT).display()))
        .arg("--cache")
        .arg(scratch.join("cache-audit"))
        .arg("--out")
        .arg(&part_path)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("the lastcorner binary");
    eprintln!("run ngspice -b {DECK}");
    // Cap OpenMP at one thread, because ngspice takes its thread count from
    // num_threads (2 by default) and not from OMP_NUM_THREADS.
    let batch = Command::new("ngspice")
        .arg("-b")
        .arg(root.join(DECK))
        .env("OMP_NUM_THREADS", "1")
        .env("OMP_THREAD_LIMIT", "1")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("ngspice must be on the PATH");

    // the fit runs' bench, loaded at the calibration corner and moved to the target
    eprintln!("run the entry on a bench loaded at tt_025C_1v80 and moved to {CORNER}");
    let kit_file = kit_path.display().to_string();
    let kit = liberty::parse_file(&kit_path).unwrap_or_else(|e| panic!("{e}"));
    let thresholds = KitHeader::read(&kit, &kit_file).unwrap().thresholds;
    let view = CellView::read(&kit, CELL, &kit_file).unwrap();
    let arcs = view.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related_pin == "A").expect("arc A -> Y");
    let outputs: Vec<String> = view.outputs.iter().map(|(o, _)| o.clone()).collect();
    let calibration = Corner::from_limits(&root.join(LIMITS), "tt_025C_1v80").unwrap();
    let subckt = Subckt::read(&root.join(NETLIST), CELL).unwrap();
    let cache = Cache::open(scratch.join("cache-moved")).unwrap();
    let mut bench =
        Bench::new(CELL, &root.join(NETLIST), &subckt.ports, &view.inputs, &outputs, &calibration, &thresholds, cache)
            .unwrap();
    let at_calibration = ArcRun::new(&mut bench, arc, &subckt, &outputs).unwrap().values(slew, load).unwrap();
    bench.set_corner(&corner).unwrap();
    let moved = ArcRun::new(&mut bench, arc, &subckt, &outputs).unwrap().values(slew, load).unwrap();

    // collect both processes
    let batch = batch.wait_with_output().unwrap();
    let text = String::from_utf8_lossy(&batch.stdout).to_string() + &String::from_utf8_lossy(&batch.stderr);
    assert!(batch.status.success(), "ngspice -b {DECK} failed with {}:\n{text}", batch.status);
    let names = ["rise_a", "rise_y", "fall_a", "fall_y", "rise_transition", "fall_transition"];
    let second = measures(&text, &names).unwrap_or_else(|e| panic!("{DECK}: {e}"));
    let audit = audit.wait_with_output().unwrap();
    let log = String::from_utf8_lossy(&audit.stdout).to_string() + &String::from_utf8_lossy(&audit.stderr);
    assert!(audit.status.success(), "lastcorner audit failed with {}:\n{log}", audit.status);
    let part = Part::read(&part_path).unwrap();
    let _ = std::fs::remove_dir_all(&scratch);

    // the second run's figures in the order of TABLES (ns)
    let ns = |name: &str| second[name] * 1e9;
    let reference = [
        ns("fall_y") - ns("fall_a"),
        ns("rise_y") - ns("rise_a"),
        ns("rise_transition"),
        ns("fall_transition"),
    ];

    // a swapped edge or a factor of 2 must fall outside the bound
    for (rise, fall) in [(reference[0], reference[1]), (reference[2], reference[3])] {
        assert!((rise - fall).abs() > 3.0 * BOUND * rise.max(fall), "the edges are too close to tell apart: {rise} and {fall}");
    }

    // compare each table of the audit part and of the moved bench
    assert_eq!(part.arc.len(), 1, "one arc and level in the part");
    let mut misses = Vec::new();
    eprintln!("{CORNER} at {slew} ns and {load} pF: audit, moved bench, calibration corner and second run (ps)");
    for (t, name) in TABLES.iter().enumerate() {
        let judged = &part.arc[0].tables[t];
        assert_eq!((judged.table.as_str(), judged.entries), (*name, 1));
        assert_eq!((judged.worst.slew, judged.worst.load), (slew, load));
        let audited = judged.worst.simulated;
        eprintln!(
            "  {name}: {:.3}, {:.3}, {:.3} against {:.3} ({:+.2} %, {:+.2} %)",
            audited * 1e3,
            moved[t] * 1e3,
            at_calibration[t] * 1e3,
            reference[t] * 1e3,
            100.0 * (audited / reference[t] - 1.0),
            100.0 * (moved[t] / reference[t] - 1.0)
        );
        for (what, found) in [("audit", audited), ("moved bench", moved[t])] {
            if !within(found, reference[t]) {
                misses.push(format!("{what} {name}"));
            }
        }

        // the moved bench runs the very circuit that a bench loaded at the corner runs
        if (moved[t] - audited).abs() > 1e-9 * audited.abs() {
            misses.push(format!("moved bench {name} differs from the audit by {:e}", moved[t] - audited));
        }
    }
    assert!(misses.is_empty(), "outside {} % of the second run: {misses:?}", BOUND * 100.0);
}
