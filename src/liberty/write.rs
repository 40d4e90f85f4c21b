//! Liberty writer

use std::fs;
use std::io::{self, BufWriter, Write};
use std::path::{Path, PathBuf};

use flate2::write::GzEncoder;
use flate2::Compression;

use super::tree::{Complex, Group, Item};
use crate::files::{stage, Staged};

const INDENT: &str = "    ";

/// Print with four spaces per level
pub fn write(group: &Group) -> String {
    let mut out = Vec::new();
    write_to(&mut out, group).expect("writing to memory does not fail");
    String::from_utf8(out).expect("the tree holds UTF-8 text")
}

/// Print to a stream, four spaces per level
pub fn write_to<W: Write>(out: &mut W, group: &Group) -> io::Result<()> {
    write_group(out, group, 0)
}

/// Write through a temporary file beside the final target, gzipped for .gz, or to standard
/// output for `-`
pub fn write_file(path: &Path, group: &Group) -> io::Result<()> {
    stage_library(path, group)?.commit()
}

/// Write every library or none. All go to temporary files beside their targets first, and
/// they are renamed only when every one was written.
pub fn write_files(files: &[(PathBuf, &Group)]) -> io::Result<()> {
    let mut staged = Vec::with_capacity(files.len());
    for (path, group) in files {
        staged.push(stage_library(path, group)?);
    }

    // Rename them all. A rename that still fails takes back the files this call created,
    // but a file that replaced an older one keeps its new text.
    let mut created: Vec<PathBuf> = Vec::new();
    for output in staged {
        let target = output.target().map(Path::to_path_buf);
        let existed = target.as_ref().is_some_and(|target| fs::symlink_metadata(target).is_ok());
        if let Err(error) = output.commit() {
            for path in &created {
                let _ = fs::remove_file(path);
            }
            return Err(error);
        }
        if let (Some(target), false) = (target, existed) {
            created.push(target);
        }
    }
    Ok(())
}

/// Write a library in full to its temporary file
fn stage_library(path: &Path, group: &Group) -> io::Result<Staged> {
    let gzip = path.extension().is_some_and(|extension| extension == "gz");
    stage(path, |mut out| {
        if gzip {
            let mut encoder = BufWriter::with_capacity(1 << 16, GzEncoder::new(out, Compression::default()));
            write_to(&mut encoder, group)?;
            encoder.into_inner().map_err(|error| error.into_error())?.finish()?;
            Ok(())
        } else {
            write_to(&mut out, group)
        }
    })
}

/// Ten significant digits, fixed from 1e-6 to 1e10
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0.0000000000".to_string();
    }
    let scientific = format!("{:.9e}", value);
    let exponent = scientific
        .split_once('e')
        .and_then(|(_, exponent)| exponent.parse::<i32>().ok());
    match exponent {
        Some(exponent) if (-6..10).contains(&exponent) => {
            format!("{:.*}", (9 - exponent).max(0) as usize, value)
        }
        _ => scientific,
    }
}

fn indent<W: Write>(out: &mut W, level: usize) -> io::Result<()> {
    for _ in 0..level {
        out.write_all(INDENT.as_bytes())?;
    }
    Ok(())
}

fn write_group<W: Write>(out: &mut W, group: &Group, level: usize) -> io::Result<()> {
    indent(out, level)?;
    writeln!(out, "{} ({}) {{", group.kind, group.args.join(", "))?;
    for item in &group.items {
        match item {
            Item::Attr(attr) => {
                indent(out, level + 1)?;
                writeln!(out, "{} : {};", attr.name, attr.value)?;
            }
            Item::Complex(complex) => write_complex(out, complex, level + 1)?,
            Item::Group(group) => write_group(out, group, level + 1)?,
        }
    }
    indent(out, level)?;
    out.write_all(b"}\n")
}

/// Quoted rows one to a line, as the kit writes them
fn write_complex<W: Write>(out: &mut W, complex: &Complex, level: usize) -> io::Result<()> {
    indent(out, level)?;
    out.write_all(complex.name.as_bytes())?;
    out.write_all(b"(")?;
    let rows = complex.args.len() > 1 && complex.args.iter().all(|arg| arg.starts_with('"'));
    for (index, arg) in complex.args.iter().enumerate() {
        if index > 0 {
            if rows {
                out.write_all(b", \\\n")?;
                indent(out, level + 1)?;
            } else {
                out.write_all(b", ")?;
            }
        }
        out.write_all(arg.as_bytes())?;
    }
    out.write_all(b");\n")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    #[test]
    fn prints_fixed_layout() {
        eprintln!("check the writer layout");
        let text = "library(x){a:1;cell(\"y\"){v(\"1, 2\",\"3, 4\");u(1.0,\"pf\");g(){}}}";
        let library = parse_str(text, "case.lib").unwrap();
        let expected = "library (x) {\n    a : 1;\n    cell (\"y\") {\n        v(\"1, 2\", \\\n            \"3, 4\");\n        u(1.0, \"pf\");\n        g () {\n        }\n    }\n}\n";
        assert_eq!(write(&library), expected);
        assert_eq!(parse_str(expected, "out.lib").unwrap(), library);
    }

    #[test]
    fn formats_numbers() {
        eprintln!("check 10 significant digits");
        let cases = [
            (0.0143656, "0.01436560000"),
            (1.8, "1.800000000"),
            (25.0, "25.00000000"),
            (-0.0020153, "-0.002015300000"),
            (0.0, "0.0000000000"),
            (-0.0, "0.0000000000"),
            (9.99999999999, "10.00000000"),
            (123456789.0, "123456789.0"),
            (1.5e-7, "1.500000000e-7"),
            (2.5e10, "2.500000000e10"),
        ];
        for (value, text) in cases {
            assert_eq!(format_number(value), text, "{}", value);
        }
    }

    #[test]
    fn writes_through_temporary_file() {
        eprintln!("check write_file leaves only the target");
        let folder = std::env::temp_dir().join(format!("lastcorner-write-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let library = parse_str("library (x) { a : 1; }", "case.lib").unwrap();
        for name in ["out.lib", "out.lib.gz"] {
            let path = folder.join(name);
            write_file(&path, &library).unwrap();
            assert_eq!(crate::liberty::parse_file(&path).unwrap(), library);
        }
        let mut names: Vec<_> = fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        assert_eq!(names, vec!["out.lib", "out.lib.gz"]);

        eprintln!("check write_file into a missing folder fails and names the path");
        let missing = folder.join("no_such_folder").join("out.lib");
        let error = write_file(&missing, &library).unwrap_err();
        assert!(error.to_string().contains("no_such_folder"), "{}", error);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn writes_every_file_or_none() {
        let folder = std::env::temp_dir().join(format!("lastcorner-write-all-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let library = parse_str("library (x) { a : 1; }", "case.lib").unwrap();
        let names = || -> Vec<String> {
            let mut names: Vec<_> = fs::read_dir(&folder)
                .unwrap()
                .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
                .collect();
            names.sort();
            names
        };
        let targets = ["a.lib", "b.lib.gz", "c.lib"];
        let files = |targets: &[&str]| -> Vec<(PathBuf, &Group)> {
            targets.iter().map(|name| (folder.join(name), &library)).collect()
        };

        eprintln!("check a folder at the first or the last target leaves no file and names it");
        for blocked in ["a.lib", "c.lib"] {
            fs::create_dir(folder.join(blocked)).unwrap();
            let error = write_files(&files(&targets)).unwrap_err();
            eprintln!("  {}", error);
            assert!(error.to_string().starts_with(&folder.join(blocked).display().to_string()), "{}", error);
            assert_eq!(names(), vec![blocked.to_string()]);
            fs::remove_dir(folder.join(blocked)).unwrap();
        }

        eprintln!("check a target in a missing folder fails before any rename");
        let error = write_files(&files(&["a.lib", "missing/b.lib"])).unwrap_err();
        assert!(error.to_string().contains("missing"), "{}", error);
        assert!(names().is_empty());

        eprintln!("check all files are written, and a failed second call leaves the first whole");
        write_files(&files(&targets)).unwrap();
        assert_eq!(names(), targets);
        let before: Vec<Vec<u8>> = targets.iter().map(|name| fs::read(folder.join(name)).unwrap()).collect();
        let other = parse_str("library (y) { a : 2; }", "other.lib").unwrap();
        fs::create_dir(folder.join("d.lib")).unwrap();
        let mut changed: Vec<(PathBuf, &Group)> = targets.iter().map(|name| (folder.join(name), &other)).collect();
        changed.push((folder.join("d.lib"), &other));
        assert!(write_files(&changed).is_err());
        let after: Vec<Vec<u8>> = targets.iter().map(|name| fs::read(folder.join(name)).unwrap()).collect();
        assert_eq!(after, before);
        assert_eq!(names(), vec!["a.lib", "b.lib.gz", "c.lib", "d.lib"]);
        fs::remove_dir_all(&folder).unwrap();
    }
}
