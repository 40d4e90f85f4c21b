// Worst-corner finder

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::Serialize;

use crate::characterize::cell::{write_atomic, StagesFile};
use crate::characterize::header::{Corner, KitHeader};
use crate::characterize::threshold::PROCESS;
use crate::liberty;
use crate::scale::audit::pending::{read_rows, ArcKey};
use crate::scale::{self, calibrate, Devices, Level2Inputs, Point, ScaledArc};

/// Two values closer than this are a tie, and both temperatures are named (ps)
pub const TIE_PS: f64 = 0.1;
/// Rounding of grid values, so that 1.60 + 4 * 0.05 reads 1.8
const GRID_DIGITS: f64 = 1e6;
/// Points one axis of the range may take
const MAX_AXIS_POINTS: usize = 1000;
/// Room for rounding where a value is compared with a bound of the model's range
const BOUND_ROOM: f64 = 1e-9;

/// The slowest of some values and every other within 0.1 ps of it, in the order given.
/// Values are in ns.
fn slowest<K: Clone>(values: &[(K, f64)]) -> Result<Vec<K>, String> {
    let Some(first) = values.first() else {
        return Err("no value to pick the worst of".to_string());
    };
    if let Some((_, bad)) = values.iter().find(|(_, v)| !v.is_finite()) {
        return Err(format!("the value {bad} cannot be compared"));
    }
    let mut worst = first.1;
    for (_, value) in values {
        if *value > worst {
            worst = *value;
        }
    }
    Ok(values
        .iter()
        .filter(|(_, value)| (value - worst).abs() * 1e3 <= TIE_PS + 1e-9)
        .map(|(key, _)| key.clone())
        .collect())
}

/// The worst temperatures at one supply from (temperature in C, value in ns) in any order:
/// the slowest, and every other within 0.1 ps of it, coolest first
pub fn worst_temperatures(values: &[(f64, f64)]) -> Result<Vec<f64>, String> {
    let mut temperatures = slowest(values)?;
    temperatures.sort_by(f64::total_cmp);
    Ok(temperatures)
}

/// The range of the model: the supplies and temperatures of the limits file's corners
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ModelRange {
    pub vdd: (f64, f64),
    pub temp: (f64, f64),
}

impl ModelRange {
    pub fn read(limits: &Path) -> Result<ModelRange, String> {
        let mut corners = Vec::new();
        for name in Corner::names_in(limits)? {
            corners.push(Corner::from_limits(limits, &name)?);
        }
        let span = |value: fn(&Corner) -> f64| {
            let values = corners.iter().map(value);
            (values.clone().fold(f64::INFINITY, f64::min), values.fold(f64::NEG_INFINITY, f64::max))
        };
        if corners.is_empty() {
            return Err(format!("{}: no corner", limits.display()));
        }
        Ok(ModelRange { vdd: span(|c| c.vdd), temp: span(|c| c.temp) })
    }

    pub fn temperature_outside(&self, temp: f64) -> bool {
        temp < self.temp.0 - BOUND_ROOM || temp > self.temp.1 + BOUND_ROOM
    }

    pub fn supply_outside(&self, vdd: f64) -> bool {
        vdd < self.vdd.0 - BOUND_ROOM || vdd > self.vdd.1 + BOUND_ROOM
    }

    /// A temperature as printed: `125 C`, or `125.01 C extrapolated` outside the model's range
    pub fn temperature(&self, temp: f64) -> String {
        let mark = if self.temperature_outside(temp) { " extrapolated" } else { "" };
        format!("{} C{mark}", number(temp))
    }

    /// A supply as printed: `1.60 V`, or `2.00 V extrapolated` outside the model's range
    pub fn supply(&self, vdd: f64) -> String {
        let mark = if self.supply_outside(vdd) { " extrapolated" } else { "" };
        format!("{} V{mark}", volts(vdd))
    }
}

/// A grid value without the float's noise
fn rounded(value: f64) -> f64 {
    (value * GRID_DIGITS).round() / GRID_DIGITS
}

fn number(value: f64) -> String {
    format!("{}", rounded(value))
}

/// A supply with at least two decimals, as the corner names spell it
fn volts(value: f64) -> String {
    let value = rounded(value);
    if ((value * 100.0).round() - value * 100.0).abs() < 1e-6 {
        format!("{value:.2}")
    } else {
        format!("{value}")
    }
}

/// One axis of the range: `LOW:HIGH` by a step, a list `A,B,C`, or one value
pub fn parse_axis(text: &str, step: f64, option: &str, unit: &str) -> Result<Vec<f64>, String> {
    let value = |word: &str| -> Result<f64, String> {
        let parsed: f64 = word.trim().parse().map_err(|_| format!("{option} {text}: {word:?} is not a number ({unit})"))?;
        if !parsed.is_finite() {
            return Err(format!("{option} {text}: {word} is not a finite number ({unit})"));
        }
        Ok(parsed)
    };
    let values = if let Some((low, high)) = text.split_once(':') {
        let (low, high) = (value(low)?, value(high)?);
        if !(step.is_finite() && step > 0.0) {
            return Err(format!("{option} {text}: the step {step} {unit} is not a positive number"));
        }
        if high < low {
            return Err(format!("{option} {text}: the range falls, from {low} to {high} {unit}"));
        }
        let steps = (high - low) / step;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(format!("{option} {text}: steps of {step} {unit} from {low} do not reach {high}"));
        }
        let count = steps.round() as usize + 1;
        if count > MAX_AXIS_POINTS {
            return Err(format!("{option} {text}: {count} points by {step} {unit}, more than {MAX_AXIS_POINTS}"));
        }
        (0..count).map(|k| rounded(low + k as f64 * step)).collect()
    } else {
        text.split(',').map(|word| value(word).map(rounded)).collect::<Result<Vec<f64>, String>>()?
    };
    if let Some(k) = values.windows(2).position(|w| !(w[1] > w[0])) {
        return Err(format!("{option} {text}: the values must rise, and {} follows {}", values[k + 1], values[k]));
    }
    Ok(values)
}

/// The supply and temperature grid of the range, each point with its corner name
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub supplies: Vec<f64>,
    pub temperatures: Vec<f64>,
}

impl Grid {
    /// Refuse two grid points that the kit's corner names (1 C, 10 mV) cannot tell apart,
    /// because the threshold sweeps are looked up by those names
    pub fn new(supplies: Vec<f64>, temperatures: Vec<f64>) -> Result<Grid, String> {
        let mut names = BTreeSet::new();
        for &vdd in &supplies {
            if vdd <= 0.0 {
                return Err(format!("--vdd: the supply {vdd} V is not positive"));
            }
            for &temp in &temperatures {
                if temp <= -273.15 {
                    return Err(format!("--temp: {temp} C is below absolute zero"));
                }
                let name = crate::characterize::threshold::corner_at(vdd, temp)?.name;
                if !names.insert(name.clone()) {
                    return Err(format!(
                        "two points of the range are both named {name}; the threshold sweeps are named to 1 C and 10 mV, so choose steps no finer"
                    ));
                }
            }
        }
        Ok(Grid { supplies, temperatures })
    }

    /// Arguments of `lastcorner threshold` that sweep every point, one pair a line
    pub fn threshold_arguments(&self) -> String {
        let mut lines = String::new();
        for &vdd in &self.supplies {
            for &temp in &self.temperatures {
                lines.push_str(&format!("--vdd {} --temp {}\n", number(vdd), number(temp)));
            }
        }
        lines
    }
}

/// An arc that the written library leaves out at a target corner, from the pending list
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub reason: String,
    pub line: usize,
}

/// The `arc:` rows of a cell in the pending list, by arc of the stages file. A row names its
/// corner, which must be one of the limits file.
pub fn left_out(pending: &Path, limits: &Path, stages: &StagesFile) -> Result<Vec<Vec<LeftOut>>, String> {
    let file = pending.display().to_string();
    let text = std::fs::read_to_string(pending).map_err(|e| format!("{file}: {e}"))?;
    let rows = read_rows(&text, &file)?;
    let mut found = vec![Vec::new(); stages.arc.len()];
    for row in rows.iter().filter(|row| row.key.starts_with("arc:")) {
        let key = ArcKey::parse(&row.key).map_err(|e| format!("{file}:{}: {e}", row.line))?;
        if key.cell != stages.cell {
            continue;
        }
        let matching: Vec<usize> = stages
            .arc
            .iter()
            .enumerate()
            .filter(|(_, arc)| {
                arc.related_pin == key.pin
                    && arc.output == key.output
                    && key.sense.as_ref().is_none_or(|sense| *sense == arc.timing_sense)
            })
            .map(|(index, _)| index)
            .collect();
        let index = match matching.as_slice() {
            [one] => *one,
            [] => return Err(format!("{file}:{}: {} names no arc of the stages of {}", row.line, row.key, stages.cell)),
            _ => {
                return Err(format!(
                    "{file}:{}: {} names {} arcs of {}, and needs its timing sense",
                    row.line,
                    row.key,
                    matching.len(),
                    stages.cell
                ))
            }
        };
        let corner = Corner::from_limits(limits, &key.corner).map_err(|e| format!("{file}:{}: {e}", row.line))?;
        found[index].push(LeftOut { corner: key.corner, vdd: corner.vdd, temp: corner.temp, reason: row.reason.clone(), line: row.line });
    }
    Ok(found)
}

pub struct Job {
    pub stages: PathBuf,
    pub lib: PathBuf,
    pub models: PathBuf,
    pub limits: PathBuf,
    pub thresholds: Vec<PathBuf>,
    pub residual: Option<PathBuf>,
    pub pending: PathBuf,
    pub grid: Grid,
    /// The range as given, for the reports
    pub range: String,
    pub out: PathBuf,
    pub toml: PathBuf,
    pub summary: PathBuf,
}

/// Scaled values of every arc at every grid point, [supply][temperature]
pub struct Evaluated {
    pub cell: String,
    pub stages: StagesFile,
    pub points: Vec<Vec<Vec<ScaledArc>>>,
}

/// The threshold sweeps' name of a grid point, which every file must hold
fn corner_of(inputs: &Level2Inputs, vdd: f64, temp: f64) -> Result<Corner, String> {
    let mut name = None;
    for (file, sweeps) in &inputs.sweeps {
        let record = sweeps
            .corner
            .iter()
            .find(|c| (c.vdd - vdd).abs() < 1e-6 && (c.temp - temp).abs() < 1e-6)
            .ok_or_else(|| {
                format!(
                    "{file}: no sweep at {} V and {} C; sweep every point of the range with lastcorner threshold (lastcorner worst-grid prints them)",
                    volts(vdd),
                    number(temp)
                )
            })?;
        match &name {
            None => name = Some(record.name.clone()),
            Some(known) if *known != record.name => {
                return Err(format!("{file}: the sweep at {} V and {} C is named {}, and another file names it {known}", volts(vdd), number(temp), record.name))
            }
            Some(_) => {}
        }
    }
    let name = name.ok_or_else(|| "no threshold file was given".to_string())?;
    Ok(Corner { name, process: PROCESS.to_string(), vdd, temp })
}

/// Scale the cell at every point of the grid by the level-2 law of `scale --level 2`
pub fn evaluate(job: &Job) -> Result<Evaluated, String> {
    let stages_file = job.stages.display().to_string();
    let lib_file = job.lib.display().to_string();

    // read the inputs as scale does
    let stages = StagesFile::read(&job.stages)?;
    let calibration = Corner::from_limits(&job.limits, &stages.corner)?;
    let calibration_point = Point::of(&calibration);
    let devices = Devices::read(&job.models)?;
    devices.check_calibration(calibration_point.vdd, calibration_point.theta, &calibration.name)?;
    let fragment = liberty::read_own(&job.lib)?;
    let header = KitHeader::read(&fragment, &lib_file)?;
    let ramp = scale::ramp_per_slew(&header, &lib_file)?;
    let inputs = Level2Inputs::read(
        &job.models,
        &job.limits,
        &job.thresholds,
        job.residual.as_deref(),
        &stages,
        &stages_file,
        calibration_point,
    )?;

    // scale at every point
    let mut points = Vec::with_capacity(job.grid.supplies.len());
    for &vdd in &job.grid.supplies {
        let mut row = Vec::with_capacity(job.grid.temperatures.len());
        for &temp in &job.grid.temperatures {
            let corner = corner_of(&inputs, vdd, temp)?;
            let (arcs, _) = scale::scale_level2_at(&inputs, &stages, &stages_file, calibration_point, &corner, ramp)?;
            row.push(arcs);
        }
        points.push(row);
    }
    Ok(Evaluated { cell: stages.cell.clone(), stages, points })
}

/// Where the worst temperature of one supply sits in the grid
fn kind(worst: &[f64], temperatures: &[f64]) -> &'static str {
    let (coldest, hottest) = (temperatures[0], temperatures[temperatures.len() - 1]);
    if temperatures.len() == 1 {
        return "only";
    }
    match (worst.contains(&coldest), worst.contains(&hottest)) {
        (true, true) => "tie",
        (true, false) => "cold",
        (false, true) => "hot",
        (false, false) => "between",
    }
}

/// Least-squares slope of values against temperature (ps/K), none for one temperature
fn coefficient(temperatures: &[f64], values: &[f64]) -> Option<f64> {
    if temperatures.len() < 2 {
        return None;
    }
    let n = temperatures.len() as f64;
    let mean_t = temperatures.iter().sum::<f64>() / n;
    let mean_v = values.iter().sum::<f64>() / n;
    let (mut covariance, mut variance) = (0.0, 0.0);
    for (t, v) in temperatures.iter().zip(values) {
        covariance += (t - mean_t) * (v - mean_v);
        variance += (t - mean_t) * (t - mean_t);
    }
    Some(covariance / variance * 1e3)
}

#[derive(Debug, Clone, Serialize)]
pub struct SupplyWorst {
    pub vdd_v: f64,
    /// Corner of the pending list at which the arc is left out at this supply
    #[serde(skip_serializing_if = "Option::is_none")]
    pub left_out: Option<String>,
    pub worst_temp_c: Vec<f64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub worst_ps: Option<f64>,
    /// hot, cold, tie (both ends), between, only (one temperature) or left out
    pub kind: String,
}

#[derive(Debug, Clone, Serialize)]
pub struct PointWorst {
    pub slew_ns: f64,
    pub load_pf: f64,
    /// Worst supply and temperature pairs over the range, without the supplies left out
    pub worst_corner: Vec<[f64; 2]>,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub worst_ps: Option<f64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub coefficient_ps_per_k: Option<f64>,
    /// Slower at the coldest than at the hottest temperature, at the coefficient's supply
    #[serde(skip_serializing_if = "Option::is_none")]
    pub inverted: Option<bool>,
    pub supply: Vec<SupplyWorst>,
}

#[derive(Debug, Clone, Serialize)]
pub struct TableWorst {
    pub table: String,
    pub input_edge: String,
    pub output_edge: String,
    /// Supply of the temperature coefficient: the lowest that the arc is not left out at
    #[serde(skip_serializing_if = "Option::is_none")]
    pub coefficient_vdd_v: Option<f64>,
    pub inverted_points: usize,
    pub points: usize,
    /// Largest entry of the table over the range: slew, load, supply, temperature
    pub worst_entry: Vec<[f64; 4]>,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub worst_ps: Option<f64>,
    pub point: Vec<PointWorst>,
}

#[derive(Debug, Clone, Serialize)]
pub struct LeftOutRow {
    pub corner: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    pub reason: String,
}

#[derive(Debug, Clone, Serialize)]
pub struct ArcWorst {
    pub related_pin: String,
    pub output: String,
    pub timing_sense: String,
    pub left_out: Vec<LeftOutRow>,
    pub table: Vec<TableWorst>,
}

#[derive(Debug, Clone, Serialize)]
pub struct CellWorst {
    pub cell: String,
    pub range: String,
    pub supplies_v: Vec<f64>,
    pub temperatures_c: Vec<f64>,
    pub model_vdd_v: [f64; 2],
    pub model_temp_c: [f64; 2],
    pub tie_ps: f64,
    pub arc: Vec<ArcWorst>,
}

/// Worst temperatures and supplies of every arc, edge and table
pub fn judge(evaluated: &Evaluated, grid: &Grid, left: &[Vec<LeftOut>], model: ModelRange, range: &str) -> Result<CellWorst, String> {
    let temperatures = &grid.temperatures;
    let mut arcs = Vec::new();
    for (a, arc) in evaluated.stages.arc.iter().enumerate() {
        let rows = &left[a];
        let left_at = |vdd: f64| rows.iter().find(|row| (row.vdd - vdd).abs() < 1e-6).map(|row| row.corner.clone());
        let left_where = |vdd: f64, worst: &[f64]| {
            rows.iter().find(|row| (row.vdd - vdd).abs() < 1e-6 && worst.iter().any(|temp| (temp - row.temp).abs() < 1e-6))
        };
        let coefficient_supply = grid.supplies.iter().position(|&vdd| left_at(vdd).is_none());
        let mut tables = Vec::new();
        for (e, edge) in arc.edges.iter().enumerate() {
            let (delay_name, slew_name) = calibrate::tables_of(edge)?;
            for (name, slew_table) in [(delay_name, false), (slew_name, true)] {
                let value = |s: usize, t: usize, i: usize, j: usize| {
                    let scaled = &evaluated.points[s][t][a].edges[e];
                    if slew_table {
                        scaled.slew[i][j]
                    } else {
                        scaled.delay[i][j]
                    }
                };
                let mut points = Vec::new();
                let mut entries = Vec::new();
                for (i, &slew) in arc.index_1.iter().enumerate() {
                    for (j, &load) in arc.index_2.iter().enumerate() {
                        let mut supplies = Vec::new();
                        let mut over_range = Vec::new();
                        for (s, &vdd) in grid.supplies.iter().enumerate() {
                            let series: Vec<(f64, f64)> =
                                temperatures.iter().enumerate().map(|(t, &temp)| (temp, value(s, t, i, j))).collect();
                            let worst = worst_temperatures(&series).map_err(|e| format!("{} {name} at {} V: {e}", evaluated.cell, volts(vdd)))?;

                            // a worst that falls on a corner where the arc is left out is not given
                            if let Some(row) = left_where(vdd, &worst) {
                                supplies.push(SupplyWorst {
                                    vdd_v: vdd,
                                    left_out: Some(row.corner.clone()),
                                    worst_temp_c: Vec::new(),
                                    worst_ps: None,
                                    kind: "left out".to_string(),
                                });
                                continue;
                            }
                            let largest = series.iter().map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max);
                            over_range.extend(series.iter().map(|&(temp, v)| ([vdd, temp], v)));
                            entries.extend(series.iter().map(|&(temp, v)| ([slew, load, vdd, temp], v)));
                            supplies.push(SupplyWorst {
                                vdd_v: vdd,
                                left_out: None,
                                kind: kind(&worst, temperatures).to_string(),
                                worst_temp_c: worst,
                                worst_ps: Some(largest * 1e3),
                            });
                        }
                        let worst_corner = if over_range.is_empty() { Vec::new() } else { slowest(&over_range)? };
                        let worst_ps = (!over_range.is_empty()).then(|| over_range.iter().map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max) * 1e3);
                        let (coefficient_ps_per_k, inverted) = match coefficient_supply {
                            Some(s) => {
                                let values: Vec<f64> = (0..temperatures.len()).map(|t| value(s, t, i, j)).collect();
                                let inverted = (temperatures.len() > 1).then(|| values[0] > values[values.len() - 1]);
                                (coefficient(temperatures, &values), inverted)
                            }
                            None => (None, None),
                        };
                        points.push(PointWorst { slew_ns: slew, load_pf: load, worst_corner, worst_ps, coefficient_ps_per_k, inverted, supply: supplies });
                    }
                }
                let worst_entry = if entries.is_empty() { Vec::new() } else { slowest(&entries)? };
                let worst_ps = (!entries.is_empty()).then(|| entries.iter().map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max) * 1e3);
                tables.push(TableWorst {
                    table: name,
                    input_edge: edge.input.clone(),
                    output_edge: edge.output.clone(),
                    coefficient_vdd_v: coefficient_supply.map(|s| grid.supplies[s]),
                    inverted_points: points.iter().filter(|p| p.inverted == Some(true)).count(),
                    points: points.len(),
                    worst_entry,
                    worst_ps,
                    point: points,
                });
            }
        }
        arcs.push(ArcWorst {
            related_pin: arc.related_pin.clone(),
            output: arc.output.clone(),
            timing_sense: arc.timing_sense.clone(),
            left_out: rows.iter().map(|row| LeftOutRow { corner: row.corner.clone(), vdd_v: row.vdd, temp_c: row.temp, reason: row.reason.clone() }).collect(),
            table: tables,
        });
    }
    Ok(CellWorst {
        cell: evaluated.cell.clone(),
        range: range.to_string(),
        supplies_v: grid.supplies.clone(),
        temperatures_c: grid.temperatures.clone(),
        model_vdd_v: [model.vdd.0, model.vdd.1],
        model_temp_c: [model.temp.0, model.temp.1],
        tie_ps: TIE_PS,
        arc: arcs,
    })
}

fn arc_name(arc: &ArcWorst) -> String {
    format!("{} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense)
}

fn temperatures_text(model: &ModelRange, temps: &[f64]) -> String {
    temps.iter().map(|&t| model.temperature(t)).collect::<Vec<_>>().join(", ")
}

/// One cell of the summary: the worst temperature of a table at one supply over its points
fn supply_summary(model: &ModelRange, table: &TableWorst, s: usize) -> String {
    let at: Vec<&SupplyWorst> = table.point.iter().map(|p| &p.supply[s]).collect();
    let left: BTreeSet<&str> = at.iter().filter_map(|w| w.left_out.as_deref()).collect();
    if !at.is_empty() && at.iter().all(|w| w.left_out.is_some()) {
        return format!("left out ({})", left.into_iter().collect::<Vec<_>>().join(", "));
    }
    let kinds: BTreeSet<&str> = at.iter().map(|w| w.kind.as_str()).collect();
    let temps: BTreeSet<String> = at.iter().flat_map(|w| w.worst_temp_c.iter()).map(|&t| number(t)).collect();
    let mut temps: Vec<f64> = temps.iter().map(|t| t.parse().unwrap_or(f64::NAN)).collect();
    temps.sort_by(f64::total_cmp);
    if kinds.len() == 1 {
        let kind = *kinds.iter().next().unwrap_or(&"");
        return match temps.as_slice() {
            [low, .., high] if temps.len() > 2 => format!("{kind} ({} to {})", model.temperature(*low), model.temperature(*high)),
            _ => format!("{kind} ({})", temperatures_text(model, &temps)),
        };
    }
    let counts: Vec<String> = ["cold", "between", "tie", "hot", "left out"]
        .iter()
        .filter_map(|kind| {
            let of_kind: Vec<&&SupplyWorst> = at.iter().filter(|w| w.kind == *kind).collect();
            let temps = of_kind.iter().flat_map(|w| w.worst_temp_c.iter().copied());
            let (low, high) = (temps.clone().fold(f64::INFINITY, f64::min), temps.fold(f64::NEG_INFINITY, f64::max));
            let named = match *kind {
                "tie" => String::new(),
                "left out" => format!(" ({})", left.iter().copied().collect::<Vec<_>>().join(", ")),
                _ if low == high => format!(" ({})", model.temperature(low)),
                _ => format!(" ({} to {})", model.temperature(low), model.temperature(high)),
            };
            (!of_kind.is_empty()).then(|| format!("{kind}{named} at {}", of_kind.len()))
        })
        .collect();
    format!("both: {} of {} points", counts.join(", "), at.len())
}

/// The text report of one cell
pub fn text(cell: &CellWorst, model: &ModelRange) -> String {
    let mut lines = vec![
        format!(
            "{}: worst corners by level 2 over {} ({} supplies, {} temperatures)",
            cell.cell,
            cell.range,
            cell.supplies_v.len(),
            cell.temperatures_c.len()
        ),
        format!(
            "The model's range is {} to {} and {} to {}; values outside it are computed and marked extrapolated. Temperatures within {} ps of the worst are named with it.",
            model.supply(model.vdd.0),
            model.supply(model.vdd.1),
            model.temperature(model.temp.0),
            model.temperature(model.temp.1),
            TIE_PS
        ),
    ];
    for arc in &cell.arc {
        lines.push(String::new());
        lines.push(format!("arc {}", arc_name(arc)));
        for row in &arc.left_out {
            lines.push(format!(
                "  left out at {} ({}), so a worst that falls there at {} is not given: {}",
                row.corner,
                model.temperature(row.temp_c),
                model.supply(row.vdd_v),
                row.reason
            ));
        }
        for table in &arc.table {
            lines.push(String::new());
            let worst = match table.worst_ps {
                Some(ps) => format!(
                    "worst {ps:.2} ps at {}",
                    table
                        .worst_entry
                        .iter()
                        .map(|[slew, load, vdd, temp]| format!(
                            "{} ns and {:.2} fF, {}, {}",
                            number(*slew),
                            load * 1e3,
                            model.supply(*vdd),
                            model.temperature(*temp)
                        ))
                        .collect::<Vec<_>>()
                        .join("; ")
                ),
                None => "no worst: left out at every supply".to_string(),
            };
            lines.push(format!("  {} ({} input, {} output): {worst}", table.table, table.input_edge, table.output_edge));
            match table.coefficient_vdd_v {
                Some(vdd) => {
                    let coefficients: Vec<f64> = table.point.iter().filter_map(|p| p.coefficient_ps_per_k).collect();
                    let span = if coefficients.is_empty() {
                        "no temperature coefficient (one temperature)".to_string()
                    } else {
                        let low = coefficients.iter().copied().fold(f64::INFINITY, f64::min);
                        let high = coefficients.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                        format!("temperature coefficient {low:+.4} to {high:+.4} ps/K at {}", model.supply(vdd))
                    };
                    let inverted = match table.inverted_points {
                        0 => "not inverted".to_string(),
                        n if n == table.points => "inverted (slower cold than hot) at every point".to_string(),
                        n => format!("inverted (slower cold than hot) at {n} of {} points", table.points),
                    };
                    lines.push(format!("  {span}, {inverted}"));
                }
                None => lines.push("  no temperature coefficient: left out at every supply".to_string()),
            }
            let mut header = "  | slew (ns) | load (fF) | worst (ps) | at |".to_string();
            let mut rule = "  |---|---|---|---|".to_string();
            for &vdd in &cell.supplies_v {
                header.push_str(&format!(" {} |", model.supply(vdd)));
                rule.push_str("---|");
            }
            header.push_str(" ps/K | inverted |");
            rule.push_str("---|---|");
            lines.push(header);
            lines.push(rule);
            for point in &table.point {
                let at = point
                    .worst_corner
                    .iter()
                    .map(|[vdd, temp]| format!("{}, {}", model.supply(*vdd), model.temperature(*temp)))
                    .collect::<Vec<_>>()
                    .join("; ");
                let mut row = format!(
                    "  | {} | {:.2} | {} | {} |",
                    number(point.slew_ns),
                    point.load_pf * 1e3,
                    point.worst_ps.map_or("-".to_string(), |ps| format!("{ps:.2}")),
                    if at.is_empty() { "left out".to_string() } else { at }
                );
                for supply in &point.supply {
                    match &supply.left_out {
                        Some(corner) => row.push_str(&format!(" left out ({corner}) |")),
                        None => row.push_str(&format!(" {} |", temperatures_text(model, &supply.worst_temp_c))),
                    }
                }
                row.push_str(&format!(
                    " {} | {} |",
                    point.coefficient_ps_per_k.map_or("-".to_string(), |c| format!("{c:+.4}")),
                    match point.inverted {
                        Some(true) => "yes",
                        Some(false) => "no",
                        None => "-",
                    }
                ));
                lines.push(row);
            }
        }
    }
    lines.join("\n") + "\n"
}

/// Summary table of one cell: hot-worst or cold-worst at each supply for every arc and
/// table, then a line for each table that has both at different points
pub fn summary(cell: &CellWorst, model: &ModelRange) -> String {
    let mut lines = Vec::new();
    let mut both = Vec::new();
    for arc in &cell.arc {
        for table in &arc.table {
            let mut row = format!("| {} | {} | {} |", cell.cell.trim_start_matches("sky130_fd_sc_hd__"), arc_name(arc), table.table);
            for s in 0..cell.supplies_v.len() {
                let text = supply_summary(model, table, s);
                if text.starts_with("both") {
                    let spans: Vec<String> = ["cold", "hot"]
                        .iter()
                        .filter_map(|kind| {
                            let at: Vec<&PointWorst> = table.point.iter().filter(|p| p.supply[s].kind == *kind).collect();
                            let slews = at.iter().map(|p| p.slew_ns);
                            let loads = at.iter().map(|p| p.load_pf * 1e3);
                            (!at.is_empty()).then(|| {
                                format!(
                                    "{kind}-worst at slews {} to {} ns and loads {:.2} to {:.2} fF",
                                    number(slews.clone().fold(f64::INFINITY, f64::min)),
                                    number(slews.fold(f64::NEG_INFINITY, f64::max)),
                                    loads.clone().fold(f64::INFINITY, f64::min),
                                    loads.fold(f64::NEG_INFINITY, f64::max)
                                )
                            })
                        })
                        .collect();
                    both.push(format!(
                        "{} {} {} at {}: {text}; {}",
                        cell.cell,
                        arc_name(arc),
                        table.table,
                        model.supply(cell.supplies_v[s]),
                        spans.join(", ")
                    ));
                }
                row.push_str(&format!(" {text} |"));
            }
            lines.push(row);
        }
    }
    let mut text = summary_header(&cell.supplies_v, model) + &lines.join("\n") + "\n";
    if !both.is_empty() {
        text.push('\n');
    }
    for line in both {
        text.push_str(&format!("{line}\n"));
    }
    text
}

/// Header of the summary table for a grid
pub fn summary_header(supplies: &[f64], model: &ModelRange) -> String {
    let mut header = "| cell | arc | table |".to_string();
    let mut rule = "|---|---|---|".to_string();
    for &vdd in supplies {
        header.push_str(&format!(" {} |", model.supply(vdd)));
        rule.push_str("---|");
    }
    format!("{header}\n{rule}\n")
}

pub fn run(job: &Job) -> Result<String, String> {
    let start = Instant::now();
    let model = ModelRange::read(&job.limits)?;
    let stages = StagesFile::read(&job.stages)?;
    let left = left_out(&job.pending, &job.limits, &stages)?;
    let evaluated = evaluate(job)?;
    let cell = judge(&evaluated, &job.grid, &left, model, &job.range)?;

    // write the three reports
    let toml_text = toml::to_string(&cell).map_err(|e| format!("{}: {e}", job.toml.display()))?;
    write_atomic(&job.toml, &format!("# Written by lastcorner worst from the level-2 law over {}\n{toml_text}", job.range))?;
    write_atomic(&job.out, &text(&cell, &model))?;
    write_atomic(&job.summary, &summary(&cell, &model))?;
    let tables: usize = cell.arc.iter().map(|a| a.table.len()).sum();
    let left_count: usize = cell.arc.iter().map(|a| a.left_out.len()).sum();
    Ok(format!(
        "worst: {}: {} arcs, {tables} tables at {} points of the range, {left_count} left out at a target corner, {:.1} s",
        cell.cell,
        cell.arc.len(),
        job.grid.supplies.len() * job.grid.temperatures.len(),
        start.elapsed().as_secs_f64()
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    const MODEL: ModelRange = ModelRange { vdd: (1.60, 1.95), temp: (-40.0, 125.0) };

    #[test]
    fn selector_picks_the_hottest_where_it_is_worst() {
        eprintln!("delays rising with temperature, listed hottest first and coolest first");
        let coolest_first = [(-40.0, 0.0500), (25.0, 0.0520), (125.0, 0.0560)];
        let hottest_first = [(125.0, 0.0560), (25.0, 0.0520), (-40.0, 0.0500)];
        let (from_coolest, from_hottest) = (worst_temperatures(&coolest_first).unwrap(), worst_temperatures(&hottest_first).unwrap());
        eprintln!("  coolest first: {from_coolest:?}, hottest first: {from_hottest:?}");
        assert!(
            from_coolest == [125.0] && from_hottest == [125.0],
            "125 C is worst, and the selector names {from_coolest:?} coolest first and {from_hottest:?} hottest first"
        );
    }

    #[test]
    fn selector_picks_the_coolest_where_it_is_worst() {
        eprintln!("delays falling with temperature, listed hottest first and coolest first");
        let coolest_first = [(-40.0, 0.0610), (25.0, 0.0580), (125.0, 0.0530)];
        let hottest_first = [(125.0, 0.0530), (25.0, 0.0580), (-40.0, 0.0610)];
        let (from_coolest, from_hottest) = (worst_temperatures(&coolest_first).unwrap(), worst_temperatures(&hottest_first).unwrap());
        eprintln!("  coolest first: {from_coolest:?}, hottest first: {from_hottest:?}");
        assert!(
            from_coolest == [-40.0] && from_hottest == [-40.0],
            "-40 C is worst, and the selector names {from_coolest:?} coolest first and {from_hottest:?} hottest first"
        );
    }

    #[test]
    fn selector_picks_a_temperature_between() {
        eprintln!("the slowest in the middle of the range, in both orders");
        let values = [(-40.0, 0.040), (60.0, 0.047), (125.0, 0.043)];
        let mut reversed = values;
        reversed.reverse();
        assert_eq!(worst_temperatures(&values).unwrap(), vec![60.0]);
        assert_eq!(worst_temperatures(&reversed).unwrap(), vec![60.0]);
    }

    #[test]
    fn selector_names_both_of_a_tie() {
        eprintln!("0.1 ps apart names both temperatures, 0.11 ps apart names the slower");
        for (hot, cold) in [(0.0501, 0.0500), (0.0500, 0.0501)] {
            let pair = [(-40.0, cold), (125.0, hot)];
            let mut reversed = pair;
            reversed.reverse();
            assert_eq!(worst_temperatures(&pair).unwrap(), vec![-40.0, 125.0], "{pair:?}");
            assert_eq!(worst_temperatures(&reversed).unwrap(), vec![-40.0, 125.0], "{reversed:?}");
        }
        let hot_slower = [(-40.0, 0.05000), (125.0, 0.05011)];
        let cold_slower = [(125.0, 0.05000), (-40.0, 0.05011)];
        assert_eq!(worst_temperatures(&hot_slower).unwrap(), vec![125.0]);
        assert_eq!(worst_temperatures(&cold_slower).unwrap(), vec![-40.0]);
        assert_eq!(worst_temperatures(&[(125.0, 0.05011), (-40.0, 0.05000)]).unwrap(), vec![125.0]);
        assert_eq!(worst_temperatures(&[(-40.0, 0.05011), (125.0, 0.05000)]).unwrap(), vec![-40.0]);
    }

    #[test]
    fn selector_refuses_nothing_and_a_value_that_is_not_a_number() {
        assert!(worst_temperatures(&[]).is_err());
        let error = worst_temperatures(&[(25.0, 0.05), (125.0, f64::NAN)]).unwrap_err();
        assert!(error.contains("NaN"), "{error}");
    }

    #[test]
    fn extrapolated_just_past_each_bound() {
        eprintln!("125 C and -40 C are in the model's range, 125.01 C and -40.01 C are extrapolated");
        assert_eq!(MODEL.temperature(125.0), "125 C");
        assert_eq!(MODEL.temperature(125.01), "125.01 C extrapolated");
        assert_eq!(MODEL.temperature(-40.0), "-40 C");
        assert_eq!(MODEL.temperature(-40.01), "-40.01 C extrapolated");
        assert_eq!(MODEL.supply(1.60), "1.60 V");
        assert_eq!(MODEL.supply(1.95), "1.95 V");
        assert_eq!(MODEL.supply(1.951), "1.951 V extrapolated");
        assert_eq!(MODEL.supply(1.599), "1.599 V extrapolated");
        assert_eq!(MODEL.supply(2.0), "2.00 V extrapolated");
    }

    #[test]
    fn axes_of_the_range() {
        eprintln!("a range by its step, a list and one value");
        let supplies = parse_axis("1.60:1.95", 0.05, "--vdd", "V").unwrap();
        assert_eq!(supplies, vec![1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95]);
        let temperatures = parse_axis("-40:125", 5.0, "--temp", "C").unwrap();
        assert_eq!((temperatures.len(), temperatures[0], temperatures[33]), (34, -40.0, 125.0));
        assert_eq!(parse_axis("1.60,1.80,1.95", 0.05, "--vdd", "V").unwrap(), vec![1.6, 1.8, 1.95]);
        assert_eq!(parse_axis("125.01", 5.0, "--temp", "C").unwrap(), vec![125.01]);
    }

    #[test]
    fn garbled_ranges_fail_naming_the_option() {
        for (text, step, expected) in [
            ("1.60:x", 0.05, "\"x\" is not a number"),
            ("1.95:1.60", 0.05, "the range falls"),
            ("1.60:1.95", 0.0, "not a positive number"),
            ("1.60:1.95", 0.04, "do not reach 1.95"),
            ("1.80,1.60", 0.05, "must rise"),
            ("1.60,,1.80", 0.05, "is not a number"),
            ("", 0.05, "is not a number"),
            ("1.60:inf", 0.05, "not a finite number"),
        ] {
            let error = parse_axis(text, step, "--vdd", "V").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with(&format!("--vdd {text}:")) && error.contains(expected), "{text}: {error}");
        }
        let error = Grid::new(vec![1.80, 1.801], vec![25.0]).unwrap_err();
        assert!(error.contains("tt_025C_1v80"), "{error}");
        assert!(Grid::new(vec![1.8], vec![25.0, 25.4]).is_err());
        assert!(Grid::new(vec![0.0], vec![25.0]).is_err());
    }

    #[test]
    fn worst_temperature_kinds() {
        let temps = [-40.0, 25.0, 125.0];
        assert_eq!(kind(&[125.0], &temps), "hot");
        assert_eq!(kind(&[-40.0], &temps), "cold");
        assert_eq!(kind(&[-40.0, 125.0], &temps), "tie");
        assert_eq!(kind(&[25.0], &temps), "between");
        assert_eq!(kind(&[25.0], &[25.0]), "only");
    }

    #[test]
    fn coefficient_is_the_slope_in_ps_per_kelvin() {
        let slope = coefficient(&[-40.0, 25.0, 125.0], &[0.0500, 0.0513, 0.0533]).unwrap();
        assert!((slope - 0.02).abs() < 1e-9, "{slope}");
        assert!(coefficient(&[25.0], &[0.05]).is_none());
    }
}
