// Fit runs at the corners of the residual fit

use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use crate::characterize::arcs::Arc;
use crate::characterize::cell::{kit_pin, open_bench, write_atomic, ArcRun, ArcStages, KitPin, StagesFile};
use crate::characterize::header::Corner;

/// Slews and loads an axis
pub const AXIS_POINTS: usize = 5;
/// Nearest an interior point comes to an index point, as a share of the index
/// interval that holds it on a log scale
pub const INDEX_MARGIN: f64 = 0.25;
/// Intervals an axis of the block of slow inputs into light loads
pub const DENSE: usize = 3;
/// Lightest loads of the axis at which the slews beside the audit's index points run
pub const BESIDE_LOADS: usize = 3;
/// Rise of the calibration output slew at the lightest load, over its value at the fastest
/// slew, that marks the knee where a transition starts to follow a slow input
pub const KNEE_RISE: f64 = 0.05;

pub struct Job {
    pub cell: String,
    pub pin: String,
    pub netlist: PathBuf,
    pub kit_lib: PathBuf,
    pub limits: PathBuf,
    pub stages: PathBuf,
    pub corners: Vec<String>,
    pub cache: PathBuf,
    pub out: PathBuf,
}

/// One point at one corner, with the four table values of the slowest side states (ns)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct FitRun {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

impl FitRun {
    /// Value of one of the four tables by its Liberty name
    pub fn value(&self, table: &str) -> Result<f64, String> {
        match table {
            "cell_rise" => Ok(self.cell_rise),
            "cell_fall" => Ok(self.cell_fall),
            "rise_transition" => Ok(self.rise_transition),
            "fall_transition" => Ok(self.fall_transition),
            other => Err(format!("no table {other}")),
        }
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct FitArc {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Slews and loads of the block of slow inputs into light loads
    #[serde(default)]
    pub block_slews: Vec<f64>,
    #[serde(default)]
    pub block_loads: Vec<f64>,
    /// Slews beside the slews that the audit added to the index, run at the lightest loads of the axis
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub added_slews: Vec<f64>,
    /// Slews beside the knee of the calibration output slew, run at the lightest loads of the axis
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub knee_slews: Vec<f64>,
    pub run: Vec<FitRun>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct FitRunsFile {
    pub cell: String,
    pub pin: String,
    /// Corner of the stages file whose index ranges the points span
    pub calibration: String,
    pub arc: Vec<FitArc>,
}

impl FitRunsFile {
    pub fn read(path: &std::path::Path) -> Result<FitRunsFile, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

/// Five points that span an index: its two ends, and three between them at
/// the quarter points of the log range. An interior point that falls near an
/// index point is moved along its interval, on a log scale, to at least
/// INDEX_MARGIN of the interval from either end.
pub fn axis(index: &[f64], name: &str) -> Result<Vec<f64>, String> {
    if index.len() < 2 {
        return Err(format!("{name} has {} points, and a fit axis needs two at least", index.len()));
    }
    if let Some(bad) = index.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        return Err(format!("{name} holds {bad}, and a fit axis needs positive points"));
    }
    if let Some(k) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("{name} does not rise at entry {}", k + 2));
    }
    let (first, last) = (index[0], index[index.len() - 1]);
    let span = (last / first).ln();
    let mut points = vec![first];

    // quarter points, kept off the index
    for quarter in 1..AXIS_POINTS - 1 {
        let nominal = first * (span * quarter as f64 / (AXIS_POINTS - 1) as f64).exp();
        let upper = index.partition_point(|p| *p <= nominal).clamp(1, index.len() - 1);
        let (low, high) = (index[upper - 1], index[upper]);
        let width = (high / low).ln();
        let share = ((nominal / low).ln() / width).clamp(INDEX_MARGIN, 1.0 - INDEX_MARGIN);
        points.push(low * (width * share).exp());
    }
    points.push(last);

    // the clamp can put two points on one spot only on a degenerate index
    if let Some(k) = points.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("{name}: fit points {} and {} coincide, from {index:?}", k + 1, k + 2));
    }
    Ok(points)
}

/// Fit slews beside the slews that the audit added to the index: the log middles of the
/// two intervals of the index on either side of each, each once
pub fn beside_added(index: &[f64], added: &[f64]) -> Vec<f64> {
    let mut points: Vec<f64> = Vec::new();
    for &point in added {
        let Some(k) = index.iter().position(|&p| p == point) else { continue };
        for (low, high) in [(k.checked_sub(1).map(|j| index[j]), Some(point)), (Some(point), index.get(k + 1).copied())] {
            if let (Some(low), Some(high)) = (low, high) {
                let middle = (low * high).sqrt();
                if !points.contains(&middle) {
                    points.push(middle);
                }
            }
        }
    }
    points.sort_by(f64::total_cmp);
    points
}

/// Slews beside the knee of each input edge: at the lightest load, the first index slew at
/// which the calibration output slew of the slowest side state rises by more than KNEE_RISE
/// over its value at the fastest slew, and the log middles of the index intervals on either
/// side of it. There the output slew starts to follow a slow input, and that slew moves
/// with the corner, so the residual takes fit points on both sides.
pub fn beside_knees(arc: &ArcStages) -> Result<Vec<f64>, String> {
    let rows = arc.table_rows()?;
    let index = &arc.index_1;
    let mut points: Vec<f64> = Vec::new();
    for (edge_index, edge) in arc.edges.iter().enumerate() {
        let mut lasts = vec![edge];
        lasts.extend(crate::scale::level2::chains(arc, edge_index)?.into_iter().map(|(_, chain)| chain));
        let slew = |k: usize| -> Result<f64, String> {
            let mut found = f64::NEG_INFINITY;
            for chain in &lasts {
                let last = chain.stages.last().ok_or_else(|| format!("input {} has no stages", chain.input))?;
                let value = last.slew.get(rows[k]).and_then(|row| row.first()).copied().ok_or_else(|| {
                    format!("input {}: no slew record at index_1 point {}", chain.input, k + 1)
                })?;
                found = found.max(value);
            }
            Ok(found)
        };
        let fastest = slew(0)?;
        let mut knee = None;
        for k in 1..index.len() {
            if slew(k)? > fastest * (1.0 + KNEE_RISE) {
                knee = Some(k);
                break;
            }
        }
        let Some(k) = knee else { continue };
        for (low, high) in [(index[k - 1], index[k]), (index[k], *index.get(k + 1).unwrap_or(&index[k]))] {
            let middle = (low * high).sqrt();
            if high > low && !points.contains(&middle) {
                points.push(middle);
            }
        }
    }
    points.sort_by(f64::total_cmp);
    Ok(points)
}

/// Points of the corner block: the log middles of the last DENSE intervals of the
/// slew index by those of the first DENSE intervals of the load index. Slow inputs
/// into light loads are where the delay follows the switching threshold and
/// bends most with the corner, so the residual takes more points there.
pub fn corner_block(slews: &[f64], loads: &[f64]) -> Result<(Vec<f64>, Vec<f64>), String> {
    if slews.len() <= DENSE || loads.len() <= DENSE {
        return Err(format!(
            "the corner block takes {DENSE} intervals an axis, and the index holds {} slews and {} loads",
            slews.len(),
            loads.len()
        ));
    }
    let middle = |pair: &[f64]| (pair[0] * pair[1]).sqrt();
    let slow: Vec<f64> = slews[slews.len() - DENSE - 1..].windows(2).map(middle).collect();
    let light: Vec<f64> = loads[..=DENSE].windows(2).map(middle).collect();
    Ok((slow, light))
}

/// A corner name of the fit, which must be none of the limits file's corners
fn fit_corner(limits: &std::path::Path, name: &str) -> Result<Corner, String> {
    if Corner::names_in(limits)?.iter().any(|listed| listed == name) {
        return Err(format!(
            "{name} is a corner of {}, and the fit runs stay off the calibration and target corners",
            limits.display()
        ));
    }
    Corner::from_name(name)
}

/// The stages file's arc that matches an arc of the kit's functions
fn stages_arc<'a>(stages: &'a StagesFile, arc: &Arc, file: &str) -> Result<&'a ArcStages, String> {
    stages
        .arc
        .iter()
        .find(|a| a.output == arc.output && a.related_pin == arc.related_pin && a.timing_sense == arc.timing_sense)
        .ok_or_else(|| {
            format!("{file}: no arc {} -> {} ({}) of {}", arc.related_pin, arc.output, arc.timing_sense, stages.cell)
        })
}

pub fn run(job: &Job) -> Result<String, String> {
    // read the inputs and the corners before any run
    let stages_file = job.stages.display().to_string();
    let KitPin { header, view, arcs, .. } = kit_pin(&job.kit_lib, &job.cell, &job.pin)?;
    let stages = StagesFile::read(&job.stages)?;
    if stages.cell != job.cell {
        return Err(format!("{stages_file}: stages of {}, not of {}", stages.cell, job.cell));
    }
    if job.corners.is_empty() {
        return Err("fit runs need one corner at least".to_string());
    }
    let mut corners = Vec::new();
    for name in &job.corners {
        if corners.iter().any(|c: &Corner| c.name == *name) {
            return Err(format!("corner {name} is named twice"));
        }
        corners.push(fit_corner(&job.limits, name)?);
    }
    let mut axes = Vec::new();
    let mut blocks = Vec::new();
    let mut beside = Vec::new();
    for arc in &arcs {
        let found = stages_arc(&stages, arc, &stages_file)?;
        let label = format!("{stages_file}: {} -> {}", arc.related_pin, arc.output);
        // the audit's index points move no fit point
        let (index_1, index_2) = found.fit_index();
        axes.push((axis(&index_1, &format!("{label} index_1"))?, axis(&index_2, &format!("{label} index_2"))?));
        blocks.push(corner_block(&index_1, &index_2).map_err(|e| format!("{label}: {e}"))?);

        // where the audit added slews the residual takes fit points beside them, and beside
        // the knee of each output slew, each slew once
        let added = beside_added(&found.index_1, &found.added_index_1);
        let knees: Vec<f64> = beside_knees(found)
            .map_err(|e| format!("{label}: {e}"))?
            .into_iter()
            .filter(|slew| !added.contains(slew))
            .collect();
        beside.push((added, knees));
    }
    let (subckt, outputs, mut bench) =
        open_bench(&job.cell, &job.netlist, &view, &corners[0], &header.thresholds, &job.cache)?;

    // every corner on one engine, each arc at every slew and load
    let mut fit_arcs: Vec<FitArc> = arcs
        .iter()
        .zip(axes.iter().zip(blocks.iter().zip(&beside)))
        .map(|(arc, ((slews, loads), ((block_slews, block_loads), (added_slews, knee_slews))))| FitArc {
            output: arc.output.clone(),
            related_pin: arc.related_pin.clone(),
            timing_sense: arc.timing_sense.clone(),
            slews: slews.clone(),
            loads: loads.clone(),
            block_slews: block_slews.clone(),
            block_loads: block_loads.clone(),
            added_slews: added_slews.clone(),
            knee_slews: knee_slews.clone(),
            run: Vec::new(),
        })
        .collect();
    for corner in &corners {
        bench.set_corner(corner)?;
        for (arc, fit) in arcs.iter().zip(fit_arcs.iter_mut()) {
            let mut run = ArcRun::new(&mut bench, arc, &subckt, &outputs)?;
            let grid = fit.slews.iter().flat_map(|&slew| fit.loads.iter().map(move |&load| (slew, load)));
            let block = fit.block_slews.iter().flat_map(|&slew| fit.block_loads.iter().map(move |&load| (slew, load)));
            let light = &fit.loads[..BESIDE_LOADS.min(fit.loads.len())];
            let added = fit
                .added_slews
                .iter()
                .chain(&fit.knee_slews)
                .flat_map(|&slew| light.iter().map(move |&load| (slew, load)));
            let points: Vec<(f64, f64)> = grid.chain(block).chain(added).collect();
            for &(slew, load) in &points {
                let values = run.values(slew, load).map_err(|e| {
                    format!("{} {} -> {} at {} ({slew} ns, {load} pF): {e}", job.cell, arc.related_pin, arc.output, corner.name)
                })?;
                fit.run.push(FitRun {
                    corner: corner.name.clone(),
                    vdd: corner.vdd,
                    temp: corner.temp,
                    slew,
                    load,
                    cell_rise: values[0],
                    cell_fall: values[1],
                    rise_transition: values[2],
                    fall_transition: values[3],
                });
            }
        }
        eprintln!("{} {} at {}: {} transients run so far", job.cell, job.pin, corner.name, bench.transients);
    }

    // write the file and the report
    let file = FitRunsFile { cell: job.cell.clone(), pin: job.pin.clone(), calibration: stages.corner.clone(), arc: fit_arcs };
    let text = toml::to_string(&file).map_err(|e| format!("{}: {e}", job.out.display()))?;
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    write_atomic(
        &job.out,
        &format!(
            "# Written by lastcorner fit-runs --cell {} --pin {} from ngspice runs of the extracted netlist {} at {}\n{text}",
            job.cell,
            job.pin,
            job.netlist.file_name().map_or_else(|| job.netlist.display().to_string(), |n| n.to_string_lossy().into_owned()),
            names.join(" ")
        ),
    )?;
    let mut report = Vec::new();
    for fit in &file.arc {
        let list = |values: &[f64], unit: f64| values.iter().map(|v| format!("{:.4}", v * unit)).collect::<Vec<_>>().join(" ");
        report.push(format!(
            "{} -> {} {}: {} corners by {} points, slews {} ns, loads {} fF, and a block of slews {} ns by loads {} fF{}{}",
            fit.related_pin,
            fit.output,
            fit.timing_sense,
            corners.len(),
            fit.slews.len() * fit.loads.len()
                + fit.block_slews.len() * fit.block_loads.len()
                + (fit.added_slews.len() + fit.knee_slews.len()) * BESIDE_LOADS.min(fit.loads.len()),
            list(&fit.slews, 1.0),
            list(&fit.loads, 1e3),
            list(&fit.block_slews, 1.0),
            list(&fit.block_loads, 1e3),
            if fit.added_slews.is_empty() {
                String::new()
            } else {
                format!(", and slews {} ns beside the audit's index points at the {BESIDE_LOADS} lightest loads", list(&fit.added_slews, 1.0))
            },
            if fit.knee_slews.is_empty() {
                String::new()
            } else {
                format!(", and slews {} ns beside the knee of the output slew at the {BESIDE_LOADS} lightest loads", list(&fit.knee_slews, 1.0))
            }
        ));
    }
    report.push(format!("{} transients run, {} points from the cache", bench.transients, bench.cached));
    Ok(report.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Log distance from a point to the nearest index point, over the interval that holds it
    fn margin(index: &[f64], point: f64) -> f64 {
        let upper = index.partition_point(|p| *p <= point).clamp(1, index.len() - 1);
        let (low, high) = (index[upper - 1], index[upper]);
        let share = (point / low).ln() / (high / low).ln();
        share.min(1.0 - share)
    }

    fn check_axis(index: &[f64]) -> Vec<f64> {
        let points = axis(index, "index_1").unwrap();
        eprintln!("  {index:?}\n    -> {points:?}");
        assert_eq!(points.len(), AXIS_POINTS);
        assert_eq!(points[0], index[0]);
        assert_eq!(points[AXIS_POINTS - 1], index[index.len() - 1]);
        for point in &points[1..AXIS_POINTS - 1] {
            assert!(!index.contains(point), "{point} is an index point");
            let kept = margin(index, *point);
            assert!(kept >= INDEX_MARGIN - 1e-12, "{point} lies {kept} of its interval from an index point");
        }
        assert!(points.windows(2).all(|pair| pair[1] > pair[0]), "{points:?} does not rise");
        points
    }

    #[test]
    fn corner_block_sits_between_the_slowest_and_lightest_points() {
        eprintln!("the block takes the log middles of the three slowest and three lightest intervals");
        let slews = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
        let loads = [0.0005, 0.001, 0.004, 0.016, 0.064];
        let (slow, light) = corner_block(&slews, &loads).unwrap();
        let close = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-15);
        assert!(close(&slow, &[(0.04f64 * 0.08).sqrt(), (0.08f64 * 0.16).sqrt(), (0.16f64 * 0.32).sqrt()]), "{slow:?}");
        assert!(close(&light, &[(0.0005f64 * 0.001).sqrt(), 0.002, 0.008]), "{light:?}");
        for point in slow.iter() {
            assert!(!slews.contains(point) && margin(&slews, *point) > 0.49, "{point}");
        }
        assert!(corner_block(&slews[..3], &loads).unwrap_err().contains("3 slews"));
        assert!(corner_block(&slews, &loads[..3]).is_err());
    }

    /// The test buffer with the last stage's output slew at the lightest load set per row
    fn buffer_with_slews(slews: [f64; 3]) -> ArcStages {
        let mut arc = crate::scale::level2::fixtures::buffer();
        for (row, value) in arc.edges[0].stages[1].slew.iter_mut().zip(slews) {
            row[0] = value;
        }
        arc
    }

    #[test]
    fn fit_points_beside_the_knee() {
        // index 10, 100 and 400 ps; the log middles are 31.62 ps and 200 ps
        eprintln!("a rise just past 5 % at 100 ps marks the knee there");
        let knee = beside_knees(&buffer_with_slews([0.050, 0.05251, 0.064])).unwrap();
        assert_eq!(knee.len(), 2, "{knee:?}");
        assert!((knee[0] - 0.0316228).abs() < 1e-6 && (knee[1] - 0.2).abs() < 1e-12, "{knee:?}");

        eprintln!("a rise just inside 5 % moves the knee to 400 ps, the last point, with one middle");
        let knee = beside_knees(&buffer_with_slews([0.050, 0.05249, 0.064])).unwrap();
        assert_eq!(knee, [0.2], "{knee:?}");

        eprintln!("a slew that never rises by 5 % has no knee");
        assert!(beside_knees(&buffer_with_slews([0.050, 0.051, 0.052])).unwrap().is_empty());

        eprintln!("the slowest side state sets the knee, whichever state holds it");
        for rising_first in [true, false] {
            let mut arc = buffer_with_slews([0.050, 0.051, 0.052]);
            let mut rising = arc.edges[0].clone();
            for (row, value) in rising.stages[1].slew.iter_mut().zip([0.050, 0.060, 0.070]) {
                row[0] = value;
            }
            let flat = arc.edges[0].clone();
            let states = if rising_first { [rising, flat] } else { [flat, rising] };
            arc.side_state = states
                .into_iter()
                .enumerate()
                .map(|(k, edge)| crate::characterize::cell::SideStages { side: format!("B={k}"), edges: vec![edge] })
                .collect();
            let knee = beside_knees(&arc).unwrap();
            eprintln!("  rising state first: {rising_first}, {knee:?}");
            assert_eq!(knee.len(), 2, "{knee:?}");
        }

        eprintln!("a stage without records at every row fails, naming the input");
        let mut arc = buffer_with_slews([0.050, 0.060, 0.070]);
        arc.edges[0].stages[1].slew.truncate(1);
        let error = beside_knees(&arc).unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("input rise: no slew record at index_1 point 2"), "{error}");
    }

    #[test]
    fn fit_points_beside_added_index_points() {
        eprintln!("the log middles on both sides of each added index point, each once");
        let index = [0.01, 0.282, 0.3798, 0.4776, 1.5];
        let points = beside_added(&index, &[0.3798]);
        let expected = [(0.282f64 * 0.3798).sqrt(), (0.3798f64 * 0.4776).sqrt()];
        assert_eq!(points, expected);

        // two neighbours share their middle, and the order of the added points does not count
        let index = [0.01, 0.2, 0.3, 0.4, 1.5];
        let shared = beside_added(&index, &[0.3, 0.2]);
        assert_eq!(shared, [(0.01f64 * 0.2).sqrt(), (0.2f64 * 0.3).sqrt(), (0.3f64 * 0.4).sqrt()]);
        assert_eq!(beside_added(&index, &[0.2, 0.3]), shared);

        // an end of the index has one side, and a point off the index none
        assert_eq!(beside_added(&index, &[1.5]), [(0.4f64 * 1.5).sqrt()]);
        assert!(beside_added(&index, &[0.25]).is_empty());
        assert!(beside_added(&index, &[]).is_empty());
    }

    #[test]
    fn geometric_axis() {
        eprintln!("fit points on the 15-point geometric load axis of inv_1");
        let first: f64 = 0.0005;
        let last: f64 = 0.1415;
        let index: Vec<f64> = (0..15).map(|k| first * (last / first).powf(k as f64 / 14.0)).collect();
        let points = check_axis(&index);

        // quarter points 3.5 and 10.5 steps in stay, and the middle one lands on index point 7
        // and moves a quarter step to one side, which rounding decides
        let step = (last / first).ln() / 14.0;
        let steps: Vec<f64> = points[1..4].iter().map(|p| (p / first).ln() / step).collect();
        eprintln!("  steps from the first point: {steps:?}");
        assert!((steps[0] - 3.5).abs() < 1e-9 && (steps[2] - 10.5).abs() < 1e-9, "{steps:?}");
        assert!((steps[1] - 6.75).abs() < 1e-9 || (steps[1] - 7.25).abs() < 1e-9, "{steps:?}");
    }

    #[test]
    fn uneven_axes() {
        eprintln!("fit points on uneven axes");

        // slew axis of the characteriser, with its knee
        check_axis(&[
            0.01, 0.020378879061397598, 0.04110247106138583, 0.08130131637405005, 0.15544760504194388,
            0.2187394291564041, 0.2820312532708643, 0.3798105186612937, 0.47758978405172303, 0.6134867272,
            0.7493836703528931, 0.9215172457, 1.0936508210092395, 1.2968254105046197, 1.5,
        ]);

        // one long interval holds all three quarter points, the first of them clamped
        let points = check_axis(&[1.0, 2.0, 1000.0]);
        let wanted = 2.0 * (500.0f64.ln() * INDEX_MARGIN).exp();
        assert!((points[1] / wanted - 1.0).abs() < 1e-12, "{} against {wanted}", points[1]);

        // a quarter point that lands on an index point is moved off it
        let on = 0.0005 * (200.0f64).powf(0.25);
        let points = check_axis(&[0.0005, on * 0.999, on, on * 1.5, 0.1]);
        assert!(points[1] > on * 0.999 && points[1] < on * 1.5, "{points:?}");

        // two points: the quarter points stay
        let points = check_axis(&[0.01, 1.5]);
        let wanted = 0.01 * 150.0f64.powf(0.5);
        assert!((points[2] / wanted - 1.0).abs() < 1e-12, "{} against {wanted}", points[2]);
    }

    #[test]
    fn bad_axes_fail() {
        eprintln!("axes that cannot give five fit points");
        for index in [vec![], vec![0.01], vec![0.0, 0.1], vec![0.1, 0.05], vec![0.01, 0.01, 0.1], vec![0.01, f64::NAN]] {
            let error = axis(&index, "index_2").unwrap_err();
            eprintln!("  {index:?}: {error}");
            assert!(error.starts_with("index_2"), "{error}");
        }
    }

    #[test]
    fn limits_corners_are_refused() {
        eprintln!("a fit corner must not be a calibration or target corner");
        let limits = std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml"));
        for listed in ["tt_025C_1v80", "tt_n40C_1v60", "tt_125C_1v95"] {
            let error = fit_corner(limits, listed).unwrap_err();
            assert!(error.contains("stay off"), "{error}");
        }
        let corner = fit_corner(limits, "tt_n45C_1v55").unwrap();
        assert_eq!((corner.vdd, corner.temp), (1.55, -45.0));
        assert!(fit_corner(limits, "tt_sixtyC_1v70").is_err());

        // a limits file that cannot be read stops the run rather than letting every name through
        let error = fit_corner(std::path::Path::new("missing.limits.toml"), "tt_n45C_1v55").unwrap_err();
        assert!(error.starts_with("missing.limits.toml"), "{error}");
    }
}
