//! Liberty merge

use std::collections::HashMap;
use std::fmt;

use super::templates::{add_templates, is_template};
use super::tree::{Group, Item};

#[derive(Debug, Clone, PartialEq)]
pub enum MergeError {
    NoFragments,
    NoCells {
        file: String,
    },
    HeaderDiffers {
        file: String,
        line: usize,
        path: String,
        difference: String,
    },
    DuplicateCell {
        cell: String,
        first: String,
        second: String,
    },
}

impl fmt::Display for MergeError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MergeError::NoFragments => write!(f, "no fragments to merge"),
            MergeError::NoCells { file } => write!(f, "{}: fragment holds no cell", file),
            MergeError::HeaderDiffers {
                file,
                line,
                path,
                difference,
            } => write!(
                f,
                "{}:{}: header differs from the first at {}: {}",
                file, line, path, difference
            ),
            MergeError::DuplicateCell {
                cell,
                first,
                second,
            } => {
                write!(f, "cell {} is in both {} and {}", cell, first, second)
            }
        }
    }
}

impl std::error::Error for MergeError {}

/// Join cell fragments under one header, which takes the templates of every fragment
pub fn merge(header: Group, fragments: Vec<(String, Group)>) -> Result<Group, MergeError> {
    if fragments.is_empty() {
        return Err(MergeError::NoFragments);
    }
    let mut library = header;
    let mut owners: HashMap<String, String> = HashMap::new();

    // Record cells the header already holds
    for cell in library.groups("cell") {
        owners.insert(cell_name(cell), "the header".to_string());
    }

    for (file, fragment) in fragments {
        // Compare the header
        if let Some((line, path, difference)) = header_difference(&library, &fragment) {
            return Err(MergeError::HeaderDiffers {
                file,
                line,
                path,
                difference,
            });
        }

        // Add the templates the header lacks
        if let Err(template) = add_templates(&mut library, &fragment) {
            return Err(MergeError::HeaderDiffers {
                file,
                line: template.line,
                path: title(template),
                difference: "differs from the template of the same name in the header".to_string(),
            });
        }

        // Take the cells in file order
        let mut cells = 0;
        for item in fragment.items {
            let Item::Group(cell) = item else { continue };
            if cell.kind != "cell" {
                continue;
            }
            let name = cell_name(&cell);
            if let Some(first) = owners.get(&name) {
                return Err(MergeError::DuplicateCell {
                    cell: name,
                    first: first.clone(),
                    second: file,
                });
            }
            owners.insert(name, file.clone());
            library.items.push(Item::Group(cell));
            cells += 1;
        }
        if cells == 0 {
            return Err(MergeError::NoCells { file });
        }
    }
    Ok(library)
}

fn cell_name(cell: &Group) -> String {
    cell.name().unwrap_or("").to_string()
}

/// Cells, and table templates, which differ from one fragment to another
fn is_cell_or_template(item: &&Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell") || is_template(item)
}

fn title(group: &Group) -> String {
    format!("{} ({})", group.kind, group.args.join(", "))
}

fn describe(item: &Item) -> String {
    match item {
        Item::Attr(attr) => format!("{} : {}", attr.name, attr.value),
        Item::Complex(complex) => format!("{}({})", complex.name, complex.args.join(", ")),
        Item::Group(group) => title(group),
    }
}

/// First header difference and its line
fn header_difference(base: &Group, fragment: &Group) -> Option<(usize, String, String)> {
    if base.kind != fragment.kind || base.args != fragment.args {
        return Some((
            fragment.line,
            fragment.kind.clone(),
            format!("{} against {} in the header", title(fragment), title(base)),
        ));
    }
    let base_items: Vec<&Item> = base.items.iter().filter(|item| !is_cell_or_template(item)).collect();
    let fragment_items: Vec<&Item> = fragment
        .items
        .iter()
        .filter(|item| !is_cell_or_template(item))
        .collect();
    items_difference(&base_items, &fragment_items, fragment.line, "")
}

fn items_difference(
    base: &[&Item],
    fragment: &[&Item],
    line: usize,
    prefix: &str,
) -> Option<(usize, String, String)> {
    for position in 0..base.len().max(fragment.len()) {
        let path = |item: &Item| format!("{}{}", prefix, item.name());
        match (base.get(position), fragment.get(position)) {
            (Some(base_item), None) => {
                return Some((
                    line,
                    path(base_item),
                    format!("{} is missing", describe(base_item)),
                ));
            }
            (None, Some(fragment_item)) => {
                return Some((
                    fragment_item.line(),
                    path(fragment_item),
                    format!("{} is not in the header", describe(fragment_item)),
                ));
            }
            (Some(Item::Group(base_group)), Some(Item::Group(fragment_group)))
                if base_group.kind == fragment_group.kind
                    && base_group.args == fragment_group.args =>
            {
                let base_items: Vec<&Item> = base_group.items.iter().collect();
                let fragment_items: Vec<&Item> = fragment_group.items.iter().collect();
                let prefix = format!("{}{}/", prefix, title(fragment_group));
                if let Some(found) =
                    items_difference(&base_items, &fragment_items, fragment_group.line, &prefix)
                {
                    return Some(found);
                }
            }
            (Some(base_item), Some(fragment_item)) if base_item.name() == fragment_item.name() => {
                if base_item != fragment_item {
                    return Some((
                        fragment_item.line(),
                        path(fragment_item),
                        format!(
                            "{} against {} in the header",
                            describe(fragment_item),
                            describe(base_item)
                        ),
                    ));
                }
            }
            (Some(base_item), Some(fragment_item)) => {
                return Some((
                    fragment_item.line(),
                    path(base_item),
                    format!(
                        "found {} where the header has {}",
                        describe(fragment_item),
                        describe(base_item)
                    ),
                ));
            }
            (None, None) => {}
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    fn library(header: &str, cells: &[&str]) -> Group {
        let cells: String = cells
            .iter()
            .map(|cell| format!("cell (\"{}\") {{ area : 1; }}\n", cell))
            .collect();
        parse_str(
            &format!("library (\"demo\") {{\n{}\n{}}}\n", header, cells),
            "case.lib",
        )
        .unwrap()
    }

    const HEADER: &str = "time_unit : \"1ns\";\ncapacitive_load_unit(1.0, \"pf\");\noperating_conditions (\"tt\") {\n  voltage : 1.8;\n  temperature : 25;\n}";

    #[test]
    fn joins_cells_in_order() {
        eprintln!("check merge keeps the header and appends cells in order");
        let header = library(HEADER, &[]);
        let merged = merge(
            header.clone(),
            vec![
                ("b.lib".into(), library(HEADER, &["nor2_1", "inv_1"])),
                ("a.lib".into(), library(HEADER, &["buf_1"])),
            ],
        )
        .unwrap();
        let names: Vec<_> = merged
            .groups("cell")
            .map(|cell| cell.name().unwrap())
            .collect();
        assert_eq!(names, vec!["nor2_1", "inv_1", "buf_1"]);
        assert_eq!(merged.items[..header.items.len()], header.items[..]);
    }

    #[test]
    fn names_header_difference() {
        eprintln!("check a header difference names the file and the attribute");
        let header = library(HEADER, &[]);
        let cases = [
            (
                HEADER.replace("temperature : 25", "temperature : 100"),
                6,
                "operating_conditions (\"tt\")/temperature",
            ),
            (
                HEADER.replace("\"pf\"", "\"ff\""),
                3,
                "capacitive_load_unit",
            ),
            (HEADER.replace("time_unit : \"1ns\";\n", ""), 2, "time_unit"),
            (format!("{}\nnom_voltage : 1.8;", HEADER), 8, "nom_voltage"),
            (
                HEADER.replace("  temperature : 25;\n", ""),
                4,
                "operating_conditions (\"tt\")/temperature",
            ),
        ];
        for (changed, line, path) in cases {
            let error = merge(
                header.clone(),
                vec![
                    ("a.lib".into(), library(HEADER, &["inv_1"])),
                    ("b.lib".into(), library(&changed, &["buf_1"])),
                ],
            )
            .unwrap_err();
            eprintln!("  {}", error);
            match error {
                MergeError::HeaderDiffers {
                    file,
                    line: found_line,
                    path: found_path,
                    ..
                } => {
                    assert_eq!(file, "b.lib");
                    assert_eq!(found_path, path);
                    assert_eq!(found_line, line);
                }
                other => panic!("unexpected {}", other),
            }
        }

        eprintln!("check a different library name is a header difference");
        let renamed = parse_str(
            "library (\"other\") { time_unit : \"1ns\"; cell (x) { } }",
            "c.lib",
        )
        .unwrap();
        let error = merge(header, vec![("c.lib".into(), renamed)]).unwrap_err();
        assert!(
            error
                .to_string()
                .starts_with("c.lib:1: header differs from the first at library"),
            "{}",
            error
        );
    }

    fn template(name: &str, points: &str) -> String {
        format!("lu_table_template (\"{name}\") {{\n  variable_1 : input_net_transition;\n  index_1 (\"{points}\");\n}}\n")
    }

    #[test]
    fn takes_the_templates_of_every_fragment() {
        eprintln!("check fragments with other templates merge, each template once and after the header's");
        let with = |names: &[(&str, &str)]| names.iter().map(|(name, points)| template(name, points)).collect::<String>();
        let header = library(&format!("{HEADER}\n{}", with(&[("d_2", "1, 2")])), &[]);
        let merged = merge(
            header.clone(),
            vec![
                ("a.lib".into(), library(&format!("{HEADER}\n{}", with(&[("d_2", "1, 2"), ("d_3", "1, 2, 3")])), &["inv_1"])),
                ("b.lib".into(), library(&format!("{HEADER}\n{}", with(&[("d_4", "1, 2, 3, 4"), ("d_3", "1, 2, 3")])), &["buf_1"])),
                ("c.lib".into(), library(HEADER, &["nor2_1"])),
            ],
        )
        .unwrap();
        let names: Vec<&str> = merged.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
        assert_eq!(names, ["d_2", "d_3", "d_4"]);
        let cells: Vec<&str> = merged.groups("cell").map(|c| c.name().unwrap()).collect();
        assert_eq!(cells, ["inv_1", "buf_1", "nor2_1"]);
        let last_template = merged.items.iter().rposition(|item| item.name() == "lu_table_template").unwrap();
        let first_cell = merged.items.iter().position(|item| item.name() == "cell").unwrap();
        assert!(last_template < first_cell);

        eprintln!("check a template of the same name and other points is refused");
        let error = merge(
            header,
            vec![("b.lib".into(), library(&format!("{HEADER}\n{}", with(&[("d_2", "1, 2, 3")])), &["buf_1"]))],
        )
        .unwrap_err();
        eprintln!("  {}", error);
        assert_eq!(
            error.to_string(),
            "b.lib:8: header differs from the first at lu_table_template (\"d_2\"): differs from the template of the same name in the header"
        );
    }

    #[test]
    fn refuses_duplicate_cells() {
        eprintln!("check a cell in two fragments names both files");
        let header = library(HEADER, &[]);
        let error = merge(
            header.clone(),
            vec![
                ("a.lib".into(), library(HEADER, &["inv_1"])),
                ("b.lib".into(), library(HEADER, &["buf_1"])),
                ("c.lib".into(), library(HEADER, &["inv_1"])),
            ],
        )
        .unwrap_err();
        assert_eq!(error.to_string(), "cell inv_1 is in both a.lib and c.lib");

        eprintln!("check a cell already in the header");
        let error = merge(
            library(HEADER, &["inv_1"]),
            vec![("a.lib".into(), library(HEADER, &["inv_1"]))],
        )
        .unwrap_err();
        assert_eq!(
            error.to_string(),
            "cell inv_1 is in both the header and a.lib"
        );
    }

    #[test]
    fn refuses_empty_input() {
        eprintln!("check merge of nothing and of a fragment without cells");
        let header = library(HEADER, &[]);
        assert_eq!(
            merge(header.clone(), vec![]).unwrap_err(),
            MergeError::NoFragments
        );
        let error = merge(header, vec![("a.lib".into(), library(HEADER, &[]))]).unwrap_err();
        assert_eq!(error.to_string(), "a.lib: fragment holds no cell");
    }
}
