// Arc bench on the extracted netlist

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::characterize::header::{Corner, Thresholds};
use crate::spice::{self, Cache, Deck, Edge, Engine};

pub const ARC_DECK: &str = include_str!("../../decks/arc.sp");
pub const PINCAP_DECK: &str = include_str!("../../decks/pincap.sp");

/// Points a transient may take before it is stopped as a runaway
pub const MAX_POINTS: usize = 40_000;
/// Time points of a run, as a multiple of its window over its step, before it is stopped as a
/// runaway where that is more than MAX_POINTS
pub const POINTS_PER_STEP: usize = 4;

/// Point limit of a transient over `stop` with a time step of `step`. A fast ramp into a large
/// load, as on the 5 ps stage row of clkbuf_8 at 1.13 pF, needs more than 10,000 steps, so the
/// limit grows with the steps the window holds.
pub fn point_limit(stop: f64, step: f64) -> usize {
    let steps = (stop / step).ceil();
    if !(steps.is_finite() && steps > 0.0) {
        return MAX_POINTS;
    }
    MAX_POINTS.max(POINTS_PER_STEP * steps as usize)
}
/// Reruns of a point that did not settle, each with twice the window
pub const SETTLE_RETRIES: usize = 3;
/// Reruns of a point that did not converge, each with tighter options
pub const CONVERGE_RETRIES: usize = 2;

const START: f64 = 0.05;

/// One input edge at one slew and load, with the side inputs held
#[derive(Debug, Clone)]
pub struct Stimulus {
    pub pin: String,
    pub edge: Edge,
    /// Library slew of the input ramp (ns)
    pub slew: f64,
    /// Load on each output (pF)
    pub loads: Vec<(String, f64)>,
    pub state: BTreeMap<String, bool>,
    /// Nets measured in order, ending with the output
    pub nodes: Vec<String>,
    /// Also measure the charge drawn from the input source
    pub charge: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NodeEdge {
    pub node: String,
    pub edge: Edge,
    /// Threshold crossing after the input's (ns)
    pub delay: f64,
    /// Slew between the library's thresholds (ns)
    pub slew: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transient {
    pub nodes: Vec<NodeEdge>,
    /// Charge into the switching pin over the whole window (pC)
    pub charge: Option<f64>,
}

impl Transient {
    pub fn output(&self) -> &NodeEdge {
        self.nodes.last().expect("a transient measures its output")
    }
}

pub struct Bench {
    pub cell: String,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    deck: Deck,
    netlist: PathBuf,
    models: PathBuf,
    cache: Cache,
    engine: Option<Engine>,
    /// Corner of the deck that the engine holds
    loaded: Option<Corner>,
    /// Whether a run has set the supply and temperature of another corner
    moved: bool,
    pub transients: usize,
    pub cached: usize,
    /// Scale of the settling window, doubled for good when a point does not settle
    settle_scale: f64,
}

fn node_vector(node: &str, outputs: &[String], inputs: &[String]) -> String {
    if outputs.iter().any(|o| o == node) || inputs.iter().any(|i| i == node) {
        format!("v({})", node.to_ascii_lowercase())
    } else {
        format!("v(xdut.{})", node.to_ascii_lowercase())
    }
}

pub fn models_path() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(format!("device models not found at {}", path.display()));
    }
    Ok(path)
}

/// The arc deck of a cell at one corner
fn arc_deck(
    cell: &str,
    netlist: &Path,
    models: &Path,
    ports: &[String],
    inputs: &[String],
    outputs: &[String],
    corner: &Corner,
) -> Deck {
    let mut params = Vec::new();
    let mut sources = Vec::new();
    for pin in inputs {
        let key = pin.to_ascii_lowercase();
        params.push(format!(".param lo_{key}=0 hi_{key}=0"));
        sources.push(format!("V{pin} {pin} 0 pwl(0 'lo_{key}*vdd' 'start' 'lo_{key}*vdd' 'start+ramp' 'hi_{key}*vdd')"));
    }
    let loads: Vec<String> = outputs
        .iter()
        .map(|pin| {
            let key = pin.to_ascii_lowercase();
            params.push(format!(".param load_{key}=1f"));
            format!("Cload_{pin} {pin} 0 'load_{key}'")
        })
        .collect();
    let text = ARC_DECK
        .replace("{cell}", cell)
        .replace("{corner}", &corner.name)
        .replace("{models}", &models.display().to_string())
        .replace("{process}", &corner.process)
        .replace("{netlist}", &netlist.display().to_string())
        .replace("{temp}", &format!("{}", corner.temp))
        .replace("{vdd}", &format!("{}", corner.vdd))
        .replace("{params}", &params.join("\n"))
        .replace("{inputs}", &sources.join("\n"))
        .replace("{loads}", &loads.join("\n"))
        .replace("{ports}", &ports.join(" "));
    Deck { name: format!("decks/arc.sp for {cell}"), text, dir: PathBuf::from(".") }
}

impl Bench {
    pub fn new(
        cell: &str,
        netlist: &Path,
        ports: &[String],
        inputs: &[String],
        outputs: &[String],
        corner: &Corner,
        thresholds: &Thresholds,
        cache: Cache,
    ) -> Result<Bench, String> {
        let models = models_path()?;
        let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let deck = arc_deck(cell, &netlist, &models, ports, inputs, outputs, corner);
        Ok(Bench {
            cell: cell.to_string(),
            corner: corner.clone(),
            thresholds: thresholds.clone(),
            ports: ports.to_vec(),
            inputs: inputs.to_vec(),
            outputs: outputs.to_vec(),
            deck,
            netlist,
            models,
            cache,
            engine: None,
            loaded: None,
            moved: false,
            transients: 0,
            cached: 0,
            settle_scale: 1.0,
        })
    }

    /// Move the bench to another corner of the same process. The engine keeps
    /// the deck it has loaded and takes the new supply by `alterparam` and the
    /// temperature by `option temp` before each run, because loading the
    /// device models again costs seconds. Points are cached under the deck of
    /// the new corner, as a bench started there would cache them, and the
    /// settling window starts again from its first length, because a longer
    /// window also lengthens the time step and moves the figures by up to 0.07 %.
    pub fn set_corner(&mut self, corner: &Corner) -> Result<(), String> {
        if corner.process != self.corner.process {
            return Err(format!(
                "{}: the bench holds the {} models and cannot move to {} of process {}",
                self.cell, self.corner.process, corner.name, corner.process
            ));
        }
        self.deck = arc_deck(&self.cell, &self.netlist, &self.models, &self.ports, &self.inputs, &self.outputs, corner);
        self.corner = corner.clone();
        self.settle_scale = 1.0;
        Ok(())
    }

    /// Rise and fall capacitance of an input by charge over swing (pF)
    pub fn pin_capacitance(
        &mut self,
        pin: &str,
        state: &BTreeMap<String, bool>,
        nodes: &[String],
        loads: &[(String, f64)],
        slew: f64,
    ) -> Result<(f64, f64), String> {
        let mut capacitance = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let stimulus = Stimulus {
                pin: pin.to_string(),
                edge,
                slew,
                loads: loads.to_vec(),
                state: state.clone(),
                nodes: nodes.to_vec(),
                charge: true,
            };
            let charge = self.transient(&stimulus)?.charge.expect("charge was asked for");
            capacitance.push(charge.abs() / self.corner.vdd);
        }
        Ok((capacitance[0], capacitance[1]))
    }

    /// The engine, started with the arc deck on first use
    pub fn engine(&mut self) -> Result<&mut Engine, String> {
        if self.engine.is_none() {
            let mut engine = Engine::start().map_err(|e| e.to_string())?;
            engine.load(&self.deck).map_err(|e| e.to_string())?;
            self.engine = Some(engine);
            self.loaded = Some(self.corner.clone());
        }
        Ok(self.engine.as_mut().expect("engine just started"))
    }

    /// Supply and temperature to set on the loaded deck. Once set, they are set
    /// on every run, because `alterparam` outlasts the reset.
    fn corner_settings(&mut self) -> Option<(f64, f64)> {
        if self.loaded.as_ref().is_some_and(|loaded| *loaded != self.corner) {
            self.moved = true;
        }
        self.moved.then_some((self.corner.vdd, self.corner.temp))
    }

    /// Parameters of one stimulus, in a fixed order
    fn params(&self, stimulus: &Stimulus) -> Result<Vec<(String, f64)>, String> {
        let ramp = stimulus.slew * self.thresholds.ramp_per_slew;
        let mut params = vec![("ramp".to_string(), ramp * 1e-9), ("start".to_string(), START * 1e-9)];
        for pin in &self.inputs {
            let (lo, hi) = if *pin == stimulus.pin {
                match stimulus.edge {
                    Edge::Rise => (0.0, 1.0),
                    Edge::Fall => (1.0, 0.0),
                }
            } else {
                let level = *stimulus
                    .state
                    .get(pin)
                    .ok_or_else(|| format!("{}: side input {pin} has no level for pin {}", self.cell, stimulus.pin))?;
                let level = if level { 1.0 } else { 0.0 };
                (level, level)
            };
            let key = pin.to_ascii_lowercase();
            params.push((format!("lo_{key}"), lo));
            params.push((format!("hi_{key}"), hi));
        }
        for pin in &self.outputs {
            let load = stimulus
                .loads
                .iter()
                .find(|(name, _)| name == pin)
                .map(|(_, load)| *load)
                .ok_or_else(|| format!("{}: output {pin} has no load", self.cell))?;
            params.push((format!("load_{}", pin.to_ascii_lowercase()), load * 1e-12));
        }
        Ok(params)
    }

    /// Delay and slew of every measured net for one input edge
    pub fn transient(&mut self, stimulus: &Stimulus) -> Result<Transient, String> {
        let params = self.params(stimulus)?;
        let point = format!(
            "arc {} {:?} nodes {:?} params {:?} thresholds {:?}",
            stimulus.pin, stimulus.edge, stimulus.nodes, params, self.thresholds
        );
        let version = spice::ngspice_version().map_err(|e| e.to_string())?;
        let key = self.cache.key(&self.deck, &self.corner.name, &version, &point).map_err(|e| e.to_string())?;
        let measures = match self.cache.get(&key).map_err(|e| e.to_string())? {
            Some(found) => {
                self.cached += 1;
                found
            }
            None => {
                let measures = self.simulate(stimulus, &params)?;
                self.cache.put(&key, &measures).map_err(|e| format!("cache: {e}"))?;
                measures
            }
        };

        // unpack the cached figures
        let mut nodes = Vec::new();
        for node in &stimulus.nodes {
            let get = |what: &str| {
                measures
                    .get(&format!("{what}:{node}"))
                    .copied()
                    .ok_or_else(|| format!("{}: cached point lacks {what} of {node}", self.deck.name))
            };
            let edge = if get("edge")? > 0.5 { Edge::Rise } else { Edge::Fall };
            nodes.push(NodeEdge { node: node.clone(), edge, delay: get("delay")?, slew: get("slew")? });
        }
        let charge = if stimulus.charge {
            Some(*measures.get("charge").ok_or_else(|| format!("{}: cached point lacks its charge", self.deck.name))?)
        } else {
            None
        };
        Ok(Transient { nodes, charge })
    }

    fn simulate(&mut self, stimulus: &Stimulus, params: &[(String, f64)]) -> Result<BTreeMap<String, f64>, String> {
        let ramp = stimulus.slew * self.thresholds.ramp_per_slew;
        let load: f64 = stimulus.loads.iter().map(|(_, l)| *l).fold(0.0, f64::max);
        let mut settle = self.settle_scale * (0.5 + 30.0 * load);
        let vdd = self.corner.vdd;
        let thresholds = self.thresholds.clone();
        let (inputs, outputs) = (self.inputs.clone(), self.outputs.clone());
        let deck = self.deck.name.clone();
        let names: Vec<(String, f64)> = params.to_vec();

        for attempt in 0..=SETTLE_RETRIES {
            let stop = START + ramp + settle;
            self.engine()?;
            let moved = self.corner_settings();
            let engine = self.engine.as_mut().expect("engine started");
            let step = (stop / 1000.0).min(ramp / 10.0).max(1e-5);
            let mut borrowed: Vec<(&str, f64)> = names.iter().map(|(n, v)| (n.as_str(), *v)).collect();
            borrowed.push(("tstep", step * 1e-9));
            borrowed.push(("tstop", stop * 1e-9));
            if let Some((supply, _)) = moved {
                borrowed.push(("vdd", supply));
            }
            engine.set_params(&borrowed).map_err(|e| e.to_string())?;

            // the reset in set_params restores the deck's .temp, so set it after
            if let Some((_, temp)) = moved {
                engine.command(&format!("option temp={temp}")).map_err(|e| e.to_string())?;
            }
            engine.run_with_retries(point_limit(stop, step), CONVERGE_RETRIES).map_err(|e| {
                let loads: Vec<String> = stimulus.loads.iter().map(|(pin, load)| format!("{pin} {load} pF")).collect();
                let edge = if stimulus.edge == Edge::Rise { "rising" } else { "falling" };
                format!("{e}, with {} {edge} at a slew of {} ns into {}", stimulus.pin, stimulus.slew, loads.join(", "))
            })?;
            self.transients += 1;
            let engine = self.engine.as_ref().expect("engine started");

            // measure the input and every net
            let time: Vec<f64> = engine.vector("time").map_err(|e| e.to_string())?.iter().map(|t| t * 1e9).collect();
            let input = engine.vector(&node_vector(&stimulus.pin, &outputs, &inputs)).map_err(|e| e.to_string())?;
            let input_cross = spice::crossing(&time, &input, thresholds.input * vdd, stimulus.edge, 0.0)
                .map_err(|e| format!("{deck}: input {} crossing: {e}", stimulus.pin))?;
            let mut measures = BTreeMap::new();
            let mut settled = true;
            for node in &stimulus.nodes {
                let volts = engine.vector(&node_vector(node, &outputs, &inputs)).map_err(|e| e.to_string())?;
                let (first, last) = (volts[0], volts[volts.len() - 1]);
                if (last - first).abs() < 0.5 * vdd {
                    if (last - first).abs() > 0.02 * vdd {
                        settled = false;
                        break;
                    }
                    return Err(format!(
                        "{deck}: net {node} does not switch for {} {:?} (from {first:.3} V to {last:.3} V)",
                        stimulus.pin, stimulus.edge
                    ));
                }
                let edge = if last > first { Edge::Rise } else { Edge::Fall };
                let rail = if last > first { vdd } else { 0.0 };
                if (last - rail).abs() > 0.02 * vdd {
                    settled = false;
                    break;
                }
                let cross = spice::crossing(&time, &volts, thresholds.output * vdd, edge, 0.0)
                    .map_err(|e| format!("{deck}: {node} crossing: {e}"))?;
                let slew = spice::slew(&time, &volts, thresholds.slew_low * vdd, thresholds.slew_high * vdd, edge, 0.0)
                    .map_err(|e| format!("{deck}: {node} slew: {e}"))?
                    * thresholds.derate;
                measures.insert(format!("delay:{node}"), cross - input_cross);
                measures.insert(format!("slew:{node}"), slew);
                measures.insert(format!("edge:{node}"), if edge == Edge::Rise { 1.0 } else { 0.0 });
            }
            if settled && stimulus.charge {
                let current = engine
                    .vector(&format!("i(v{})", stimulus.pin.to_ascii_lowercase()))
                    .map_err(|e| e.to_string())?;
                let total = spice::integrate(&time, &current, time[0], time[time.len() - 1])
                    .map_err(|e| format!("{deck}: charge of {}: {e}", stimulus.pin))?;
                measures.insert("charge".to_string(), -total * 1e3);
            }
            if settled {
                return Ok(measures);
            }
            eprintln!("{deck}: not settled at {stop:.3} ns, attempt {}", attempt + 1);
            settle *= 2.0;
            self.settle_scale *= 2.0;
        }
        Err(format!("{deck}: output did not settle after {SETTLE_RETRIES} longer windows"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn point_limit_grows_past_ten_thousand_steps() {
        eprintln!("point limit of a run by its window over its step");
        assert_eq!(point_limit(10.0, 0.001), MAX_POINTS);
        assert_eq!(point_limit(10.001, 0.001), MAX_POINTS + POINTS_PER_STEP);
        assert_eq!(point_limit(34.9, 0.005 / 0.6 / 10.0), 4 * 41_880);
        assert_eq!(point_limit(0.5, 0.001), MAX_POINTS);
    }

    #[test]
    fn point_limit_of_a_garbled_window_is_the_floor() {
        eprintln!("a window that is no number keeps the fixed limit");
        assert_eq!(point_limit(f64::NAN, 0.001), MAX_POINTS);
        assert_eq!(point_limit(1.0, 0.0), MAX_POINTS);
        assert_eq!(point_limit(-1.0, 0.001), MAX_POINTS);
    }
}
