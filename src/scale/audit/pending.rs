// Rows of the pending list against the level-2 verdicts

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::report::toml_error;
use super::written::{split_arc, Verdicts, WRITTEN_LEVEL};
use crate::characterize::header::Corner;

/// A row of the pending list
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// Key of an arc row: arc:CELL/PIN->OUTPUT/CORNER, with (SENSE) after the output where
/// one pin drives the output through arcs of two senses
#[derive(Debug, Clone, PartialEq)]
pub struct ArcKey {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub sense: Option<String>,
    pub corner: String,
}

impl ArcKey {
    pub fn parse(key: &str) -> Result<ArcKey, String> {
        let shape = || format!("the key {key} is not arc:CELL/PIN->OUTPUT/CORNER");
        let rest = key.strip_prefix("arc:").ok_or_else(shape)?;
        if rest.contains('*') {
            return Err(format!("the key {key} is a pattern, and every arc left out stands by name"));
        }
        let parts: Vec<&str> = rest.split('/').collect();
        let [cell, arc, corner] = parts.as_slice() else {
            return Err(shape());
        };
        let (pin, output) = arc.split_once("->").ok_or_else(shape)?;
        let (output, sense) = match output.split_once('(') {
            Some((output, sense)) => (output, Some(sense.strip_suffix(')').ok_or_else(shape)?.to_string())),
            None => (output, None),
        };
        let plain = |word: &str| !word.is_empty() && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if ![*cell, pin, output, *corner].into_iter().all(plain) || !sense.as_deref().is_none_or(plain) {
            return Err(shape());
        }
        Ok(ArcKey { cell: cell.to_string(), pin: pin.to_string(), output: output.to_string(), sense, corner: corner.to_string() })
    }

    pub fn text(&self) -> String {
        let sense = self.sense.as_ref().map(|s| format!("({s})")).unwrap_or_default();
        format!("arc:{}/{}->{}{sense}/{}", self.cell, self.pin, self.output, self.corner)
    }
}

/// Rows of a pending list. A row is a key, blanks and a reason, and a blank line is skipped.
pub fn read_rows(text: &str, file: &str) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        if line.starts_with(char::is_whitespace) {
            return Err(format!("{file}:{number}: the row begins with a blank, so it has no key"));
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            return Err(format!("{file}:{number}: the row {key} has no reason"));
        }
        if key.starts_with("arc:") {
            ArcKey::parse(key).map_err(|e| format!("{file}:{number}: {e}"))?;
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: number });
    }
    Ok(rows)
}

/// Reason of the row of an arc that its verdict leaves out
pub fn reason(verdict: &super::report::Verdict) -> String {
    format!(
        "left out of the written library: worst {} {} at {} ns and {:.2} fF, {:.2} ps against {:.2} ps in ngspice ({:+.1} %, {:.2} times the bound)",
        if verdict.worst_between { "point between index points," } else { "entry" },
        verdict.worst_table,
        super::slew_text(verdict.worst_slew),
        verdict.worst_load * 1e3,
        verdict.worst_scaled * 1e3,
        verdict.worst_simulated * 1e3,
        verdict.worst_error_pct,
        verdict.worst_times_bound
    )
}

/// A row that should stand, with the line of the verdict it comes from
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub key: ArcKey,
    pub reason: String,
    pub verdict_line: usize,
}

/// Arc rows that the level-2 verdicts of the cells call for at the target corners.
/// Every arc of a cell that has a level-2 verdict anywhere must have one at every target corner.
pub fn expected(verdicts: &Verdicts, cells: &[String], targets: &[String]) -> Result<Vec<Expected>, String> {
    let mut rows = Vec::new();
    for cell in cells {
        let mut arcs: Vec<(String, String, String, String)> = Vec::new();
        for entry in verdicts.entries.values() {
            let verdict = &entry.verdict;
            if verdict.cell == *cell && verdict.level == WRITTEN_LEVEL && !arcs.iter().any(|a| a.0 == verdict.arc) {
                let (pin, output, sense) = split_arc(&verdict.arc)?;
                arcs.push((verdict.arc.clone(), pin, output, sense));
            }
        }
        if arcs.is_empty() {
            return Err(format!("{} holds no level-{WRITTEN_LEVEL} verdict of {cell}", verdicts.file));
        }
        for (name, pin, output, sense) in &arcs {
            let senses = arcs.iter().filter(|a| a.1 == *pin && a.2 == *output).count();
            for corner in targets {
                let entry = verdicts.get(cell, name, corner, WRITTEN_LEVEL).ok_or_else(|| {
                    format!(
                        "{} has no level-{WRITTEN_LEVEL} verdict of {cell} {name} at {corner}, so whether it is left out is not known; run make scale-audit again",
                        verdicts.file
                    )
                })?;
                if entry.verdict.verdict == "pass" {
                    continue;
                }
                let key = ArcKey {
                    cell: cell.clone(),
                    pin: pin.clone(),
                    output: output.clone(),
                    sense: (senses > 1).then(|| sense.clone()),
                    corner: corner.clone(),
                };
                rows.push(Expected { key, reason: reason(&entry.verdict), verdict_line: entry.line });
            }
        }
    }
    Ok(rows)
}

/// The rows as the pending list spells them, the reasons lined up with its other rows
pub fn format_rows(rows: &[Expected]) -> String {
    rows.iter()
        .map(|row| {
            let key = row.key.text();
            format!("{key}{}{}\n", " ".repeat(38usize.saturating_sub(key.len()).max(3)), row.reason)
        })
        .collect()
}

/// An arc that a fault names, which the clean build must write
#[derive(Debug, Clone, PartialEq)]
pub struct FaultArc {
    pub fault: String,
    pub cell: String,
    pub arc: String,
    pub corner: String,
}

/// Words of a command as a POSIX shell splits them, without expansions
pub fn shell_words(command: &str) -> Result<Vec<String>, String> {
    let mut words = Vec::new();
    let mut word: Option<String> = None;
    let mut characters = command.chars();
    while let Some(c) = characters.next() {
        match c {
            c if c.is_whitespace() => words.extend(word.take()),
            '\'' => {
                let text = word.get_or_insert_with(String::new);
                loop {
                    match characters.next() {
                        Some('\'') => break,
                        Some(inner) => text.push(inner),
                        None => return Err(format!("the command {command:?} leaves a ' open")),
                    }
                }
            }
            '"' => {
                let text = word.get_or_insert_with(String::new);
                loop {
                    match characters.next() {
                        Some('"') => break,
                        Some('\\') => match characters.next() {
                            Some(escaped @ ('"' | '\\' | '$' | '`')) => text.push(escaped),
                            Some(other) => {
                                text.push('\\');
                                text.push(other);
                            }
                            None => return Err(format!("the command {command:?} leaves a \" open")),
                        },
                        Some(inner) => text.push(inner),
                        None => return Err(format!("the command {command:?} leaves a \" open")),
                    }
                }
            }
            '\\' => match characters.next() {
                Some(escaped) => word.get_or_insert_with(String::new).push(escaped),
                None => return Err(format!("the command {command:?} ends in a backslash")),
            },
            other => word.get_or_insert_with(String::new).push(other),
        }
    }
    words.extend(word);
    Ok(words)
}

/// The value of an option given as --name VALUE or --name=VALUE, at most once
fn option(words: &[String], name: &str) -> Result<Option<String>, String> {
    let flag = format!("--{name}");
    let mut found = Vec::new();
    for (k, word) in words.iter().enumerate() {
        if *word == flag {
            found.push(words.get(k + 1).cloned().ok_or_else(|| format!("{flag} has no value"))?);
        } else if let Some(value) = word.strip_prefix(&format!("{flag}=")) {
            found.push(value.to_string());
        }
    }
    match found.as_slice() {
        [] => Ok(None),
        [one] => Ok(Some(one.clone())),
        _ => Err(format!("{flag} is given {} times", found.len())),
    }
}

/// The arcs that the [[fault]] entries of a sign-off configuration name in their commands.
/// An entry whose command names no cell, arc or corner names no arc, and is listed by name.
pub fn fault_arcs(text: &str, file: &str) -> Result<(Vec<FaultArc>, Vec<String>), String> {
    let table: toml::Table = toml::from_str(text).map_err(|e| toml_error(file, text, &e))?;
    let Some(faults) = table.get("fault") else {
        return Ok((Vec::new(), Vec::new()));
    };
    let faults = faults.as_array().ok_or_else(|| format!("{file}: fault is not an array of tables"))?;
    let (mut arcs, mut others) = (Vec::new(), Vec::new());
    for (index, fault) in faults.iter().enumerate() {
        let name = fault
            .get("name")
            .and_then(|n| n.as_str())
            .map(str::to_string)
            .or_else(|| fault.get("patch").and_then(|p| p.as_str()).map(|p| p.rsplit('/').next().unwrap_or(p).to_string()))
            .unwrap_or_else(|| format!("fault {}", index + 1));
        let Some(command) = fault.get("command") else {
            others.push(name);
            continue;
        };
        let command = command.as_str().ok_or_else(|| format!("{file}: the command of fault {name} is not a string"))?;
        let words = shell_words(command).map_err(|e| format!("{file}: fault {name}: {e}"))?;
        let named = ["cell", "arc", "corner"]
            .map(|option_name| option(&words, option_name).map_err(|e| format!("{file}: fault {name}: {e}")));
        match named {
            [Ok(None), Ok(None), Ok(None)] => others.push(name),
            [Ok(Some(cell)), Ok(Some(arc)), Ok(Some(corner))] => {
                arcs.push(FaultArc { fault: name, cell, arc: arc.split_whitespace().collect(), corner })
            }
            [cell, arc, corner] => {
                let (cell, arc, corner) = (cell?, arc?, corner?);
                let missing: Vec<&str> = [("--cell", &cell), ("--arc", &arc), ("--corner", &corner)]
                    .into_iter()
                    .filter(|(_, value)| value.is_none())
                    .map(|(flag, _)| flag)
                    .collect();
                return Err(format!("{file}: the command of fault {name} names no {}, so its arc is not known", missing.join(" and ")));
            }
        }
    }
    Ok((arcs, others))
}

pub struct Job {
    pub verdicts: PathBuf,
    pub pending: PathBuf,
    pub limits: PathBuf,
    pub calibration: String,
    /// Cells whose arcs are compared; the verdicts' own cells when empty
    pub cells: Vec<String>,
    /// Sign-off configurations whose [[fault]] entries name arcs
    pub faults: Vec<PathBuf>,
}

/// Target corners: the corners of the limits file other than the calibration corner
pub fn targets(limits: &Path, calibration: &str) -> Result<Vec<String>, String> {
    let names = Corner::names_in(limits)?;
    if !names.iter().any(|n| n == calibration) {
        return Err(format!("{}: no corner {calibration}", limits.display()));
    }
    Ok(names.into_iter().filter(|n| n != calibration).collect())
}

fn cells_of(verdicts: &Verdicts, job: &Job) -> Vec<String> {
    if !job.cells.is_empty() {
        return job.cells.clone();
    }
    let mut cells: Vec<String> = verdicts
        .entries
        .values()
        .filter(|e| e.verdict.level == WRITTEN_LEVEL)
        .map(|e| e.verdict.cell.clone())
        .collect();
    cells.dedup();
    cells
}

/// The rows that should stand, for pasting into the pending list
pub fn print(job: &Job) -> Result<String, String> {
    let verdicts = Verdicts::read(&job.verdicts)?;
    let targets = targets(&job.limits, &job.calibration)?;
    let cells = cells_of(&verdicts, job);
    Ok(format_rows(&expected(&verdicts, &cells, &targets)?))
}

/// Compare the arc rows of the pending list with the verdicts, in both directions
pub fn check(job: &Job) -> Result<String, String> {
    let verdicts = Verdicts::read(&job.verdicts)?;
    let targets = targets(&job.limits, &job.calibration)?;
    let cells = cells_of(&verdicts, job);
    let wanted = expected(&verdicts, &cells, &targets)?;
    let file = job.pending.display().to_string();
    let text = std::fs::read_to_string(&job.pending).map_err(|e| format!("{file}: {e}"))?;
    let rows = read_rows(&text, &file)?;
    let mut problems = Vec::new();

    // collect the arc rows of the checked cells
    let mut standing: BTreeMap<String, &Row> = BTreeMap::new();
    let mut other_cells = 0;
    for row in rows.iter().filter(|r| r.key.starts_with("arc:")) {
        let key = ArcKey::parse(&row.key).expect("checked when read");
        if !cells.contains(&key.cell) {
            other_cells += 1;
            continue;
        }
        if let Some(first) = standing.get(&row.key) {
            problems.push(format!("{file}:{}: {} stands a second time, first at line {}", row.line, row.key, first.line));
            continue;
        }
        standing.insert(row.key.clone(), row);
    }

    // find the row of every arc left out
    for row in &wanted {
        let key = row.key.text();
        match standing.get(&key) {
            None => problems.push(format!(
                "{file}: no row for {key}, which the verdict at {}:{} leaves out; it should read\n    {key}   {}",
                verdicts.file, row.verdict_line, row.reason
            )),
            Some(found) if found.reason != row.reason => problems.push(format!(
                "{file}:{}: {key} says \"{}\", and the verdict at {}:{} gives \"{}\"",
                found.line, found.reason, verdicts.file, row.verdict_line, row.reason
            )),
            Some(_) => {}
        }
    }

    // refuse rows of arcs that are written
    for (key, row) in &standing {
        if wanted.iter().any(|w| w.key.text() == *key) {
            continue;
        }
        let arc = ArcKey::parse(key).expect("checked when read");
        let passing = verdicts.at(&arc.corner, WRITTEN_LEVEL).find(|e| {
            let (pin, output, sense) = split_arc(&e.verdict.arc).expect("checked when read");
            e.verdict.cell == arc.cell && pin == arc.pin && output == arc.output && arc.sense.as_ref().is_none_or(|s| *s == sense)
        });
        let why = match passing {
            Some(entry) if entry.verdict.verdict == "pass" => format!("its verdict at {}:{} passes", verdicts.file, entry.line),
            _ => format!("no level-{WRITTEN_LEVEL} verdict at a target corner leaves out an arc of that name"),
        };
        problems.push(format!("{file}:{}: {key} stands, and {why}", row.line));
    }

    // keep the faults' arcs out of the list
    let mut faults_checked = 0;
    let mut no_arc = Vec::new();
    for config in &job.faults {
        let config_file = config.display().to_string();
        let config_text = std::fs::read_to_string(config).map_err(|e| format!("{config_file}: {e}"))?;
        let (arcs, others) = fault_arcs(&config_text, &config_file)?;
        no_arc.extend(others);
        for fault in arcs {
            faults_checked += 1;
            let matching: Vec<&String> =
                cells.iter().filter(|c| **c == fault.cell || c.ends_with(&format!("__{}", fault.cell))).collect();
            let [cell] = matching.as_slice() else {
                problems.push(format!("{config_file}: fault {} names the cell {}, which is not one of {cells:?}", fault.fault, fault.cell));
                continue;
            };
            let judged = verdicts.get_arc(cell, &fault.arc, &fault.corner);
            if judged.is_none() {
                problems.push(format!(
                    "{config_file}: fault {} names {cell} {} at {}, which has no level-{WRITTEN_LEVEL} verdict",
                    fault.fault, fault.arc, fault.corner
                ));
                continue;
            }
            for row in standing.values() {
                let arc = ArcKey::parse(&row.key).expect("checked when read");
                let plain = format!("{}->{}", arc.pin, arc.output);
                let with_sense = arc.sense.as_ref().map(|s| format!("{plain}({s})"));
                if arc.cell == **cell && arc.corner == fault.corner && (fault.arc == plain || Some(&fault.arc) == with_sense.as_ref()) {
                    problems.push(format!(
                        "{file}:{}: fault {} of {config_file} names {}, which stands here, so the clean build leaves out the arc that the fault must fail",
                        row.line, fault.fault, row.key
                    ));
                }
            }
        }
    }

    if !problems.is_empty() {
        return Err(format!(
            "the arc rows of {file} and the level-{WRITTEN_LEVEL} verdicts of {} differ:\n{}",
            verdicts.file,
            problems.join("\n")
        ));
    }
    let mut report = format!(
        "{file}: {} arc rows agree with the level-{WRITTEN_LEVEL} verdicts of {} at {} target corners ({} cells); {other_cells} arc rows of other cells not compared; {faults_checked} fault arcs not in the list",
        wanted.len(),
        verdicts.file,
        targets.len(),
        cells.len()
    );
    if !no_arc.is_empty() {
        report.push_str(&format!("; faults that name no arc: {}", no_arc.join(", ")));
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/written");

    fn case(name: &str) -> String {
        std::fs::read_to_string(Path::new(CASES).join(name)).unwrap()
    }

    /// Run the check on edited copies of the cases in a folder of the test's own
    fn check_with(test: &str, pending: &str, verdicts: &str, faults: Option<&str>) -> Result<String, String> {
        let folder = std::env::temp_dir().join(format!("lastcorner-pending-{test}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("pending"), pending).unwrap();
        std::fs::write(folder.join("verdicts.toml"), verdicts).unwrap();
        let mut job = Job {
            verdicts: folder.join("verdicts.toml"),
            pending: folder.join("pending"),
            limits: Path::new(CASES).join("limits.toml"),
            calibration: "tt_025C_1v80".into(),
            cells: Vec::new(),
            faults: Vec::new(),
        };
        if let Some(text) = faults {
            std::fs::write(folder.join("faults.toml"), text).unwrap();
            job.faults.push(folder.join("faults.toml"));
        }
        let result = check(&job);
        let _ = std::fs::remove_dir_all(&folder);
        match &result {
            Ok(text) => eprintln!("  {text}"),
            Err(text) => eprintln!("  {text}"),
        }
        result
    }

    const INV_ROW: &str = "arc:sky130_fd_sc_hd__inv_1/A->Y/tt_n40C_1v60";

    #[test]
    fn case_rows_agree() {
        eprintln!("the case list holds exactly the three arcs left out, and a row of another cell");
        let text = check_with("agree", &case("pending"), &case("verdicts.toml"), Some(&case("faults.toml"))).unwrap();
        assert!(text.contains("3 arc rows agree") && text.contains("at 2 target corners (2 cells)"), "{text}");
        assert!(text.contains("1 arc rows of other cells not compared; 1 fault arcs not in the list; faults that name no arc: worst_selector.patch"), "{text}");
    }

    #[test]
    fn a_miss_with_no_row_fails() {
        eprintln!("the row of a left-out arc removed");
        let pending: String = case("pending").lines().filter(|l| !l.starts_with(INV_ROW)).map(|l| format!("{l}\n")).collect();
        assert_ne!(pending, case("pending"));
        let error = check_with("no-row", &pending, &case("verdicts.toml"), None).unwrap_err();
        assert!(error.contains(&format!("no row for {INV_ROW}, which the verdict at ")), "{error}");
        assert!(error.contains("2.34 times the bound"), "{error}");
    }

    #[test]
    fn a_row_with_no_miss_fails() {
        eprintln!("a row of an arc that passes, and one at a corner that is no target corner");
        let reason = "   left out of the written library: worst entry cell_rise at 1.5 ns and 100.00 fF, 738.20 ps against 730.10 ps in ngspice (+1.1 %, 0.22 times the bound)\n";
        for (key, expected) in [
            ("arc:sky130_fd_sc_hd__nand2_1/A->Y/tt_n40C_1v60", "verdicts.toml:89 passes"),
            ("arc:sky130_fd_sc_hd__inv_1/A->Y/tt_110C_1v85", "no level-2 verdict at a target corner leaves out"),
            ("arc:sky130_fd_sc_hd__nand2_1/A->Y(negative_unate)/tt_125C_1v95", "no level-2 verdict at a target corner leaves out"),
        ] {
            let pending = format!("{}{key}{reason}", case("pending"));
            let error = check_with("extra-row", &pending, &case("verdicts.toml"), None).unwrap_err();
            assert!(error.contains(&format!("pending:7: {key} stands, and ")) && error.contains(expected), "{error}");
        }
    }

    #[test]
    fn a_differing_figure_fails() {
        eprintln!("one figure of a row changed, up and down");
        for (from, to) in [("2.34 times", "2.35 times"), ("51.60 ps", "51.59 ps"), ("(+11.7 %", "(-11.7 %")] {
            let pending = case("pending").replacen(from, to, 1);
            assert_ne!(pending, case("pending"));
            let error = check_with("figure", &pending, &case("verdicts.toml"), None).unwrap_err();
            assert!(error.contains(&format!("pending:2: {INV_ROW} says \"")) && error.contains(to), "{error}");
        }
    }

    #[test]
    fn garbled_rows_name_their_line() {
        eprintln!("a key that is no arc, a pattern, a row without a reason, a row that begins with a blank, a row twice");
        let pending = case("pending");
        let second = pending.lines().nth(1).unwrap().to_string();
        let cases = [
            (pending.replacen("/A->Y/tt_n40C_1v60", "/A-Y/tt_n40C_1v60", 1), "pending:2: the key arc:sky130_fd_sc_hd__inv_1/A-Y/tt_n40C_1v60 is not"),
            (pending.replacen("/A->Y/tt_n40C_1v60", "/A->Y/tt_n40C_1v60/extra", 1), "pending:2: the key"),
            (pending.replacen("arc:sky130_fd_sc_hd__inv_1/A->Y/tt_n40C_1v60", "arc:*", 1), "pending:2: the key arc:* is a pattern"),
            (format!("{pending}arc:sky130_fd_sc_hd__nand2_1/A->Y/tt_n40C_1v60\n"), "pending:7: the row arc:sky130_fd_sc_hd__nand2_1/A->Y/tt_n40C_1v60 has no reason"),
            (format!("{pending}  continued reason\n"), "pending:7: the row begins with a blank"),
            (format!("{pending}{second}\n"), "pending:7: arc:sky130_fd_sc_hd__inv_1/A->Y/tt_n40C_1v60 stands a second time, first at line 2"),
        ];
        for (edited, expected) in cases {
            let error = check_with("garbled", &edited, &case("verdicts.toml"), None).unwrap_err();
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn verdicts_that_cannot_decide_fail() {
        eprintln!("a missing verdicts file, a garbled one, and an arc with no verdict at one target corner");
        let job = Job {
            verdicts: Path::new(CASES).join("missing.toml"),
            pending: Path::new(CASES).join("pending"),
            limits: Path::new(CASES).join("limits.toml"),
            calibration: "tt_025C_1v80".into(),
            cells: Vec::new(),
            faults: Vec::new(),
        };
        let error = check(&job).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("missing.toml"), "{error}");
        assert!(print(&job).unwrap_err().contains("missing.toml"));

        let garbled = case("verdicts.toml").replacen("entries = 16", "entries = ", 1);
        let error = check_with("garbled-verdicts", &case("pending"), &garbled, None).unwrap_err();
        assert!(error.contains("verdicts.toml:15: "), "{error}");

        let verdicts = case("verdicts.toml").replacen("corner = \"tt_125C_1v95\"", "corner = \"tt_000C_1v65\"", 1);
        let error = check_with("undecided", &case("pending"), &verdicts, None).unwrap_err();
        assert!(error.contains("no level-2 verdict of sky130_fd_sc_hd__inv_1 A -> Y (negative_unate) at tt_125C_1v95"), "{error}");

        let mut job = job;
        job.verdicts = Path::new(CASES).join("verdicts.toml");
        job.cells = vec!["sky130_fd_sc_hd__nor2_1".into()];
        let error = check(&job).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("holds no level-2 verdict of sky130_fd_sc_hd__nor2_1"), "{error}");
        job.calibration = "nokit_025C_1v80".into();
        assert!(check(&job).unwrap_err().contains("no corner nokit_025C_1v80"));
    }

    #[test]
    fn cells_limit_the_comparison() {
        eprintln!("with --cell inv_1 alone, the nand2_1 rows are rows of another cell");
        let job = Job {
            verdicts: Path::new(CASES).join("verdicts.toml"),
            pending: Path::new(CASES).join("pending"),
            limits: Path::new(CASES).join("limits.toml"),
            calibration: "tt_025C_1v80".into(),
            cells: vec!["sky130_fd_sc_hd__inv_1".into()],
            faults: Vec::new(),
        };
        let text = check(&job).unwrap();
        eprintln!("  {text}");
        assert!(text.contains("1 arc rows agree") && text.contains("3 arc rows of other cells"), "{text}");
    }

    #[test]
    fn a_fault_arc_must_not_stand() {
        eprintln!("a fault that names a left-out arc, by its full and short cell name, and faults that name no arc rightly");
        let faults = case("faults.toml");
        let from = "--cell sky130_fd_sc_hd__nand2_1 --arc 'A->Y'";
        assert_eq!(faults.matches(from).count(), 1);
        for to in ["--cell sky130_fd_sc_hd__nand2_1 --arc 'B->Y'", "--cell nand2_1 --arc \\\"B -> Y\\\"", "--cell=nand2_1 --arc=B->Y"] {
            let error = check_with("fault", &case("pending"), &case("verdicts.toml"), Some(&faults.replace(from, to))).unwrap_err();
            assert!(
                error.contains("pending:4: fault delta_p_sign of ")
                    && error.contains("names arc:sky130_fd_sc_hd__nand2_1/B->Y/tt_n40C_1v60, which stands here"),
                "{error}"
            );
        }
        let cases = [
            (faults.replace("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"), "fault delta_p_sign names the cell sky130_fd_sc_hd__nor2_1"),
            (faults.replace("'A->Y'", "'A->Q'"), "names sky130_fd_sc_hd__nand2_1 A->Q at tt_n40C_1v60, which has no level-2 verdict"),
            (faults.replace(" --corner tt_n40C_1v60", ""), "fault delta_p_sign names no --corner"),
            (faults.replace(" --corner tt_n40C_1v60", " --corner tt_n40C_1v60 --corner tt_125C_1v95"), "--corner is given 2 times"),
            (faults.replace("'A->Y'", "'A->Y"), "leaves a ' open"),
            (faults.replace("[[fault]]\nname", "[[fault]]\nname = \nx"), "faults.toml:"),
        ];
        for (edited, expected) in cases {
            let error = check_with("fault-garbled", &case("pending"), &case("verdicts.toml"), Some(&edited)).unwrap_err();
            assert!(error.contains(expected), "{expected}: {error}");
        }
        let (arcs, others) = fault_arcs(&faults, "faults.toml").unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!((arcs[0].cell.as_str(), arcs[0].arc.as_str(), arcs[0].corner.as_str()), ("sky130_fd_sc_hd__nand2_1", "A->Y", "tt_n40C_1v60"));
        assert_eq!(others, ["worst_selector.patch"]);
    }

    #[test]
    fn both_senses_get_their_own_key() {
        eprintln!("a pin with arcs of two senses to one output takes the sense into its key");
        let mut text = case("verdicts.toml");
        for (sense, corner) in [("positive_unate", "tt_n40C_1v60"), ("negative_unate", "tt_n40C_1v60"), ("positive_unate", "tt_125C_1v95"), ("negative_unate", "tt_125C_1v95")] {
            let verdict = format!(
                "\n[[verdict]]\ncell = \"sky130_fd_sc_hd__mux2_1\"\narc = \"S -> X ({sense})\"\ncorner = \"{corner}\"\nlevel = \"2\"\nverdict = \"{}\"\nentries = 4\nwithin = {}\nworst_table = \"cell_rise\"\nworst_slew = 0.01\nworst_load = 0.0005\nworst_scaled = 0.03\nworst_simulated = 0.025\nworst_error_pct = 20.0\nworst_error_ps = 5.0\nworst_times_bound = 2.5\nhash = \"{}\"\nhash_offset = 0.5\nhash_margin = 0.25\n",
                if corner == "tt_n40C_1v60" { "miss" } else { "pass" },
                if corner == "tt_n40C_1v60" { 3 } else { 4 },
                "0".repeat(64)
            );
            text.push_str(&verdict);
        }
        let verdicts = Verdicts::parse(&text, "verdicts.toml").unwrap();
        let targets = vec!["tt_n40C_1v60".to_string(), "tt_125C_1v95".to_string()];
        let rows = expected(&verdicts, &["sky130_fd_sc_hd__mux2_1".to_string(), "sky130_fd_sc_hd__nand2_1".to_string()], &targets).unwrap();
        let keys: Vec<String> = rows.iter().map(|r| r.key.text()).collect();
        assert_eq!(
            keys,
            [
                "arc:sky130_fd_sc_hd__mux2_1/S->X(negative_unate)/tt_n40C_1v60",
                "arc:sky130_fd_sc_hd__mux2_1/S->X(positive_unate)/tt_n40C_1v60",
                "arc:sky130_fd_sc_hd__nand2_1/A->Y/tt_125C_1v95",
                "arc:sky130_fd_sc_hd__nand2_1/B->Y/tt_n40C_1v60",
            ]
        );
        for key in &keys {
            assert_eq!(ArcKey::parse(key).unwrap().text(), *key);
        }

        // read the printed rows back
        let printed = format_rows(&rows);
        eprint!("{printed}");
        let read = read_rows(&printed, "printed").unwrap();
        assert_eq!(read.iter().map(|r| r.key.clone()).collect::<Vec<_>>(), keys);
        assert_eq!(read[3].reason, rows[3].reason);
        assert!(printed.lines().all(|l| l.contains("   left out of the written library: worst entry ")), "{printed}");
    }

    #[test]
    fn shell_words_split_as_a_shell_does() {
        eprintln!("quotes, escapes and blanks of a fault command");
        let words = shell_words(r#"make  gate ARGS="--arc 'A->Y'" --arc 'B -> Y' x\ y "a\"b" ''"#).unwrap();
        assert_eq!(words, ["make", "gate", "ARGS=--arc 'A->Y'", "--arc", "B -> Y", "x y", "a\"b", ""]);
        for bad in ["a 'b", "a \"b", "a\\"] {
            assert!(shell_words(bad).is_err(), "{bad}");
        }
    }
}
