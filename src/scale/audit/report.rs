// Verdicts file and report of the whole-table audit

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::{Part, TableVerdict, LOAD_BANDS, SLEW_BANDS};
use crate::characterize::cell::{write_atomic, TABLES};
use crate::characterize::index_points::{join_axis, ArcPoints, PointsFile};

/// Verdict of one arc at one corner and level, over its four tables
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Verdict {
    pub cell: String,
    pub arc: String,
    pub corner: String,
    pub level: String,
    pub verdict: String,
    pub entries: usize,
    pub within: usize,
    /// Points between the index judged, and those within the bound
    #[serde(default)]
    pub between: usize,
    #[serde(default)]
    pub between_within: usize,
    pub worst_table: String,
    pub worst_slew: f64,
    pub worst_load: f64,
    pub worst_scaled: f64,
    pub worst_simulated: f64,
    pub worst_error_pct: f64,
    pub worst_error_ps: f64,
    pub worst_times_bound: f64,
    /// The worst point lies between index points
    #[serde(default)]
    pub worst_between: bool,
    /// Hash of the judged values on the grid of fingerprint::hash_at, its offset and its margin, in grid steps
    pub hash: String,
    pub hash_offset: f64,
    pub hash_margin: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct VerdictsFile {
    pub command: String,
    pub commit: String,
    pub bound_pct: f64,
    pub bound_ps: f64,
    pub verdict: Vec<Verdict>,
}

impl VerdictsFile {
    pub fn read(path: &Path) -> Result<VerdictsFile, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| toml_error(&path.display().to_string(), &text, &e))
    }
}

/// A TOML error as FILE:LINE: message
pub fn toml_error(file: &str, text: &str, error: &toml::de::Error) -> String {
    let message = error.message().trim_end().replace('\n', ", ");
    match error.span() {
        Some(span) => format!("{file}:{}: {message}", line_at(text, span.start)),
        None => format!("{file}: {message}"),
    }
}

/// Line of a byte offset, counting from 1
pub fn line_at(text: &str, offset: usize) -> usize {
    let end = offset.min(text.len());
    text.as_bytes()[..end].iter().filter(|&&byte| byte == b'\n').count() + 1
}

pub struct Run {
    pub command: String,
    pub commit: String,
    /// Corners of the limits file in its order; any other corner is an off-set corner
    pub targets: Vec<String>,
    /// Verdicts file, as the report names it
    pub verdicts: String,
    /// Folder of the index point files and the level whose tables are written, when points are added
    pub index_points: Option<(PathBuf, String)>,
}

/// Everything the parts hold, keyed for the report
pub struct Merged {
    pub verdicts: VerdictsFile,
    /// Table verdicts by cell, arc, corner and level
    tables: BTreeMap<(String, String, String, String), Vec<TableVerdict>>,
    transients: usize,
    cached: usize,
    parts: usize,
}

/// Join the parts, refusing a second verdict of one cell, arc, corner and level
pub fn merge(parts: &[(String, Part)], run: &Run) -> Result<Merged, String> {
    let Some((_, first)) = parts.first() else {
        return Err("the audit report needs one part at least".to_string());
    };
    let mut verdicts = Vec::new();
    let mut tables = BTreeMap::new();
    let (mut transients, mut cached) = (0, 0);
    for (file, part) in parts {
        if (part.bound_pct, part.bound_ps) != (first.bound_pct, first.bound_ps) {
            return Err(format!(
                "{file}: bound of {} % or {} ps, and the first part has {} % or {} ps",
                part.bound_pct, part.bound_ps, first.bound_pct, first.bound_ps
            ));
        }
        transients += part.transients;
        cached += part.cached;
        for arc in &part.arc {
            let key = (part.cell.clone(), arc.name(), part.corner.clone(), arc.level.clone());
            if tables.contains_key(&key) {
                return Err(format!("{file}: a second verdict of {} {} at {}, level {}", key.0, key.1, key.2, key.3));
            }
            let names: Vec<&str> = arc.tables.iter().map(|t| t.table.as_str()).collect();
            if names != TABLES {
                return Err(format!("{file}: {} {} holds the tables {names:?}", part.cell, arc.name()));
            }
            let worst = arc
                .tables
                .iter()
                .reduce(|a, b| if b.worst.times_bound > a.worst.times_bound { b } else { a })
                .expect("four tables");
            if !worst.worst.times_bound.is_finite() {
                return Err(format!("{file}: {} {} {} has no finite error", part.cell, arc.name(), worst.table));
            }
            let entries: usize = arc.tables.iter().map(|t| t.entries).sum();
            let within: usize = arc.tables.iter().map(|t| t.within).sum();
            let between: usize = arc.tables.iter().map(|t| t.between).sum();
            let between_within: usize = arc.tables.iter().map(|t| t.between_within).sum();
            verdicts.push(Verdict {
                cell: part.cell.clone(),
                arc: arc.name(),
                corner: part.corner.clone(),
                level: arc.level.clone(),
                verdict: if within == entries && between_within == between { "pass" } else { "miss" }.to_string(),
                entries,
                within,
                between,
                between_within,
                worst_table: worst.table.clone(),
                worst_slew: worst.worst.slew,
                worst_load: worst.worst.load,
                worst_scaled: worst.worst.scaled,
                worst_simulated: worst.worst.simulated,
                worst_error_pct: worst.worst.error_pct,
                worst_error_ps: worst.worst.error_ps,
                worst_times_bound: worst.worst.times_bound,
                worst_between: worst.worst.between,
                hash: arc.hash.clone(),
                hash_offset: arc.hash_offset,
                hash_margin: arc.hash_margin,
            });
            tables.insert(key, arc.tables.clone());
        }
    }
    let order = |corner: &str| run.targets.iter().position(|t| t == corner).unwrap_or(run.targets.len());
    verdicts.sort_by(|a, b| {
        (&a.cell, &a.arc, order(&a.corner), &a.corner, &a.level).cmp(&(&b.cell, &b.arc, order(&b.corner), &b.corner, &b.level))
    });
    Ok(Merged {
        verdicts: VerdictsFile {
            command: run.command.clone(),
            commit: run.commit.clone(),
            bound_pct: first.bound_pct,
            bound_ps: first.bound_ps,
            verdict: verdicts,
        },
        tables,
        transients,
        cached,
        parts: parts.len(),
    })
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn share(within: usize, entries: usize) -> String {
    if entries == 0 {
        "-".to_string()
    } else {
        format!("{:.1}", 100.0 * within as f64 / entries as f64)
    }
}

/// Markdown report of the merged parts
pub fn markdown(merged: &Merged, run: &Run) -> String {
    let file = &merged.verdicts;
    let is_target = |corner: &str| run.targets.iter().any(|t| t == corner);
    let order = |corner: &str| run.targets.iter().position(|t| t == corner).unwrap_or(run.targets.len());
    let mut corners: Vec<&str> = file.verdict.iter().map(|v| v.corner.as_str()).collect::<BTreeSet<_>>().into_iter().collect();
    corners.sort_by_key(|c| (order(c), c.to_string()));
    let cells: BTreeSet<&str> = file.verdict.iter().map(|v| v.cell.as_str()).collect();
    let levels: BTreeSet<&str> = file.verdict.iter().map(|v| v.level.as_str()).collect();
    let off_set: Vec<&str> = corners.iter().copied().filter(|c| !is_target(c)).collect();
    let cell_list: Vec<&str> = cells.iter().map(|c| short(c)).collect();

    let mut out = vec![
        "# Scale audit".to_string(),
        String::new(),
        format!(
            "`{}` at commit {} compared every index point of every table of {} with a direct ngspice run of the extracted netlist at each corner. \
At the target corners it also read each table by bilinear interpolation, as OpenSTA does, at the middle of each interval of both axes on each index line and at the centre of each cell, and compared that with a direct run there. \
The direct runs use the characteriser's bench, and each table takes the slowest of the side states that its arc allows, as the sign-off does. \
An entry or a point between entries holds when it is within {} % or {} ps of the direct run, and an arc holds at a corner when every entry and every point between entries of its four tables holds.",
            run.command,
            run.commit,
            cell_list.join(", "),
            file.bound_pct,
            file.bound_ps
        ),
    ];
    if !off_set.is_empty() {
        out.push(String::new());
        out.push(format!(
            "The corners {} are not in the limits file. They are neither target corners nor fit corners of the residual.",
            off_set.join(" and ")
        ));
    }
    out.push(String::new());
    out.push(format!(
        "The {} jobs ran {} transients and read {} points from the cache. `{}` holds the verdict, the worst entry or point between entries and the hash of the judged values of every arc, corner and level. The hash places each value on a grid whose step is a hundredth of its bound, shifted so that the values lie farthest from its lines, and gives the least distance, so that a value moved by less than that keeps the hash and one moved by a step breaks it.",
        merged.parts, merged.transients, merged.cached, run.verdicts
    ));

    for level in &levels {
        let at_level: Vec<&Verdict> = file.verdict.iter().filter(|v| v.level == *level).collect();
        out.push(String::new());
        out.push(format!("## Level {level}"));
        out.push(String::new());

        // entries and pairs that hold
        let count = |target: bool| {
            let chosen: Vec<&&Verdict> = at_level.iter().filter(|v| is_target(&v.corner) == target).collect();
            let within: usize = chosen.iter().map(|v| v.within).sum();
            let entries: usize = chosen.iter().map(|v| v.entries).sum();
            let pairs = chosen.iter().filter(|v| v.verdict == "pass").count();
            (within, entries, pairs, chosen.len())
        };
        let (target_within, target_entries, target_pairs, target_total) = count(true);
        let (other_within, other_entries, other_pairs, other_total) = count(false);
        let targets: Vec<&&Verdict> = at_level.iter().filter(|v| is_target(&v.corner)).collect();
        let between: usize = targets.iter().map(|v| v.between).sum();
        let between_within: usize = targets.iter().map(|v| v.between_within).sum();
        let index_pairs = targets.iter().filter(|v| v.within == v.entries).count();
        let mut summary = format!(
            "At the target corners {} % of entries hold ({target_within} of {target_entries}) and {} % of points between entries ({between_within} of {between}). \
{index_pairs} of {target_total} arc and corner pairs hold on every entry, and {target_pairs} also hold between entries.",
            share(target_within, target_entries),
            share(between_within, between)
        );
        if other_total > 0 {
            summary.push_str(&format!(
                " At the off-set corners {} % of entries hold ({other_within} of {other_entries}), and {other_pairs} of {other_total} pairs hold on every entry.",
                share(other_within, other_entries)
            ));
        }
        out.push(summary);

        // share by cell, table and corner
        out.push(String::new());
        out.push("Share of entries within the bound (%):".to_string());
        out.push(String::new());
        out.push(format!("| cell | table | {} |", corners.join(" | ")));
        out.push(format!("|---|---|{}", "---|".repeat(corners.len())));
        for cell in &cells {
            for (t, table) in TABLES.iter().enumerate().map(|(t, name)| (Some(t), *name)).chain([(None, "all four")]) {
                let mut row = format!("| {} | {table} |", short(cell));
                for corner in &corners {
                    let (mut within, mut entries) = (0, 0);
                    for ((c, _, k, l), tables) in &merged.tables {
                        if c == cell && k == corner && l == level {
                            let chosen = match t {
                                Some(t) => &tables[t..=t],
                                None => &tables[..],
                            };
                            within += chosen.iter().map(|v| v.within).sum::<usize>();
                            entries += chosen.iter().map(|v| v.entries).sum::<usize>();
                        }
                    }
                    row.push_str(&format!(" {} |", share(within, entries)));
                }
                out.push(row);
            }
        }

        // pairs that hold
        out.push(String::new());
        out.push("Arcs that hold on every entry and between entries, by corner:".to_string());
        out.push(String::new());
        out.push("| cell | arc | holds at | worst miss |".to_string());
        out.push("|---|---|---|---|".to_string());
        let arcs: BTreeSet<(&str, &str)> = at_level.iter().map(|v| (v.cell.as_str(), v.arc.as_str())).collect();
        for (cell, arc) in arcs {
            let of_arc: Vec<&&Verdict> = at_level.iter().filter(|v| v.cell == cell && v.arc == arc).collect();
            let holding: Vec<&str> = of_arc.iter().filter(|v| v.verdict == "pass").map(|v| v.corner.as_str()).collect();
            let worst = of_arc.iter().max_by(|a, b| a.worst_times_bound.total_cmp(&b.worst_times_bound)).expect("one verdict");
            let miss = if worst.verdict == "pass" {
                "none".to_string()
            } else {
                format!(
                    "{} at {}, {} ns and {:.2} fF{}: {:.2} ps against {:.2} ps ({:+.1} %, {:.2} times the bound)",
                    worst.worst_table,
                    worst.corner,
                    super::slew_text(worst.worst_slew),
                    worst.worst_load * 1e3,
                    if worst.worst_between { ", between index points" } else { "" },
                    worst.worst_scaled * 1e3,
                    worst.worst_simulated * 1e3,
                    worst.worst_error_pct,
                    worst.worst_times_bound
                )
            };
            let held = if holding.is_empty() { "none".to_string() } else { holding.join(", ") };
            out.push(format!("| {} | {arc} | {held} | {miss} |", short(cell)));
        }

        // worst entry of every pair that misses
        out.push(String::new());
        out.push("Arc and corner pairs that miss, each with its worst entry or point between entries:".to_string());
        out.push(String::new());
        out.push("| cell | arc | corner | table | point | slew (ns) | load (fF) | scaled (ps) | ngspice (ps) | error | times the bound |".to_string());
        out.push("|---|---|---|---|---|---|---|---|---|---|---|".to_string());
        for verdict in at_level.iter().filter(|v| v.verdict != "pass") {
            out.push(format!(
                "| {} | {} | {} | {} | {} | {} | {:.2} | {:.2} | {:.2} | {:+.1} % | {:.2} |",
                short(&verdict.cell),
                verdict.arc,
                verdict.corner,
                verdict.worst_table,
                if verdict.worst_between { "between" } else { "entry" },
                super::slew_text(verdict.worst_slew),
                verdict.worst_load * 1e3,
                verdict.worst_scaled * 1e3,
                verdict.worst_simulated * 1e3,
                verdict.worst_error_pct,
                verdict.worst_times_bound
            ));
        }

        // misses by band
        let mut entries = [[0usize; 3]; 3];
        let mut misses = [[0usize; 3]; 3];
        for ((_, _, _, l), tables) in &merged.tables {
            if l != level {
                continue;
            }
            for table in tables {
                for row in 0..3 {
                    for column in 0..3 {
                        entries[row][column] += table.bands.entries[row][column];
                        misses[row][column] += table.bands.misses[row][column];
                    }
                }
            }
        }
        out.push(String::new());
        out.push("Misses by input slew and load over every corner, as misses of entries:".to_string());
        out.push(String::new());
        let (s0, s1) = (SLEW_BANDS[0] * 1e3, SLEW_BANDS[1]);
        let (l0, l1) = (LOAD_BANDS[0] * 1e3, LOAD_BANDS[1] * 1e3);
        out.push(format!("| input slew | load below {l0} fF | {l0} fF to {l1} fF | above {l1} fF |"));
        out.push("|---|---|---|---|".to_string());
        let slew_names = [format!("up to {s0} ps"), format!("{s0} ps to {s1} ns"), format!("above {s1} ns")];
        for (row, name) in slew_names.iter().enumerate() {
            let cells: Vec<String> = (0..3)
                .map(|column| {
                    let (m, e) = (misses[row][column], entries[row][column]);
                    if e == 0 {
                        "-".to_string()
                    } else {
                        format!("{m} of {e} ({:.1} %)", 100.0 * m as f64 / e as f64)
                    }
                })
                .collect();
            out.push(format!("| {name} | {} |", cells.join(" | ")));
        }
    }
    out.push(String::new());
    out.join("\n")
}

/// Index points that the written level needs: for each arc that holds on every entry at a target
/// corner and misses between entries there, the middle of each interval that a missed point lies in
pub fn needed_points(merged: &Merged, run: &Run, level: &str) -> BTreeMap<String, BTreeMap<String, (Vec<f64>, Vec<f64>)>> {
    let mut needed: BTreeMap<String, BTreeMap<String, (Vec<f64>, Vec<f64>)>> = BTreeMap::new();
    for ((cell, arc, corner, at_level), tables) in &merged.tables {
        if at_level != level || !run.targets.contains(corner) || tables.iter().any(|t| t.within < t.entries) {
            continue;
        }
        for table in tables {
            for miss in &table.between_misses {
                let (slews, loads) = needed.entry(cell.clone()).or_default().entry(arc.clone()).or_default();
                if miss.between_slews {
                    slews.push(miss.slew);
                }
                if miss.between_loads {
                    loads.push(miss.load);
                }
            }
        }
    }
    needed
}

/// Add the needed points to the cell files of a folder, rewriting only the files whose points
/// change, and name each file with the points it gained
pub fn add_index_points(
    folder: &Path,
    needed: &BTreeMap<String, BTreeMap<String, (Vec<f64>, Vec<f64>)>>,
    first_line: &str,
) -> Result<Vec<String>, String> {
    let mut changed = Vec::new();
    for (cell, arcs) in needed {
        let path = folder.join(format!("{cell}.toml"));
        let mut file = if path.exists() {
            PointsFile::read(&path)?
        } else {
            PointsFile { cell: cell.clone(), arc: Vec::new() }
        };
        let before = file.clone();
        for (arc, (slews, loads)) in arcs {
            let index = match file.arc.iter().position(|a| a.arc == *arc) {
                Some(index) => index,
                None => {
                    file.arc.push(ArcPoints { arc: arc.clone(), index_1: Vec::new(), index_2: Vec::new() });
                    file.arc.len() - 1
                }
            };
            let entry = &mut file.arc[index];
            entry.index_1 = join_axis(&entry.index_1, slews);
            entry.index_2 = join_axis(&entry.index_2, loads);
        }
        let count = |f: &PointsFile| f.arc.iter().map(|a| a.index_1.len() + a.index_2.len()).sum::<usize>();
        if count(&file) == count(&before) {
            continue;
        }
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        write_atomic(&path, &file.to_text(first_line)?)?;
        changed.push(format!("{}: {} index points added", path.display(), count(&file) - count(&before)));
    }
    Ok(changed)
}

/// Read the parts, and write the verdicts and the report or neither
pub fn run(parts: &[PathBuf], run: &Run, verdicts_path: &Path, report_path: &Path) -> Result<String, String> {
    let mut read = Vec::new();
    for path in parts {
        read.push((path.display().to_string(), Part::read(path)?));
    }
    let merged = merge(&read, run)?;
    let text = toml::to_string(&merged.verdicts).map_err(|e| format!("{}: {e}", verdicts_path.display()))?;
    let verdicts = format!("# Written by {} (lastcorner audit-report) at commit {}\n{text}", run.command, run.commit);
    let report = markdown(&merged, run);

    // both files or neither
    if crate::files::same_file(verdicts_path, report_path) {
        return Err(format!("{} is named for both the verdicts and the report", verdicts_path.display()));
    }
    let mut staged = Vec::new();
    for (path, text) in [(verdicts_path, &verdicts), (report_path, &report)] {
        if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
            std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
        }
        staged.push(crate::files::stage(path, |out| out.write_all(text.as_bytes())).map_err(|e| e.to_string())?);
    }
    for output in staged {
        output.commit().map_err(|e| e.to_string())?;
    }
    let passed = merged.verdicts.verdict.iter().filter(|v| v.verdict == "pass").count();
    let mut lines = vec![format!(
        "{}: {passed} of {} arc, corner and level verdicts pass; {} transients run, {} points from the cache\n{}: written",
        verdicts_path.display(),
        merged.verdicts.verdict.len(),
        merged.transients,
        merged.cached,
        report_path.display()
    )];

    // index points for the arcs that miss only between entries
    if let Some((folder, level)) = &run.index_points {
        let first_line = format!(
            "# Written by {} (lastcorner audit-report) at commit {}: index points added where level {level} holds on every entry at a target corner and misses between entries",
            run.command, run.commit
        );
        let changed = add_index_points(folder, &needed_points(&merged, run, level), &first_line)?;
        if changed.is_empty() {
            lines.push(format!("{}: no index point added", folder.display()));
        } else {
            lines.extend(changed);
            lines.push("the cells above are characterised again on the next make, so run the audit again".to_string());
        }
    }
    Ok(lines.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scale::audit::{ArcVerdict, Bands, Worst};

    fn table(name: &str, within: usize, times_bound: f64) -> TableVerdict {
        let mut bands = Bands::default();
        bands.entries[0][0] = 4;
        bands.misses[0][0] = 4 - within;
        TableVerdict {
            table: name.to_string(),
            entries: 4,
            within,
            between: 0,
            between_within: 0,
            between_misses: Vec::new(),
            verdict: if within == 4 { "pass" } else { "miss" }.to_string(),
            worst: Worst {
                slew: 0.01,
                load: 0.0005,
                scaled: 0.0,
                simulated: 0.0,
                error_pct: times_bound * 5.0,
                error_ps: times_bound * 2.0,
                times_bound,
                between: false,
            },
            bands,
        }
    }

    /// A table that holds on its four entries and misses at one of its five points between
    /// them, at the middle of the slews on the first load, or at the centre
    fn between_miss(table: &mut TableVerdict, times_bound: f64, centre: bool) {
        let (slew, load) = if centre { (0.755, 0.01025) } else { (0.755, 0.0005) };
        table.between = 5;
        table.between_within = 4;
        table.between_misses =
            vec![crate::scale::audit::BetweenMiss { slew, load, times_bound, between_slews: true, between_loads: centre }];
        table.verdict = "miss".into();
        if times_bound > table.worst.times_bound {
            table.worst = Worst { slew, load, times_bound, between: true, ..table.worst.clone() };
        }
    }

    fn part(corner: &str, level: &str, worst: [f64; 4]) -> Part {
        let tables = TABLES
            .iter()
            .zip(worst)
            .map(|(name, times)| table(name, if times <= 1.0 { 4 } else { 3 }, times))
            .collect();
        Part {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            pin: "A".into(),
            corner: corner.into(),
            vdd: 1.6,
            temp: -40.0,
            bound_pct: 5.0,
            bound_ps: 2.0,
            transients: 10,
            cached: 2,
            arc: vec![ArcVerdict {
                output: "Y".into(),
                related_pin: "A".into(),
                timing_sense: "negative_unate".into(),
                level: level.into(),
                fragment: "f.lib".into(),
                hash: "abc".into(),
                hash_offset: 0.25,
                hash_margin: 0.1,
                tables,
            }],
        }
    }

    fn run() -> Run {
        Run {
            command: "make scale-audit".into(),
            commit: "0000000".into(),
            targets: vec!["tt_n40C_1v60".into()],
            verdicts: "reports/verdicts/sample.toml".into(),
            index_points: None,
        }
    }

    #[test]
    fn worst_table_in_both_orders() {
        eprintln!("the arc's worst entry is taken from the table furthest outside the bound, in either order");
        for (worst, table) in [([0.5, 1.7, 1.2, 0.1], "cell_fall"), ([0.5, 1.2, 1.7, 0.1], "rise_transition")] {
            let merged = merge(&[("p.toml".into(), part("tt_n40C_1v60", "1", worst))], &run()).unwrap();
            let verdict = &merged.verdicts.verdict[0];
            assert_eq!((verdict.worst_table.as_str(), verdict.worst_times_bound), (table, 1.7));
            assert_eq!((verdict.verdict.as_str(), verdict.entries, verdict.within), ("miss", 16, 14));
        }
        let merged = merge(&[("p.toml".into(), part("tt_n40C_1v60", "1", [0.5, 0.9, 0.2, 0.1]))], &run()).unwrap();
        assert_eq!(merged.verdicts.verdict[0].verdict, "pass");
    }

    #[test]
    fn parts_that_cannot_merge_fail() {
        eprintln!("no parts, a second verdict of one arc, other bounds and a table missing fail");
        assert!(merge(&[], &run()).is_err());
        let one = part("tt_n40C_1v60", "1", [0.5; 4]);
        let error = merge(&[("a.toml".into(), one.clone()), ("b.toml".into(), one.clone())], &run()).map(|_| ()).unwrap_err();
        assert!(error.starts_with("b.toml: a second verdict"), "{error}");
        let mut other = part("tt_110C_1v85", "1", [0.5; 4]);
        other.bound_pct = 10.0;
        let error = merge(&[("a.toml".into(), one.clone()), ("b.toml".into(), other)], &run()).map(|_| ()).unwrap_err();
        assert!(error.starts_with("b.toml: bound"), "{error}");
        let mut short = part("tt_n40C_1v60", "2", [0.5; 4]);
        short.arc[0].tables.pop();
        let error = merge(&[("c.toml".into(), short)], &run()).map(|_| ()).unwrap_err();
        assert!(error.contains("holds the tables"), "{error}");
    }

    #[test]
    fn files_are_written_together_or_not_at_all() {
        eprintln!("a garbled part leaves the files of the run before untouched");
        let dir = std::env::temp_dir().join(format!("lastcorner-audit-report-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let good = dir.join("good.toml");
        crate::scale::audit::write_part(&part("tt_n40C_1v60", "1", [0.5; 4]), &good).unwrap();
        let (verdicts, report) = (dir.join("verdicts.toml"), dir.join("report.md"));
        eprintln!("  {}", super::run(&[good.clone()], &run(), &verdicts, &report).unwrap());
        let written = VerdictsFile::read(&verdicts).unwrap();
        assert_eq!((written.commit.as_str(), written.verdict.len()), ("0000000", 1));
        let before = (std::fs::read(&verdicts).unwrap(), std::fs::read(&report).unwrap());

        let garbled = dir.join("garbled.toml");
        std::fs::write(&garbled, "cell = \"sky130_fd_sc_hd__inv_1\"\npin = \n").unwrap();
        for parts in [vec![good.clone(), garbled.clone()], vec![good.clone(), dir.join("missing.toml")]] {
            let error = super::run(&parts, &run(), &verdicts, &report).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&parts[1].display().to_string()), "{error}");
            assert_eq!((std::fs::read(&verdicts).unwrap(), std::fs::read(&report).unwrap()), before);
        }
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn report_counts_levels_and_corners() {
        eprintln!("report of two levels at a target and an off-set corner");
        let parts = [
            ("a.toml".to_string(), part("tt_n40C_1v60", "1", [1.5, 0.5, 0.5, 0.5])),
            ("b.toml".to_string(), part("tt_110C_1v85", "1", [0.5; 4])),
            ("c.toml".to_string(), part("tt_n40C_1v60", "2", [0.5; 4])),
        ];
        let merged = merge(&parts, &run()).unwrap();
        let corners: Vec<&str> = merged.verdicts.verdict.iter().map(|v| v.corner.as_str()).collect();
        assert_eq!(corners, ["tt_n40C_1v60", "tt_n40C_1v60", "tt_110C_1v85"]);
        let text = markdown(&merged, &run());
        eprintln!("{text}");
        assert!(
            text.contains("At the target corners 93.8 % of entries hold (15 of 16) and - % of points between entries (0 of 0). 0 of 1 arc and corner pairs hold on every entry, and 0 also"),
            "{text}"
        );
        assert!(text.contains("At the off-set corners 100.0 % of entries hold (16 of 16), and 1 of 1 pairs"), "{text}");
        assert!(text.contains("| inv_1 | cell_rise | 75.0 | 100.0 |"), "{text}");
        assert!(text.contains("| inv_1 | all four | 93.8 | 100.0 |"), "{text}");
        assert!(text.contains("| up to 80 ps | 1 of 32 (3.1 %) |"), "{text}");
        assert!(text.contains("The 3 jobs ran 30 transients and read 6 points"), "{text}");
        assert!(text.contains("## Level 2"), "{text}");
        let misses: Vec<&str> =
            text.lines().filter(|l| l.starts_with("| inv_1 | A -> Y (negative_unate) | tt_") && l.matches('|').count() == 12).collect();
        assert_eq!(misses.len(), 1, "only the level-1 pair at tt_n40C_1v60 misses: {misses:?}");
        assert!(misses[0].contains("| tt_n40C_1v60 | cell_rise | entry | 0.01 |") && misses[0].ends_with("| 1.50 |"), "{}", misses[0]);
    }

    #[test]
    fn a_miss_between_entries_fails_the_arc() {
        eprintln!("an arc that holds on every entry and misses between them fails, in either table order");
        for (worst_table, first, second) in [("cell_rise", 1.02, 1.01), ("cell_fall", 1.01, 1.02)] {
            let mut one = part("tt_n40C_1v60", "2", [0.5; 4]);
            between_miss(&mut one.arc[0].tables[0], first, false);
            between_miss(&mut one.arc[0].tables[1], second, false);
            let merged = merge(&[("p.toml".into(), one)], &run()).unwrap();
            let verdict = &merged.verdicts.verdict[0];
            assert_eq!((verdict.verdict.as_str(), verdict.within, verdict.entries), ("miss", 16, 16));
            assert_eq!((verdict.between_within, verdict.between), (8, 10));
            assert_eq!((verdict.worst_table.as_str(), verdict.worst_times_bound, verdict.worst_between), (worst_table, 1.02, true));
            let text = markdown(&merged, &run());
            assert!(text.contains("and 80.0 % of points between entries (8 of 10). 1 of 1 arc and corner pairs hold on every entry, and 0 also"), "{text}");
            assert!(text.contains(&format!("| {worst_table} | between | 0.755 |")), "{text}");
        }
    }

    #[test]
    fn points_go_where_only_the_middles_miss() {
        eprintln!("index points are added for the written level at target corners where every entry holds");
        let mut held = part("tt_n40C_1v60", "2", [0.5; 4]);
        between_miss(&mut held.arc[0].tables[2], 1.3, true);
        let mut off_set = part("tt_110C_1v85", "2", [0.5; 4]);
        between_miss(&mut off_set.arc[0].tables[2], 1.3, false);
        let mut level_1 = part("tt_n40C_1v60", "1", [0.5; 4]);
        between_miss(&mut level_1.arc[0].tables[2], 1.3, false);
        let mut index_miss = part("tt_n40C_1v60", "2", [0.5, 1.2, 0.5, 0.5]);
        index_miss.cell = "sky130_fd_sc_hd__buf_1".into();
        between_miss(&mut index_miss.arc[0].tables[2], 1.3, false);
        let parts = [("a".to_string(), held), ("b".to_string(), off_set), ("c".to_string(), level_1), ("d".to_string(), index_miss)];
        let merged = merge(&parts, &run()).unwrap();
        let needed = needed_points(&merged, &run(), "2");
        eprintln!("  {needed:?}");
        assert_eq!(needed.len(), 1);
        let arcs = &needed["sky130_fd_sc_hd__inv_1"];
        assert_eq!(arcs["A -> Y (negative_unate)"], (vec![0.755], vec![0.01025]));

        // a second run with the same points adds none, and one more point is added to the file
        let dir = std::env::temp_dir().join(format!("lastcorner-index-points-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let first = add_index_points(&dir, &needed, "# first").unwrap();
        assert_eq!(first.len(), 1, "{first:?}");
        assert!(add_index_points(&dir, &needed, "# second").unwrap().is_empty());
        let mut more = needed.clone();
        more.get_mut("sky130_fd_sc_hd__inv_1").unwrap().get_mut("A -> Y (negative_unate)").unwrap().0.push(0.31);
        assert!(add_index_points(&dir, &more, "# third").unwrap()[0].ends_with("1 index points added"));
        let file = PointsFile::read(&dir.join("sky130_fd_sc_hd__inv_1.toml")).unwrap();
        assert_eq!(file.arc[0].index_1, vec![0.31, 0.755]);
        assert_eq!(file.arc[0].index_2, vec![0.01025]);
        let text = std::fs::read_to_string(dir.join("sky130_fd_sc_hd__inv_1.toml")).unwrap();
        assert!(text.starts_with("# third\n"), "{text}");
        let _ = std::fs::remove_dir_all(&dir);
    }
}
