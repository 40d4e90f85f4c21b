//! Liberty round trip check and report

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use super::diff::first_difference;
use super::parse::{parse_file_with, Mode};
use super::sta::{self, StaRun};
use super::write::write_file;

/// Outcome of one file, as written to its result file
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct FileResult {
    /// Name as the report shows it, with $PDK_ROOT or $FLOW_HOME in front
    pub file: String,
    pub family: String,
    /// A project library, on which OpenSTA must report nothing
    pub own: bool,
    pub bytes: u64,
    pub cells: usize,
    /// First error of the original, with its place
    pub error: Option<String>,
    /// The same error without its place, for matching known misses
    pub error_message: Option<String>,
    /// Line ends read as `;` in lenient mode, and the first of them
    pub line_ends: usize,
    pub first_line_end: Option<String>,
    pub write_error: Option<String>,
    pub written_error: Option<String>,
    pub difference: Option<String>,
    pub sta_original: Option<usize>,
    pub sta_written: Option<usize>,
    pub sta_first: Option<String>,
    pub sta_difference: Option<String>,
    pub sta_error: Option<String>,
    pub seconds: f64,
    pub sta_seconds: f64,
}

impl FileResult {
    pub fn trees_equal(&self) -> bool {
        self.error.is_none()
            && self.write_error.is_none()
            && self.written_error.is_none()
            && self.difference.is_none()
    }

    pub fn sta_same(&self) -> bool {
        self.sta_error.is_none()
            && self.sta_difference.is_none()
            && self.sta_original.is_some()
            && self.sta_written.is_some()
            && !(self.own && self.sta_original != Some(0))
    }

    pub fn passed(&self) -> bool {
        self.trees_equal() && self.sta_same()
    }

    /// First failure, in the order the check meets them
    pub fn failure(&self) -> Option<String> {
        if let Some(error) = &self.error {
            return Some(format!("does not parse: {}", error));
        }
        if let Some(error) = &self.write_error {
            return Some(format!("cannot write the copy: {}", error));
        }
        if let Some(error) = &self.written_error {
            return Some(format!("the copy does not parse: {}", error));
        }
        if let Some(difference) = &self.difference {
            return Some(format!("trees differ at {}", difference));
        }
        if let Some(error) = &self.sta_error {
            return Some(format!("OpenSTA: {}", error));
        }
        if let Some(difference) = &self.sta_difference {
            return Some(format!(
                "OpenSTA reads the copy differently: {}",
                difference
            ));
        }
        if self.own && self.sta_original != Some(0) {
            return Some(format!(
                "OpenSTA reports {} message(s) on a project library, the first {}",
                self.sta_original.unwrap_or(0),
                self.sta_first.as_deref().unwrap_or("")
            ));
        }
        if !self.sta_same() {
            return Some("OpenSTA was not run".to_string());
        }
        None
    }

    /// Text that known misses are matched against
    pub fn failure_key(&self) -> Option<String> {
        if let Some(message) = &self.error_message {
            return Some(message.clone());
        }
        self.failure()
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        let text = toml::to_string(self).map_err(|error| error.to_string())?;
        crate::files::write_output(path, |out| out.write_all(text.as_bytes()))
            .map_err(|error| error.to_string())
    }

    pub fn read(path: &Path) -> Result<FileResult, String> {
        let text =
            fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
        toml::from_str(&text).map_err(|error| format!("{}: {}", path.display(), error))
    }
}

/// One file to check
pub struct Check {
    pub source: PathBuf,
    pub shown: String,
    pub written: PathBuf,
    pub mode: Mode,
    pub own: bool,
    pub sta: StaRun,
    pub keep_written: bool,
}

impl Check {
    /// Parse, write, parse the copy, compare, then compare OpenSTA's messages on both
    pub fn run(&self) -> FileResult {
        let mut result = FileResult {
            file: self.shown.clone(),
            family: if self.own {
                OWN_FAMILY.to_string()
            } else {
                family(&self.shown)
            },
            own: self.own,
            ..FileResult::default()
        };
        // Make the folder of the copy and the logs
        let folder = match self.written.parent() {
            Some(folder) if !folder.as_os_str().is_empty() => folder,
            _ => Path::new("."),
        };
        if let Err(error) = fs::create_dir_all(folder) {
            result.write_error = Some(format!("{}: {}", folder.display(), error));
            return result;
        }

        // Refuse a copy that cannot be read back or would replace the original
        if self.written.as_os_str() == "-" {
            result.write_error = Some("the copy is read back, so it cannot go to standard output".to_string());
            return result;
        }
        if crate::files::same_file(&self.written, &self.source) {
            result.write_error = Some(format!(
                "the copy {} would replace the original",
                self.written.display()
            ));
            return result;
        }

        let start = Instant::now();
        self.trees(&mut result);
        result.seconds = start.elapsed().as_secs_f64();

        let start = Instant::now();
        self.read_with_sta(&mut result);
        result.sta_seconds = start.elapsed().as_secs_f64();

        // Keep the copy only where something failed
        if result.passed() && !self.keep_written {
            let _ = fs::remove_file(&self.written);
            let _ = fs::remove_file(log_path(&self.written, "original"));
            let _ = fs::remove_file(log_path(&self.written, "written"));
        }
        result
    }

    fn trees(&self, result: &mut FileResult) {
        result.bytes = fs::metadata(&self.source)
            .map(|meta| meta.len())
            .unwrap_or(0);

        // Read the original
        let first = match parse_file_with(&self.source, self.mode) {
            Ok(parsed) => parsed,
            Err(error) => {
                result.error_message = Some(error.message.clone());
                result.error = Some(format!(
                    "line {}, column {}: {}",
                    error.line, error.column, error.message
                ));
                return;
            }
        };
        result.cells = first.library.groups("cell").count();
        result.line_ends = first.line_ends.len();
        result.first_line_end = first
            .line_ends
            .first()
            .map(|(line, column)| format!("line {}, column {}", line, column));

        // Write the copy and read it back
        if let Err(error) = write_file(&self.written, &first.library) {
            result.write_error = Some(error.to_string());
            return;
        }
        let second = match parse_file_with(&self.written, Mode::Strict) {
            Ok(parsed) => parsed.library,
            Err(error) => {
                result.written_error = Some(error.to_string());
                return;
            }
        };
        result.difference =
            first_difference(&first.library, &second).map(|found| found.to_string());
    }

    fn read_with_sta(&self, result: &mut FileResult) {
        let original = match sta::messages(
            &self.sta,
            &self.source,
            &log_path(&self.written, "original"),
        ) {
            Ok(messages) => messages,
            Err(error) => {
                result.sta_error = Some(format!("on the original: {}", error));
                return;
            }
        };
        result.sta_original = Some(original.len());
        result.sta_first = original.first().cloned();
        if result.written_error.is_some() || result.error.is_some() || result.write_error.is_some()
        {
            return;
        }
        let written = match sta::messages(
            &self.sta,
            &self.written,
            &log_path(&self.written, "written"),
        ) {
            Ok(messages) => messages,
            Err(error) => {
                result.sta_error = Some(format!("on the copy: {}", error));
                return;
            }
        };
        result.sta_written = Some(written.len());
        result.sta_difference = sta::compare(&original, &written);
    }
}

fn log_path(written: &Path, which: &str) -> PathBuf {
    let mut name = written.file_name().unwrap_or_default().to_os_string();
    name.push(format!(".{}.sta.log", which));
    written.with_file_name(name)
}

/// File a result path stands for, as make names it: RUN/pdk/REL, RUN/platforms/REL or RUN/own/REL
pub fn name_from_result(result: &Path) -> String {
    let text = result.display().to_string();
    let text = text.strip_suffix(".result").unwrap_or(&text);
    for (marker, root) in [
        ("/pdk/", "$PDK_ROOT/"),
        ("/platforms/", "$FLOW_HOME/platforms/"),
        ("/own/", ""),
    ] {
        if let Some(found) = text.find(marker) {
            return format!("{}{}", root, &text[found + marker.len()..]);
        }
    }
    text.to_string()
}

/// Family of the project's own libraries
pub const OWN_FAMILY: &str = "project libraries";

/// Name as a report shows it, with $PDK_ROOT or $FLOW_HOME in place of their values
pub fn shown_name(path: &Path) -> String {
    let text = path.display().to_string();
    for variable in ["FLOW_HOME", "PDK_ROOT"] {
        let Ok(value) = std::env::var(variable) else {
            continue;
        };
        let value = value.trim_end_matches('/');
        if value.is_empty() {
            continue;
        }
        if let Some(rest) = text
            .strip_prefix(value)
            .filter(|rest| rest.starts_with('/'))
        {
            return format!("${}{}", variable, rest);
        }
    }
    text
}

/// Family of a file: the kit library folder under $PDK_ROOT (`libs.ref/NAME`, or the
/// top folder) or the platform under $FLOW_HOME/platforms
pub fn family(shown: &str) -> String {
    let parts: Vec<&str> = shown.split('/').collect();
    match parts.as_slice() {
        ["$FLOW_HOME", "platforms", platform, _, ..] => format!("{} platform", platform),
        ["$PDK_ROOT", rest @ ..] => match rest.iter().position(|part| *part == "libs.ref") {
            Some(found) if found + 2 < rest.len() => rest[found + 1].to_string(),
            _ if rest.len() > 1 => rest[0].to_string(),
            _ => "other".to_string(),
        },
        _ => "other".to_string(),
    }
}

/// Failure that a family is known for
#[derive(Debug, Clone, PartialEq)]
pub struct KnownMiss {
    pub family: String,
    pub message: String,
}

/// Read `FAMILY  MESSAGE` lines; `#` starts a comment and a family with spaces is quoted
pub fn read_known(text: &str, file: &str) -> Result<Vec<KnownMiss>, String> {
    let mut known = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (family, rest) = if let Some(quoted) = line.strip_prefix('"') {
            match quoted.split_once('"') {
                Some((family, rest)) => (family, rest),
                None => {
                    return Err(format!(
                        "{}:{}: the family's quote is not closed",
                        file,
                        number + 1
                    ))
                }
            }
        } else {
            line.split_once(char::is_whitespace).unwrap_or((line, ""))
        };
        let message = rest.trim();
        if family.is_empty() || message.is_empty() {
            return Err(format!(
                "{}:{}: expected a family and the start of its failure",
                file,
                number + 1
            ));
        }
        known.push(KnownMiss {
            family: family.to_string(),
            message: message.to_string(),
        });
    }
    Ok(known)
}

fn known_miss<'a>(result: &FileResult, known: &'a [KnownMiss]) -> Option<&'a KnownMiss> {
    let key = result.failure_key()?;
    known
        .iter()
        .find(|miss| miss.family == result.family && key.starts_with(&miss.message))
}

/// Result of one expected file, or why there is none
pub struct Entry {
    pub name: String,
    pub result: Result<FileResult, String>,
}

/// Context that the report prints around the table
#[derive(Default)]
pub struct Run {
    pub command: String,
    pub found: Option<usize>,
    pub excluded: usize,
    pub jobs: Option<usize>,
    pub wall: Option<f64>,
    pub split_merge: Option<String>,
}

/// Report and the lines to print, with whether every failure is a known miss
pub struct Report {
    pub markdown: String,
    pub summary: Vec<String>,
    pub passed: bool,
}

#[derive(Default)]
struct Tally {
    files: usize,
    read: usize,
    lenient: usize,
    equal: usize,
    sta_same: usize,
    known: usize,
    failed: usize,
    megabytes: f64,
    seconds: f64,
}

pub fn report(entries: &[Entry], known: &[KnownMiss], run: &Run) -> Report {
    let mut families: BTreeMap<String, Tally> = BTreeMap::new();
    let mut total = Tally::default();
    let mut failures = Vec::new();
    let mut misses = Vec::new();
    let mut summary = Vec::new();
    let mut seen_known = vec![false; known.len()];

    // Count each file
    for entry in entries {
        let family_name = match &entry.result {
            Ok(result) => result.family.clone(),
            Err(_) => family(&entry.name),
        };
        let tally = families.entry(family_name.clone()).or_default();
        let mut counts = |update: &dyn Fn(&mut Tally)| {
            update(tally);
            update(&mut total);
        };
        counts(&|tally| tally.files += 1);
        let result = match &entry.result {
            Ok(result) => result,
            Err(error) => {
                counts(&|tally| tally.failed += 1);
                failures.push((
                    entry.name.clone(),
                    format!("no result: {}", error),
                    String::new(),
                ));
                continue;
            }
        };
        let megabytes = result.bytes as f64 / 1e6;
        let seconds = result.seconds + result.sta_seconds;
        counts(&|tally| {
            tally.megabytes += megabytes;
            tally.seconds += seconds;
        });
        if result.error.is_none() {
            counts(&|tally| tally.read += 1);
        }
        if result.line_ends > 0 {
            counts(&|tally| tally.lenient += 1);
        }
        if result.trees_equal() {
            counts(&|tally| tally.equal += 1);
        }
        if result.sta_same() {
            counts(&|tally| tally.sta_same += 1);
        }
        if result.passed() {
            continue;
        }
        let failure = result.failure().unwrap_or_default();
        let sta_view = match (&result.sta_original, &result.sta_first) {
            (Some(0), _) => "no message".to_string(),
            (Some(1), Some(first)) => format!("1 message: {}", first),
            (Some(count), Some(first)) => format!("{} messages, the first {}", count, first),
            _ => result.sta_error.clone().unwrap_or_default(),
        };
        match known_miss(result, known) {
            Some(miss) => {
                if let Some(index) = known.iter().position(|candidate| candidate == miss) {
                    seen_known[index] = true;
                }
                counts(&|tally| tally.known += 1);
                misses.push((result.file.clone(), failure, sta_view));
            }
            None => {
                counts(&|tally| tally.failed += 1);
                failures.push((result.file.clone(), failure, sta_view));
            }
        }
    }

    // Write the report
    let mut out = String::new();
    let _ = writeln!(out, "# Liberty round trip\n");
    let _ = writeln!(
        out,
        "You get this report from `{}`. Each file is parsed, written to a copy, and the copy is parsed again. The two trees must be equal, comments being the only loss. OpenSTA then reads the original and the copy, and its messages must be the same once file names and line numbers are taken out, because a rewrite moves every line. On a project library OpenSTA must report nothing at all.\n",
        run.command
    );
    let _ = writeln!(
        out,
        "Files are read in lenient mode, in which a line end may stand for the `;` that ends an attribute, as OpenSTA's reader allows. The column of line ends counts the files that needed it. In strict mode, the default of every other command, those files fail with the place of the first missing `;`. MB is the size on disk, compressed for `.gz` files, and job s sums the time of each file's job, its OpenSTA reads included.\n"
    );
    if let Some(found) = run.found {
        let _ = writeln!(
            out,
            "`find -L` found {} files named `*.lib` or `*.lib.gz`. {} of them are SPICE model libraries under `libs.tech/` or the Cadence library list `cds.lib`, which are not Liberty, so {} files were checked.\n",
            found,
            run.excluded,
            found.saturating_sub(run.excluded)
        );
    }
    let mut figures = Vec::new();
    if let Some(jobs) = run.jobs {
        figures.push(format!("{} jobs", jobs));
    }
    if let Some(wall) = run.wall {
        figures.push(format!("{:.0} s of wall time", wall));
    }
    if !figures.is_empty() {
        let _ = writeln!(
            out,
            "The run used {} on this machine.\n",
            figures.join(" and ")
        );
    }
    let _ = writeln!(
        out,
        "| family | files | MB | parsed | line ends as `;` | trees equal | OpenSTA same | known misses | failed | job s |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
    let row = |name: &str, tally: &Tally| {
        format!(
            "| {} | {} | {:.1} | {} | {} | {} | {} | {} | {} | {:.0} |",
            name,
            tally.files,
            tally.megabytes,
            tally.read,
            tally.lenient,
            tally.equal,
            tally.sta_same,
            tally.known,
            tally.failed,
            tally.seconds
        )
    };
    for (name, tally) in &families {
        let _ = writeln!(out, "{}", row(name, tally));
    }
    let _ = writeln!(out, "{}", row("all", &total));
    let _ = writeln!(out);

    let list = |out: &mut String, title: &str, rows: &[(String, String, String)]| {
        let _ = writeln!(out, "## {}\n", title);
        if rows.is_empty() {
            let _ = writeln!(out, "None.\n");
            return;
        }
        let _ = writeln!(
            out,
            "| file | first error or difference | OpenSTA on the original |"
        );
        let _ = writeln!(out, "|---|---|---|");
        for (file, failure, sta_view) in rows {
            let _ = writeln!(
                out,
                "| `{}` | {} | {} |",
                file,
                cell(failure),
                cell(sta_view)
            );
        }
        let _ = writeln!(out);
    };
    list(&mut out, "Failures", &failures);
    list(&mut out, "Known misses", &misses);
    if !known.is_empty() {
        let _ = writeln!(
            out,
            "The known misses are listed in `config/roundtrip_known.txt`:\n"
        );
        let _ = writeln!(out, "| family | failure starts with | seen in this run |");
        let _ = writeln!(out, "|---|---|---|");
        for (miss, seen) in known.iter().zip(&seen_known) {
            let _ = writeln!(
                out,
                "| {} | {} | {} |",
                miss.family,
                cell(&miss.message),
                if *seen { "yes" } else { "no" }
            );
        }
        let _ = writeln!(out);
    }
    if let Some(split_merge) = &run.split_merge {
        let text = split_merge.trim();
        let text = text
            .strip_prefix("PASS.")
            .or_else(|| text.strip_prefix("FAIL."))
            .unwrap_or(text)
            .trim();
        let _ = writeln!(out, "## Split and merge\n\n{}\n", text);
    }

    // Judge the split and merge check
    let split_merge_passed = match &run.split_merge {
        Some(text) => text.trim_start().starts_with("PASS"),
        None => true,
    };

    // Summarise for the terminal
    summary.push(format!(
        "round trip: {} files, {} parsed, {} trees equal, {} OpenSTA same, {} known misses, {} failed",
        total.files, total.read, total.equal, total.sta_same, total.known, total.failed
    ));
    for (file, failure, _) in &misses {
        summary.push(format!("miss {}: {}", file, failure));
    }
    for (file, failure, _) in &failures {
        summary.push(format!("FAIL {}: {}", file, failure));
    }
    if !split_merge_passed {
        summary.push(format!(
            "FAIL split and merge: {}",
            run.split_merge.as_deref().unwrap_or("").trim()
        ));
    }
    for (miss, seen) in known.iter().zip(&seen_known) {
        if !seen {
            summary.push(format!(
                "note: known miss of {} ({}) was not seen in this run",
                miss.family, miss.message
            ));
        }
    }
    Report {
        markdown: out,
        summary,
        passed: failures.is_empty() && !entries.is_empty() && split_merge_passed,
    }
}

/// Text safe inside a table cell
fn cell(text: &str) -> String {
    text.replace('|', "\\|").replace('\n', " ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_families() {
        eprintln!("check families come from the kit folder or the platform");
        for (shown, name) in [
            (
                "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/a.lib",
                "sky130_fd_sc_hd",
            ),
            (
                "$PDK_ROOT/sky130_fd_sc_hdll/nldm/a.lib.gz",
                "sky130_fd_sc_hdll",
            ),
            (
                "$FLOW_HOME/platforms/asap7/lib/NLDM/a.lib.gz",
                "asap7 platform",
            ),
            ("$PDK_ROOT/a.lib", "other"),
            ("tests/cases/liberty/small.lib", "other"),
        ] {
            assert_eq!(family(shown), name, "{}", shown);
        }
    }

    #[test]
    fn names_missing_results() {
        eprintln!("check a result path gives back the name of its file");
        for (result, name) in [
            (
                "build/roundtrip/pdk/sky130A/libs.ref/x/lib/a.lib.result",
                "$PDK_ROOT/sky130A/libs.ref/x/lib/a.lib",
            ),
            (
                "build/roundtrip-ci/platforms/asap7/lib/NLDM/b.lib.gz.result",
                "$FLOW_HOME/platforms/asap7/lib/NLDM/b.lib.gz",
            ),
            (
                "build/roundtrip/own/doc/samples/c.lib.result",
                "doc/samples/c.lib",
            ),
            ("elsewhere/d.result", "elsewhere/d"),
        ] {
            assert_eq!(name_from_result(Path::new(result)), name);
        }
    }

    #[test]
    fn reads_known_misses() {
        eprintln!("check the known-miss list and its garbled lines");
        let known = read_known("# comment\n\nsky130_fd_io  expected an attribute or group, found '*'\n\"asap7 platform\" missing ';'\n", "k.txt").unwrap();
        assert_eq!(known.len(), 2);
        assert_eq!(known[1].family, "asap7 platform");
        assert_eq!(known[1].message, "missing ';'");
        assert_eq!(
            read_known("sky130_fd_io\n", "k.txt").unwrap_err(),
            "k.txt:1: expected a family and the start of its failure"
        );
        assert_eq!(
            read_known("\"open  x\n", "k.txt").unwrap_err(),
            "k.txt:1: the family's quote is not closed"
        );
    }

    fn passing(file: &str) -> FileResult {
        FileResult {
            file: file.to_string(),
            family: family(file),
            sta_original: Some(1),
            sta_written: Some(1),
            sta_first: Some("Warning 1171: FILE line N, default_fanout_load is 0.0.".to_string()),
            ..FileResult::default()
        }
    }

    #[test]
    fn judges_results() {
        eprintln!("check a passing result, a known miss, a failure and a missing result");
        let good = passing("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/a.lib");
        assert!(good.passed());
        let mut star = passing("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/b.lib");
        star.error =
            Some("line 18, column 2: expected an attribute or group, found '*'".to_string());
        star.error_message = Some("expected an attribute or group, found '*'".to_string());
        star.sta_written = None;
        let mut differs = passing("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/c.lib");
        differs.sta_difference =
            Some("message 1 is 'a' for the original and nothing for the copy".to_string());
        let mut own = passing("build/sample/lib/tt/lastcorner__tt.lib");
        own.own = true;
        let mut unread = passing("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/d.lib");
        unread.sta_original = None;
        unread.sta_written = None;
        assert!(!unread.passed());
        assert_eq!(unread.failure().unwrap(), "OpenSTA was not run");

        let known = read_known(
            "sky130_fd_io expected an attribute or group, found '*'\nsg13g2_io missing ';'\n",
            "k",
        )
        .unwrap();
        let entries = vec![
            Entry {
                name: good.file.clone(),
                result: Ok(good),
            },
            Entry {
                name: star.file.clone(),
                result: Ok(star),
            },
            Entry {
                name: differs.file.clone(),
                result: Ok(differs),
            },
            Entry {
                name: own.file.clone(),
                result: Ok(own),
            },
            Entry {
                name: "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/e.lib".into(),
                result: Err("the job stopped".into()),
            },
        ];
        let report = report(
            &entries,
            &known,
            &Run {
                command: "make roundtrip".into(),
                ..Run::default()
            },
        );
        for line in &report.summary {
            eprintln!("  {}", line);
        }
        assert!(!report.passed);
        assert_eq!(report.summary[0], "round trip: 5 files, 3 parsed, 3 trees equal, 1 OpenSTA same, 1 known misses, 3 failed");
        assert!(report.summary[1]
            .starts_with("miss $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/b.lib: does not parse"));
        assert!(report.summary.iter().any(|line| line.starts_with("FAIL build/sample/lib/tt/lastcorner__tt.lib: OpenSTA reports 1 message(s) on a project library")));
        assert!(report
            .summary
            .iter()
            .any(|line| line.ends_with("e.lib: no result: the job stopped")));
        assert!(report
            .summary
            .last()
            .unwrap()
            .starts_with("note: known miss of sg13g2_io"));
        assert!(report.markdown.contains("| sky130_fd_sc_hd | 3 |"));

        eprintln!("check a run of nothing does not pass");
        assert!(!super::report(&[], &known, &Run::default()).passed);
    }

    #[test]
    fn refuses_to_replace_the_original() {
        eprintln!("check a copy named like its original fails and leaves it alone");
        let folder =
            std::env::temp_dir().join(format!("lastcorner-replace-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let source = folder.join("a.lib");
        fs::write(&source, "library (a) {\n  b : 1 ;\n}\n").unwrap();
        let check = Check {
            source: source.clone(),
            shown: "a.lib".to_string(),
            written: folder.join(".").join("a.lib"),
            mode: Mode::Strict,
            own: false,
            sta: StaRun {
                program: "sta".to_string(),
                script: PathBuf::from("tcl/read_liberty.tcl"),
                limit: std::time::Duration::from_secs(1),
            },
            keep_written: false,
        };
        let result = check.run();
        assert!(
            result
                .failure()
                .unwrap()
                .ends_with("would replace the original"),
            "{:?}",
            result.failure()
        );
        assert_eq!(
            fs::read_to_string(&source).unwrap(),
            "library (a) {\n  b : 1 ;\n}\n"
        );
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn result_files_round_trip() {
        eprintln!("check a result file reads back, and a garbled one fails");
        let folder = std::env::temp_dir().join(format!("lastcorner-result-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("a.result");
        let result = passing("$PDK_ROOT/x/libs.ref/y/lib/a.lib");
        result.write(&path).unwrap();
        assert_eq!(FileResult::read(&path).unwrap(), result);
        fs::write(&path, "file = \n").unwrap();
        assert!(FileResult::read(&path)
            .unwrap_err()
            .starts_with(&path.display().to_string()));
        assert!(FileResult::read(&folder.join("missing.result")).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
