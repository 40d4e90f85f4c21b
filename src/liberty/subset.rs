//! Liberty subsets and splits

use std::collections::{HashMap, HashSet};

use super::check::{expression_names, step};
use super::path::{group_at, group_step, Location, Path};
use super::tree::{unquote, Group, Item};

/// Attributes whose expressions a subset cannot cut
const EXPRESSIONS: [&str; 3] = ["function", "when", "three_state"];

/// What a subset keeps. Header items outside cells are always kept.
#[derive(Debug, Clone, Default)]
pub struct Keep {
    /// Whole cells
    pub cells: Vec<String>,
    /// `CELL/PIN`: the cell with only these of its pin groups
    pub pins: Vec<String>,
    /// Paths to timing groups: the cell with only these of its timing groups
    pub arcs: Vec<Path>,
}

/// How one kept cell is cut
#[derive(Default)]
struct Cut {
    whole: bool,
    pins: Option<HashSet<String>>,
    arcs: Option<HashSet<Location>>,
    /// Pins that --pin leaves out
    removed: HashSet<String>,
}

/// Library holding only what `keep` names, in file order
pub fn subset(library: &Group, keep: &Keep) -> Result<Group, String> {
    if keep.cells.is_empty() && keep.pins.is_empty() && keep.arcs.is_empty() {
        return Err("subset needs a cell, a pin or an arc to keep".to_string());
    }

    // Index the cells
    let mut cells: HashMap<&str, usize> = HashMap::new();
    for (index, item) in library.items.iter().enumerate() {
        if let Item::Group(group) = item {
            if group.kind == "cell" {
                cells.entry(group.name().unwrap_or("")).or_insert(index);
            }
        }
    }
    let find_cell = |name: &str| {
        cells
            .get(name)
            .copied()
            .ok_or_else(|| format!("the library has no cell {}", name))
    };
    let mut cuts: HashMap<usize, Cut> = HashMap::new();

    // Mark whole cells
    for name in &keep.cells {
        cuts.entry(find_cell(name)?).or_default().whole = true;
    }

    // Mark pins
    for text in &keep.pins {
        let Some((cell_name, pin_name)) = text.split_once('/') else {
            return Err(format!("pin {} is not written as CELL/PIN", text));
        };
        let index = find_cell(cell_name)?;
        let Some(Item::Group(cell)) = library.items.get(index) else {
            unreachable!("cells are indexed from the library")
        };
        if cell.group("pin", pin_name).is_none() {
            return Err(format!("cell {} has no pin {}", cell_name, pin_name));
        }
        cuts.entry(index)
            .or_default()
            .pins
            .get_or_insert_with(HashSet::new)
            .insert(pin_name.to_string());
    }

    // Mark arcs
    for path in &keep.arcs {
        for location in path.find(library).map_err(|error| error.to_string())? {
            let timing = location.len() >= 2
                && group_at(library, &location).is_some_and(|group| group.kind == "timing");
            let in_cell =
                group_at(library, &location[..1]).is_some_and(|group| group.kind == "cell");
            if !timing || !in_cell {
                return Err(format!(
                    "arc path {} names something other than a timing group in a cell",
                    path
                ));
            }
            cuts.entry(location[0])
                .or_default()
                .arcs
                .get_or_insert_with(HashSet::new)
                .insert(location);
        }
    }

    // Name the pins each cut leaves out
    for (index, cut) in cuts.iter_mut() {
        let (Some(pins), Some(Item::Group(cell))) = (&cut.pins, library.items.get(*index)) else {
            continue;
        };
        cut.removed = cell
            .groups("pin")
            .flat_map(|pin| pin.args.iter().map(|arg| unquote(arg).to_string()))
            .filter(|name| !pins.contains(name))
            .collect();
    }

    // Copy the header and cut the kept cells
    let mut refusals = Vec::new();
    let mut kept = Group {
        kind: library.kind.clone(),
        args: library.args.clone(),
        items: Vec::new(),
        line: library.line,
    };
    for (index, item) in library.items.iter().enumerate() {
        match item {
            Item::Group(cell) if cell.kind == "cell" => {
                let Some(cut) = cuts.get(&index) else {
                    continue;
                };
                if cut.whole {
                    kept.items.push(item.clone());
                } else {
                    let place = group_step(cell);
                    let cut_group = cut_cell(cell, vec![index], cut, &place, &mut refusals);
                    refuse_removed_names(&cut_group, &cut.removed, &place, &mut refusals);
                    kept.items.push(Item::Group(cut_group));
                }
            }
            _ => kept.items.push(item.clone()),
        }
    }
    if !refusals.is_empty() {
        return Err(format!(
            "--pin leaves out pins that the kept part of a cell still names, so nothing is \
             written. A timing or internal_power group related only to left-out pins is \
             dropped, but a function, when, three_state or list of related pins is never cut. \
             Keep the pins named below as well, or the whole cell with --cell:\n  {}",
            refusals.join("\n  ")
        ));
    }
    Ok(kept)
}

/// Record every function, when and three_state that names a pin left out
fn refuse_removed_names(group: &Group, removed: &HashSet<String>, place: &str, refusals: &mut Vec<String>) {
    if removed.is_empty() {
        return;
    }
    for item in &group.items {
        match item {
            Item::Attr(attr) if EXPRESSIONS.contains(&attr.name.as_str()) => {
                let Ok(names) = expression_names(unquote(&attr.value)) else { continue };
                let mut named: Vec<String> = Vec::new();
                for name in names {
                    if removed.contains(&name) && !named.contains(&name) {
                        named.push(name);
                    }
                }
                if !named.is_empty() {
                    refusals.push(format!(
                        "line {}: {} of {} names {}: {}",
                        attr.line,
                        attr.name,
                        place,
                        named.join(", "),
                        attr.value
                    ));
                }
            }
            Item::Group(child) => {
                let place = format!("{}/{}", place, step(child));
                refuse_removed_names(child, removed, &place, refusals);
            }
            _ => {}
        }
    }
}

fn cut_cell(group: &Group, location: Location, cut: &Cut, place: &str, refusals: &mut Vec<String>) -> Group {
    let mut items = Vec::new();
    for (index, item) in group.items.iter().enumerate() {
        let Item::Group(child) = item else {
            items.push(item.clone());
            continue;
        };
        let mut child_location = location.clone();
        child_location.push(index);

        // Drop pins not named, at the cell level only
        if location.len() == 1 && child.kind == "pin" {
            if let Some(pins) = &cut.pins {
                if !pins.contains(child.name().unwrap_or("")) {
                    continue;
                }
            }
        }

        // Drop timing groups not named, anywhere in the cell
        if child.kind == "timing" {
            if let Some(arcs) = &cut.arcs {
                if !arcs.contains(&child_location) {
                    continue;
                }
            }
        }

        // Drop timing and power groups related only to pins left out
        let related = matches!(child.kind.as_str(), "timing" | "internal_power");
        if let Some(pins) = child.attr("related_pin").filter(|_| related) {
            let names: Vec<&str> = unquote(pins).split_whitespace().collect();
            let gone = names.iter().filter(|name| cut.removed.contains(**name)).count();
            if gone > 0 && gone == names.len() {
                continue;
            }
            if gone > 0 {
                refusals.push(format!(
                    "line {}: related_pin of {}/{} names pins kept and left out: {}",
                    child.line,
                    place,
                    child.kind,
                    pins
                ));
            }
        }
        let child_place = format!("{}/{}", place, step(child));
        items.push(Item::Group(cut_cell(child, child_location, cut, &child_place, refusals)));
    }
    Group {
        kind: group.kind.clone(),
        args: group.args.clone(),
        items,
        line: group.line,
    }
}

/// One library per cell, each with the whole header and the cell at its end
pub fn split(library: &Group) -> Result<Vec<(String, Group)>, String> {
    let header: Vec<Item> = library
        .items
        .iter()
        .filter(|item| !is_cell(item))
        .cloned()
        .collect();
    let mut seen = HashSet::new();
    let mut parts = Vec::new();
    for item in &library.items {
        let Item::Group(cell) = item else { continue };
        if cell.kind != "cell" {
            continue;
        }

        // Check the name makes a file name
        let name = cell.name().unwrap_or("").to_string();
        let unsafe_name =
            name.is_empty() || name == "." || name == ".." || name.contains(['/', '\\', '\0']);
        if unsafe_name {
            return Err(format!(
                "cell {:?} at line {} cannot name a file",
                name, cell.line
            ));
        }
        if !seen.insert(name.clone()) {
            return Err(format!(
                "cell {} appears twice, again at line {}",
                name, cell.line
            ));
        }

        let mut part = Group {
            kind: library.kind.clone(),
            args: library.args.clone(),
            items: header.clone(),
            line: library.line,
        };
        part.items.push(item.clone());
        parts.push((name, part));
    }
    if parts.is_empty() {
        return Err("the library holds no cell".to_string());
    }
    Ok(parts)
}

/// Whether a header item follows the first cell, so that a merge of the split puts it earlier
pub fn header_after_cells(library: &Group) -> Option<&Item> {
    let first = library.items.iter().position(|item| is_cell(&item))?;
    library.items[first..].iter().find(|item| !is_cell(item))
}

fn is_cell(item: &&Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{merge, parse_str};

    const TEXT: &str = "library (demo) {
  time_unit : \"1ns\";
  cell (inv) {
    area : 3.75;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () { related_pin : \"A\"; timing_sense : negative_unate; }
    }
  }
  cell (mux) {
    area : 11;
    pin (A0) { direction : input; }
    pin (S) { direction : input; timing () { related_pin : \"A0\"; timing_type : setup_rising; } }
    pin (X) {
      direction : output;
      timing () { related_pin : \"A0\"; when : \"!S\"; sdf_cond : \"S==1'b0\"; }
      timing () { related_pin : \"S\"; }
    }
  }
  cell (buf) { area : 1; }
}";

    fn library() -> Group {
        parse_str(TEXT, "case.lib").unwrap()
    }

    fn names(group: &Group, kind: &str) -> Vec<String> {
        group
            .groups(kind)
            .map(|child| child.name().unwrap_or("").to_string())
            .collect()
    }

    #[test]
    fn keeps_cells_pins_and_arcs() {
        eprintln!("check a subset by cell keeps the header and the cell whole");
        let library = library();
        let keep = Keep {
            cells: vec!["buf".into(), "inv".into()],
            ..Keep::default()
        };
        let kept = subset(&library, &keep).unwrap();
        assert_eq!(names(&kept, "cell"), vec!["inv", "buf"]);
        assert_eq!(kept.attr("time_unit"), Some("\"1ns\""));
        assert_eq!(kept.group("cell", "inv"), library.group("cell", "inv"));

        eprintln!("check a subset by pin keeps the other items of the cell");
        let keep = Keep {
            pins: vec!["mux/X".into()],
            ..Keep::default()
        };
        let kept = subset(&library, &keep).unwrap();
        let mux = kept.group("cell", "mux").unwrap();
        assert_eq!(names(mux, "pin"), vec!["X"]);
        assert_eq!(mux.attr("area"), Some("11"));

        eprintln!("check a subset by arc keeps when and sdf_cond and drops the other arcs");
        let path = Path::parse("cell(mux)/pin(X)/timing[related_pin=A0]").unwrap();
        let keep = Keep {
            arcs: vec![path],
            ..Keep::default()
        };
        let kept = subset(&library, &keep).unwrap();
        assert_eq!(names(&kept, "cell"), vec!["mux"]);
        let mux = kept.group("cell", "mux").unwrap();
        assert_eq!(names(mux, "pin"), vec!["A0", "S", "X"]);
        assert!(mux
            .group("pin", "S")
            .unwrap()
            .groups("timing")
            .next()
            .is_none());
        let arcs: Vec<&Group> = mux.group("pin", "X").unwrap().groups("timing").collect();
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].attr("when"), Some("\"!S\""));
        assert_eq!(arcs[0].attr("sdf_cond"), Some("\"S==1'b0\""));
    }

    #[test]
    fn pin_subset_drops_arcs_of_left_out_pins() {
        eprintln!("check --pin drops the timing groups related to a left-out pin");
        let library = library();
        let keep = Keep {
            pins: vec!["mux/S".into(), "mux/X".into()],
            ..Keep::default()
        };
        let kept = subset(&library, &keep).unwrap();
        let mux = kept.group("cell", "mux").unwrap();
        assert_eq!(names(mux, "pin"), vec!["S", "X"]);
        assert!(mux.group("pin", "S").unwrap().groups("timing").next().is_none());
        let arcs: Vec<&Group> = mux.group("pin", "X").unwrap().groups("timing").collect();
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].attr("related_pin"), Some("\"S\""));

        eprintln!("check a subset of every pin keeps every arc");
        let keep = Keep {
            pins: vec!["mux/A0".into(), "mux/S".into(), "mux/X".into()],
            ..Keep::default()
        };
        assert_eq!(subset(&library, &keep).unwrap().group("cell", "mux"), library.group("cell", "mux"));

        eprintln!("check a when, a function and a three_state that name a left-out pin are refused, every one");
        let keep = Keep {
            pins: vec!["mux/A0".into(), "mux/X".into()],
            ..Keep::default()
        };
        let error = subset(&library, &keep).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("--pin leaves out pins that the kept part of a cell still names, so nothing is written."), "{error}");
        assert!(error.ends_with("\n  line 17: when of cell(mux)/pin(X)/timing[related_pin=A0] names S: \"!S\""), "{error}");
        let text = TEXT
            .replace("area : 3.75;", "area : 3.75; leakage_power () { when : \"!A\"; value : 1; }")
            .replace("direction : output;\n      timing () { related_pin : \"A\";", "direction : output; function : \"!A\"; three_state : \"A\";\n      timing () { related_pin : \"A\";");
        let keep = Keep {
            pins: vec!["inv/Y".into()],
            ..Keep::default()
        };
        let error = subset(&parse_str(&text, "case.lib").unwrap(), &keep).unwrap_err();
        eprintln!("  {error}");
        let listed: Vec<&str> = error.lines().skip(1).collect();
        assert_eq!(
            listed,
            vec![
                "  line 4: when of cell(inv)/leakage_power names A: \"!A\"",
                "  line 7: function of cell(inv)/pin(Y) names A: \"!A\"",
                "  line 7: three_state of cell(inv)/pin(Y) names A: \"A\"",
            ]
        );

        eprintln!("check a related_pin list of kept and left-out pins is refused, and one of left-out pins dropped");
        let text = TEXT.replace("timing () { related_pin : \"S\"; }", "timing () { related_pin : \"A0 S\"; }");
        let library = parse_str(&text, "case.lib").unwrap();
        let keep = Keep {
            pins: vec!["mux/S".into(), "mux/X".into()],
            ..Keep::default()
        };
        let error = subset(&library, &keep).unwrap_err();
        assert!(error.ends_with("\n  line 18: related_pin of cell(mux)/pin(X)/timing names pins kept and left out: \"A0 S\""), "{error}");
        let keep = Keep {
            pins: vec!["mux/X".into()],
            ..Keep::default()
        };
        let kept = subset(&library, &keep).unwrap();
        assert!(kept.group("cell", "mux").unwrap().group("pin", "X").unwrap().groups("timing").next().is_none());
    }

    #[test]
    fn refuses_missing_names() {
        eprintln!("check a subset of something missing fails");
        let library = library();
        let cases = [
            (Keep::default(), "subset needs a cell, a pin or an arc to keep"),
            (Keep { cells: vec!["nand".into()], ..Keep::default() }, "the library has no cell nand"),
            (Keep { pins: vec!["mux/Q".into()], ..Keep::default() }, "cell mux has no pin Q"),
            (Keep { pins: vec!["mux".into()], ..Keep::default() }, "pin mux is not written as CELL/PIN"),
            (
                Keep { arcs: vec![Path::parse("cell(mux)/pin(X)/timing[related_pin=B]").unwrap()], ..Keep::default() },
                "path cell(mux)/pin(X)/timing[related_pin=B]: no item matches timing[related_pin=B] in cell(mux)/pin(X)",
            ),
            (
                Keep { arcs: vec![Path::parse("cell(mux)/pin(X)").unwrap()], ..Keep::default() },
                "arc path cell(mux)/pin(X) names something other than a timing group in a cell",
            ),
        ];
        for (keep, message) in cases {
            let error = subset(&library, &keep).unwrap_err();
            eprintln!("  {}", error);
            assert_eq!(error, message);
        }
    }

    #[test]
    fn split_then_merge_gives_back_the_library() {
        eprintln!("check split then merge gives an identical tree");
        let library = library();
        let parts = split(&library).unwrap();
        assert_eq!(
            parts
                .iter()
                .map(|(name, _)| name.as_str())
                .collect::<Vec<_>>(),
            vec!["inv", "mux", "buf"]
        );
        for (_, part) in &parts {
            assert_eq!(part.groups("cell").count(), 1);
            assert_eq!(part.attr("time_unit"), Some("\"1ns\""));
        }
        let mut header = parts[0].1.clone();
        header.items.retain(|item| !is_cell(&item));
        let fragments = parts
            .into_iter()
            .map(|(name, part)| (format!("{}.lib", name), part))
            .collect();
        assert_eq!(merge(header, fragments).unwrap(), library);
        assert!(header_after_cells(&library).is_none());
    }

    #[test]
    fn split_refuses_bad_names() {
        eprintln!("check split refuses a cell name that cannot name a file, a repeat and no cells");
        for (text, message) in [
            (
                "library (x) { cell (\"a/b\") { } }",
                "cell \"a/b\" at line 1 cannot name a file",
            ),
            (
                "library (x) { cell (\"..\") { } }",
                "cell \"..\" at line 1 cannot name a file",
            ),
            (
                "library (x) { cell (a) { }\n cell (a) { } }",
                "cell a appears twice, again at line 2",
            ),
            ("library (x) { a : 1; }", "the library holds no cell"),
        ] {
            let error = split(&parse_str(text, "case.lib").unwrap()).unwrap_err();
            eprintln!("  {}", error);
            assert_eq!(error, message);
        }
        let library = parse_str("library (x) { cell (a) { } b : 1; }", "case.lib").unwrap();
        assert_eq!(header_after_cells(&library).unwrap().name(), "b");
    }
}
