// Written library of one corner from the audit verdicts

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::report::{line_at, toml_error, Verdict, VerdictsFile};
use super::{fingerprint, fragment_tables, ArcTables};
use crate::characterize::arcs::Arc;
use crate::characterize::header::Corner;
use crate::liberty::{self, quote, Group, Item};
use crate::scale::library::{POWER, POWER_SENTENCE};
use crate::scale::measure::Limits;

/// The level whose fragments are written into the libraries that the sign-off reads
pub const WRITTEN_LEVEL: &str = "2";

/// A verdict and the line of its [[verdict]] table
#[derive(Debug, Clone)]
pub struct Entry {
    pub verdict: Verdict,
    pub line: usize,
}

/// The verdicts file, checked and keyed by cell, arc, corner and level
#[derive(Debug, Clone)]
pub struct Verdicts {
    pub file: String,
    pub commit: String,
    /// The bound the audit judged with, which sets the grid of the hashes
    pub limits: Limits,
    pub entries: BTreeMap<(String, String, String, String), Entry>,
}

impl Verdicts {
    pub fn read(path: &Path) -> Result<Verdicts, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        Verdicts::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Verdicts, String> {
        let parsed: VerdictsFile = toml::from_str(text).map_err(|e| toml_error(file, text, &e))?;
        let lines: Vec<usize> = text
            .match_indices("[[verdict]]")
            .filter(|(offset, _)| *offset == 0 || text.as_bytes()[offset - 1] == b'\n')
            .map(|(offset, _)| line_at(text, offset))
            .collect();
        if lines.len() != parsed.verdict.len() {
            return Err(format!(
                "{file}: {} verdicts read, but {} lines begin with [[verdict]]",
                parsed.verdict.len(),
                lines.len()
            ));
        }

        let positive = |x: f64| x.is_finite() && x > 0.0;
        if !positive(parsed.bound_pct) || !positive(parsed.bound_ps) {
            return Err(format!("{file}: the bound {} % or {} ps is not positive", parsed.bound_pct, parsed.bound_ps));
        }
        let limits = Limits { percent: parsed.bound_pct, picoseconds: parsed.bound_ps };

        // check each verdict
        let mut entries: BTreeMap<(String, String, String, String), Entry> = BTreeMap::new();
        for (verdict, line) in parsed.verdict.into_iter().zip(lines) {
            let at = format!("{file}:{line}: {} {} at {}, level {}", verdict.cell, verdict.arc, verdict.corner, verdict.level);
            let holds = match verdict.verdict.as_str() {
                "pass" => true,
                "miss" => false,
                other => return Err(format!("{at}: the verdict is {other:?}, neither \"pass\" nor \"miss\"")),
            };
            if verdict.within > verdict.entries || holds != (verdict.within == verdict.entries) {
                return Err(format!(
                    "{at}: {} with {} of {} entries within the bound",
                    verdict.verdict, verdict.within, verdict.entries
                ));
            }
            if verdict.hash.len() != 64 || !verdict.hash.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
                return Err(format!("{at}: the hash {:?} is not 64 hex digits", verdict.hash));
            }
            if !(0.0..1.0).contains(&verdict.hash_offset) || !(verdict.hash_margin > 0.0 && verdict.hash_margin <= 0.5) {
                return Err(format!(
                    "{at}: the hash grid's offset {} is not from 0 up to 1, or its margin {} is not above 0 and at most 0.5",
                    verdict.hash_offset, verdict.hash_margin
                ));
            }
            split_arc(&verdict.arc).map_err(|e| format!("{at}: {e}"))?;
            let key = (verdict.cell.clone(), verdict.arc.clone(), verdict.corner.clone(), verdict.level.clone());
            if let Some(first) = entries.get(&key) {
                return Err(format!("{at}: a second verdict, the first at line {}", first.line));
            }
            entries.insert(key, Entry { verdict, line });
        }
        Ok(Verdicts { file: file.to_string(), commit: parsed.commit, limits, entries })
    }

    pub fn get(&self, cell: &str, arc: &str, corner: &str, level: &str) -> Option<&Entry> {
        self.entries.get(&(cell.to_string(), arc.to_string(), corner.to_string(), level.to_string()))
    }

    /// The level-2 verdict of an arc named PIN->OUTPUT or PIN->OUTPUT(SENSE) at a corner
    pub fn get_arc(&self, cell: &str, arc: &str, corner: &str) -> Option<&Entry> {
        self.at(corner, WRITTEN_LEVEL).find(|e| {
            let Ok((pin, output, sense)) = split_arc(&e.verdict.arc) else { return false };
            e.verdict.cell == cell && (arc == format!("{pin}->{output}") || arc == format!("{pin}->{output}({sense})"))
        })
    }

    /// Verdicts of one corner and level, in the file's key order
    pub fn at(&self, corner: &str, level: &str) -> impl Iterator<Item = &Entry> + '_ {
        let (corner, level) = (corner.to_string(), level.to_string());
        self.entries.values().filter(move |e| e.verdict.corner == corner && e.verdict.level == level)
    }
}

/// Related pin, output and sense of an arc named as ArcVerdict::name gives it
pub fn split_arc(name: &str) -> Result<(String, String, String), String> {
    let parsed = name.split_once(" -> ").and_then(|(pin, rest)| {
        let (output, sense) = rest.split_once(" (")?;
        let sense = sense.strip_suffix(')')?;
        let plain = |word: &str| !word.is_empty() && !word.contains(char::is_whitespace);
        (plain(pin) && plain(output) && plain(sense)).then(|| (pin.to_string(), output.to_string(), sense.to_string()))
    });
    parsed.ok_or_else(|| format!("the arc {name:?} is not PIN -> OUTPUT (SENSE)"))
}

/// An arc that its verdict leaves out
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub times_bound: f64,
}

#[derive(Debug, Clone)]
pub struct Written {
    pub library: Group,
    pub arcs: usize,
    pub kept: usize,
    pub left_out: Vec<LeftOut>,
    /// Cells with no arc left
    pub cells_left_out: Vec<String>,
}

fn timing_arcs(cell: &Group, file: &str) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for pin in cell.groups("pin") {
        for timing in pin.groups("timing") {
            let attr = |name: &str| {
                timing.attr_str(name).ok_or_else(|| format!("{file}:{}: a timing group of pin {} has no {name}", timing.line, pin.name().unwrap_or_default()))
            };
            arcs.push(Arc {
                output: pin.name().unwrap_or_default().to_string(),
                related_pin: attr("related_pin")?,
                timing_sense: attr("timing_sense")?,
                side_states: Vec::new(),
            });
        }
    }
    Ok(arcs)
}

fn arc_name(arc: &Arc) -> String {
    format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense)
}

/// What a library keeps of its fragments
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Keep {
    /// The arcs whose level-2 verdict passed: the written libraries
    Passed,
    /// Every arc, for the timed path, which is judged against ngspice on its own
    Every,
}

/// Keep the arcs of each fragment whose level-2 verdict passed, after checking that every arc is
/// the one its verdict judged, and merge what is left under the first fragment's header
pub fn write_library(fragments: Vec<(String, Group)>, verdicts: &Verdicts, corner: &Corner) -> Result<Written, String> {
    assemble(fragments, verdicts, corner, Keep::Passed)
}

/// Merge the fragments of one corner, checked against their verdicts, keeping the arcs `keep` names.
/// Arcs whose verdict missed are listed as left out in either case.
pub fn assemble(fragments: Vec<(String, Group)>, verdicts: &Verdicts, corner: &Corner, keep_arcs: Keep) -> Result<Written, String> {
    let Some((first_file, first)) = fragments.first() else {
        return Err("a written library needs one fragment at least".to_string());
    };
    let mut header = first.clone();
    header.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == "cell"));
    let comment = header.attr_str("comment").ok_or_else(|| format!("{first_file}: the library has no comment"))?;
    if comment.matches(POWER_SENTENCE).count() != 1 {
        return Err(format!("{first_file}: the comment does not say once that {}", POWER_SENTENCE.to_lowercase()));
    }

    let mut written = Written { library: Group::new("library", &[]), arcs: 0, kept: 0, left_out: Vec::new(), cells_left_out: Vec::new() };
    let mut kept_fragments = Vec::new();
    let mut cells_seen: Vec<String> = Vec::new();
    for (file, mut fragment) in fragments {
        let names: Vec<String> = fragment.groups("cell").map(|c| c.name().unwrap_or_default().to_string()).collect();
        let [cell_name] = names.as_slice() else {
            return Err(format!("{file}: a fragment must hold one cell, and it holds {names:?}"));
        };
        let cell_name = cell_name.clone();
        if cells_seen.contains(&cell_name) {
            return Err(format!("{file}: a second fragment of {cell_name}"));
        }
        cells_seen.push(cell_name.clone());
        let cell = fragment.group("cell", &cell_name).expect("cell just named");
        let arcs = timing_arcs(cell, &file)?;
        if arcs.is_empty() {
            return Err(format!("{file}: {cell_name} has no timing group"));
        }
        let tables: Vec<ArcTables> = fragment_tables(&fragment, &file, &cell_name, &arcs, corner)?;

        // check the verdict and hash of every arc
        let mut keep = Vec::new();
        for found in &tables {
            let name = arc_name(&found.arc);
            let Some(entry) = verdicts.get(&cell_name, &name, &corner.name, WRITTEN_LEVEL) else {
                let other: Vec<String> = verdicts
                    .entries
                    .values()
                    .filter(|e| e.verdict.cell == cell_name && e.verdict.arc == name && e.verdict.corner == corner.name)
                    .map(|e| format!("level {} at line {}", e.verdict.level, e.line))
                    .collect();
                let other = if other.is_empty() { String::new() } else { format!(" (it holds {})", other.join(", ")) };
                return Err(format!(
                    "{file}: {} has no level-{WRITTEN_LEVEL} verdict of {cell_name} {name} at {}{other}; run make scale-audit again",
                    verdicts.file, corner.name
                ));
            };
            let verdict = &entry.verdict;
            let hash = fingerprint::hash_at(&found.tables, &verdicts.limits, verdict.hash_offset)
                .map_err(|e| format!("{file}: {cell_name} {name}: {e}"))?;
            if verdict.hash != hash {
                return Err(format!(
                    "{file}: {cell_name} {name} at {}: the values hash to {hash}, and the verdict at {}:{} judged values that hash to {}, so a value moved by more than {:.4} of a hundredth of its bound; run make scale-audit again",
                    corner.name, verdicts.file, entry.line, verdict.hash, verdict.hash_margin
                ));
            }
            written.arcs += 1;
            if verdict.verdict == "pass" || keep_arcs == Keep::Every {
                written.kept += 1;
                keep.push(found.arc.clone());
            }
            if verdict.verdict != "pass" {
                written.left_out.push(LeftOut {
                    cell: cell_name.clone(),
                    arc: name,
                    table: verdict.worst_table.clone(),
                    slew: verdict.worst_slew,
                    load: verdict.worst_load,
                    times_bound: verdict.worst_times_bound,
                });
            }
        }

        // refuse a verdict of an arc the fragment lacks
        let names: Vec<String> = tables.iter().map(|t| arc_name(&t.arc)).collect();
        if let Some(stray) = verdicts.at(&corner.name, WRITTEN_LEVEL).find(|e| e.verdict.cell == cell_name && !names.contains(&e.verdict.arc)) {
            return Err(format!(
                "{file}: {cell_name} has no timing {}, which the verdict at {}:{} judged; run make scale-audit again",
                stray.verdict.arc, verdicts.file, stray.line
            ));
        }

        // drop missed arcs, then an empty cell
        let cell = fragment.group_mut("cell", &cell_name).expect("cell just named");
        let mut left = 0;
        for pin in cell.groups_mut("pin") {
            let output = pin.name().unwrap_or_default().to_string();
            pin.items.retain(|item| match item {
                Item::Group(timing) if timing.kind == "timing" => keep.iter().any(|arc| {
                    arc.output == output
                        && timing.attr_str("related_pin").as_deref() == Some(arc.related_pin.as_str())
                        && timing.attr_str("timing_sense").as_deref() == Some(arc.timing_sense.as_str())
                }),
                _ => true,
            });
            left += pin.groups("timing").count();
        }
        if left == 0 {
            written.cells_left_out.push(cell_name);
        } else {
            kept_fragments.push((file, fragment));
        }
    }

    // merge the cells that are left
    let mut library = if kept_fragments.is_empty() {
        header
    } else {
        liberty::merge(header, kept_fragments).map_err(|e| e.to_string())?
    };

    // keep the templates of the tables left, one for each shape
    liberty::assign_templates(&mut library)?;
    if let Some(place) = power_item(&library, "library") {
        return Err(format!("{place} holds power, which a level-{WRITTEN_LEVEL} fragment never does"));
    }
    let comment = match keep_arcs {
        Keep::Passed => written_comment(&comment, verdicts, &written),
        Keep::Every => path_comment(&comment, verdicts, &written),
    };
    library.set_attr("comment", &quote(&comment));
    written.library = library;
    Ok(written)
}

fn power_item(group: &Group, place: &str) -> Option<String> {
    group.items.iter().find_map(|item| match item {
        _ if POWER.contains(&item.name()) => Some(format!("{place}/{}", item.name())),
        Item::Group(inner) => power_item(inner, &format!("{place}/{} ({})", inner.kind, inner.args.join(", "))),
        _ => None,
    })
}

/// The fragments' comment with the verdicts and the arcs left out, ahead of the sentence on power
fn written_comment(comment: &str, verdicts: &Verdicts, written: &Written) -> String {
    let mut added = vec![format!(
        "An arc is written only where its level-{WRITTEN_LEVEL} verdict in {} (commit {}) holds on every entry of its four tables and between them at the target corners.",
        verdicts.file, verdicts.commit
    )];
    if written.left_out.is_empty() {
        added.push("No arc is left out at this corner.".to_string());
    } else {
        let arcs: Vec<String> = written.left_out.iter().map(|l| format!("{} {}", l.cell, l.arc)).collect();
        added.push(format!("Left out at this corner: {}.", arcs.join(", ")));
    }
    if !written.cells_left_out.is_empty() {
        added.push(format!("Cells with no arc left, and so left out: {}.", written.cells_left_out.join(", ")));
    }
    comment.replacen(POWER_SENTENCE, &format!("{} {POWER_SENTENCE}", added.join(" ")), 1)
}

/// The fragments' comment for a timed-path library, which keeps every arc
fn path_comment(comment: &str, verdicts: &Verdicts, written: &Written) -> String {
    let mut added = vec![format!(
        "Timed-path library: the whole level-2 output at this corner, for OpenSTA on the timed path only. It is never signed off, and it keeps every arc, including those that the verdicts in {} (commit {}) leave out of the written library.",
        verdicts.file, verdicts.commit
    )];
    if !written.left_out.is_empty() {
        let arcs: Vec<String> = written.left_out.iter().map(|l| format!("{} {}", l.cell, l.arc)).collect();
        added.push(format!("Left out of the written library at this corner: {}.", arcs.join(", ")));
    }
    comment.replacen(POWER_SENTENCE, &format!("{} {POWER_SENTENCE}", added.join(" ")), 1)
}

pub struct Job {
    pub corner: String,
    pub limits: PathBuf,
    pub verdicts: PathBuf,
    pub fragments: Vec<PathBuf>,
    pub out: PathBuf,
}

/// Read every input and assemble the library, making the output's folder
pub fn assemble_job(job: &Job, keep: Keep) -> Result<(Corner, Written), String> {
    let corner = Corner::from_limits(&job.limits, &job.corner)?;
    let verdicts = Verdicts::read(&job.verdicts)?;
    let mut fragments = Vec::new();
    for path in &job.fragments {
        fragments.push((path.display().to_string(), liberty::read_own(path)?));
    }
    let written = assemble(fragments, &verdicts, &corner, keep)?;
    if let Some(folder) = job.out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    Ok((corner, written))
}

/// Read every input, then write the library or nothing
pub fn run(job: &Job) -> Result<String, String> {
    let (corner, written) = assemble_job(job, Keep::Passed)?;
    liberty::write_own(&job.out, &written.library)?;

    // report what was left out
    let mut lines = Vec::new();
    for left in &written.left_out {
        lines.push(format!(
            "{}: left out {} {}, worst {} at {} ns and {:.2} fF, {:.2} times the bound",
            corner.name,
            left.cell,
            left.arc,
            left.table,
            crate::scale::audit::slew_text(left.slew),
            left.load * 1e3,
            left.times_bound
        ));
    }
    for cell in &written.cells_left_out {
        lines.push(format!("{}: left out {cell}, which has no arc left", corner.name));
    }
    let cells = written.library.groups("cell").count();
    lines.push(format!(
        "{}: {cells} cells and {} of {} arcs written at {}",
        job.out.display(),
        written.kept,
        written.arcs,
        corner.name
    ));
    Ok(lines.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Table;

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/written");
    const INV: &str = "sky130_fd_sc_hd__inv_1";
    const NAND: &str = "sky130_fd_sc_hd__nand2_1";

    fn case(name: &str) -> String {
        std::fs::read_to_string(Path::new(CASES).join(name)).unwrap()
    }

    fn fragment(cell: &str, text: &str) -> (String, Group) {
        let file = format!("{cell}.lib");
        let library = liberty::parse_str(text, &file).unwrap();
        liberty::check_numbers(&library, &file).unwrap();
        (file, library)
    }

    fn corner() -> Corner {
        Corner::from_limits(&Path::new(CASES).join("limits.toml"), "tt_n40C_1v60").unwrap()
    }

    /// Write the case fragments against verdicts given as text
    fn write_with(verdicts: &str, nand: &str) -> Result<Written, String> {
        let verdicts = Verdicts::parse(verdicts, "verdicts.toml")?;
        let fragments = vec![fragment(INV, &case(&format!("{INV}.lib"))), fragment(NAND, nand)];
        write_library(fragments, &verdicts, &corner())
    }

    fn timings(library: &Group, cell: &str) -> Vec<String> {
        let Some(cell) = library.group("cell", cell) else { return Vec::new() };
        cell.groups("pin")
            .flat_map(|pin| pin.groups("timing").map(|t| t.attr_str("related_pin").unwrap_or_default()).collect::<Vec<_>>())
            .collect()
    }

    /// The verdicts case with the [[verdict]] table at a line removed
    fn without_verdict(text: &str, line: usize) -> String {
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[line - 1], "[[verdict]]", "line {line}");
        let end = (line..lines.len()).find(|k| lines[*k] == "[[verdict]]").unwrap_or(lines.len());
        [&lines[..line - 1], &lines[end..]].concat().join("\n")
    }

    fn line_of(text: &str, cell: &str, arc: &str, corner: &str, level: &str) -> usize {
        Verdicts::parse(text, "verdicts.toml").unwrap().get(cell, arc, corner, level).unwrap().line
    }

    #[test]
    fn arcs_are_kept_and_left_out_by_their_verdicts() {
        eprintln!("nand2_1 A passes and is kept, nand2_1 B misses and is left out, inv_1 loses its only arc");
        let written = write_with(&case("verdicts.toml"), &case(&format!("{NAND}.lib"))).unwrap();
        assert_eq!((written.arcs, written.kept), (3, 1));
        let left: Vec<(&str, &str)> = written.left_out.iter().map(|l| (l.cell.as_str(), l.arc.as_str())).collect();
        assert_eq!(left, [(INV, "A -> Y (negative_unate)"), (NAND, "B -> Y (negative_unate)")]);
        assert_eq!(written.cells_left_out, [INV]);

        // check the cells, arcs and pins
        let cells: Vec<&str> = written.library.groups("cell").map(|c| c.name().unwrap()).collect();
        assert_eq!(cells, [NAND]);
        assert_eq!(timings(&written.library, NAND), ["A"]);
        let pins: Vec<&str> = written.library.group("cell", NAND).unwrap().groups("pin").map(|p| p.name().unwrap()).collect();
        assert_eq!(pins, ["A", "B", "Y"]);

        // check the header
        let comment = written.library.attr_str("comment").unwrap();
        eprintln!("  {comment}");
        assert_eq!(comment.matches(POWER_SENTENCE).count(), 1);
        assert!(comment.ends_with(POWER_SENTENCE), "{comment}");
        assert!(comment.contains("(level 2). An arc is written only where its level-2 verdict in verdicts.toml (commit 0000000)"), "{comment}");
        assert!(comment.contains(&format!("Left out at this corner: {INV} A -> Y (negative_unate), {NAND} B -> Y (negative_unate).")), "{comment}");
        assert!(comment.contains(&format!("Cells with no arc left, and so left out: {INV}.")), "{comment}");
        assert_eq!(written.library.attr("nom_voltage"), Some("1.6000000000"));
    }

    #[test]
    fn every_arc_kept_when_every_verdict_passes() {
        eprintln!("with the misses turned to passes, both cells and all three arcs are written");
        let text = case("verdicts.toml").replace("verdict = \"miss\"\nentries = 16\nwithin = 15", "verdict = \"pass\"\nentries = 16\nwithin = 16");
        let written = write_with(&text, &case(&format!("{NAND}.lib"))).unwrap();
        assert_eq!((written.arcs, written.kept, written.left_out.len()), (3, 3, 0));
        assert_eq!(timings(&written.library, INV), ["A"]);
        assert_eq!(timings(&written.library, NAND), ["A", "B"]);
        assert!(written.library.attr_str("comment").unwrap().contains("No arc is left out at this corner."));
    }

    /// Template of every table of a library, by cell, pin and table
    fn table_templates(library: &Group) -> Vec<(String, String)> {
        let mut found = Vec::new();
        for cell in library.groups("cell") {
            for pin in cell.groups("pin") {
                for timing in pin.groups("timing") {
                    for item in &timing.items {
                        let Item::Group(table) = item else { continue };
                        let shape = Table::from_group(table, "t").unwrap();
                        let template = table.name().unwrap().to_string();
                        found.push((format!("{}x{}", shape.index_1.len(), shape.index_2.len()), template));
                    }
                }
            }
        }
        found
    }

    /// The nand2_1 case with a third slew row in every table, and verdicts whose nand2_1
    /// hashes are those of its new values
    fn taller_nand(verdicts: &str) -> ((String, Group), Verdicts) {
        let (file, mut library) = fragment(NAND, &case(&format!("{NAND}.lib")));
        let cell = library.group_mut("cell", NAND).unwrap();
        for pin in cell.groups_mut("pin") {
            for timing in pin.groups_mut("timing") {
                for item in timing.items.iter_mut() {
                    let Item::Group(group) = item else { continue };
                    let table = Table::from_group(group, &file).unwrap();
                    let middle: Vec<f64> = table.values[0].iter().zip(&table.values[1]).map(|(a, b)| 0.5 * (a + b)).collect();
                    let taller = Table {
                        index_1: vec![table.index_1[0], 0.5 * (table.index_1[0] + table.index_1[1]), table.index_1[1]],
                        index_2: table.index_2.clone(),
                        values: vec![table.values[0].clone(), middle, table.values[1].clone()],
                    };
                    *group = taller.to_group(&group.kind, group.name().unwrap());
                }
            }
        }
        let mut verdicts = Verdicts::parse(verdicts, "verdicts.toml").unwrap();
        let arcs = timing_arcs(library.group("cell", NAND).unwrap(), &file).unwrap();
        for tables in fragment_tables(&library, &file, NAND, &arcs, &corner()).unwrap() {
            let print = fingerprint::fingerprint(&tables.tables, &verdicts.limits).unwrap();
            let key = (NAND.to_string(), arc_name(&tables.arc), "tt_n40C_1v60".to_string(), WRITTEN_LEVEL.to_string());
            let entry = verdicts.entries.get_mut(&key).unwrap();
            (entry.verdict.hash, entry.verdict.hash_offset) = (print.hash, print.offset);
        }
        ((file, library), verdicts)
    }

    #[test]
    fn kept_fragments_bring_a_template_for_each_shape() {
        eprintln!("inv_1 with 2 by 2 tables and nand2_1 with 3 by 2 ones, both under one 2 by 2 template, all kept");
        let text = case("verdicts.toml").replace("verdict = \"miss\"\nentries = 16\nwithin = 15", "verdict = \"pass\"\nentries = 16\nwithin = 16");
        let (nand, verdicts) = taller_nand(&text);
        let inv = fragment(INV, &case(&format!("{INV}.lib")));
        let written = write_library(vec![inv, nand.clone()], &verdicts, &corner()).unwrap();
        assert_eq!(written.kept, 3);
        let templates: Vec<&str> = written.library.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
        eprintln!("  templates {templates:?}");
        assert_eq!(templates, ["lastcorner_delay_2x2", "lastcorner_delay_3x2"]);
        let tables = table_templates(&written.library);
        assert_eq!(tables.len(), 12);
        for (shape, template) in &tables {
            assert_eq!(template, &format!("lastcorner_delay_{shape}"));
        }
        assert_eq!(liberty::shape_mismatches(&written.library).unwrap(), Vec::<String>::new());

        eprintln!("with inv_1 left out, its 2 by 2 template goes too");
        let (nand, verdicts) = taller_nand(&case("verdicts.toml"));
        let inv = fragment(INV, &case(&format!("{INV}.lib")));
        let written = write_library(vec![inv, nand], &verdicts, &corner()).unwrap();
        assert_eq!(written.cells_left_out, [INV]);
        let templates: Vec<&str> = written.library.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
        assert_eq!(templates, ["lastcorner_delay_3x2"]);
        assert!(table_templates(&written.library).iter().all(|(_, template)| template == "lastcorner_delay_3x2"));
    }

    #[test]
    fn missing_verdict_names_the_arc() {
        eprintln!("an arc with no level-2 verdict at the corner fails, whether it would pass or miss");
        let text = case("verdicts.toml");
        for (arc, level_one) in [("B -> Y (negative_unate)", false), ("A -> Y (negative_unate)", true)] {
            let edited = without_verdict(&text, line_of(&text, NAND, arc, "tt_n40C_1v60", "2"));
            let error = write_with(&edited, &case(&format!("{NAND}.lib"))).map(|_| ()).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&format!("has no level-2 verdict of {NAND} {arc} at tt_n40C_1v60")), "{error}");
            assert!(error.contains("run make scale-audit again"), "{error}");

            // name a level-1 pass without taking it
            assert_eq!(error.contains("(it holds level 1 at line"), level_one, "{error}");
        }
    }

    #[test]
    fn level_one_is_not_level_two() {
        eprintln!("a verdict file whose only verdicts of the corner are level 1 writes nothing");
        let text = case("verdicts.toml");
        let text = without_verdict(&text, line_of(&text, NAND, "A -> Y (negative_unate)", "tt_n40C_1v60", "1"));
        let text = text.replace("level = \"2\"", "level = \"1\"");
        let verdicts = Verdicts::parse(&text, "verdicts.toml").unwrap();
        assert_eq!(verdicts.at("tt_n40C_1v60", "1").count(), 3);
        let error = write_with(&text, &case(&format!("{NAND}.lib"))).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("has no level-2 verdict"), "{error}");
    }

    #[test]
    fn changed_value_breaks_the_hash() {
        eprintln!("one entry of a kept arc, and of a left-out arc, moved by more than a grid step gives a hash that is not the verdict's");
        for (from, to, arc) in [("0.7382", "0.7386", "A -> Y"), ("0.5277", "0.5272", "B -> Y")] {
            let nand = case(&format!("{NAND}.lib"));
            assert_eq!(nand.matches(from).count(), 1, "{from}");
            let error = write_with(&case("verdicts.toml"), &nand.replace(from, to)).map(|_| ()).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&format!("{NAND} {arc} (negative_unate) at tt_n40C_1v60: the values hash to ")), "{error}");
            assert!(error.contains("run make scale-audit again"), "{error}");
            let entry = Verdicts::parse(&case("verdicts.toml"), "v").unwrap().get(NAND, &format!("{arc} (negative_unate)"), "tt_n40C_1v60", "2").unwrap().clone();
            assert!(error.contains(&format!("verdicts.toml:{} judged values that hash to {}", entry.line, entry.verdict.hash)), "{error}");
        }

        // lay out the same values anew
        let relaid = case(&format!("{NAND}.lib")).replace(", \\\n                        \"", ", \"");
        assert_ne!(relaid, case(&format!("{NAND}.lib")));
        assert_eq!(write_with(&case("verdicts.toml"), &relaid).unwrap().kept, 1);
    }

    #[test]
    fn case_hashes_are_the_fragments() {
        eprintln!("the level-2 verdicts of the case at tt_n40C_1v60 hold the hash and grid offset of the case fragments");
        let verdicts = Verdicts::parse(&case("verdicts.toml"), "verdicts.toml").unwrap();
        let mut checked = 0;
        for cell in [INV, NAND] {
            let (file, library) = fragment(cell, &case(&format!("{cell}.lib")));
            let found = library.group("cell", cell).unwrap();
            let arcs = timing_arcs(found, &file).unwrap();
            for tables in fragment_tables(&library, &file, cell, &arcs, &corner()).unwrap() {
                let name = arc_name(&tables.arc);
                let print = fingerprint::fingerprint(&tables.tables, &verdicts.limits).unwrap();
                let entry = verdicts.get(cell, &name, "tt_n40C_1v60", WRITTEN_LEVEL).unwrap();
                eprintln!("  {cell} {name}: hash {}, offset {}, margin {}", print.hash, print.offset, print.margin);
                assert_eq!((&entry.verdict.hash, entry.verdict.hash_offset), (&print.hash, print.offset), "line {}", entry.line);
                checked += 1;
            }
        }
        assert_eq!(checked, 3);
    }

    #[test]
    fn garbled_verdicts_name_their_line() {
        eprintln!("a line that is not TOML, an unknown verdict, counts that disagree, a bad hash, a second verdict");
        let text = case("verdicts.toml");
        let first = line_of(&text, NAND, "A -> Y (negative_unate)", "tt_n40C_1v60", "2");
        let cases = [
            (text.replacen("within = 15", "within = fifteen", 1), "verdicts.toml:16: "),
            (text.replacen("verdict = \"miss\"", "verdict = \"maybe\"", 1), "verdicts.toml:9: "),
            (text.replacen("within = 15", "within = 16", 1), "verdicts.toml:9: "),
            (text.replacen("within = 16", "within = 17", 1), "verdicts.toml:29: "),
            (text.replacen("hash = \"6278", "hash = \"6G78", 1), "verdicts.toml:9: "),
            (text.replacen("hash_offset = 0.5", "hash_offset = 1.0", 1), "verdicts.toml:29: "),
            (text.replacen("hash_margin = 0.25", "hash_margin = 0.0", 1), "verdicts.toml:29: "),
            (text.replacen("hash_margin = 0.25", "hash_margin = 0.51", 1), "verdicts.toml:29: "),
            (text.replacen("bound_ps = 2.0", "bound_ps = 0.0", 1), "the bound 5 % or 0 ps is not positive"),
            (format!("{text}\n{}", text.lines().skip(first - 1).take(20).collect::<Vec<_>>().join("\n")), "a second verdict"),
        ];
        for (edited, expected) in cases {
            assert_ne!(edited, text);
            let error = Verdicts::parse(&edited, "verdicts.toml").map(|_| ()).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(expected), "{expected}: {error}");
        }
        let error = Verdicts::parse("command = \"x\"\ncommit = \"0\"\nbound_pct = 5.0\n", "verdicts.toml").map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("verdicts.toml:"), "{error}");
    }

    #[test]
    fn broken_fragments_fail() {
        eprintln!("a stray verdict, two cells in one fragment, a fragment twice, a comment without power, another corner");
        let text = case("verdicts.toml");
        let nand = case(&format!("{NAND}.lib"));

        // remove the B arc that a verdict judged
        let start = nand.find("            timing () {\n                related_pin : \"B\"").unwrap();
        let end = start + nand[start..].find("\n            }\n").unwrap() + "\n            }\n".len();
        let error = write_with(&text, &format!("{}{}", &nand[..start], &nand[end..])).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains(&format!("{NAND} has no timing B -> Y (negative_unate), which the verdict at verdicts.toml:")), "{error}");

        let verdicts = Verdicts::parse(&text, "verdicts.toml").unwrap();
        let inv = fragment(INV, &case(&format!("{INV}.lib")));
        let error = write_library(vec![inv.clone(), inv.clone()], &verdicts, &corner()).map(|_| ()).unwrap_err();
        assert!(error.contains("a second fragment of"), "{error}");
        let silent = fragment(INV, &case(&format!("{INV}.lib")).replace(POWER_SENTENCE, ""));
        let error = write_library(vec![silent], &verdicts, &corner()).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("the comment does not say once"), "{error}");
        let warm = Corner::from_limits(&Path::new(CASES).join("limits.toml"), "tt_125C_1v95").unwrap();
        let error = write_library(vec![inv.clone()], &verdicts, &warm).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("the fragment is at 1.6 V and -40 C"), "{error}");
        let error = write_library(Vec::new(), &verdicts, &corner()).map(|_| ()).unwrap_err();
        assert!(error.contains("one fragment at least"), "{error}");

        // leave power in a fragment
        let powered = case(&format!("{NAND}.lib")).replace("area : 3.7536000000;", "area : 3.7536000000;\n        cell_leakage_power : 0.01;");
        let error = write_with(&text, &powered).map(|_| ()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("cell_leakage_power holds power"), "{error}");
    }

    #[test]
    fn arc_names_split() {
        eprintln!("arc names as the audit writes them, and garbled ones");
        assert_eq!(
            split_arc("A -> Y (negative_unate)").unwrap(),
            ("A".to_string(), "Y".to_string(), "negative_unate".to_string())
        );
        for bad in ["A->Y (negative_unate)", "A -> Y", "A -> Y (negative_unate", " -> Y (x)", "A B -> Y (x)", "A -> Y ()"] {
            assert!(split_arc(bad).is_err(), "{bad}");
        }
    }
}
