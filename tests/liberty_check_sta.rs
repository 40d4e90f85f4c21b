//! lib check against OpenSTA's reader, case by case

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use lastcorner::liberty::sta::{messages, StaRun, FINISHED};
use lastcorner::liberty::{parse_file, write_file, Item};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/check").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-check-sta-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn run(script: PathBuf) -> StaRun {
    StaRun { program: "sta".to_string(), script, limit: Duration::from_secs(120) }
}

/// Exit status of lib check and the count of problems it lists
fn lib_check(path: &Path) -> (i32, usize) {
    let output = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .args(["lib", "check", path.to_str().unwrap()])
        .output()
        .expect("the binary runs");
    let error = String::from_utf8(output.stderr).unwrap();
    let listed = error.lines().filter(|line| !line.starts_with("lastcorner:")).count();
    (output.status.code().expect("an exit status"), listed)
}

/// What OpenSTA does on reading a file
#[derive(Debug, PartialEq)]
enum Reads {
    Messages(Vec<&'static str>),
    /// Killed by a segmentation fault, after these last lines
    Crashes(&'static str),
}

fn opensta(path: &Path, folder: &Path) -> Result<Vec<String>, String> {
    let log = folder.join(format!("{}.log", path.file_name().unwrap().to_string_lossy()));
    messages(&run(root().join("tcl/read_liberty.tcl")), path, &log)
}

fn compare(name: &str, path: &Path, status: i32, problems: usize, reads: Reads, folder: &Path) {
    let (found_status, found_problems) = lib_check(path);
    assert_eq!((found_status, found_problems), (status, problems), "lib check on {name}");
    let read = opensta(path, folder);
    match (&reads, &read) {
        (Reads::Messages(expected), Ok(found)) => assert_eq!(found, expected, "OpenSTA on {name}"),
        (Reads::Crashes(last), Err(error)) => {
            assert!(error.starts_with("OpenSTA exited with signal: 11 (SIGSEGV)"), "OpenSTA on {name}: {error}");
            assert!(error.ends_with(last), "OpenSTA on {name}: {error}");
        }
        _ => panic!("OpenSTA on {name}: {read:?} where {reads:?} was recorded"),
    }
    let shown = match read {
        Ok(found) => format!("{} messages", found.len()),
        Err(_) => "a crash".to_string(),
    };
    eprintln!("  {name}: lib check exits {status} with {problems} problems, OpenSTA gives {shown}");
}

#[test]
fn a_library_that_passes_reads_without_a_message() {
    let folder = scratch("pass");
    for name in ["hand.lib", "sample.lib"] {
        compare(name, &case(name), 0, 0, Reads::Messages(vec![]), &folder);
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn each_refusal_is_one_that_opensta_warns_or_crashes_on() {
    let folder = scratch("refusals");
    let cases = [
        (
            // The last comma of line 69 is refused as an empty entry, as the project's own
            // writers refuse it, while OpenSTA reads the row without a message
            "numbers.lib",
            4,
            Reads::Messages(vec![
                "Warning 1310: FILE line N, 0.1x is not a float.",
                "Warning 1259: FILE line N, cell_rise row has 2 columns but axis has 3.",
                "Warning 1310: FILE line N, x is not a float.",
                "Warning 1259: FILE line N, rise_transition row has 3 columns but axis has 2.",
                "Warning 1259: FILE line N, rise_transition row has 3 columns but axis has 2.",
                "Warning 1310: FILE line N, 1e309 is not a float.",
                "Warning 1259: FILE line N, rise_transition row has 2 columns but axis has 3.",
            ]),
        ),
        (
            "shape.lib",
            6,
            Reads::Messages(vec![
                "Warning 1261: FILE line N, cell_rise has 3 rows but axis has 2.",
                "Warning 1261: FILE line N, rise_transition has 1 rows but axis has 2.",
                "Warning 1259: FILE line N, cell_fall row has 4 columns but axis has 3.",
                "Warning 1259: FILE line N, fall_transition row has 2 columns but axis has 3.",
                "Warning 1259: FILE line N, cell_rise row has 4 columns but axis has 3.",
                "Warning 1259: FILE line N, rise_transition row has 2 columns but axis has 3.",
            ]),
        ),
        (
            // OpenSTA warns on two of the seven and reads the other five without a message.
            // The float test below shows the values it takes.
            "floats.lib",
            7,
            Reads::Messages(vec![
                "Warning 1166: FILE line N, voltage_map voltage is not a float.",
                "Warning 1307: FILE line N, leakage_power missing value.",
            ]),
        ),
        (
            "pins.lib",
            2,
            Reads::Messages(vec![
                "Warning 1130: FILE line N, when references unknown port C.",
                "Warning 1294: FILE line N, port C not found.",
                "Warning 1216: FILE line N, timing port C and related port Y are different sizes.",
            ]),
        ),
        ("syntax.lib", 1, Reads::Messages(vec!["Error: 1131 FILE line N, function syntax error."])),
        ("function.lib", 1, Reads::Crashes("function references unknown port C.")),
        ("three_state.lib", 1, Reads::Crashes("three_state references unknown port TE.")),
        (
            // OpenSTA says nothing of the two tables whose own index differs from their template's
            "templates.lib",
            3,
            Reads::Messages(vec![
                "Warning 1253: FILE line N, table template delay_3x3 not found.",
                "Warning 1211: FILE line N, missing cell_rise.",
            ]),
        ),
        ("scalar.lib", 1, Reads::Crashes("no output")),
    ];
    for (name, problems, reads) in cases {
        compare(name, &case(name), 1, problems, reads, &folder);
    }

    eprintln!("check a garbled and a missing file, which lib check refuses with status 2");
    assert_eq!(lib_check(&case("garbled.lib")).0, 2);
    assert_eq!(opensta(&case("garbled.lib"), &folder).unwrap(), ["Error: 164 FILE line N, syntax error"]);
    assert_eq!(lib_check(&case("missing.lib")).0, 2);
    assert_eq!(opensta(&case("missing.lib"), &folder).unwrap(), ["Error: cannot read file FILE."]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn opensta_reads_float_attributes_that_are_no_numbers_as_zero() {
    let folder = scratch("floats");
    let script = folder.join("probe.tcl");
    fs::write(
        &script,
        format!(
            "read_liberty $::env(LIBERTY)\n\
             puts \"area [get_property [get_lib_cells */sky130_fd_sc_hd__nand2_1] area]\"\n\
             puts \"capacitance of A [get_property [get_lib_pins */sky130_fd_sc_hd__nand2_1/A] capacitance]\"\n\
             puts \"{FINISHED}\"\n"
        ),
    )
    .unwrap();
    let read = |path: &Path| messages(&run(script.clone()), path, &folder.join("probe.log")).unwrap();

    eprintln!("check OpenSTA takes area four and capacitance 0.0x024 as 0, with no message on either");
    assert_eq!(
        read(&case("floats.lib")),
        [
            "Warning 1166: FILE line N, voltage_map voltage is not a float.",
            "Warning 1307: FILE line N, leakage_power missing value.",
            "area 0.000000",
            "capacitance of A 0.000000",
        ]
    );
    assert_eq!(read(&case("hand.lib")), ["area 3.753600", "capacitance of A 0.002500"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn what_subset_and_edit_wrote_before_the_check() {
    let folder = scratch("before");

    eprintln!("check nand2_1 without pin B but with its function and arcs, as subset --pin Y --pin A wrote it, crashes OpenSTA");
    let mut library = parse_file(&case("hand.lib")).unwrap();
    let Some(Item::Group(nand)) = library.items.iter_mut().find(|item| item.name() == "cell") else {
        panic!("hand.lib has no cell")
    };
    nand.remove_group("pin", "B").unwrap();
    let subset = folder.join("subset.lib");
    write_file(&subset, &library).unwrap();
    let error = opensta(&subset, &folder).unwrap_err();
    assert!(error.starts_with("OpenSTA exited with signal: 11 (SIGSEGV)"), "{error}");
    assert!(error.ends_with("function references unknown port B."), "{error}");
    assert_eq!(lib_check(&subset).0, 1);

    eprintln!("check nand2_1 with area four, as edit wrote it, reads without a word");
    let mut library = parse_file(&case("hand.lib")).unwrap();
    let Some(Item::Group(nand)) = library.items.iter_mut().find(|item| item.name() == "cell") else {
        panic!("hand.lib has no cell")
    };
    nand.set_attr("area", "four");
    let edited = folder.join("edited.lib");
    write_file(&edited, &library).unwrap();
    assert_eq!(opensta(&edited, &folder).unwrap(), Vec::<String>::new());
    assert_eq!(lib_check(&edited), (1, 1));
    fs::remove_dir_all(&folder).unwrap();
}
