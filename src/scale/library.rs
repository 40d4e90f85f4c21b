// Scaled library from a calibration fragment

use crate::characterize::cell::{ArcStages, StagesFile};
use crate::characterize::header::{num, Corner};
use crate::liberty::{format_number, quote, unquote, Group, Item, Table};
use crate::scale::stage::{entry, ScaledArc, ScaledEdge};

pub const LOWEST_TEMPERATURE: f64 = -40.0;
pub const HIGHEST_TEMPERATURE: f64 = 125.0;
pub const LOWEST_SUPPLY: f64 = 1.60;
pub const HIGHEST_SUPPLY: f64 = 1.95;

/// Groups and attributes of power that the scaler leaves out
pub const POWER: [&str; 3] = ["leakage_power", "cell_leakage_power", "internal_power"];

/// The sentence of the header comment that says so
pub const POWER_SENTENCE: &str = "Leakage and internal power are not scaled and are left out.";

const DELAY_TABLES: [(&str, &str); 2] = [("cell_rise", "rise"), ("cell_fall", "fall")];
const SLEW_TABLES: [(&str, &str); 2] = [("rise_transition", "rise"), ("fall_transition", "fall")];

/// Agreement of a fragment's figure with the stage sums, which are stored with more digits
const SAME_NS: f64 = 1e-8;
const SAME_RELATIVE: f64 = 1e-8;

/// Why a corner lies outside the range of the model, if it does
pub fn extrapolation(corner: &Corner) -> Option<String> {
    let mut outside = Vec::new();
    if !(LOWEST_TEMPERATURE..=HIGHEST_TEMPERATURE).contains(&corner.temp) {
        outside.push(format!("{} C lies outside {LOWEST_TEMPERATURE} C to {HIGHEST_TEMPERATURE} C", corner.temp));
    }
    if !(LOWEST_SUPPLY..=HIGHEST_SUPPLY).contains(&corner.vdd) {
        outside.push(format!("{} V lies outside {LOWEST_SUPPLY:.2} V to {HIGHEST_SUPPLY:.2} V", corner.vdd));
    }
    if outside.is_empty() {
        None
    } else {
        Some(format!("Extrapolated: {}.", outside.join(" and ")))
    }
}

/// Header comment of a scaled library
pub fn comment(calibration: &Corner, corner: &Corner, method: &str) -> String {
    let mut text = format!(
        "Scaled by lastcorner from {} to {} stage by stage with the model of Temperature Dependence in Low Power CMOS UDSM Process ({method}). {POWER_SENTENCE}",
        calibration.name,
        corner.name,
    );
    if let Some(extrapolated) = extrapolation(corner) {
        text.push(' ');
        text.push_str(&extrapolated);
    }
    text
}

/// What the library step did
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Summary {
    pub tables: usize,
    pub power_removed: usize,
}

/// The calibration fragment with its tables, corner and supplies replaced
pub fn scaled_library(
    fragment: &Group,
    file: &str,
    stages: &StagesFile,
    scaled: &[ScaledArc],
    calibration: &Corner,
    corner: &Corner,
    method: &str,
) -> Result<(Group, Summary), String> {
    let mut library = fragment.clone();
    if library.kind != "library" {
        return Err(format!("{file}: the top group is {}, not library", library.kind));
    }
    check_corner(&library, file, calibration)?;

    // rename and restate the corner
    library.args = vec![quote(&format!("lastcorner__{}", corner.name))];
    library.set_attr("comment", &quote(&comment(calibration, corner, method)));
    library.set_attr("nom_voltage", &num(corner.vdd));
    library.set_attr("nom_temperature", &num(corner.temp));
    let conditions = library
        .group_mut("operating_conditions", &calibration.name)
        .ok_or_else(|| format!("{file}: no operating_conditions {}", calibration.name))?;
    conditions.args = vec![quote(&corner.name)];
    conditions.set_attr("voltage", &num(corner.vdd));
    conditions.set_attr("temperature", &num(corner.temp));
    library.set_attr("default_operating_conditions", &quote(&corner.name));

    // move the supplies of the power and n-well pins
    for supply in ["VPWR", "VPB"] {
        let map = library
            .complexes_mut("voltage_map")
            .find(|m| m.args.first().map(|a| unquote(a)) == Some(supply))
            .ok_or_else(|| format!("{file}: no voltage_map of {supply}"))?;
        if map.args.len() != 2 {
            return Err(format!(
                "{file}:{}: voltage_map of {supply} takes 2 arguments, not {}",
                map.line,
                map.args.len()
            ));
        }
        map.args[1] = num(corner.vdd);
    }

    // drop power
    let mut summary = Summary { power_removed: remove_power(&mut library), ..Summary::default() };

    // replace the tables of the one cell
    let cells: Vec<String> = library.groups("cell").map(|c| c.name().unwrap_or_default().to_string()).collect();
    if cells != [stages.cell.clone()] {
        return Err(format!("{file}: holds cells {cells:?}, but the stages are of {}", stages.cell));
    }
    let cell = library.group_mut("cell", &stages.cell).expect("cell just listed");
    let mut used = vec![false; scaled.len()];
    for pin in cell.groups_mut("pin") {
        let output = pin.name().unwrap_or_default().to_string();
        for timing in pin.groups_mut("timing") {
            let related = timing.attr_str("related_pin").unwrap_or_default();
            let sense = timing.attr_str("timing_sense").unwrap_or_default();
            let title = format!("{file}:{}: timing {related} -> {output} ({sense})", timing.line);
            let matches: Vec<usize> = (0..scaled.len())
                .filter(|&a| {
                    scaled[a].output == output && scaled[a].related_pin == related && scaled[a].timing_sense == sense
                })
                .collect();
            let index = match matches.as_slice() {
                [one] => *one,
                [] => return Err(format!("{title} has no stages")),
                _ => return Err(format!("{title} matches {} arcs of the stages", matches.len())),
            };
            used[index] = true;
            summary.tables += replace_tables(timing, file, &title, &scaled[index], &stages.arc[index])?;
        }
    }
    if let Some(unused) = used.iter().position(|u| !u) {
        let arc = &scaled[unused];
        return Err(format!(
            "{file}: no timing group for arc {} -> {} ({}) of the stages",
            arc.related_pin, arc.output, arc.timing_sense
        ));
    }
    Ok((library, summary))
}

/// Check that the fragment was written at the calibration corner
fn check_corner(library: &Group, file: &str, calibration: &Corner) -> Result<(), String> {
    for (name, expected) in [("nom_voltage", calibration.vdd), ("nom_temperature", calibration.temp)] {
        let found = library
            .attr_f64(name)
            .map_err(|e| e.in_file(file).to_string())?
            .ok_or_else(|| format!("{file}: no {name}"))?;
        if (found - expected).abs() > 1e-9 {
            let line = library.attr_item(name).map_or(0, |a| a.line);
            return Err(format!(
                "{file}:{line}: {name} is {found}, but the stages are of {} ({expected})",
                calibration.name
            ));
        }
    }
    Ok(())
}

/// Remove power groups and attributes at every level
fn remove_power(group: &mut Group) -> usize {
    let before = group.items.len();
    group.items.retain(|item| !POWER.contains(&item.name()));
    let mut removed = before - group.items.len();
    for item in group.items.iter_mut() {
        if let Item::Group(inner) = item {
            removed += remove_power(inner);
        }
    }
    removed
}

fn replace_tables(
    timing: &mut Group,
    file: &str,
    title: &str,
    arc: &ScaledArc,
    stages: &ArcStages,
) -> Result<usize, String> {
    let mut replaced = 0;
    for item in timing.items.iter_mut() {
        let Item::Group(group) = item else { continue };
        let delay = DELAY_TABLES.iter().find(|(kind, _)| *kind == group.kind);
        let slew = SLEW_TABLES.iter().find(|(kind, _)| *kind == group.kind);
        let (edge_name, is_delay) = match (delay, slew) {
            (Some((_, edge)), _) => (*edge, true),
            (_, Some((_, edge))) => (*edge, false),
            _ => return Err(format!("{title}: {} is a table the scaler does not scale", group.kind)),
        };
        let at = format!(
            "{file}:{}: {} of timing {} -> {} ({})",
            group.line, group.kind, arc.related_pin, arc.output, arc.timing_sense
        );
        let edge = arc
            .edges
            .iter()
            .find(|e| e.output == edge_name)
            .ok_or_else(|| format!("{at}: the stages have no edge to a {edge_name} output"))?;
        let table = Table::from_group(group, file).map_err(|e| e.to_string())?;
        same_axis(&table.index_1, &stages.index_1).map_err(|e| format!("{at}: index_1 {e}"))?;
        same_axis(&table.index_2, &stages.index_2).map_err(|e| format!("{at}: index_2 {e}"))?;
        let values =
            if is_delay { delay_values(&table, edge, stages, &at)? } else { slew_values(&table, edge, stages, &at)? };
        let rows: Vec<String> = values
            .iter()
            .map(|row| quote(&row.iter().map(|v| format_number(*v)).collect::<Vec<_>>().join(", ")))
            .collect();
        let complex = group
            .items
            .iter_mut()
            .find_map(|item| match item {
                Item::Complex(c) if c.name == "values" => Some(c),
                _ => None,
            })
            .ok_or_else(|| format!("{at}: no values"))?;
        complex.args = rows;
        replaced += 1;
    }
    Ok(replaced)
}

fn same_axis(found: &[f64], expected: &[f64]) -> Result<(), String> {
    if found.len() != expected.len() {
        return Err(format!("holds {} points, the stages {}", found.len(), expected.len()));
    }
    for (k, (a, b)) in found.iter().zip(expected).enumerate() {
        if (a - b).abs() > SAME_RELATIVE * b.abs() {
            return Err(format!("point {} is {a}, the stages' {b}", k + 1));
        }
    }
    Ok(())
}

fn agrees(fragment: f64, stages: f64) -> bool {
    (fragment - stages).abs() <= SAME_NS + SAME_RELATIVE * stages.abs()
}

/// Scaled delays, after checking that the fragment holds the calibration stage sums
fn delay_values(table: &Table, edge: &ScaledEdge, stages: &ArcStages, at: &str) -> Result<Vec<Vec<f64>>, String> {
    let calibration_sum = &edge.calibration_delay;
    for (i, row) in table.values.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            if !agrees(value, calibration_sum[i][j]) {
                return Err(format!(
                    "{at}: {value} ns at {}, but the stages add up to {} ns",
                    entry(stages, i, j),
                    calibration_sum[i][j]
                ));
            }
        }
    }
    Ok(edge.delay.clone())
}

/// Scaled slews. Each entry of the fragment moves by the ratio of the last stage, because a
/// transition table can come from another side state than the stage chain.
fn slew_values(table: &Table, edge: &ScaledEdge, stages: &ArcStages, at: &str) -> Result<Vec<Vec<f64>>, String> {
    let mut values = table.values.clone();
    for (i, row) in values.iter_mut().enumerate() {
        for (j, value) in row.iter_mut().enumerate() {
            let chain = edge.calibration_slew[i][j];
            if *value < chain && !agrees(*value, chain) {
                return Err(format!("{at}: {value} ns at {}, below the last stage's {chain} ns", entry(stages, i, j)));
            }
            *value *= edge.slew[i][j] / chain;
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::cell::ArcStages;

    fn arc() -> ArcStages {
        ArcStages {
            output: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            timing_type: "combinational".into(),
            index_1: vec![0.01, 1.5],
            stage_index_1: vec![0.01, 1.5],
            index_2: vec![0.0005, 0.1],
            added_index_1: Vec::new(),
            added_index_2: Vec::new(),
            interpolation_misses: Vec::new(),
            side_state: Vec::new(),
            edges: Vec::new(),
        }
    }

    fn edge(calibration_slew: f64) -> ScaledEdge {
        ScaledEdge {
            input: "rise".into(),
            output: "fall".into(),
            delay: vec![vec![0.2; 2]; 2],
            slew: vec![vec![0.3; 2]; 2],
            calibration_delay: vec![vec![0.1; 2]; 2],
            calibration_slew: vec![vec![calibration_slew; 2]; 2],
            fallbacks: 0,
        }
    }

    fn table(value: f64) -> Table {
        Table { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.1], values: vec![vec![value; 2]; 2] }
    }

    #[test]
    fn agreement_on_both_sides_of_the_limit() {
        eprintln!("check 10 fs plus 1e-8 of the value");
        assert!(agrees(0.9e-8, 0.0));
        assert!(!agrees(1.1e-8, 0.0));
        assert!(agrees(-0.9e-8, 0.0));
        assert!(agrees(1.0 + 1.9e-8, 1.0));
        assert!(!agrees(1.0 + 2.1e-8, 1.0));
        assert!(!agrees(1.0 - 2.1e-8, 1.0));
    }

    #[test]
    fn axes_must_match() {
        eprintln!("check grids on both sides of 1e-8");
        assert!(same_axis(&[1.0, 2.0], &[1.0 + 0.9e-8, 2.0]).is_ok());
        assert!(same_axis(&[1.0, 2.0], &[1.0, 2.0 + 2.1e-8]).is_err());
        assert!(same_axis(&[1.0], &[1.0, 2.0]).unwrap_err().contains("1 points"));
    }

    #[test]
    fn delays_must_add_up() {
        eprintln!("check a delay table against its stage sums");
        assert_eq!(delay_values(&table(0.1), &edge(0.05), &arc(), "t").unwrap(), vec![vec![0.2; 2]; 2]);
        let error = delay_values(&table(0.1 + 1e-7), &edge(0.05), &arc(), "t").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("index_1 point 1 (0.01 ns)"), "{error}");
    }

    #[test]
    fn slews_move_by_the_last_stage() {
        eprintln!("check transition entries at, above and just below the stage slew");

        // the chain's slew 0.15 ns moves to 0.3 ns, so every entry doubles
        assert_eq!(slew_values(&table(0.15), &edge(0.15), &arc(), "t").unwrap(), vec![vec![0.3; 2]; 2]);
        assert_eq!(slew_values(&table(0.2), &edge(0.15), &arc(), "t").unwrap(), vec![vec![0.4; 2]; 2]);
        assert!(slew_values(&table(0.15 - 0.5e-8), &edge(0.15), &arc(), "t").is_ok());
        let error = slew_values(&table(0.15 - 2e-8), &edge(0.15), &arc(), "t").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("below the last stage"), "{error}");
    }
}
