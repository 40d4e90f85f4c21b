//! Result cache

use std::collections::BTreeMap;
use std::ffi::CStr;
use std::fmt;
use std::fs;
use std::io::{self, Write};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use super::deck::{deck_digest, Deck};
use super::engine::SETUP_COMMANDS;
use super::error::SpiceError;
use super::ffi;

const FORMAT: &str = "lastcorner spice cache 2";

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Key(String);

impl Key {
    pub fn as_str(&self) -> &str {
        &self.0
    }
}

impl fmt::Display for Key {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

/// A folder of results, one file per key.
#[derive(Debug, Clone)]
pub struct Cache {
    dir: PathBuf,
}

impl Cache {
    pub fn open(dir: impl Into<PathBuf>) -> io::Result<Cache> {
        let dir = dir.into();
        fs::create_dir_all(&dir)?;
        Ok(Cache { dir })
    }

    pub fn dir(&self) -> &Path {
        &self.dir
    }

    /// Key of one point: the deck with all its includes, the corner, the
    /// ngspice build, the engine setup and the caller's point description.
    pub fn key(
        &self,
        deck: &Deck,
        corner: &str,
        version: &str,
        point: &str,
    ) -> Result<Key, SpiceError> {
        let digest = deck_digest(deck)?;
        let mut hasher = blake3::Hasher::new();
        let setup = SETUP_COMMANDS.join("\n");
        let digest_hex = digest.to_hex();
        let fields: [&[u8]; 6] = [
            FORMAT.as_bytes(),
            setup.as_bytes(),
            digest_hex.as_bytes(),
            corner.as_bytes(),
            version.as_bytes(),
            point.as_bytes(),
        ];
        for field in fields {
            hasher.update(&(field.len() as u64).to_le_bytes());
            hasher.update(field);
        }
        Ok(Key(hasher.finalize().to_hex().to_string()))
    }

    fn path(&self, key: &Key) -> PathBuf {
        self.dir.join(format!("{}.txt", key.0))
    }

    /// Stored results, or `None` when there is no entry. An entry that cannot be
    /// read, is garbled or fails its checksum is an error, never a miss, because
    /// running the point again would hide whatever damaged it.
    pub fn get(&self, key: &Key) -> Result<Option<BTreeMap<String, f64>>, SpiceError> {
        let path = self.path(key);
        let fault = |line: usize, message: String| SpiceError::CacheEntry {
            path: path.clone(),
            line,
            message,
        };
        let bytes = match fs::read(&path) {
            Ok(bytes) => bytes,
            Err(error) if error.kind() == io::ErrorKind::NotFound => return Ok(None),
            Err(error) => return Err(fault(0, format!("cannot be read: {error}"))),
        };
        let text = String::from_utf8(bytes).map_err(|error| {
            let line = 1 + error.as_bytes()[..error.utf8_error().valid_up_to()]
                .iter()
                .filter(|byte| **byte == b'\n')
                .count();
            fault(line, "not UTF-8 text".to_string())
        })?;
        parse_entry(&text, key)
            .map(Some)
            .map_err(|(line, message)| fault(line, message))
    }

    /// Store results through a temporary file in the same folder.
    pub fn put(&self, key: &Key, values: &BTreeMap<String, f64>) -> io::Result<()> {
        let mut text = String::new();
        for (name, value) in values {
            if !valid_name(name) {
                return Err(io::Error::new(
                    io::ErrorKind::InvalidInput,
                    format!("cache: result name {name:?} is empty, has blanks or starts with '.'"),
                ));
            }
            if !value.is_finite() {
                return Err(io::Error::new(
                    io::ErrorKind::InvalidInput,
                    format!("cache: result {name} is {value}, not a finite number"),
                ));
            }
            text.push_str(&format!("{name} {value:e}\n"));
        }
        text.push_str(&format!(".end {}\n", values.len()));
        text.push_str(&format!(".sum {}\n", checksum(key, &text)));

        let path = self.path(key);
        let temporary = self
            .dir
            .join(format!(".{}.{}.tmp", key.0, std::process::id()));
        let written = (|| {
            let mut file = fs::File::create(&temporary)?;
            file.write_all(text.as_bytes())?;
            file.sync_all()?;
            fs::rename(&temporary, &path)
        })();
        if written.is_err() {
            let _ = fs::remove_file(&temporary);
        }
        written
    }
}

fn valid_name(name: &str) -> bool {
    !name.is_empty() && !name.starts_with('.') && !name.chars().any(char::is_whitespace)
}

/// blake3 over the key and the entry's text up to its checksum line, so an
/// entry copied under another key's name fails as surely as an edited one
fn checksum(key: &Key, body: &str) -> String {
    let mut hasher = blake3::Hasher::new();
    for field in [key.0.as_bytes(), body.as_bytes()] {
        hasher.update(&(field.len() as u64).to_le_bytes());
        hasher.update(field);
    }
    hasher.finalize().to_hex().to_string()
}

fn parse_entry(text: &str, key: &Key) -> Result<BTreeMap<String, f64>, (usize, String)> {
    let lines = text.lines().count();

    // split off the checksum line
    if !text.ends_with('\n') {
        return Err((lines, "last line has no newline, so the entry is cut short".to_string()));
    }
    let body_end = text[..text.len() - 1].rfind('\n').map_or(0, |at| at + 1);
    let (body, last) = (&text[..body_end], text[body_end..].trim_end_matches('\n'));
    let Some(stored) = last.strip_prefix(".sum ") else {
        return Err((lines, format!("no .sum line at the end, found {last:?}")));
    };
    if stored.len() != 64 || !stored.bytes().all(|byte| matches!(byte, b'0'..=b'9' | b'a'..=b'f')) {
        return Err((lines, format!("checksum {stored:?} is not 64 hex digits")));
    }

    // read the results
    let mut values = BTreeMap::new();
    let mut count = None;
    for (index, line) in body.lines().enumerate() {
        let number = index + 1;
        if count.is_some() {
            return Err((number, "text between the .end and .sum lines".to_string()));
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [name, value] = fields[..] else {
            return Err((number, format!("expected `name value`, found {line:?}")));
        };
        if name == ".end" {
            let expected: usize = value
                .parse()
                .map_err(|_| (number, format!("bad count {value:?}")))?;
            count = Some(expected);
            continue;
        }
        if !valid_name(name) {
            return Err((number, format!("bad name {name:?}")));
        }
        let parsed: f64 = value
            .parse()
            .map_err(|_| (number, format!("bad number {value:?}")))?;
        if !parsed.is_finite() {
            return Err((number, format!("{name} is {value}")));
        }
        if values.insert(name.to_string(), parsed).is_some() {
            return Err((number, format!("{name} appears twice")));
        }
    }
    match count {
        Some(expected) if expected != values.len() => {
            return Err((
                lines - 1,
                format!(".end counts {expected} results but {} were read", values.len()),
            ))
        }
        Some(_) => {}
        None => return Err((lines, "no .end line before the .sum line".to_string())),
    }

    // check the content against its key
    if stored != checksum(key, body) {
        return Err((
            lines,
            "checksum does not match the key and content, so the entry was edited, damaged or stored under another key".to_string(),
        ));
    }
    Ok(values)
}

/// Identity of the ngspice setup for cache keys, read without starting the
/// engine. It holds the file name and a blake3 digest of the linked
/// libngspice, which change with every release and every rebuild of the
/// library, and the digest of the `.spiceinit` that ngspice reads at init.
pub fn ngspice_version() -> Result<String, SpiceError> {
    static LIBRARY: OnceLock<Result<String, String>> = OnceLock::new();
    let library = LIBRARY
        .get_or_init(library_identity)
        .clone()
        .map_err(SpiceError::Engine)?;
    match spiceinit_path() {
        None => Ok(library),
        Some(path) => {
            let bytes = fs::read(&path).map_err(|error| SpiceError::Io {
                path: path.clone(),
                error,
            })?;
            let digest = blake3::hash(&bytes).to_hex();
            Ok(format!("{library} spiceinit {}", &digest[..16]))
        }
    }
}

fn library_identity() -> Result<String, String> {
    // locate the shared object that holds ngSpice_Init
    let mut info = ffi::Dl_info {
        dli_fname: std::ptr::null(),
        dli_fbase: std::ptr::null_mut(),
        dli_sname: std::ptr::null(),
        dli_saddr: std::ptr::null_mut(),
    };
    let symbol = ffi::ngSpice_Init as *const std::ffi::c_void;
    let found = unsafe { ffi::dladdr(symbol, &mut info) };
    if found == 0 || info.dli_fname.is_null() {
        return Err("cannot locate the libngspice shared object".to_string());
    }
    let name = unsafe { CStr::from_ptr(info.dli_fname) }
        .to_string_lossy()
        .into_owned();
    let path = fs::canonicalize(&name).map_err(|error| format!("{name}: {error}"))?;

    // hash the library file
    let bytes = fs::read(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let digest = blake3::hash(&bytes).to_hex();
    let file = path
        .file_name()
        .map(|file| file.to_string_lossy().into_owned())
        .unwrap_or_default();
    Ok(format!("{file} blake3 {}", &digest[..16]))
}

/// The `.spiceinit` that ngspice sources at init: the one in the working
/// folder, else the one in the account's home folder. ngspice takes the home
/// folder from the password database, not from HOME.
pub(crate) fn spiceinit_path() -> Option<PathBuf> {
    let local = PathBuf::from(".spiceinit");
    if local.exists() {
        return Some(std::env::current_dir().map_or(local.clone(), |cwd| cwd.join(&local)));
    }
    let home = unsafe {
        let entry = ffi::getpwuid(ffi::getuid());
        if entry.is_null() || (*entry).pw_dir.is_null() {
            return None;
        }
        CStr::from_ptr((*entry).pw_dir)
            .to_string_lossy()
            .into_owned()
    };
    let path = Path::new(&home).join(".spiceinit");
    path.exists().then_some(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn key(text: &str) -> Key {
        Key(blake3::hash(text.as_bytes()).to_hex().to_string())
    }

    /// Body with its checksum line, as `put` writes it
    fn sealed(key: &Key, body: &str) -> String {
        format!("{body}.sum {}\n", checksum(key, body))
    }

    #[test]
    fn entry_round_trip() {
        eprintln!("check a sealed entry reads back");
        let point = key("point");
        let text = sealed(&point, "delay 1.25e-11\nslew 3e-11\n.end 2\n");
        let values = parse_entry(&text, &point).expect("entry parses");
        assert_eq!(values["delay"], 1.25e-11);
        assert_eq!(values["slew"], 3e-11);
    }

    #[test]
    fn entry_faults() {
        eprintln!("check garbled bodies fail even with a checksum that matches");
        let point = key("point");
        for body in [
            "delay 1e-11\n",
            "delay 1e-11\n.end 2\n",
            "delay x\n.end 1\n",
            "delay NaN\n.end 1\n",
            "delay 1 2\n.end 1\n",
            "delay 1\ndelay 2\n.end 2\n",
            "delay 1\n.end 1\nslew 2\n",
            "",
        ] {
            let error = parse_entry(&sealed(&point, body), &point).unwrap_err();
            eprintln!("  {body:?}: line {}: {}", error.0, error.1);
        }
    }

    #[test]
    fn checksum_faults() {
        eprintln!("check the checksum line against key and content");
        let point = key("point");
        let body = "delay 6.825e-11\n.end 1\n";
        let good = sealed(&point, body);
        let hex = checksum(&point, body);
        assert!(parse_entry(&good, &point).is_ok());

        let cases = [
            ("edited number", good.replace("6.825e-11", "1.825e-11"), point.clone(), "checksum does not match"),
            ("other key", good.clone(), key("other point"), "checksum does not match"),
            ("no checksum", body.to_string(), point.clone(), "no .sum line"),
            ("short checksum", good.replace(&hex, &hex[..63]), point.clone(), "not 64 hex digits"),
            ("upper case checksum", good.replace(&hex, &hex.to_uppercase()), point.clone(), "not 64 hex digits"),
            ("cut before the newline", good[..good.len() - 1].to_string(), point.clone(), "cut short"),
            ("cut inside the checksum", good[..good.len() - 20].to_string(), point.clone(), "cut short"),
            ("text after the checksum", format!("{good}slew 1e-11\n"), point.clone(), "no .sum line"),
            ("checksum twice", format!("{good}{}", good.lines().last().unwrap()) + "\n", point.clone(), "between the .end and .sum"),
        ];
        for (what, text, key, message) in cases {
            let (line, found) = parse_entry(&text, &key).unwrap_err();
            eprintln!("  {what}: line {line}: {found}");
            assert!(found.contains(message), "{what}: {found}");
        }
    }
}
