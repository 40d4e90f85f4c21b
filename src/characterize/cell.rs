// Characterisation of one cell and related pin

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterize::arcs::{self, Arc, Sense};
use crate::characterize::bench::{Bench, NodeEdge, Stimulus, Transient};
use crate::characterize::function::Function;
use crate::characterize::grid::{self, TOLERANCE};
use crate::characterize::index_points::{self, PointsFile};
use crate::characterize::header::{self, attr, group, num, text, Corner, KitHeader, Thresholds, MAX_TRANSITION};
use crate::characterize::netlist::{Stage, Subckt};
use crate::liberty::{self, quote, unquote, Group, Item, Table};
use crate::spice::{Cache, Edge};

pub const FIRST_SLEW: f64 = 0.01;
pub const LAST_SLEW: f64 = 1.5;
pub const FIRST_LOAD: f64 = 0.0005;
pub const SLEW_POINTS: usize = 10;
pub const LOAD_POINTS: usize = 10;
/// Slew above which the slew axis is spaced nearly evenly (ns)
pub const SLEW_KNEE: f64 = 1.0;
/// Slew of the input ramp for pin capacitance (ns)
pub const CAPACITANCE_SLEW: f64 = 0.05;
/// Secant steps of the search for the largest load
pub const LOAD_SEARCH_STEPS: usize = 8;
/// Stage-only input slews below and above the written table (ns). Time scaling reads a stage at
/// its ramp over its network's derating factor (about 0.8 to 1.45), from 6.9 ps to 1.9 ns. A row
/// at 7 ps was left out, because on the sample cells the line from 5 ps to 10 ps met it within 0.18
/// times the interpolation bound, while the line from 1.5 ns to 2 ns missed 1.75 ns by 1.35 times.
pub const STAGE_SLEWS_BELOW: [f64; 1] = [0.005];
pub const STAGE_SLEWS_ABOVE: [f64; 2] = [1.75, 2.0];

pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// What the kit's Liberty says of a cell's pins
#[derive(Debug, Clone)]
pub struct CellView {
    pub name: String,
    pub inputs: Vec<String>,
    /// Output pins with their function text
    pub outputs: Vec<(String, String)>,
}

impl CellView {
    pub fn read(kit: &Group, cell: &str, file: &str) -> Result<CellView, String> {
        let found = kit.group("cell", cell).ok_or_else(|| format!("{file}: no cell {cell}"))?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in found.groups("pin") {
            let name = unquote(pin.args.first().map(String::as_str).unwrap_or_default()).to_string();
            match pin.attr_str("direction").as_deref() {
                Some("input") => inputs.push(name),
                Some("output") => {
                    let function = pin
                        .attr_str("function")
                        .ok_or_else(|| format!("{file}:{}: output {name} of {cell} has no function", pin.line))?;
                    outputs.push((name, function));
                }
                other => return Err(format!("{file}:{}: pin {name} of {cell} has direction {other:?}", pin.line)),
            }
        }
        if outputs.is_empty() {
            return Err(format!("{file}: cell {cell} has no output with a function"));
        }
        Ok(CellView { name: cell.to_string(), inputs, outputs })
    }

    pub fn arcs(&self) -> Result<Vec<Arc>, String> {
        let mut all = Vec::new();
        for (output, text) in &self.outputs {
            let function = Function::parse(text).map_err(|e| format!("{}: function of {output}: {e}", self.name))?;
            for arc in arcs::combinational_arcs(output, &function) {
                all.extend(arcs::unate_parts(&arc));
            }
        }
        Ok(all)
    }
}

/// Cell area from the kit's LEF
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64, String> {
    let text = std::fs::read_to_string(lef).map_err(|e| format!("{}: {e}", lef.display()))?;
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |w: &str| {
                    w.parse::<f64>()
                        .map_err(|_| format!("{}:{}: bad SIZE {line}", lef.display(), index + 1))
                };
                return Ok(parse(width)? * parse(height)?);
            }
            _ => {}
        }
    }
    Err(format!("{}: no SIZE for {cell}", lef.display()))
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StageTable {
    pub node: String,
    pub edge: String,
    /// Devices that pull the node to its new level, such as nfet_01v8 or pfet_01v8_hvt_x2
    pub network: String,
    /// Delay from the stage's input crossing to its output crossing (ns)
    pub delay: Vec<Vec<f64>>,
    /// Slew of the stage's output (ns)
    pub slew: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct EdgeStages {
    pub input: String,
    pub output: String,
    pub stages: Vec<StageTable>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcStages {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    /// Input slews of the written table
    pub index_1: Vec<f64>,
    /// Input slews of the stage rows: index_1 and the stage-only slews beyond it
    pub stage_index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Index points that the audit added, which the fit runs place no point by
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub added_index_1: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub added_index_2: Vec<f64>,
    /// Middles that still miss the interpolation bound with an axis full
    #[serde(default)]
    pub interpolation_misses: Vec<String>,
    /// Stages of the slowest side state at each entry
    pub edges: Vec<EdgeStages>,
    /// Stages of each side state on its own, written where the arc has more than one
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub side_state: Vec<SideStages>,
}

/// The stages of one side state of an arc at every entry
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct SideStages {
    /// Side inputs as `A1=0 A2=1`, as the threshold sweeps name them
    pub side: String,
    pub edges: Vec<EdgeStages>,
}

impl ArcStages {
    /// The index without the points that the audit added, on which the fit runs are placed
    pub fn fit_index(&self) -> (Vec<f64>, Vec<f64>) {
        let keep = |index: &[f64], added: &[f64]| -> Vec<f64> { index.iter().copied().filter(|p| !added.contains(p)).collect() };
        (keep(&self.index_1, &self.added_index_1), keep(&self.index_2, &self.added_index_2))
    }

    /// Positions of the written table's slews among the stage rows
    pub fn table_rows(&self) -> Result<Vec<usize>, String> {
        if let Some(k) = self.stage_index_1.windows(2).position(|w| !(w[1] > w[0])) {
            return Err(format!("stage_index_1 does not rise at point {}", k + 2));
        }
        self.index_1
            .iter()
            .enumerate()
            .map(|(k, slew)| {
                self.stage_index_1
                    .iter()
                    .position(|s| s == slew)
                    .ok_or_else(|| format!("index_1 point {} ({slew} ns) is not in stage_index_1", k + 1))
            })
            .collect()
    }

    /// The arc with its stage tables cut to the rows of the written table
    pub fn table_only(&self) -> Result<ArcStages, String> {
        let rows = self.table_rows()?;
        let mut arc = self.clone();
        arc.stage_index_1 = arc.index_1.clone();
        let per_state = arc.side_state.iter_mut().flat_map(|state| state.edges.iter_mut());
        for stage in arc.edges.iter_mut().chain(per_state).flat_map(|edge| edge.stages.iter_mut()) {
            for table in [&mut stage.delay, &mut stage.slew] {
                if table.len() != self.stage_index_1.len() {
                    return Err(format!(
                        "stage {} holds {} rows against {} points of stage_index_1",
                        stage.node,
                        table.len(),
                        self.stage_index_1.len()
                    ));
                }
                *table = rows.iter().map(|&i| table[i].clone()).collect();
            }
        }
        Ok(arc)
    }
}

/// Input slews of the stage rows: the table's own and the stage-only slews beyond its ends
pub fn stage_axis(index_1: &[f64]) -> Result<Vec<f64>, String> {
    let (Some(&first), Some(&last)) = (index_1.first(), index_1.last()) else {
        return Err("the table has no input slews".to_string());
    };
    if STAGE_SLEWS_BELOW.iter().any(|&s| s >= first) || STAGE_SLEWS_ABOVE.iter().any(|&s| s <= last) {
        return Err(format!(
            "the stage-only slews {STAGE_SLEWS_BELOW:?} and {STAGE_SLEWS_ABOVE:?} ns do not lie beyond the table's {first} to {last} ns"
        ));
    }
    Ok(STAGE_SLEWS_BELOW.iter().chain(index_1).chain(&STAGE_SLEWS_ABOVE).copied().collect())
}

/// Fields that a stages file of an older lastcorner lacks
const LEVEL_2_FIELDS: [&str; 2] = ["network", "stage_index_1"];

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StagesFile {
    pub cell: String,
    pub corner: String,
    pub arc: Vec<ArcStages>,
}

impl StagesFile {
    pub fn read(path: &Path) -> Result<StagesFile, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e: toml::de::Error| {
            let Some(field) = LEVEL_2_FIELDS.iter().find(|field| e.message() == format!("missing field `{field}`")) else {
                return format!("{}: {e}", path.display());
            };
            let line = e.span().map_or(0, |span| text[..span.start].matches('\n').count() + 1);
            format!(
                "{}:{line}: no {field}, so the file was written before pull networks and stage rows were recorded; write it again with lastcorner characterize",
                path.display()
            )
        })
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        let text = toml::to_string(self).map_err(|e| format!("{}: {e}", path.display()))?;
        write_atomic(path, &format!("# Written by lastcorner characterize from ngspice runs\n{text}"))
    }
}

pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    crate::files::write_text(path, text)
}

pub struct Job {
    pub cell: String,
    pub pin: String,
    pub netlist: PathBuf,
    pub kit_lib: PathBuf,
    pub lef: PathBuf,
    pub corner: Corner,
    pub cache: PathBuf,
    /// Part library and stages file are written as OUT.lib and OUT.stages.toml
    pub out: PathBuf,
    /// Index points that the audit added to the cell's arcs
    pub index_points: Option<PathBuf>,
}

/// Entry-wise slowest of several side states' transients
struct Point {
    rise: Transient,
    fall: Transient,
}

fn table_values(point: &Point, sense: Sense) -> [f64; 4] {
    let (rising, falling) = match sense {
        Sense::Positive => (&point.rise, &point.fall),
        Sense::Negative => (&point.fall, &point.rise),
    };
    [rising.output().delay, falling.output().delay, rising.output().slew, falling.output().slew]
}

/// Transients of one arc, each side state probing its own stage chain
pub struct ArcRun<'a> {
    bench: &'a mut Bench,
    arc: &'a Arc,
    /// Stage chain of each side state for a rising and a falling input
    chains: Vec<[Vec<Stage>; 2]>,
    outputs: Vec<String>,
}

impl<'a> ArcRun<'a> {
    /// Chains of every side state. Every output of the cell takes the load of the entry, as the
    /// sign-off loads them. With the other output at 0.5 fF, the SUM arcs of fa_2 through its carry
    /// node ran up to 3.4 % slower than with both outputs loaded (10 ps and 69 fF), because the
    /// carry output's own edge couples back into that node.
    pub fn new(bench: &'a mut Bench, arc: &'a Arc, subckt: &Subckt, outputs: &[String]) -> Result<ArcRun<'a>, String> {
        let mut chains = Vec::new();
        for state in &arc.side_states {
            let rise = subckt.stages(&arc.related_pin, &arc.output, &state.values, Edge::Rise)?;
            let fall = subckt.stages(&arc.related_pin, &arc.output, &state.values, Edge::Fall)?;
            chains.push([rise, fall]);
        }
        if !outputs.contains(&arc.output) {
            return Err(format!("{}: the arc's output {} is not among the outputs {}", arc.related_pin, arc.output, outputs.join(", ")));
        }
        Ok(ArcRun { bench, arc, chains, outputs: outputs.to_vec() })
    }

    fn chain(&self, state: usize, edge: Edge) -> &[Stage] {
        match edge {
            Edge::Rise => &self.chains[state][0],
            Edge::Fall => &self.chains[state][1],
        }
    }

    fn stimulus(&self, state: usize, edge: Edge, slew: f64, load: f64) -> Stimulus {
        let loads = self.outputs.iter().map(|output| (output.clone(), load)).collect();
        Stimulus {
            pin: self.arc.related_pin.clone(),
            edge,
            slew,
            loads,
            state: self.arc.side_states[state].values.clone(),
            nodes: self.chain(state, edge).iter().map(|stage| stage.net.clone()).collect(),
            charge: false,
        }
    }

    /// Both edges of every side state, and the index of the slowest per table
    fn point(&mut self, slew: f64, load: f64) -> Result<(Vec<Point>, [usize; 4], [f64; 4]), String> {
        let mut points = Vec::new();
        for state in 0..self.arc.side_states.len() {
            let rise = self.bench.transient(&self.stimulus(state, Edge::Rise, slew, load))?;
            let fall = self.bench.transient(&self.stimulus(state, Edge::Fall, slew, load))?;
            points.push(Point { rise, fall });
        }

        // take each table from its slowest state, so a table stays continuous where two states trade places
        let mut chosen = [0usize; 4];
        let mut values = [0.0f64; 4];
        for table in 0..4 {
            let candidates: Vec<f64> = points
                .iter()
                .zip(&self.arc.side_states)
                .map(|(p, s)| table_values(p, s.sense)[table])
                .collect();
            let slowest = arcs::slowest(&candidates).map_err(|e| format!("{}: {e:?}", self.arc.related_pin))?;
            chosen[table] = slowest;
            values[table] = candidates[slowest];
        }
        Ok((points, chosen, values))
    }

    /// The four table values at one entry, each from its slowest side state, in the order of TABLES
    pub fn values(&mut self, slew: f64, load: f64) -> Result<[f64; 4], String> {
        self.point(slew, load).map(|(_, _, values)| values)
    }

    /// Stage delays and slews of one input edge at one entry, with the pull network of each
    /// stage, for every side state, and the index of the state that the delay table takes there
    pub fn stages(&mut self, slew: f64, load: f64, input_edge: Edge) -> Result<(Vec<StageEntry>, usize), String> {
        let (points, chosen, _) = self.point(slew, load)?;
        let table = match (input_edge, self.arc.side_states[0].sense) {
            (Edge::Rise, Sense::Positive) | (Edge::Fall, Sense::Negative) => 0,
            _ => 1,
        };
        let mut entries = Vec::with_capacity(points.len());
        for (state, point) in points.iter().enumerate() {
            let transient = match input_edge {
                Edge::Rise => &point.rise,
                Edge::Fall => &point.fall,
            };
            let networks = self.chain(state, input_edge).iter().map(|stage| stage.network.to_string()).collect();
            entries.push(StageEntry { nodes: stage_delays(transient), networks });
        }
        Ok((entries, chosen[table]))
    }
}

/// Stage delays and slews of one side state at one entry, with the pull network of each stage
pub struct StageEntry {
    pub nodes: Vec<NodeEdge>,
    pub networks: Vec<String>,
}

/// Delay of each net from the crossing of the net before it
pub fn stage_delays(transient: &Transient) -> Vec<NodeEdge> {
    let mut previous = 0.0;
    transient
        .nodes
        .iter()
        .map(|node| {
            let stage = NodeEdge { delay: node.delay - previous, ..node.clone() };
            previous = node.delay;
            stage
        })
        .collect()
}

/// Largest load at which the output slew of the fastest input stays within the limit
fn largest_load(run: &mut ArcRun, limit: f64) -> Result<f64, String> {
    let worst_slew = |run: &mut ArcRun, load: f64| -> Result<f64, String> {
        let (_, _, values) = run.point(FIRST_SLEW, load)?;
        Ok(values[2].max(values[3]))
    };

    // secant on slew against load, which is close to a straight line
    let (mut low, mut high) = (0.01, 0.1);
    let (mut slew_low, mut slew_high) = (worst_slew(run, low)?, worst_slew(run, high)?);
    for _ in 0..LOAD_SEARCH_STEPS {
        let next = high + (limit - slew_high) * (high - low) / (slew_high - slew_low);
        if !(next.is_finite() && next > 0.0) {
            return Err(format!("load search for {} diverged at {next} pF", run.arc.output));
        }
        let slew = worst_slew(run, next)?;
        if (slew - limit).abs() <= 0.005 * limit {
            // round down to 0.1 fF so the last point stays inside the limit
            return Ok((next * 1e4).floor() / 1e4);
        }
        (low, slew_low, high, slew_high) = (high, slew_high, next, slew);
    }
    Err(format!(
        "load search for {} did not reach a slew of {limit} ns within {LOAD_SEARCH_STEPS} steps",
        run.arc.output
    ))
}

/// The kit's header, the cell's view and the arcs of one related pin, from the kit's Liberty
pub struct KitPin {
    pub file: String,
    pub header: KitHeader,
    pub view: CellView,
    pub arcs: Vec<Arc>,
}

pub fn kit_pin(kit_lib: &Path, cell: &str, pin: &str) -> Result<KitPin, String> {
    let file = kit_lib.display().to_string();
    let kit = liberty::parse_file(kit_lib).map_err(|e| e.to_string())?;
    let header = KitHeader::read(&kit, &file)?;
    let view = CellView::read(&kit, cell, &file)?;
    if !view.inputs.iter().any(|input| input == pin) {
        return Err(format!("{file}: {pin} is not an input of {cell}"));
    }
    let arcs: Vec<Arc> = view.arcs()?.into_iter().filter(|a| a.related_pin == pin).collect();
    if arcs.is_empty() {
        return Err(format!("{file}: pin {pin} of {cell} has no timing arc"));
    }
    Ok(KitPin { file, header, view, arcs })
}

pub fn run(job: &Job) -> Result<String, String> {
    let KitPin { header: kit_header, view, arcs, .. } = kit_pin(&job.kit_lib, &job.cell, &job.pin)?;
    let area = lef_area(&job.lef, &job.cell)?;
    let (subckt, outputs, mut bench) =
        open_bench(&job.cell, &job.netlist, &view, &job.corner, &kit_header.thresholds, &job.cache)?;
    let start_slews = grid::knee_axis(FIRST_SLEW, LAST_SLEW, SLEW_POINTS, SLEW_KNEE);
    let added = match &job.index_points {
        Some(path) => {
            let points = PointsFile::read(path)?;
            if points.cell != job.cell {
                return Err(format!("{}: the index points are of {}, not of {}", path.display(), points.cell, job.cell));
            }
            let labels: Vec<String> =
                view.arcs()?.iter().map(|a| format!("{} -> {} ({})", a.related_pin, a.output, a.timing_sense)).collect();
            if let Some(unknown) = points.arc.iter().find(|a| !labels.contains(&a.arc)) {
                return Err(format!("{}: {} is no arc of {}, whose arcs are {}", path.display(), unknown.arc, job.cell, labels.join(", ")));
            }
            Some((path.display().to_string(), points))
        }
        None => None,
    };
    let mut timings: BTreeMap<String, Vec<Group>> = BTreeMap::new();
    let mut max_load: BTreeMap<String, f64> = BTreeMap::new();
    let mut stages = Vec::new();
    let mut report = Vec::new();

    for arc in &arcs {
        let mut run = ArcRun::new(&mut bench, arc, &subckt, &outputs)?;
        let last_load = largest_load(&mut run, MAX_TRANSITION)?;
        eprintln!("{} {} -> {}: largest load {:.4} pF", job.cell, arc.related_pin, arc.output, last_load);
        let load_limit = max_load.entry(arc.output.clone()).or_insert(last_load);
        *load_limit = load_limit.min(last_load);

        // refine the grid on all four tables
        let names: Vec<String> = TABLES.iter().map(|t| t.to_string()).collect();
        let slews = start_slews.clone();
        let loads = grid::geometric(FIRST_LOAD, last_load, LOAD_POINTS);
        let mut refined = grid::refine(&names, slews, loads, TOLERANCE, |slew, load| {
            run.point(slew, load).map(|(_, _, values)| values.to_vec())
        })?;

        // add the audit's points to the refined grid, and refine the cells they split
        let label = format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense);
        let (mut added_1, mut added_2) = (Vec::new(), Vec::new());
        if let Some(points) = added.as_ref().and_then(|(file, points)| points.for_arc(&label).map(|p| (file, p))) {
            let (file, points) = points;
            index_points::check_inside(&refined.x, &points.index_1, &format!("{file}: {label} index_1"))?;
            index_points::check_inside(&refined.y, &points.index_2, &format!("{file}: {label} index_2"))?;
            let slews = index_points::join_axis(&refined.x, &points.index_1);
            let loads = index_points::join_axis(&refined.y, &points.index_2);
            report.push(format!(
                "{label}: {} slews and {} loads added from {file}",
                slews.len() - refined.x.len(),
                loads.len() - refined.y.len()
            ));
            let base = (refined.x.clone(), refined.y.clone());
            refined = grid::refine(&names, slews, loads, TOLERANCE, |slew, load| {
                run.point(slew, load).map(|(_, _, values)| values.to_vec())
            })?;
            added_1 = refined.x.iter().copied().filter(|p| !base.0.contains(p)).collect();
            added_2 = refined.y.iter().copied().filter(|p| !base.1.contains(p)).collect();
        }
        let misses: Vec<String> = refined
            .misses
            .iter()
            .map(|miss| format!("{} -> {}: {miss}", arc.related_pin, arc.output))
            .collect();
        for miss in &misses {
            report.push(format!("interpolation budget missed: {miss}"));
        }
        report.push(format!(
            "{} -> {} {}: {} by {} points, {} points simulated",
            arc.related_pin,
            arc.output,
            arc.timing_sense,
            refined.x.len(),
            refined.y.len(),
            refined.points
        ));

        // stage tables of the slowest state at every entry, and of each side state where
        // there are several, with rows beyond the table
        let stage_slews = stage_axis(&refined.x)?;
        let transients_before = run.bench.transients;
        let states = arc.side_states.len();
        let shape = (stage_slews.len(), refined.y.len());
        let mut edges = Vec::new();
        let mut state_edges: Vec<Vec<EdgeStages>> = vec![Vec::new(); if states > 1 { states } else { 0 }];
        for input_edge in [Edge::Rise, Edge::Fall] {
            let mut slowest = StageGrid::default();
            let mut each: Vec<StageGrid> = (0..state_edges.len()).map(|_| StageGrid::default()).collect();
            for (i, &slew) in stage_slews.iter().enumerate() {
                for (j, &load) in refined.y.iter().enumerate() {
                    let (entries, chosen) = run.stages(slew, load, input_edge)?;
                    let at = |e: String, state: Option<usize>| {
                        let side = state.map_or(String::new(), |s| format!(", side state {}", threshold_side(&arc.side_states[s].values)));
                        format!(
                            "{}: {} -> {} ({}) {} input{side}: {e}",
                            job.cell,
                            arc.related_pin,
                            arc.output,
                            arc.timing_sense,
                            edge_name(input_edge)
                        )
                    };
                    slowest.put(i, j, shape, &entries[chosen]).map_err(|e| at(e, None))?;
                    for (state, grid) in each.iter_mut().enumerate() {
                        grid.put(i, j, shape, &entries[state]).map_err(|e| at(e, Some(state)))?;
                    }
                }
            }
            edges.push(slowest.edge(input_edge).ok_or_else(|| format!("{}: an empty grid", job.cell))?);
            for (grid, list) in each.into_iter().zip(state_edges.iter_mut()) {
                list.push(grid.edge(input_edge).ok_or_else(|| format!("{}: an empty grid", job.cell))?);
            }
        }
        let side_state: Vec<SideStages> = state_edges
            .into_iter()
            .zip(&arc.side_states)
            .map(|(edges, state)| SideStages { side: threshold_side(&state.values), edges })
            .collect();
        let networks: Vec<String> = edges
            .iter()
            .map(|edge| {
                let stages: Vec<String> = edge.stages.iter().map(|s| format!("{} {}", s.node, s.network)).collect();
                format!("{} input: {}", edge.input, stages.join(", "))
            })
            .collect();
        report.push(format!(
            "{} -> {} {}: stage rows at {} slews from {} to {} ns ({} transients), networks {}",
            arc.related_pin,
            arc.output,
            arc.timing_sense,
            stage_slews.len(),
            stage_slews[0],
            stage_slews[stage_slews.len() - 1],
            run.bench.transients - transients_before,
            networks.join("; ")
        ));
        stages.push(ArcStages {
            output: arc.output.clone(),
            related_pin: arc.related_pin.clone(),
            timing_sense: arc.timing_sense.clone(),
            timing_type: "combinational".to_string(),
            index_1: refined.x.clone(),
            stage_index_1: stage_slews,
            index_2: refined.y.clone(),
            added_index_1: added_1,
            added_index_2: added_2,
            interpolation_misses: misses,
            edges,
            side_state,
        });

        // timing group
        let mut items = vec![text("related_pin", &arc.related_pin), text("timing_sense", &arc.timing_sense), text("timing_type", "combinational")];
        for (t, name) in TABLES.iter().enumerate() {
            let table = Table { index_1: refined.x.clone(), index_2: refined.y.clone(), values: refined.values[t].clone() };
            items.push(Item::Group(table.to_group(name, header::DELAY_TEMPLATE)));
        }
        timings.entry(arc.output.clone()).or_default().push(group("timing", &[], items));
    }

    // pin capacitance from the first arc's first side state
    let arc = &arcs[0];
    let nodes = subckt.stage_nets(&arc.related_pin, &arc.output, &arc.side_states[0].values, Edge::Rise)?;
    let loads: Vec<(String, f64)> = outputs.iter().map(|o| (o.clone(), FIRST_LOAD)).collect();
    let (rise_capacitance, fall_capacitance) =
        bench.pin_capacitance(&job.pin, &arc.side_states[0].values, &nodes, &loads, CAPACITANCE_SLEW)?;
    report.push(format!(
        "{} capacitance rise {:.6} pF fall {:.6} pF",
        job.pin, rise_capacitance, fall_capacitance
    ));

    // part library
    let mut cell_items = vec![attr("area", num(area))];
    cell_items.extend(pg_pins().into_iter().map(Item::Group));
    cell_items.push(Item::Group(group(
        "pin",
        &[&quote(&job.pin)],
        vec![
            text("direction", "input"),
            attr("capacitance", num(0.5 * (rise_capacitance + fall_capacitance))),
            attr("rise_capacitance", num(rise_capacitance)),
            attr("fall_capacitance", num(fall_capacitance)),
            attr("max_transition", num(MAX_TRANSITION)),
            text("related_power_pin", "VPWR"),
            text("related_ground_pin", "VGND"),
        ],
    )));
    for (output, function) in &view.outputs {
        let Some(groups) = timings.remove(output) else { continue };
        let mut items = vec![
            text("direction", "output"),
            text("function", function),
            attr("max_capacitance", num(max_load[output])),
            attr("max_transition", num(MAX_TRANSITION)),
            text("related_power_pin", "VPWR"),
            text("related_ground_pin", "VGND"),
        ];
        items.extend(groups.into_iter().map(Item::Group));
        cell_items.push(Item::Group(group("pin", &[&quote(output)], items)));
    }
    let mut library = header::library_header(&kit_header, &job.corner, &start_slews, header::COMMENT);
    library.items.push(Item::Group(group("cell", &[&quote(&job.cell)], cell_items)));

    let lib_path = job.out.with_extension("lib");
    if let Some(parent) = lib_path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    liberty::write_part(&lib_path, &library)?;
    StagesFile { cell: job.cell.clone(), corner: job.corner.name.clone(), arc: stages }
        .write(&job.out.with_extension("stages.toml"))?;

    report.push(format!("{} transients run, {} points from the cache", bench.transients, bench.cached));
    Ok(report.join("\n"))
}

/// Side inputs in the spelling of the threshold sweeps
fn threshold_side(values: &BTreeMap<String, bool>) -> String {
    crate::characterize::threshold::levels(values)
}

/// Stage tables of one chain over the grid, filled entry by entry
#[derive(Default)]
struct StageGrid {
    tables: Vec<StageTable>,
    output: Option<Edge>,
}

impl StageGrid {
    fn put(&mut self, i: usize, j: usize, shape: (usize, usize), entry: &StageEntry) -> Result<(), String> {
        if self.tables.is_empty() {
            self.tables = entry
                .nodes
                .iter()
                .zip(&entry.networks)
                .map(|(n, network)| StageTable {
                    node: n.node.clone(),
                    edge: edge_name(n.edge).to_string(),
                    network: network.clone(),
                    delay: vec![vec![0.0; shape.1]; shape.0],
                    slew: vec![vec![0.0; shape.1]; shape.0],
                })
                .collect();
            self.output = entry.nodes.last().map(|n| n.edge);
        }
        same_chain(&self.tables, &entry.nodes, &entry.networks)?;
        for (stage, node) in self.tables.iter_mut().zip(&entry.nodes) {
            stage.delay[i][j] = node.delay;
            stage.slew[i][j] = node.slew;
        }
        Ok(())
    }

    fn edge(self, input: Edge) -> Option<EdgeStages> {
        Some(EdgeStages { input: edge_name(input).to_string(), output: edge_name(self.output?).to_string(), stages: self.tables })
    }
}

/// Check that an entry holds the chain of the first entry, switching the same way through the
/// same networks
fn same_chain(tables: &[StageTable], entry: &[NodeEdge], networks: &[String]) -> Result<(), String> {
    let first: Vec<&str> = tables.iter().map(|t| t.node.as_str()).collect();
    let this: Vec<&str> = entry.iter().map(|n| n.node.as_str()).collect();
    if first != this {
        return Err(format!(
            "the slowest side states have the stage chains {} and {}, which one stage table cannot hold",
            first.join(" -> "),
            this.join(" -> ")
        ));
    }
    for ((table, node), network) in tables.iter().zip(entry).zip(networks) {
        if table.edge != edge_name(node.edge) {
            return Err(format!("net {} switches both ways across the grid", node.node));
        }
        if table.network != *network {
            return Err(format!(
                "net {} is pulled by {} in one slowest side state and by {network} in another, which one stage table cannot hold",
                node.node, table.network
            ));
        }
    }
    Ok(())
}

/// The extracted cell, its outputs and a bench on it at one corner, after checking
/// that the netlist has a port for every pin of the cell
pub fn open_bench(
    cell: &str,
    netlist: &Path,
    view: &CellView,
    corner: &Corner,
    thresholds: &Thresholds,
    cache: &Path,
) -> Result<(Subckt, Vec<String>, Bench), String> {
    let subckt = Subckt::read(netlist, cell).map_err(|e| e.to_string())?;
    for pin in view.inputs.iter().chain(view.outputs.iter().map(|(o, _)| o)) {
        if !subckt.ports.contains(pin) {
            return Err(format!("{}: no port {pin} on {cell}", netlist.display()));
        }
    }
    let outputs: Vec<String> = view.outputs.iter().map(|(o, _)| o.clone()).collect();
    let cache = Cache::open(cache).map_err(|e| format!("{}: {e}", cache.display()))?;
    let bench = Bench::new(cell, netlist, &subckt.ports, &view.inputs, &outputs, corner, thresholds, cache)?;
    Ok((subckt, outputs, bench))
}

pub fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

pub fn pg_pins() -> Vec<Group> {
    let pin = |name: &str, kind: &str, bias: Option<&str>| {
        let mut items = vec![text("pg_type", kind)];
        match bias {
            Some(bias) => items.push(text("related_bias_pin", bias)),
            None => items.push(text("physical_connection", "device_layer")),
        }
        items.push(text("voltage_name", name));
        group("pg_pin", &[&quote(name)], items)
    };
    vec![
        pin("VGND", "primary_ground", Some("VNB")),
        pin("VNB", "pwell", None),
        pin("VPB", "nwell", None),
        pin("VPWR", "primary_power", Some("VPB")),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn node(name: &str, edge: Edge, delay: f64) -> NodeEdge {
        NodeEdge { node: name.into(), edge, delay, slew: 0.02 }
    }

    fn table(name: &str, edge: &str, network: &str) -> StageTable {
        StageTable { node: name.into(), edge: edge.into(), network: network.into(), delay: Vec::new(), slew: Vec::new() }
    }

    fn networks(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    /// A bench on the extracted fa_2 of the fixtures, which never starts ngspice here
    fn full_adder_bench(cache: &Path) -> Bench {
        let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/stages/sky130_fd_sc_hd__fa_2.spice");
        let subckt = Subckt::read(&netlist, "sky130_fd_sc_hd__fa_2").unwrap();
        let corner = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let thresholds =
            Thresholds { input: 0.5, output: 0.5, slew_low: 0.2, slew_high: 0.8, derate: 1.0, ramp_per_slew: 1.0 / 0.6 };
        let inputs: Vec<String> = ["A", "B", "CIN"].iter().map(|p| p.to_string()).collect();
        let outputs: Vec<String> = ["COUT", "SUM"].iter().map(|p| p.to_string()).collect();
        let cache = Cache::open(cache).unwrap();
        Bench::new("sky130_fd_sc_hd__fa_2", &netlist, &subckt.ports, &inputs, &outputs, &corner, &thresholds, cache).unwrap()
    }

    #[test]
    fn every_output_takes_the_load_of_the_entry() {
        eprintln!("the SUM and COUT arcs of fa_2 load both outputs alike");
        let cache = std::env::temp_dir().join(format!("lastcorner-loads-{}", std::process::id()));
        let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/stages/sky130_fd_sc_hd__fa_2.spice");
        let subckt = Subckt::read(&netlist, "sky130_fd_sc_hd__fa_2").unwrap();
        let function = |text: &str| Function::parse(text).unwrap();
        let sum = arcs::combinational_arcs("SUM", &function("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"));
        let carry = arcs::combinational_arcs("COUT", &function("(A&B) | (A&CIN) | (B&CIN)"));
        let outputs: Vec<String> = ["COUT", "SUM"].iter().map(|p| p.to_string()).collect();

        // both orders of the outputs and both outputs as the arc's own
        for order in [outputs.clone(), outputs.iter().rev().cloned().collect()] {
            for arc in [&sum[2], &carry[2]] {
                let mut bench = full_adder_bench(&cache);
                let run = ArcRun::new(&mut bench, arc, &subckt, &order).unwrap();
                let stimulus = run.stimulus(0, Edge::Rise, 0.01, 0.0691);
                eprintln!("  {} -> {} with outputs {order:?}: {:?}", arc.related_pin, arc.output, stimulus.loads);
                assert_eq!(stimulus.loads.len(), 2);
                assert!(stimulus.loads.iter().all(|(_, load)| *load == 0.0691), "{:?}", stimulus.loads);
            }
        }

        // an arc whose output the bench does not drive
        let mut bench = full_adder_bench(&cache);
        let only_carry = vec!["COUT".to_string()];
        let error = ArcRun::new(&mut bench, &sum[2], &subckt, &only_carry).err().unwrap();
        eprintln!("  {error}");
        assert!(error.contains("output SUM is not among the outputs COUT"), "{error}");
        let _ = std::fs::remove_dir_all(&cache);
    }

    #[test]
    fn stage_delays_start_at_the_crossing_before() {
        eprintln!("stage delays from the crossings of a three-stage chain");
        let transient = Transient {
            nodes: vec![node("a", Edge::Fall, 0.02), node("b", Edge::Rise, 0.05), node("X", Edge::Fall, 0.2)],
            charge: None,
        };
        let delays: Vec<f64> = stage_delays(&transient).iter().map(|s| s.delay).collect();
        assert_eq!(delays.len(), 3);
        for (found, expected) in delays.iter().zip([0.02, 0.03, 0.15]) {
            assert!((found - expected).abs() < 1e-12, "{delays:?}");
        }
    }

    #[test]
    fn one_table_holds_one_chain() {
        eprintln!("entries with the same chain, another chain, a net switching the other way and another network");
        let tables = [table("a_76_199#", "fall", "nfet_01v8_x2"), table("X", "rise", "pfet_01v8_hvt")];
        let pulls = networks(&["nfet_01v8_x2", "pfet_01v8_hvt"]);
        let same = [node("a_76_199#", Edge::Fall, 0.1), node("X", Edge::Rise, 0.2)];
        assert!(same_chain(&tables, &same, &pulls).is_ok());

        let longer =
            [node("a_505_21#", Edge::Fall, 0.05), node("a_76_199#", Edge::Fall, 0.1), node("X", Edge::Rise, 0.2)];
        let error = same_chain(&tables, &longer, &networks(&["nfet_01v8", "nfet_01v8_x2", "pfet_01v8_hvt"])).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("a_76_199# -> X and a_505_21# -> a_76_199# -> X"), "{error}");
        let tables_long = [
            table("a_505_21#", "fall", "nfet_01v8"),
            table("a_76_199#", "fall", "nfet_01v8_x2"),
            table("X", "rise", "pfet_01v8_hvt"),
        ];
        let error = same_chain(&tables_long, &same, &pulls).unwrap_err();
        assert!(error.contains("a_505_21# -> a_76_199# -> X and a_76_199# -> X"), "{error}");

        let flipped = [node("a_76_199#", Edge::Rise, 0.1), node("X", Edge::Fall, 0.2)];
        let error = same_chain(&tables, &flipped, &pulls).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net a_76_199# switches both ways"), "{error}");

        // the same chain through a single device where the first entry had a stack of two
        let error = same_chain(&tables, &same, &networks(&["nfet_01v8", "pfet_01v8_hvt"])).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("net a_76_199# is pulled by nfet_01v8_x2 in one slowest side state and by nfet_01v8"), "{error}");
    }

    #[test]
    fn stage_axis_reaches_past_the_table() {
        eprintln!("stage rows below 10 ps and above 1.5 ns, and a table that already reaches them");
        let table = [0.01, 0.1, 1.5];
        let axis = stage_axis(&table).unwrap();
        eprintln!("  {axis:?}");
        assert_eq!(axis, [0.005, 0.01, 0.1, 1.5, 1.75, 2.0]);
        assert!(stage_axis(&[0.0051, 1.749]).is_ok());
        assert!(stage_axis(&[0.005, 1.5]).unwrap_err().contains("do not lie beyond"));
        assert!(stage_axis(&[0.01, 1.75]).unwrap_err().contains("do not lie beyond"));
        assert!(stage_axis(&[]).is_err());
    }

    fn arc_with_rows() -> ArcStages {
        let rows = |offset: f64| (0..5).map(|i| vec![offset + i as f64, offset + 10.0 + i as f64]).collect::<Vec<_>>();
        ArcStages {
            output: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            timing_type: "combinational".into(),
            index_1: vec![0.01, 0.5, 1.5],
            stage_index_1: vec![0.005, 0.01, 0.5, 1.5, 2.0],
            index_2: vec![0.0005, 0.1],
            added_index_1: Vec::new(),
            added_index_2: Vec::new(),
            interpolation_misses: Vec::new(),
            side_state: Vec::new(),
            edges: vec![EdgeStages {
                input: "rise".into(),
                output: "fall".into(),
                stages: vec![StageTable {
                    node: "Y".into(),
                    edge: "fall".into(),
                    network: "nfet_01v8".into(),
                    delay: rows(0.0),
                    slew: rows(100.0),
                }],
            }],
        }
    }

    #[test]
    fn fit_index_leaves_out_the_added_points() {
        eprintln!("the fit runs see the index without the points that the audit added");
        let mut arc = arc_with_rows();
        let (index_1, index_2) = (arc.index_1.clone(), arc.index_2.clone());
        assert_eq!(arc.fit_index(), (index_1.clone(), index_2.clone()));
        arc.added_index_1 = vec![index_1[1]];
        arc.added_index_2 = vec![index_2[0]];
        let (fit_1, fit_2) = arc.fit_index();
        assert_eq!(fit_1.len(), index_1.len() - 1);
        assert!(!fit_1.contains(&index_1[1]) && !fit_2.contains(&index_2[0]));
        assert_eq!(fit_2.len(), index_2.len() - 1);
    }

    #[test]
    fn table_rows_pick_the_written_slews() {
        eprintln!("the written rows among the stage rows, and axes that do not hold them");
        let arc = arc_with_rows();
        assert_eq!(arc.table_rows().unwrap(), [1, 2, 3]);
        let table = arc.table_only().unwrap();
        assert_eq!(table.stage_index_1, arc.index_1);
        let stage = &table.edges[0].stages[0];
        assert_eq!(stage.delay, [[1.0, 11.0], [2.0, 12.0], [3.0, 13.0]]);
        assert_eq!(stage.slew, [[101.0, 111.0], [102.0, 112.0], [103.0, 113.0]]);

        // a table point just off the stage axis, an axis out of order and a short stage table
        let mut off = arc_with_rows();
        off.index_1[1] = 0.5 + 1e-12;
        assert!(off.table_rows().unwrap_err().contains("index_1 point 2"));
        let mut unordered = arc_with_rows();
        unordered.stage_index_1.swap(3, 4);
        assert!(unordered.table_rows().unwrap_err().contains("does not rise at point 5"));
        let mut short = arc_with_rows();
        short.edges[0].stages[0].slew.pop();
        let error = short.table_only().unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("4 rows against 5 points"), "{error}");
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("lastcorner-cell-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir.join(name)
    }

    #[test]
    fn stages_file_round_trip_and_old_files() {
        eprintln!("a stages file with networks and stage rows reads back, one without them fails");
        let file = StagesFile { cell: "sky130_fd_sc_hd__inv_1".into(), corner: "tt_025C_1v80".into(), arc: vec![arc_with_rows()] };
        let path = scratch("round.stages.toml");
        file.write(&path).unwrap();
        assert_eq!(StagesFile::read(&path).unwrap(), file);
        let text = std::fs::read_to_string(&path).unwrap();

        // drop each level-2 field in turn
        for (field, line) in [("network", "network = \"nfet_01v8\""), ("stage_index_1", "stage_index_1 = [")] {
            let old: String = text.lines().filter(|l| !l.starts_with(line)).map(|l| format!("{l}\n")).collect();
            assert_ne!(old, text, "{field} was not in the file");
            let old_path = scratch(&format!("old_{field}.stages.toml"));
            std::fs::write(&old_path, old).unwrap();
            let error = StagesFile::read(&old_path).unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&format!("old_{field}.stages.toml:")), "{error}");
            assert!(error.contains(&format!("no {field}, so the file was written before")), "{error}");
            assert!(error.contains("lastcorner characterize"), "{error}");
        }

        // other faults keep the parser's own message
        let garbled = scratch("garbled.stages.toml");
        std::fs::write(&garbled, text.replace("network = \"nfet_01v8\"", "network = nfet_01v8")).unwrap();
        let error = StagesFile::read(&garbled).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("garbled.stages.toml") && error.contains("line"), "{error}");
        assert!(StagesFile::read(&scratch("absent.stages.toml")).is_err());
    }
}
