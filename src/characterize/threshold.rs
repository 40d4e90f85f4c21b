// Switching threshold and crossover current of each stage

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::characterize::bench::models_path;
use crate::characterize::cell::{edge_name, write_atomic, CellView};
use crate::characterize::header::Corner;
use crate::characterize::netlist::{is_supply, Subckt};
use crate::model::points::Point;
use crate::spice::{self, Cache, Deck, Edge, Engine};

pub const THRESHOLD_DECK: &str = include_str!("../../decks/threshold.sp");
const DECK_NAME: &str = "decks/threshold.sp";

/// Step of the sweep that V_M and I_M are read from (V)
pub const SWEEP_STEP: f64 = 0.001;
/// Step of the first sweep over the whole supply, which finds where each stage crosses (V)
pub const COARSE_STEP: f64 = 0.01;
/// Points a sweep may take, room for 1 mV steps up to 5 V
const MAX_POINTS: usize = 6_000;
const CONVERGE_RETRIES: usize = 2;
/// Largest difference at V_M between the current a stage draws from its own VPWR and the
/// current it returns to its own VGND, as a fraction of the larger
pub const BALANCE: f64 = 0.01;
/// Process section of a corner given by supply and temperature
pub const PROCESS: &str = "tt";

const STAGE_VPWR: &str = "stage_vpwr";
const STAGE_VGND: &str = "stage_vgnd";

/// One stage held in DC: its input is swept and every other input of the cell is held
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Setting {
    /// Swept net, the related pin or the output of the stage before
    pub input: String,
    pub output: String,
    /// Levels of the cell inputs that are not swept
    pub held: BTreeMap<String, bool>,
}

impl Setting {
    pub fn label(&self) -> String {
        format!("{} from {} with {}", self.output, self.input, levels(&self.held))
    }
}

/// One arc part, side state and input edge, with the setting of each of its stages
#[derive(Debug, Clone, PartialEq)]
pub struct Part {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub side: BTreeMap<String, bool>,
    pub edge: Edge,
    /// Setting of each stage in path order
    pub stages: Vec<usize>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub parts: Vec<Part>,
    /// Distinct settings, each swept once a corner
    pub settings: Vec<Setting>,
}

/// Levels as `B=1 C=0`, or `none`
pub fn levels(values: &BTreeMap<String, bool>) -> String {
    if values.is_empty() {
        return "none".to_string();
    }
    values.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// Settings of every stage of every arc part, side state and input edge of one related pin.
/// A stage after the first is swept on its internal input with the pin at its level after the
/// edge, as the stage finds it in a transient.
pub fn plan_stages(subckt: &Subckt, view: &CellView, pin: &str) -> Result<Plan, String> {
    let arcs: Vec<_> = view.arcs()?.into_iter().filter(|arc| arc.related_pin == pin).collect();
    if arcs.is_empty() {
        return Err(format!("{}: pin {pin} has no timing arc", view.name));
    }
    let mut settings: Vec<Setting> = Vec::new();
    let mut parts = Vec::new();
    for arc in &arcs {
        for side in &arc.side_states {
            for edge in [Edge::Rise, Edge::Fall] {
                let chain = subckt.stage_nets(pin, &arc.output, &side.values, edge)?;
                let mut stages = Vec::new();
                for (k, net) in chain.iter().enumerate() {
                    let mut held = side.values.clone();
                    let input = match k {
                        0 => pin.to_string(),
                        _ => {
                            held.insert(pin.to_string(), edge == Edge::Rise);
                            chain[k - 1].clone()
                        }
                    };
                    for input_pin in &view.inputs {
                        if *input_pin != input && !held.contains_key(input_pin) {
                            return Err(format!(
                                "{}: input {input_pin} has no level for the stage of {net}",
                                view.name
                            ));
                        }
                    }
                    let setting = Setting { input, output: net.clone(), held };
                    let index = match settings.iter().position(|known| *known == setting) {
                        Some(index) => index,
                        None => {
                            settings.push(setting);
                            settings.len() - 1
                        }
                    };
                    stages.push(index);
                }
                parts.push(Part {
                    output: arc.output.clone(),
                    related_pin: pin.to_string(),
                    timing_sense: arc.timing_sense.clone(),
                    side: side.values.clone(),
                    edge,
                    stages,
                });
            }
        }
    }
    Ok(Plan { parts, settings })
}

/// Devices channel-connected to a stage's output, and the nets on their channels
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub devices: BTreeSet<usize>,
    pub nets: BTreeSet<String>,
}

pub fn stage_group(subckt: &Subckt, output: &str) -> Result<Group, String> {
    if is_supply(output) {
        return Err(format!("{}: {output} is a supply, not the output of a stage", subckt.name));
    }
    let mut devices = BTreeSet::new();
    let mut nets = BTreeSet::from([output.to_string()]);
    let mut frontier = vec![output.to_string()];
    while let Some(net) = frontier.pop() {
        for (index, device) in subckt.devices.iter().enumerate() {
            let other = match (device.drain == net, device.source == net) {
                (true, _) => &device.source,
                (_, true) => &device.drain,
                _ => continue,
            };
            devices.insert(index);
            if !is_supply(other) && nets.insert(other.clone()) {
                frontier.push(other.clone());
            }
        }
    }
    if devices.is_empty() {
        return Err(format!("{}: net {output} lies on no channel", subckt.name));
    }

    // refuse a channel on a body tie, whose current the stage supplies would miss
    for &index in &devices {
        let device = &subckt.devices[index];
        for end in [&device.drain, &device.source] {
            if end == "VPB" || end == "VNB" {
                return Err(format!(
                    "{}:{}: device {} of the stage of {output} has its channel on {end}, whose current is not measured",
                    subckt.file, device.line, device.name
                ));
            }
        }
    }
    Ok(Group { devices, nets })
}

/// Statements of one subcircuit, continuation lines joined, each with its first line
fn statements(text: &str, file: &str, cell: &str) -> Result<Vec<(usize, Vec<String>)>, String> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        match trimmed.strip_prefix('+') {
            Some(rest) => match joined.last_mut() {
                Some((_, last)) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => return Err(format!("{file}:{}: continuation line with nothing before it", index + 1)),
            },
            None => joined.push((index + 1, trimmed.to_string())),
        }
    }

    let mut body = None;
    for (line, statement) in joined {
        if statement.is_empty() || statement.starts_with('*') {
            continue;
        }
        let words: Vec<String> = statement.split_whitespace().map(str::to_string).collect();
        let head = words[0].to_ascii_lowercase();
        match body.as_mut() {
            None if head == ".subckt" && words.get(1).map(String::as_str) == Some(cell) => body = Some(Vec::new()),
            None => {}
            Some(found) if head == ".ends" => return Ok(std::mem::take(found)),
            Some(found) => found.push((line, words)),
        }
    }
    Err(format!("{file}: no complete subcircuit {cell}"))
}

/// The cell as a subcircuit of its own with one stage on its own supply terminals, and the
/// stage's input and output made ports where they are internal
fn stage_copy(
    body: &[(usize, Vec<String>)],
    subckt: &Subckt,
    name: &str,
    group: &Group,
    setting: &Setting,
) -> Result<String, String> {
    let file = &subckt.file;
    let mut ports = subckt.ports.clone();
    ports.extend([STAGE_VPWR.to_string(), STAGE_VGND.to_string()]);
    for net in [&setting.input, &setting.output] {
        if !subckt.ports.contains(net) {
            ports.push(net.clone());
        }
    }
    let mut lines = vec![format!(".subckt {name} {}", ports.join(" "))];

    let mut device = 0;
    for (line, words) in body {
        let head = words[0].to_ascii_lowercase();
        if head.starts_with('x') || head.starts_with('m') {
            let known = subckt.devices.get(device).filter(|known| known.name == words[0] && known.line == *line);
            if known.is_none() {
                return Err(format!(
                    "{file}:{line}: device {} is not the one the netlist reader found there",
                    words[0]
                ));
            }
            let mut words = words.clone();
            if group.devices.contains(&device) {
                for end in [1, 3] {
                    match words[end].as_str() {
                        "VPWR" => words[end] = STAGE_VPWR.to_string(),
                        "VGND" => words[end] = STAGE_VGND.to_string(),
                        _ => {}
                    }
                }
            }
            lines.push(words.join(" "));
            device += 1;
        } else {
            if head.starts_with('r') {
                if let Some(net) = words.iter().skip(1).take(2).find(|net| group.nets.contains(*net)) {
                    return Err(format!(
                        "{file}:{line}: resistor {} joins net {net} of the stage of {}, and its current would not be measured",
                        words[0], setting.output
                    ));
                }
            }
            lines.push(words.join(" "));
        }
    }
    if device != subckt.devices.len() {
        return Err(format!("{file}: {} devices copied of {}", device, subckt.devices.len()));
    }
    lines.push(".ends".to_string());
    Ok(lines.join("\n"))
}

/// The bench deck: one copy of the cell for each setting, every swept input on one source
pub fn deck_text(
    subckt: &Subckt,
    text: &str,
    view: &CellView,
    pin: &str,
    plan: &Plan,
    models: &Path,
    process: &str,
) -> Result<String, String> {
    let file = &subckt.file;
    let cell = &subckt.name;
    for device in &subckt.devices {
        for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
            if net == STAGE_VPWR || net == STAGE_VGND {
                return Err(format!(
                    "{file}:{}: net {net} of {} is a name the bench keeps for itself",
                    device.line, device.name
                ));
            }
        }
    }
    let outputs: Vec<&String> = view.outputs.iter().map(|(output, _)| output).collect();
    let body = statements(text, file, cell)?;

    let mut subckts = Vec::new();
    let mut stages = Vec::new();
    for (index, setting) in plan.settings.iter().enumerate() {
        let group = stage_group(subckt, &setting.output)?;
        if group.nets.contains(&setting.input) {
            return Err(format!(
                "{file}: input {} lies on the channel of the stage of {}",
                setting.input, setting.output
            ));
        }
        let name = format!("{cell}__stage{index}");
        subckts.push(format!("* stage {index}: {}", setting.label()));
        subckts.push(stage_copy(&body, subckt, &name, &group, setting)?);

        // connect the copy
        let mut nodes = Vec::new();
        for port in &subckt.ports {
            let node = if is_supply(port) {
                port.clone()
            } else if *port == setting.input {
                "sweep".to_string()
            } else if *port == setting.output {
                format!("s{index}_out")
            } else if let Some(level) = setting.held.get(port) {
                if *level { "high" } else { "low" }.to_string()
            } else if outputs.contains(&port) {
                format!("s{index}_open_{}", port.to_ascii_lowercase())
            } else {
                return Err(format!("{file}: port {port} of {cell} is no supply, no output and has no level"));
            };
            nodes.push(node);
        }
        nodes.extend([format!("s{index}_vpwr"), format!("s{index}_vgnd")]);
        if !subckt.ports.contains(&setting.input) {
            nodes.push("sweep".to_string());
        }
        if !subckt.ports.contains(&setting.output) {
            nodes.push(format!("s{index}_out"));
        }
        stages.push(format!("* stage {index}"));
        stages.push(format!("Vs{index}_vpwr s{index}_vpwr 0 'vdd'"));
        stages.push(format!("Vs{index}_vgnd s{index}_vgnd 0 0"));
        stages.push(format!("Xs{index} {} {name}", nodes.join(" ")));
        subckts.push(String::new());
    }

    Ok(THRESHOLD_DECK
        .replace("{cell}", cell)
        .replace("{pin}", pin)
        .replace("{models}", &models.display().to_string())
        .replace("{process}", process)
        .replace("{subckts}", subckts.join("\n").trim_end())
        .replace("{stages}", &stages.join("\n")))
}

/// Where the output of a stage comes down through its input, between two sweep points
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub index: usize,
    pub fraction: f64,
    /// Input voltage at the crossing (V)
    pub at: f64,
}

impl Crossing {
    /// Another vector of the sweep at the crossing
    pub fn value(&self, values: &[f64]) -> f64 {
        let low = values[self.index];
        match values.get(self.index + 1) {
            Some(high) if self.fraction != 0.0 => low + self.fraction * (high - low),
            _ => low,
        }
    }
}

/// The one point of an ascending sweep where the output falls through the swept input
pub fn crossing(sweep: &[f64], output: &[f64]) -> Result<Crossing, String> {
    if sweep.len() != output.len() {
        return Err(format!("{} sweep points against {} output points", sweep.len(), output.len()));
    }
    if sweep.len() < 2 {
        return Err(format!("a sweep of {} points", sweep.len()));
    }
    if let Some(index) = (0..sweep.len()).find(|&i| !sweep[i].is_finite() || !output[i].is_finite()) {
        return Err(format!("point {index} is {} V in and {} V out, not a number", sweep[index], output[index]));
    }
    if sweep.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("the sweep does not ascend".to_string());
    }

    // find where output less input changes sign, stepping over exact zeros
    let difference: Vec<f64> = output.iter().zip(sweep).map(|(out, input)| out - input).collect();
    let signed: Vec<usize> = (0..difference.len()).filter(|&i| difference[i] != 0.0).collect();
    let changes: Vec<(usize, usize)> = signed
        .windows(2)
        .filter(|pair| (difference[pair[0]] > 0.0) != (difference[pair[1]] > 0.0))
        .map(|pair| (pair[0], pair[1]))
        .collect();
    let last = sweep.len() - 1;
    let (before, after) = match changes.as_slice() {
        [] => {
            return Err(format!(
                "the output does not cross its input between {:.4} V and {:.4} V (output less input {:+.4} V at the start, {:+.4} V at the end)",
                sweep[0], sweep[last], difference[0], difference[last]
            ))
        }
        [one] => *one,
        many => {
            let places: Vec<String> = many.iter().map(|(i, _)| format!("{:.4} V", sweep[*i])).collect();
            return Err(format!("the output crosses its input {} times, near {}", many.len(), places.join(", ")));
        }
    };
    if difference[before] < 0.0 {
        return Err(format!(
            "the output rises through its input near {:.4} V, so the stage does not invert",
            sweep[before]
        ));
    }

    // take the middle of a run of exact zeros, else interpolate
    if after > before + 1 {
        let index = (before + after) / 2;
        return Ok(Crossing { index, fraction: 0.0, at: sweep[index] });
    }
    let fraction = difference[before] / (difference[before] - difference[after]);
    Ok(Crossing { index: before, fraction, at: sweep[before] + fraction * (sweep[after] - sweep[before]) })
}

/// Check that the current a stage draws from its own VPWR comes back through its own VGND
pub fn balanced(supply: f64, ground: f64) -> Result<(), String> {
    if !(supply.is_finite() && ground.is_finite()) {
        return Err(format!("stage currents {supply} A and {ground} A are not numbers"));
    }
    if supply <= 0.0 || ground <= 0.0 {
        return Err(format!(
            "the stage draws {:.6} uA from its VPWR and returns {:.6} uA to its VGND, and both must be positive",
            supply * 1e6,
            ground * 1e6
        ));
    }
    let larger = supply.max(ground);
    if (supply - ground).abs() > BALANCE * larger {
        return Err(format!(
            "the stage draws {:.6} uA from its VPWR but returns {:.6} uA to its VGND, {:.2} % apart against {} %, so current enters or leaves it elsewhere",
            supply * 1e6,
            ground * 1e6,
            100.0 * (supply - ground).abs() / larger,
            100.0 * BALANCE
        ));
    }
    Ok(())
}

/// V_M of one stage and the currents through its own supplies there
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StagePoint {
    /// Switching threshold (V)
    pub vm: f64,
    /// Current drawn from the stage's own VPWR at V_M, the crossover current I_M (A)
    pub supply: f64,
    /// Current returned to the stage's own VGND at V_M (A)
    pub ground: f64,
}

pub struct ThresholdBench {
    pub cell: String,
    pub plan: Plan,
    pub process: String,
    deck: Deck,
    cache: Cache,
    version: String,
    engine: Option<Engine>,
    /// DC sweeps run, counting neither retries nor cached ones
    pub runs: usize,
    pub cached: usize,
    pub loads: usize,
}

impl ThresholdBench {
    pub fn new(
        subckt: &Subckt,
        text: &str,
        view: &CellView,
        pin: &str,
        process: &str,
        cache: Cache,
    ) -> Result<ThresholdBench, String> {
        let plan = plan_stages(subckt, view, pin)?;
        let models = models_path()?;
        let deck_text = deck_text(subckt, text, view, pin, &plan, &models, process)?;
        let deck = Deck::new(format!("{DECK_NAME} for {} {pin}", subckt.name), deck_text, PathBuf::from("."));
        let version = spice::ngspice_version().map_err(|e| e.to_string())?;
        Ok(ThresholdBench {
            cell: subckt.name.clone(),
            plan,
            process: process.to_string(),
            deck,
            cache,
            version,
            engine: None,
            runs: 0,
            cached: 0,
            loads: 0,
        })
    }

    pub fn deck(&self) -> &Deck {
        &self.deck
    }

    fn engine(&mut self) -> Result<&mut Engine, String> {
        self.engine.as_mut().ok_or_else(|| format!("{}: no ngspice engine was started", self.deck.name))
    }

    /// One DC sweep of the shared input at one corner, checked to span what was asked
    fn run_sweep(&mut self, corner: &Corner, start: f64, stop: f64, step: f64) -> Result<Vec<f64>, String> {
        let name = self.deck.name.clone();
        let engine = self.engine()?;
        let params = [("vdd", corner.vdd), ("sweep_start", start), ("sweep_stop", stop), ("sweep_step", step)];
        engine.set_params(&params).map_err(|e| e.to_string())?;

        // the reset in set_params restores the deck's .temp, so set the corner's after it
        engine.command(&format!("option temp={}", corner.temp)).map_err(|e| e.to_string())?;
        engine.run_with_retries(MAX_POINTS, CONVERGE_RETRIES).map_err(|e| e.to_string())?;
        let sweep = engine.vector("v(sweep)").map_err(|e| e.to_string())?;
        self.runs += 1;
        let (Some(&first), Some(&last)) = (sweep.first(), sweep.last()) else {
            return Err(format!("{name} at {}: the sweep holds no point", corner.name));
        };
        if (first - start).abs() > 1e-9 || (last - stop).abs() > 0.5 * step {
            return Err(format!(
                "{name} at {}: the sweep runs from {first} V to {last} V, not from {start} V to {stop} V",
                corner.name
            ));
        }
        Ok(sweep)
    }

    /// V_M and the stage currents of every setting at one corner
    pub fn sweep(&mut self, corner: &Corner) -> Result<Vec<StagePoint>, String> {
        if corner.process != self.process {
            return Err(format!(
                "corner {} has process {}, and the bench holds section {}",
                corner.name, corner.process, self.process
            ));
        }
        let point = format!(
            "threshold vdd {:e} temp {:e} step {SWEEP_STEP:e} coarse {COARSE_STEP:e}",
            corner.vdd, corner.temp
        );
        let key = self.cache.key(&self.deck, &corner.process, &self.version, &point).map_err(|e| e.to_string())?;
        let values = match self.cache.get(&key).map_err(|e| e.to_string())? {
            Some(found) => {
                self.cached += 1;
                found
            }
            None => {
                let values = self.simulate(corner)?;
                self.cache.put(&key, &values).map_err(|e| format!("cache: {e}"))?;
                values
            }
        };

        // unpack and check every stage, cached or not
        let mut points = Vec::new();
        for (index, setting) in self.plan.settings.iter().enumerate() {
            let get = |what: &str| {
                values.get(&format!("{what}:{index}")).copied().ok_or_else(|| {
                    format!("{}: cached sweep at {} lacks {what} of stage {index}", self.deck.name, corner.name)
                })
            };
            let point = StagePoint { vm: get("vm")?, supply: get("supply")?, ground: get("ground")? };
            balanced(point.supply, point.ground)
                .map_err(|e| format!("{} at {}: stage {}: {e}", self.cell, corner.name, setting.label()))?;
            points.push(point);
        }
        Ok(points)
    }

    fn simulate(&mut self, corner: &Corner) -> Result<BTreeMap<String, f64>, String> {
        if self.engine.is_none() {
            self.engine = Some(Engine::start().map_err(|e| e.to_string())?);
        }
        if self.loads == 0 {
            eprintln!("threshold: loading {} with the device models", self.deck.name);
            let deck = self.deck.clone();
            self.engine()?.load(&deck).map_err(|e| e.to_string())?;
            self.loads += 1;
        }

        // a coarse sweep over the whole supply finds each stage's crossing, and a fine one
        // over the span of all crossings measures them, because a fine sweep of a cell with
        // several copies costs some 15 s a corner
        let labels: Vec<String> = self.plan.settings.iter().map(|setting| setting.label()).collect();
        let cell = self.cell.clone();
        let coarse = self.run_sweep(corner, 0.0, corner.vdd, COARSE_STEP)?;
        let (mut low, mut high) = (corner.vdd, 0.0f64);
        for (index, label) in labels.iter().enumerate() {
            let context = format!("{cell} at {}: stage {label}", corner.name);
            let output = self.engine()?.vector(&format!("v(s{index}_out)")).map_err(|e| e.to_string())?;
            let found = crossing(&coarse, &output).map_err(|e| format!("{context}: {e}"))?;
            low = low.min(coarse[found.index]);
            high = high.max(coarse[(found.index + 1).min(coarse.len() - 1)]);
        }
        let (start, stop) = fine_span(low, high, corner.vdd);
        let sweep = self.run_sweep(corner, start, stop, SWEEP_STEP)?;
        let engine = self.engine()?;

        let mut values = BTreeMap::new();
        for (index, label) in labels.iter().enumerate() {
            let context = format!("{cell} at {}: stage {label}", corner.name);
            let output = engine.vector(&format!("v(s{index}_out)")).map_err(|e| e.to_string())?;
            let supply = engine.vector(&format!("i(vs{index}_vpwr)")).map_err(|e| e.to_string())?;
            let ground = engine.vector(&format!("i(vs{index}_vgnd)")).map_err(|e| e.to_string())?;
            if supply.len() != sweep.len() || ground.len() != sweep.len() {
                return Err(format!(
                    "{context}: the supply currents have {} and {} points against {} swept",
                    supply.len(),
                    ground.len(),
                    sweep.len()
                ));
            }
            let found = crossing(&sweep, &output).map_err(|e| format!("{context}: {e}"))?;

            // a source delivering current reads negative in ngspice
            values.insert(format!("vm:{index}"), found.at);
            values.insert(format!("supply:{index}"), -found.value(&supply));
            values.insert(format!("ground:{index}"), found.value(&ground));
        }
        Ok(values)
    }
}

/// Span of the fine sweep: every coarse crossing interval and one coarse step on each side,
/// on the fine step's grid and inside the supply
pub fn fine_span(low: f64, high: f64, vdd: f64) -> (f64, f64) {
    let start = (((low - COARSE_STEP) / SWEEP_STEP).floor() * SWEEP_STEP).max(0.0);
    let stop = (((high + COARSE_STEP) / SWEEP_STEP).ceil() * SWEEP_STEP).min(vdd);
    (start, stop)
}

/// A corner at any supply and temperature, named in the kit's spelling
pub fn corner_at(vdd: f64, temp: f64) -> Result<Corner, String> {
    if !(vdd.is_finite() && vdd > 0.0) {
        return Err(format!("supply {vdd} V is not a positive number"));
    }
    if !(temp.is_finite() && temp > -273.15) {
        return Err(format!("temperature {temp} C is not a temperature"));
    }
    Ok(Corner { name: Point::new(vdd, temp).corner(), process: PROCESS.to_string(), vdd, temp })
}

/// Corners named in the limits file, then corners given by supply and temperature in pairs
pub fn corners(limits: &Path, names: &[String], supplies: &[f64], temperatures: &[f64]) -> Result<Vec<Corner>, String> {
    if supplies.len() != temperatures.len() {
        return Err(format!(
            "{} supplies and {} temperatures given, and each --vdd takes one --temp",
            supplies.len(),
            temperatures.len()
        ));
    }
    let mut corners = Vec::new();
    for name in names {
        corners.push(Corner::resolve(limits, name)?);
    }
    for (vdd, temp) in supplies.iter().zip(temperatures) {
        corners.push(corner_at(*vdd, *temp)?);
    }
    if corners.is_empty() {
        return Err("no corner: name one with --corner, or give --vdd and --temp".to_string());
    }
    for (index, corner) in corners.iter().enumerate() {
        if corners[..index].iter().any(|other| other.name == corner.name) {
            return Err(format!("corner {} is given twice", corner.name));
        }
    }
    Ok(corners)
}

pub struct Job {
    pub cell: String,
    pub pin: String,
    pub netlist: PathBuf,
    pub kit_lib: PathBuf,
    /// Corner that l = ln(I_M,cal / I_M) is taken against, always swept first
    pub calibration: Corner,
    pub corners: Vec<Corner>,
    pub cache: PathBuf,
    pub out: Option<PathBuf>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ThresholdFile {
    pub cell: String,
    pub pin: String,
    pub calibration: String,
    pub sweep_step_v: f64,
    pub corner: Vec<CornerRecord>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CornerRecord {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub part: Vec<PartRecord>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PartRecord {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    /// Side inputs as `B=1`, or `none`
    pub side: String,
    pub input_edge: String,
    pub stage: Vec<StageRecord>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StageRecord {
    pub net: String,
    pub input: String,
    pub vm_v: f64,
    /// Crossover current from the stage's own VPWR (uA)
    pub im_ua: f64,
    /// Current into the stage's own VGND at the same point (uA)
    pub ground_ua: f64,
    /// ln(I_M at the calibration corner / I_M)
    pub l: f64,
}

impl ThresholdFile {
    pub fn read(path: &Path) -> Result<ThresholdFile, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        let text = toml::to_string(self).map_err(|e| format!("{}: {e}", path.display()))?;
        write_atomic(path, &format!("# Written by lastcorner threshold from ngspice DC sweeps\n{text}"))
    }
}

/// Records of every part at one corner, with l against the calibration sweep
pub fn records(
    plan: &Plan,
    corner: &Corner,
    points: &[StagePoint],
    calibration: &[StagePoint],
) -> Result<CornerRecord, String> {
    let mut parts = Vec::new();
    for part in &plan.parts {
        let mut stages = Vec::new();
        for &index in &part.stages {
            let setting = &plan.settings[index];
            let (point, reference) = (points[index], calibration[index]);
            let l = (reference.supply / point.supply).ln();
            if !l.is_finite() {
                return Err(format!("{}: l of stage {} is {l}", corner.name, setting.label()));
            }
            stages.push(StageRecord {
                net: setting.output.clone(),
                input: setting.input.clone(),
                vm_v: point.vm,
                im_ua: point.supply * 1e6,
                ground_ua: point.ground * 1e6,
                l,
            });
        }
        parts.push(PartRecord {
            output: part.output.clone(),
            related_pin: part.related_pin.clone(),
            timing_sense: part.timing_sense.clone(),
            side: levels(&part.side),
            input_edge: edge_name(part.edge).to_string(),
            stage: stages,
        });
    }
    Ok(CornerRecord {
        name: corner.name.clone(),
        process: corner.process.clone(),
        vdd: corner.vdd,
        temp: corner.temp,
        part: parts,
    })
}

/// Table of one corner, one row a stage
pub fn table(cell: &str, record: &CornerRecord) -> String {
    let mut lines = vec![
        format!("{cell} at {} ({:.2} V, {} C)", record.name, record.vdd, record.temp),
        "| arc | side inputs | input edge | stage | input | V_M (V) | I_M (uA) | l |".to_string(),
        "|---|---|---|---|---|---|---|---|".to_string(),
    ];
    for part in &record.part {
        for stage in &part.stage {
            lines.push(format!(
                "| {} -> {} {} | {} | {} | {} | {} | {:.4} | {:.4} | {:.3} |",
                part.related_pin,
                part.output,
                part.timing_sense,
                part.side,
                part.input_edge,
                stage.net,
                stage.input,
                stage.vm_v,
                stage.im_ua,
                stage.l
            ));
        }
    }
    lines.join("\n")
}

pub fn run(job: &Job) -> Result<String, String> {
    let start = Instant::now();
    let view = crate::characterize::cell::kit_pin(&job.kit_lib, &job.cell, &job.pin)?.view;
    let netlist = job.netlist.display().to_string();
    let text = std::fs::read_to_string(&job.netlist).map_err(|e| format!("{netlist}: cannot read netlist: {e}"))?;
    let subckt = Subckt::parse(&text, &netlist, &job.cell).map_err(|e| e.to_string())?;
    for pin in view.inputs.iter().chain(view.outputs.iter().map(|(output, _)| output)) {
        if !subckt.ports.contains(pin) {
            return Err(format!("{netlist}: no port {pin} on {}", job.cell));
        }
    }

    let cache = Cache::open(&job.cache).map_err(|e| format!("{}: {e}", job.cache.display()))?;
    let mut bench = ThresholdBench::new(&subckt, &text, &view, &job.pin, &job.calibration.process, cache)?;
    eprintln!(
        "threshold: {} {}: {} arc parts, {} stage settings",
        job.cell,
        job.pin,
        bench.plan.parts.len(),
        bench.plan.settings.len()
    );

    // sweep the calibration corner first, then every other
    let calibration = bench.sweep(&job.calibration)?;
    let mut corners = vec![job.calibration.clone()];
    corners.extend(job.corners.iter().filter(|corner| corner.name != job.calibration.name).cloned());
    let mut file = ThresholdFile {
        cell: job.cell.clone(),
        pin: job.pin.clone(),
        calibration: job.calibration.name.clone(),
        sweep_step_v: SWEEP_STEP,
        corner: Vec::new(),
    };
    let mut report = Vec::new();
    for corner in &corners {
        eprintln!("threshold: sweep at {} ({:.2} V, {} C)", corner.name, corner.vdd, corner.temp);
        let points = if corner.name == job.calibration.name { calibration.clone() } else { bench.sweep(corner)? };
        let record = records(&bench.plan, corner, &points, &calibration)?;
        report.push(table(&job.cell, &record));
        file.corner.push(record);
    }

    if let Some(out) = &job.out {
        file.write(out)?;
        report.push(format!("written to {}", out.display()));
    }
    report.push(format!(
        "threshold: {} {}: {} DC sweeps run, {} from the cache, {} deck loads, {:.1} s",
        job.cell,
        job.pin,
        bench.runs,
        bench.cached,
        bench.loads,
        start.elapsed().as_secs_f64()
    ));
    Ok(report.join("\n\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUFFER: &str = "\
* two stages
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.52
+ l=0.15
X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
C0 A a_27_47# 0.18544f
C1 VPWR X 0.08978f
.ends
";

    const NAND: &str = "\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
";

    fn buffer() -> Subckt {
        Subckt::parse(BUFFER, "buf.spice", "sky130_fd_sc_hd__buf_1").unwrap()
    }

    fn view(name: &str, inputs: &[&str], output: &str, function: &str) -> CellView {
        CellView {
            name: name.to_string(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            outputs: vec![(output.to_string(), function.to_string())],
        }
    }

    fn buffer_view() -> CellView {
        view("sky130_fd_sc_hd__buf_1", &["A"], "X", "(A)")
    }

    fn sweep(points: &[(f64, f64)]) -> (Vec<f64>, Vec<f64>) {
        points.iter().copied().unzip()
    }

    #[test]
    fn buffer_settings() {
        eprintln!("settings of buf_1: the first stage once, the second once for each pin level");
        let plan = plan_stages(&buffer(), &buffer_view(), "A").unwrap();
        for setting in &plan.settings {
            eprintln!("  {}", setting.label());
        }
        assert_eq!(plan.parts.len(), 2);
        assert_eq!(plan.settings.len(), 3);
        assert_eq!(plan.settings[0], Setting { input: "A".into(), output: "a_27_47#".into(), held: BTreeMap::new() });
        assert_eq!(plan.settings[1].input, "a_27_47#");
        assert_eq!(plan.settings[1].held, BTreeMap::from([("A".to_string(), true)]));
        assert_eq!(plan.settings[2].held, BTreeMap::from([("A".to_string(), false)]));
        assert_eq!(plan.parts[0].stages, vec![0, 1]);
        assert_eq!(plan.parts[1].stages, vec![0, 2]);
    }

    #[test]
    fn nand_holds_its_side_input() {
        eprintln!("nand2_1 from B holds A high, and both edges share one setting");
        let cell = Subckt::parse(NAND, "nand.spice", "sky130_fd_sc_hd__nand2_1").unwrap();
        let plan = plan_stages(&cell, &view("sky130_fd_sc_hd__nand2_1", &["A", "B"], "Y", "!(A&B)"), "B").unwrap();
        assert_eq!(plan.settings.len(), 1);
        assert_eq!(plan.settings[0].label(), "Y from B with A=1");
        assert_eq!(plan.parts.len(), 2);
        assert_eq!(stage_group(&cell, "Y").unwrap().devices, BTreeSet::from([0, 1, 2, 3]));
    }

    #[test]
    fn groups_of_the_buffer() {
        eprintln!("channel-connected groups of both buf_1 stages");
        let cell = buffer();
        let first = stage_group(&cell, "a_27_47#").unwrap();
        assert_eq!(first.devices, BTreeSet::from([0, 3]));
        let second = stage_group(&cell, "X").unwrap();
        assert_eq!(second.devices, BTreeSet::from([1, 2]));
        assert_eq!(second.nets, BTreeSet::from(["X".to_string()]));
        assert!(stage_group(&cell, "VPWR").unwrap_err().contains("is a supply"));
        assert!(stage_group(&cell, "A").unwrap_err().contains("net A lies on no channel"));

        let body_tied = BUFFER.replace("X1 X a_27_47# VGND VNB", "X1 X a_27_47# VNB VNB");
        let cell = Subckt::parse(&body_tied, "tied.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        let error = stage_group(&cell, "X").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("tied.spice:4: device X1 of the stage of X has its channel on VNB"), "{error}");
    }

    #[test]
    fn copy_moves_only_the_stage_supplies() {
        eprintln!("the second stage of buf_1 on its own supplies, its input made a port");
        let cell = buffer();
        let body = statements(BUFFER, "buf.spice", &cell.name).unwrap();
        let setting =
            Setting { input: "a_27_47#".into(), output: "X".into(), held: BTreeMap::from([("A".into(), true)]) };
        let copy = stage_copy(&body, &cell, "copy", &stage_group(&cell, "X").unwrap(), &setting).unwrap();
        eprintln!("{copy}");
        let lines: Vec<&str> = copy.lines().collect();
        assert_eq!(lines[0], ".subckt copy A VGND VNB VPB VPWR X stage_vpwr stage_vgnd a_27_47#");
        assert_eq!(lines[1], "X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15");
        assert_eq!(lines[2], "X1 X a_27_47# stage_vgnd VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15");
        assert_eq!(lines[3], "X2 X a_27_47# stage_vpwr VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15");
        assert_eq!(lines[4], "X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15");
        assert_eq!(lines[6], "C1 VPWR X 0.08978f");
        assert_eq!(lines.last(), Some(&".ends"));
    }

    #[test]
    fn deck_connects_every_setting() {
        eprintln!("the buf_1 deck: three copies on the one swept source");
        let cell = buffer();
        let plan = plan_stages(&cell, &buffer_view(), "A").unwrap();
        let text = deck_text(&cell, BUFFER, &buffer_view(), "A", &plan, Path::new("models.lib"), "tt").unwrap();
        assert!(text.starts_with("* lastcorner threshold bench: stages of sky130_fd_sc_hd__buf_1 from pin A\n"));
        assert!(!text.contains('{'), "unfilled template field in\n{text}");
        assert!(text
            .contains("Xs0 sweep VGND VNB VPB VPWR s0_open_x s0_vpwr s0_vgnd s0_out sky130_fd_sc_hd__buf_1__stage0"));
        assert!(text.contains("Xs1 high VGND VNB VPB VPWR s1_out s1_vpwr s1_vgnd sweep sky130_fd_sc_hd__buf_1__stage1"));
        assert!(text.contains("Xs2 low VGND VNB VPB VPWR s2_out s2_vpwr s2_vgnd sweep sky130_fd_sc_hd__buf_1__stage2"));
        assert!(text.contains("Vs2_vpwr s2_vpwr 0 'vdd'"));
    }

    #[test]
    fn garbled_netlists_fail() {
        eprintln!("a resistor on a stage, a kept name and a missing subcircuit fail naming file and line");
        let resistor = BUFFER.replace(".ends", "R0 X VPWR 1k\n.ends");
        let cell = Subckt::parse(&resistor, "resistor.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        let plan = plan_stages(&cell, &buffer_view(), "A").unwrap();
        let error = deck_text(&cell, &resistor, &buffer_view(), "A", &plan, Path::new("m.lib"), "tt").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("resistor.spice:10: resistor R0 joins net X"), "{error}");

        let kept = BUFFER.replace("a_27_47#", "stage_vpwr");
        let cell = Subckt::parse(&kept, "kept.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        let plan = plan_stages(&cell, &buffer_view(), "A").unwrap();
        let error = deck_text(&cell, &kept, &buffer_view(), "A", &plan, Path::new("m.lib"), "tt").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("kept.spice:3: net stage_vpwr of X0"), "{error}");

        let error =
            statements(BUFFER.replace(".ends", "").as_str(), "open.spice", "sky130_fd_sc_hd__buf_1").unwrap_err();
        assert_eq!(error, "open.spice: no complete subcircuit sky130_fd_sc_hd__buf_1");
        assert!(statements("+ l=0.15\n", "lead.spice", "x").unwrap_err().starts_with("lead.spice:1:"));
    }

    #[test]
    fn side_input_without_level_fails() {
        eprintln!("a cell input that is neither swept nor held");
        let cell = Subckt::parse(NAND, "nand.spice", "sky130_fd_sc_hd__nand2_1").unwrap();
        let extra = view("sky130_fd_sc_hd__nand2_1", &["A", "B", "C"], "Y", "!(A&B)");
        let error = plan_stages(&cell, &extra, "A").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("input C has no level for the stage of Y"), "{error}");
        let error = plan_stages(&cell, &extra, "D").unwrap_err();
        assert!(error.contains("pin D has no timing arc"), "{error}");
    }

    #[test]
    fn crossing_is_interpolated() {
        eprintln!("an inverter-like curve crosses once, between 0.7 and 0.8 V");
        let (input, output) = sweep(&[(0.6, 1.5), (0.7, 1.0), (0.8, 0.3), (0.9, 0.1)]);
        let found = crossing(&input, &output).unwrap();
        // output less input goes from 0.3 to -0.5, so the crossing is 3/8 of the step on
        assert_eq!(found.index, 1);
        assert!((found.fraction - 0.375).abs() < 1e-12);
        assert!((found.at - 0.7375).abs() < 1e-12);
        assert!((found.value(&[0.0, 2.0, 10.0, 0.0]) - 5.0).abs() < 1e-12);
    }

    #[test]
    fn exact_zeros_give_their_middle() {
        eprintln!("a curve that meets its input on three points takes the middle one");
        let (input, output) = sweep(&[(0.1, 0.5), (0.2, 0.2), (0.3, 0.3), (0.4, 0.4), (0.5, 0.2)]);
        let found = crossing(&input, &output).unwrap();
        assert_eq!((found.index, found.fraction, found.at), (2, 0.0, 0.3));
        assert_eq!(found.value(&[1.0, 2.0, 3.0, 4.0, 5.0]), 3.0);
    }

    #[test]
    fn curves_that_do_not_cross_once_fail() {
        eprintln!("no crossing, a rising crossing and two crossings all fail");
        let cases = [
            (
                "above",
                vec![(0.0, 1.8), (0.9, 1.7), (1.8, 1.81)],
                "does not cross its input between 0.0000 V and 1.8000 V",
            ),
            ("below", vec![(0.0, -0.01), (0.9, 0.0), (1.8, 1.79)], "does not cross"),
            ("rising", vec![(0.0, 0.0 - 0.1), (0.9, 1.0), (1.8, 1.9)], "does not invert"),
            ("twice", vec![(0.0, 1.8), (0.5, 0.2), (1.0, 1.5), (1.5, 0.0)], "crosses its input 3 times"),
        ];
        for (name, points, message) in cases {
            let (input, output) = sweep(&points);
            let error = crossing(&input, &output).unwrap_err();
            eprintln!("  {name}: {error}");
            assert!(error.contains(message), "{name}: {error}");
        }
        assert!(crossing(&[0.0, 1.0], &[1.0]).unwrap_err().contains("2 sweep points against 1"));
        assert!(crossing(&[0.0], &[1.0]).unwrap_err().contains("a sweep of 1 points"));
        assert!(crossing(&[0.0, 1.0], &[1.0, f64::NAN]).unwrap_err().contains("not a number"));
        assert!(crossing(&[1.0, 0.0], &[0.0, 1.0]).unwrap_err().contains("does not ascend"));
    }

    #[test]
    fn fine_span_holds_every_crossing_interval() {
        eprintln!("the fine sweep runs one coarse step past the crossings, on the 1 mV grid, inside the supply");
        let (start, stop) = fine_span(0.68, 0.83, 1.8);
        assert!((start - 0.67).abs() < 1e-12 && (stop - 0.84).abs() < 1e-12, "{start} {stop}");
        let (start, stop) = fine_span(0.6834, 0.7011, 1.6);
        assert!((start - 0.673).abs() < 1e-12 && (stop - 0.712).abs() < 1e-12, "{start} {stop}");
        assert_eq!(fine_span(0.005, 1.795, 1.8), (0.0, 1.8));
    }

    #[test]
    fn balance_bound_on_both_sides() {
        eprintln!("supply and ground currents 1 % apart hold, just past it fail, in both orders");
        assert!(balanced(1.0e-6, 0.9901e-6).is_ok());
        assert!(balanced(0.9901e-6, 1.0e-6).is_ok());
        let error = balanced(1.0e-6, 0.9899e-6).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("1.01 % apart against 1 %"), "{error}");
        assert!(balanced(0.9899e-6, 1.0e-6).is_err());
        assert!(balanced(2.0e-6, 1.0e-6).is_err());
        assert!(balanced(1.0e-6, 2.0e-6).is_err());
        assert!(balanced(-1.0e-6, -1.0e-6).unwrap_err().contains("both must be positive"));
        assert!(balanced(0.0, 0.0).is_err());
        assert!(balanced(f64::NAN, 1.0e-6).unwrap_err().contains("not numbers"));
    }

    #[test]
    fn corners_by_name_and_by_value() {
        eprintln!("corners from the limits file and from supply and temperature");
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lastcorner.limits.toml");
        let found = corners(&limits, &["tt_n40C_1v60".to_string()], &[1.55, 2.0], &[-45.0, 130.0]).unwrap();
        let names: Vec<&str> = found.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt_n40C_1v60", "tt_n45C_1v55", "tt_130C_2v00"]);
        assert_eq!((found[1].vdd, found[1].temp, found[1].process.as_str()), (1.55, -45.0, "tt"));

        let named = corners(&limits, &["tt_n45C_1v80".to_string()], &[], &[]).unwrap();
        assert_eq!((named[0].vdd, named[0].temp), (1.8, -45.0));
        let error = corners(&limits, &["tt_n45X_1v80".to_string()], &[], &[]).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("lastcorner.limits.toml: no corner tt_n45X_1v80"), "{error}");
        assert!(corners(&limits, &[], &[1.55], &[]).unwrap_err().contains("each --vdd takes one --temp"));
        assert!(corners(&limits, &[], &[], &[]).unwrap_err().starts_with("no corner"));
        assert!(corners(&limits, &[], &[0.0], &[25.0]).unwrap_err().contains("not a positive number"));
        assert!(corners(&limits, &[], &[1.8], &[f64::NAN]).unwrap_err().contains("not a temperature"));
        let twice = corners(&limits, &["tt_025C_1v80".to_string()], &[1.8], &[25.0]).unwrap_err();
        assert_eq!(twice, "corner tt_025C_1v80 is given twice");
    }
}
