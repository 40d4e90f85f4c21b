//! Checks on the project's own libraries

use std::fmt;
use std::path::Path;

use super::table::numbers;
use super::check::write_checked;
use super::templates::{assign_templates, shape_mismatches};
use super::tree::{Group, Item};
use super::{parse_file, write_file};

/// Table attributes whose every entry must be a number
const NUMERIC: [&str; 4] = ["index_1", "index_2", "index_3", "values"];

/// A table entry that is not a number
#[derive(Debug, Clone, PartialEq)]
pub struct NumberError {
    pub file: String,
    /// Line of the attribute, or 0 for a library built in memory
    pub line: usize,
    /// Groups from the library down to the table
    pub place: String,
    pub message: String,
}

impl fmt::Display for NumberError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line > 0 {
            write!(f, "{}:{}: {} in {}", self.file, self.line, self.message, self.place)
        } else {
            write!(f, "{}: {} in {}", self.file, self.message, self.place)
        }
    }
}

impl std::error::Error for NumberError {}

/// Check that every entry of index_1, index_2, index_3 and values reads as a number
pub fn check_numbers(library: &Group, file: &str) -> Result<(), NumberError> {
    check_group(library, file, "library")
}

fn check_group(group: &Group, file: &str, place: &str) -> Result<(), NumberError> {
    for item in &group.items {
        match item {
            Item::Complex(complex) if NUMERIC.contains(&complex.name.as_str()) => {
                if let Err(message) = numbers(complex) {
                    return Err(NumberError {
                        file: file.to_string(),
                        line: complex.line,
                        place: place.to_string(),
                        message,
                    });
                }
            }
            Item::Group(inner) => {
                let place = format!("{}/{} ({})", place, inner.kind, inner.args.join(", "));
                check_group(inner, file, &place)?;
            }
            _ => {}
        }
    }
    Ok(())
}

/// Read a library that the project writes from, refusing a table entry that is not a number
pub fn read_own(path: &Path) -> Result<Group, String> {
    let library = parse_file(path).map_err(|error| error.to_string())?;
    check_numbers(&library, &path.display().to_string()).map_err(|error| error.to_string())?;
    Ok(library)
}

/// Write one of the project's own libraries with a template for each table shape,
/// refusing a table entry that is not a number and whatever lib check refuses
pub fn write_own(path: &Path, library: &Group) -> Result<(), String> {
    let library = with_templates(path, library)?;
    write_checked(path, &library, &|_| None)
}

/// Write the part of a cell that one related pin's run gives. Its tables get their
/// templates and its numbers are checked, but lib check waits for the joined cell,
/// because the part holds the output and that one input only, while the function
/// names every input.
pub fn write_part(path: &Path, library: &Group) -> Result<(), String> {
    let library = with_templates(path, library)?;
    write_file(path, &library).map_err(|error| error.to_string())
}

fn with_templates(path: &Path, library: &Group) -> Result<Group, String> {
    // Give no line here, because the tree's lines belong to the files it was read from
    if let Err(error) = check_numbers(library, "") {
        return Err(format!(
            "{} is not written: {} in {}",
            path.display(),
            error.message,
            error.place
        ));
    }

    // give each table shape its own template, because ABC stops on a table whose
    // index has more points than its template's
    let mut library = library.clone();
    assign_templates(&mut library).map_err(|error| format!("{} is not written: {error}", path.display()))?;
    let mismatches = shape_mismatches(&library).map_err(|error| format!("{} is not written: {error}", path.display()))?;
    if let Some(mismatch) = mismatches.first() {
        return Err(format!("{} is not written: {mismatch}", path.display()));
    }
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse_str, Table};

    const TABLE: &str = "library (x) {\n  lu_table_template (t) {\n    index_1 (\"0.01, 0.1\");\n  }\n  cell (c) {\n    pin (Y) {\n      timing () {\n        cell_rise (t) {\n          index_1 (\"0.01, 0.1\");\n          index_2 (\"0.0005, 0.01\");\n          values (\"0.1, 0.2\", \\\n            \"0.3, 0.4\");\n        }\n      }\n    }\n  }\n}\n";

    fn check(text: &str) -> Result<(), NumberError> {
        check_numbers(&parse_str(text, "case.lib").unwrap(), "case.lib")
    }

    #[test]
    fn accepts_number_spellings() {
        eprintln!("check a clean table and number spellings at the edge of f64 pass");
        check(TABLE).unwrap();
        for good in ["-0", "+.5", "1.", "1e308", "-1.7976931348623157e308", "4.9e-324", "1E+2"] {
            let text = TABLE.replace("\"0.3, 0.4\"", &format!("\"0.3, {good}\""));
            check(&text).unwrap_or_else(|error| panic!("{good}: {error}"));
        }
        let bare = TABLE.replace("values (\"0.1, 0.2\", \\\n            \"0.3, 0.4\")", "values (0.1, 0.2)");
        check(&bare).unwrap();
    }

    #[test]
    fn names_line_place_and_value() {
        eprintln!("check each table attribute, with its line, place and value");
        let cases = [
            ("\"0.01, 0.1\");\n  }", "\"0.01, 0.1x\");\n  }", 3, "library/lu_table_template (t)", "index_1 row 1 entry 2 is not a number: '0.1x'"),
            ("index_2 (\"0.0005, 0.01\")", "index_2 (\"0.0005 0.01\")", 10, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "index_2 row 1 entry 1 is not a number: '0.0005 0.01'"),
            ("\"0.3, 0.4\"", "\"0.0249x0500532, 0.4\"", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "values row 2 entry 1 is not a number: '0.0249x0500532'"),
            ("\"0.3, 0.4\"", "\"0.3, 0.4,\"", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "values row 2 entry 3 is not a number: ''"),
            ("\"0.3, 0.4\"", "\"0.3, 1e309\"", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "values row 2 entry 2 is not a number: '1e309'"),
            ("\"0.3, 0.4\"", "\"0.3, NaN\"", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "values row 2 entry 2 is not a number: 'NaN'"),
            ("\"0.3, 0.4\"", "\"0.3, inf\"", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "values row 2 entry 2 is not a number: 'inf'"),
            ("index_2 (\"0.0005, 0.01\");", "index_2 (\"0.0005, 0.01\");\n          index_3 (\"1, x\");", 11, "library/cell (c)/pin (Y)/timing ()/cell_rise (t)", "index_3 row 1 entry 2 is not a number: 'x'"),
        ];
        for (from, to, line, place, message) in cases {
            let text = TABLE.replacen(from, to, 1);
            assert_ne!(text, TABLE, "{from}");
            let error = check(&text).unwrap_err();
            eprintln!("  {error}");
            assert_eq!((error.line, error.place.as_str(), error.message.as_str()), (line, place, message));
            assert_eq!(error.to_string(), format!("case.lib:{line}: {message} in {place}"));
        }

        eprintln!("check the first bad entry is named where two are bad, in either order");
        let text = TABLE.replace("\"0.1, 0.2\"", "\"0.1, 0.2a\"").replace("\"0.3, 0.4\"", "\"0.3b, 0.4\"");
        assert!(check(&text).unwrap_err().message.contains("'0.2a'"));
        let text = TABLE.replace("\"0.01, 0.1\");\n  }", "\"0.01, 0.1c\");\n  }").replace("\"0.3, 0.4\"", "\"0.3b, 0.4\"");
        assert!(check(&text).unwrap_err().message.contains("'0.1c'"));

        eprintln!("check other attributes are left alone");
        check(&TABLE.replace("cell (c) {", "cell (c) {\n    area : 3.7x;\n    note (\"1, y\");")).unwrap();
    }

    #[test]
    fn own_files_are_checked_on_both_sides() {
        let folder = std::env::temp_dir().join(format!("lastcorner-own-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();

        eprintln!("check read_own names the file and the line");
        let garbled = folder.join("garbled.lib");
        std::fs::write(&garbled, TABLE.replace("\"0.3, 0.4\"", "\"0.3, 0.4q\"")).unwrap();
        let error = read_own(&garbled).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with(&format!("{}:11: values row 2 entry 2", garbled.display())), "{error}");
        assert!(read_own(&folder.join("missing.lib")).unwrap_err().contains("cannot read file"));

        eprintln!("check write_own refuses a table built with NaN and writes nothing");
        let mut library = parse_str(TABLE, "case.lib").unwrap();
        let table = Table { index_1: vec![0.01, 0.1], index_2: vec![0.0005, 0.01], values: vec![vec![0.1, f64::NAN], vec![0.3, 0.4]] };
        library.items.push(Item::Group(table.to_group("cell_fall", "t")));
        let out = folder.join("out.lib");
        let error = write_own(&out, &library).unwrap_err();
        eprintln!("  {error}");
        assert_eq!(
            error,
            format!("{} is not written: values row 1 entry 2 is not a number: 'NaN' in library/cell_fall (\"t\")", out.display())
        );
        assert!(!out.exists());

        eprintln!("check write_own writes a clean library");
        let clean = parse_str(TABLE, "case.lib").unwrap();
        write_own(&out, &clean).unwrap();
        assert_eq!(read_own(&out).unwrap(), clean);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_part_may_name_pins_of_other_parts() {
        eprintln!("the part of nand2_1 that pin A's run gives names B in its function: write_part takes it, write_own does not");
        let part = TABLE
            .replace("lu_table_template (t) {\n    index_1 (\"0.01, 0.1\");\n  }", "lu_table_template (t) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2\");\n    index_2 (\"1, 2\");\n  }")
            .replace("pin (Y) {\n", "pin (A) {\n      direction : input;\n    }\n    pin (Y) {\n      direction : output;\n      function : \"(!A) | (!B)\";\n")
            .replace("timing () {\n", "timing () {\n        related_pin : \"A\";\n");
        let library = parse_str(&part, "part.lib").unwrap();
        let folder = std::env::temp_dir().join(format!("lastcorner-own-part-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (own, written) = (folder.join("own.lib"), folder.join("part.lib"));
        let error = write_own(&own, &library).unwrap_err();
        assert!(error.contains("B"), "{error}");
        assert!(!own.exists());
        write_part(&written, &library).unwrap();
        assert!(std::fs::read_to_string(&written).unwrap().contains("(!A) | (!B)"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

}
