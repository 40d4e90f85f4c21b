// Extracted netlist and its stages

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::Path;

use crate::spice::Edge;

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    /// File the subcircuit was read from
    pub file: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetlistError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.message)
    }
}

impl std::error::Error for NetlistError {}

pub const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

/// Steps the search for conducting paths may take before it stops
pub const PATH_STEPS: usize = 100_000;

pub fn is_supply(net: &str) -> bool {
    SUPPLIES.contains(&net)
}

impl Subckt {
    pub fn read(path: &Path, cell: &str) -> Result<Subckt, NetlistError> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| NetlistError {
            file: file.clone(),
            line: 0,
            message: format!("cannot read netlist: {error}"),
        })?;
        Subckt::parse(&text, &file, cell)
    }

    pub fn parse(text: &str, file: &str, cell: &str) -> Result<Subckt, NetlistError> {
        let error = |line: usize, message: String| NetlistError { file: file.to_string(), line, message };

        // join continuation lines
        let mut lines: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let trimmed = raw.trim();
            if let Some(rest) = trimmed.strip_prefix('+') {
                match lines.last_mut() {
                    Some((_, last)) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => return Err(error(index + 1, "continuation line with nothing before it".into())),
                }
            } else {
                lines.push((index + 1, trimmed.to_string()));
            }
        }

        let mut found: Option<Subckt> = None;
        let mut inside: Option<Subckt> = None;
        for (number, line) in lines {
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let head = words[0].to_ascii_lowercase();
            if head == ".subckt" {
                if words.len() < 2 {
                    return Err(error(number, ".subckt without a name".into()));
                }
                if inside.is_some() {
                    return Err(error(number, "nested .subckt".into()));
                }
                inside = Some(Subckt {
                    name: words[1].to_string(),
                    file: file.to_string(),
                    ports: words[2..].iter().map(|w| w.to_string()).collect(),
                    devices: Vec::new(),
                });
            } else if head == ".ends" {
                let done = inside.take().ok_or_else(|| error(number, ".ends without .subckt".into()))?;
                if done.name == cell {
                    found = Some(done);
                }
            } else if let Some(current) = inside.as_mut() {
                if head.starts_with('x') || head.starts_with('m') {
                    if words.len() < 6 {
                        return Err(error(number, format!("device {} has too few terminals", words[0])));
                    }
                    current.devices.push(Device {
                        name: words[0].to_string(),
                        drain: words[1].to_string(),
                        gate: words[2].to_string(),
                        source: words[3].to_string(),
                        bulk: words[4].to_string(),
                        model: words[5].to_string(),
                        line: number,
                    });
                } else if head.starts_with('c') || head.starts_with('r') {
                    if words.len() < 4 {
                        return Err(error(number, format!("element {} is incomplete", words[0])));
                    }
                } else {
                    return Err(error(number, format!("unexpected line in subcircuit: {line}")));
                }
            }
        }
        if inside.is_some() {
            return Err(error(0, "subcircuit not closed by .ends".into()));
        }
        found.ok_or_else(|| error(0, format!("no subcircuit {cell}")))
    }

    fn channels(&self) -> Result<Vec<Channel>, String> {
        self.devices
            .iter()
            .map(|device| device.channel().map_err(|e| format!("{}:{}: {e}", self.file, device.line)))
            .collect()
    }

    /// Nets on the drain or source of a device, supplies excluded
    fn channel_nets(&self) -> BTreeSet<String> {
        self.devices
            .iter()
            .flat_map(|d| [&d.drain, &d.source])
            .filter(|net| !is_supply(net))
            .cloned()
            .collect()
    }

    /// Level of every channel net with the inputs held, by switch-level evaluation. A net is high
    /// when devices that are on join it to VPWR and low when they join it to VGND.
    pub fn levels(&self, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, Level>, String> {
        let channels = self.channels()?;
        let nets = self.channel_nets();

        // check that every gate has a level and no input drives a channel
        for device in &self.devices {
            for end in [&device.drain, &device.source] {
                if inputs.contains_key(end) {
                    return Err(format!(
                        "{}:{}: input {end} lies on the channel of {}, which the switch-level evaluation does not take",
                        self.file, device.line, device.name
                    ));
                }
            }
            let gate = &device.gate;
            if rail_level(gate).is_none() && !inputs.contains_key(gate) && !nets.contains(gate) {
                return Err(format!("{}:{}: gate {gate} of {} has no level", self.file, device.line, device.name));
            }
        }

        // evaluate every net again until no level changes
        let mut levels: BTreeMap<String, Level> = nets.iter().map(|n| (n.clone(), Level::Floating)).collect();
        let mut changed = Vec::new();
        for _ in 0..nets.len() + 2 {
            let on = self.conducting(&channels, inputs, &levels);
            let next: BTreeMap<String, Level> = nets.iter().map(|n| (n.clone(), self.reach(n, &on))).collect();
            changed = nets.iter().filter(|n| next[*n] != levels[*n]).cloned().collect();
            if changed.is_empty() {
                return self.check_levels(inputs, levels);
            }
            levels = next;
        }
        Err(format!("the levels of {} do not settle, as in a loop of feedback", changed.join(", ")))
    }

    /// A net that fights is an error, and so is a floating net that drives a gate or a port. A
    /// net whose neighbours all have levels is named first, because it is the cause of the others.
    fn check_levels(
        &self,
        inputs: &BTreeMap<String, bool>,
        levels: BTreeMap<String, Level>,
    ) -> Result<BTreeMap<String, Level>, String> {
        let mut faults = Vec::new();
        for (net, level) in &levels {
            let driven = self.ports.contains(net) || self.devices.iter().any(|d| d.gate == *net);
            let message = match level {
                Level::Fight => format!("net {net} is joined to both VPWR and VGND"),
                Level::Floating if driven => format!("net {net} floats, joined to neither VPWR nor VGND"),
                _ => continue,
            };
            let gates_known = self
                .devices
                .iter()
                .filter(|d| d.drain == *net || d.source == *net)
                .all(|d| matches!(gate_level(&d.gate, inputs, &levels), Level::Low | Level::High));
            faults.push((!gates_known, message));
        }
        faults.sort();
        match faults.into_iter().next() {
            Some((_, message)) => Err(message),
            None => Ok(levels),
        }
    }

    /// Whether each device is on
    fn conducting(
        &self,
        channels: &[Channel],
        inputs: &BTreeMap<String, bool>,
        levels: &BTreeMap<String, Level>,
    ) -> Vec<bool> {
        self.devices
            .iter()
            .zip(channels)
            .map(|(device, channel)| channel.conducts(gate_level(&device.gate, inputs, levels)))
            .collect()
    }

    /// Supplies that devices which are on join a net to
    fn reach(&self, net: &str, on: &[bool]) -> Level {
        let (mut high, mut low) = (false, false);
        let mut seen: BTreeSet<&str> = BTreeSet::from([net]);
        let mut frontier = vec![net];
        while let Some(current) = frontier.pop() {
            for (device, _) in self.devices.iter().zip(on).filter(|(_, on)| **on) {
                let other = match (device.drain == current, device.source == current) {
                    (true, _) => device.source.as_str(),
                    (_, true) => device.drain.as_str(),
                    _ => continue,
                };
                match rail_level(other) {
                    Some(true) => high = true,
                    Some(false) => low = true,
                    None if is_supply(other) => {}
                    None => {
                        if seen.insert(other) {
                            frontier.push(other);
                        }
                    }
                }
            }
        }
        match (high, low) {
            (true, true) => Level::Fight,
            (true, false) => Level::High,
            (false, true) => Level::Low,
            (false, false) => Level::Floating,
        }
    }

    /// Every simple path of on devices from a net to a rail, each as its devices from the net on
    fn conducting_paths(&self, net: &str, rail: &str, on: &[bool], steps: usize) -> Result<Vec<Vec<usize>>, String> {
        let mut paths = Vec::new();
        let mut nets = vec![net.to_string()];
        let mut devices = Vec::new();
        let mut budget = steps;
        self.search(rail, on, &mut nets, &mut devices, &mut paths, &mut budget)?;
        Ok(paths)
    }

    fn search(
        &self,
        rail: &str,
        on: &[bool],
        nets: &mut Vec<String>,
        devices: &mut Vec<usize>,
        paths: &mut Vec<Vec<usize>>,
        budget: &mut usize,
    ) -> Result<(), String> {
        let net = nets.last().expect("a path holds its start").clone();
        for (index, device) in self.devices.iter().enumerate() {
            if !on[index] {
                continue;
            }
            let other = match (device.drain == net, device.source == net) {
                (true, _) => &device.source,
                (_, true) => &device.drain,
                _ => continue,
            };
            *budget = budget
                .checked_sub(1)
                .ok_or_else(|| format!("the search for paths from {} to {rail} runs past its steps", nets[0]))?;
            if other == rail {
                let mut path = devices.clone();
                path.push(index);
                paths.push(path);
            } else if !is_supply(other) && !nets.contains(other) {
                nets.push(other.clone());
                devices.push(index);
                self.search(rail, on, nets, devices, paths, budget)?;
                devices.pop();
                nets.pop();
            }
        }
        Ok(())
    }

    /// Pull network of a switching net: the shortest conducting path to its rail through a
    /// device of the switched gate. Branches in parallel with it are left out, because the
    /// stack fits are of plain series stacks and the shortest branch carries most of the current.
    fn pull_network(&self, paths: &[Vec<usize>], gate: &str) -> Result<Network, String> {
        let through: Vec<&Vec<usize>> =
            paths.iter().filter(|path| path.iter().any(|&index| self.devices[index].gate == gate)).collect();
        let series = through
            .iter()
            .map(|path| path.len())
            .min()
            .ok_or_else(|| format!("no conducting path runs through a device gated by {gate}"))?;
        let models: BTreeSet<&str> = through
            .iter()
            .filter(|path| path.len() == series)
            .flat_map(|path| path.iter())
            .map(|&index| self.devices[index].model.as_str())
            .collect();
        match models.into_iter().collect::<Vec<_>>().as_slice() {
            [model] => Ok(Network { model: device_name(model).to_string(), series }),
            mixed => Err(format!(
                "the pull network through {gate} mixes the devices {}, which no fit covers",
                mixed.join(", ")
            )),
        }
    }

    /// Output nets of the stages that carry an edge of `pin` to `output` with the other inputs
    /// held at `state`, in order and ending with the output
    pub fn stage_nets(
        &self,
        pin: &str,
        output: &str,
        state: &BTreeMap<String, bool>,
        edge: Edge,
    ) -> Result<Vec<String>, String> {
        Ok(self.stages(pin, output, state, edge)?.into_iter().map(|stage| stage.net).collect())
    }

    /// Stages that carry an edge of `pin` to `output` with the other inputs held at `state`, in
    /// order and ending with the output, each with the network that pulls it to its new level.
    /// Each switching net is traced back to the gate that turned on a device of its path to the
    /// new rail, which is the previous stage.
    pub fn stages(
        &self,
        pin: &str,
        output: &str,
        state: &BTreeMap<String, bool>,
        edge: Edge,
    ) -> Result<Vec<Stage>, String> {
        let held: Vec<String> = state.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect();
        let context = format!(
            "{}: {pin} {} with {}",
            self.name,
            if edge == Edge::Rise { "rising" } else { "falling" },
            if held.is_empty() { "no side inputs".to_string() } else { held.join(" ") }
        );
        if state.contains_key(pin) {
            return Err(format!("{context}: {pin} is both the switching pin and a side input"));
        }

        // evaluate the levels before and after the edge
        let mut inputs_before = state.clone();
        inputs_before.insert(pin.to_string(), edge == Edge::Fall);
        let mut inputs_after = state.clone();
        inputs_after.insert(pin.to_string(), edge == Edge::Rise);
        let before = self.levels(&inputs_before).map_err(|e| format!("{context}, before the edge: {e}"))?;
        let after = self.levels(&inputs_after).map_err(|e| format!("{context}, after the edge: {e}"))?;
        let channels = self.channels()?;
        let on_after = self.conducting(&channels, &inputs_after, &after);

        // walk back from the output to the switching pin
        let mut chain: Vec<Stage> = Vec::new();
        let mut net = output.to_string();
        loop {
            let level = after
                .get(&net)
                .ok_or_else(|| format!("{context}: net {net} lies on no channel"))?;
            if before.get(&net) == Some(level) {
                return Err(format!("{context}: net {net} does not switch"));
            }
            let rail = if *level == Level::High { "VPWR" } else { "VGND" };
            let paths =
                self.conducting_paths(&net, rail, &on_after, PATH_STEPS).map_err(|e| format!("{context}: {e}"))?;
            if paths.is_empty() {
                return Err(format!("{context}: no path of devices that are on joins net {net} to {rail}"));
            }

            // A transmission gate conducts through both of its devices, gated by a signal and its
            // inverse. Only paths of P devices to VPWR and of N devices to VGND are followed,
            // because the other device passes a level one threshold short of the rail.
            let strong = if rail == "VPWR" { Channel::P } else { Channel::N };
            let paths: Vec<Vec<usize>> =
                paths.into_iter().filter(|path| path.iter().all(|&index| channels[index] == strong)).collect();
            if paths.is_empty() {
                return Err(format!(
                    "{context}: net {net} reaches {rail} only through a path that holds {} devices, which pass a level short of the rail",
                    if strong == Channel::P { "N" } else { "P" }
                ));
            }
            let devices: BTreeSet<usize> = paths.iter().flatten().copied().collect();
            let turned_on: BTreeSet<&String> = devices
                .iter()
                .map(|&index| &self.devices[index].gate)
                .filter(|gate| gate_level(gate, &inputs_before, &before) != gate_level(gate, &inputs_after, &after))
                .collect();
            let previous = match turned_on.len() {
                1 => turned_on.into_iter().next().expect("one gate").clone(),
                0 => return Err(format!("{context}: no gate that switched turns on the path from net {net} to {rail}")),
                _ => {
                    return Err(format!(
                        "{context}: the path from net {net} to {rail} is turned on by more than one gate ({})",
                        turned_on.into_iter().cloned().collect::<Vec<_>>().join(", ")
                    ))
                }
            };
            let network = self
                .pull_network(&paths, &previous)
                .map_err(|e| format!("{context}: net {net} to {rail}: {e}"))?;
            chain.push(Stage { net: net.clone(), network });
            if previous == pin {
                break;
            }
            if chain.iter().any(|stage| stage.net == previous) {
                return Err(format!("{context}: net {previous} drives itself through {net}"));
            }
            net = previous;
        }
        chain.reverse();
        Ok(chain)
    }

    pub fn count_by_model(&self) -> BTreeMap<String, usize> {
        let mut counts = BTreeMap::new();
        for device in &self.devices {
            *counts.entry(device.model.clone()).or_insert(0) += 1;
        }
        counts
    }
}

/// Devices that pull a stage's output to its new level: one model, `series` of them in series
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Network {
    pub model: String,
    pub series: usize,
}

impl fmt::Display for Network {
    /// The name of the network's fit, such as nfet_01v8 or pfet_01v8_hvt_x2
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.series {
            1 => write!(f, "{}", self.model),
            count => write!(f, "{}_x{count}", self.model),
        }
    }
}

/// One stage of an arc: the net it drives and its pull network
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Stage {
    pub net: String,
    pub network: Network,
}

/// Device name of a model without the kit's prefix
pub fn device_name(model: &str) -> &str {
    model.strip_prefix("sky130_fd_pr__").unwrap_or(model)
}

/// Logic level of a net in the switch-level evaluation
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    /// Joined to neither supply
    Floating,
    /// Joined to both supplies
    Fight,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Channel {
    N,
    P,
}

impl Channel {
    fn conducts(self, gate: Level) -> bool {
        matches!((self, gate), (Channel::N, Level::High) | (Channel::P, Level::Low))
    }
}

impl Device {
    fn channel(&self) -> Result<Channel, String> {
        if self.model.contains("nfet") {
            Ok(Channel::N)
        } else if self.model.contains("pfet") {
            Ok(Channel::P)
        } else {
            Err(format!("device {} has model {}, neither an nfet nor a pfet", self.name, self.model))
        }
    }
}

/// Level of a supply that devices can pull a net to
fn rail_level(net: &str) -> Option<bool> {
    match net {
        "VPWR" => Some(true),
        "VGND" => Some(false),
        _ => None,
    }
}

fn gate_level(gate: &str, inputs: &BTreeMap<String, bool>, levels: &BTreeMap<String, Level>) -> Level {
    let fixed = rail_level(gate).or_else(|| inputs.get(gate).copied());
    match fixed {
        Some(true) => Level::High,
        Some(false) => Level::Low,
        None => levels.get(gate).copied().unwrap_or(Level::Floating),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUFFER: &str = "\
* two stages
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.52
+ l=0.15
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
C0 X A 0.1f
.ends
";

    fn buffer() -> Subckt {
        Subckt::parse(BUFFER, "buf.spice", "sky130_fd_sc_hd__buf_1").unwrap()
    }

    fn held(pins: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pins.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn buffer_has_two_stages() {
        eprintln!("stages of a two-stage buffer on both edges");
        let cell = buffer();
        assert_eq!(cell.devices.len(), 4);
        for edge in [Edge::Rise, Edge::Fall] {
            let chain = cell.stage_nets("A", "X", &BTreeMap::new(), edge).unwrap();
            eprintln!("  A {edge:?}: {chain:?}");
            assert_eq!(chain, vec!["a_27_47#".to_string(), "X".to_string()]);
        }
    }

    #[test]
    fn buffer_stages_name_their_networks() {
        eprintln!("pull networks of the buffer's two stages on both edges");
        let cell = buffer();
        for (edge, first, last) in
            [(Edge::Rise, "nfet_01v8", "pfet_01v8_hvt"), (Edge::Fall, "pfet_01v8_hvt", "nfet_01v8")]
        {
            let stages = cell.stages("A", "X", &BTreeMap::new(), edge).unwrap();
            let names: Vec<String> = stages.iter().map(|s| format!("{} {}", s.net, s.network)).collect();
            eprintln!("  A {edge:?}: {}", names.join(", "));
            assert_eq!(names, [format!("a_27_47# {first}"), format!("X {last}")]);
        }
    }

    #[test]
    fn network_names() {
        eprintln!("one device by its name, a stack with its count");
        let network = |model: &str, series| Network { model: model.into(), series }.to_string();
        assert_eq!(network("nfet_01v8", 1), "nfet_01v8");
        assert_eq!(network("nfet_01v8", 2), "nfet_01v8_x2");
        assert_eq!(network("pfet_01v8_hvt", 3), "pfet_01v8_hvt_x3");
        assert_eq!(device_name("sky130_fd_pr__pfet_01v8_hvt"), "pfet_01v8_hvt");
        assert_eq!(device_name("nfet_01v8"), "nfet_01v8");
    }

    /// Y is pulled down by A alone and, in parallel, by A through a device that is always on
    const TWO_BRANCHES: &str = "\
.subckt two_branches A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 mid VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
";

    #[test]
    fn shortest_branch_is_the_network_in_either_order() {
        eprintln!("parallel pull-downs of one and two devices, listed in both orders");
        let short = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
        let short_last = TWO_BRANCHES.replace(short, "").replace(".ends", &format!("{short}.ends"));
        for (order, text) in [("short first", TWO_BRANCHES.to_string()), ("short last", short_last)] {
            let cell = Subckt::parse(&text, "two.spice", "two_branches").unwrap();
            let stages = cell.stages("A", "Y", &BTreeMap::new(), Edge::Rise).unwrap();
            eprintln!("  {order}: {}", stages[0].network);
            assert_eq!(stages.len(), 1);
            assert_eq!(stages[0].network, Network { model: "nfet_01v8".into(), series: 1 }, "{order}");
        }

        // without the short branch the stack of two is the network
        let stacked = TWO_BRANCHES.replace(short, "");
        let cell = Subckt::parse(&stacked, "two.spice", "two_branches").unwrap();
        let stages = cell.stages("A", "Y", &BTreeMap::new(), Edge::Rise).unwrap();
        assert_eq!(stages[0].network.to_string(), "nfet_01v8_x2");
    }

    #[test]
    fn mixed_network_fails() {
        eprintln!("a stack of two N models is named as such and refused");
        let stacked = TWO_BRANCHES
            .replace("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "")
            .replace("VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX3", "VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15\nX3");
        let cell = Subckt::parse(&stacked, "mixed.spice", "two_branches").unwrap();
        let error = cell.stages("A", "Y", &BTreeMap::new(), Edge::Rise).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net Y to VGND"), "{error}");
        assert!(error.contains("sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8"), "{error}");
    }

    #[test]
    fn levels_follow_the_input() {
        eprintln!("switch-level evaluation of the buffer with A low and high");
        let cell = buffer();
        let low = cell.levels(&held(&[("A", false)])).unwrap();
        assert_eq!((low["a_27_47#"], low["X"]), (Level::High, Level::Low));
        let high = cell.levels(&held(&[("A", true)])).unwrap();
        assert_eq!((high["a_27_47#"], high["X"]), (Level::Low, Level::High));
    }

    #[test]
    fn unconnected_pin_does_not_switch() {
        eprintln!("no chain from a pin that gates nothing");
        let error = buffer().stage_nets("B", "X", &held(&[("A", true)]), Edge::Rise).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net X does not switch"), "{error}");
        assert!(error.contains("B rising with A=1"), "{error}");
    }

    #[test]
    fn floating_net_is_named() {
        eprintln!("a buffer without its first pull-up leaves a_27_47# floating");
        let garbled = BUFFER.replace("X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n", "");
        let cell = Subckt::parse(&garbled, "garbled.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        assert_eq!(cell.devices.len(), 3);
        let error = cell.stage_nets("A", "X", &BTreeMap::new(), Edge::Rise).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("before the edge: net a_27_47# floats"), "{error}");
        let error = cell.stage_nets("A", "X", &BTreeMap::new(), Edge::Fall).unwrap_err();
        assert!(error.contains("after the edge: net a_27_47# floats"), "{error}");
    }

    #[test]
    fn floating_cause_is_named_in_either_order() {
        eprintln!("the floating first stage is named whether it sorts before or after X");
        let garbled = BUFFER.replace("X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n", "");
        for (name, net) in [("after X", "a_27_47#"), ("before X", "B1")] {
            let renamed = garbled.replace("a_27_47#", net);
            let cell = Subckt::parse(&renamed, "garbled.spice", "sky130_fd_sc_hd__buf_1").unwrap();
            let error = cell.levels(&held(&[("A", false)])).unwrap_err();
            eprintln!("  {name}: {error}");
            assert_eq!(error, format!("net {net} floats, joined to neither VPWR nor VGND"));
        }
    }

    #[test]
    fn path_search_stops_past_its_steps() {
        eprintln!("the pull-up of X takes one step");
        let cell = buffer();
        let inputs = held(&[("A", true)]);
        let levels = cell.levels(&inputs).unwrap();
        let on = cell.conducting(&cell.channels().unwrap(), &inputs, &levels);
        assert_eq!(cell.conducting_paths("X", "VPWR", &on, 1).unwrap(), [[3]]);
        let error = cell.conducting_paths("X", "VPWR", &on, 0).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("runs past its steps"), "{error}");
    }

    #[test]
    fn ring_does_not_settle() {
        eprintln!("a ring of three inverters with a pull-down on n1 never settles");
        let ring = "\
.subckt ring B VGND VNB VPB VPWR n1
X0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X4 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
";
        let cell = Subckt::parse(ring, "ring.spice", "ring").unwrap();
        let error = cell.levels(&held(&[("B", true)])).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("do not settle"), "{error}");
    }

    #[test]
    fn fight_is_named() {
        eprintln!("a pull-down that is always on fights the first pull-up");
        let garbled = BUFFER.replace(".ends", "X4 a_27_47# VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends");
        let cell = Subckt::parse(&garbled, "garbled.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        let error = cell.stage_nets("A", "X", &BTreeMap::new(), Edge::Rise).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net a_27_47# is joined to both VPWR and VGND"), "{error}");
    }

    #[test]
    fn side_input_without_level_fails() {
        eprintln!("a gate whose input has no level");
        let cell = Subckt::parse(NAND_OF_BUFFER, "nand.spice", "nand_of_buffer").unwrap();
        let error = cell.levels(&BTreeMap::new()).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("nand.spice:2: gate A of X0"), "{error}");
    }

    /// Y is the nand of A and of A through two inverters, so both turn on the pull-down of Y
    const NAND_OF_BUFFER: &str = "\
.subckt nand_of_buffer A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X4 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 stack n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X7 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
";

    #[test]
    fn two_gates_turning_on_one_path_fail() {
        eprintln!("a pull-down turned on by both A and n2");
        let cell = Subckt::parse(NAND_OF_BUFFER, "nand.spice", "nand_of_buffer").unwrap();
        let error = cell.stage_nets("A", "Y", &BTreeMap::new(), Edge::Rise).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net Y to VGND is turned on by more than one gate (A, n2)"), "{error}");

        // on the falling edge both pull-ups turn on, in parallel
        let error = cell.stage_nets("A", "Y", &BTreeMap::new(), Edge::Fall).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net Y to VPWR is turned on by more than one gate (A, n2)"), "{error}");
    }

    /// Y = S ? A1 : A0, with the data inverted into two transmission gates and the mux node
    /// inverted to Y, as in the select stage of mux4_1
    const GATE_MUX: &str = "\
.subckt gate_mux A0 A1 S VGND VNB VPB VPWR Y
X0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 m sb n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m S n0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 m S n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 m sb n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
";

    /// Stages of S on every edge and data state, each as `net network`
    fn gate_mux_chains(text: &str) -> Vec<String> {
        let cell = Subckt::parse(text, "gate_mux.spice", "gate_mux").unwrap();
        let mut found = Vec::new();
        for (a0, a1) in [(true, false), (false, true)] {
            for edge in [Edge::Rise, Edge::Fall] {
                let stages = cell.stages("S", "Y", &held(&[("A0", a0), ("A1", a1)]), edge).unwrap();
                let names: Vec<String> = stages.iter().map(|s| format!("{} {}", s.net, s.network)).collect();
                eprintln!("  S {edge:?} with A0={} A1={}: {}", u8::from(a0), u8::from(a1), names.join(", "));
                found.push(names.join(", "));
            }
        }
        found
    }

    #[test]
    fn transmission_gate_counts_the_device_of_its_edge() {
        eprintln!("a select edge through transmission gates turned on by S and its inverse at once");
        let expected = [
            "sb nfet_01v8, m pfet_01v8_hvt_x2, Y nfet_01v8",
            "sb pfet_01v8_hvt, m nfet_01v8_x2, Y pfet_01v8_hvt",
            "m nfet_01v8_x2, Y pfet_01v8_hvt",
            "m pfet_01v8_hvt_x2, Y nfet_01v8",
        ];
        assert_eq!(gate_mux_chains(GATE_MUX), expected);

        // list the P device of each gate before its N device
        let swapped = GATE_MUX
            .replace("X6 m sb n0 VNB sky130_fd_pr__nfet_01v8", "X6 m S n0 VPB sky130_fd_pr__pfet_01v8_hvt")
            .replacen("X7 m S n0 VPB sky130_fd_pr__pfet_01v8_hvt", "X7 m sb n0 VNB sky130_fd_pr__nfet_01v8", 1)
            .replace("X8 m S n1 VNB sky130_fd_pr__nfet_01v8", "X8 m sb n1 VPB sky130_fd_pr__pfet_01v8_hvt")
            .replacen("X9 m sb n1 VPB sky130_fd_pr__pfet_01v8_hvt", "X9 m S n1 VNB sky130_fd_pr__nfet_01v8", 1);
        assert_ne!(swapped, GATE_MUX);
        assert_eq!(gate_mux_chains(&swapped), expected);
    }

    #[test]
    fn pass_device_of_the_other_type_fails() {
        eprintln!("a mux node that reaches its rail only through the weak device of a gate");
        let cell = |without: &str| {
            let text = GATE_MUX.replace(without, "");
            Subckt::parse(&text, "gate_mux.spice", "gate_mux").unwrap()
        };

        // without the P device of the A1 gate, m rises through the N device alone
        let error = cell("X9 m sb n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")
            .stages("S", "Y", &held(&[("A0", true), ("A1", false)]), Edge::Rise)
            .unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net m reaches VPWR only through a path that holds N devices"), "{error}");

        // without the N device of the A0 gate, m falls through the P device alone
        let error = cell("X6 m sb n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
            .stages("S", "Y", &held(&[("A0", true), ("A1", false)]), Edge::Fall)
            .unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net m reaches VGND only through a path that holds P devices"), "{error}");
    }

    #[test]
    fn stack_net_may_float() {
        eprintln!("the stack net of a held-off pull-down floats without an error");
        let cell = Subckt::parse(NAND_OF_BUFFER, "nand.spice", "nand_of_buffer").unwrap();
        let levels = cell.levels(&held(&[("A", false)])).unwrap();
        assert_eq!(levels["stack"], Level::Floating);
        assert_eq!(levels["Y"], Level::High);
    }

    #[test]
    fn other_devices_fail() {
        eprintln!("a device that is neither an nfet nor a pfet");
        let garbled = BUFFER.replace(".ends", "X4 a_27_47# A VGND VNB sky130_fd_pr__res_generic_po w=0.42\n.ends");
        let cell = Subckt::parse(&garbled, "garbled.spice", "sky130_fd_sc_hd__buf_1").unwrap();
        let error = cell.levels(&held(&[("A", true)])).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("garbled.spice:9: device X4 "), "{error}");
    }

    #[test]
    fn garbled_netlists_fail() {
        eprintln!("garbled netlists name file and line");
        let short = BUFFER.replace("X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15", "X3 X a_27_47#");
        let error = Subckt::parse(&short, "short.spice", "sky130_fd_sc_hd__buf_1").unwrap_err();
        assert_eq!((error.file.as_str(), error.line), ("short.spice", 7));
        let open = BUFFER.replace(".ends", "");
        assert!(Subckt::parse(&open, "open.spice", "sky130_fd_sc_hd__buf_1").is_err());
        assert!(Subckt::parse(BUFFER, "buf.spice", "sky130_fd_sc_hd__inv_1").is_err());
        assert!(Subckt::read(Path::new("tests/cases/none.spice"), "x").is_err());
    }
}
