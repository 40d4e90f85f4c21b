//! lib check and the writers that refuse a broken library

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-check-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

fn lastcorner(args: &[&str]) -> Output {
    eprintln!("  lastcorner {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_lastcorner")).args(args).output().expect("the binary runs");
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

/// Exit status and standard error of a command that must fail
fn refused(args: &[&str]) -> (i32, String) {
    let output = lastcorner(args);
    assert!(!output.status.success(), "lastcorner {} passed", args.join(" "));
    (output.status.code().expect("an exit status"), String::from_utf8(output.stderr).unwrap())
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

const NAND: &str = "cell(sky130_fd_sc_hd__nand2_1)";

#[test]
fn clean_libraries_pass() {
    for name in ["hand.lib", "sample.lib"] {
        eprintln!("check {name} passes");
        let output = lastcorner(&["lib", "check", &text(&case(name))]);
        assert_eq!(output.status.code(), Some(0));
        assert_eq!(String::from_utf8(output.stdout).unwrap(), format!("{}: 2 cells, no problems\n", text(&case(name))));
    }
}

#[test]
fn project_sample_passes() {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples/lastcorner__tt_025C_1v80__inv_1_buf_1.lib");
    let output = lastcorner(&["lib", "check", &text(&sample)]);
    assert_eq!(output.status.code(), Some(0));
}

#[test]
fn every_problem_is_listed_with_its_file_and_line() {
    let rise = |pin: &str, table: &str| format!("{NAND}/pin(Y)/timing[related_pin={pin}]/{table}");
    let cases: Vec<(&str, Vec<String>)> = vec![
        (
            "numbers.lib",
            vec![
                format!("55: values row 1 entry 2 is not a number: '0.1x' in {}", rise("A", "cell_rise(delay_2x3)")),
                format!("60: index_2 row 1 entry 2 is not a number: 'x' in {}", rise("A", "rise_transition(delay_2x3)")),
                format!("69: values row 2 entry 4 is not a number: '' in {}", rise("B", "cell_rise(delay_2x3)")),
                format!("73: values row 2 entry 3 is not a number: '1e309' in {}", rise("B", "rise_transition(delay_2x3)")),
            ],
        ),
        (
            "shape.lib",
            vec![
                format!("59: values hold 3 rows against 2 points of index_1 in {}", rise("A", "cell_rise(delay_2x3)")),
                format!("66: values hold 1 row against 2 points of index_1 in {}", rise("A", "rise_transition(delay_2x3)")),
                format!("69: values row 1 holds 4 entries against 3 points of index_1 of template load_3 in {}", rise("A", "cell_fall(load_3)")),
                format!("72: values row 1 holds 2 entries against 3 points of index_1 of template load_3 in {}", rise("A", "fall_transition(load_3)")),
                format!("79: values row 1 holds 4 entries against 3 points of index_2 of template delay_2x3 in {}", rise("B", "cell_rise(delay_2x3)")),
                format!("83: values row 2 holds 2 entries against 3 points of index_2 of template delay_2x3 in {}", rise("B", "rise_transition(delay_2x3)")),
            ],
        ),
        (
            "floats.lib",
            vec![
                "12: nom_voltage is not a number: 1.8V".to_string(),
                "27: voltage_map argument 2 is not a number: x1.8".to_string(),
                format!("36: area is not a number: four in {NAND}"),
                format!("37: cell_leakage_power is not a number: 0.02x in {NAND}"),
                format!("40: value is not a number: 0.0x1 in {NAND}/leakage_power"),
                format!("44: capacitance is not a number: 0.0x024 in {NAND}/pin(A)"),
                format!("45: max_transition is not a number: 1.5.0 in {NAND}/pin(A)"),
            ],
        ),
        (
            "pins.lib",
            vec![
                format!("38: when names C, which is not a pin of the cell: \"!A&!C\" in {NAND}/leakage_power"),
                format!("54: related_pin names C, which is not a pin of the cell: \"C\" in {NAND}/pin(Y)/timing[related_pin=C]"),
            ],
        ),
        (
            "syntax.lib",
            vec![format!(
                "47: function is not a Boolean expression: the '(' at character 8 is not closed: \"(!A) | (!B\" in {NAND}/pin(Y)"
            )],
        ),
        ("function.lib", vec![format!("47: function names C, which is not a pin of the cell: \"(!A) | (!C)\" in {NAND}/pin(Y)")]),
        (
            "three_state.lib",
            vec!["48: three_state names TE, which is not a pin of the cell: \"TE\" in cell(sky130_fd_sc_hd__ebufn_1)/pin(Z)".to_string()],
        ),
        (
            "templates.lib",
            vec![
                format!("53: index_1 holds 3 points, where its template delay_2x3 holds 2 in {}", rise("A", "cell_rise(delay_2x3)")),
                format!("61: index_2 holds 2 points, where its template delay_2x3 holds 3 in {}", rise("A", "rise_transition(delay_2x3)")),
                format!("69: template delay_3x3 is not defined in {}", rise("B", "cell_rise(delay_3x3)")),
            ],
        ),
        ("scalar.lib", vec![format!("53: a table of the scalar template has its own index_1 in {}", rise("A", "cell_rise(scalar)"))]),
    ];
    for (name, expected) in cases {
        eprintln!("check {name} is refused with every problem");
        let path = text(&case(name));
        let (code, error) = refused(&["lib", "check", &path]);
        assert_eq!(code, 1, "{name}");
        let mut lines: Vec<&str> = error.lines().collect();
        let summary = lines.pop().unwrap();
        let listed: Vec<String> = expected.iter().map(|problem| format!("{path}:{problem}")).collect();
        assert_eq!(lines, listed, "{name}");
        let counted = if listed.len() == 1 { "1 problem".to_string() } else { format!("{} problems", listed.len()) };
        assert_eq!(summary, format!("lastcorner: {path}: {counted}, so the library is refused"));
    }
}

#[test]
fn unreadable_files_exit_2() {
    eprintln!("check a garbled, a missing and a truncated file exit with status 2");
    let liberty_case = |name: &str| Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name);
    for (path, message) in [
        (case("garbled.lib"), ":2:1: group library (\"lastcorner_check\") is not closed"),
        (case("missing.lib"), ":1:1: cannot read file"),
        (liberty_case("truncated.lib.gz"), ":1:1: gzip data is truncated or corrupt"),
        (liberty_case("empty.lib"), ":1:1: empty file"),
    ] {
        let path = text(&path);
        let (code, error) = refused(&["lib", "check", &path]);
        assert_eq!(code, 2, "{path}");
        assert!(error.starts_with(&format!("lastcorner: {path}{message}")), "{error}");
    }
}

#[test]
fn edit_refuses_to_write_a_broken_library() {
    let folder = scratch("edit");
    let input = folder.join("in.lib");
    let out = folder.join("out.lib");
    fs::copy(case("hand.lib"), &input).unwrap();
    fs::write(&out, "old output\n").unwrap();
    let (input_text, out_text) = (text(&input), text(&out));
    let edit = |target: &str, path: &str, value: &str| refused(&["lib", "edit", &input_text, "--out", target, "set", path, value]);

    eprintln!("check an area of four is refused, and the old output is kept");
    let (code, error) = edit(&out_text, &format!("{NAND}/area"), "four");
    assert_eq!(code, 1);
    assert!(
        error.ends_with(&format!(
            "lastcorner: {out_text} is not written, because the library would have 1 problem:\n  {input_text}:43: area is not a number: four in {NAND}\n"
        )),
        "{error}"
    );
    assert_eq!(fs::read_to_string(&out).unwrap(), "old output\n");
    assert_eq!(names(&folder), ["in.lib", "out.lib"]);

    eprintln!("check a 2 by 2 values set into a 7 by 7 table is refused");
    let table = format!("{NAND}/pin(Y)/timing[related_pin=A]/cell_rise(delay_7x7)");
    let (_, error) = edit(&out_text, &format!("{table}/values"), "\"0.1, 0.2\", \"0.3, 0.4\"");
    let listed: Vec<&str> = error.lines().skip(1).collect();
    assert_eq!(
        listed,
        [
            format!("  {input_text}:79: values hold 2 rows against 7 points of index_1 in {table}"),
            format!("  {input_text}:79: values row 1 holds 2 entries against 7 points of index_2 in {table}"),
            format!("  {input_text}:79: values row 2 holds 2 entries against 7 points of index_2 in {table}"),
        ]
    );
    assert_eq!(fs::read_to_string(&out).unwrap(), "old output\n");

    eprintln!("check an edit in place that would break the input leaves it whole");
    let before = fs::read(&input).unwrap();
    edit(&input_text, &format!("{NAND}/pin(Y)/function"), "\"(!A) | (!C)\"");
    assert_eq!(fs::read(&input).unwrap(), before);
    assert_eq!(names(&folder), ["in.lib", "out.lib"]);

    eprintln!("check an edit that keeps the library whole is written");
    let output = lastcorner(&["lib", "edit", &input_text, "--out", &out_text, "set", &format!("{NAND}/area"), "4.0"]);
    assert!(output.status.success());
    assert!(fs::read_to_string(&out).unwrap().contains("area : 4.0;"));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn subset_by_pin_refuses_to_leave_a_name_it_removed() {
    let folder = scratch("subset");
    let input = text(&case("hand.lib"));
    let out = folder.join("out.lib");
    let out_text = text(&out);

    eprintln!("check --pin Y --pin A of nand2_1 is refused for its function and whens, which name B");
    let (code, error) = refused(&[
        "lib", "subset", &input, "--out", &out_text,
        "--pin", "sky130_fd_sc_hd__nand2_1/Y", "--pin", "sky130_fd_sc_hd__nand2_1/A",
    ]);
    assert_eq!(code, 1);
    assert!(error.contains("A timing or internal_power group related only to left-out pins is dropped"), "{error}");
    let listed: Vec<&str> = error.lines().skip(1).collect();
    assert_eq!(
        listed,
        [
            format!("  line 46: when of {NAND}/leakage_power names B: \"!A&!B\""),
            format!("  line 50: when of {NAND}/leakage_power names B: \"A&B\""),
            format!("  line 69: function of {NAND}/pin(Y) names B: \"(!A) | (!B)\""),
        ]
    );
    assert!(!out.exists());

    eprintln!("check --pin A --pin Z of ebufn_1 is refused for its three_state");
    let (_, error) = refused(&[
        "lib", "subset", &input, "--out", &out_text,
        "--pin", "sky130_fd_sc_hd__ebufn_1/A", "--pin", "sky130_fd_sc_hd__ebufn_1/Z",
    ]);
    assert!(error.ends_with("\n  line 129: three_state of cell(sky130_fd_sc_hd__ebufn_1)/pin(Z) names TE_B: \"TE_B\"\n"), "{error}");
    assert_eq!(names(&folder), Vec::<String>::new());

    eprintln!("check a subset of every pin of nand2_1 keeps the cell as it was");
    let output = lastcorner(&[
        "lib", "subset", &input, "--out", &out_text,
        "--pin", "sky130_fd_sc_hd__nand2_1/A", "--pin", "sky130_fd_sc_hd__nand2_1/B", "--pin", "sky130_fd_sc_hd__nand2_1/Y",
    ]);
    assert!(output.status.success());
    let kept = lastcorner::liberty::parse_file(&out).unwrap();
    let source = lastcorner::liberty::parse_file(&case("hand.lib")).unwrap();
    assert_eq!(kept.group("cell", "sky130_fd_sc_hd__nand2_1"), source.group("cell", "sky130_fd_sc_hd__nand2_1"));
    assert!(kept.group("cell", "sky130_fd_sc_hd__ebufn_1").is_none());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn merge_refuses_to_write_a_broken_library() {
    let folder = scratch("merge");
    let out = folder.join("merged.lib");
    fs::write(&out, "old output\n").unwrap();
    let first = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/fragment_inv.lib");
    let broken = text(&case("fragment_unknown_pin.lib"));

    eprintln!("check a merge whose fragment names a pin its cell does not have is refused with that fragment's line");
    let (code, error) = refused(&["merge", "--out", &text(&out), &text(&first), &broken]);
    assert_eq!(code, 1);
    assert!(
        error.ends_with(&format!(
            "is not written, because the library would have 1 problem:\n  {broken}:25: function names C, which is not a pin of the cell: \"(!A) | (!C)\" in {NAND}/pin(Y)\n"
        )),
        "{error}"
    );
    assert_eq!(fs::read_to_string(&out).unwrap(), "old output\n");
    assert_eq!(names(&folder), ["merged.lib"]);
    fs::remove_dir_all(&folder).unwrap();
}
