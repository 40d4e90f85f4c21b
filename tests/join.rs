// Join of part fragments

use std::path::PathBuf;

use lastcorner::characterize::join::join;
use lastcorner::liberty;

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let path = PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "kit Liberty missing: {}", path.display());
    path
}

fn case(name: &str) -> PathBuf {
    PathBuf::from("tests/cases/join").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lastcorner-join-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir.join("sky130_fd_sc_hd__nand2_1")
}

#[test]
fn both_parts_join_into_one_cell() {
    eprintln!("nand2_1 from its A and B parts");
    let out = scratch("both");
    let report = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("B.lib")], &kit_lib(), &out).unwrap();
    eprintln!("  {report}");
    let library = liberty::parse_file(&out.with_extension("lib")).unwrap();
    let cell = library.group("cell", "sky130_fd_sc_hd__nand2_1").unwrap();
    let pins: Vec<String> = cell.groups("pin").map(|p| p.name().unwrap().to_string()).collect();
    assert_eq!(pins, ["A", "B", "Y"]);
    let output = cell.group("pin", "Y").unwrap();
    assert_eq!(output.groups("timing").count(), 2);

    // the smaller load limit of the two parts holds
    assert_eq!(output.attr_f64("max_capacitance").unwrap(), Some(0.07));
    let stages = std::fs::read_to_string(out.with_extension("stages.toml")).unwrap();
    assert_eq!(stages.matches("[[arc]]").count(), 2);
}

#[test]
fn missing_part_names_the_arc() {
    eprintln!("nand2_1 without its B part");
    let out = scratch("missing");
    let error = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib")], &kit_lib(), &out).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("arcs missing") && error.contains("\"B\""), "{error}");
    assert!(!out.with_extension("lib").exists(), "a failed join left a library behind");
}

#[test]
fn part_with_another_header_fails() {
    eprintln!("parts whose headers differ");
    let out = scratch("header");
    let error = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("B_other_header.lib")], &kit_lib(), &out)
        .unwrap_err();
    assert!(error.contains("B_other_header.lib") && error.contains("header differs"), "{error}");
}

#[test]
fn duplicate_part_fails() {
    eprintln!("the same part twice");
    let out = scratch("twice");
    let error = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("A.lib")], &kit_lib(), &out).unwrap_err();
    assert!(error.contains("two parts") || error.contains("twice"), "{error}");
}

#[test]
fn missing_part_file_fails() {
    let out = scratch("absent");
    assert!(join("sky130_fd_sc_hd__nand2_1", &[case("absent.lib")], &kit_lib(), &out).is_err());
    assert!(join("sky130_fd_sc_hd__nand2_1", &[], &kit_lib(), &out).is_err());
}

#[test]
fn garbled_table_value_names_file_and_line() {
    eprintln!("nand2_1 from a B part with a garbled table value");
    let out = scratch("garbled");
    let error = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("B_bad_number.lib")], &kit_lib(), &out)
        .unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("B_bad_number.lib:31:"), "{error}");
    assert!(error.contains("values row 2 entry 2 is not a number: '0.0249x0500532'"), "{error}");
    assert!(!out.with_extension("lib").exists(), "a refused join left a library behind");
}

#[test]
fn joined_cell_that_fails_the_check_is_not_written() {
    eprintln!("nand2_1 from a B part whose pin B has a garbled capacitance");
    let out = scratch("refused");
    std::fs::write(out.with_extension("lib"), "old output\n").unwrap();
    let error = join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("B_bad_capacitance.lib")], &kit_lib(), &out).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("is not written, because the library would have 1 problem:"), "{error}");
    assert!(error.contains("capacitance"), "{error}");
    assert!(error.contains("0.0x024"), "{error}");
    assert_eq!(std::fs::read_to_string(out.with_extension("lib")).unwrap(), "old output\n");
    assert!(!out.with_extension("stages.toml").exists(), "a refused join wrote its stages");
    let folder = out.parent().unwrap();
    let left: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(left, ["sky130_fd_sc_hd__nand2_1.lib"], "a refused join left a temporary file");
    std::fs::remove_dir_all(folder).unwrap();

    eprintln!("nand2_1 from a B part with 3 load points under the 2-point template is written with a template for each shape");
    let out = scratch("wide");
    join("sky130_fd_sc_hd__nand2_1", &[case("A.lib"), case("B_wide.lib")], &kit_lib(), &out).unwrap();
    let library = liberty::parse_file(&out.with_extension("lib")).unwrap();
    let templates: Vec<&str> = library.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
    assert_eq!(templates, ["lastcorner_delay_2x2", "lastcorner_delay_2x3"]);
    assert!(liberty::check(&library).is_empty());
    std::fs::remove_dir_all(out.parent().unwrap()).unwrap();
}

#[test]
fn output_over_a_part_or_the_kit_is_refused() {
    let folder = scratch("inputs").parent().unwrap().to_path_buf();
    let mut parts = Vec::new();
    for name in ["A", "B"] {
        for extension in ["lib", "stages.toml"] {
            std::fs::copy(case(&format!("{name}.{extension}")), folder.join(format!("{name}.{extension}"))).unwrap();
        }
        parts.push(folder.join(format!("{name}.lib")));
    }
    let kit = folder.join("kit.lib");
    std::fs::copy(kit_lib(), &kit).unwrap();
    std::fs::create_dir_all(folder.join("sub")).unwrap();
    let snapshot = || -> Vec<Vec<u8>> {
        ["A.lib", "A.stages.toml", "B.lib", "B.stages.toml", "kit.lib"]
            .iter()
            .map(|name| std::fs::read(folder.join(name)).unwrap())
            .collect()
    };
    let before = snapshot();

    for (out, input) in [("B", "B.lib"), ("sub/../A", "A.lib"), ("kit", "kit.lib")] {
        eprintln!("join --out {out}");
        let out = folder.join(out);
        let error = join("sky130_fd_sc_hd__nand2_1", &parts, &kit, &out).unwrap_err();
        eprintln!("  {error}");
        let output = out.with_extension("lib").display().to_string();
        let input = folder.join(input).display().to_string();
        assert!(error.contains(&output) && error.contains(&input), "{error}");
        assert!(error.contains("would overwrite the input"), "{error}");
        assert_eq!(snapshot(), before, "a refused join changed an input");
    }

    eprintln!("join --out beside the parts under a new name");
    join("sky130_fd_sc_hd__nand2_1", &parts, &kit, &folder.join("joined")).unwrap();
    assert_eq!(snapshot(), before);
    std::fs::remove_dir_all(&folder).unwrap();
}

/// A part of the case with the characteriser's former header, one 2 by 2 template for every table
fn part_under_one_template(name: &str, folder: &std::path::Path, rows: usize) -> PathBuf {
    // the case parts hold the characteriser's old single 2 by 2 template
    let mut text = std::fs::read_to_string(case(&format!("{name}.lib"))).unwrap();
    assert_eq!(text.matches("lu_table_template (\"lastcorner_delay\")").count(), 1, "{name}");
    if rows == 3 {
        let table = text.find("index_1 (\"0.01, 1.5\");\n                    index_2").unwrap();
        text.replace_range(table..table + "index_1 (\"0.01, 1.5\")".len(), "index_1 (\"0.01, 0.1, 1.5\")");
        let values = text.find("values (").unwrap();
        text.insert_str(values + "values (".len(), "\"0.05, 0.45\", \\\n                        ");
    }
    let path = folder.join(format!("{name}.lib"));
    std::fs::write(&path, text).unwrap();
    std::fs::copy(case(&format!("{name}.stages.toml")), path.with_extension("stages.toml")).unwrap();
    path
}

#[test]
fn every_table_shape_gets_its_own_template() {
    eprintln!("nand2_1 from an A part of 2 by 2 tables and a B part of 3 by 2 ones, both under one 2 by 2 template");
    let out = scratch("shapes");
    let folder = out.parent().unwrap().to_path_buf();
    let parts = [part_under_one_template("A", &folder, 2), part_under_one_template("B", &folder, 3)];
    join("sky130_fd_sc_hd__nand2_1", &parts, &kit_lib(), &out).unwrap();
    let library = liberty::parse_file(&out.with_extension("lib")).unwrap();
    let templates: Vec<&str> = library.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
    eprintln!("  templates {templates:?}");
    assert_eq!(templates, ["lastcorner_delay_2x2", "lastcorner_delay_3x2"]);
    let output = library.group("cell", "sky130_fd_sc_hd__nand2_1").unwrap().group("pin", "Y").unwrap();
    let named: Vec<(String, String)> = output
        .groups("timing")
        .map(|t| (t.attr_str("related_pin").unwrap(), t.groups("cell_rise").next().unwrap().name().unwrap().to_string()))
        .collect();
    assert_eq!(named, [("A".to_string(), "lastcorner_delay_2x2".to_string()), ("B".to_string(), "lastcorner_delay_3x2".to_string())]);
    assert_eq!(liberty::shape_mismatches(&library).unwrap(), Vec::<String>::new());

    eprintln!("parts whose template of one name differs are refused");
    let mut text = std::fs::read_to_string(&parts[1]).unwrap();
    text = text.replace("lastcorner_delay", "lastcorner_delay_3x2");
    std::fs::write(&parts[1], &text).unwrap();
    let first = std::fs::read_to_string(&parts[0]).unwrap().replace("lastcorner_delay", "lastcorner_delay_3x2");
    std::fs::write(&parts[0], first.replace("index_1 (\"0.01, 1.5\");\n        index_2", "index_1 (\"0.01, 0.2, 1.5\");\n        index_2")).unwrap();
    let error = join("sky130_fd_sc_hd__nand2_1", &parts, &kit_lib(), &folder.join("refused")).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("B.lib:5: template \"lastcorner_delay_3x2\" differs from that of another part"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}
