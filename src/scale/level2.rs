// Level-2 stage law

use std::collections::BTreeMap;
use std::path::Path;

use crate::characterize::cell::{ArcStages, EdgeStages, StageTable};
use crate::characterize::threshold::{PartRecord, ThresholdFile};
use crate::scale::device::Device;
use crate::scale::stage::{edge_of, entry, Point, ScaledEdge};
use crate::spice::Edge;

/// Fits of the pull networks that the stages name, read once
#[derive(Debug, Clone, Default)]
pub struct Networks {
    fits: BTreeMap<String, Device>,
}

impl Networks {
    /// Read the checked fit of every named network from a folder of fits
    pub fn read<'a>(folder: &Path, names: impl IntoIterator<Item = &'a str>, calibration: Point) -> Result<Networks, String> {
        let mut fits = BTreeMap::new();
        for name in names {
            if fits.contains_key(name) {
                continue;
            }
            let path = folder.join(format!("{name}.toml"));
            let device = Device::read(&path)?;
            if device.name.as_deref() != Some(name) {
                return Err(format!(
                    "{}: the fit is of {}, but a stage names the network {name}",
                    device.file,
                    device.name.as_deref().unwrap_or("no named device")
                ));
            }
            check_calibration(&device, calibration)?;
            fits.insert(name.to_string(), device);
        }
        Ok(Networks { fits })
    }

    /// Networks given directly, for fits written by hand
    pub fn from_devices(devices: impl IntoIterator<Item = (String, Device)>) -> Networks {
        Networks { fits: devices.into_iter().collect() }
    }

    pub fn get(&self, name: &str) -> Result<&Device, String> {
        self.fits.get(name).ok_or_else(|| format!("no fit of the pull network {name}"))
    }
}

fn check_calibration(device: &Device, calibration: Point) -> Result<(), String> {
    let c = &device.calibration;
    if (c.vdd - calibration.vdd).abs() > 1e-9 || (c.theta - calibration.theta).abs() > 1e-9 {
        return Err(format!(
            "{}: fitted at {} V and {} K, but the stages were measured at {} V and {} K",
            device.file, c.vdd, c.theta, calibration.vdd, calibration.theta
        ));
    }
    Ok(())
}

/// Switching threshold of one stage at the calibration corner and at the target (V)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageThreshold {
    pub calibration: f64,
    pub target: f64,
}

/// Switching thresholds of one edge's stages at the calibration corner and at a
/// target, and l of the last stage at the target, from the DC sweeps of
/// `lastcorner threshold`
pub fn thresholds_of(
    file: &ThresholdFile,
    source: &str,
    target: &str,
    arc: &ArcStages,
    edge: &EdgeStages,
) -> Result<(Vec<StageThreshold>, f64), String> {
    side_thresholds(file, source, target, arc, edge, None)
}

/// As thresholds_of, for the stages of one named side state (`A1=0 A2=1`)
pub fn side_thresholds(
    file: &ThresholdFile,
    source: &str,
    target: &str,
    arc: &ArcStages,
    edge: &EdgeStages,
    side: Option<&str>,
) -> Result<(Vec<StageThreshold>, f64), String> {
    let calibration = record(file, source, &file.calibration, arc, edge, side)?;
    let found = record(file, source, target, arc, edge, side)?;
    let thresholds = calibration
        .stage
        .iter()
        .zip(&found.stage)
        .map(|(c, t)| StageThreshold { calibration: c.vm_v, target: t.vm_v })
        .collect();
    let last = found.stage.last().ok_or_else(|| format!("{source}: a part at {target} has no stages"))?;
    Ok((thresholds, last.l))
}

fn record<'a>(
    file: &'a ThresholdFile,
    source: &str,
    corner: &str,
    arc: &ArcStages,
    edge: &EdgeStages,
    side: Option<&str>,
) -> Result<&'a PartRecord, String> {
    let state = side.map_or(String::new(), |side| format!(", side state {side}"));
    let at = format!(
        "{source}: arc {} -> {} ({}), input {}{state}, at {corner}",
        arc.related_pin, arc.output, arc.timing_sense, edge.input
    );
    let record = file
        .corner
        .iter()
        .find(|c| c.name == corner)
        .ok_or_else(|| format!("{source}: no sweep at {corner}"))?;
    let nets: Vec<&str> = edge.stages.iter().map(|s| s.node.as_str()).collect();
    let parts: Vec<&PartRecord> = record
        .part
        .iter()
        .filter(|p| {
            p.related_pin == arc.related_pin
                && p.output == arc.output
                && p.timing_sense == arc.timing_sense
                && p.input_edge == edge.input
                && side.map_or(true, |side| p.side == side)
        })
        .collect();
    let matching: Vec<&PartRecord> =
        parts.iter().copied().filter(|p| p.stage.iter().map(|s| s.net.as_str()).eq(nets.iter().copied())).collect();
    match matching[..] {
        [one] => Ok(one),
        [] => Err(format!(
            "{at}: no side state has the stages {} ({} parts of the arc swept)",
            nets.join(" -> "),
            parts.len()
        )),
        _ => Err(format!(
            "{at}: {} side states run through the stages {}, and the stages file holds one record for all of them",
            matching.len(),
            nets.join(" -> ")
        )),
    }
}

/// Offset of a stage's threshold crossing from the 50 % point of a full-swing ramp:
/// g = sigma * tau * (V_M / V - 1/2), sigma +1 for a rising stage input
pub fn threshold_offset(input: Edge, tau: f64, switching: f64, vdd: f64) -> f64 {
    let sigma = match input {
        Edge::Rise => 1.0,
        Edge::Fall => -1.0,
    };
    sigma * tau * (switching / vdd - 0.5)
}

/// Where a value falls on a rising axis: the interval's lower point and the fraction
/// along it. A value outside the axis takes the end interval, and `outside` says so.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Place {
    pub lower: usize,
    pub fraction: f64,
    pub outside: bool,
}

pub fn place(axis: &[f64], value: f64) -> Result<Place, String> {
    if axis.len() < 2 {
        return Err(format!("an axis of {} points cannot be interpolated on", axis.len()));
    }
    if !value.is_finite() {
        return Err(format!("{value} is not a point on an axis"));
    }
    if let Some(k) = axis.windows(2).position(|w| !(w[1] > w[0])) {
        return Err(format!("the axis does not rise at point {} ({} after {})", k + 2, axis[k + 1], axis[k]));
    }
    let last = axis.len() - 1;
    let lower = match axis.iter().position(|&a| a > value) {
        Some(0) => 0,
        Some(k) => k - 1,
        None => last - 1,
    };
    let fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
    Ok(Place { lower, fraction, outside: value < axis[0] || value > axis[last] })
}

/// Linear value between two points, exact at either end
fn between(low: f64, high: f64, fraction: f64) -> f64 {
    (1.0 - fraction) * low + fraction * high
}

fn along(values: &[f64], place: Place) -> f64 {
    between(values[place.lower], values[place.lower + 1], place.fraction)
}

/// The points of a stage record whose input ramps rise from the last one down.
/// The ramp into a later stage barely moves with the fastest arc inputs and can
/// even fall a little there, so those points say nothing of how the stage
/// follows its own input ramp, and a lookup below them reads the first kept
/// interval.
pub fn rising_part(ramps: &[f64], values: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let mut kept: Vec<usize> = Vec::with_capacity(ramps.len());
    for index in (0..ramps.len()).rev() {
        if kept.last().map_or(true, |&later| ramps[index] < ramps[later]) {
            kept.push(index);
        }
    }
    kept.reverse();
    (kept.iter().map(|&i| ramps[i]).collect(), kept.iter().map(|&i| values[i]).collect())
}

/// One stage at one point of the arc
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StagePoint {
    pub delay: f64,
    pub slew: f64,
    /// Full-swing input ramp at the target (ns)
    pub ramp: f64,
    pub derating: f64,
    /// The calibration record was read outside its input ramps
    pub outside: bool,
}

/// Delay and slew of one arc edge at one point, stage by stage
#[derive(Debug, Clone, PartialEq)]
pub struct EdgePoint {
    pub delay: f64,
    pub slew: f64,
    pub stages: Vec<StagePoint>,
}

/// Delay and slew of one arc edge at one point, each the slowest of the side states, and l
/// for the residual
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPoint {
    pub delay: f64,
    pub slew: f64,
    pub l: f64,
    /// Stage entries read outside their records, over all side states
    pub outside: usize,
}

/// A scaled edge of the table's shape, every entry still zero
fn blank_edge(edge: &EdgeStages, rows: usize, columns: usize) -> ScaledEdge {
    ScaledEdge {
        input: edge.input.clone(),
        output: edge.output.clone(),
        delay: vec![vec![0.0; columns]; rows],
        slew: vec![vec![0.0; columns]; rows],
        calibration_delay: vec![vec![0.0; columns]; rows],
        calibration_slew: vec![vec![0.0; columns]; rows],
        fallbacks: 0,
    }
}

/// The stage chains of one input edge that level 2 scales: the arc's own where it has one
/// side state, else each side state's with its side inputs
pub fn chains(arc: &ArcStages, edge_index: usize) -> Result<Vec<(Option<&str>, &EdgeStages)>, String> {
    let edge = arc.edges.get(edge_index).ok_or_else(|| format!("arc {} -> {} has no edge {edge_index}", arc.related_pin, arc.output))?;
    if arc.side_state.is_empty() {
        return Ok(vec![(None, edge)]);
    }
    arc.side_state
        .iter()
        .map(|state| {
            let own = state.edges.iter().find(|e| e.input == edge.input).ok_or_else(|| {
                format!("side state {} of arc {} -> {} has no {} input", state.side, arc.related_pin, arc.output, edge.input)
            })?;
            if own.output != edge.output {
                return Err(format!(
                    "side state {} of arc {} -> {}: a {} input gives a {} output, against {} for the arc",
                    state.side, arc.related_pin, arc.output, edge.input, own.output, edge.output
                ));
            }
            Ok((Some(state.side.as_str()), own))
        })
        .collect()
}

pub struct Law<'a> {
    pub networks: &'a Networks,
    pub calibration: Point,
    pub target: Point,
    /// Full swing of a ramp over its library slew
    pub ramp_per_slew: f64,
}

/// Network of a stage, as the characteriser recorded it
pub fn network_of(stage: &StageTable) -> Result<String, String> {
    if stage.network.is_empty() {
        return Err(format!("stage {} names no pull network", stage.node));
    }
    Ok(stage.network.clone())
}

/// Input slews of the stage records, in the library's slew (ns)
pub fn stage_axis(arc: &ArcStages) -> &[f64] {
    &arc.stage_index_1
}

impl Law<'_> {
    /// Every stage of one edge at an input slew and a load. `thresholds` gives each
    /// stage's switching threshold at the calibration corner and at the target.
    pub fn edge_at(
        &self,
        arc: &ArcStages,
        edge: &EdgeStages,
        slew: f64,
        load: f64,
        thresholds: &[StageThreshold],
    ) -> Result<EdgePoint, String> {
        if thresholds.len() != edge.stages.len() {
            return Err(format!(
                "{} switching thresholds given for {} stages of input {}",
                thresholds.len(),
                edge.stages.len(),
                edge.input
            ));
        }
        let rows = stage_axis(arc);
        let column = place(&arc.index_2, load).map_err(|e| format!("index_2: {e}"))?;
        if column.outside {
            return Err(format!("load {load} pF lies outside index_2, {} to {} pF", arc.index_2[0], arc.index_2[arc.index_2.len() - 1]));
        }
        let mut input = edge_of(&edge.input).ok_or_else(|| format!("input edge {:?}", edge.input))?;
        let mut ramp = slew * self.ramp_per_slew;
        let mut points = Vec::with_capacity(edge.stages.len());
        let (mut delay, mut last_slew) = (0.0, 0.0);

        for (k, stage) in edge.stages.iter().enumerate() {
            let network = network_of(stage)?;
            let derating = self.networks.get(&network)?.derating(self.target.vdd, self.target.theta)?;

            // read the calibration record at the ramp time scaling asks for
            let read = ramp / derating;
            let mut outside = false;
            let mut value = |table: &Vec<Vec<f64>>| -> Result<f64, String> {
                let mut at_columns = [0.0; 2];
                for (side, j) in [column.lower, column.lower + 1].into_iter().enumerate() {
                    // a column of no weight is not read, so that its ramps cannot count as outside
                    let weight = if side == 0 { 1.0 - column.fraction } else { column.fraction };
                    if weight == 0.0 {
                        continue;
                    }
                    let ramps: Vec<f64> = match k {
                        0 => rows.iter().map(|s| s * self.ramp_per_slew).collect(),
                        _ => edge.stages[k - 1].slew.iter().map(|row| row[j] * self.ramp_per_slew).collect(),
                    };
                    let values: Vec<f64> = table.iter().map(|row| row[j]).collect();
                    let (ramps, values) = rising_part(&ramps, &values);
                    let mut found = place(&ramps, read).map_err(|e| {
                        format!("stage {} ({}), input ramps of {}: {e}", k + 1, stage.node, entry(arc, 0, j))
                    })?;
                    outside |= found.outside;

                    // a later stage asked for a ramp faster than any it was given takes its
                    // fastest record, because its delay flattens there and a line drawn
                    // down from the first interval is no measurement
                    if k > 0 && read < ramps[0] {
                        found = Place { lower: 0, fraction: 0.0, outside: true };
                    }
                    at_columns[side] = along(&values, found);
                }
                Ok(between(at_columns[0], at_columns[1], column.fraction))
            };
            let stage_delay = value(&stage.delay)?;
            let stage_slew = value(&stage.slew)?;

            // time scaling, then the move of the switching threshold
            let switching = thresholds[k];
            let scaled_delay = derating * stage_delay
                + threshold_offset(input, ramp, switching.target, self.target.vdd)
                - threshold_offset(input, ramp, switching.calibration, self.calibration.vdd);
            let scaled_slew = derating * stage_slew;
            if !(scaled_slew > 0.0) || !scaled_delay.is_finite() {
                return Err(format!(
                    "stage {} ({}): scaled delay {scaled_delay} ns and slew {scaled_slew} ns at slew {slew} ns and load {load} pF",
                    k + 1,
                    stage.node
                ));
            }
            points.push(StagePoint { delay: scaled_delay, slew: scaled_slew, ramp, derating, outside });
            delay += scaled_delay;
            last_slew = scaled_slew;

            // hand the output ramp to the next stage
            ramp = scaled_slew * self.ramp_per_slew;
            input = edge_of(&stage.edge).ok_or_else(|| format!("stage edge {:?}", stage.edge))?;
        }
        Ok(EdgePoint { delay, slew: last_slew, stages: points })
    }

    /// One input edge of an arc at one point, with l of the residual. An arc with several
    /// side states scales each state's own stages with its own thresholds, and each table
    /// takes the slowest state, as the characteriser and the audit do. l is then the largest
    /// of the states' l, the one whose crossover current falls most.
    pub fn arc_edge_at(
        &self,
        arc: &ArcStages,
        edge_index: usize,
        slew: f64,
        load: f64,
        sweeps: &ThresholdFile,
        source: &str,
        target: &str,
    ) -> Result<ArcPoint, String> {
        let mut found: Option<ArcPoint> = None;
        for (side, edge) in chains(arc, edge_index)? {
            let (thresholds, l) = side_thresholds(sweeps, source, target, arc, edge, side)?;
            let point = self.edge_at(arc, edge, slew, load, &thresholds).map_err(|e| match side {
                Some(side) => format!("side state {side}: {e}"),
                None => e,
            })?;
            let outside = point.stages.iter().filter(|s| s.outside).count();
            found = Some(match found {
                None => ArcPoint { delay: point.delay, slew: point.slew, l, outside },
                Some(before) => ArcPoint {
                    delay: before.delay.max(point.delay),
                    slew: before.slew.max(point.slew),
                    l: before.l.max(l),
                    outside: before.outside + outside,
                },
            });
        }
        found.ok_or_else(|| format!("arc {} -> {} has no side state", arc.related_pin, arc.output))
    }

    /// One input edge of an arc over the written table's points, every side state scaled
    pub fn scale_arc_edge(
        &self,
        arc: &ArcStages,
        edge_index: usize,
        sweeps: &ThresholdFile,
        source: &str,
        target: &str,
    ) -> Result<(ScaledEdge, f64, usize), String> {
        let edge = &arc.edges[edge_index];
        let (rows, columns) = (arc.index_1.len(), arc.index_2.len());
        let table_rows = arc.table_rows()?;
        let mut scaled = blank_edge(edge, rows, columns);
        let last = edge.stages.last().ok_or_else(|| format!("input {} has no stages", edge.input))?;
        let mut lasts = Vec::new();
        for (side, chain) in chains(arc, edge_index)? {
            lasts.push(chain.stages.last().ok_or_else(|| {
                format!("input {}{} has no stages", edge.input, side.map_or(String::new(), |s| format!(", side state {s}")))
            })?);
        }
        let (mut outside, mut l) = (0, f64::NAN);
        for (i, &row) in table_rows.iter().enumerate() {
            for j in 0..columns {
                let point = self
                    .arc_edge_at(arc, edge_index, arc.index_1[i], arc.index_2[j], sweeps, source, target)
                    .map_err(|e| format!("input {}, {}: {e}", edge.input, entry(arc, i, j)))?;
                outside += point.outside;
                l = point.l;
                scaled.delay[i][j] = point.delay;
                scaled.slew[i][j] = point.slew;
                scaled.calibration_delay[i][j] = edge.stages.iter().map(|s| s.delay[row][j]).sum();

                // the transition table takes the slowest state's output slew, which can come
                // from another state than the delay's stages
                scaled.calibration_slew[i][j] = lasts.iter().map(|stage| stage.slew[row][j]).fold(last.slew[row][j], f64::max);
            }
        }
        Ok((scaled, l, outside))
    }

    /// One edge over the written table's points
    pub fn scale_edge(
        &self,
        arc: &ArcStages,
        edge: &EdgeStages,
        thresholds: &[StageThreshold],
    ) -> Result<(ScaledEdge, usize), String> {
        let (rows, columns) = (arc.index_1.len(), arc.index_2.len());
        let table_rows = arc.table_rows()?;
        let mut scaled = blank_edge(edge, rows, columns);
        let mut outside = 0;
        let last = edge.stages.last().ok_or_else(|| format!("input {} has no stages", edge.input))?;
        for (i, &row) in table_rows.iter().enumerate() {
            for j in 0..columns {
                let point = self
                    .edge_at(arc, edge, arc.index_1[i], arc.index_2[j], thresholds)
                    .map_err(|e| format!("input {}, {}: {e}", edge.input, entry(arc, i, j)))?;
                outside += point.stages.iter().filter(|s| s.outside).count();
                scaled.delay[i][j] = point.delay;
                scaled.slew[i][j] = point.slew;
                scaled.calibration_delay[i][j] = edge.stages.iter().map(|s| s.delay[row][j]).sum();
                scaled.calibration_slew[i][j] = last.slew[row][j];
            }
        }
        Ok((scaled, outside))
    }
}

#[cfg(test)]
pub(crate) mod fixtures {
    use super::*;
    use crate::scale::device::{Calibration, Parameters};

    pub fn device(polarity: &str, edge: Edge, vt: f64, delta: f64, xk: f64, alpha: f64) -> Device {
        Device {
            file: format!("{polarity}.toml"),
            name: None,
            polarity: polarity.to_string(),
            edge,
            calibration: Calibration { vdd: 1.8, theta: 298.15 },
            parameters: Parameters { tau_nom_ps: 5.0, vt_nom_v: vt, delta_v_per_k: delta, xk, alpha },
        }
    }

    pub fn networks() -> Networks {
        Networks::from_devices([
            ("nfet_01v8".to_string(), device("N", Edge::Fall, 0.6, 0.001, 0.8, 1.5)),
            ("pfet_01v8_hvt".to_string(), device("P", Edge::Rise, 0.75, 0.002, 0.7, 1.7)),
        ])
    }

    pub fn stage(node: &str, edge: &str, delay: Vec<Vec<f64>>, slew: Vec<Vec<f64>>) -> StageTable {
        let network = if edge == "fall" { "nfet_01v8" } else { "pfet_01v8_hvt" };
        StageTable { node: node.to_string(), edge: edge.to_string(), network: network.to_string(), delay, slew }
    }

    /// A buffer: the first stage falls, the second rises; three slews by two loads,
    /// with every entry different
    pub fn buffer() -> ArcStages {
        let first = stage(
            "a_27_47#",
            "fall",
            vec![vec![0.010, 0.011], vec![0.030, 0.032], vec![0.070, 0.075]],
            vec![vec![0.020, 0.022], vec![0.040, 0.043], vec![0.080, 0.086]],
        );
        let second = stage(
            "X",
            "rise",
            vec![vec![0.030, 0.060], vec![0.036, 0.068], vec![0.048, 0.082]],
            vec![vec![0.050, 0.110], vec![0.055, 0.116], vec![0.064, 0.126]],
        );
        ArcStages {
            output: "X".into(),
            related_pin: "A".into(),
            timing_sense: "positive_unate".into(),
            timing_type: "combinational".into(),
            index_1: vec![0.01, 0.1, 0.4],
            index_2: vec![0.001, 0.01],
            added_index_1: Vec::new(),
            added_index_2: Vec::new(),
            stage_index_1: vec![0.01, 0.1, 0.4],
            interpolation_misses: vec![],
            side_state: vec![],
            edges: vec![EdgeStages { input: "rise".into(), output: "rise".into(), stages: vec![first, second] }],
        }
    }
}

#[cfg(test)]
mod tests {
    use super::fixtures::*;
    use super::*;

    fn law(networks: &Networks, vdd: f64, temp: f64) -> Law<'_> {
        Law {
            networks,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            target: Point { vdd, theta: temp + 273.15 },
            ramp_per_slew: 1.0 / 0.6,
        }
    }

    #[test]
    fn calibration_corner_gives_back_the_records() {
        eprintln!("level 2 at the calibration corner with unchanged thresholds returns every entry");
        let networks = networks();
        let arc = buffer();
        let same = [StageThreshold { calibration: 0.8, target: 0.8 }, StageThreshold { calibration: 0.95, target: 0.95 }];
        let (scaled, outside) = law(&networks, 1.8, 25.0).scale_edge(&arc, &arc.edges[0], &same).unwrap();
        assert_eq!(outside, 0);
        for i in 0..3 {
            for j in 0..2 {
                let sum = arc.edges[0].stages[0].delay[i][j] + arc.edges[0].stages[1].delay[i][j];
                assert!((scaled.delay[i][j] - sum).abs() < 1e-15, "delay at {i},{j}");
                assert!((scaled.slew[i][j] - arc.edges[0].stages[1].slew[i][j]).abs() < 1e-15, "slew at {i},{j}");
            }
        }
    }

    #[test]
    fn two_stages_by_hand() {
        eprintln!("buffer at 0.1 ns and 0.01 pF, tt_n40C_1v60, against the law worked by hand");
        let networks = networks();
        let arc = buffer();
        let thresholds =
            [StageThreshold { calibration: 0.80, target: 0.74 }, StageThreshold { calibration: 0.95, target: 0.86 }];
        let found = law(&networks, 1.6, -40.0).edge_at(&arc, &arc.edges[0], 0.1, 0.01, &thresholds).unwrap();

        // Der of equation 7 for each stage's network
        let der = |vt: f64, delta: f64, xk: f64, alpha: f64| {
            let theta: f64 = 233.15;
            (theta / 298.15).powf(xk) * (1.6 / 1.8) * ((1.8 - vt) / (1.6 - vt + delta * (theta - 298.15))).powf(alpha)
        };
        let der_n = der(0.6, 0.001, 0.8, 1.5);
        let der_p = der(0.75, 0.002, 0.7, 1.7);
        let r = 1.0 / 0.6;

        // first stage: a falling output on the N fit, read at tau' / Der along the slew axis
        let tau_1 = 0.1 * r;
        let read_1 = tau_1 / der_n;
        let slew_axis = [0.01 * r, 0.1 * r, 0.4 * r];
        let lower_1 = if read_1 < slew_axis[1] { 0 } else { 1 };
        let fraction_1 = (read_1 - slew_axis[lower_1]) / (slew_axis[lower_1 + 1] - slew_axis[lower_1]);
        let (delays_1, slews_1) = ([0.011, 0.032, 0.075], [0.022, 0.043, 0.086]);
        let d_1 = delays_1[lower_1] + fraction_1 * (delays_1[lower_1 + 1] - delays_1[lower_1]);
        let s_1 = slews_1[lower_1] + fraction_1 * (slews_1[lower_1 + 1] - slews_1[lower_1]);
        let delay_1 = der_n * d_1 + tau_1 * (0.74 / 1.6 - 0.5) - tau_1 * (0.80 / 1.8 - 0.5);
        let slew_1 = der_n * s_1;

        // second stage: a rising output on the P fit, its input ramp the first stage's
        // scaled slew, read along the first stage's calibration slews in the column
        let tau_2 = slew_1 * r;
        let read_2 = tau_2 / der_p;
        let ramps = [0.022 * r, 0.043 * r, 0.086 * r];
        let lower = if read_2 < ramps[1] { 0 } else { 1 };
        let fraction_2 = (read_2 - ramps[lower]) / (ramps[lower + 1] - ramps[lower]);
        let delays = [0.060, 0.068, 0.082];
        let slews = [0.110, 0.116, 0.126];
        let d_2 = delays[lower] + fraction_2 * (delays[lower + 1] - delays[lower]);
        let s_2 = slews[lower] + fraction_2 * (slews[lower + 1] - slews[lower]);
        let delay_2 = der_p * d_2 - tau_2 * (0.86 / 1.6 - 0.5) + tau_2 * (0.95 / 1.8 - 0.5);
        let slew_2 = der_p * s_2;

        let expected = delay_1 + delay_2;
        eprintln!(
            "  Der_N {der_n:.5}, Der_P {der_p:.5}; stages {:.4} and {:.4} ps against {:.4} and {:.4} ps by hand",
            found.stages[0].delay * 1e3,
            found.stages[1].delay * 1e3,
            delay_1 * 1e3,
            delay_2 * 1e3
        );
        assert!(((found.delay - expected) / expected).abs() < 1e-3, "{} against {expected}", found.delay);
        assert!(((found.slew - slew_2) / slew_2).abs() < 1e-3, "{} against {slew_2}", found.slew);
        assert!(((found.stages[0].delay - delay_1) / delay_1).abs() < 1e-3);

        eprintln!("a swapped sign of the threshold term misses the hand value by more than 0.1 %");
        let swapped = delay_1 + der_p * d_2 + tau_2 * (0.86 / 1.6 - 0.5) - tau_2 * (0.95 / 1.8 - 0.5);
        assert!(((swapped - expected) / expected).abs() > 1e-3);
    }

    fn sweeps(nets: &[&str], sides: &[&str]) -> ThresholdFile {
        use crate::characterize::threshold::{CornerRecord, StageRecord};
        let corner = |name: &str, vm: f64, l: f64| CornerRecord {
            name: name.to_string(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            part: sides
                .iter()
                .map(|side| PartRecord {
                    output: "X".into(),
                    related_pin: "A".into(),
                    timing_sense: "positive_unate".into(),
                    side: side.to_string(),
                    input_edge: "rise".into(),
                    stage: nets
                        .iter()
                        .enumerate()
                        .map(|(k, net)| StageRecord {
                            net: net.to_string(),
                            input: "A".into(),
                            vm_v: vm + 0.01 * k as f64,
                            im_ua: 5.0,
                            ground_ua: 5.0,
                            l: l + k as f64,
                        })
                        .collect(),
                })
                .collect(),
        };
        ThresholdFile {
            cell: "sky130_fd_sc_hd__buf_1".into(),
            pin: "A".into(),
            calibration: "tt_025C_1v80".into(),
            sweep_step_v: 0.001,
            corner: vec![corner("tt_025C_1v80", 0.80, 0.0), corner("tt_n40C_1v60", 0.70, 3.0)],
        }
    }

    #[test]
    fn thresholds_follow_the_stage_nets() {
        eprintln!("each stage takes its own V_M at both corners, and l of the last stage");
        let arc = buffer();
        let file = sweeps(&["a_27_47#", "X"], &["none"]);
        let (found, l) = thresholds_of(&file, "t.toml", "tt_n40C_1v60", &arc, &arc.edges[0]).unwrap();
        assert_eq!(found, vec![
            StageThreshold { calibration: 0.80, target: 0.70 },
            StageThreshold { calibration: 0.81, target: 0.71 }
        ]);
        assert_eq!(l, 4.0);

        eprintln!("a missing corner, other stages and two side states on one record fail");
        let error = thresholds_of(&file, "t.toml", "tt_125C_1v95", &arc, &arc.edges[0]).unwrap_err();
        assert!(error.contains("no sweep at tt_125C_1v95"), "{error}");
        let other = sweeps(&["X"], &["none"]);
        let error = thresholds_of(&other, "t.toml", "tt_n40C_1v60", &arc, &arc.edges[0]).unwrap_err();
        assert!(error.contains("no side state has the stages a_27_47# -> X"), "{error}");
        let two = sweeps(&["a_27_47#", "X"], &["B=0", "B=1"]);
        let error = thresholds_of(&two, "t.toml", "tt_n40C_1v60", &arc, &arc.edges[0]).unwrap_err();
        assert!(error.contains("2 side states"), "{error}");
    }

    /// The buffer with two side states: B=1 has the longer first stage, B=0 the slower output
    fn two_states() -> ArcStages {
        use crate::characterize::cell::SideStages;
        let mut arc = buffer();
        let mut slower = arc.edges.clone();
        for row in slower[0].stages[0].delay.iter_mut() {
            row.iter_mut().for_each(|v| *v *= 1.2);
        }
        for row in slower[0].stages[1].slew.iter_mut() {
            row.iter_mut().for_each(|v| *v *= 0.8);
        }
        arc.side_state = vec![
            SideStages { side: "B=0".into(), edges: arc.edges.clone() },
            SideStages { side: "B=1".into(), edges: slower },
        ];
        arc
    }

    #[test]
    fn each_table_takes_its_slowest_side_state() {
        eprintln!("two side states, the delay from B=1 and the slew from B=0, in both orders");
        let networks = networks();
        let law = law(&networks, 1.6, -40.0);
        let mut file = sweeps(&["a_27_47#", "X"], &["B=0", "B=1"]);
        file.corner[1].part[1].stage[1].l = 7.5;
        let arc = two_states();
        let alone = |state: usize| {
            let edge = &arc.side_state[state].edges[0];
            let side = Some(arc.side_state[state].side.as_str());
            let (thresholds, _) = side_thresholds(&file, "t.toml", "tt_n40C_1v60", &arc, edge, side).unwrap();
            law.edge_at(&arc, edge, 0.1, 0.01, &thresholds).unwrap()
        };
        let (low, high) = (alone(0), alone(1));
        assert!(high.delay > low.delay && low.slew > high.slew, "{low:?} {high:?}");
        let found = law.arc_edge_at(&arc, 0, 0.1, 0.01, &file, "t.toml", "tt_n40C_1v60").unwrap();
        assert_eq!((found.delay, found.slew, found.l), (high.delay, low.slew, 7.5));

        let mut swapped = arc.clone();
        swapped.side_state.reverse();
        let again = law.arc_edge_at(&swapped, 0, 0.1, 0.01, &file, "t.toml", "tt_n40C_1v60").unwrap();
        assert_eq!(again, found);

        eprintln!("a side state with no sweep, or with another output edge, fails");
        let one = sweeps(&["a_27_47#", "X"], &["B=0"]);
        let error = law.arc_edge_at(&arc, 0, 0.1, 0.01, &one, "t.toml", "tt_n40C_1v60").unwrap_err();
        assert!(error.contains("side state B=1") && error.contains("no side state has the stages"), "{error}");
        let mut flipped = arc.clone();
        flipped.side_state[1].edges[0].output = "fall".into();
        let error = law.arc_edge_at(&flipped, 0, 0.1, 0.01, &file, "t.toml", "tt_n40C_1v60").unwrap_err();
        assert!(error.contains("side state B=1 of arc A -> X: a rise input gives a fall output"), "{error}");

        eprintln!("at the calibration corner the transition table is the slowest state's, not the delay's");
        let mut recorded = arc.clone();
        recorded.edges = recorded.side_state[1].edges.clone();
        let calibration = Law { target: Point { vdd: 1.8, theta: 298.15 }, ..law };
        let (scaled, _, _) = calibration.scale_arc_edge(&recorded, 0, &file, "t.toml", "tt_025C_1v80").unwrap();
        let (slower, faster) = (&recorded.side_state[0].edges[0].stages[1].slew, &recorded.side_state[1].edges[0].stages[1].slew);
        for i in 0..3 {
            for j in 0..2 {
                assert!(slower[i][j] > faster[i][j]);
                assert_eq!(scaled.calibration_slew[i][j], slower[i][j], "at {i},{j}");
                assert!((scaled.slew[i][j] - slower[i][j]).abs() < 1e-15, "at {i},{j}");
            }
        }

        eprintln!("one side state scales the arc's own stages, as before");
        let plain = buffer();
        let single = sweeps(&["a_27_47#", "X"], &["B=0"]);
        let own = law.arc_edge_at(&plain, 0, 0.1, 0.01, &single, "t.toml", "tt_n40C_1v60").unwrap();
        assert_eq!((own.delay, own.slew), (low.delay, low.slew));
    }

    #[test]
    fn stage_rows_past_the_table_are_read_and_not_written() {
        eprintln!("an inverter with stage rows at 5 ps and 0.6 ns, scaled where Der is below 1");
        let networks = networks();
        let delay = vec![vec![0.004, 0.008], vec![0.005, 0.009], vec![0.010, 0.016], vec![0.030, 0.040], vec![0.045, 0.055]];
        let slew = vec![vec![0.006, 0.020], vec![0.007, 0.021], vec![0.015, 0.030], vec![0.040, 0.060], vec![0.060, 0.080]];
        let arc = ArcStages {
            output: "Y".into(),
            related_pin: "A".into(),
            timing_sense: "negative_unate".into(),
            timing_type: "combinational".into(),
            index_1: vec![0.01, 0.1, 0.4],
            index_2: vec![0.001, 0.01],
            added_index_1: Vec::new(),
            added_index_2: Vec::new(),
            stage_index_1: vec![0.005, 0.01, 0.1, 0.4, 0.6],
            interpolation_misses: vec![],
            side_state: vec![],
            edges: vec![EdgeStages { input: "rise".into(), output: "fall".into(), stages: vec![stage("Y", "fall", delay, slew)] }],
        };
        let fast = law(&networks, 1.95, -40.0);
        let der = networks.get("nfet_01v8").unwrap().derating(1.95, 233.15).unwrap();
        assert!(der < 1.0, "Der {der} must read past 0.4 ns");
        let same = [StageThreshold { calibration: 0.8, target: 0.8 * 1.95 / 1.8 }];
        let (scaled, outside) = fast.scale_edge(&arc, &arc.edges[0], &same).unwrap();
        assert_eq!((scaled.delay.len(), scaled.delay[0].len(), outside), (3, 2, 0));

        // the last table entry by hand, read between the 0.4 ns and 0.6 ns rows
        let read = 0.4 / der;
        let fraction = (read - 0.4) / (0.6 - 0.4);
        let hand = der * (0.030 + fraction * (0.045 - 0.030));
        eprintln!("  Der {der:.4}: {:.4} ps against {:.4} ps by hand", scaled.delay[2][0] * 1e3, hand * 1e3);
        assert!(((scaled.delay[2][0] - hand) / hand).abs() < 1e-12);
        assert_eq!(scaled.calibration_delay[2][0], 0.030);
    }

    #[test]
    fn threshold_offset_follows_the_input_edge() {
        eprintln!("g changes sign with the input edge and vanishes at half the supply");
        assert!((threshold_offset(Edge::Rise, 0.3, 1.0, 1.6) - 0.3 * (1.0 / 1.6 - 0.5)).abs() < 1e-15);
        assert!((threshold_offset(Edge::Fall, 0.3, 1.0, 1.6) + 0.3 * (1.0 / 1.6 - 0.5)).abs() < 1e-15);
        assert_eq!(threshold_offset(Edge::Rise, 0.3, 0.8, 1.6), 0.0);
    }

    #[test]
    fn rising_part_drops_ramps_that_do_not_rise() {
        eprintln!("ramps into a later stage that fall at the fast end are left out");
        let (ramps, values) = rising_part(&[16.34, 16.30, 19.32, 28.42], &[1.0, 2.0, 3.0, 4.0]);
        assert_eq!(ramps, vec![16.30, 19.32, 28.42]);
        assert_eq!(values, vec![2.0, 3.0, 4.0]);
        let (ramps, _) = rising_part(&[1.0, 2.0, 2.0, 3.0], &[0.0; 4]);
        assert_eq!(ramps, vec![1.0, 2.0, 3.0]);
        let (ramps, _) = rising_part(&[1.0, 2.0, 3.0], &[0.0; 3]);
        assert_eq!(ramps, vec![1.0, 2.0, 3.0]);
        let (ramps, values) = rising_part(&[3.0, 2.0, 1.0], &[7.0, 8.0, 9.0]);
        assert_eq!((ramps, values), (vec![1.0], vec![9.0]));
    }

    #[test]
    fn place_on_an_axis() {
        eprintln!("interval and fraction inside, at the ends and outside an axis");
        let axis = [1.0, 2.0, 4.0];
        assert_eq!(place(&axis, 3.0).unwrap(), Place { lower: 1, fraction: 0.5, outside: false });
        assert_eq!(place(&axis, 4.0).unwrap(), Place { lower: 1, fraction: 1.0, outside: false });
        assert_eq!(place(&axis, 1.0).unwrap(), Place { lower: 0, fraction: 0.0, outside: false });
        assert_eq!(place(&axis, 5.0).unwrap(), Place { lower: 1, fraction: 1.5, outside: true });
        assert_eq!(place(&axis, 0.5).unwrap(), Place { lower: 0, fraction: -0.5, outside: true });
        assert!(place(&[1.0], 1.0).is_err());
        assert!(place(&[1.0, 1.0, 2.0], 1.5).is_err());
        assert!(place(&[2.0, 1.0], 1.5).is_err());
        assert!(place(&axis, f64::NAN).is_err());
    }

    #[test]
    fn bad_inputs_fail() {
        eprintln!("a load off the table, a missing network and a wrong threshold count fail");
        let networks = networks();
        let arc = buffer();
        let law = law(&networks, 1.6, -40.0);
        let thresholds = [StageThreshold { calibration: 0.8, target: 0.8 }; 2];
        assert!(law.edge_at(&arc, &arc.edges[0], 0.1, 0.02, &thresholds).unwrap_err().contains("outside index_2"));
        assert!(law.edge_at(&arc, &arc.edges[0], 0.1, 0.005, &thresholds[..1]).is_err());
        let only_n = Networks::from_devices([("nfet_01v8".to_string(), device("N", Edge::Fall, 0.6, 0.001, 0.8, 1.5))]);
        let missing = Law { networks: &only_n, ..law };
        assert!(missing.edge_at(&arc, &arc.edges[0], 0.1, 0.005, &thresholds).unwrap_err().contains("pfet_01v8_hvt"));
    }
}
