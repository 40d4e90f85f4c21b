// OpenSTA runs of the timed path

use std::path::{Path, PathBuf};
use std::process::Command;

use serde::{Deserialize, Serialize};

use super::{parse_edge, INPUT, OUTPUT, RAMP_PS, TOP};

/// Last line of tcl/path.tcl
const FINISHED: &str = "path: finished";

/// One pin of a reported path
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    /// Instance pin, or a port
    pub pin: String,
    /// Cell of the instance, or `in` and `out` for ports
    pub cell: String,
    pub edge: String,
    /// Load of an output pin (pF)
    pub cap_pf: Option<f64>,
    pub slew_ns: f64,
    pub delay_ns: f64,
    pub time_ns: f64,
}

/// The path of one input edge at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Timed {
    pub corner: String,
    pub library: String,
    pub input: String,
    pub output: String,
    pub arrival_ns: f64,
    pub row: Vec<Row>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct TimedFile {
    pub netlist: String,
    pub timed: Vec<Timed>,
}

fn number(text: &str, at: &str) -> Result<f64, String> {
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{at}: {text:?} is not a number"))
}

/// Read one report_checks path: its rows and the data arrival time
fn parse_report(lines: &[(usize, &str)], log: &str) -> Result<(Vec<Row>, f64), String> {
    let dashes: Vec<usize> = lines.iter().enumerate().filter(|(_, (_, l))| l.starts_with("----")).map(|(k, _)| k).collect();
    let [first, second, ..] = dashes.as_slice() else {
        return Err(format!("{log}: a path report has no table between dashed lines"));
    };
    let mut rows = Vec::new();
    let mut arrival = None;
    for (number_of_line, line) in &lines[first + 1..*second] {
        let at = format!("{log}:{number_of_line}");
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if line.trim_end().ends_with("data arrival time") {
            if words.len() != 4 {
                return Err(format!("{at}: unread arrival line {line:?}"));
            }
            arrival = Some(number(words[0], &at)?);
            continue;
        }
        let Some(mark) = words.iter().position(|w| *w == "^" || *w == "v") else {
            return Err(format!("{at}: unread line {line:?}"));
        };
        let edge = if words[mark] == "^" { "rise" } else { "fall" };
        let figures: Vec<f64> = words[..mark].iter().map(|w| number(w, &at)).collect::<Result<_, _>>()?;
        let description = &words[mark + 1..];
        if description == ["input", "external", "delay"] {
            continue;
        }
        let (cap, slew, delay, time) = match (figures.as_slice(), description) {
            ([cap, slew, delay, time], [_, _]) => (Some(*cap), *slew, *delay, *time),
            ([slew, delay, time], [_, _]) => (None, *slew, *delay, *time),
            _ => return Err(format!("{at}: unread path row {line:?}")),
        };
        let cell = description[1]
            .strip_prefix('(')
            .and_then(|c| c.strip_suffix(')'))
            .ok_or_else(|| format!("{at}: the cell {:?} is not in parentheses", description[1]))?;
        rows.push(Row {
            pin: description[0].to_string(),
            cell: cell.to_string(),
            edge: edge.to_string(),
            cap_pf: cap,
            slew_ns: slew,
            delay_ns: delay,
            time_ns: time,
        });
    }
    let arrival = arrival.ok_or_else(|| format!("{log}: a path report has no data arrival time"))?;
    Ok((rows, arrival))
}

/// Both input edges from the output of tcl/path.tcl
pub fn parse(text: &str, log: &str, corner: &str, library: &str) -> Result<Vec<Timed>, String> {
    let numbered: Vec<(usize, &str)> = text.lines().enumerate().map(|(k, l)| (k + 1, l)).collect();
    if !numbered.iter().any(|(_, l)| l.trim() == FINISHED) {
        return Err(format!("{log}: OpenSTA stopped before the end of tcl/path.tcl (no {FINISHED:?} line)"));
    }
    let marks: Vec<(usize, &str)> = numbered
        .iter()
        .enumerate()
        .filter_map(|(k, (_, l))| l.trim().strip_prefix("path: ").map(|edge| (k, edge)))
        .collect();
    let mut timed = Vec::new();
    for (index, (start, edge)) in marks.iter().enumerate() {
        if *edge == "finished" {
            break;
        }
        parse_edge(edge).map_err(|e| format!("{log}:{}: {e}", numbered[*start].0))?;
        let end = marks.get(index + 1).map(|(k, _)| *k).unwrap_or(numbered.len());
        let block = &numbered[start + 1..end];
        if block.iter().any(|(_, l)| l.contains("No paths found")) {
            return Err(format!("{log}:{}: OpenSTA found no path for a {edge} input", numbered[*start].0));
        }
        let (rows, arrival) = parse_report(block, log)?;
        let first = rows.first().ok_or_else(|| format!("{log}: the {edge} path has no row"))?;
        let last = rows.last().expect("a first row");
        if first.pin != INPUT || last.pin != OUTPUT {
            return Err(format!("{log}: the {edge} path runs from {} to {}, not from {INPUT} to {OUTPUT}", first.pin, last.pin));
        }
        if first.edge != *edge {
            return Err(format!("{log}: the {edge} report starts with a {} edge at {INPUT}", first.edge));
        }
        if (last.time_ns - arrival).abs() > 1e-6 {
            return Err(format!("{log}: the {edge} path ends at {} ns and arrives at {arrival} ns", last.time_ns));
        }
        timed.push(Timed {
            corner: corner.to_string(),
            library: library.to_string(),
            input: edge.to_string(),
            output: last.edge.clone(),
            arrival_ns: arrival,
            row: rows,
        });
    }
    for edge in ["rise", "fall"] {
        if timed.iter().filter(|t| t.input == edge).count() != 1 {
            return Err(format!("{log}: the output holds {} reports of a {edge} input, not one", timed.iter().filter(|t| t.input == edge).count()));
        }
    }
    Ok(timed)
}

pub struct Job {
    pub program: String,
    pub script: PathBuf,
    pub netlist: PathBuf,
    /// Corner and library, in order
    pub libraries: Vec<(String, PathBuf)>,
    /// Folder of the OpenSTA logs
    pub logs: PathBuf,
    pub out: PathBuf,
}

/// Library slew of the path input (ns), from the full swing of its ramp
pub fn input_slew_ns(ramp_per_slew: f64) -> f64 {
    RAMP_PS * 1e-3 / ramp_per_slew
}

/// Time the path on each library
pub fn time(job: &Job, input_slew: f64) -> Result<Vec<Timed>, String> {
    for path in [&job.script, &job.netlist] {
        if !path.is_file() {
            return Err(format!("path: {} is missing", path.display()));
        }
    }
    std::fs::create_dir_all(&job.logs).map_err(|e| format!("{}: {e}", job.logs.display()))?;
    let mut timed = Vec::new();
    for (corner, library) in &job.libraries {
        if !library.is_file() {
            return Err(format!("path: the library of {corner}, {}, is missing", library.display()));
        }
        let output = Command::new(&job.program)
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&job.script)
            .env("LIBERTY", library)
            .env("NETLIST", &job.netlist)
            .env("TOP", TOP)
            .env("INPUT_SLEW", format!("{input_slew}"))
            .output()
            .map_err(|e| format!("path: {} does not start: {e}", job.program))?;
        let log = job.logs.join(format!("{corner}.log"));
        let mut text = String::from_utf8_lossy(&output.stdout).to_string();
        text.push_str(&String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log, &text).map_err(|e| format!("{}: {e}", log.display()))?;
        let log_name = log.display().to_string();
        if !output.status.success() {
            return Err(format!("{log_name}: OpenSTA ended with {}", output.status));
        }
        if let Some(line) = text.lines().find(|l| l.starts_with("Error") || l.contains("] Error")) {
            return Err(format!("{log_name}: {line}"));
        }
        timed.extend(parse(&text, &log_name, corner, &library.display().to_string())?);
    }
    Ok(timed)
}

/// Time the path and write the timed file, or nothing
pub fn run(job: &Job, input_slew: f64) -> Result<String, String> {
    let timed = time(job, input_slew)?;
    let mut lines = Vec::new();
    for path in &timed {
        lines.push(format!("{} {} input: {:.2} ps in OpenSTA", path.corner, path.input, path.arrival_ns * 1e3));
    }
    let file = TimedFile { netlist: job.netlist.display().to_string(), timed };
    let text = format!(
        "# Written by lastcorner path sta from OpenSTA runs of tcl/path.tcl\n{}",
        toml::to_string(&file).map_err(|e| e.to_string())?
    );
    crate::files::write_text(&job.out, &text)?;
    Ok(lines.join("\n"))
}

/// Read a timed file
pub fn read(path: &Path) -> Result<Vec<Timed>, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
    let parsed: TimedFile = toml::from_str(&text).map_err(|e| format!("{file}: {e}"))?;
    if parsed.timed.is_empty() {
        return Err(format!("{file}: no timed path"));
    }
    for timed in &parsed.timed {
        parse_edge(&timed.input).and(parse_edge(&timed.output)).map_err(|e| format!("{file}: {} {e}", timed.corner))?;
        if !timed.arrival_ns.is_finite() || timed.arrival_ns <= 0.0 {
            return Err(format!("{file}: {} {} input arrives at {} ns", timed.corner, timed.input, timed.arrival_ns));
        }
    }
    Ok(parsed.timed)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = include_str!("../../tests/cases/path/opensta.tt_n40C_1v60.txt");

    fn parsed(text: &str) -> Result<Vec<Timed>, String> {
        parse(text, "opensta.log", "tt_n40C_1v60", "path.lib")
    }

    #[test]
    fn both_edges_are_read_with_every_pin() {
        eprintln!("read the OpenSTA output of tt_n40C_1v60");
        let timed = parsed(CASE).unwrap();
        assert_eq!(timed.len(), 2);
        let rise = &timed[0];
        assert_eq!((rise.input.as_str(), rise.output.as_str()), ("rise", "rise"));
        assert_eq!(rise.row.len(), 22);
        assert_eq!(rise.row[1].pin, "u1/A");
        assert_eq!(rise.row[2].cell, "sky130_fd_sc_hd__inv_1");
        assert_eq!(rise.row[2].edge, "fall");
        assert!(rise.row[2].cap_pf.is_some() && rise.row[1].cap_pf.is_none());
        let sum: f64 = rise.row.iter().map(|r| r.delay_ns).sum();
        assert!((sum - rise.arrival_ns).abs() < 1e-5, "{sum} against {}", rise.arrival_ns);
        assert_eq!(timed[1].input, "fall");
    }

    #[test]
    fn an_unread_line_in_a_path_fails() {
        let garbled = CASE.replacen("u5/X (sky130_fd_sc_hd__buf_1)", "u5/X sky130_fd_sc_hd__buf_1 extra", 1);
        let error = parsed(&garbled).unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("opensta.log:"), "{error}");
        let garbled = CASE.replacen("0.000000 ^ u1/A", "0.0x0000 ^ u1/A", 1);
        assert!(parsed(&garbled).unwrap_err().contains("is not a number"));
    }

    #[test]
    fn a_run_cut_short_or_missing_an_edge_fails() {
        let cut = CASE.replace(FINISHED, "");
        assert!(parsed(&cut).unwrap_err().contains("stopped before the end"));
        let fall = CASE.find("path: fall").unwrap();
        let only_rise = format!("{}{FINISHED}\n", &CASE[..fall]);
        let error = parsed(&only_rise).unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("0 reports of a fall input"), "{error}");
        let no_arrival = CASE.replacen("data arrival time", "data time", 1);
        assert!(parsed(&no_arrival).is_err());
        let none = CASE.replacen("Startpoint: path_in (input port)", "No paths found.", 1);
        assert!(parsed(&none).unwrap_err().contains("no path"));
    }

    #[test]
    fn an_arrival_unlike_the_last_row_fails() {
        let rise_end = CASE.find("data arrival time").unwrap();
        let line_start = CASE[..rise_end].rfind('\n').unwrap() + 1;
        let line = &CASE[line_start..rise_end];
        let value = line.split_whitespace().next().unwrap();
        let changed = format!("{}{}{}", &CASE[..line_start], line.replacen(value, "9.999999", 1), &CASE[rise_end..]);
        assert!(parsed(&changed).unwrap_err().contains("arrives at 9.999999"));
    }
}
