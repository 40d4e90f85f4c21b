//! Table templates of the project's own libraries

use std::collections::BTreeMap;

use super::table::numbers;
use super::tree::{quote, unquote, Attr, Complex, Group, Item};

/// Name stems of the templates the project writes, by their variables
pub const FAMILIES: [(&str, [&str; 2]); 2] = [
    ("lastcorner_delay", ["input_net_transition", "total_output_net_capacitance"]),
    ("lastcorner_waveform", ["input_net_transition", "normalized_voltage"]),
];

const INDEXES: [&str; 3] = ["index_1", "index_2", "index_3"];
const TEMPLATE: &str = "lu_table_template";

fn template_name(group: &Group) -> String {
    group.name().unwrap_or_default().to_string()
}

fn variables(template: &Group) -> Vec<String> {
    ["variable_1", "variable_2", "variable_3"].iter().filter_map(|name| template.attr_str(name)).collect()
}

/// Position of the family whose variables a template has, if the project writes it
fn family(template: &Group) -> Option<usize> {
    let found = variables(template);
    FAMILIES.iter().position(|(_, family)| found == family)
}

fn place_of(place: &str, group: &Group) -> String {
    format!("{place}/{} ({})", group.kind, group.args.join(", "))
}

/// Point counts of the index lists a group gives, in the order index_1, index_2, index_3
fn point_counts(group: &Group, place: &str) -> Result<Vec<Option<usize>>, String> {
    INDEXES
        .iter()
        .map(|name| match group.complex(name) {
            None => Ok(None),
            Some(complex) => numbers(complex)
                .map(|rows| Some(rows.iter().map(Vec::len).sum()))
                .map_err(|message| format!("{message} in {place}")),
        })
        .collect()
}

/// A table names a template in its one argument and holds values
fn template_of(group: &Group) -> Option<String> {
    let [argument] = group.args.as_slice() else { return None };
    let is_table = group.kind != TEMPLATE && group.complex("values").is_some();
    is_table.then(|| unquote(argument).to_string())
}

/// Give every table shape of the project's template families its own template, named by
/// family and point counts (lastcorner_delay_18x17), whose index has as many points as
/// each table of that shape. The family templates are replaced by exactly the ones the
/// tables use, in family and shape order, and every other template is left alone.
pub fn assign_templates(library: &mut Group) -> Result<(), String> {
    let families: BTreeMap<String, usize> =
        library.groups(TEMPLATE).filter_map(|t| family(t).map(|f| (template_name(t), f))).collect();

    // rename the tables
    let mut shapes: BTreeMap<(usize, usize, usize), String> = BTreeMap::new();
    for item in library.items.iter_mut() {
        if let Item::Group(group) = item {
            if group.kind != TEMPLATE {
                let place = place_of("library", group);
                rename_tables(group, &families, &mut shapes, &place)?;
            }
        }
    }

    // swap the family templates for one a shape
    let first = library.items.iter().position(|item| matches!(item, Item::Group(g) if g.kind == TEMPLATE && family(g).is_some()));
    let Some(first) = first else { return Ok(()) };
    library.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == TEMPLATE && family(g).is_some()));
    let made: Vec<Item> = shapes.iter().map(|(&(f, rows, columns), name)| Item::Group(shape_template(f, name, rows, columns))).collect();
    library.items.splice(first..first, made);
    Ok(())
}

fn rename_tables(
    group: &mut Group,
    families: &BTreeMap<String, usize>,
    shapes: &mut BTreeMap<(usize, usize, usize), String>,
    place: &str,
) -> Result<(), String> {
    if let Some(&f) = template_of(group).and_then(|name| families.get(&name)) {
        let counts = point_counts(group, place)?;
        let (Some(rows), Some(columns), None) = (counts[0], counts[1], counts[2]) else {
            return Err(format!(
                "{place} uses the two-axis template {} and does not give exactly index_1 and index_2",
                group.args[0]
            ));
        };
        let name = format!("{}_{rows}x{columns}", FAMILIES[f].0);
        group.args = vec![quote(&name)];
        shapes.insert((f, rows, columns), name);
    }
    for item in group.items.iter_mut() {
        if let Item::Group(inner) = item {
            let place = place_of(place, inner);
            rename_tables(inner, families, shapes, &place)?;
        }
    }
    Ok(())
}

/// A template of a shape. Its index counts 1, 2, 3 as the kit's templates do, because
/// every table gives its own index and a tool reads only the number of points here.
fn shape_template(f: usize, name: &str, rows: usize, columns: usize) -> Group {
    let text = |name: &str, value: &str| Item::Attr(Attr { name: name.to_string(), value: quote(value), line: 0 });
    let count = |name: &str, points: usize| {
        let list = (1..=points).map(|k| k.to_string()).collect::<Vec<_>>().join(", ");
        Item::Complex(Complex { name: name.to_string(), args: vec![quote(&list)], line: 0 })
    };
    let (_, [variable_1, variable_2]) = FAMILIES[f];
    let mut template = Group::new(TEMPLATE, &[&quote(name)]);
    template.items =
        vec![text("variable_1", variable_1), text("variable_2", variable_2), count("index_1", rows), count("index_2", columns)];
    template
}

/// Tables whose index holds another number of points than the same index of their
/// template, each named by its place in the library
pub fn shape_mismatches(library: &Group) -> Result<Vec<String>, String> {
    let mut templates: BTreeMap<String, Vec<Option<usize>>> = BTreeMap::new();
    for template in library.groups(TEMPLATE) {
        templates.insert(template_name(template), point_counts(template, &place_of("library", template))?);
    }
    let mut found = Vec::new();
    for item in &library.items {
        if let Item::Group(group) = item {
            if group.kind != TEMPLATE {
                mismatches_below(group, &templates, &place_of("library", group), &mut found)?;
            }
        }
    }
    Ok(found)
}

fn mismatches_below(
    group: &Group,
    templates: &BTreeMap<String, Vec<Option<usize>>>,
    place: &str,
    found: &mut Vec<String>,
) -> Result<(), String> {
    if let Some(expected) = template_of(group).and_then(|name| templates.get(&name)) {
        let counts = point_counts(group, place)?;
        for ((name, table), template) in INDEXES.iter().zip(&counts).zip(expected) {
            if let (Some(table), Some(template)) = (table, template) {
                if table != template {
                    found.push(format!("{place}: {name} holds {table} points and the template's {template}"));
                }
            }
        }
    }
    for item in &group.items {
        if let Item::Group(inner) = item {
            mismatches_below(inner, templates, &place_of(place, inner), found)?;
        }
    }
    Ok(())
}

/// Add the templates of a fragment that a library lacks. A template of the same name
/// must be the same, else the fragment's is returned.
pub fn add_templates<'a>(library: &mut Group, fragment: &'a Group) -> Result<(), &'a Group> {
    for template in fragment.groups(TEMPLATE) {
        match library.group(TEMPLATE, &template_name(template)) {
            Some(held) if held == template => {}
            Some(_) => return Err(template),
            None => {
                let last = library.items.iter().rposition(|item| matches!(item, Item::Group(g) if g.kind == TEMPLATE));
                let cell = library.items.iter().position(|item| matches!(item, Item::Group(g) if g.kind == "cell"));
                let at = last.map(|k| k + 1).or(cell).unwrap_or(library.items.len());
                library.items.insert(at, Item::Group(template.clone()));
            }
        }
    }
    Ok(())
}

/// Whether an item is a table template, which fragments of one library may hold in different sets
pub fn is_template(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == TEMPLATE)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse_str, Table};

    const HEADER: &str = "library (x) {\n  lu_table_template (\"lastcorner_delay\") {\n    variable_1 : \"input_net_transition\";\n    variable_2 : \"total_output_net_capacitance\";\n    index_1 (\"0.01, 1.5\");\n    index_2 (\"0.0005, 0.1\");\n  }\n  lu_table_template (\"driver_waveform_template\") {\n    variable_1 : \"input_net_transition\";\n    variable_2 : \"normalized_voltage\";\n    index_1 (\"0.01, 1.5\");\n    index_2 (\"0, 1\");\n  }\n  lu_table_template (t) {\n    variable_1 : \"related_pin_transition\";\n    index_1 (\"1, 2\");\n  }\n}\n";

    fn table(rows: usize, columns: usize) -> Table {
        let axis = |n: usize, step: f64| (0..n).map(|k| (k + 1) as f64 * step).collect::<Vec<f64>>();
        let values = (0..rows).map(|i| (0..columns).map(|j| (i * columns + j) as f64 * 1e-3).collect()).collect();
        Table { index_1: axis(rows, 0.01), index_2: axis(columns, 0.001), values }
    }

    /// A library with one cell whose two timing groups have the given shapes
    fn library(shapes: &[(usize, usize)]) -> Group {
        let mut library = parse_str(HEADER, "case.lib").unwrap();
        library.items.push(Item::Group(table(3, 3).to_group("normalized_driver_waveform", "driver_waveform_template")));
        let mut pin = Group::new("pin", &["Y"]);
        for &(rows, columns) in shapes {
            let mut timing = Group::new("timing", &[]);
            for kind in ["cell_rise", "cell_fall"] {
                timing.items.push(Item::Group(table(rows, columns).to_group(kind, "lastcorner_delay")));
            }
            pin.items.push(Item::Group(timing));
        }
        let mut cell = Group::new("cell", &["c"]);
        cell.items.push(Item::Group(pin));
        library.items.push(Item::Group(cell));
        library
    }

    fn template_names(library: &Group) -> Vec<String> {
        library.groups(TEMPLATE).map(template_name).collect()
    }

    fn tables(library: &Group) -> Vec<String> {
        let pin = library.group("cell", "c").unwrap().group("pin", "Y").unwrap();
        pin.groups("timing").flat_map(|t| t.items.iter()).filter_map(|i| match i {
            Item::Group(g) => Some(template_name(g)),
            _ => None,
        }).collect()
    }

    #[test]
    fn one_template_a_shape() {
        eprintln!("two shapes get two delay templates, and each table names its own");
        let mut written = library(&[(18, 17), (10, 10), (18, 17)]);
        assert_eq!(shape_mismatches(&written).unwrap().len(), 14);
        assign_templates(&mut written).unwrap();
        let names = template_names(&written);
        eprintln!("  {names:?}");
        assert_eq!(names, ["lastcorner_delay_10x10", "lastcorner_delay_18x17", "lastcorner_waveform_3x3", "t"]);
        assert_eq!(tables(&written), [
            "lastcorner_delay_18x17", "lastcorner_delay_18x17",
            "lastcorner_delay_10x10", "lastcorner_delay_10x10",
            "lastcorner_delay_18x17", "lastcorner_delay_18x17",
        ]);
        assert_eq!(written.group("normalized_driver_waveform", "lastcorner_waveform_3x3").map(|g| g.kind.as_str()), Some("normalized_driver_waveform"));
        assert_eq!(shape_mismatches(&written).unwrap(), Vec::<String>::new());

        // check the template itself
        let template = written.group(TEMPLATE, "lastcorner_delay_18x17").unwrap();
        assert_eq!(template.attr_str("variable_2").as_deref(), Some("total_output_net_capacitance"));
        assert_eq!(point_counts(template, "t").unwrap(), [Some(18), Some(17), None]);

        eprintln!("a second pass changes nothing");
        let again = {
            let mut copy = written.clone();
            assign_templates(&mut copy).unwrap();
            copy
        };
        assert_eq!(again, written);
    }

    #[test]
    fn rows_and_columns_are_not_swapped() {
        eprintln!("a 4 by 3 and a 3 by 4 table get two templates");
        let mut written = library(&[(4, 3), (3, 4)]);
        assign_templates(&mut written).unwrap();
        assert_eq!(template_names(&written)[..2], ["lastcorner_delay_3x4", "lastcorner_delay_4x3"]);
        assert_eq!(tables(&written)[0], "lastcorner_delay_4x3");
        assert_eq!(tables(&written)[2], "lastcorner_delay_3x4");
    }

    #[test]
    fn unused_templates_go() {
        eprintln!("with no timing left, no delay template is left");
        let mut written = library(&[]);
        assign_templates(&mut written).unwrap();
        assert_eq!(template_names(&written), ["lastcorner_waveform_3x3", "t"]);
    }

    #[test]
    fn mismatch_names_the_table() {
        eprintln!("a table one point off its template is named, in either axis");
        for (rows, columns, axis) in [(11, 10, "index_1 holds 11 points and the template's 10"), (10, 9, "index_2 holds 9 points and the template's 10")] {
            let mut written = library(&[(10, 10)]);
            assign_templates(&mut written).unwrap();
            let cell = written.group_mut("cell", "c").unwrap().group_mut("pin", "Y").unwrap();
            let timing = cell.groups_mut("timing").next().unwrap();
            let Item::Group(rise) = &mut timing.items[0] else { panic!() };
            *rise = table(rows, columns).to_group("cell_rise", "lastcorner_delay_10x10");
            let found = shape_mismatches(&written).unwrap();
            eprintln!("  {found:?}");
            assert_eq!(found, [format!("library/cell (c)/pin (Y)/timing ()/cell_rise (\"lastcorner_delay_10x10\"): {axis}")]);
        }
    }

    #[test]
    fn table_without_its_index_fails() {
        eprintln!("a delay table with no index_2 cannot be given a shape");
        let mut written = library(&[(4, 3)]);
        let cell = written.group_mut("cell", "c").unwrap().group_mut("pin", "Y").unwrap();
        let timing = cell.groups_mut("timing").next().unwrap();
        let Item::Group(rise) = &mut timing.items[0] else { panic!() };
        rise.items.retain(|item| item.name() != "index_2");
        let error = assign_templates(&mut written).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("cell_rise (\"lastcorner_delay\") uses the two-axis template"), "{error}");

        eprintln!("a garbled index is named");
        let mut written = library(&[(4, 3)]);
        let cell = written.group_mut("cell", "c").unwrap().group_mut("pin", "Y").unwrap();
        let timing = cell.groups_mut("timing").next().unwrap();
        let Item::Group(rise) = &mut timing.items[0] else { panic!() };
        rise.set_complex("index_1", vec![quote("0.01, x")]);
        let error = assign_templates(&mut written).unwrap_err();
        assert!(error.contains("index_1 row 1 entry 2 is not a number"), "{error}");
    }

    #[test]
    fn fragments_add_their_templates() {
        eprintln!("a fragment's new template is added after the last, a same one is kept once, another of the same name is refused");
        let mut first = library(&[(10, 10)]);
        assign_templates(&mut first).unwrap();
        let mut second = library(&[(18, 17), (10, 10)]);
        assign_templates(&mut second).unwrap();
        add_templates(&mut first, &second).unwrap();
        assert_eq!(template_names(&first), ["lastcorner_delay_10x10", "lastcorner_waveform_3x3", "t", "lastcorner_delay_18x17"]);
        assign_templates(&mut first).unwrap();
        assert_eq!(template_names(&first), ["lastcorner_delay_10x10", "lastcorner_waveform_3x3", "t"]);

        let mut other = second.clone();
        other.group_mut(TEMPLATE, "lastcorner_delay_10x10").unwrap().set_complex("index_1", vec![quote("1, 2")]);
        let refused = add_templates(&mut first, &other).unwrap_err();
        assert_eq!(template_name(refused), "lastcorner_delay_10x10");
    }
}
