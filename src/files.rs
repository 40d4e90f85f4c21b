//! Output paths against input paths

use std::ffi::OsString;
use std::fs::{self, File};
use std::io::{self, Write};
use std::os::fd::AsFd;
use std::os::unix::fs::{FileTypeExt, MetadataExt, PermissionsExt};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;

/// Whether two paths name one file. Where both exist, device and inode decide, so hard and
/// symbolic links are caught. Otherwise the canonical folder and the file name decide.
pub fn same_file(first: &Path, second: &Path) -> bool {
    if let (Ok(first), Ok(second)) = (fs::metadata(first), fs::metadata(second)) {
        return first.dev() == second.dev() && first.ino() == second.ino();
    }
    match (resolved(first), resolved(second)) {
        (Some(first), Some(second)) => first == second,
        _ => false,
    }
}

/// Canonical path, or the canonical folder and the file name of a path that does not exist yet
fn resolved(path: &Path) -> Option<PathBuf> {
    if let Ok(canonical) = fs::canonicalize(path) {
        return Some(canonical);
    }
    let name = path.file_name()?;
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent,
        _ => Path::new("."),
    };
    Some(fs::canonicalize(folder).ok()?.join(name))
}

/// Refuse a command whose output would replace one of its inputs, or that names an output
/// no file can be written to, before any work is done
pub fn refuse_overwrite(outputs: &[&Path], inputs: &[&Path]) -> Result<(), String> {
    for output in outputs {
        refuse_special(output).map_err(|error| error.to_string())?;
        if let Some(input) = inputs.iter().find(|input| same_file(output, input)) {
            return Err(format!(
                "{} would overwrite the input {}, so nothing is written",
                output.display(),
                input.display()
            ));
        }
    }
    Ok(())
}

/// Links followed from an output path before it is refused
const LINK_HOPS: usize = 40;

/// Where an output goes once its links are followed
#[derive(Debug, Clone, PartialEq)]
pub enum Output {
    /// `-`, standard output
    Standard,
    /// A regular file, or a new name in a folder that exists
    File(PathBuf),
}

impl Output {
    /// Follow the links of an output path to the file it writes. A link is followed to its
    /// final target, also when that does not exist yet, so the link itself is kept. Anything
    /// other than a regular file (a folder, a device, a pipe, a socket, an open file under
    /// /proc) is refused with the path, because a rename would replace it.
    pub fn resolve(path: &Path) -> io::Result<Output> {
        if path.as_os_str() == "-" {
            return Ok(Output::Standard);
        }
        let refuse = |kind: io::ErrorKind, message: String| {
            Err(io::Error::new(kind, format!("{}: {message}", path.display())))
        };
        let mut current = path.to_path_buf();
        for hop in 0..LINK_HOPS {
            // Place the name in its canonical folder
            let Some(name) = current.file_name().map(|name| name.to_os_string()) else {
                return refuse(io::ErrorKind::InvalidInput, "names no file".to_string());
            };
            let folder = match current.parent() {
                Some(parent) if !parent.as_os_str().is_empty() => parent,
                _ => Path::new("."),
            };
            let folder = match fs::canonicalize(folder) {
                Ok(folder) => folder,
                Err(error) if hop > 0 => {
                    let message = format!("leads to {}, whose folder {} cannot be used: {error}", current.display(), folder.display());
                    return refuse(error.kind(), message);
                }
                Err(error) => return Err(named(path, error)),
            };
            current = folder.join(name);
            let leads = if hop > 0 { format!("leads to {}, which ", current.display()) } else { String::new() };

            // Refuse what a rename would break
            if current.starts_with("/proc") {
                return refuse(
                    io::ErrorKind::InvalidInput,
                    format!("{leads}is an open file of a process and is not replaced (give - for standard output)"),
                );
            }
            let meta = match fs::symlink_metadata(&current) {
                Ok(meta) => meta,
                Err(error) if error.kind() == io::ErrorKind::NotFound => return Ok(Output::File(current)),
                Err(error) => return Err(named(path, error)),
            };
            let kind = meta.file_type();
            if kind.is_symlink() {
                let target = fs::read_link(&current).map_err(|error| named(path, error))?;
                current = folder.join(target);
                continue;
            }
            if kind.is_file() {
                return Ok(Output::File(current));
            }
            let what = if kind.is_dir() {
                "a folder"
            } else if kind.is_char_device() {
                "a character device"
            } else if kind.is_block_device() {
                "a block device"
            } else if kind.is_fifo() {
                "a named pipe"
            } else if kind.is_socket() {
                "a socket"
            } else {
                "no regular file"
            };
            let error = if kind.is_dir() { io::ErrorKind::IsADirectory } else { io::ErrorKind::InvalidInput };
            return refuse(error, format!("{leads}is {what}, not a regular file, and is not replaced"));
        }
        refuse(io::ErrorKind::InvalidInput, format!("more than {LINK_HOPS} links to follow"))
    }
}

/// Refuse an output path that no file can be written to, and allow a new name
pub fn refuse_special(path: &Path) -> io::Result<()> {
    match Output::resolve(path) {
        Err(error) if error.kind() == io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error),
        Ok(_) => Ok(()),
    }
}

fn named(path: &Path, error: io::Error) -> io::Error {
    io::Error::new(error.kind(), format!("{}: {error}", path.display()))
}

/// An output written in full and not yet put in place
pub struct Staged {
    shown: PathBuf,
    place: Option<Place>,
}

enum Place {
    Standard(Vec<u8>),
    File { temporary: PathBuf, target: PathBuf },
}

/// Count of temporary files of this process, so two outputs of one target never share one
static TEMPORARIES: AtomicUsize = AtomicUsize::new(0);

/// Write an output in full to a temporary file beside its final target, flushed to disk, or
/// to memory for `-`. Nothing is replaced until the staged output is committed, and a
/// staged output dropped uncommitted removes its temporary file.
pub fn stage<F>(path: &Path, write: F) -> io::Result<Staged>
where
    F: FnOnce(&mut dyn Write) -> io::Result<()>,
{
    let target = match Output::resolve(path)? {
        Output::Standard => {
            let mut buffer = Vec::new();
            write(&mut buffer).map_err(|error| named(path, error))?;
            return Ok(Staged { shown: path.to_path_buf(), place: Some(Place::Standard(buffer)) });
        }
        Output::File(target) => target,
    };

    // Name the temporary file beside the final target
    let name = target.file_name().unwrap_or_default().to_string_lossy();
    let count = TEMPORARIES.fetch_add(1, Ordering::Relaxed);
    let temporary = target.with_file_name(format!(".{name}.{}.{count}.tmp", std::process::id()));
    let staged = Staged {
        shown: path.to_path_buf(),
        place: Some(Place::File { temporary: temporary.clone(), target: target.clone() }),
    };

    // Write, keep the old file's mode, flush to disk
    let written = (|| {
        let file = File::create(&temporary)?;
        let mut buffered = io::BufWriter::with_capacity(1 << 20, file);
        write(&mut buffered)?;
        let file = buffered.into_inner().map_err(|error| error.into_error())?;
        if let Ok(meta) = fs::metadata(&target) {
            file.set_permissions(fs::Permissions::from_mode(meta.permissions().mode()))?;
        }
        file.sync_all()
    })();
    written.map_err(|error| named(path, error))?;
    Ok(staged)
}

impl Staged {
    /// Final target, or None for standard output
    pub fn target(&self) -> Option<&Path> {
        match &self.place {
            Some(Place::File { target, .. }) => Some(target),
            _ => None,
        }
    }

    /// Rename the temporary file over the target, or print the text for `-`
    pub fn commit(mut self) -> io::Result<()> {
        match self.place.take() {
            Some(Place::Standard(buffer)) => write_standard(&buffer).map_err(|error| named(&self.shown, error)),
            Some(Place::File { temporary, target }) => fs::rename(&temporary, &target).map_err(|error| {
                let _ = fs::remove_file(&temporary);
                named(&self.shown, error)
            }),
            None => Ok(()),
        }
    }
}

impl Drop for Staged {
    fn drop(&mut self) {
        if let Some(Place::File { temporary, .. }) = &self.place {
            let _ = fs::remove_file(temporary);
        }
    }
}

/// Write an output through a temporary file and rename it into place, or print it for `-`
pub fn write_output<F>(path: &Path, write: F) -> io::Result<()>
where
    F: FnOnce(&mut dyn Write) -> io::Result<()>,
{
    stage(path, write)?.commit()
}

/// Write a text output, making its folder first
pub fn write_text(path: &Path, text: &str) -> Result<(), String> {
    if path.as_os_str() != "-" {
        if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        }
    }
    write_output(path, |out| out.write_all(text.as_bytes())).map_err(|error| error.to_string())
}

/// Original standard output, kept once claimed for outputs named `-`
static STANDARD: OnceLock<File> = OnceLock::new();

extern "C" {
    fn dup2(old: i32, new: i32) -> i32;
}

/// Whether a command line gives `-` as the value of an option, such as `--out -`
pub fn names_standard_output(args: &[OsString]) -> bool {
    args.iter().enumerate().any(|(index, arg)| {
        let text = arg.to_string_lossy();
        let after_option = index > 0 && args[index - 1].to_string_lossy().starts_with("--");
        (text == "-" && after_option) || (text.starts_with("--") && text.ends_with("=-"))
    })
}

/// Keep standard output for the outputs named `-` and send the messages that would go there
/// to standard error, so standard output holds the written file alone
pub fn claim_standard_output() -> io::Result<()> {
    if STANDARD.get().is_some() {
        return Ok(());
    }
    io::stdout().flush()?;
    let kept = io::stdout().as_fd().try_clone_to_owned()?;
    // The standard library has no call that points a descriptor at another
    if unsafe { dup2(2, 1) } < 0 {
        return Err(io::Error::last_os_error());
    }
    let _ = STANDARD.set(File::from(kept));
    Ok(())
}

fn write_standard(bytes: &[u8]) -> io::Result<()> {
    match STANDARD.get() {
        Some(mut file) => {
            file.write_all(bytes)?;
            file.flush()
        }
        None => {
            let mut out = io::stdout().lock();
            out.write_all(bytes)?;
            out.flush()
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("lastcorner-files-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(folder.join("sub")).unwrap();
        folder
    }

    #[test]
    fn names_of_one_file() {
        let folder = folder("same");
        let input = folder.join("a.lib");
        fs::write(&input, "library (a) { }\n").unwrap();
        fs::hard_link(&input, folder.join("hard.lib")).unwrap();
        std::os::unix::fs::symlink(&input, folder.join("soft.lib")).unwrap();

        eprintln!("check spellings and links of an existing file");
        for other in ["a.lib", "./a.lib", "sub/../a.lib", "sub/./../a.lib", "hard.lib", "soft.lib"] {
            assert!(same_file(&folder.join(other), &input), "{other}");
            assert!(same_file(&input, &folder.join(other)), "{other} as the second path");
        }

        eprintln!("check other files and paths that do not exist");
        fs::write(folder.join("b.lib"), "library (a) { }\n").unwrap();
        for other in ["b.lib", "sub/a.lib", "a.lib.gz", "sub", "missing/../a.lib"] {
            assert!(!same_file(&folder.join(other), &input), "{other}");
        }
        assert!(same_file(&folder.join("sub/../new.lib"), &folder.join("new.lib")));
        assert!(!same_file(&folder.join("new.lib"), &folder.join("sub/new.lib")));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn refusal_names_both_paths() {
        let folder = folder("refuse");
        let first = folder.join("a.lib");
        let second = folder.join("a.stages.toml");
        fs::write(&first, "library (a) { }\n").unwrap();
        fs::write(&second, "cell = \"a\"\n").unwrap();
        let output = folder.join("sub/../a.stages.toml");

        eprintln!("check the second of two inputs is found and both paths are named");
        let error = refuse_overwrite(&[&folder.join("b.lib"), &output], &[&first, &second]).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with(&format!("{} would overwrite the input {}", output.display(), second.display())), "{error}");
        assert!(refuse_overwrite(&[&folder.join("b.lib")], &[&first, &second]).is_ok());
        assert!(refuse_overwrite(&[&first], &[]).is_ok());
        fs::remove_dir_all(&folder).unwrap();
    }

    /// Names in a folder, with the kind of each
    fn listing(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = fs::read_dir(folder)
            .unwrap()
            .map(|entry| {
                let entry = entry.unwrap();
                let kind = entry.file_type().unwrap();
                let mark = if kind.is_symlink() { "@" } else if kind.is_dir() { "/" } else if kind.is_fifo() { "|" } else { "" };
                format!("{}{mark}", entry.file_name().to_string_lossy())
            })
            .collect();
        names.sort();
        names
    }

    fn write(path: &Path, text: &str) -> io::Result<()> {
        write_output(path, |out| out.write_all(text.as_bytes()))
    }

    #[test]
    fn links_are_written_through_and_kept() {
        let folder = folder("links");
        let target = folder.join("sub/target.lib");
        fs::write(&target, "old\n").unwrap();
        fs::set_permissions(&target, fs::Permissions::from_mode(0o640)).unwrap();
        std::os::unix::fs::symlink("sub/target.lib", folder.join("link.lib")).unwrap();
        std::os::unix::fs::symlink("link.lib", folder.join("chain.lib")).unwrap();

        eprintln!("check a link is kept and its target written, with the target's mode");
        write(&folder.join("link.lib"), "new\n").unwrap();
        assert_eq!(fs::read_link(folder.join("link.lib")).unwrap(), Path::new("sub/target.lib"));
        assert_eq!(fs::read_to_string(&target).unwrap(), "new\n");
        assert_eq!(fs::metadata(&target).unwrap().permissions().mode() & 0o777, 0o640);
        assert_eq!(listing(&folder), ["chain.lib@", "link.lib@", "sub/"]);
        assert_eq!(listing(&folder.join("sub")), ["target.lib"]);

        eprintln!("check a chain of two links reaches the same target");
        write(&folder.join("chain.lib"), "chain\n").unwrap();
        assert_eq!(fs::read_to_string(&target).unwrap(), "chain\n");
        assert_eq!(listing(&folder), ["chain.lib@", "link.lib@", "sub/"]);

        eprintln!("check a dangling link makes its target and stays a link");
        std::os::unix::fs::symlink("sub/new.lib", folder.join("dangling.lib")).unwrap();
        write(&folder.join("dangling.lib"), "made\n").unwrap();
        assert_eq!(fs::read_link(folder.join("dangling.lib")).unwrap(), Path::new("sub/new.lib"));
        assert_eq!(fs::read_to_string(folder.join("sub/new.lib")).unwrap(), "made\n");
        assert_eq!(listing(&folder.join("sub")), ["new.lib", "target.lib"]);

        eprintln!("check a dangling link into a missing folder fails and names both");
        std::os::unix::fs::symlink("missing/x.lib", folder.join("nowhere.lib")).unwrap();
        let error = write(&folder.join("nowhere.lib"), "x\n").unwrap_err().to_string();
        eprintln!("  {error}");
        assert!(error.starts_with(&format!("{}: leads to ", folder.join("nowhere.lib").display())), "{error}");
        assert!(error.contains("missing/x.lib"), "{error}");

        eprintln!("check a loop of links is refused");
        std::os::unix::fs::symlink("loop_b", folder.join("loop_a")).unwrap();
        std::os::unix::fs::symlink("loop_a", folder.join("loop_b")).unwrap();
        let error = write(&folder.join("loop_a"), "x\n").unwrap_err().to_string();
        assert!(error.contains("more than 40 links"), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn folders_devices_and_pipes_are_refused_and_kept() {
        let folder = folder("special");
        std::os::unix::fs::symlink("sub", folder.join("to_folder")).unwrap();
        std::os::unix::fs::symlink("/dev/null", folder.join("to_null")).unwrap();
        let status = std::process::Command::new("mkfifo").arg(folder.join("pipe")).status().expect("mkfifo runs");
        assert!(status.success(), "mkfifo failed");
        let before = listing(&folder);

        eprintln!("check each special output is refused with its path and left as it was");
        let cases = [
            ("sub", "is a folder, not a regular file"),
            ("to_folder", "which is a folder, not a regular file"),
            ("to_null", "leads to /dev/null, which is a character device"),
            ("pipe", "is a named pipe, not a regular file"),
        ];
        for (name, reason) in cases {
            let path = folder.join(name);
            let error = write(&path, "x\n").unwrap_err().to_string();
            eprintln!("  {error}");
            assert!(error.starts_with(&format!("{}: ", path.display())), "{error}");
            assert!(error.contains(reason), "{error}");
            assert!(refuse_overwrite(&[&path], &[]).unwrap_err().contains(reason));
            assert_eq!(listing(&folder), before);
        }
        assert_eq!(fs::read_link(folder.join("to_null")).unwrap(), Path::new("/dev/null"));
        assert!(listing(&folder.join("sub")).is_empty());

        eprintln!("check device paths are refused by looking only");
        let error = Output::resolve(Path::new("/dev/null")).unwrap_err().to_string();
        assert_eq!(error, "/dev/null: is a character device, not a regular file, and is not replaced");
        let error = Output::resolve(Path::new("/dev/stdout")).unwrap_err().to_string();
        assert!(error.starts_with("/dev/stdout: leads to /proc/"), "{error}");
        assert!(error.contains("give - for standard output"), "{error}");
        assert!(fs::metadata("/dev/null").unwrap().file_type().is_char_device());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn dash_is_standard_output() {
        eprintln!("check - resolves to standard output and a new name to its canonical place");
        assert_eq!(Output::resolve(Path::new("-")).unwrap(), Output::Standard);
        let folder = folder("dash");
        let resolved = Output::resolve(&folder.join("sub/../new.lib")).unwrap();
        assert_eq!(resolved, Output::File(fs::canonicalize(&folder).unwrap().join("new.lib")));
        assert!(refuse_overwrite(&[Path::new("-")], &[]).is_ok());

        eprintln!("check - as an option value is found on a command line");
        let line = |words: &[&str]| -> Vec<OsString> { words.iter().map(OsString::from).collect() };
        assert!(names_standard_output(&line(&["lastcorner", "lib", "fmt", "a.lib", "--out", "-"])));
        assert!(names_standard_output(&line(&["lastcorner", "gate", "--out=-"])));
        assert!(!names_standard_output(&line(&["lastcorner", "lib", "fmt", "a.lib", "--out", "b.lib"])));
        assert!(!names_standard_output(&line(&["lastcorner", "lib", "edit", "a.lib", "--out", "b.lib", "set", "x/y", "-"])));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_write_leaves_the_old_file() {
        let folder = folder("failed");
        let target = folder.join("out.lib");
        fs::write(&target, "old\n").unwrap();
        std::os::unix::fs::symlink("out.lib", folder.join("link.lib")).unwrap();

        eprintln!("check a writer that fails halfway leaves the old file and no temporary file");
        for path in [target.clone(), folder.join("link.lib")] {
            let error = write_output(&path, |out| {
                out.write_all(b"half")?;
                Err(io::Error::other("disk full"))
            })
            .unwrap_err();
            assert_eq!(error.to_string(), format!("{}: disk full", path.display()));
            assert_eq!(fs::read_to_string(&target).unwrap(), "old\n");
            assert_eq!(listing(&folder), ["link.lib@", "out.lib", "sub/"]);
        }

        eprintln!("check a staged output that is dropped replaces nothing");
        let staged = stage(&target, |out| out.write_all(b"new\n")).unwrap();
        assert_eq!(listing(&folder).len(), 4);
        drop(staged);
        assert_eq!(fs::read_to_string(&target).unwrap(), "old\n");
        assert_eq!(listing(&folder), ["link.lib@", "out.lib", "sub/"]);

        eprintln!("check text outputs make their folder");
        write_text(&folder.join("made/report.md"), "text\n").unwrap();
        assert_eq!(fs::read_to_string(folder.join("made/report.md")).unwrap(), "text\n");
        fs::remove_dir_all(&folder).unwrap();
    }
}
