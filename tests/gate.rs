// Scale gate against the audit's own run, and its exit status

use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

use lastcorner::characterize::cell::TABLES;
use lastcorner::scale::audit::Part;
use lastcorner::scale::gate::Report;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CELL: &str = "sky130_fd_sc_hd__inv_1";
const CORNER: &str = "tt_n40C_1v60";
const ENTRY: &str = "tests/cases/audit/inv_1_tt_n40C_1v60.lib";
const CORNERS: &str = "tests/cases/audit/inv_1_tt_n40C_1v60_corners.lib";
const NETLIST: &str = "tests/fixtures/stages/sky130_fd_sc_hd__inv_1.spice";
const LIMITS: &str = "signoff/lastcorner.limits.toml";

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-gate-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The gate on a library at each corner, in the folder given, with a cache of its own there
fn gate(folder: &Path, targets: &[(&str, &Path, Option<&Path>)], extra: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_lastcorner"));
    command.current_dir(folder).env("OMP_NUM_THREADS", "1").args(["gate", "--cell", CELL, "--pin", "A"]);
    for (corner, lib, out) in targets {
        command.args(["--corner", corner]).arg("--lib").arg(lib);
        if let Some(out) = out {
            command.arg("--out").arg(out);
        }
    }
    command
        .arg("--netlist")
        .arg(Path::new(ROOT).join(NETLIST))
        .arg("--kit-lib")
        .arg(kit_lib())
        .arg("--limits")
        .arg(Path::new(ROOT).join(LIMITS))
        .arg("--cache")
        .arg(folder.join("cache-gate"))
        .args(extra)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped());
    command
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

#[test]
fn gate_fails_with_its_name_on_an_arc_it_cannot_judge() {
    let folder = scratch("exit");
    let corners = std::fs::read_to_string(Path::new(ROOT).join(CORNERS)).unwrap();
    let other = folder.join("other_cell.lib");
    std::fs::write(&other, corners.replace(CELL, "sky130_fd_sc_hd__buf_1")).unwrap();

    // the arc asked for is left out, so it cannot be judged
    eprintln!("run lastcorner gate --arc A->Y on a library without {CELL}");
    let output = gate(&folder, &[(CORNER, &other, Some(&folder.join("gate.toml")))], &["--arc", "A->Y", "--table", "cell_rise"]).output().unwrap();
    let log = text(&output);
    eprintln!("{log}");
    assert_eq!(output.status.code(), Some(1), "{log}");
    assert!(log.contains("scale gate") && log.contains("cannot be judged"), "{log}");
    assert!(!folder.join("gate.toml").exists(), "no report is written for an arc that cannot be judged");

    // without --arc the pin has nothing to judge, and the gate passes without a run
    eprintln!("run lastcorner gate on the same library for every arc of pin A");
    let output = gate(&folder, &[(CORNER, &other, Some(&folder.join("gate.toml")))], &[]).output().unwrap();
    let log = text(&output);
    eprintln!("{log}");
    assert!(output.status.success(), "{log}");
    let report = Report::read(&folder.join("gate.toml")).unwrap();
    assert_eq!((report.verdict.as_str(), report.transients), ("nothing to judge", 0));

    // without --out the report is printed ahead of the verdict
    let output = gate(&folder, &[(CORNER, &other, None)], &[]).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", text(&output));
    assert!(printed.starts_with("# Written by lastcorner gate") && printed.contains("verdict = \"nothing to judge\""), "{printed}");
    assert!(printed.trim_end().lines().last().unwrap().starts_with("nothing to judge at tt_n40C_1v60"), "{printed}");

    // the report may not replace an input
    let output = gate(&folder, &[(CORNER, &other, Some(&other))], &[]).output().unwrap();
    let log = text(&output);
    assert_eq!(output.status.code(), Some(1), "{log}");
    assert!(log.contains("would overwrite the input"), "{log}");
    assert_eq!(std::fs::read_to_string(&other).unwrap(), corners.replace(CELL, "sky130_fd_sc_hd__buf_1"));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn gate_entry_is_the_audit_entry() {
    let folder = scratch("entry");
    let entry = Path::new(ROOT).join(ENTRY);

    // the audit and the gate side by side, each with an empty cache of its own
    eprintln!("run lastcorner audit and lastcorner gate on {ENTRY} at {CORNER}, each from an empty cache");
    let audit = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .args(["audit", "--cell", CELL, "--pin", "A", "--corner", CORNER])
        .arg("--netlist")
        .arg(Path::new(ROOT).join(NETLIST))
        .arg("--kit-lib")
        .arg(kit_lib())
        .arg("--limits")
        .arg(Path::new(ROOT).join(LIMITS))
        .arg("--scaled")
        .arg(format!("1={}", entry.display()))
        .arg("--cache")
        .arg(folder.join("cache-audit"))
        .arg("--out")
        .arg(folder.join("audit.toml"))
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("the lastcorner binary");
    let gated = gate(&folder, &[(CORNER, &entry, Some(&folder.join("gate.toml")))], &[]).spawn().unwrap();

    // a second gate that starts at tt_n40C_1v95 on a copy of the entry and moves its bench to the entry's corner
    eprintln!("run lastcorner gate at tt_n40C_1v95 and then at {CORNER} on one bench");
    let moved_folder = folder.join("moved");
    std::fs::create_dir_all(&moved_folder).unwrap();
    let other = moved_folder.join("entry_tt_n40C_1v95.lib");
    let original = std::fs::read_to_string(&entry).unwrap();
    let edited = original.replace("nom_voltage : 1.6000000000", "nom_voltage : 1.9500000000");
    assert_ne!(edited, original, "the copy must be at 1.95 V");
    std::fs::write(&other, edited).unwrap();
    let (first_out, second_out) = (moved_folder.join("first.toml"), moved_folder.join("second.toml"));
    let moved =
        gate(&moved_folder, &[("tt_n40C_1v95", &other, Some(&first_out)), (CORNER, &entry, Some(&second_out))], &[]).spawn().unwrap();
    let gated = gated.wait_with_output().unwrap();
    let moved = moved.wait_with_output().unwrap();
    let audit = audit.wait_with_output().unwrap();
    let audit_log = text(&audit);
    assert!(audit.status.success(), "lastcorner audit failed:\n{audit_log}");
    let gate_log = text(&gated);
    eprintln!("{gate_log}");

    // the gate's exit status follows its report
    let report = Report::read(&folder.join("gate.toml")).unwrap_or_else(|e| panic!("{e}\n{gate_log}"));
    let part = Part::read(&folder.join("audit.toml")).unwrap();
    assert_eq!(gated.status.success(), report.verdict == "pass", "{gate_log}");
    assert_eq!(gated.status.code(), Some(if report.verdict == "pass" { 0 } else { 1 }));
    if report.verdict == "miss" {
        assert!(gate_log.contains("scale gate failed"), "{gate_log}");
    }

    // one entry is every point of the gate, run once, with no point from either cache
    assert_eq!((report.transients, report.cached), (2, 0), "both edges of the one side state");
    assert_eq!((part.transients, part.cached), (2, 0));
    assert_eq!(report.point.len(), TABLES.len());

    // every table of the entry, bit for bit
    for (point, name) in report.point.iter().zip(TABLES) {
        let judged = part.arc[0].tables.iter().find(|t| t.table == name).unwrap();
        eprintln!(
            "  {name}: gate {:.4} ps, audit {:.4} ps, scaled {:.4} ps ({})",
            point.simulated * 1e3,
            judged.worst.simulated * 1e3,
            point.scaled * 1e3,
            if point.holds { "holds" } else { "misses" }
        );
        assert_eq!((point.table.as_str(), point.kind.as_str()), (name, "grid corner"));
        assert_eq!((point.slew, point.load), (judged.worst.slew, judged.worst.load));
        assert_eq!(point.simulated.to_bits(), judged.worst.simulated.to_bits(), "{name}");
        assert_eq!(point.scaled.to_bits(), judged.worst.scaled.to_bits(), "{name}");
        assert_eq!(point.holds, judged.verdict == "pass", "{name}");
    }

    // the bench moved from tt_n40C_1v95 runs the same circuit, to within the rounding of the moved supply
    let moved_log = text(&moved);
    let first = Report::read(&first_out).unwrap_or_else(|e| panic!("{e}\n{moved_log}"));
    let second = Report::read(&second_out).unwrap_or_else(|e| panic!("{e}\n{moved_log}"));
    assert_eq!((first.corner.as_str(), second.corner.as_str()), ("tt_n40C_1v95", CORNER));
    assert_eq!((first.transients, second.transients), (2, 2));
    for (point, gated) in second.point.iter().zip(&report.point) {
        eprintln!("  {} moved bench {:.6} ps, gate {:.6} ps", point.table, point.simulated * 1e3, gated.simulated * 1e3);
        assert!((point.simulated - gated.simulated).abs() <= 1e-9 * gated.simulated.abs(), "{} {moved_log}", point.table);
    }
    assert_ne!(first.point[0].simulated, second.point[0].simulated, "the two corners must differ");
    let _ = std::fs::remove_dir_all(&folder);
}
