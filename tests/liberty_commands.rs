//! Liberty commands of the binary

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use lastcorner::liberty::{parse_file, Group};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/liberty")
        .join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn lastcorner(args: &[&str]) -> Output {
    eprintln!("  lastcorner {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .args(args)
        .output()
        .expect("the binary runs");
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn succeeds(args: &[&str]) -> String {
    let output = lastcorner(args);
    assert!(
        output.status.success(),
        "lastcorner {} failed",
        args.join(" ")
    );
    String::from_utf8(output.stdout).unwrap()
}

fn fails(args: &[&str]) -> String {
    let output = lastcorner(args);
    assert!(
        !output.status.success(),
        "lastcorner {} passed",
        args.join(" ")
    );
    String::from_utf8(output.stderr).unwrap()
}

fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

fn read(path: &Path) -> Group {
    parse_file(path).unwrap_or_else(|error| panic!("{}", error))
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

#[test]
fn fmt_round_trips_and_keeps_output_on_failure() {
    let folder = scratch("fmt");
    let out = folder.join("small.lib");

    eprintln!("check fmt writes the same tree and a second fmt changes no byte");
    succeeds(&[
        "lib",
        "fmt",
        &text(&case("small.lib")),
        "--out",
        &text(&out),
    ]);
    assert_eq!(read(&out), read(&case("small.lib")));
    let first = fs::read(&out).unwrap();
    succeeds(&["lib", "fmt", &text(&out), "--out", &text(&out)]);
    assert_eq!(fs::read(&out).unwrap(), first);

    eprintln!("check a garbled input fails with its place and leaves the old output whole");
    for (name, place) in [
        (
            "unterminated_group.lib",
            "unterminated_group.lib:1:1: group library",
        ),
        (
            "missing_semicolon.lib",
            "missing_semicolon.lib:4:22: missing ';' after attribute area",
        ),
        (
            "unbalanced_quote.lib",
            "unbalanced_quote.lib:5:24: string is not closed on its line",
        ),
        (
            "truncated.lib.gz",
            "truncated.lib.gz:1:1: gzip data is truncated or corrupt",
        ),
        ("empty.lib", "empty.lib:1:1: empty file"),
        ("no_such_file.lib", "no_such_file.lib:1:1: cannot read file"),
    ] {
        let error = fails(&["lib", "fmt", &text(&case(name)), "--out", &text(&out)]);
        assert!(error.contains(place), "{}", error);
        assert_eq!(fs::read(&out).unwrap(), first);
    }
    assert_eq!(names(&folder), vec!["small.lib"]);

    eprintln!("check the hint names lenient mode where it would read the file");
    let error = fails(&[
        "lib",
        "fmt",
        &text(&case("line_ends.lib")),
        "--out",
        &text(&out),
    ]);
    assert!(error.contains("the file reads with --lenient"), "{}", error);
    succeeds(&[
        "lib",
        "fmt",
        "--lenient",
        &text(&case("line_ends.lib")),
        "--out",
        &text(&out),
    ]);

    eprintln!("check an output in a missing folder fails and names it");
    let missing = folder.join("no_such_folder").join("out.lib");
    let error = fails(&[
        "lib",
        "fmt",
        &text(&case("small.lib")),
        "--out",
        &text(&missing),
    ]);
    assert!(error.contains("no_such_folder"), "{}", error);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn edit_sets_deletes_and_refuses_missing_paths() {
    let folder = scratch("edit");
    let out = folder.join("edited.lib");

    eprintln!("check edits apply in order");
    let shown = succeeds(&[
        "lib",
        "edit",
        &text(&case("small.lib")),
        "--out",
        &text(&out),
        "set",
        "cell(sky130_fd_sc_hd__inv_1)/area",
        "4.0",
        "add",
        "cell(sky130_fd_sc_hd__inv_1)",
        "dont_use : true;",
        "set",
        "cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]/cell_rise(delay_3x2)/index_2",
        "\"0.0005, 0.2\"",
        "delete",
        "library/note[2]",
        "delete",
        "vendor_block(x)",
    ]);
    assert!(shown.contains("deleted vendor_block(x)"), "{}", shown);
    let edited = read(&out);
    let cell = edited.group("cell", "sky130_fd_sc_hd__inv_1").unwrap();
    assert_eq!(cell.attr("area"), Some("4.0"));
    assert_eq!(cell.attr("dont_use"), Some("true"));
    let timing = cell
        .group("pin", "Y")
        .unwrap()
        .groups("timing")
        .next()
        .unwrap();
    let table = timing.groups("cell_rise").next().unwrap();
    assert_eq!(
        table.complex("index_2").unwrap().args,
        vec!["\"0.0005, 0.2\""]
    );
    assert_eq!(
        edited
            .items
            .iter()
            .filter(|item| item.name() == "note")
            .count(),
        1
    );
    assert!(edited.groups("vendor_block").next().is_none());

    eprintln!("check an edit at a path that does not exist fails and writes nothing");
    for (edit, message) in [
        (
            vec!["set", "cell(sky130_fd_sc_hd__nand2_1)/area", "1"],
            "no group matches cell(sky130_fd_sc_hd__nand2_1) in the library",
        ),
        (
            vec![
                "delete",
                "cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=B]",
            ],
            "no item matches timing[related_pin=B] in cell(sky130_fd_sc_hd__inv_1)/pin(Y)",
        ),
        (
            vec![
                "set",
                "cell(sky130_fd_sc_hd__inv_1)/pin(Z)/capacitance",
                "1",
            ],
            "no group matches pin(Z) in cell(sky130_fd_sc_hd__inv_1)",
        ),
        (
            vec!["set", "library/note", "\"x\""],
            "matches 2 items where one is needed",
        ),
        (vec!["rename", "x"], "edit rename is not set, add or delete"),
    ] {
        let mut args = vec!["lib", "edit", "--out"];
        let target = folder.join("refused.lib");
        let target_text = text(&target);
        let source = text(&case("small.lib"));
        args.push(&target_text);
        args.push(&source);
        args.extend(edit.iter().copied());
        let error = fails(&args);
        assert!(error.contains(message), "{}", error);
        assert!(!target.exists());
    }
    assert_eq!(names(&folder), vec!["edited.lib"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn subset_split_and_merge() {
    let folder = scratch("subset");
    let small = case("small.lib");

    eprintln!("check subset by arc keeps the cell and the named timing group");
    let out = folder.join("arc.lib");
    succeeds(&[
        "lib",
        "subset",
        &text(&small),
        "--out",
        &text(&out),
        "--arc",
        "cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]",
    ]);
    let kept = read(&out);
    assert_eq!(kept.groups("cell").count(), 1);
    assert!(kept.group("vendor_block", "x").is_some());

    eprintln!("check subset of a missing cell fails");
    let error = fails(&[
        "lib",
        "subset",
        &text(&small),
        "--out",
        &text(&out),
        "--cell",
        "sky130_fd_sc_hd__nand2_1",
    ]);
    assert!(
        error.contains("the library has no cell sky130_fd_sc_hd__nand2_1"),
        "{}",
        error
    );

    eprintln!("check split writes one library per cell and merge gives back the same tree");
    let merged_source = folder.join("pair.lib");
    succeeds(&[
        "merge",
        "--out",
        &text(&merged_source),
        &text(&case("fragment_inv.lib")),
        &text(&case("fragment_pair.lib")),
    ]);
    let parts = folder.join("parts");
    let listed = succeeds(&[
        "lib",
        "split",
        &text(&merged_source),
        "--out-dir",
        &text(&parts),
    ]);
    let paths: Vec<&str> = listed.lines().collect();
    assert_eq!(paths.len(), 3);
    assert!(
        paths[0].ends_with("sky130_fd_sc_hd__inv_1.lib"),
        "{}",
        listed
    );
    assert!(
        paths[2].ends_with("sky130_fd_sc_hd__buf_1.lib"),
        "{}",
        listed
    );
    let merged = folder.join("merged.lib");
    let mut args = vec!["merge", "--out"];
    let merged_text = text(&merged);
    args.push(&merged_text);
    args.extend(paths.iter().copied());
    succeeds(&args);
    succeeds(&["lib", "diff", &text(&merged_source), &text(&merged)]);

    eprintln!("check diff names the first difference and exits 1");
    let output = lastcorner(&[
        "lib",
        "diff",
        &text(&case("fragment_inv.lib")),
        &text(&case("fragment_hot.lib")),
    ]);
    let shown = String::from_utf8(output.stdout).unwrap();
    assert_eq!(output.status.code(), Some(1));
    assert!(shown.contains("differ at nom_temperature: nom_temperature : 25; (line 6) against nom_temperature : 100; (line 6)"), "{}", shown);

    eprintln!("check merge of fragments with different headers fails and names the difference");
    let error = fails(&[
        "merge",
        "--out",
        &text(&folder.join("refused.lib")),
        &text(&case("fragment_inv.lib")),
        &text(&case("fragment_hot.lib")),
    ]);
    assert!(
        error.contains("fragment_hot.lib:6: header differs from the first at nom_temperature"),
        "{}",
        error
    );
    assert!(!folder.join("refused.lib").exists());
    fs::remove_dir_all(&folder).unwrap();
}

fn scale_case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/scale/sample")
        .join(name)
}

fn limits() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lastcorner.limits.toml")
}

/// Bytes of every file in a folder, by name
fn contents(folder: &Path) -> Vec<(String, Vec<u8>)> {
    names(folder)
        .into_iter()
        .map(|name| {
            let path = folder.join(&name);
            let bytes = if path.is_file() { fs::read(&path).unwrap() } else { Vec::new() };
            (name, bytes)
        })
        .collect()
}

/// Run a command that must refuse to write over an input, and check that no file changed
fn refused(args: &[&str], folder: &Path, output: &str, input: &str) {
    let before = contents(folder);
    let error = fails(args);
    assert!(
        error.contains(output) && error.contains(input),
        "the refusal must name {} and {}: {}",
        output,
        input,
        error
    );
    assert!(error.contains("would overwrite the input"), "{}", error);
    assert_eq!(contents(folder), before, "a refused command changed a file");
}

#[test]
fn scale_refuses_an_output_that_is_an_input() {
    let folder = scratch("scale-inputs");
    let lib = folder.join("inv_1.lib");
    let stages = folder.join("inv_1.stages.toml");
    fs::copy(scale_case("sky130_fd_sc_hd__inv_1.lib"), &lib).unwrap();
    fs::copy(scale_case("sky130_fd_sc_hd__inv_1.stages.toml"), &stages).unwrap();
    fs::create_dir(folder.join("sub")).unwrap();
    fs::hard_link(&lib, folder.join("alias.lib")).unwrap();
    let models_folder = folder.join("models");
    fs::create_dir(&models_folder).unwrap();
    for entry in fs::read_dir(scale_case("models")).unwrap() {
        let entry = entry.unwrap();
        fs::copy(entry.path(), models_folder.join(entry.file_name())).unwrap();
    }
    let fit = models_folder.join("nfet_01v8.toml");
    assert!(fit.is_file(), "the sample models hold no nfet_01v8.toml");
    let models = text(&models_folder);
    let limits = text(&limits());

    for output in [
        text(&lib),
        text(&folder.join("sub/../inv_1.lib")),
        text(&folder.join("alias.lib")),
        text(&stages),
        text(&folder.join("./sub/../inv_1.stages.toml")),
        text(&fit),
    ] {
        let input = if output.ends_with("nfet_01v8.toml") {
            text(&fit)
        } else if output.ends_with("toml") {
            text(&stages)
        } else {
            text(&lib)
        };
        eprintln!("check scale --out {} is refused", output);
        refused(
            &[
                "scale", "--stages", &text(&stages), "--lib", &text(&lib), "--models", &models,
                "--limits", &limits, "--corner", "tt_100C_1v80", "--out", &output,
            ],
            &folder,
            &output,
            &input,
        );
    }

    eprintln!("check scale still writes a new output beside its inputs");
    let out = folder.join("inv_1.tt_100C_1v80.lib");
    succeeds(&[
        "scale", "--stages", &text(&stages), "--lib", &text(&lib), "--models", &models,
        "--limits", &limits, "--corner", "tt_100C_1v80", "--out", &text(&out),
    ]);
    assert!(read(&out).attr("nom_temperature").is_some());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn merge_refuses_an_output_among_its_fragments() {
    let folder = scratch("merge-inputs");
    let first = folder.join("inv.lib");
    let second = folder.join("pair.lib");
    fs::copy(case("fragment_inv.lib"), &first).unwrap();
    fs::copy(case("fragment_pair.lib"), &second).unwrap();
    fs::create_dir(folder.join("sub")).unwrap();

    for (output, input) in [
        (text(&second), text(&second)),
        (text(&folder.join("sub/../inv.lib")), text(&first)),
    ] {
        eprintln!("check merge --out {} is refused", output);
        refused(&["merge", "--out", &output, &text(&first), &text(&second)], &folder, &output, &input);
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn split_and_subset_refuse_to_write_over_their_input() {
    let folder = scratch("split-inputs");
    let source = folder.join("sky130_fd_sc_hd__buf_1.lib");
    fs::copy(case("fragment_pair.lib"), &source).unwrap();

    eprintln!("check split refuses a part whose path is the input, before any part is written");
    refused(
        &["lib", "split", &text(&source), "--out-dir", &text(&folder)],
        &folder,
        &text(&source),
        &text(&source),
    );
    fs::create_dir(folder.join("sub")).unwrap();
    refused(
        &["lib", "split", &text(&source), "--out-dir", &text(&folder.join("sub/.."))],
        &folder,
        &text(&folder.join("sub/../sky130_fd_sc_hd__buf_1.lib")),
        &text(&source),
    );

    eprintln!("check subset refuses to write over its input");
    refused(
        &["lib", "subset", &text(&source), "--out", &text(&source), "--cell", "sky130_fd_sc_hd__buf_1"],
        &folder,
        &text(&source),
        &text(&source),
    );

    eprintln!("check fmt and edit still rewrite a file in place");
    let copy = folder.join("copy.lib");
    fs::copy(case("small.lib"), &copy).unwrap();
    succeeds(&["lib", "fmt", &text(&copy), "--out", &text(&copy)]);
    succeeds(&[
        "lib", "edit", &text(&copy), "--out", &text(&copy),
        "set", "cell(sky130_fd_sc_hd__inv_1)/area", "4.0",
    ]);
    let edited = read(&copy);
    assert_eq!(edited.group("cell", "sky130_fd_sc_hd__inv_1").unwrap().attr("area"), Some("4.0"));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn characterize_and_reports_refuse_to_write_over_an_input() {
    let folder = scratch("other-inputs");
    let kit = folder.join("kit.lib");
    fs::copy(case("small.lib"), &kit).unwrap();
    let known = folder.join("known.txt");
    fs::write(&known, "# no known misses\n").unwrap();
    let result = folder.join("small.toml");
    fs::write(&result, "file = \"small.lib\"\n").unwrap();

    eprintln!("check characterize refuses OUT.lib equal to the kit Liberty");
    refused(
        &[
            "characterize", "--cell", "sky130_fd_sc_hd__inv_1", "--pin", "A",
            "--netlist", &text(&folder.join("absent.spice")), "--kit-lib", &text(&kit),
            "--lef", &text(&folder.join("absent.lef")), "--limits", &text(&limits()),
            "--out", &text(&folder.join("kit")),
        ],
        &folder,
        &text(&folder.join("kit.lib")),
        &text(&kit),
    );

    eprintln!("check roundtrip refuses a result file that is the Liberty file it checks");
    refused(
        &["lib", "roundtrip", &text(&kit), "--result", &text(&kit), "--written", &text(&folder.join("copy.lib"))],
        &folder,
        &text(&kit),
        &text(&kit),
    );

    eprintln!("check roundtrip-report refuses a report over the known misses");
    refused(
        &["lib", "roundtrip-report", &text(&result), "--known", &text(&known), "--out", &text(&known)],
        &folder,
        &text(&known),
        &text(&known),
    );
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn split_writes_every_part_or_none() {
    let folder = scratch("split-all");
    let parts = folder.join("parts");
    fs::create_dir(&parts).unwrap();

    eprintln!("check a split whose second part meets a folder leaves no part and no temporary file");
    let blocked = parts.join("sky130_fd_sc_hd__buf_1.lib");
    fs::create_dir(&blocked).unwrap();
    let output = lastcorner(&["lib", "split", &text(&case("fragment_pair.lib")), "--out-dir", &text(&parts)]);
    assert!(!output.status.success(), "split passed with a folder in the way");
    let error = String::from_utf8(output.stderr).unwrap();
    assert!(error.contains(&text(&blocked)), "{}", error);
    assert!(output.stdout.is_empty(), "split listed parts it did not write");
    assert_eq!(names(&parts), vec!["sky130_fd_sc_hd__buf_1.lib"]);
    assert!(names(&blocked).is_empty());

    eprintln!("check an earlier split is left whole when a later one fails");
    fs::remove_dir(&blocked).unwrap();
    succeeds(&["lib", "split", &text(&case("fragment_pair.lib")), "--out-dir", &text(&parts)]);
    let before = contents(&parts);
    assert_eq!(before.len(), 2);
    let gzip_blocked = parts.join("sky130_fd_sc_hd__buf_1.lib.gz");
    fs::create_dir(&gzip_blocked).unwrap();
    fails(&["lib", "split", "--gzip", &text(&case("fragment_pair.lib")), "--out-dir", &text(&parts)]);
    fs::remove_dir(&gzip_blocked).unwrap();
    assert_eq!(contents(&parts), before);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn table_numbers_are_checked_by_writers_and_kept_by_fmt() {
    let folder = scratch("numbers");
    let garbled = case("fragment_bad_number.lib");

    eprintln!("check fmt keeps a garbled table value and writes the file back byte for byte");
    let copy = folder.join("copy.lib");
    succeeds(&["lib", "fmt", &text(&garbled), "--out", &text(&copy)]);
    assert_eq!(fs::read(&copy).unwrap(), fs::read(&garbled).unwrap());

    eprintln!("check merge refuses it with the file, the line and the value");
    let merged = folder.join("merged.lib");
    let error = fails(&["merge", "--out", &text(&merged), &text(&case("fragment_inv.lib")), &text(&garbled)]);
    assert!(error.contains("fragment_bad_number.lib:21:"), "{}", error);
    assert!(error.contains("values row 2 entry 1 is not a number: '0.0249x0500532'"), "{}", error);
    assert!(!merged.exists());

    eprintln!("check scale refuses a garbled template index in its calibration fragment");
    let scaled = folder.join("scaled.lib");
    let error = fails(&[
        "scale",
        "--stages", &text(&scale_case("sky130_fd_sc_hd__inv_1.stages.toml")),
        "--lib", &text(&case("inv_1_bad_template.lib")),
        "--models", &text(&scale_case("models")),
        "--limits", &text(&limits()),
        "--corner", "tt_100C_1v80",
        "--out", &text(&scaled),
    ]);
    assert!(error.contains("inv_1_bad_template.lib:43:"), "{}", error);
    assert!(error.contains("index_2 row 1 entry 2 is not a number: '0.1000x00000'"), "{}", error);
    assert!(!scaled.exists());
    assert_eq!(names(&folder), vec!["copy.lib"]);
    fs::remove_dir_all(&folder).unwrap();
}

/// Index points of each table against its template's, and the templates a library holds
fn templates_of(path: &Path) -> (Vec<String>, Vec<String>) {
    let library = read(path);
    let mismatches = lastcorner::liberty::shape_mismatches(&library).unwrap();
    let names = library.groups("lu_table_template").map(|t| t.name().unwrap().to_string()).collect();
    (names, mismatches)
}

#[test]
fn merge_and_scale_write_a_template_for_each_table_shape() {
    let folder = scratch("templates");
    let inv = scale_case("sky130_fd_sc_hd__inv_1.lib");
    let buf = scale_case("sky130_fd_sc_hd__buf_1.lib");

    eprintln!("check the fragments of the case, written under one 2 by 2 template, have tables of other shapes");
    let (names, mismatches) = templates_of(&inv);
    assert_eq!(names, ["lastcorner_delay", "driver_waveform_template"]);
    assert_eq!(mismatches.len(), 10, "{mismatches:?}");

    eprintln!("check merge writes one template for each shape of inv_1 (18 by 17) and buf_1 (10 by 10)");
    let merged = folder.join("merged.lib");
    succeeds(&["merge", "--out", &text(&merged), &text(&inv), &text(&buf)]);
    let (names, mismatches) = templates_of(&merged);
    eprintln!("  {names:?}");
    assert_eq!(names, ["lastcorner_delay_10x10", "lastcorner_delay_18x17", "lastcorner_waveform_10x3"]);
    assert_eq!(mismatches, Vec::<String>::new());
    let library = read(&merged);
    for (cell, shape) in [("sky130_fd_sc_hd__inv_1", "18x17"), ("sky130_fd_sc_hd__buf_1", "10x10")] {
        let pin = library.group("cell", cell).unwrap().groups("pin").last().unwrap();
        let timing = pin.groups("timing").next().unwrap();
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let table = timing.groups(kind).next().unwrap();
            assert_eq!(table.name(), Some(format!("lastcorner_delay_{shape}").as_str()), "{cell} {kind}");
        }
    }

    eprintln!("check fragments written so, each with its own templates, merge into the same library");
    let (inv_alone, buf_alone) = (folder.join("inv_1.lib"), folder.join("buf_1.lib"));
    succeeds(&["merge", "--out", &text(&inv_alone), &text(&inv)]);
    succeeds(&["merge", "--out", &text(&buf_alone), &text(&buf)]);
    assert_eq!(templates_of(&inv_alone).0, ["lastcorner_delay_18x17", "lastcorner_waveform_10x3"]);
    let again = folder.join("again.lib");
    succeeds(&["merge", "--out", &text(&again), &text(&inv_alone), &text(&buf_alone)]);
    assert_eq!(fs::read(&again).unwrap(), fs::read(&merged).unwrap());

    eprintln!("check a scaled fragment gets its template too");
    let stages = scale_case("sky130_fd_sc_hd__inv_1.stages.toml");
    let scaled = folder.join("inv_1.tt_100C_1v80.lib");
    succeeds(&[
        "scale", "--stages", &text(&stages), "--lib", &text(&inv), "--models", &text(&scale_case("models")),
        "--limits", &text(&limits()), "--corner", "tt_100C_1v80", "--out", &text(&scaled),
    ]);
    let (names, mismatches) = templates_of(&scaled);
    assert_eq!(names, ["lastcorner_delay_18x17", "lastcorner_waveform_10x3"]);
    assert_eq!(mismatches, Vec::<String>::new());
    fs::remove_dir_all(&folder).unwrap();
}
