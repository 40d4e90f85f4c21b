//! Output paths against input paths

use std::fs;
use std::os::unix::fs::MetadataExt;
use std::path::{Path, PathBuf};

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

/// Refuse a command whose output would replace one of its inputs
pub fn refuse_overwrite(outputs: &[&Path], inputs: &[&Path]) -> Result<(), String> {
    for output in outputs {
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
}
