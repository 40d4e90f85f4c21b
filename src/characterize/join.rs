// Join of one cell's part fragments

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use crate::characterize::cell::{CellView, StagesFile};
use crate::characterize::header::num;
use crate::files::refuse_overwrite;
use crate::liberty::{self, quote, unquote, Group, Item};

fn arg(group: &Group) -> String {
    unquote(group.args.first().map(String::as_str).unwrap_or_default()).to_string()
}

/// Header items but the table templates, which differ with the parts' table shapes
fn header_items(library: &Group) -> Vec<Item> {
    library
        .items
        .iter()
        .filter(|item| !matches!(item, Item::Group(g) if g.kind == "cell") && !liberty::is_template(item))
        .cloned()
        .collect()
}

/// Join the parts of a cell into one fragment, failing on any missing or extra arc
pub fn join(cell: &str, parts: &[PathBuf], kit_lib: &Path, out: &Path) -> Result<String, String> {
    if parts.is_empty() {
        return Err(format!("{cell}: no part fragments to join"));
    }

    // refuse outputs over the parts, their stages or the kit
    let lib_path = out.with_extension("lib");
    let stages_path = out.with_extension("stages.toml");
    let part_stages: Vec<PathBuf> = parts.iter().map(|part| part.with_extension("stages.toml")).collect();
    let mut inputs: Vec<&Path> = parts.iter().chain(&part_stages).map(PathBuf::as_path).collect();
    inputs.push(kit_lib);
    refuse_overwrite(&[&lib_path, &stages_path], &inputs)?;

    let kit_file = kit_lib.display().to_string();
    let kit = liberty::parse_file(kit_lib).map_err(|e| e.to_string())?;
    let view = CellView::read(&kit, cell, &kit_file)?;

    let mut header: Option<(String, Vec<Item>)> = None;
    let mut library: Option<Group> = None;
    let mut joined: Option<Group> = None;
    let mut stages: Option<StagesFile> = None;
    for part in parts {
        let file = part.display().to_string();
        let part_library = liberty::read_own(part)?;
        match &header {
            None => header = Some((file.clone(), header_items(&part_library))),
            Some((first, items)) => {
                if *items != header_items(&part_library) {
                    return Err(format!("{file}: header differs from that of {first}"));
                }
            }
        }

        // the first part's header with the templates of every part
        match library.as_mut() {
            None => {
                let mut first = part_library.clone();
                first.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == "cell"));
                library = Some(first);
            }
            Some(library) => liberty::add_templates(library, &part_library).map_err(|template| {
                format!("{file}:{}: template {} differs from that of another part", template.line, template.args.join(", "))
            })?,
        }
        let found = part_library.group("cell", cell).ok_or_else(|| format!("{file}: no cell {cell}"))?;

        // stages beside the part
        let stage_path = part.with_extension("stages.toml");
        let part_stages = StagesFile::read(&stage_path)?;
        if part_stages.cell != cell {
            return Err(format!("{}: stages of {} in a part of {cell}", stage_path.display(), part_stages.cell));
        }
        match stages.as_mut() {
            None => stages = Some(part_stages),
            Some(all) => {
                if all.corner != part_stages.corner {
                    return Err(format!("{}: corner {} against {}", stage_path.display(), part_stages.corner, all.corner));
                }
                all.arc.extend(part_stages.arc);
            }
        }

        let Some(target) = joined.as_mut() else {
            joined = Some(found.clone());
            continue;
        };
        if target.attr("area") != found.attr("area") {
            return Err(format!("{file}: area {:?} differs from {:?}", found.attr("area"), target.attr("area")));
        }
        for pin in found.groups("pin") {
            let name = arg(pin);
            let direction = pin.attr_str("direction");
            match target.group_mut("pin", &name) {
                None => target.items.push(Item::Group(pin.clone())),
                Some(existing) if direction.as_deref() == Some("output") => {
                    // keep the smaller load limit and add the timing groups
                    let limit = |g: &Group| -> Result<f64, String> {
                        g.attr_f64("max_capacitance")
                            .map_err(|e| e.to_string())?
                            .ok_or_else(|| format!("{file}: output {name} has no max_capacitance"))
                    };
                    let smaller = limit(existing)?.min(limit(pin)?);
                    existing.set_attr("max_capacitance", &num(smaller));
                    for timing in pin.groups("timing") {
                        existing.items.push(Item::Group(timing.clone()));
                    }
                }
                Some(_) => return Err(format!("{file}: input {name} of {cell} is in two parts")),
            }
        }
    }
    let mut library = library.expect("at least one part");
    let mut joined = joined.expect("at least one part");

    // every expected arc once, and nothing else
    let expected: BTreeSet<(String, String, String)> = view
        .arcs()?
        .into_iter()
        .map(|a| (a.output, a.related_pin, a.timing_sense))
        .collect();
    let mut found = BTreeSet::new();
    for pin in joined.groups("pin") {
        for timing in pin.groups("timing") {
            let key = (
                arg(pin),
                timing.attr_str("related_pin").unwrap_or_default(),
                timing.attr_str("timing_sense").unwrap_or_default(),
            );
            if !found.insert(key.clone()) {
                return Err(format!("{cell}: arc {key:?} is written twice"));
            }
        }
    }
    let missing: Vec<_> = expected.difference(&found).collect();
    let extra: Vec<_> = found.difference(&expected).collect();
    if !missing.is_empty() || !extra.is_empty() {
        return Err(format!("{cell}: arcs missing {missing:?}, arcs not in the function {extra:?}"));
    }
    for input in &view.inputs {
        let pin = joined.group("pin", input).ok_or_else(|| format!("{cell}: no part holds input {input}"))?;
        if pin.attr("capacitance").is_none() {
            return Err(format!("{cell}: input {input} has no capacitance"));
        }
    }

    // pins in the kit's order
    let order: Vec<String> = view.inputs.iter().cloned().chain(view.outputs.iter().map(|(o, _)| o.clone())).collect();
    let (mut pins, rest): (Vec<Item>, Vec<Item>) =
        joined.items.drain(..).partition(|item| matches!(item, Item::Group(g) if g.kind == "pin"));
    pins.sort_by_key(|item| match item {
        Item::Group(g) => order.iter().position(|name| *name == arg(g)).unwrap_or(usize::MAX),
        _ => usize::MAX,
    });
    joined.items = rest;
    joined.items.extend(pins);

    library.items.push(Item::Group(joined));
    // check the joined cell, whose lines come from several parts
    liberty::write_own(&lib_path, &library)?;
    stages.expect("at least one part").write(&stages_path)?;
    Ok(format!("{cell}: {} arcs joined from {} parts into {}", found.len(), parts.len(), quote(&lib_path.display().to_string())))
}
