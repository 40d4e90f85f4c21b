// ngspice runs of the timed path

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::{edge_name, parse_edge, CELLS, INPUT, NETS, OUTPUT, RAMP_PS};
use crate::characterize::bench::{models_path, CONVERGE_RETRIES, MAX_POINTS, SETTLE_RETRIES};
use crate::characterize::header::{Corner, KitHeader, Thresholds};
use crate::liberty;
use crate::spice::{self, Cache, Deck, Edge, Engine};

pub const PATH_DECK: &str = include_str!("../../decks/path.sp");

/// Input ramp start (ns)
const START: f64 = 0.1;
/// First window after the ramp (ns)
const SETTLE: f64 = 6.0;
/// Output time points in a window
const POINTS_PER_WINDOW: f64 = 4000.0;

/// One input edge of the path simulated at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Run {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    /// Edge of the path input
    pub input: String,
    /// Edge of the path output
    pub output: String,
    /// Path input at 50 % to path output at 50 % (ns)
    pub delay_ns: f64,
    /// Library slew of the path input as simulated (ns)
    pub input_slew_ns: f64,
    /// Library slew of the path output (ns)
    pub output_slew_ns: f64,
    /// Arrival at 50 % at the output of each path cell, from the input at 50 % (ns)
    pub arrival_ns: Vec<f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RunsFile {
    pub deck: String,
    pub run: Vec<Run>,
}

/// The deck of the path at one corner, with the netlists of its cells from `netlists`
pub fn deck(netlists: &Path, models: &Path, corner: &Corner) -> Result<Deck, String> {
    let mut includes = Vec::new();
    for cell in CELLS {
        let path = netlists.join(format!("{cell}.spice"));
        let path = std::fs::canonicalize(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        includes.push(format!(".include \"{}\"", path.display()));
    }
    let text = PATH_DECK
        .replace("{corner}", &corner.name)
        .replace("{models}", &models.display().to_string())
        .replace("{process}", &corner.process)
        .replace("{netlists}", &includes.join("\n"))
        .replace("{temp}", &format!("{}", corner.temp))
        .replace("{vdd}", &format!("{}", corner.vdd));
    if let Some(left) = ["{", "}"].iter().find(|brace| text.lines().any(|line| line.contains(*brace) && !line.starts_with('*'))) {
        return Err(format!("decks/path.sp: a placeholder is left unfilled (a {left} remains)"));
    }
    Ok(Deck { name: format!("decks/path.sp at {}", corner.name), text, dir: PathBuf::from(".") })
}

/// The path of one deck on one engine, moved from corner to corner
struct PathBench {
    netlists: PathBuf,
    models: PathBuf,
    thresholds: Thresholds,
    cache: Cache,
    version: String,
    engine: Option<Engine>,
    loaded: Option<Corner>,
    transients: usize,
    cached: usize,
}

impl PathBench {
    fn run(&mut self, corner: &Corner, edge: Edge) -> Result<Run, String> {
        let deck = deck(&self.netlists, &self.models, corner)?;
        let (lo, hi) = match edge {
            Edge::Rise => (0.0, 1.0),
            Edge::Fall => (1.0, 0.0),
        };
        let point = format!("path {edge:?} lo {lo} hi {hi} ramp {RAMP_PS} ps nets {NETS:?} thresholds {:?}", self.thresholds);
        let key = self.cache.key(&deck, &corner.name, &self.version, &point).map_err(|e| e.to_string())?;
        let measures = match self.cache.get(&key).map_err(|e| e.to_string())? {
            Some(found) => {
                self.cached += 1;
                found
            }
            None => {
                let measures = self.simulate(&deck, corner, lo, hi, edge)?;
                self.cache.put(&key, &measures).map_err(|e| format!("cache: {e}"))?;
                measures
            }
        };
        let get = |what: &str| {
            measures.get(what).copied().ok_or_else(|| format!("{}: the cached point lacks {what}", deck.name))
        };
        let output = if get("output_edge")? > 0.5 { Edge::Rise } else { Edge::Fall };
        let arrival_ns = NETS.iter().map(|net| get(&format!("arrival:{net}"))).collect::<Result<Vec<f64>, String>>()?;
        Ok(Run {
            corner: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            input: edge_name(edge).to_string(),
            output: edge_name(output).to_string(),
            delay_ns: get("delay")?,
            input_slew_ns: get("input_slew")?,
            output_slew_ns: get("output_slew")?,
            arrival_ns,
        })
    }

    fn simulate(&mut self, deck: &Deck, corner: &Corner, lo: f64, hi: f64, edge: Edge) -> Result<BTreeMap<String, f64>, String> {
        // load once, then move the loaded deck's supply and temperature
        if self.engine.is_none() {
            let mut engine = Engine::start().map_err(|e| e.to_string())?;
            engine.load(deck).map_err(|e| e.to_string())?;
            self.engine = Some(engine);
            self.loaded = Some(corner.clone());
        }
        let moved = self.loaded.as_ref() != Some(corner);
        let ramp = RAMP_PS * 1e-3;
        let vdd = corner.vdd;
        let thresholds = self.thresholds.clone();
        let mut settle = SETTLE;
        for attempt in 0..=SETTLE_RETRIES {
            let stop = START + ramp + settle;
            let engine = self.engine.as_mut().expect("engine started");
            let mut params = vec![("lo", lo), ("hi", hi), ("tstep", stop / POINTS_PER_WINDOW * 1e-9), ("tstop", stop * 1e-9)];
            if moved {
                params.push(("vdd", vdd));
            }
            engine.set_params(&params).map_err(|e| e.to_string())?;

            // the reset in set_params restores the deck's .temp, so set it after
            if moved {
                engine.command(&format!("option temp={}", corner.temp)).map_err(|e| e.to_string())?;
            }
            engine.run_with_retries(MAX_POINTS, CONVERGE_RETRIES).map_err(|e| format!("{}: {e}", deck.name))?;
            self.transients += 1;

            // measure the input and the output
            let time: Vec<f64> = engine.vector("time").map_err(|e| e.to_string())?.iter().map(|t| t * 1e9).collect();
            let input = engine.vector(&format!("v({INPUT})")).map_err(|e| e.to_string())?;
            let output = engine.vector(&format!("v({OUTPUT})")).map_err(|e| e.to_string())?;
            let (first, last) = (output[0], output[output.len() - 1]);
            let rail = if last > first { vdd } else { 0.0 };
            if (last - first).abs() < 0.5 * vdd && (last - first).abs() <= 0.02 * vdd {
                return Err(format!("{}: {OUTPUT} does not switch on a {edge} input (from {first:.3} V to {last:.3} V)", deck.name));
            }
            if (last - first).abs() < 0.5 * vdd || (last - rail).abs() > 0.02 * vdd {
                eprintln!("{}: not settled at {stop:.3} ns, attempt {}", deck.name, attempt + 1);
                settle *= 2.0;
                continue;
            }
            let output_edge = if last > first { Edge::Rise } else { Edge::Fall };
            let measure = |volts: &[f64], level: f64, edge: Edge, what: &str| {
                spice::crossing(&time, volts, level * vdd, edge, 0.0).map_err(|e| format!("{}: {what}: {e}", deck.name))
            };
            let slew = |volts: &[f64], edge: Edge, what: &str| {
                spice::slew(&time, volts, thresholds.slew_low * vdd, thresholds.slew_high * vdd, edge, 0.0)
                    .map(|s| s * thresholds.derate)
                    .map_err(|e| format!("{}: {what} slew: {e}", deck.name))
            };
            let input_cross = measure(&input, thresholds.input, edge, INPUT)?;
            let output_cross = measure(&output, thresholds.output, output_edge, OUTPUT)?;
            let mut measures = BTreeMap::new();

            // each cell's output, which switches once on the way to the path output
            for net in NETS {
                let volts = engine.vector(&format!("v({net})")).map_err(|e| e.to_string())?;
                let (first, last) = (volts[0], volts[volts.len() - 1]);
                if (last - first).abs() < 0.5 * vdd {
                    return Err(format!("{}: net {net} does not switch on a {edge} input (from {first:.3} V to {last:.3} V)", deck.name));
                }
                let net_edge = if last > first { Edge::Rise } else { Edge::Fall };
                let cross = measure(&volts, thresholds.output, net_edge, net)?;
                measures.insert(format!("arrival:{net}"), cross - input_cross);
            }
            measures.insert("delay".to_string(), output_cross - input_cross);
            measures.insert("input_slew".to_string(), slew(&input, edge, INPUT)?);
            measures.insert("output_slew".to_string(), slew(&output, output_edge, OUTPUT)?);
            measures.insert("output_edge".to_string(), if output_edge == Edge::Rise { 1.0 } else { 0.0 });
            return Ok(measures);
        }
        Err(format!("{}: {OUTPUT} did not settle after {SETTLE_RETRIES} longer windows", deck.name))
    }
}

pub struct Job {
    /// Folder of the extracted netlists, one `CELL.spice` each
    pub netlists: PathBuf,
    pub kit_lib: PathBuf,
    pub limits: PathBuf,
    pub corners: Vec<String>,
    pub cache: PathBuf,
    pub out: PathBuf,
}

/// Simulate both input edges at every corner, in the order given
pub fn simulate(job: &Job) -> Result<(Vec<Run>, String), String> {
    if job.corners.is_empty() {
        return Err("path: no corner to simulate".to_string());
    }
    let corners: Vec<Corner> = job.corners.iter().map(|name| Corner::from_limits(&job.limits, name)).collect::<Result<_, _>>()?;
    let process = &corners[0].process;
    if let Some(other) = corners.iter().find(|c| c.process != *process) {
        return Err(format!("path: {} is of process {}, and {} of {process}; run each process on its own", other.name, other.process, corners[0].name));
    }
    let kit_file = job.kit_lib.display().to_string();
    let kit = liberty::parse_file(&job.kit_lib).map_err(|e| e.to_string())?;
    let thresholds = KitHeader::read(&kit, &kit_file)?.thresholds;
    let mut bench = PathBench {
        netlists: job.netlists.clone(),
        models: models_path()?,
        thresholds,
        cache: Cache::open(&job.cache).map_err(|e| format!("{}: {e}", job.cache.display()))?,
        version: spice::ngspice_version().map_err(|e| e.to_string())?,
        engine: None,
        loaded: None,
        transients: 0,
        cached: 0,
    };
    let mut runs = Vec::new();
    for corner in &corners {
        for edge in [Edge::Rise, Edge::Fall] {
            let run = bench.run(corner, edge)?;
            eprintln!(
                "path at {}: {} input, {} output, {:.2} ps",
                run.corner,
                run.input,
                run.output,
                run.delay_ns * 1e3
            );
            runs.push(run);
        }
    }
    let summary = format!("path: {} transients run, {} points from the cache", bench.transients, bench.cached);
    Ok((runs, summary))
}

/// Simulate and write the runs file, or nothing
pub fn run(job: &Job) -> Result<String, String> {
    let (runs, summary) = simulate(job)?;
    let file = RunsFile { deck: "decks/path.sp".to_string(), run: runs };
    let text = format!(
        "# Written by lastcorner path spice from ngspice runs of decks/path.sp\n{}",
        toml::to_string(&file).map_err(|e| e.to_string())?
    );
    crate::files::write_text(&job.out, &text)?;
    Ok(summary)
}

/// Read a runs file, refusing an edge that is not rise or fall and a figure that is not finite
pub fn read(path: &Path) -> Result<Vec<Run>, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
    let parsed: RunsFile = toml::from_str(&text).map_err(|e| format!("{file}: {e}"))?;
    for run in &parsed.run {
        parse_edge(&run.input).and(parse_edge(&run.output)).map_err(|e| format!("{file}: {} {e}", run.corner))?;
        if run.arrival_ns.len() != NETS.len() || run.arrival_ns.last() != Some(&run.delay_ns) {
            return Err(format!(
                "{file}: {} {} input: {} arrivals, the last {:?}, against {} cells ending at the path delay {}",
                run.corner,
                run.input,
                run.arrival_ns.len(),
                run.arrival_ns.last(),
                NETS.len(),
                run.delay_ns
            ));
        }
        for (name, value) in [("delay_ns", run.delay_ns), ("input_slew_ns", run.input_slew_ns), ("output_slew_ns", run.output_slew_ns)] {
            if !value.is_finite() || value <= 0.0 {
                return Err(format!("{file}: {} {} input: {name} is {value}, not a positive number", run.corner, run.input));
            }
        }
    }
    if parsed.run.is_empty() {
        return Err(format!("{file}: no run"));
    }
    Ok(parsed.run)
}
