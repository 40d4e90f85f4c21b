// Result cache tests
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use lastcorner::model::bench::{DcMode, DeviceBench};
use lastcorner::model::flow;
use lastcorner::spice::{ngspice_version, Cache, Deck, Key, SpiceError};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/spice");

/// Fresh copy of the cache test inputs in a folder of its own.
fn workspace(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("spice_cache")
        .join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    for file in [
        "rc_deck.sp",
        "rc_net.spice",
        "models.lib",
        "models_typical.spice",
        "models_slow.spice",
        "missing_include.sp",
    ] {
        fs::copy(Path::new(CASES).join(file), dir.join(file)).unwrap();
    }
    dir
}

/// Replace the first match in a file.
fn edit(path: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} holds no {from:?}", path.display());
    fs::write(path, text.replacen(from, to, 1)).unwrap();
}

fn key(cache: &Cache, dir: &Path) -> String {
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    cache
        .key(&deck, "tt_025C_1v80", "test", "cload=1e-15 delay")
        .unwrap()
        .to_string()
}

#[test]
fn netlist_change_misses() {
    println!("cache: one capacitor changed in a copy of the netlist");
    let dir = workspace("netlist");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let before = key(&cache, &dir);
    assert_eq!(key(&cache, &dir), before, "key is not stable");

    edit(&dir.join("rc_net.spice"), "C1 mid 0 1p", "C1 mid 0 1.5p");
    let after = key(&cache, &dir);
    assert_ne!(after, before);

    println!("cache: the capacitor changed back");
    edit(&dir.join("rc_net.spice"), "C1 mid 0 1.5p", "C1 mid 0 1p");
    assert_eq!(key(&cache, &dir), before);
}

#[test]
fn model_change_misses() {
    println!("cache: one line changed in a model file reached through .lib");
    let dir = workspace("model");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let before = key(&cache, &dir);

    edit(&dir.join("models_typical.spice"), "is=1e-14", "is=2e-14");
    assert_ne!(key(&cache, &dir), before);
}

#[test]
fn unused_section_keeps_key() {
    println!("cache: a change in a section the deck does not use");
    let dir = workspace("section");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let before = key(&cache, &dir);

    edit(&dir.join("models_slow.spice"), "is=5e-15", "is=6e-15");
    edit(&dir.join("models.lib"), "rsheet=120", "rsheet=130");
    assert_eq!(key(&cache, &dir), before);

    edit(&dir.join("models.lib"), "rsheet=100", "rsheet=101");
    assert_ne!(key(&cache, &dir), before);
}

#[test]
fn key_fields_each_count() {
    println!("cache: corner, version and point each change the key");
    let dir = workspace("fields");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let base = cache.key(&deck, "tt_025C_1v80", "a", "p").unwrap();
    assert_ne!(cache.key(&deck, "tt_100C_1v80", "a", "p").unwrap(), base);
    assert_ne!(cache.key(&deck, "tt_025C_1v80", "b", "p").unwrap(), base);
    assert_ne!(cache.key(&deck, "tt_025C_1v80", "a", "q").unwrap(), base);

    // check field boundaries
    let left = cache.key(&deck, "ab", "c", "p").unwrap();
    let right = cache.key(&deck, "a", "bc", "p").unwrap();
    assert_ne!(left, right);
}

#[test]
fn bad_includes_name_file_and_line() {
    println!("cache: missing include, missing section, open section");
    let dir = workspace("includes");
    let cache = Cache::open(dir.join("cache")).unwrap();

    let deck = Deck::from_file(&dir.join("missing_include.sp")).unwrap();
    let error = cache.key(&deck, "c", "v", "p").unwrap_err();
    match &error {
        SpiceError::Input { source, line, .. } => {
            assert!(source.contains("missing_include.sp"), "{error}");
            assert_eq!(*line, 2, "{error}");
        }
        other => panic!("expected an input error, got {other}"),
    }

    edit(
        &dir.join("rc_deck.sp"),
        "models.lib typical",
        "models.lib fast",
    );
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let error = cache.key(&deck, "c", "v", "p").unwrap_err();
    let text = error.to_string();
    assert!(text.contains("rc_deck.sp:2"), "{text}");
    assert!(text.contains("fast"), "{text}");

    edit(
        &dir.join("rc_deck.sp"),
        "models.lib fast",
        "models.lib typical",
    );
    edit(&dir.join("models.lib"), ".endl typical", "* no end");
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let error = cache.key(&deck, "c", "v", "p").unwrap_err();
    let text = error.to_string();
    assert!(text.contains("models.lib"), "{text}");
    assert!(matches!(error, SpiceError::Input { .. }), "{text}");
}

#[test]
fn entries_round_trip() {
    println!("cache: put and get");
    let dir = workspace("round_trip");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let key = cache.key(&deck, "tt_025C_1v80", "v", "p").unwrap();
    assert_eq!(cache.get(&key).unwrap(), None, "an entry never written is a miss");

    let mut values = BTreeMap::new();
    values.insert("cell_fall".to_string(), 1.2345678901234567e-11);
    values.insert("fall_transition".to_string(), -0.1 - 0.2);
    values.insert("charge".to_string(), 3e-300);
    cache.put(&key, &values).unwrap();
    assert_eq!(cache.get(&key).unwrap(), Some(values));

    // check no temporary file is left
    let leftovers: Vec<_> = fs::read_dir(cache.dir())
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.ends_with(".tmp"))
        .collect();
    assert!(leftovers.is_empty(), "{leftovers:?}");
}

/// Cache with one stored entry, its key and its file
fn stored(name: &str, values: &[(&str, f64)]) -> (PathBuf, Cache, Key, PathBuf) {
    let dir = workspace(name);
    let cache = Cache::open(dir.join("cache")).unwrap();
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let key = cache.key(&deck, "tt_025C_1v80", "v", "p").unwrap();
    let values: BTreeMap<String, f64> = values.iter().map(|(n, v)| (n.to_string(), *v)).collect();
    cache.put(&key, &values).unwrap();
    let path = cache.dir().join(format!("{key}.txt"));
    (dir, cache, key, path)
}

/// The error of an entry that must not be replayed, checked to name the file
fn refused(cache: &Cache, key: &Key, path: &Path, message: &str) -> String {
    let error = match cache.get(key) {
        Err(error) => error.to_string(),
        Ok(found) => panic!("{} gave {found:?} instead of an error", path.display()),
    };
    println!("  {error}");
    assert!(error.contains(&path.display().to_string()), "{error}");
    assert!(error.contains(message), "{error}");
    error
}

#[test]
fn edited_number_fails_naming_entry() {
    println!("cache: a stored delay edited from 68.25 ps to 18.25 ps");
    let (_dir, cache, key, path) = stored("edited", &[("cell_rise", 68.25e-12), ("rise_transition", 4e-11)]);
    let text = fs::read_to_string(&path).unwrap();
    assert!(text.contains("cell_rise 6.825e-11\n"), "{text}");
    fs::write(&path, text.replace("6.825e-11", "1.825e-11")).unwrap();
    refused(&cache, &key, &path, "checksum does not match");

    println!("cache: the number edited back replays");
    fs::write(&path, text).unwrap();
    assert_eq!(cache.get(&key).unwrap().unwrap()["cell_rise"], 68.25e-12);
}

#[test]
fn entry_under_another_key_fails() {
    println!("cache: an entry copied to the file name of another key");
    let (dir, cache, key, path) = stored("moved", &[("cell_fall", 3.5e-11)]);
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let other = cache.key(&deck, "tt_025C_1v80", "v", "q").unwrap();
    assert_ne!(other, key);
    let other_path = cache.dir().join(format!("{other}.txt"));
    fs::copy(&path, &other_path).unwrap();
    refused(&cache, &other, &other_path, "checksum does not match");
    assert!(cache.get(&key).unwrap().is_some(), "the original entry still replays");
}

#[test]
fn entry_without_checksum_fails() {
    println!("cache: an entry whose .sum line is gone");
    let (_dir, cache, key, path) = stored("unsealed", &[("cell_rise", 2.5e-11), ("rise_transition", 4e-11)]);
    let text = fs::read_to_string(&path).unwrap();
    let body: String = text.lines().filter(|line| !line.starts_with(".sum ")).map(|line| format!("{line}\n")).collect();
    assert_ne!(body, text);
    fs::write(&path, body).unwrap();
    refused(&cache, &key, &path, "no .sum line");
}

#[test]
fn truncated_entry_fails() {
    println!("cache: the entry cut short at every length");
    let (_dir, cache, key, path) = stored("truncated", &[("cell_rise", 2.5e-11), ("rise_transition", 4e-11)]);
    let text = fs::read(&path).unwrap();
    for length in 0..text.len() {
        fs::write(&path, &text[..length]).unwrap();
        match cache.get(&key) {
            Err(error) => assert!(error.to_string().contains(&path.display().to_string()), "{error}"),
            Ok(found) => panic!("{} cut to {length} bytes gave {found:?}", path.display()),
        }
    }
    println!("  {} lengths refused", text.len());
    fs::write(&path, &text).unwrap();
    assert!(cache.get(&key).unwrap().is_some());
}

#[test]
fn garbled_or_unreadable_entry_fails() {
    println!("cache: garbled, binary and unreadable entries are errors, never misses");
    let (_dir, cache, key, path) = stored("garbled", &[("cell_rise", 2.5e-11), ("rise_transition", 4e-11)]);
    let good = fs::read_to_string(&path).unwrap();

    fs::write(&path, good.replace("4e-11", "4e-1#")).unwrap();
    refused(&cache, &key, &path, ":2: bad number");

    fs::write(&path, [0xff, 0xfe, 0x00, 0x41]).unwrap();
    refused(&cache, &key, &path, "not UTF-8");

    fs::remove_file(&path).unwrap();
    fs::create_dir(&path).unwrap();
    refused(&cache, &key, &path, "cannot be read");

    println!("cache: a fresh put over the removed entry replays");
    fs::remove_dir(&path).unwrap();
    assert_eq!(cache.get(&key).unwrap(), None);
    let values: BTreeMap<String, f64> = [("cell_rise".to_string(), 2.5e-11)].into_iter().collect();
    cache.put(&key, &values).unwrap();
    assert_eq!(cache.get(&key).unwrap(), Some(values));
}

// libngspice holds one instance per process, so this is the one test here that runs it.
#[test]
fn damaged_entry_stops_device_bench() {
    println!("cache: a DC sweep stored, then its entry edited");
    let dir = workspace("bench");
    let names = vec!["nfet_01v8".to_string()];
    let cache = Cache::open(dir.join("cache")).unwrap();
    let mut bench = DeviceBench::new(flow::devices(&names).unwrap(), cache.clone()).unwrap();
    let mode = DcMode::Single { vdd: 1.8 };
    let first = bench.dc_sweep(mode, 25.0).unwrap();
    assert_eq!((bench.runs, bench.cached), (1, 0));
    drop(bench);

    let entries: Vec<PathBuf> = fs::read_dir(cache.dir())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "txt"))
        .collect();
    let [path] = &entries[..] else {
        panic!("expected one entry, found {entries:?}");
    };
    let text = fs::read_to_string(path).unwrap();
    let current = first.current["nfet_01v8"][0];
    let stored = format!("nfet_01v8:0 {current:e}\n");
    assert!(text.contains(&stored), "{text}");
    fs::write(path, text.replace(&stored, &format!("nfet_01v8:0 {:e}\n", current * 0.5))).unwrap();

    println!("cache: a second bench stops on the entry and runs nothing");
    let mut bench = DeviceBench::new(flow::devices(&names).unwrap(), cache.clone()).unwrap();
    let error = bench.dc_sweep(mode, 25.0).unwrap_err();
    println!("  {error}");
    assert!(error.contains(&path.display().to_string()) && error.contains("checksum"), "{error}");
    assert_eq!((bench.runs, bench.cached), (0, 0));

    println!("cache: the entry restored replays without a run");
    fs::write(path, &text).unwrap();
    let again = bench.dc_sweep(mode, 25.0).unwrap();
    assert_eq!(again.current, first.current);
    assert_eq!((bench.runs, bench.cached), (0, 1));
}

#[test]
fn unstorable_values_fail() {
    println!("cache: a non-finite value or a bad name is refused");
    let dir = workspace("refused");
    let cache = Cache::open(dir.join("cache")).unwrap();
    let deck = Deck::from_file(&dir.join("rc_deck.sp")).unwrap();
    let key = cache.key(&deck, "tt_025C_1v80", "v", "p").unwrap();

    let mut values = BTreeMap::new();
    values.insert("cell_rise".to_string(), f64::NAN);
    assert!(cache.put(&key, &values).is_err());

    let mut values = BTreeMap::new();
    values.insert("cell rise".to_string(), 1.0);
    assert!(cache.put(&key, &values).is_err());
    assert_eq!(cache.get(&key).unwrap(), None);
}

#[test]
fn version_without_engine() {
    println!("cache: ngspice version read without starting the engine");
    let first = ngspice_version().unwrap();
    assert!(first.contains("libngspice"), "{first}");
    assert_eq!(ngspice_version().unwrap(), first);
    println!("cache: version {first}");
}

#[test]
fn sky130_library_resolves() {
    println!("cache: key of a deck that reads the sky130 tt section");
    let Ok(pdk) = std::env::var("PDK_ROOT") else {
        panic!("PDK_ROOT is not set, so the sky130 model library cannot be found");
    };
    let text = fs::read_to_string(Path::new(CASES).join("inverter_tran.sp"))
        .unwrap()
        .replace("$PDK_ROOT", &pdk);
    let deck = Deck::new("inverter_tran", text, CASES);
    let dir = workspace("sky130");
    let cache = Cache::open(dir.join("cache")).unwrap();

    let start = Instant::now();
    let first = cache.key(&deck, "tt_025C_1v80", "v", "p").unwrap();
    let cold = start.elapsed();
    let start = Instant::now();
    let second = cache.key(&deck, "tt_025C_1v80", "v", "p").unwrap();
    let warm = start.elapsed();
    assert_eq!(first, second);
    println!("cache: sky130 key {cold:?} cold, {warm:?} memoised");

    // check the ss section gives another key
    let slow = Deck::new("inverter_tran", deck.text.replace("\" tt", "\" ss"), CASES);
    assert_ne!(cache.key(&slow, "tt_025C_1v80", "v", "p").unwrap(), first);
}
