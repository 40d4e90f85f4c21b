//! Outputs, exit codes and listings of the binary

use std::fs;
use std::os::unix::fs::FileTypeExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-cli-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

/// Run the binary in a working folder
fn lastcorner_in(folder: &Path, args: &[&str]) -> Output {
    eprintln!("  lastcorner {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .args(args)
        .current_dir(folder)
        .output()
        .expect("the binary runs");
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn status(output: &Output) -> i32 {
    output.status.code().expect("the binary exits with a code")
}

fn stdout(output: &Output) -> String {
    String::from_utf8(output.stdout.clone()).unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8(output.stderr.clone()).unwrap()
}

/// Names in a folder, with @ after a link, / after a folder and | after a pipe
fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| {
            let entry = entry.unwrap();
            let kind = entry.file_type().unwrap();
            let mark = if kind.is_symlink() {
                "@"
            } else if kind.is_dir() {
                "/"
            } else if kind.is_fifo() {
                "|"
            } else {
                ""
            };
            format!("{}{mark}", entry.file_name().to_string_lossy())
        })
        .collect();
    names.sort();
    names
}

/// Text that lib fmt writes for small.lib
fn formatted(folder: &Path) -> String {
    let plain = folder.join("plain.lib");
    let output = lastcorner_in(folder, &["lib", "fmt", &text(&case("small.lib")), "--out", &text(&plain)]);
    assert_eq!(status(&output), 0);
    let written = fs::read_to_string(&plain).unwrap();
    fs::remove_file(&plain).unwrap();
    written
}

#[test]
fn out_writes_through_links() {
    let folder = scratch("links");
    fs::create_dir(folder.join("store")).unwrap();
    let expected = formatted(&folder);
    let source = text(&case("small.lib"));

    eprintln!("check a link is kept and its target written");
    fs::write(folder.join("store/target.lib"), "old\n").unwrap();
    std::os::unix::fs::symlink("store/target.lib", folder.join("link.lib")).unwrap();
    let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", "link.lib"]);
    assert_eq!(status(&output), 0);
    assert_eq!(fs::read_link(folder.join("link.lib")).unwrap(), Path::new("store/target.lib"));
    assert_eq!(fs::read_to_string(folder.join("store/target.lib")).unwrap(), expected);
    assert_eq!(listing(&folder), ["link.lib@", "store/"]);
    assert_eq!(listing(&folder.join("store")), ["target.lib"]);

    eprintln!("check a dangling link makes its target");
    std::os::unix::fs::symlink("store/new.lib", folder.join("dangling.lib")).unwrap();
    let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", "dangling.lib"]);
    assert_eq!(status(&output), 0);
    assert_eq!(fs::read_link(folder.join("dangling.lib")).unwrap(), Path::new("store/new.lib"));
    assert_eq!(fs::read_to_string(folder.join("store/new.lib")).unwrap(), expected);

    eprintln!("check a link to a folder is refused with its path");
    std::os::unix::fs::symlink("store", folder.join("folder.lib")).unwrap();
    let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", "folder.lib"]);
    assert_ne!(status(&output), 0);
    assert!(stderr(&output).contains("folder.lib: leads to "), "{}", stderr(&output));
    assert!(stderr(&output).contains("which is a folder, not a regular file"), "{}", stderr(&output));
    assert_eq!(listing(&folder.join("store")), ["new.lib", "target.lib"]);

    eprintln!("check a split part that is a link stays a link");
    let parts = folder.join("parts");
    fs::create_dir(&parts).unwrap();
    std::os::unix::fs::symlink("../store/part.lib", parts.join("sky130_fd_sc_hd__inv_1.lib")).unwrap();
    let output = lastcorner_in(&folder, &["lib", "split", &source, "--out-dir", "parts"]);
    assert_eq!(status(&output), 0);
    assert_eq!(listing(&parts), ["sky130_fd_sc_hd__inv_1.lib@"]);
    assert!(fs::read_to_string(folder.join("store/part.lib")).unwrap().contains("sky130_fd_sc_hd__inv_1"));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn out_refuses_devices_and_pipes() {
    let folder = scratch("devices");
    let source = text(&case("small.lib"));
    std::os::unix::fs::symlink("/dev/null", folder.join("null.lib")).unwrap();
    let made = Command::new("mkfifo").arg(folder.join("pipe.lib")).status().expect("mkfifo runs");
    assert!(made.success(), "mkfifo failed");
    let before = listing(&folder);

    eprintln!("check a link to /dev/null and a named pipe are refused and left as they are");
    for (name, reason) in [
        ("null.lib", "null.lib: leads to /dev/null, which is a character device, not a regular file"),
        ("pipe.lib", "pipe.lib: is a named pipe, not a regular file"),
    ] {
        let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", name]);
        assert_ne!(status(&output), 0);
        assert!(stderr(&output).contains(reason), "{}", stderr(&output));
        assert_eq!(listing(&folder), before);
    }
    assert_eq!(fs::read_link(folder.join("null.lib")).unwrap(), Path::new("/dev/null"));
    assert!(fs::metadata("/dev/null").unwrap().file_type().is_char_device());

    eprintln!("check /dev/stdout is refused with the advice to give -");
    let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", "/dev/stdout"]);
    assert_ne!(status(&output), 0);
    assert!(stderr(&output).contains("give - for standard output"), "{}", stderr(&output));
    assert!(output.stdout.is_empty());

    eprintln!("check a command with long work refuses the output before it starts");
    let output = lastcorner_in(
        &folder,
        &["lib", "roundtrip-report", &text(&case("small.lib")), "--known", &source, "--out", "null.lib"],
    );
    assert_ne!(status(&output), 0);
    assert!(stderr(&output).contains("null.lib: leads to /dev/null"), "{}", stderr(&output));
    assert_eq!(listing(&folder), before);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn dash_writes_to_standard_output() {
    let folder = scratch("dash");
    let expected = formatted(&folder);
    let source = text(&case("small.lib"));

    eprintln!("check --out - prints the library alone and makes no file named -");
    let output = lastcorner_in(&folder, &["lib", "fmt", &source, "--out", "-"]);
    assert_eq!(status(&output), 0);
    assert_eq!(stdout(&output), expected);
    assert!(stderr(&output).contains("1 cells written"), "{}", stderr(&output));
    assert!(listing(&folder).is_empty(), "{:?}", listing(&folder));

    eprintln!("check the messages of lib edit go to standard error when the library goes to -");
    let output = lastcorner_in(
        &folder,
        &["lib", "edit", &source, "--out=-", "set", "cell(sky130_fd_sc_hd__inv_1)/area", "4.0"],
    );
    assert_eq!(status(&output), 0);
    assert_eq!(stdout(&output), expected.replace("area : 3.7536;", "area : 4.0;"));
    assert!(listing(&folder).is_empty(), "{:?}", listing(&folder));

    eprintln!("check a report writer prints to - too");
    let known = folder.join("known.txt");
    fs::write(&known, "# no known misses\n").unwrap();
    let result = folder.join("small.lib.result");
    fs::write(&result, "file = \"small.lib\"\nfamily = \"other\"\nown = false\nbytes = 1\ncells = 1\nline_ends = 0\nseconds = 0.0\nsta_seconds = 0.0\n").unwrap();
    let output = lastcorner_in(&folder, &["lib", "roundtrip-report", "small.lib.result", "--known", "known.txt", "--out", "-"]);
    assert!(stdout(&output).starts_with('#'), "{}", stdout(&output));
    assert_eq!(listing(&folder), ["known.txt", "small.lib.result"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn roundtrip_runs_outside_the_checkout() {
    let folder = scratch("roundtrip");
    fs::copy(case("line_ends.lib"), folder.join("line_ends.lib")).unwrap();

    eprintln!("check lib roundtrip finds its OpenSTA script from another working folder");
    let output = lastcorner_in(&folder, &["lib", "roundtrip", "line_ends.lib", "--lenient", "--written-dir", "copies"]);
    assert_eq!(status(&output), 0, "{}", stdout(&output));
    assert!(stdout(&output).starts_with("PASS line_ends.lib: "), "{}", stdout(&output));

    eprintln!("check the result file can go to standard output");
    let output = lastcorner_in(&folder, &["lib", "roundtrip", "line_ends.lib", "--lenient", "--written-dir", "copies", "--result", "-"]);
    assert_eq!(status(&output), 0);
    assert!(stdout(&output).starts_with("file = \"line_ends.lib\"\n"), "{}", stdout(&output));
    assert!(stderr(&output).contains("PASS line_ends.lib"), "{}", stderr(&output));
    assert_eq!(listing(&folder), ["copies/", "line_ends.lib"]);

    eprintln!("check a script given with --sta-script is taken, and a missing one named");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/read_liberty.tcl");
    let output = lastcorner_in(&folder, &["lib", "roundtrip", "line_ends.lib", "--lenient", "--written-dir", "copies", "--sta-script", &text(&script)]);
    assert_eq!(status(&output), 0, "{}", stdout(&output));
    let output = lastcorner_in(&folder, &["lib", "roundtrip", "line_ends.lib", "--lenient", "--written-dir", "copies", "--sta-script", "missing.tcl"]);
    assert_ne!(status(&output), 0);
    assert!(stderr(&output).contains("OpenSTA script missing.tcl (--sta-script) is missing"), "{}", stderr(&output));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn diff_exit_codes() {
    let folder = scratch("diff");
    let first = case("fragment_inv.lib");
    let second = case("fragment_hot.lib");

    eprintln!("check the same tree exits 0");
    let output = lastcorner_in(&folder, &["lib", "diff", &text(&first), &text(&first)]);
    assert_eq!(status(&output), 0);
    assert!(stdout(&output).contains("same tree"), "{}", stdout(&output));

    eprintln!("check different trees exit 1 and print the first difference");
    let output = lastcorner_in(&folder, &["lib", "diff", &text(&first), &text(&second)]);
    assert_eq!(status(&output), 1);
    assert!(
        stdout(&output).contains("differ at nom_temperature: nom_temperature : 25; (line 6) against nom_temperature : 100; (line 6)"),
        "{}",
        stdout(&output)
    );

    eprintln!("check a missing file, a file that does not parse and a bad tolerance exit 2");
    let (first, missing, garbled) = (text(&first), text(&folder.join("missing.lib")), text(&case("unbalanced_quote.lib")));
    for args in [
        vec!["lib", "diff", &first, &missing],
        vec!["lib", "diff", &missing, &first],
        vec!["lib", "diff", &first, &garbled],
        vec!["lib", "diff", &first, &first, "--tolerance", "five"],
    ] {
        let output = lastcorner_in(&folder, &args);
        assert_eq!(status(&output), 2);
        assert!(stdout(&output).is_empty(), "{}", stdout(&output));
    }
    let output = lastcorner_in(&folder, &["lib", "diff", &first, &missing]);
    assert!(stderr(&output).contains(&missing), "{}", stderr(&output));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn diff_lists_every_difference_within_a_tolerance() {
    let folder = scratch("diff-all");
    let base = fs::read_to_string(case("small.lib")).unwrap();
    let write = |name: &str, text: String| {
        fs::write(folder.join(name), text).unwrap();
    };
    write("base.lib", base.clone());
    write(
        "several.lib",
        base.replace("nom_voltage : 1.80;", "nom_voltage : 1.60;")
            .replace("note : \"second\";\n", "")
            .replace("\"0.18, 1.70\"", "\"0.18, 1.75\""),
    );

    eprintln!("check --all lists every difference in file order, then the count");
    let output = lastcorner_in(&folder, &["lib", "diff", "--all", "base.lib", "several.lib"]);
    assert_eq!(status(&output), 1);
    let lines: Vec<String> = stdout(&output).lines().map(str::to_string).collect();
    assert_eq!(lines.len(), 4, "{:?}", lines);
    assert!(lines[0].starts_with("nom_voltage: nom_voltage : 1.80; (line 10) against nom_voltage : 1.60;"), "{}", lines[0]);
    assert!(lines[1].starts_with("note[2]: note : \"second\"; (line 16) against nothing"), "{}", lines[1]);
    assert!(lines[2].starts_with("cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()/cell_rise(delay_3x2)/values:"), "{}", lines[2]);
    assert_eq!(lines[3], "base.lib and several.lib differ at 3 places");

    eprintln!("check a value just inside and just past the tolerance, bigger and smaller");
    // 1 % of the larger number, on the entry 1.70 at line 44
    for (value, tolerance, code) in [
        ("1.717", "1%", 0),
        ("1.718", "1%", 1),
        ("1.684", "1%", 0),
        ("1.682", "1%", 1),
        ("1.7049", "0.005", 0),
        ("1.7051", "0.005", 1),
        ("1.6951", "0.005", 0),
        ("1.6949", "0.005", 1),
    ] {
        write("near.lib", base.replace("\"0.18, 1.70\"", &format!("\"0.18, {}\"", value)));
        let output = lastcorner_in(&folder, &["lib", "diff", "--tolerance", tolerance, "base.lib", "near.lib"]);
        assert_eq!(status(&output), code, "1.70 against {value} within {tolerance}");
        if code == 1 {
            assert!(stdout(&output).contains(&format!("row 3, entry 2: 1.70 against {value}")), "{}", stdout(&output));
        }
    }

    eprintln!("check a tolerance leaves text differences and compares numbers by value");
    let output = lastcorner_in(&folder, &["lib", "diff", "--all", "--tolerance", "1%", "--tolerance", "1e-3", "base.lib", "several.lib"]);
    assert_eq!(status(&output), 1);
    assert!(stdout(&output).ends_with("differ at 3 places\n"), "{}", stdout(&output));
    write("spelled.lib", base.replace("nom_voltage : 1.80;", "nom_voltage : 1.8;"));
    let output = lastcorner_in(&folder, &["lib", "diff", "base.lib", "spelled.lib"]);
    assert_eq!(status(&output), 1);
    let output = lastcorner_in(&folder, &["lib", "diff", "--tolerance", "0", "base.lib", "spelled.lib"]);
    assert_eq!(status(&output), 0);
    assert!(stdout(&output).contains("same tree within the tolerance"), "{}", stdout(&output));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn list_prints_cells_and_arcs() {
    let folder = scratch("list");
    let library = text(&case("list.lib"));

    eprintln!("check the cell lines");
    let output = lastcorner_in(&folder, &["lib", "list", &library]);
    assert_eq!(status(&output), 0);
    assert_eq!(
        stdout(&output),
        "sky130_fd_sc_hd__nand2_1  area 4.0  input A B  output Y\nsky130_fd_sc_hd__dfxtp_1  area 20.0  input CLK D  output Q\n"
    );
    assert!(stderr(&output).contains("2 cells, 6 pins, 4 timing groups, 8 tables"), "{}", stderr(&output));

    eprintln!("check every pin, arc and table shape with its template");
    let output = lastcorner_in(&folder, &["lib", "list", "--arcs", &library]);
    assert_eq!(status(&output), 0);
    let expected = "\
sky130_fd_sc_hd__nand2_1  area 4.0  input A B  output Y
  pg_pin VGND  primary_ground
  pg_pin VPWR  primary_power
  pin A  input  capacitance 0.002
  pin B  input  capacitance 0.003
  pin Y  output  function (!A) | (!B)
    timing A -> Y  combinational  negative_unate
      cell_rise  3x2  template delay_3x2 3x2
      rise_transition  4x3  template delay_3x2 3x2
    timing B -> Y  combinational  negative_unate
      cell_fall  3x2  template delay_3x2 3x2
      fall_transition  3x2 (values 2x2)  template delay_3x2 3x2
sky130_fd_sc_hd__dfxtp_1  area 20.0  input CLK D  output Q
  ff (IQ, IQ_N)  clocked_on CLK  next_state D
  pin CLK  input  capacitance 0.001
  pin D  input  capacitance 0.001
    timing CLK -> D  setup_rising  no timing_sense
      rise_constraint  2x2  template constraint_2x2 2x2
      fall_constraint  2x2  template constraint_2x2 2x2
  pin Q  output  function IQ
    timing CLK -> Q  rising_edge  non_unate
      cell_rise  3x2  template delay_3x2 3x2
      cell_fall  scalar  template scalar
";
    assert_eq!(stdout(&output), expected);

    eprintln!("check a missing file and a file that does not parse fail with their names");
    for name in ["missing.lib", "unbalanced_quote.lib"] {
        let output = lastcorner_in(&folder, &["lib", "list", &text(&case(name))]);
        assert_ne!(status(&output), 0);
        assert!(stderr(&output).contains(name), "{}", stderr(&output));
        assert!(output.stdout.is_empty());
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn help_names_the_units() {
    let folder = scratch("help");
    eprintln!("check each option with a unit names it in its help");
    let cases: [(&[&str], &str, &[&str]); 6] = [
        (&["threshold", "--help"], "--vdd", &["(V)"]),
        (&["threshold", "--help"], "--temp", &["(C)"]),
        (&["fit-runs", "--help"], "--corner", &["-45 C, 1.55 V"]),
        (&["lib", "roundtrip", "--help"], "--sta-seconds", &["(s)"]),
        (&["lib", "roundtrip-report", "--help"], "--wall", &["(s)"]),
        (&["lib", "diff", "--help"], "--tolerance", &["ns and pF", "percent"]),
    ];
    for (args, option, units) in cases {
        let output = lastcorner_in(&folder, args);
        assert_eq!(status(&output), 0);
        let help = stdout(&output);
        // the option's own entry runs to the next option
        let start = help.find(&format!("\n      {option} ")).unwrap_or_else(|| panic!("{option} is not in the help"));
        let rest = &help[start + 1..];
        let entry = &rest[..rest.find("\n      --").or_else(|| rest.find("\n  -h")).unwrap_or(rest.len())];
        for unit in units {
            assert!(entry.contains(unit), "{option} names no {unit}: {entry}");
        }
    }
    fs::remove_dir_all(&folder).unwrap();
}
