//! OpenSTA messages on reading a Liberty file

use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::thread;
use std::time::{Duration, Instant};

/// Last line of tcl/read_liberty.tcl, printed once reading has ended
pub const FINISHED: &str = "read_liberty: finished";

/// OpenSTA script that reads one Liberty file, below the top of the sources
pub const SCRIPT: &str = "tcl/read_liberty.tcl";

/// Folders searched for the script, from the executable's own upwards
const EXECUTABLE_LEVELS: usize = 3;

/// Places of the script: the sources the binary was built from, then the folder of the
/// executable and the folders above it (target/release sits two below the sources)
pub fn script_places() -> Vec<PathBuf> {
    let mut places = vec![Path::new(env!("CARGO_MANIFEST_DIR")).join(SCRIPT)];
    if let Ok(executable) = std::env::current_exe() {
        for folder in executable.ancestors().skip(1).take(EXECUTABLE_LEVELS) {
            places.push(folder.join(SCRIPT));
        }
    }
    places
}

/// The script given, which must be a file, or the first place that holds it
pub fn find_script(given: Option<&Path>, places: &[PathBuf]) -> Result<PathBuf, String> {
    if let Some(path) = given {
        return if path.is_file() {
            Ok(path.to_path_buf())
        } else {
            Err(format!("OpenSTA script {} (--sta-script) is missing", path.display()))
        };
    }
    if let Some(found) = places.iter().find(|place| place.is_file()) {
        return Ok(found.clone());
    }
    let looked: Vec<String> = places.iter().map(|place| place.display().to_string()).collect();
    Err(format!(
        "OpenSTA script {} is missing; looked for {}; give it with --sta-script",
        SCRIPT,
        looked.join(", ")
    ))
}

/// How to run OpenSTA on one file
#[derive(Debug, Clone)]
pub struct StaRun {
    pub program: String,
    pub script: PathBuf,
    pub limit: Duration,
}

/// Messages OpenSTA prints while it reads one Liberty file, with the file name and line
/// numbers taken out. The log is kept beside `log` for a look afterwards.
pub fn messages(run: &StaRun, liberty: &Path, log: &Path) -> Result<Vec<String>, String> {
    if !run.script.is_file() {
        return Err(format!(
            "OpenSTA script {} is missing",
            run.script.display()
        ));
    }

    // Start OpenSTA with both streams in one log
    let output = File::create(log).map_err(|error| format!("{}: {}", log.display(), error))?;
    let errors = output
        .try_clone()
        .map_err(|error| format!("{}: {}", log.display(), error))?;
    let mut child = Command::new(&run.program)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&run.script)
        .env("LIBERTY", liberty)
        .stdin(Stdio::null())
        .stdout(output)
        .stderr(errors)
        .spawn()
        .map_err(|error| format!("cannot start {}: {}", run.program, error))?;

    // Wait within the limit
    let start = Instant::now();
    let status = loop {
        match child.try_wait() {
            Ok(Some(status)) => break status,
            Ok(None) if start.elapsed() > run.limit => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(format!(
                    "OpenSTA did not finish reading {} within {} s",
                    liberty.display(),
                    run.limit.as_secs()
                ));
            }
            Ok(None) => thread::sleep(Duration::from_millis(20)),
            Err(error) => return Err(format!("waiting for {}: {}", run.program, error)),
        }
    };
    let text = fs::read_to_string(log).map_err(|error| format!("{}: {}", log.display(), error))?;
    if !status.success() {
        return Err(format!(
            "OpenSTA exited with {} on {}: {}",
            status,
            liberty.display(),
            last_lines(&text)
        ));
    }
    log_messages(&text, &liberty.display().to_string())
}

/// Messages of a log, which must end with the finish line.
///
/// Line numbers move when the writer drops comments and sets its own layout, and the
/// copy has another name, so both are taken out before two logs are compared.
pub fn log_messages(text: &str, liberty: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = text
        .lines()
        .filter(|line| !line.trim().is_empty())
        .collect();
    let Some(finish) = lines.iter().position(|line| line.trim() == FINISHED) else {
        return Err(format!(
            "OpenSTA stopped before the end of its script: {}",
            last_lines(text)
        ));
    };
    if finish + 1 != lines.len() {
        return Err(format!(
            "OpenSTA printed after the end of its script: {}",
            lines[finish + 1]
        ));
    }
    Ok(lines[..finish]
        .iter()
        .map(|line| normalize(line, liberty))
        .collect())
}

/// Message without the file name and line numbers
pub fn normalize(message: &str, liberty: &str) -> String {
    let named = if liberty.is_empty() {
        message.to_string()
    } else {
        message.replace(liberty, "FILE")
    };
    let mut out = String::with_capacity(named.len());
    let mut rest = named.as_str();
    while let Some(found) = rest.find("line ") {
        let after = &rest[found + 5..];
        let word_start = found == 0
            || !rest[..found]
                .chars()
                .next_back()
                .is_some_and(|character| character.is_alphanumeric() || character == '_');
        let digits = after.bytes().take_while(u8::is_ascii_digit).count();
        out.push_str(&rest[..found + 5]);
        if word_start && digits > 0 {
            out.push('N');
            rest = &after[digits..];
        } else {
            rest = after;
        }
    }
    out.push_str(rest);
    out.trim_end().to_string()
}

/// First message that differs between two reads, or None when they agree
pub fn compare(original: &[String], written: &[String]) -> Option<String> {
    for position in 0..original.len().max(written.len()) {
        let left = original.get(position);
        let right = written.get(position);
        if left != right {
            let show = |message: Option<&String>| match message {
                Some(text) => format!("'{}'", text),
                None => "nothing".to_string(),
            };
            return Some(format!(
                "message {} is {} for the original and {} for the copy",
                position + 1,
                show(left),
                show(right)
            ));
        }
    }
    None
}

fn last_lines(text: &str) -> String {
    let lines: Vec<&str> = text
        .lines()
        .filter(|line| !line.trim().is_empty())
        .collect();
    if lines.is_empty() {
        return "no output".to_string();
    }
    lines[lines.len().saturating_sub(3)..].join(" | ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn takes_out_names_and_lines() {
        eprintln!("check file names and line numbers are taken out");
        let message = "Warning 1171: /kit/a.lib line 43, default_fanout_load is 0.0.";
        assert_eq!(
            normalize(message, "/kit/a.lib"),
            "Warning 1171: FILE line N, default_fanout_load is 0.0."
        );
        assert_eq!(
            normalize("pipeline 7 and line 12", ""),
            "pipeline 7 and line N"
        );
        assert_eq!(normalize("line x", ""), "line x");
    }

    #[test]
    fn reads_logs() {
        eprintln!("check a finished log gives its messages");
        let log = format!("Warning 1: /a.lib line 4, odd.\n\n{}\n", FINISHED);
        assert_eq!(
            log_messages(&log, "/a.lib").unwrap(),
            vec!["Warning 1: FILE line N, odd."]
        );
        assert_eq!(
            log_messages(&format!("{}\n", FINISHED), "/a.lib").unwrap(),
            Vec::<String>::new()
        );

        eprintln!("check a log without the finish line fails");
        let error = log_messages("Warning 1: /a.lib line 4, odd.\n", "/a.lib").unwrap_err();
        assert!(
            error.starts_with("OpenSTA stopped before the end of its script"),
            "{}",
            error
        );
        let error = log_messages("", "/a.lib").unwrap_err();
        assert!(error.ends_with("no output"), "{}", error);

        eprintln!("check text after the finish line fails");
        let error = log_messages(&format!("{}\nError: late\n", FINISHED), "/a.lib").unwrap_err();
        assert!(
            error.starts_with("OpenSTA printed after the end"),
            "{}",
            error
        );
    }

    #[test]
    fn compares_messages() {
        eprintln!("check the first differing message is named");
        let one = vec!["a".to_string(), "b".to_string()];
        let two = vec!["a".to_string()];
        assert_eq!(compare(&one, &one), None);
        assert_eq!(
            compare(&one, &two).unwrap(),
            "message 2 is 'b' for the original and nothing for the copy"
        );
    }

    #[test]
    fn missing_program_or_script_fails() {
        eprintln!("check a missing OpenSTA or script fails");
        let folder = std::env::temp_dir().join(format!("lastcorner-sta-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let script = folder.join("read.tcl");
        fs::write(&script, "puts x\n").unwrap();
        let run = StaRun {
            program: "lastcorner-no-such-program".to_string(),
            script: script.clone(),
            limit: Duration::from_secs(5),
        };
        let error = messages(&run, Path::new("a.lib"), &folder.join("log")).unwrap_err();
        assert!(
            error.starts_with("cannot start lastcorner-no-such-program"),
            "{}",
            error
        );
        let run = StaRun {
            script: folder.join("missing.tcl"),
            ..run
        };
        let error = messages(&run, Path::new("a.lib"), &folder.join("log")).unwrap_err();
        assert!(error.ends_with("missing.tcl is missing"), "{}", error);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn finds_the_script_or_names_every_place() {
        let folder = std::env::temp_dir().join(format!("lastcorner-sta-places-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(folder.join("second/tcl")).unwrap();
        let places = vec![folder.join("first").join(SCRIPT), folder.join("second").join(SCRIPT)];

        eprintln!("check the sources hold the script this binary was built from");
        let built = script_places();
        assert_eq!(built[0], Path::new(env!("CARGO_MANIFEST_DIR")).join(SCRIPT));
        assert!(built[0].is_file());
        assert_eq!(find_script(None, &built).unwrap(), built[0]);

        eprintln!("check a missing script names every place looked in, in order");
        let error = find_script(None, &places).unwrap_err();
        eprintln!("  {error}");
        let first = error.find(&places[0].display().to_string()).expect("the first place is named");
        let second = error.find(&places[1].display().to_string()).expect("the second place is named");
        assert!(first < second, "{error}");
        assert!(error.contains("--sta-script"), "{error}");

        eprintln!("check the first place that holds the script is taken");
        fs::write(&places[1], "puts x\n").unwrap();
        assert_eq!(find_script(None, &places).unwrap(), places[1]);

        eprintln!("check a script given is taken, and a missing one fails without a search");
        assert_eq!(find_script(Some(&places[1]), &[]).unwrap(), places[1]);
        let error = find_script(Some(&places[0]), &places).unwrap_err();
        assert_eq!(error, format!("OpenSTA script {} (--sta-script) is missing", places[0].display()));
        fs::remove_dir_all(&folder).unwrap();
    }

    fn fake(folder: &Path, name: &str, body: &str) -> String {
        use std::os::unix::fs::PermissionsExt;
        let path = folder.join(name);
        fs::write(&path, format!("#!/bin/sh\n{}\n", body)).unwrap();
        fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
        path.display().to_string()
    }

    #[test]
    fn limits_and_exit_status() {
        let folder =
            std::env::temp_dir().join(format!("lastcorner-sta-fake-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let script = folder.join("read.tcl");
        fs::write(&script, "puts x\n").unwrap();
        let run = |program: String, seconds: u64| StaRun {
            program,
            script: script.clone(),
            limit: Duration::from_secs(seconds),
        };

        eprintln!("check a reader that finishes just within the time limit gives its messages");
        let program = fake(
            &folder,
            "good",
            &format!(
                "sleep 0.6; echo \"Warning 9: $LIBERTY line 3, odd.\"; echo '{}'",
                FINISHED
            ),
        );
        let found = messages(&run(program, 1), Path::new("/x/a.lib"), &folder.join("log")).unwrap();
        assert_eq!(found, vec!["Warning 9: FILE line N, odd."]);

        eprintln!("check a reader just past the time limit fails");
        let program = fake(&folder, "slow", &format!("sleep 1.4; echo '{}'", FINISHED));
        let start = Instant::now();
        let error =
            messages(&run(program, 1), Path::new("a.lib"), &folder.join("log")).unwrap_err();
        assert!(error.contains("within 1 s"), "{}", error);
        assert!(start.elapsed() < Duration::from_millis(1400));

        eprintln!("check a reader that exits with an error fails");
        let program = fake(&folder, "crash", &format!("echo '{}'; exit 3", FINISHED));
        let error =
            messages(&run(program, 5), Path::new("a.lib"), &folder.join("log")).unwrap_err();
        assert!(
            error.starts_with("OpenSTA exited with exit status: 3"),
            "{}",
            error
        );
        fs::remove_dir_all(&folder).unwrap();
    }
}
