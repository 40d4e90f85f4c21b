// Stage-by-stage scaling of delay and slew

use crate::characterize::cell::{ArcStages, EdgeStages, StageTable, StagesFile};
use crate::characterize::header::Corner;
use crate::scale::device::{Device, Devices, KELVIN};
use crate::spice::Edge;

/// Supply and temperature in kelvin
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vdd: f64,
    pub theta: f64,
}

impl Point {
    pub fn of(corner: &Corner) -> Point {
        Point { vdd: corner.vdd, theta: corner.temp + KELVIN }
    }
}

/// How a stage's slew moves to the target
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SlewLaw {
    /// s' = s * Der of the stage's edge
    Derate,
    /// A drive part scaled by Der plus an input-ramp part in the form of equation 5
    Split,
}

impl SlewLaw {
    pub fn parse(text: &str) -> Result<SlewLaw, String> {
        match text {
            "derate" => Ok(SlewLaw::Derate),
            "split" => Ok(SlewLaw::Split),
            other => Err(format!("slew law {other:?} is neither derate nor split")),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            SlewLaw::Derate => "derate",
            SlewLaw::Split => "split",
        }
    }
}

pub struct Scaler<'a> {
    pub devices: &'a Devices,
    pub calibration: Point,
    pub target: Point,
    /// Full swing of a ramp over its library slew
    pub ramp_per_slew: f64,
    pub law: SlewLaw,
}

/// Tables of one input edge at the target
#[derive(Debug, Clone, PartialEq)]
pub struct ScaledEdge {
    pub input: String,
    pub output: String,
    pub delay: Vec<Vec<f64>>,
    pub slew: Vec<Vec<f64>>,
    /// Sum of the stage delays at the calibration corner
    pub calibration_delay: Vec<Vec<f64>>,
    /// Last stage's slew at the calibration corner
    pub calibration_slew: Vec<Vec<f64>>,
    /// Stage and load columns calibrated on the two largest ramps
    pub fallbacks: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ScaledArc {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub edges: Vec<ScaledEdge>,
}

/// Ramp coefficient of one stage and load
#[derive(Debug, Clone, PartialEq)]
pub struct RampFit {
    pub coefficient: f64,
    pub points: Vec<usize>,
    pub fallback: bool,
}

/// Slope term of equation 5 of Temperature Dependence in Low Power CMOS UDSM Process, section 2.B
pub fn slope_term(tau_in: f64, alpha: f64, voltage: f64, vdd: f64) -> f64 {
    tau_in / (alpha + 1.0) * ((alpha - 1.0) / 2.0 + voltage / vdd)
}

/// Voltage that makes the slope term of equation 5 rise by `coefficient` per unit of input ramp
pub fn effective_voltage(coefficient: f64, alpha: f64, vdd: f64) -> f64 {
    vdd * (coefficient * (alpha + 1.0) - (alpha - 1.0) / 2.0)
}

/// Least-squares slope of a stage figure against its input ramp where the ramp is slower than the stage's own output
pub fn ramp_coefficient(tau_in: &[f64], value: &[f64], tau_out: &[f64]) -> Result<RampFit, String> {
    if value.len() != tau_in.len() || tau_out.len() != tau_in.len() {
        return Err(format!("{} ramps against {} values and {} output ramps", tau_in.len(), value.len(), tau_out.len()));
    }
    if tau_in.len() < 2 {
        return Err(format!("a ramp fit needs two slews or more, and {} were given", tau_in.len()));
    }
    let mut points: Vec<usize> = (0..tau_in.len()).filter(|&i| tau_in[i] > tau_out[i]).collect();
    let fallback = points.len() < 2;

    // take the two largest input ramps where fewer than two are slower than the output
    if fallback {
        let mut order: Vec<usize> = (0..tau_in.len()).collect();
        order.sort_by(|&a, &b| tau_in[a].total_cmp(&tau_in[b]));
        points = order[order.len() - 2..].to_vec();
        points.sort_unstable();
    }

    // fit the line
    let count = points.len() as f64;
    let mean_x = points.iter().map(|&i| tau_in[i]).sum::<f64>() / count;
    let mean_y = points.iter().map(|&i| value[i]).sum::<f64>() / count;
    let spread: f64 = points.iter().map(|&i| (tau_in[i] - mean_x).powi(2)).sum();
    if !(spread > 0.0) {
        return Err(format!("the input ramps of the fit are all {mean_x} ns, so they give no slope"));
    }
    let covariance: f64 = points.iter().map(|&i| (tau_in[i] - mean_x) * (value[i] - mean_y)).sum();
    Ok(RampFit { coefficient: covariance / spread, points, fallback })
}

pub fn edge_of(name: &str) -> Option<Edge> {
    match name {
        "rise" => Some(Edge::Rise),
        "fall" => Some(Edge::Fall),
        _ => None,
    }
}

fn arc_name(arc: &ArcStages) -> String {
    format!("arc {} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense)
}

/// Check order, shape and values of a stages file
pub fn check(file: &StagesFile, source: &str) -> Result<(), String> {
    if file.arc.is_empty() {
        return Err(format!("{source}: no arc"));
    }
    for arc in &file.arc {
        let name = arc_name(arc);
        if arc.index_1.len() < 2 {
            return Err(format!(
                "{source}: {name}: index_1 holds {} points, and the ramp fit needs two or more",
                arc.index_1.len()
            ));
        }
        let axes = [("index_1", &arc.index_1), ("stage_index_1", &arc.stage_index_1), ("index_2", &arc.index_2)];
        for (axis, index) in axes {
            if index.is_empty() {
                return Err(format!("{source}: {name}: {axis} is empty"));
            }
            if let Some(k) = index.iter().position(|v| !(v.is_finite() && *v > 0.0)) {
                return Err(format!("{source}: {name}: {axis} point {} is {}, not a positive number", k + 1, index[k]));
            }
            if let Some(k) = index.windows(2).position(|w| w[1] <= w[0]) {
                return Err(format!("{source}: {name}: {axis} does not rise at point {}", k + 2));
            }
        }
        arc.table_rows().map_err(|e| format!("{source}: {name}: {e}"))?;
        if arc.edges.is_empty() {
            return Err(format!("{source}: {name}: no edges"));
        }
        if arc.side_state.len() == 1 {
            return Err(format!("{source}: {name}: one side state written on its own, where the arc's stages are that state's"));
        }
        let per_state = arc.side_state.iter().flat_map(|state| state.edges.iter().map(move |edge| (Some(state), edge)));
        for (state, edge) in arc.edges.iter().map(|edge| (None, edge)).chain(per_state) {
            let side = state.map_or(String::new(), |state| format!(", side state {}", state.side));
            let title = format!("{name}{side}, input {}", edge.input);
            if edge_of(&edge.input).is_none() || edge_of(&edge.output).is_none() {
                return Err(format!(
                    "{source}: {title}: edges {:?} -> {:?} are not rise or fall",
                    edge.input, edge.output
                ));
            }
            let Some(last) = edge.stages.last() else {
                return Err(format!("{source}: {title}: no stages"));
            };
            for (k, stage) in edge.stages.iter().enumerate() {
                let at = format!("{source}: {title}, stage {} ({})", k + 1, stage.node);
                if edge_of(&stage.edge).is_none() {
                    return Err(format!("{at}: edge {:?} is not rise or fall", stage.edge));
                }
                if stage.network.is_empty() {
                    return Err(format!("{at}: no pull network"));
                }
                for (what, table) in [("delay", &stage.delay), ("slew", &stage.slew)] {
                    check_table(table, arc, what).map_err(|e| format!("{at}: {e}"))?;
                }
                if let Some((i, j)) = find(&stage.slew, |v| v <= 0.0) {
                    return Err(format!("{at}: {}", entry_text("slew", arc, i, j, stage.slew[i][j])));
                }
            }
            if last.edge != edge.output {
                return Err(format!(
                    "{source}: {title}: the last stage {} goes {}, but the output goes {}",
                    last.node, last.edge, edge.output
                ));
            }
        }
    }
    Ok(())
}

fn check_table(table: &[Vec<f64>], arc: &ArcStages, what: &str) -> Result<(), String> {
    if table.len() != arc.stage_index_1.len() {
        return Err(format!(
            "{what} holds {} rows against {} points of stage_index_1",
            table.len(),
            arc.stage_index_1.len()
        ));
    }
    for (i, row) in table.iter().enumerate() {
        if row.len() != arc.index_2.len() {
            return Err(format!(
                "{what} row {} holds {} entries against {} points of index_2",
                i + 1,
                row.len(),
                arc.index_2.len()
            ));
        }
    }
    if let Some((i, j)) = find(table, |v| !v.is_finite()) {
        return Err(entry_text(what, arc, i, j, table[i][j]));
    }
    Ok(())
}

fn find(table: &[Vec<f64>], bad: impl Fn(f64) -> bool) -> Option<(usize, usize)> {
    table.iter().enumerate().find_map(|(i, row)| row.iter().position(|&v| bad(v)).map(|j| (i, j)))
}

/// Entry of a stage table named by its stage row
fn entry_text(what: &str, arc: &ArcStages, i: usize, j: usize, value: f64) -> String {
    format!(
        "{what} {value} at stage_index_1 point {} ({} ns), index_2 point {} ({} pF) is not usable",
        i + 1,
        arc.stage_index_1[i],
        j + 1,
        arc.index_2[j]
    )
}

/// Entry named by its points on both axes
pub fn entry(arc: &ArcStages, i: usize, j: usize) -> String {
    format!("index_1 point {} ({} ns), index_2 point {} ({} pF)", i + 1, arc.index_1[i], j + 1, arc.index_2[j])
}

impl Scaler<'_> {
    /// Scale every arc of a checked stages file
    pub fn scale(&self, file: &StagesFile, source: &str) -> Result<Vec<ScaledArc>, String> {
        check(file, source)?;
        let mut arcs = Vec::new();
        for arc in &file.arc {
            // level 1 reads the written table's rows only
            let arc = &arc.table_only().map_err(|e| format!("{source}: {}: {e}", arc_name(arc)))?;
            let mut edges = Vec::new();
            for edge in &arc.edges {
                edges.push(self.scale_edge(arc, edge).map_err(|e| format!("{source}: {e}"))?);
            }
            arcs.push(ScaledArc {
                output: arc.output.clone(),
                related_pin: arc.related_pin.clone(),
                timing_sense: arc.timing_sense.clone(),
                edges,
            });
        }
        Ok(arcs)
    }

    fn scale_edge(&self, arc: &ArcStages, edge: &EdgeStages) -> Result<ScaledEdge, String> {
        let (rows, columns) = (arc.index_1.len(), arc.index_2.len());
        let mut delay = vec![vec![0.0; columns]; rows];
        let mut calibration_delay = vec![vec![0.0; columns]; rows];
        let mut fallbacks = 0;

        // input ramps of the first stage
        let mut ramp_calibration: Vec<Vec<f64>> =
            arc.index_1.iter().map(|s| vec![s * self.ramp_per_slew; columns]).collect();
        let mut ramp_target = ramp_calibration.clone();
        let mut slew_calibration = Vec::new();
        let mut slew_target = Vec::new();

        for (k, stage) in edge.stages.iter().enumerate() {
            let stage_edge = edge_of(&stage.edge).ok_or_else(|| format!("stage edge {:?}", stage.edge))?;
            let device = self.devices.for_edge(stage_edge);
            let at = |i: usize, j: usize| {
                format!(
                    "{}, input {}, stage {} ({} {}), {}",
                    arc_name(arc),
                    edge.input,
                    k + 1,
                    stage.node,
                    stage.edge,
                    entry(arc, i, j)
                )
            };
            let scaled = self.scale_stage(stage, device, &ramp_calibration, &ramp_target, &at)?;
            for i in 0..rows {
                for j in 0..columns {
                    delay[i][j] += scaled.delay[i][j];
                    calibration_delay[i][j] += stage.delay[i][j];
                }
            }
            fallbacks += scaled.fallbacks;

            // hand the output ramps to the next stage
            ramp_calibration =
                stage.slew.iter().map(|row| row.iter().map(|s| s * self.ramp_per_slew).collect()).collect();
            ramp_target = scaled.slew.iter().map(|row| row.iter().map(|s| s * self.ramp_per_slew).collect()).collect();
            slew_calibration = stage.slew.clone();
            slew_target = scaled.slew;
        }
        Ok(ScaledEdge {
            input: edge.input.clone(),
            output: edge.output.clone(),
            delay,
            slew: slew_target,
            calibration_delay,
            calibration_slew: slew_calibration,
            fallbacks,
        })
    }

    fn scale_stage(
        &self,
        stage: &StageTable,
        device: &Device,
        ramp_calibration: &[Vec<f64>],
        ramp_target: &[Vec<f64>],
        at: &dyn Fn(usize, usize) -> String,
    ) -> Result<StageResult, String> {
        let (rows, columns) = (stage.delay.len(), stage.delay[0].len());
        let (calibration, target) = (self.calibration, self.target);
        let alpha = device.parameters.alpha;
        let derating = device.derating(target.vdd, target.theta)?;
        let mut delay = vec![vec![0.0; columns]; rows];
        let mut slew = vec![vec![0.0; columns]; rows];
        let mut fallbacks = 0;

        for j in 0..columns {
            let tau_in: Vec<f64> = (0..rows).map(|i| ramp_calibration[i][j]).collect();
            let tau_out: Vec<f64> = (0..rows).map(|i| stage.slew[i][j] * self.ramp_per_slew).collect();
            let column = |table: &[Vec<f64>]| -> Vec<f64> { (0..rows).map(|i| table[i][j]).collect() };

            // calibrate the slope term on the stage's own table
            let fit =
                ramp_coefficient(&tau_in, &column(&stage.delay), &tau_out).map_err(|e| format!("{}: {e}", at(0, j)))?;
            fallbacks += usize::from(fit.fallback);
            let voltage = effective_voltage(fit.coefficient, alpha, calibration.vdd);
            let voltage_target = device.shift_voltage(voltage, target.theta);

            // split and move the slew
            let slew_part = match self.law {
                SlewLaw::Derate => None,
                SlewLaw::Split => {
                    let fit = ramp_coefficient(&tau_in, &column(&stage.slew), &tau_out)
                        .map_err(|e| format!("{}: slew: {e}", at(0, j)))?;
                    fallbacks += usize::from(fit.fallback);
                    let voltage = effective_voltage(fit.coefficient, alpha, calibration.vdd);
                    Some((voltage, device.shift_voltage(voltage, target.theta)))
                }
            };
            for i in 0..rows {
                slew[i][j] = match slew_part {
                    None => stage.slew[i][j] * derating,
                    Some((voltage, voltage_target)) => {
                        let drive = stage.slew[i][j] - slope_term(tau_in[i], alpha, voltage, calibration.vdd);
                        if drive < 0.0 {
                            return Err(format!(
                                "{}: drive part {:.4} ps of the slew is negative",
                                at(i, j),
                                drive * 1e3
                            ));
                        }
                        slope_term(ramp_target[i][j], alpha, voltage_target, target.vdd) + drive * derating
                    }
                };
                if !(slew[i][j] > 0.0) {
                    return Err(format!("{}: scaled slew {:.4} ps is not positive", at(i, j), slew[i][j] * 1e3));
                }

                // move the delay by equation 5
                let slope = slope_term(tau_in[i], alpha, voltage, calibration.vdd);
                let output = stage.delay[i][j] - slope;
                if output < 0.0 {
                    return Err(format!(
                        "{}: output term {:.4} ps of equation 5 is negative (delay {:.4} ps, slope term {:.4} ps)",
                        at(i, j),
                        output * 1e3,
                        stage.delay[i][j] * 1e3,
                        slope * 1e3
                    ));
                }
                delay[i][j] = slope_term(ramp_target[i][j], alpha, voltage_target, target.vdd) + output * derating;
            }
        }
        Ok(StageResult { delay, slew, fallbacks })
    }
}

struct StageResult {
    delay: Vec<Vec<f64>>,
    slew: Vec<Vec<f64>>,
    fallbacks: usize,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramp_fit_on_qualifying_points() {
        eprintln!("check the fit uses only ramps slower than the output");

        // the first point has a ramp equal to its output and is left out
        let fit = ramp_coefficient(&[0.2, 0.5, 1.0, 1.5], &[0.9, 0.03, 0.05, 0.07], &[0.2, 0.1, 0.1, 0.1]).unwrap();
        eprintln!("  {fit:?}");
        assert_eq!(fit.points, [1, 2, 3]);
        assert!(!fit.fallback);
        assert!((fit.coefficient - 0.04).abs() < 1e-12);

        // a ramp just past its output takes part
        let fit = ramp_coefficient(&[0.2000001, 0.5, 1.0], &[0.01, 0.03, 0.05], &[0.2, 0.1, 0.1]).unwrap();
        assert_eq!(fit.points, [0, 1, 2]);
    }

    #[test]
    fn ramp_fit_falls_back_to_two_largest_ramps() {
        eprintln!("check the fallback picks the two largest ramps in either order");
        let slow_output = [9.0, 9.0, 9.0];
        let rising = ramp_coefficient(&[0.1, 0.3, 0.7], &[0.05, 0.02, 0.06], &slow_output).unwrap();
        assert!(rising.fallback);
        assert_eq!(rising.points, [1, 2]);
        assert!((rising.coefficient - 0.1).abs() < 1e-12);
        let falling = ramp_coefficient(&[0.7, 0.3, 0.1], &[0.06, 0.02, 0.05], &slow_output).unwrap();
        assert_eq!(falling.points, [0, 1]);
        assert!((falling.coefficient - 0.1).abs() < 1e-12);

        // one qualifying point is still too few
        let one = ramp_coefficient(&[0.1, 0.3, 0.7], &[0.05, 0.02, 0.06], &[9.0, 9.0, 0.1]).unwrap();
        assert!(one.fallback);
    }

    #[test]
    fn ramp_fit_without_slope_fails() {
        eprintln!("check equal ramps and short columns fail");
        let error = ramp_coefficient(&[0.4, 0.4], &[0.05, 0.06], &[9.0, 9.0]).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("no slope"), "{error}");
        assert!(ramp_coefficient(&[0.4], &[0.05], &[0.1]).is_err());
        assert!(ramp_coefficient(&[0.4, 0.5], &[0.05], &[0.1, 0.1]).is_err());
    }

    #[test]
    fn effective_voltage_gives_back_the_coefficient() {
        eprintln!("check V_eff reproduces the fitted slope at the calibration supply");
        let (alpha, vdd) = (1.45, 1.8);
        for coefficient in [-0.01, 0.0, 0.12, 0.4] {
            let voltage = effective_voltage(coefficient, alpha, vdd);
            let slope = slope_term(2.0, alpha, voltage, vdd);
            assert!((slope - 2.0 * coefficient).abs() < 1e-12, "{coefficient}: {slope}");
        }

        // 0.2 * 2.45 - 0.225 = 0.265 of the supply
        assert!((effective_voltage(0.2, 1.45, 1.8) - 0.265 * 1.8).abs() < 1e-12);
    }

    fn single_stage(slew: [f64; 3]) -> StagesFile {
        let table = |values: [f64; 3]| values.iter().map(|v| vec![*v]).collect::<Vec<_>>();
        StagesFile {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            corner: "tt_025C_1v80".into(),
            arc: vec![ArcStages {
                output: "Y".into(),
                related_pin: "A".into(),
                timing_sense: "negative_unate".into(),
                timing_type: "combinational".into(),
                index_1: vec![0.01, 0.3, 0.6],
                stage_index_1: vec![0.01, 0.3, 0.6],
                index_2: vec![0.001],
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
                        delay: table([0.03, 0.08, 0.14]),
                        slew: table(slew),
                    }],
                }],
            }],
        }
    }

    fn steep_device() -> Devices {
        let text = "polarity = \"N\"\nedge = \"fall\"\n[calibration]\nvdd = 1.8\ntheta = 298.15\n[parameters]\ntau_nom_ps = 5.0\nvt_nom_v = 0.6\ndelta_v_per_k = 0.01\nxk = 0.8\nalpha = 1.5\n";
        let fall = Device::parse(text, "steep.toml").unwrap();
        Devices { rise: fall.clone(), fall }
    }

    #[test]
    fn split_law_stops_on_bad_slews() {
        eprintln!("check a negative drive part and a slew scaled below zero");
        let devices = steep_device();
        let scaler = Scaler {
            devices: &devices,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            target: Point { vdd: 1.8, theta: 398.15 },
            ramp_per_slew: 1.0 / 0.6,
            law: SlewLaw::Split,
        };

        // 0.4 ns/ns on the two slow ramps leaves 0.05 - 0.2 ns at the middle one
        let error = scaler.scale(&single_stage([0.02, 0.05, 0.25]), "steep").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("drive part") && error.contains("index_1 point 2"), "{error}");

        // -0.16 ns/ns gives W_eff -1.17 V, and 1 V of threshold shift turns the middle slope term to -0.19 ns
        let error = scaler.scale(&single_stage([0.20, 0.12, 0.04]), "falling").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("scaled slew") && error.contains("index_1 point 2"), "{error}");

        // the derating law keeps both positive
        let derate = Scaler { law: SlewLaw::Derate, ..scaler };
        assert!(derate.scale(&single_stage([0.20, 0.12, 0.04]), "falling").is_ok());
    }

    #[test]
    fn garbled_stages_fail_with_arc_and_entry() {
        eprintln!("check the shape and values of a stages file");
        assert!(check(&single_stage([0.02, 0.05, 0.08]), "s").is_ok());
        let broken = |change: &dyn Fn(&mut StagesFile)| {
            let mut file = single_stage([0.02, 0.05, 0.08]);
            change(&mut file);
            let error = check(&file, "s.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("s.toml: "), "{error}");
            error
        };

        // axes
        assert!(broken(&|f| f.arc.clear()).contains("no arc"));
        let error = broken(&|f| {
            let arc = &mut f.arc[0];
            arc.index_1.truncate(1);
            arc.stage_index_1.truncate(1);
            let stage = &mut arc.edges[0].stages[0];
            stage.delay.truncate(1);
            stage.slew.truncate(1);
        });
        assert!(error.contains("index_1 holds 1 points"));
        assert!(broken(&|f| f.arc[0].index_1[2] = 0.3).contains("index_1 does not rise at point 3"));
        assert!(broken(&|f| f.arc[0].index_2[0] = -0.001).contains("index_2 point 1"));

        // edges and stages
        assert!(broken(&|f| f.arc[0].edges[0].output = "rise".into()).contains("the last stage Y goes fall"));
        assert!(broken(&|f| f.arc[0].edges[0].stages[0].edge = "up".into()).contains("\"up\""));
        assert!(broken(&|f| f.arc[0].edges[0].stages.clear()).contains("no stages"));
        assert!(broken(&|f| f.arc[0].edges[0].stages[0].delay[1][0] = f64::NAN).contains("index_1 point 2 (0.3 ns)"));
        assert!(broken(&|f| {
            f.arc[0].edges[0].stages[0].delay.pop();
        })
        .contains("delay holds 2 rows"));

        // side states: each is checked as the arc's own stages are, and one alone is refused
        let states = |f: &mut StagesFile, count: usize| {
            let edges = f.arc[0].edges.clone();
            f.arc[0].side_state = (0..count)
                .map(|k| crate::characterize::cell::SideStages { side: format!("B={k}"), edges: edges.clone() })
                .collect();
        };
        let mut file = single_stage([0.02, 0.05, 0.08]);
        states(&mut file, 2);
        assert!(check(&file, "s").is_ok());
        assert!(broken(&|f| states(f, 1)).contains("one side state written on its own"));
        let error = broken(&|f| {
            states(f, 2);
            f.arc[0].side_state[1].edges[0].stages[0].delay[1][0] = f64::NAN;
        });
        assert!(error.contains("side state B=1, input") && error.contains("index_1 point 2 (0.3 ns)"), "{error}");

        // a slew of zero fails and the smallest positive one passes
        assert!(broken(&|f| f.arc[0].edges[0].stages[0].slew[2][0] = 0.0).contains("index_1 point 3"));
        let mut file = single_stage([0.02, 0.05, 0.08]);
        file.arc[0].edges[0].stages[0].slew[2][0] = f64::MIN_POSITIVE;
        assert!(check(&file, "s").is_ok());
    }

    /// The single stage with two rows below and one above its table, holding values that no
    /// level-1 fit could take
    fn with_stage_rows(slew: [f64; 3]) -> StagesFile {
        let mut file = single_stage(slew);
        let arc = &mut file.arc[0];
        arc.stage_index_1 = vec![0.005, 0.007, 0.01, 0.3, 0.6, 2.0];
        let stage = &mut arc.edges[0].stages[0];
        for table in [&mut stage.delay, &mut stage.slew] {
            table.insert(0, vec![9.0]);
            table.insert(0, vec![7.0]);
            table.push(vec![5.0]);
        }
        file
    }

    #[test]
    fn stage_rows_beyond_the_table_leave_level_1_alone() {
        eprintln!("check level 1 scales the written rows only, whatever the stage rows hold");
        let devices = steep_device();
        let scaler = Scaler {
            devices: &devices,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            target: Point { vdd: 1.7, theta: 273.15 },
            ramp_per_slew: 1.0 / 0.6,
            law: SlewLaw::Split,
        };
        let slews = [0.02, 0.05, 0.08];
        for law in [SlewLaw::Split, SlewLaw::Derate] {
            let scaler = Scaler { law, ..scaler };
            let plain = scaler.scale(&single_stage(slews), "plain").unwrap();
            let rows = scaler.scale(&with_stage_rows(slews), "rows").unwrap();
            eprintln!("  {}: delay {:?} with and without stage rows", law.name(), plain[0].edges[0].delay);
            assert_eq!(plain, rows);
        }
    }

    #[test]
    fn stage_rows_must_hold_the_table() {
        eprintln!("check the stage axis, the row count and the network of a stages file");
        assert!(check(&with_stage_rows([0.02, 0.05, 0.08]), "s").is_ok());
        let broken = |change: &dyn Fn(&mut StagesFile)| {
            let mut file = with_stage_rows([0.02, 0.05, 0.08]);
            change(&mut file);
            let error = check(&file, "s.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("s.toml: arc A -> Y (negative_unate)"), "{error}");
            error
        };
        let error = broken(&|f| {
            f.arc[0].stage_index_1.remove(3);
        });
        assert!(error.contains("index_1 point 2 (0.3 ns) is not in stage_index_1"), "{error}");
        assert!(broken(&|f| f.arc[0].stage_index_1[1] = 0.004).contains("stage_index_1 does not rise at point 2"));
        assert!(broken(&|f| f.arc[0].stage_index_1[0] = 0.0).contains("stage_index_1 point 1"));
        let error = broken(&|f| {
            f.arc[0].edges[0].stages[0].delay.pop();
        });
        assert!(error.contains("delay holds 5 rows against 6 points of stage_index_1"), "{error}");
        let error = broken(&|f| f.arc[0].edges[0].stages[0].delay[0][0] = f64::INFINITY);
        assert!(error.contains("stage_index_1 point 1 (0.005 ns)"), "{error}");
        assert!(broken(&|f| f.arc[0].edges[0].stages[0].network.clear()).contains("stage 1 (Y): no pull network"));
    }

    #[test]
    fn slew_law_names() {
        eprintln!("check slew law names");
        assert_eq!(SlewLaw::parse("derate"), Ok(SlewLaw::Derate));
        assert_eq!(SlewLaw::parse("split"), Ok(SlewLaw::Split));
        assert!(SlewLaw::parse("linear").is_err());
        assert_eq!(SlewLaw::Split.name(), "split");
    }
}
