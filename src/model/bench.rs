//! Device benches on libngspice

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::characterize::bench::models_path;
use crate::model::device::{Device, Polarity};
use crate::model::points::{Point, CALIBRATION};
use crate::spice::{self, Cache, Deck, Edge, Engine};

pub const DC_DECK: &str = include_str!("../../decks/device_dc.sp");
pub const TAU_DECK: &str = include_str!("../../decks/device_tau.sp");
const DC_NAME: &str = "decks/device_dc.sp";
const TAU_NAME: &str = "decks/device_tau.sp";

/// Model section of every device run
pub const PROCESS: &str = "tt";

/// Loads of the test structure, as multiples of its input capacitance
pub const LOAD_RATIOS: [f64; 5] = [2.0, 4.0, 6.0, 8.0, 10.0];
/// Input ramp of the fast-input transient (s)
pub const INPUT_EDGE: f64 = 10e-12;
const RISE_AT: f64 = 20e-12;
/// Time from each input edge to the next, doubled while an output has not settled (s)
pub const FIRST_WINDOW: f64 = 2e-9;
pub const WINDOW_RETRIES: usize = 2;
/// Largest time step of the transient (s)
pub const TIME_STEP: f64 = 1e-12;
/// An output is settled within this fraction of the supply from its rail
pub const SETTLED: f64 = 0.02;
/// Input capacitance assumed for the loads of the run that measures it (F)
pub const FIRST_CIN: f64 = 2e-15;

/// Threshold and supply sweeps (V)
pub const SWEEP_TOP: f64 = 1.95;
pub const SWEEP_STEP: f64 = 0.005;
pub const SUPPLY_BOTTOM: f64 = 0.4;

const TRAN_MAX_POINTS: usize = 60_000;
const DC_MAX_POINTS: usize = 2_000;
const CONVERGE_RETRIES: usize = 2;

/// The 20 % to 80 % transition is 0.6 of the full swing
pub const SLEW_TO_SWING: f64 = 0.6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum DcMode {
    /// Gate swept from 0 V with the drain at a fixed voltage
    Threshold { vds: f64 },
    /// Gate and drain together, Vgs = Vds = Vdd
    Supply,
    /// Gate and drain together at one supply
    Single { vdd: f64 },
    /// Drain swept from 0 V with the gate at a fixed voltage
    Output { vgs: f64 },
}

impl DcMode {
    fn params(&self) -> Vec<(&'static str, f64)> {
        let (gate_gain, gate_offset, drain_gain, drain_offset, start, stop) = match *self {
            DcMode::Threshold { vds } => (1.0, 0.0, 0.0, vds, 0.0, SWEEP_TOP),
            DcMode::Supply => (1.0, 0.0, 1.0, 0.0, SUPPLY_BOTTOM, SWEEP_TOP),
            DcMode::Single { vdd } => (1.0, 0.0, 1.0, 0.0, vdd, vdd),
            DcMode::Output { vgs } => (0.0, vgs, 1.0, 0.0, 0.0, SWEEP_TOP),
        };
        vec![
            ("gate_gain", gate_gain),
            ("gate_offset", gate_offset),
            ("drain_gain", drain_gain),
            ("drain_offset", drain_offset),
            ("sweep_start", start),
            ("sweep_stop", stop),
            ("sweep_step", SWEEP_STEP),
        ]
    }
}

/// Signed drain currents of every device against the swept voltage
#[derive(Debug, Clone, PartialEq)]
pub struct DcSweep {
    pub sweep: Vec<f64>,
    pub current: BTreeMap<String, Vec<f64>>,
}

/// One fast-input transient of every test structure
#[derive(Debug, Clone, PartialEq)]
pub struct TauRun {
    /// Input capacitance by charge over swing (F)
    pub cin: BTreeMap<String, f64>,
    /// Full-swing output transition of the device's own edge at each load ratio (s)
    pub transitions: BTreeMap<String, Vec<f64>>,
}

/// A finished transient's figures, or the first output that has not settled
enum Measured {
    Values(BTreeMap<String, f64>),
    Unsettled(String),
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Loaded {
    Dc,
    Tau,
}

pub struct DeviceBench {
    pub devices: Vec<&'static Device>,
    dc: Deck,
    tau: Deck,
    cache: Cache,
    version: String,
    engine: Option<Engine>,
    loaded: Option<Loaded>,
    /// ngspice runs, counting retries
    pub runs: usize,
    /// Points answered by the cache
    pub cached: usize,
    /// Deck loads, each of which reads the device models
    pub deck_loads: usize,
    /// Transients run again with a longer window, because an output had not settled
    pub longer_windows: usize,
}

fn model_line(device: &Device) -> String {
    format!("{} w={} l={}", device.model(), device.width, device.length)
}

/// Instance lines of a pull network from its output side down to its rail. A
/// stack's devices are numbered from the output, `{instance}_1` first, and
/// share one gate and one bulk, as in the cells.
fn pull_network(
    device: &Device,
    instance: &str,
    [drain, gate, rail, bulk]: [&str; 4],
    internal: impl Fn(u32) -> String,
) -> Vec<String> {
    let model = model_line(device);
    if device.series == 1 {
        return vec![format!("{instance} {drain} {gate} {rail} {bulk} {model}")];
    }
    (1..=device.series)
        .map(|position| {
            let upper = if position == 1 { drain.to_string() } else { internal(position - 1) };
            let lower = if position == device.series { rail.to_string() } else { internal(position) };
            format!("{instance}_{position} {upper} {gate} {lower} {bulk} {model}")
        })
        .collect()
}

fn dc_text(devices: &[&'static Device], models: &str) -> String {
    let mut duts = Vec::new();
    for device in devices {
        let name = device.name;
        let sign = match device.polarity {
            Polarity::N => "",
            Polarity::P => "-",
        };
        duts.push(format!("* {name}"));
        duts.push(format!(
            "Bgate_{name} gate_{name} 0 V='{sign}(gate_gain*v(sweep)+gate_offset)'"
        ));
        duts.push(format!(
            "Bdrain_{name} drain_{name} 0 V='{sign}(drain_gain*v(sweep)+drain_offset)'"
        ));
        duts.push(format!("Vsource_{name} source_{name} 0 0"));
        let source = format!("source_{name}");
        duts.extend(pull_network(
            device,
            &format!("X{name}"),
            [&format!("drain_{name}"), &format!("gate_{name}"), &source, &source],
            |position| format!("mid{position}_{name}"),
        ));
    }
    let names: Vec<&str> = devices.iter().map(|device| device.name).collect();
    DC_DECK
        .replace("{devices}", &names.join(", "))
        .replace("{models}", models)
        .replace("{process}", PROCESS)
        .replace("{duts}", &duts.join("\n"))
}

fn tau_text(devices: &[&'static Device], models: &str) -> String {
    let mut loads = Vec::new();
    let mut structures = Vec::new();
    for device in devices {
        let name = device.name;
        let (n, p) = device.structure();
        loads.push(format!(".param cin_{name}={FIRST_CIN:e}"));
        structures.push(String::new());
        if device.is_stack() {
            structures.push(format!(
                "* {name}, {} {} in series with every gate on the input, with {} as its partner",
                device.series, device.element, device.partner
            ));
        } else {
            structures.push(format!("* {name}, with {} as its partner", device.partner));
        }
        structures.push(format!(".subckt inverter_{name} in out vdd"));
        structures.extend(pull_network(n, "Xn", ["out", "in", "0", "0"], |position| format!("n{position}")));
        structures.extend(pull_network(p, "Xp", ["out", "in", "vdd", "vdd"], |position| format!("p{position}")));
        structures.push(".ends".to_string());
        structures.push(format!(
            "Vsense_{name} sense_{name} 0 pwl(0 0 'rise_at' 0 'rise_at+edge' 'vdd' 'fall_at' 'vdd' 'fall_at+edge' 0)"
        ));
        structures.push(format!(
            "Xsense_{name} sense_{name} sense_out_{name} vdd inverter_{name}"
        ));
        for ratio in LOAD_RATIOS {
            let m = ratio as u32;
            structures.push(format!("Xload_{name}_{m} in out_{name}_{m} vdd inverter_{name}"));
            structures.push(format!("Cload_{name}_{m} out_{name}_{m} 0 '{m}*cin_{name}'"));
        }
    }
    let names: Vec<&str> = devices.iter().map(|device| device.name).collect();
    TAU_DECK
        .replace("{devices}", &names.join(", "))
        .replace("{models}", models)
        .replace("{process}", PROCESS)
        .replace("{loads}", &loads.join("\n"))
        .replace("{structures}", &structures.join("\n"))
}

fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    let index = time.partition_point(|t| *t < at);
    if index == 0 {
        return values[0];
    }
    if index >= time.len() {
        return values[values.len() - 1];
    }
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return values[index];
    }
    values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
}

impl DeviceBench {
    pub fn new(devices: Vec<&'static Device>, cache: Cache) -> Result<DeviceBench, String> {
        if devices.is_empty() {
            return Err("a device bench needs at least one device".to_string());
        }
        let models = models_path()?.display().to_string();
        let dc = Deck::new(DC_NAME, dc_text(&devices, &models), PathBuf::from("."));
        let tau = Deck::new(TAU_NAME, tau_text(&devices, &models), PathBuf::from("."));
        let version = spice::ngspice_version().map_err(|e| e.to_string())?;
        Ok(DeviceBench {
            devices,
            dc,
            tau,
            cache,
            version,
            engine: None,
            loaded: None,
            runs: 0,
            cached: 0,
            deck_loads: 0,
            longer_windows: 0,
        })
    }

    /// The engine with the wanted deck loaded, started on first use
    fn engine(&mut self, wanted: Loaded) -> Result<&mut Engine, String> {
        if self.engine.is_none() {
            self.engine = Some(Engine::start().map_err(|e| e.to_string())?);
        }
        if self.loaded != Some(wanted) {
            let deck = match wanted {
                Loaded::Dc => &self.dc,
                Loaded::Tau => &self.tau,
            };
            eprintln!("devices: loading {} with the device models", deck.name);
            let engine = self.engine.as_mut().expect("engine started");
            engine.load(deck).map_err(|e| e.to_string())?;
            self.loaded = Some(wanted);
            self.deck_loads += 1;
        }
        Ok(self.engine.as_mut().expect("engine started"))
    }

    /// Set parameters and the temperature, then run
    fn run(&mut self, wanted: Loaded, params: &[(String, f64)], temp: f64, max_points: usize) -> Result<(), String> {
        let engine = self.engine(wanted)?;
        let borrowed: Vec<(&str, f64)> = params.iter().map(|(name, value)| (name.as_str(), *value)).collect();
        engine.set_params(&borrowed).map_err(|e| e.to_string())?;

        // the reset in set_params restores the deck's .temp, so set it after
        engine
            .command(&format!("option temp={temp}"))
            .map_err(|e| e.to_string())?;
        engine
            .run_with_retries(max_points, CONVERGE_RETRIES)
            .map_err(|e| e.to_string())?;
        self.runs += 1;
        Ok(())
    }

    fn vector(&self, name: &str) -> Result<Vec<f64>, String> {
        let engine = self.engine.as_ref().expect("a run came first");
        engine.vector(name).map_err(|e| e.to_string())
    }

    /// DC sweep of every device at one temperature (C)
    pub fn dc_sweep(&mut self, mode: DcMode, temp: f64) -> Result<DcSweep, String> {
        let params: Vec<(String, f64)> = mode.params().into_iter().map(|(n, v)| (n.to_string(), v)).collect();
        let point = format!("dc temp {temp} params {params:?}");
        let key = self
            .cache
            .key(&self.dc, PROCESS, &self.version, &point)
            .map_err(|e| e.to_string())?;

        let values = match self.cache.get(&key).map_err(|e| e.to_string())? {
            Some(found) => {
                self.cached += 1;
                found
            }
            None => {
                self.run(Loaded::Dc, &params, temp, DC_MAX_POINTS)?;
                let mut values = BTreeMap::new();
                let sweep = self.vector("v(sweep)")?;
                for (i, v) in sweep.iter().enumerate() {
                    values.insert(format!("sweep:{i}"), *v);
                }
                for device in self.devices.clone() {
                    let current = self.vector(&format!("i(vsource_{})", device.name))?;
                    if current.len() != sweep.len() {
                        return Err(format!(
                            "{DC_NAME}: measurement current of {}: {} points against {} swept",
                            device.name,
                            current.len(),
                            sweep.len()
                        ));
                    }
                    for (i, value) in current.iter().enumerate() {
                        values.insert(format!("{}:{i}", device.name), *value);
                    }
                }
                self.cache.put(&key, &values).map_err(|e| format!("cache: {e}"))?;
                values
            }
        };

        // unpack in sweep order
        let count = values.keys().filter(|name| name.starts_with("sweep:")).count();
        let get = |name: String| {
            values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("{DC_NAME}: cached sweep at {temp} C lacks {name}"))
        };
        let sweep = (0..count)
            .map(|i| get(format!("sweep:{i}")))
            .collect::<Result<Vec<f64>, String>>()?;
        let mut current = BTreeMap::new();
        for device in &self.devices {
            let series = (0..count)
                .map(|i| get(format!("{}:{i}", device.name)))
                .collect::<Result<Vec<f64>, String>>()?;
            current.insert(device.name.to_string(), series);
        }
        if sweep.is_empty() {
            return Err(format!("{DC_NAME}: sweep at {temp} C has no points"));
        }
        Ok(DcSweep { sweep, current })
    }

    /// Drain current magnitude of every device at Vgs = Vds = vdd (A)
    pub fn on_current(&mut self, vdd: f64, temp: f64) -> Result<BTreeMap<String, f64>, String> {
        let sweep = self.dc_sweep(DcMode::Single { vdd }, temp)?;
        if sweep.sweep.len() != 1 || (sweep.sweep[0] - vdd).abs() > 1e-9 {
            return Err(format!("{DC_NAME}: run at {vdd} V gave the sweep {:?}", sweep.sweep));
        }
        Ok(sweep
            .current
            .into_iter()
            .map(|(name, values)| (name, values[0].abs()))
            .collect())
    }

    /// Fast-input transient of every structure, with loads at the given input capacitances
    pub fn transient(&mut self, point: Point, cin: &BTreeMap<String, f64>) -> Result<TauRun, String> {
        let mut window = FIRST_WINDOW;
        for attempt in 0..=WINDOW_RETRIES {
            let mut params = vec![
                ("vdd".to_string(), point.vdd),
                ("edge".to_string(), INPUT_EDGE),
                ("rise_at".to_string(), RISE_AT),
                ("fall_at".to_string(), RISE_AT + window),
                ("tstop".to_string(), RISE_AT + 2.0 * window),
                ("tstep".to_string(), TIME_STEP),
            ];
            for device in &self.devices {
                let value = cin
                    .get(device.name)
                    .copied()
                    .ok_or_else(|| format!("{TAU_NAME}: no input capacitance for the loads of {}", device.name))?;
                params.push((format!("cin_{}", device.name), value));
            }
            let key_point = format!("tau temp {} params {params:?}", point.temp);
            let key = self
                .cache
                .key(&self.tau, PROCESS, &self.version, &key_point)
                .map_err(|e| e.to_string())?;

            let values = match self.cache.get(&key).map_err(|e| e.to_string())? {
                Some(found) => {
                    self.cached += 1;
                    found
                }
                None => {
                    self.run(Loaded::Tau, &params, point.temp, TRAN_MAX_POINTS)?;
                    match self.measure(point, RISE_AT + window)? {
                        Measured::Values(values) => {
                            self.cache.put(&key, &values).map_err(|e| format!("cache: {e}"))?;
                            values
                        }
                        Measured::Unsettled(output) => {
                            eprintln!(
                                "{TAU_NAME}: an output has not settled within {:.1} ns at {}, attempt {} (first: {output})",
                                window * 1e9,
                                point.label(),
                                attempt + 1
                            );
                            window *= 2.0;
                            self.longer_windows += 1;
                            continue;
                        }
                    }
                }
            };
            return self.unpack(&values);
        }
        Err(format!(
            "{TAU_NAME}: measurement settling at {}: an output did not settle after {WINDOW_RETRIES} longer windows",
            point.label()
        ))
    }

    /// Measure a finished transient, or name the first output that has not settled
    fn measure(&self, point: Point, fall_at: f64) -> Result<Measured, String> {
        let engine = self.engine.as_ref().expect("a run came first");
        let vdd = point.vdd;
        let mut values = BTreeMap::new();
        for device in &self.devices {
            let name = device.name;
            let measurement = |what: &str| format!("{what} of {name} at {}", point.label());

            // measure the sensor's input charge
            let current = engine
                .waveform(&format!("i(vsense_{name})"))
                .map_err(|e| e.to_string())?;
            let charge = -current
                .integral(&measurement("input charge"), 0.0, fall_at)
                .map_err(|e| e.to_string())?;
            if charge <= 0.0 {
                return Err(format!(
                    "{TAU_NAME}: measurement {}: charge {charge:e} C is not positive",
                    measurement("input charge")
                ));
            }
            values.insert(format!("cin:{name}"), charge / vdd);

            for ratio in LOAD_RATIOS {
                let m = ratio as u32;
                let output = engine
                    .waveform(&format!("v(out_{name}_{m})"))
                    .map_err(|e| e.to_string())?;
                let end = *output.time.last().expect("waveform has points");

                // require the device's edge to start and end on its rails
                let low_before_fall = value_at(&output.time, &output.values, fall_at);
                let (start_level, end_level, edge, after) = match device.polarity {
                    Polarity::N => (
                        value_at(&output.time, &output.values, RISE_AT),
                        low_before_fall,
                        Edge::Fall,
                        RISE_AT,
                    ),
                    Polarity::P => (
                        low_before_fall,
                        value_at(&output.time, &output.values, end),
                        Edge::Rise,
                        fall_at,
                    ),
                };
                let (start_rail, end_rail) = match edge {
                    Edge::Fall => (vdd, 0.0),
                    Edge::Rise => (0.0, vdd),
                };
                if (start_level - start_rail).abs() > SETTLED * vdd || (end_level - end_rail).abs() > SETTLED * vdd {
                    return Ok(Measured::Unsettled(format!(
                        "{} of {name} at load {m}, from {start_level:.3} V to {end_level:.3} V",
                        device.edge_name()
                    )));
                }
                let slew = output
                    .slew(
                        &measurement(&format!("transition at load {m}")),
                        0.2 * vdd,
                        0.8 * vdd,
                        edge,
                        after,
                    )
                    .map_err(|e| e.to_string())?;
                values.insert(format!("transition:{name}:{m}"), slew / SLEW_TO_SWING);
            }
        }
        Ok(Measured::Values(values))
    }

    fn unpack(&self, values: &BTreeMap<String, f64>) -> Result<TauRun, String> {
        let get = |name: String| {
            values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("{TAU_NAME}: cached transient lacks {name}"))
        };
        let mut run = TauRun {
            cin: BTreeMap::new(),
            transitions: BTreeMap::new(),
        };
        for device in &self.devices {
            run.cin
                .insert(device.name.to_string(), get(format!("cin:{}", device.name))?);
            let series = LOAD_RATIOS
                .iter()
                .map(|ratio| get(format!("transition:{}:{}", device.name, *ratio as u32)))
                .collect::<Result<Vec<f64>, String>>()?;
            run.transitions.insert(device.name.to_string(), series);
        }
        Ok(run)
    }

    /// Input capacitance of every structure at the calibration point (F)
    pub fn calibration_cin(&mut self) -> Result<BTreeMap<String, f64>, String> {
        let first: BTreeMap<String, f64> = self
            .devices
            .iter()
            .map(|device| (device.name.to_string(), FIRST_CIN))
            .collect();
        Ok(self.transient(CALIBRATION, &first)?.cin)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::device::find;

    #[test]
    fn decks_name_every_device() {
        let devices = vec![find("nfet_01v8").unwrap(), find("pfet_01v8_hvt").unwrap()];
        let text = tau_text(&devices, "models.lib");
        assert!(text.starts_with("* lastcorner inverter test structures: nfet_01v8, pfet_01v8_hvt"));
        assert!(text.contains("Cload_nfet_01v8_10 out_nfet_01v8_10 0 '10*cin_nfet_01v8'"));
        assert!(text.contains("Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"));
        let dc = dc_text(&devices, "models.lib");
        assert!(dc.contains("Bgate_pfet_01v8_hvt gate_pfet_01v8_hvt 0 V='-(gate_gain*v(sweep)+gate_offset)'"));
        assert!(!dc.contains('{'), "unfilled template field in\n{dc}");
        assert!(!text.contains('{'), "unfilled template field in\n{text}");
    }

    #[test]
    fn stack_decks_name_the_series_connection() {
        eprintln!("stack structures: every device of the series connection, from the output to the rail");
        let devices = vec![find("nfet_01v8_x3").unwrap(), find("pfet_01v8_hvt_x2").unwrap()];
        let text = tau_text(&devices, "models.lib");
        let n_stack = [
            ".subckt inverter_nfet_01v8_x3 in out vdd",
            "Xn_1 out in n1 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xn_2 n1 in n2 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xn_3 n2 in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            ".ends",
        ]
        .join("\n");
        let p_stack = [
            ".subckt inverter_pfet_01v8_hvt_x2 in out vdd",
            "Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xp_1 out in p1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            "Xp_2 p1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            ".ends",
        ]
        .join("\n");
        assert!(text.contains(&n_stack), "no three-device N stack in\n{text}");
        assert!(text.contains(&p_stack), "no two-device P stack in\n{text}");
        assert!(text.contains("* nfet_01v8_x3, 3 nfet_01v8 in series with every gate on the input"));
        assert!(text.contains("Cload_pfet_01v8_hvt_x2_10 out_pfet_01v8_hvt_x2_10 0 '10*cin_pfet_01v8_hvt_x2'"));

        let dc = dc_text(&devices, "models.lib");
        let n_dc = [
            "Xnfet_01v8_x3_1 drain_nfet_01v8_x3 gate_nfet_01v8_x3 mid1_nfet_01v8_x3 source_nfet_01v8_x3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xnfet_01v8_x3_2 mid1_nfet_01v8_x3 gate_nfet_01v8_x3 mid2_nfet_01v8_x3 source_nfet_01v8_x3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "Xnfet_01v8_x3_3 mid2_nfet_01v8_x3 gate_nfet_01v8_x3 source_nfet_01v8_x3 source_nfet_01v8_x3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ]
        .join("\n");
        assert!(dc.contains(&n_dc), "no three-device N stack in\n{dc}");
        assert!(dc.contains(
            "Xpfet_01v8_hvt_x2_2 mid1_pfet_01v8_hvt_x2 gate_pfet_01v8_hvt_x2 source_pfet_01v8_hvt_x2 source_pfet_01v8_hvt_x2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
        ));
        assert!(!dc.contains('{') && !text.contains('{'), "unfilled template field");

        // a single device keeps its one line
        let single = pull_network(find("nfet_01v8").unwrap(), "Xn", ["out", "in", "0", "0"], |_| unreachable!());
        assert_eq!(single, vec!["Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15".to_string()]);
    }

    #[test]
    fn interpolated_level() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 1.0, 3.0];
        assert_eq!(value_at(&time, &values, 1.5), 2.0);
        assert_eq!(value_at(&time, &values, -1.0), 0.0);
        assert_eq!(value_at(&time, &values, 5.0), 3.0);
    }
}
