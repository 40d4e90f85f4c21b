// write-corner and check-pending from the command line

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/written");

fn case(name: &str) -> String {
    Path::new(CASES).join(name).display().to_string()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-written-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn lastcorner(args: &[&str]) -> Output {
    eprintln!("  lastcorner {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_lastcorner")).args(args).output().expect("the binary runs");
    eprint!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

fn write_args<'a>(out: &'a str, verdicts: &'a str, fragments: &'a [String]) -> Vec<&'a str> {
    let mut args = vec!["write-corner", "--corner", "tt_n40C_1v60", "--verdicts", verdicts, "--out", out];
    args.extend(fragments.iter().map(String::as_str));
    args.push("--limits");
    args
}

#[test]
fn write_corner_writes_or_keeps_the_last_library() {
    eprintln!("write the case corner, then fail on garbled verdicts and keep the library written before");
    let folder = scratch("write");
    let out = folder.join("lib/tt_n40C_1v60/lastcorner__tt_n40C_1v60.lib").display().to_string();
    let fragments = [case("sky130_fd_sc_hd__inv_1.lib"), case("sky130_fd_sc_hd__nand2_1.lib")];
    let limits = case("limits.toml");
    let verdicts = case("verdicts.toml");
    let mut args = write_args(&out, &verdicts, &fragments);
    args.push(&limits);
    let output = lastcorner(&args);
    assert!(output.status.success());
    let stdout = String::from_utf8(output.stdout).unwrap();
    assert!(stdout.contains("left out sky130_fd_sc_hd__inv_1, which has no arc left"), "{stdout}");
    assert!(stdout.ends_with("1 cells and 1 of 3 arcs written at tt_n40C_1v60\n"), "{stdout}");
    let written = fs::read(&out).unwrap();
    let library = lastcorner::liberty::read_own(Path::new(&out)).unwrap();
    assert_eq!(library.groups("cell").count(), 1);

    // garbled verdicts stop the run and leave the library as it was
    let garbled = folder.join("verdicts.toml");
    fs::write(&garbled, fs::read_to_string(case("verdicts.toml")).unwrap().replacen("entries = 16", "entries = x", 1)).unwrap();
    let garbled = garbled.display().to_string();
    let mut args = write_args(&out, &garbled, &fragments);
    args.push(&limits);
    let output = lastcorner(&args);
    assert!(!output.status.success());
    let stderr = String::from_utf8(output.stderr).unwrap();
    assert!(stderr.contains(&format!("{garbled}:15: ")), "{stderr}");
    assert_eq!(fs::read(&out).unwrap(), written);
    let leftovers: Vec<_> = fs::read_dir(Path::new(&out).parent().unwrap()).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(leftovers.len(), 1, "{leftovers:?}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn write_corner_refuses_to_replace_an_input() {
    eprintln!("an output that is a fragment, the verdicts or the limits is refused and nothing changes");
    let folder = scratch("refuse");
    fs::create_dir_all(folder.join("sub")).unwrap();
    for name in ["sky130_fd_sc_hd__inv_1.lib", "sky130_fd_sc_hd__nand2_1.lib", "verdicts.toml", "limits.toml"] {
        fs::copy(case(name), folder.join(name)).unwrap();
    }
    let path = |name: &str| folder.join(name).display().to_string();
    let fragments = [path("sky130_fd_sc_hd__inv_1.lib"), path("sky130_fd_sc_hd__nand2_1.lib")];
    let (verdicts, limits) = (path("verdicts.toml"), path("limits.toml"));
    for out in [fragments[1].clone(), verdicts.clone(), limits.clone(), folder.join("sub/../limits.toml").display().to_string()] {
        let before = fs::read(&out).unwrap();
        let mut args = write_args(&out, &verdicts, &fragments);
        args.push(&limits);
        let output = lastcorner(&args);
        assert!(!output.status.success());
        let stderr = String::from_utf8(output.stderr).unwrap();
        assert!(stderr.contains("would overwrite the input"), "{stderr}");
        assert_eq!(fs::read(&out).unwrap(), before);
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn check_pending_passes_fails_and_prints() {
    eprintln!("the case list passes, a list without one row fails, and --print gives the rows");
    let (verdicts, limits) = (case("verdicts.toml"), case("limits.toml"));
    let faults = case("faults.toml");
    let pending = case("pending");
    let base = ["check-pending", "--verdicts", &verdicts, "--limits", &limits];
    let mut args = base.to_vec();
    args.extend(["--pending", &pending, "--faults", &faults]);
    assert!(lastcorner(&args).status.success());

    let folder = scratch("pending");
    let short = folder.join("pending");
    let text = fs::read_to_string(case("pending")).unwrap();
    fs::write(&short, text.lines().filter(|l| !l.contains("/B->Y/")).map(|l| format!("{l}\n")).collect::<String>()).unwrap();
    let short = short.display().to_string();
    let mut args = base.to_vec();
    args.extend(["--pending", &short]);
    let output = lastcorner(&args);
    assert!(!output.status.success());
    assert!(String::from_utf8(output.stderr).unwrap().contains("no row for arc:sky130_fd_sc_hd__nand2_1/B->Y/tt_n40C_1v60"));

    let mut args = base.to_vec();
    args.push("--print");
    let output = lastcorner(&args);
    assert!(output.status.success());
    let printed = String::from_utf8(output.stdout).unwrap();
    let rows: Vec<&str> = text.lines().filter(|l| l.starts_with("arc:sky130_fd_sc_hd__inv_1") || l.starts_with("arc:sky130_fd_sc_hd__nand2_1")).collect();
    assert_eq!(printed.lines().collect::<Vec<_>>(), rows);
    fs::remove_dir_all(&folder).unwrap();
}
