// Whole-table audit of scaled fragments against direct runs

pub mod fingerprint;
pub mod pending;
pub mod report;
pub mod written;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterize::arcs::Arc;
use crate::characterize::cell::{kit_pin, open_bench, write_atomic, ArcRun, KitPin, TABLES};
use crate::characterize::header::Corner;
use crate::liberty::{self, unquote, Group, Table};
use crate::scale::measure::{self, Comparison, Limits};

/// Upper ends of the slew bands of the report (ns); the last band is open
pub const SLEW_BANDS: [f64; 2] = [0.08, 0.5];
/// Lower ends of the second and third load bands (pF)
pub const LOAD_BANDS: [f64; 2] = [0.0033, 0.020];

pub struct Job {
    pub cell: String,
    pub pin: String,
    pub netlist: PathBuf,
    pub kit_lib: PathBuf,
    pub limits: PathBuf,
    pub corner: String,
    /// Level name and scaled fragment
    pub scaled: Vec<(String, PathBuf)>,
    pub cache: PathBuf,
    pub out: PathBuf,
}

/// The tables of one arc as a fragment writes them
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: Arc,
    /// Tables in the order of TABLES
    pub tables: Vec<Table>,
}

/// Worst entry of a table
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Worst {
    pub slew: f64,
    pub load: f64,
    pub scaled: f64,
    pub simulated: f64,
    pub error_pct: f64,
    pub error_ps: f64,
    pub times_bound: f64,
    /// The point lies between index points, where the table is read by interpolation
    #[serde(default)]
    pub between: bool,
}

/// A point between the index that misses, and the axes along which it lies between index points
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct BetweenMiss {
    pub slew: f64,
    pub load: f64,
    pub times_bound: f64,
    pub between_slews: bool,
    pub between_loads: bool,
}

/// Entries and misses by slew band (rows) and load band (columns)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct Bands {
    pub entries: [[usize; 3]; 3],
    pub misses: [[usize; 3]; 3],
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct TableVerdict {
    pub table: String,
    pub entries: usize,
    pub within: usize,
    /// Points between the index judged, and those within the bound
    #[serde(default)]
    pub between: usize,
    #[serde(default)]
    pub between_within: usize,
    /// Each point between the index that misses
    #[serde(default)]
    pub between_misses: Vec<BetweenMiss>,
    pub verdict: String,
    pub worst: Worst,
    pub bands: Bands,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcVerdict {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub level: String,
    pub fragment: String,
    /// Hash of the judged values on the grid of fingerprint::hash_at
    pub hash: String,
    /// Offset of that grid, in grid steps
    pub hash_offset: f64,
    /// Least distance of a judged value from a line of that grid, in grid steps
    pub hash_margin: f64,
    pub tables: Vec<TableVerdict>,
}

impl ArcVerdict {
    pub fn name(&self) -> String {
        format!("{} -> {} ({})", self.related_pin, self.output, self.timing_sense)
    }
}

/// One cell, pin and corner, every level
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Part {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub bound_pct: f64,
    pub bound_ps: f64,
    pub transients: usize,
    pub cached: usize,
    pub arc: Vec<ArcVerdict>,
}

impl Part {
    pub fn read(path: &Path) -> Result<Part, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.to_string().trim_end()))
    }
}

/// A slew (ns) to ten significant digits, as a library writes it, for reports
pub fn slew_text(slew: f64) -> String {
    let rounded: f64 = format!("{slew:.9e}").parse().expect("a formatted float parses");
    format!("{rounded}")
}

/// Slew band 0 holds inputs up to 80 ps, band 2 those slower than 0.5 ns
pub fn slew_band(slew: f64) -> usize {
    SLEW_BANDS.iter().position(|top| slew <= *top).unwrap_or(SLEW_BANDS.len())
}

/// Load band 0 holds loads below 3.3 fF, band 2 those above 20 fF
pub fn load_band(load: f64) -> usize {
    match LOAD_BANDS {
        [low, _] if load < low => 0,
        [_, high] if load <= high => 1,
        _ => 2,
    }
}

fn attr_number(group: &Group, name: &str, file: &str) -> Result<f64, String> {
    let item = group.attr_item(name).ok_or_else(|| format!("{file}: the library has no {name}"))?;
    liberty::parse_number(unquote(&item.value))
        .ok_or_else(|| format!("{file}:{}: {name} is not a number: {}", item.line, item.value))
}

/// The arcs' tables of one scaled fragment, checked against the cell and the corner
pub fn fragment_tables(library: &Group, file: &str, cell: &str, arcs: &[Arc], corner: &Corner) -> Result<Vec<ArcTables>, String> {
    let cells: Vec<&Group> = library.groups("cell").collect();
    let names: Vec<&str> = cells.iter().map(|c| c.name().unwrap_or_default()).collect();
    let found = match cells.as_slice() {
        [one] if one.name() == Some(cell) => *one,
        _ => return Err(format!("{file}: a fragment of {cell} must hold that cell alone, and it holds {names:?}")),
    };

    check_corner(library, file, "fragment", corner)?;

    let mut all = Vec::new();
    for arc in arcs {
        let label = format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense);
        let pin = found.group("pin", &arc.output).ok_or_else(|| format!("{file}: {cell} has no pin {}", arc.output))?;
        let timings: Vec<&Group> = pin
            .groups("timing")
            .filter(|t| {
                t.attr_str("related_pin").as_deref() == Some(arc.related_pin.as_str())
                    && t.attr_str("timing_sense").as_deref() == Some(arc.timing_sense.as_str())
            })
            .collect();
        let timing = match timings.as_slice() {
            [one] => *one,
            [] => return Err(format!("{file}:{}: pin {} has no timing {label}", pin.line, arc.output)),
            [_, second, ..] => return Err(format!("{file}:{}: a second timing {label}", second.line)),
        };

        let tables = timing_tables(timing, file, &label)?;
        all.push(ArcTables { arc: arc.clone(), tables });
    }
    Ok(all)
}

/// Check that a library's nominal supply and temperature are the corner's
pub fn check_corner(library: &Group, file: &str, what: &str, corner: &Corner) -> Result<(), String> {
    let (vdd, temp) = (attr_number(library, "nom_voltage", file)?, attr_number(library, "nom_temperature", file)?);
    let differs = match ((vdd - corner.vdd).abs() > 1e-9, (temp - corner.temp).abs() > 1e-9) {
        (false, false) => return Ok(()),
        (true, _) => "nom_voltage",
        (false, true) => "nom_temperature",
    };
    let line = library.attr_item(differs).map_or(0, |item| item.line);
    Err(format!(
        "{file}:{line}: the {what} is at {vdd} V and {temp} C, and the corner {} at {} V and {} C",
        corner.name, corner.vdd, corner.temp
    ))
}

/// The four tables of a timing group on one two-axis index, in the order of TABLES
pub fn timing_tables(timing: &Group, file: &str, label: &str) -> Result<Vec<Table>, String> {
    let mut tables: Vec<Table> = Vec::new();
    for name in TABLES {
        let group = match timing.groups(name).collect::<Vec<_>>().as_slice() {
            [one] => *one,
            [] => return Err(format!("{file}:{}: timing {label} has no {name}", timing.line)),
            [_, second, ..] => return Err(format!("{file}:{}: a second {name} in {label}", second.line)),
        };
        let table = Table::from_group(group, file).map_err(|e| e.to_string())?;
        if table.is_1d() {
            return Err(format!("{file}:{}: {name} of {label} has no index_2", group.line));
        }
        if let Some(first) = tables.first() {
            if first.index_1 != table.index_1 || first.index_2 != table.index_2 {
                return Err(format!("{file}:{}: {name} of {label} has another index than {}", group.line, TABLES[0]));
            }
        }
        tables.push(table);
    }
    Ok(tables)
}

/// Points between the index: the middle of each interval of index_1 on each line
/// of index_2, the middle of each interval of index_2 on each line of index_1, and
/// the centre of each cell
pub fn between_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let middles = |index: &[f64]| index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect::<Vec<f64>>();
    let (middle_1, middle_2) = (middles(index_1), middles(index_2));
    let mut points = Vec::new();
    for &slew in &middle_1 {
        points.extend(index_2.iter().map(|&load| (slew, load)));
    }
    for &slew in index_1 {
        points.extend(middle_2.iter().map(|&load| (slew, load)));
    }
    for &slew in &middle_1 {
        points.extend(middle_2.iter().map(|&load| (slew, load)));
    }
    points
}

/// Verdict of one table against the direct values, keyed by the bits of slew and
/// load. With `between`, the table is also read by interpolation at the points
/// between its index and judged there.
pub fn judge_table(
    name: &str,
    label: &str,
    table: &Table,
    direct: &BTreeMap<(u64, u64), [f64; 4]>,
    column: usize,
    limits: &Limits,
    between: bool,
) -> Result<TableVerdict, String> {
    let simulated_at = |slew: f64, load: f64| -> Result<f64, String> {
        direct
            .get(&(slew.to_bits(), load.to_bits()))
            .map(|values| values[column])
            .ok_or_else(|| format!("{label}: no direct run at {slew} ns and {load} pF"))
    };
    let compare = |slew: f64, load: f64, scaled: f64| -> Result<Comparison, String> {
        Ok(Comparison { arc: label.to_string(), table: name.to_string(), slew, load, scaled, simulated: simulated_at(slew, load)? })
    };

    // index entries
    let mut comparisons = Vec::new();
    let mut bands = Bands::default();
    for (i, &slew) in table.index_1.iter().enumerate() {
        for (j, &load) in table.index_2.iter().enumerate() {
            let comparison = compare(slew, load, table.values[i][j])?;
            let (row, band) = (slew_band(slew), load_band(load));
            bands.entries[row][band] += 1;
            if !comparison.holds(limits) {
                bands.misses[row][band] += 1;
            }
            comparisons.push(comparison);
        }
    }
    let entries = comparisons.len();
    let within = comparisons.iter().filter(|c| c.holds(limits)).count();

    // points between the index, read as OpenSTA reads the table
    let points = if between { between_points(&table.index_1, &table.index_2) } else { Vec::new() };
    let mut between_misses = Vec::new();
    for (slew, load) in points {
        let comparison = compare(slew, load, table.lookup(slew, load))?;
        if !comparison.holds(limits) {
            between_misses.push(BetweenMiss {
                slew,
                load,
                times_bound: comparison.times_bound(limits),
                between_slews: !table.index_1.contains(&slew),
                between_loads: !table.index_2.contains(&load),
            });
        }
        comparisons.push(comparison);
    }
    let between = comparisons.len() - entries;
    let between_within = between - between_misses.len();

    let worst = measure::worst_against(&comparisons, limits)?.ok_or_else(|| format!("{label}: {name} is empty"))?;
    let worst_between = comparisons[entries..].iter().any(|c| std::ptr::eq(c, worst));
    Ok(TableVerdict {
        table: name.to_string(),
        entries,
        within,
        between,
        between_within,
        between_misses,
        verdict: if within == entries && between_within == between { "pass" } else { "miss" }.to_string(),
        worst: Worst {
            slew: worst.slew,
            load: worst.load,
            scaled: worst.scaled,
            simulated: worst.simulated,
            error_pct: worst.error_pct(),
            error_ps: worst.error_ps(),
            times_bound: worst.times_bound(limits),
            between: worst_between,
        },
        bands,
    })
}

/// Level and fragment of a LEVEL=FRAGMENT argument
pub fn parse_scaled(text: &str) -> Result<(String, PathBuf), String> {
    match text.split_once('=') {
        Some((level, path)) if !level.trim().is_empty() && !path.is_empty() => {
            Ok((level.trim().to_string(), PathBuf::from(path)))
        }
        _ => Err(format!("--scaled {text:?} is not LEVEL=FRAGMENT")),
    }
}

/// Read and check every input, then simulate every index point once and judge each level
pub fn run(job: &Job) -> Result<Part, String> {
    let corner = Corner::resolve(&job.limits, &job.corner)?;
    let limits = Limits::read(&job.limits)?;
    // a target corner is judged between its index points too, where OpenSTA interpolates
    let between = Corner::names_in(&job.limits)?.iter().any(|name| *name == corner.name);
    let KitPin { header, view, arcs, .. } = kit_pin(&job.kit_lib, &job.cell, &job.pin)?;

    // scaled fragments
    if job.scaled.is_empty() {
        return Err("the audit needs one scaled fragment at least".to_string());
    }
    let mut levels: Vec<(String, String, Vec<ArcTables>)> = Vec::new();
    for (level, path) in &job.scaled {
        if levels.iter().any(|(l, _, _)| l == level) {
            return Err(format!("level {level} is given twice"));
        }
        let file = path.display().to_string();
        let library = liberty::read_own(path)?;
        levels.push((level.clone(), file.clone(), fragment_tables(&library, &file, &job.cell, &arcs, &corner)?));
    }

    // the extracted cell on the characteriser's bench
    let (subckt, outputs, mut bench) =
        open_bench(&job.cell, &job.netlist, &view, &corner, &header.thresholds, &job.cache)?;

    let mut verdicts = Vec::new();
    for (k, arc) in arcs.iter().enumerate() {
        let label = format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense);

        // every index point of every level, and the points between them, each simulated once
        let mut direct: BTreeMap<(u64, u64), [f64; 4]> = BTreeMap::new();
        let mut run = ArcRun::new(&mut bench, arc, &subckt, &outputs)?;
        for (_, _, tables) in &levels {
            let table = &tables[k].tables[0];
            let mut points: Vec<(f64, f64)> =
                table.index_1.iter().flat_map(|&slew| table.index_2.iter().map(move |&load| (slew, load))).collect();
            if between {
                points.extend(between_points(&table.index_1, &table.index_2));
            }
            for (slew, load) in points {
                let key = (slew.to_bits(), load.to_bits());
                if direct.contains_key(&key) {
                    continue;
                }
                let values = run
                    .values(slew, load)
                    .map_err(|e| format!("{} {label} at {} ({slew} ns, {load} pF): {e}", job.cell, corner.name))?;
                direct.insert(key, values);
            }
        }
        eprintln!("{} {label} at {}: {} points, {} transients run so far", job.cell, corner.name, direct.len(), bench.transients);

        // judge each level
        for (level, file, tables) in &levels {
            let found = &tables[k];
            let mut judged = Vec::new();
            for (column, (name, table)) in TABLES.iter().zip(&found.tables).enumerate() {
                judged.push(judge_table(name, &label, table, &direct, column, &limits, between)?);
            }
            let print = fingerprint::fingerprint(&found.tables, &limits).map_err(|e| format!("{file}: {label}: {e}"))?;
            verdicts.push(ArcVerdict {
                output: arc.output.clone(),
                related_pin: arc.related_pin.clone(),
                timing_sense: arc.timing_sense.clone(),
                level: level.clone(),
                fragment: file.clone(),
                hash: print.hash,
                hash_offset: print.offset,
                hash_margin: print.margin,
                tables: judged,
            });
        }
    }
    Ok(Part {
        cell: job.cell.clone(),
        pin: job.pin.clone(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        temp: corner.temp,
        bound_pct: limits.percent,
        bound_ps: limits.picoseconds,
        transients: bench.transients,
        cached: bench.cached,
        arc: verdicts,
    })
}

/// Write a part with its first line naming the command
pub fn write_part(part: &Part, path: &Path) -> Result<(), String> {
    let text = toml::to_string(part).map_err(|e| format!("{}: {e}", path.display()))?;
    write_atomic(
        path,
        &format!("# Written by lastcorner audit --cell {} --pin {} --corner {} from direct ngspice runs\n{text}", part.cell, part.pin, part.corner),
    )
}

/// One line of the part for each arc, level and table
pub fn summary(part: &Part) -> String {
    let mut lines = Vec::new();
    for arc in &part.arc {
        for table in &arc.tables {
            lines.push(format!(
                "level {} {} {} at {}: {} of {} entries and {} of {} points between them within {} % or {} ps, {}; worst {:+.2} % ({:+.2} ps, {:.2} times the bound) {} at {} ns and {} pF",
                arc.level,
                arc.name(),
                table.table,
                part.corner,
                table.within,
                table.entries,
                table.between_within,
                table.between,
                part.bound_pct,
                part.bound_ps,
                table.verdict,
                table.worst.error_pct,
                table.worst.error_ps,
                table.worst.times_bound,
                if table.worst.between { "between index points" } else { "on the index" },
                slew_text(table.worst.slew),
                table.worst.load
            ));
        }
    }
    lines.push(format!("{} transients run, {} points from the cache", part.transients, part.cached));
    lines.join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::arcs::{SideState, Sense};

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/audit");

    fn inv_arc() -> Arc {
        Arc {
            output: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            side_states: vec![SideState { values: BTreeMap::new(), sense: Sense::Negative }],
        }
    }

    fn corner(name: &str) -> Corner {
        Corner::from_name(name).unwrap()
    }

    fn read_case(name: &str) -> Result<Vec<ArcTables>, String> {
        let path = Path::new(CASES).join(name);
        let library = liberty::read_own(&path)?;
        fragment_tables(&library, name, "sky130_fd_sc_hd__inv_1", &[inv_arc()], &corner("tt_n40C_1v60"))
    }

    fn read_text(text: &str) -> Result<Vec<ArcTables>, String> {
        let library = liberty::parse_str(text, "edited.lib").map_err(|e| e.to_string())?;
        liberty::check_numbers(&library, "edited.lib").map_err(|e| e.to_string())?;
        fragment_tables(&library, "edited.lib", "sky130_fd_sc_hd__inv_1", &[inv_arc()], &corner("tt_n40C_1v60"))
    }

    fn case_text() -> String {
        std::fs::read_to_string(Path::new(CASES).join("inv_1_tt_n40C_1v60_corners.lib")).unwrap()
    }

    #[test]
    fn fragment_reads() {
        eprintln!("the case fragments give one arc of four tables on one index");
        for (name, rows, columns) in [("inv_1_tt_n40C_1v60.lib", 1, 1), ("inv_1_tt_n40C_1v60_corners.lib", 2, 3)] {
            let arcs = read_case(name).unwrap();
            assert_eq!(arcs.len(), 1);
            assert_eq!(arcs[0].tables.len(), 4);
            for table in &arcs[0].tables {
                assert_eq!((table.index_1.len(), table.index_2.len()), (rows, columns), "{name}");
            }
        }
    }

    #[test]
    fn hash_follows_values_not_spelling_or_layout() {
        eprintln!("the hash changes with a value moved by one grid step, and not with its spelling, its last bits or the layout");
        let text = case_text();
        let limits = Limits { percent: 5.0, picoseconds: 2.0 };
        let print = |text: &str| fingerprint::fingerprint(&read_text(text).unwrap()[0].tables, &limits).unwrap();
        let first = print(&text);
        let hash_at = |text: &str| fingerprint::hash_at(&read_text(text).unwrap()[0].tables, &limits, first.offset).unwrap();

        // one value of cell_fall, 51.6 ps, whose grid step is a hundredth of 5 % of it, 25.8 fs,
        // then moved 25.9 fs up and down
        let value = "0.05160592029";
        assert_eq!(text.matches(value).count(), 1, "{value} must stand once in the case");
        assert_eq!(hash_at(&text.replace(value, "0.051605920290")), first.hash);
        assert_eq!(hash_at(&text.replace(value, "0.05160592030")), first.hash);
        assert_ne!(hash_at(&text.replace(value, "0.05163182029")), first.hash);
        assert_ne!(hash_at(&text.replace(value, "0.05158002029")), first.hash);

        // blanks, indentation and line continuations
        let relaid = text.replace(", ", ",  ").replace("    ", "\t").replace("\", \\\n", "\",\\\n   ");
        assert_ne!(relaid, text);
        assert_eq!(print(&relaid), first);
        let formatted = liberty::write(&liberty::parse_str(&text, "case.lib").unwrap());
        assert_eq!(print(&formatted), first);

        // the index of all four tables is not part of it
        let index = text.replace("0.0005000000000, 0.01150995378", "0.0005000000000, 0.01250995378");
        assert_ne!(index, text);
        assert_eq!(print(&index), first);
    }

    #[test]
    fn broken_fragments_fail() {
        eprintln!("a missing table, a garbled number, another cell, another corner and an odd index fail");
        let text = case_text();
        let cases = [
            ("missing table", text.replacen("rise_transition (", "rise_slew (", 1), "has no rise_transition"),
            ("garbled number", text.replacen("0.05160592029", "0.0516x592029", 1), "is not a number"),
            ("other cell", text.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"), "must hold that cell alone"),
            ("other corner", text.replace("nom_temperature : -40.0000000000", "nom_temperature : 125.0000000000"), "is at 1.6 V and 125 C"),
            ("no timing", text.replace("negative_unate", "positive_unate"), "has no timing A -> Y (negative_unate)"),
            (
                "another index",
                text.replacen("0.0005000000000, 0.01150995378", "0.0005000000000, 0.01250995378", 1),
                "has another index than cell_rise",
            ),
        ];
        for (what, edited, expected) in cases {
            assert_ne!(edited, text, "{what}: the edit did not apply");
            let error = read_text(&edited).map(|_| ()).unwrap_err();
            eprintln!("  {what}: {error}");
            assert!(error.contains(expected), "{what}: {error}");
            assert!(error.starts_with("edited.lib"), "{what}: {error}");
        }

        // a file that does not parse
        let error = read_case("garbled.lib").map(|_| ()).unwrap_err();
        eprintln!("  garbled file: {error}");
        assert!(error.contains("garbled.lib:"), "{error}");
    }

    #[test]
    fn slews_print_to_ten_places() {
        eprintln!("a written slew prints as written, and a middle of two to as many digits");
        assert_eq!(slew_text(0.5 * (0.2820312533 + 0.4775897841)), "0.3798105187");
        assert_eq!(slew_text(0.2820312533), "0.2820312533");
        assert_eq!(slew_text(1.5), "1.5");
        assert_eq!(slew_text(0.08130131637), "0.08130131637");
        assert_eq!(slew_text(0.5 * (0.01 + 0.02037887906)), "0.01518943953");
    }

    #[test]
    fn bands_split_at_their_edges() {
        eprintln!("slew and load bands on both sides of each edge");
        assert_eq!([0.01, 0.08, 0.0801, 0.5, 0.5001, 1.5].map(slew_band), [0, 0, 1, 1, 2, 2]);
        assert_eq!([0.0005, 0.00329, 0.0033, 0.020, 0.0201, 0.14].map(load_band), [0, 0, 1, 1, 2, 2]);
    }

    #[test]
    fn tables_are_judged_entry_by_entry() {
        eprintln!("one table against direct values, with one entry past the bound");
        let table = Table { index_1: vec![0.01, 1.0], index_2: vec![0.001, 0.05], values: vec![vec![0.1, 0.2], vec![0.3, 0.4]] };
        let mut direct = BTreeMap::new();
        direct.insert((0.01f64.to_bits(), 0.001f64.to_bits()), [0.1, 0.0, 0.0, 0.0]);
        direct.insert((0.01f64.to_bits(), 0.05f64.to_bits()), [0.2049, 0.0, 0.0, 0.0]);
        direct.insert((1.0f64.to_bits(), 0.001f64.to_bits()), [0.33, 0.0, 0.0, 0.0]);
        direct.insert((1.0f64.to_bits(), 0.05f64.to_bits()), [0.41, 0.0, 0.0, 0.0]);
        let limits = Limits { percent: 5.0, picoseconds: 2.0 };
        let verdict = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, false).unwrap();
        assert_eq!((verdict.entries, verdict.within, verdict.verdict.as_str()), (4, 3, "miss"));
        assert_eq!((verdict.worst.slew, verdict.worst.load, verdict.worst.simulated), (1.0, 0.001, 0.33));
        assert_eq!(verdict.bands.misses, [[0, 0, 0], [0, 0, 0], [1, 0, 0]]);
        assert_eq!(verdict.bands.entries, [[1, 0, 1], [0, 0, 0], [1, 0, 1]]);

        // an entry with no direct run fails
        direct.remove(&(1.0f64.to_bits(), 0.05f64.to_bits()));
        let error = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, false).unwrap_err();
        assert!(error.contains("no direct run at 1 ns and 0.05 pF"), "{error}");
    }

    #[test]
    fn points_between_the_index() {
        eprintln!("the middles of both axes on each index line and the centres, the last interval included");
        let points = between_points(&[0.01, 0.5, 1.5], &[0.001, 0.05]);
        let expected = [
            (0.255, 0.001),
            (0.255, 0.05),
            (1.0, 0.001),
            (1.0, 0.05),
            (0.01, LOAD_MIDDLE),
            (0.5, LOAD_MIDDLE),
            (1.5, LOAD_MIDDLE),
            (0.255, LOAD_MIDDLE),
            (1.0, LOAD_MIDDLE),
        ];
        assert_eq!(points, expected);
        assert!(between_points(&[0.01], &[0.001]).is_empty());
    }

    /// Middle of the load axis below, as the audit computes it
    const LOAD_MIDDLE: f64 = 0.5 * (0.001 + 0.05);

    /// A 3 by 2 table whose entries all differ, with direct values equal to it on the index and
    /// to its bilinear values worked by hand between, and the runs at the given points moved
    fn between_case(moved: &[((f64, f64), f64)]) -> (Table, BTreeMap<(u64, u64), [f64; 4]>) {
        let table = Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.001, 0.05],
            values: vec![vec![0.02, 0.3], vec![0.05, 0.4], vec![0.09, 0.7]],
        };
        let by_hand = [
            ((0.255, 0.001), 0.035),
            ((0.255, 0.05), 0.35),
            ((1.0, 0.001), 0.07),
            ((1.0, 0.05), 0.55),
            ((0.01, LOAD_MIDDLE), 0.16),
            ((0.5, LOAD_MIDDLE), 0.225),
            ((1.5, LOAD_MIDDLE), 0.395),
            ((0.255, LOAD_MIDDLE), 0.1925),
            ((1.0, LOAD_MIDDLE), 0.31),
        ];
        let mut direct = BTreeMap::new();
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                direct.insert((slew.to_bits(), load.to_bits()), [table.values[i][j], 0.0, 0.0, 0.0]);
            }
        }
        for ((slew, load), value) in by_hand {
            assert!((table.lookup(slew, load) - value).abs() < 1e-12, "lookup at ({slew}, {load})");
            direct.insert((slew.to_bits(), load.to_bits()), [value, 0.0, 0.0, 0.0]);
        }
        for &((slew, load), value) in moved {
            direct.insert((slew.to_bits(), load.to_bits()), [value, 0.0, 0.0, 0.0]);
        }
        (table, direct)
    }

    #[test]
    fn tables_are_judged_between_entries() {
        eprintln!("a centre in the last interval just past 5 %, another point just within, and the 2 ps floor");
        let limits = Limits { percent: 5.0, picoseconds: 2.0 };
        // 310 ps read at the centre against 295.2 ps (+5.01 %), 395 ps against 376.3 ps (+4.97 %),
        // and 35 ps against 36.99 ps (-1.99 ps)
        let moved = [((1.0, LOAD_MIDDLE), 0.2952), ((1.5, LOAD_MIDDLE), 0.3763), ((0.255, 0.001), 0.03699)];
        let (table, direct) = between_case(&moved);
        let verdict = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, true).unwrap();
        assert_eq!((verdict.entries, verdict.within, verdict.between, verdict.between_within), (6, 6, 9, 8));
        assert_eq!(verdict.verdict, "miss");
        assert_eq!((verdict.worst.slew, verdict.worst.load, verdict.worst.between), (1.0, LOAD_MIDDLE, true));
        assert!((verdict.worst.scaled - 0.31).abs() < 1e-12 && verdict.worst.times_bound > 1.0);
        let miss = &verdict.between_misses[0];
        assert_eq!((miss.slew, miss.load, miss.between_slews, miss.between_loads), (1.0, LOAD_MIDDLE, true, true));

        // judged on the index alone the table holds
        let index_only = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, false).unwrap();
        assert_eq!((index_only.verdict.as_str(), index_only.between), ("pass", 0));
    }

    #[test]
    fn worst_of_entries_and_middles_in_both_orders() {
        eprintln!("the worst is the point furthest outside the bound, an entry or a middle, in either order");
        let limits = Limits { percent: 5.0, picoseconds: 2.0 };
        for (entry, middle, between) in [(0.44, 0.50, true), (0.46, 0.52, false)] {
            // the entry at (0.5, 0.05) against 0.40 ns and the middle at (1.0, 0.05) against 0.55 ns
            let (table, mut direct) = between_case(&[((1.0, 0.05), middle)]);
            direct.insert((0.5f64.to_bits(), 0.05f64.to_bits()), [entry, 0.0, 0.0, 0.0]);
            let verdict = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, true).unwrap();
            eprintln!("  entry against {entry} ns, middle against {middle} ns: worst at {} ns", verdict.worst.slew);
            assert_eq!(verdict.worst.between, between);
            assert_eq!((verdict.within, verdict.between_within), (5, 8));
        }

        // a point between the index with no direct run fails
        let (table, mut direct) = between_case(&[]);
        direct.remove(&(1.0f64.to_bits(), LOAD_MIDDLE.to_bits()));
        let error = judge_table("cell_rise", "A -> Y", &table, &direct, 0, &limits, true).unwrap_err();
        assert!(error.contains(&format!("no direct run at 1 ns and {LOAD_MIDDLE} pF")), "{error}");
    }

    #[test]
    fn unknown_corner_fails_first() {
        eprintln!("a corner that is neither in the limits file nor of the kit's pattern stops the audit");
        for name in ["tt_sixtyC_1v70", "nokit_025C_1v80"] {
            let job = Job {
                cell: "sky130_fd_sc_hd__inv_1".into(),
                pin: "A".into(),
                netlist: PathBuf::from("missing.spice"),
                kit_lib: PathBuf::from("missing.lib"),
                limits: PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml")),
                corner: name.into(),
                scaled: vec![("1".into(), Path::new(CASES).join("inv_1_tt_n40C_1v60.lib"))],
                cache: std::env::temp_dir().join("lastcorner-audit-unused-cache"),
                out: std::env::temp_dir().join("lastcorner-audit-unused.toml"),
            };
            let error = run(&job).map(|_| ()).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&format!("no corner {name}")) && error.contains("not of the form"), "{error}");
        }
    }

    #[test]
    fn scaled_arguments() {
        eprintln!("LEVEL=FRAGMENT arguments");
        assert_eq!(parse_scaled("2=a/b=c.lib").unwrap(), ("2".to_string(), PathBuf::from("a/b=c.lib")));
        for bad in ["a.lib", "=a.lib", "1=", " =a.lib"] {
            assert!(parse_scaled(bad).is_err(), "{bad}");
        }
    }
}
