// Residual of the level-2 law on off-corner runs

use crate::characterize::cell::{ArcStages, EdgeStages};
use crate::characterize::fit_runs::FitRun;
use crate::characterize::threshold::ThresholdFile;
use crate::scale::device::KELVIN;
use crate::scale::level2::{Law, Networks};
use crate::scale::measure::Limits;
use crate::scale::residual::{Basis, CornerTerm, FitEntry, FitPoint, Residual};
use crate::scale::stage::Point;

/// Tables of one input edge: the delay and the slew of its output edge
pub fn tables_of(edge: &EdgeStages) -> Result<(String, String), String> {
    match edge.output.as_str() {
        "rise" => Ok(("cell_rise".to_string(), "rise_transition".to_string())),
        "fall" => Ok(("cell_fall".to_string(), "fall_transition".to_string())),
        other => Err(format!("output edge {other:?} is neither rise nor fall")),
    }
}

/// Ratio of the slews on either side of a point at which D is taken
pub const SHIFT_STEP: f64 = 1.2;

/// K and D of the output slew of one input edge at one slew and load (ns). The delay
/// tables take neither.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Features {
    pub slew_excess: f64,
    pub slew_shift: f64,
}

/// K and D of the output slew of one input edge at a slew and a load. K is the rise over the fastest slew
/// of the index at that load, by the law at the calibration corner less that by the law
/// at the target, and vanishes at the calibration corner. D is the slope of the law at
/// the calibration corner along ln S, taken over SHIFT_STEP on either side and kept
/// inside the index. Both laws take the slowest side state, as the tables do.
#[allow(clippy::too_many_arguments)]
pub fn features_at(
    law: &Law,
    arc: &ArcStages,
    edge_index: usize,
    slew: f64,
    load: f64,
    sweeps: &ThresholdFile,
    sweeps_file: &str,
    target: &str,
) -> Result<Features, String> {
    let (Some(&fastest), Some(&slowest)) = (arc.index_1.first(), arc.index_1.last()) else {
        return Err(format!("arc {} -> {} has no slews", arc.related_pin, arc.output));
    };
    let at_calibration = Law { target: law.calibration, ..*law };
    let calibration = &sweeps.calibration;
    let cal = |s: f64| at_calibration.arc_edge_at(arc, edge_index, s, load, sweeps, sweeps_file, calibration);
    let here = law.arc_edge_at(arc, edge_index, slew, load, sweeps, sweeps_file, target)?;
    let here_fast = law.arc_edge_at(arc, edge_index, fastest, load, sweeps, sweeps_file, target)?;
    let (there, there_fast) = (cal(slew)?, cal(fastest)?);
    let (low, high) = ((slew / SHIFT_STEP).max(fastest), (slew * SHIFT_STEP).min(slowest));
    if !(high > low) {
        return Err(format!("slew {slew} ns leaves no span for D inside the index, {fastest} to {slowest} ns"));
    }
    let (below, above) = (cal(low)?, cal(high)?);
    let span = (high / low).ln();
    Ok(Features {
        slew_excess: (there.slew - there_fast.slew) - (here.slew - here_fast.slew),
        slew_shift: (above.slew - below.slew) / span,
    })
}

/// Everything the fit of one arc needs
pub struct ArcFit<'a> {
    pub networks: &'a Networks,
    pub calibration: Point,
    /// Full swing of a ramp over its library slew
    pub ramp_per_slew: f64,
    pub sweeps: &'a ThresholdFile,
    pub sweeps_file: &'a str,
    pub limits: &'a Limits,
    pub basis: &'a Basis,
    /// Wider basis for a table that the first cannot fit
    pub wider: Option<&'a Basis>,
    /// Corner terms that a delay table adds to either basis
    pub delay_terms: &'a [CornerTerm],
    /// Corner terms of K and of D in a transition table
    pub excess_terms: &'a [CornerTerm],
    pub shift_terms: &'a [CornerTerm],
    /// Slews of the runs beside the knee of the output slew, which only the transition tables take
    pub knee_slews: &'a [f64],
}

/// Fit points of one edge's delay and slew tables: ngspice against the law without residual
pub fn fit_points(
    fit: &ArcFit,
    arc: &ArcStages,
    edge_index: usize,
    runs: &[FitRun],
) -> Result<(Vec<FitPoint>, Vec<FitPoint>), String> {
    let edge = arc.edges.get(edge_index).ok_or_else(|| format!("arc {} -> {} has no edge {edge_index}", arc.related_pin, arc.output))?;
    let (delay_table, slew_table) = tables_of(edge)?;
    let mut delays = Vec::with_capacity(runs.len());
    let mut slews = Vec::with_capacity(runs.len());
    for run in runs {
        let law = Law {
            networks: fit.networks,
            calibration: fit.calibration,
            target: Point { vdd: run.vdd, theta: run.temp + KELVIN },
            ramp_per_slew: fit.ramp_per_slew,
        };
        let found = law
            .arc_edge_at(arc, edge_index, run.slew, run.load, fit.sweeps, fit.sweeps_file, &run.corner)
            .map_err(|e| format!("{} at {} ns and {} pF: {e}", run.corner, run.slew, run.load))?;
        let l = found.l;
        let features = features_at(&law, arc, edge_index, run.slew, run.load, fit.sweeps, fit.sweeps_file, &run.corner)
            .map_err(|e| format!("{} at {} ns and {} pF: {e}", run.corner, run.slew, run.load))?;
        let point = |simulated: f64, law: f64, excess: f64, shift: f64| FitPoint {
            corner: run.corner.clone(),
            vdd: run.vdd,
            temp: run.temp,
            l,
            slew: run.slew,
            load: run.load,
            simulated,
            law,
            excess,
            shift,
        };
        // the delay tables take neither K nor D, nor the runs beside the knee
        if !fit.knee_slews.contains(&run.slew) {
            delays.push(point(run.value(&delay_table)?, found.delay, 0.0, 0.0));
        }
        slews.push(point(run.value(&slew_table)?, found.slew, features.slew_excess, features.slew_shift));
    }
    Ok((delays, slews))
}

/// Residual fits of one arc, a delay and a slew table for each input edge. A fit
/// that cannot reach its own points is kept with its reports and named in the
/// second list, so that the caller decides.
pub fn fit_arc(fit: &ArcFit, arc: &ArcStages, runs: &[FitRun]) -> Result<(Vec<FitEntry>, Vec<String>), String> {
    let mut entries = Vec::new();
    let mut misses = Vec::new();
    for (edge_index, edge) in arc.edges.iter().enumerate() {
        let (delay_table, slew_table) = tables_of(edge)?;
        let (delays, slews) = fit_points(fit, arc, edge_index, runs)?;

        // bases of the delay table
        let delay_basis = fit.basis.with_corner_terms(fit.delay_terms);
        let delay_wider = fit.wider.map(|wider| wider.with_corner_terms(fit.delay_terms));
        let slew_basis = fit.basis.with_excess_and_shift(fit.excess_terms, fit.shift_terms);
        let slew_wider = fit.wider.map(|wider| wider.with_excess_and_shift(fit.excess_terms, fit.shift_terms));
        let tables = [
            (delay_table, delays, &delay_basis, delay_wider.as_ref()),
            (slew_table, slews, &slew_basis, slew_wider.as_ref()),
        ];
        for (table, points, basis, wider) in tables {
            let label = format!(
                "{} from {} ({}), {} input, {table}",
                arc.output, arc.related_pin, arc.timing_sense, edge.input
            );
            let mut residual = Residual::solve(&points, basis, fit.limits, &label)?;
            let mut reports = residual.reports(&points);
            let mut checked = crate::scale::residual::check_reports(&reports, fit.limits, &label);

            // take the cubic terms only where the quadratic basis misses its own points
            if let (Err(_), Some(wider)) = (&checked, wider) {
                residual = Residual::solve(&points, wider, fit.limits, &label)?;
                reports = residual.reports(&points);
                checked = crate::scale::residual::check_reports(&reports, fit.limits, &label);
            }
            let reaches_points = checked.is_ok();
            if let Err(miss) = checked {
                misses.push(miss);
            }
            entries.push(FitEntry {
                output: arc.output.clone(),
                related_pin: arc.related_pin.clone(),
                timing_sense: arc.timing_sense.clone(),
                edge: edge.input.clone(),
                table,
                residual,
                reports,
                reaches_points,
            });
        }
    }
    Ok((entries, misses))
}

/// The fitted residual of one table at a point, or an error when the file has none
pub fn residual_at(
    fits: &[FitEntry],
    arc: &ArcStages,
    edge: &EdgeStages,
    table: &str,
    slew: f64,
    load: f64,
    vdd: f64,
    temp: f64,
    l: f64,
    features: (f64, f64),
) -> Result<f64, String> {
    let entry = fits
        .iter()
        .find(|f| {
            f.output == arc.output
                && f.related_pin == arc.related_pin
                && f.timing_sense == arc.timing_sense
                && f.edge == edge.input
                && f.table == table
        })
        .ok_or_else(|| {
            format!("no residual of {} from {} ({}), {} input, {table}", arc.output, arc.related_pin, arc.timing_sense, edge.input)
        })?;
    Ok(entry.residual.value(slew, load, vdd, temp, l, features.0, features.1))
}

pub struct Job {
    pub stages: std::path::PathBuf,
    pub lib: std::path::PathBuf,
    pub models: std::path::PathBuf,
    pub limits: std::path::PathBuf,
    pub thresholds: Vec<std::path::PathBuf>,
    pub runs: Vec<std::path::PathBuf>,
    pub out: std::path::PathBuf,
    pub cubic: bool,
    /// Write fits that miss their own points, mark them and name them, and succeed
    pub keep_misses: bool,
}

/// Fit the residual of every arc of a cell and write it beside its stages
pub fn run(job: &Job) -> Result<String, String> {
    use crate::characterize::cell::StagesFile;
    use crate::characterize::fit_runs::FitRunsFile;
    use crate::characterize::header::{Corner, KitHeader};
    use crate::scale::residual::ResidualFile;

    let source = job.stages.display().to_string();
    let stages = StagesFile::read(&job.stages)?;
    crate::scale::stage::check(&stages, &source)?;
    let limits = Limits::read(&job.limits)?;
    let calibration = Point::of(&Corner::from_limits(&job.limits, &stages.corner)?);
    let fragment = crate::liberty::read_own(&job.lib)?;
    let ramp = crate::scale::ramp_per_slew(&KitHeader::read(&fragment, &job.lib.display().to_string())?, &source)?;

    // networks of every stage
    let mut names = Vec::new();
    for stage in stages.arc.iter().flat_map(|a| &a.edges).flat_map(|e| &e.stages) {
        names.push(crate::scale::level2::network_of(stage).map_err(|e| format!("{source}: {e}"))?);
    }
    let networks = Networks::read(&job.models, names.iter().map(String::as_str), calibration)?;

    // sweeps and runs of each related pin
    let mut sweeps = Vec::new();
    for path in &job.thresholds {
        let file = ThresholdFile::read(path)?;
        if file.cell != stages.cell {
            return Err(format!("{}: sweeps of {}, but the stages are of {}", path.display(), file.cell, stages.cell));
        }
        sweeps.push((path.display().to_string(), file));
    }
    let mut runs = Vec::new();
    for path in &job.runs {
        let file = FitRunsFile::read(path)?;
        if file.cell != stages.cell || file.calibration != stages.corner {
            return Err(format!(
                "{}: runs of {} against {}, but the stages are of {} at {}",
                path.display(),
                file.cell,
                file.calibration,
                stages.cell,
                stages.corner
            ));
        }
        runs.push((path.display().to_string(), file));
    }

    // fit every arc
    let basis = Basis::new(false);
    let wider = Basis::new(true);
    let mut fits = Vec::new();
    let mut misses = Vec::new();
    let mut report = Vec::new();
    for arc in &stages.arc {
        let name = format!("arc {} -> {} ({})", arc.related_pin, arc.output, arc.timing_sense);
        let (sweeps_file, sweep) = sweeps
            .iter()
            .find(|(_, file)| file.pin == arc.related_pin)
            .ok_or_else(|| format!("{source}: {name}: no switching thresholds of pin {} were given", arc.related_pin))?;
        let (runs_file, found) = runs
            .iter()
            .find_map(|(path, file)| {
                file.arc
                    .iter()
                    .find(|a| {
                        a.related_pin == arc.related_pin && a.output == arc.output && a.timing_sense == arc.timing_sense
                    })
                    .map(|a| (path, a))
            })
            .ok_or_else(|| format!("{source}: {name}: no fit runs were given"))?;
        let fit = ArcFit {
            networks: &networks,
            calibration,
            ramp_per_slew: ramp,
            sweeps: sweep,
            sweeps_file,
            limits: &limits,
            basis: &basis,
            wider: job.cubic.then_some(&wider),
            delay_terms: &CornerTerm::DELAY,
            excess_terms: &CornerTerm::EXCESS,
            shift_terms: &CornerTerm::SHIFT,
            knee_slews: &found.knee_slews,
        };
        let (entries, missed) = fit_arc(&fit, arc, &found.run).map_err(|e| format!("{runs_file}: {name}: {e}"))?;
        for entry in &entries {
            report.push(entry.summary(&limits)?);
        }
        fits.extend(entries);
        misses.extend(missed);
    }

    // write every fit, then stop on one that cannot reach its own points unless told to keep it
    let file = ResidualFile { cell: stages.cell.clone(), limits, fits };
    file.write(&job.out, "lastcorner residual")?;
    report.push(format!("{}: {} fits written", job.out.display(), file.fits.len()));
    if !misses.is_empty() {
        let listed = format!("{} fits miss their own points:\n{}", misses.len(), misses.join("\n"));
        if !job.keep_misses {
            return Err(format!("{}\n{listed}", report.join("\n")));
        }
        report.push(format!("kept and marked: {listed}"));
    }
    Ok(report.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::threshold::{CornerRecord, PartRecord, StageRecord};
    use crate::scale::level2::fixtures::{buffer, networks};
    use crate::scale::level2::{thresholds_of, StageThreshold};
    use crate::scale::level2::Networks;

    const CORNERS: [(f64, f64); 9] =
        [(1.55, -45.0), (1.55, 60.0), (1.55, 130.0), (1.7, -45.0), (1.7, 60.0), (1.7, 130.0), (2.0, -45.0), (2.0, 60.0), (2.0, 130.0)];

    fn name(vdd: f64, temp: f64) -> String {
        crate::characterize::threshold::corner_at(vdd, temp).unwrap().name
    }

    /// Sweeps of the buffer's two stages, with V_M and l that move with the corner
    fn sweeps() -> ThresholdFile {
        let record = |name: String, vdd: f64, temp: f64| CornerRecord {
            name,
            process: "tt".into(),
            vdd,
            temp,
            part: vec![PartRecord {
                output: "X".into(),
                related_pin: "A".into(),
                timing_sense: "positive_unate".into(),
                side: "none".into(),
                input_edge: "rise".into(),
                stage: ["a_27_47#", "X"]
                    .iter()
                    .map(|net| StageRecord {
                        net: net.to_string(),
                        input: "A".into(),
                        vm_v: 0.8 * vdd / 1.8 + 0.0002 * (temp - 25.0),
                        im_ua: 5.0,
                        ground_ua: 5.0,
                        l: (3.0 * (1.8 - vdd) - 0.012 * (temp - 25.0)).exp() - 1.0,
                    })
                    .collect(),
            }],
        };
        let mut corner = vec![record("tt_025C_1v80".into(), 1.8, 25.0)];
        corner.extend(CORNERS.iter().map(|&(vdd, temp)| record(name(vdd, temp), vdd, temp)));
        ThresholdFile {
            cell: "sky130_fd_sc_hd__buf_1".into(),
            pin: "A".into(),
            calibration: "tt_025C_1v80".into(),
            sweep_step_v: 0.001,
            corner,
        }
    }

    fn limits() -> Limits {
        Limits { percent: 5.0, picoseconds: 2.0 }
    }

    /// Runs on a 5 by 5 grid inside the buffer's tables, their rising delay the
    /// law plus an extra part that `extra` gives
    fn runs(extra: impl Fn(f64, f64, f64, f64) -> f64) -> Vec<FitRun> {
        let arc = buffer();
        let networks = networks();
        let sweeps = sweeps();
        let mut runs = Vec::new();
        for &(vdd, temp) in &CORNERS {
            let law = Law {
                networks: &networks,
                calibration: Point { vdd: 1.8, theta: 298.15 },
                target: Point { vdd, theta: temp + KELVIN },
                ramp_per_slew: 1.0 / 0.6,
            };
            let (thresholds, _) = thresholds_of(&sweeps, "s", &name(vdd, temp), &arc, &arc.edges[0]).unwrap();
            for slew in [0.02, 0.05, 0.1, 0.2, 0.35] {
                for load in [0.0012, 0.002, 0.004, 0.006, 0.009] {
                    let found = law.edge_at(&arc, &arc.edges[0], slew, load, &thresholds).unwrap();
                    runs.push(FitRun {
                        corner: name(vdd, temp),
                        vdd,
                        temp,
                        slew,
                        load,
                        cell_rise: found.delay + extra(slew, load, vdd, temp),
                        cell_fall: 0.0,
                        rise_transition: found.slew,
                        fall_transition: 0.0,
                    });
                }
            }
        }
        runs
    }

    fn fit(runs: &[FitRun], wider: bool) -> (Vec<FitEntry>, Vec<String>) {
        fit_with(runs, wider, &[])
    }

    /// The fit of the test buffer with one basis, no wider one, no delay terms, and K and D
    fn buffer_fit<'a>(
        networks: &'a Networks,
        sweeps: &'a ThresholdFile,
        limits: &'a Limits,
        basis: &'a Basis,
        knee_slews: &'a [f64],
    ) -> ArcFit<'a> {
        ArcFit {
            networks,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            ramp_per_slew: 1.0 / 0.6,
            sweeps,
            sweeps_file: "s",
            limits,
            basis,
            wider: None,
            delay_terms: &[],
            excess_terms: &CornerTerm::EXCESS,
            shift_terms: &CornerTerm::SHIFT,
            knee_slews,
        }
    }

    #[test]
    fn runs_beside_the_knee_reach_the_transition_table_alone() {
        let (networks, sweeps, limits) = (networks(), sweeps(), limits());
        let basis = Basis::new(false);
        let all = runs(|_, _, _, _| 0.0);
        for knee_slews in [vec![], vec![0.2], vec![0.05, 0.35]] {
            let fit = buffer_fit(&networks, &sweeps, &limits, &basis, &knee_slews);
            let (delays, slews) = fit_points(&fit, &buffer(), 0, &all).unwrap();
            let beside = all.iter().filter(|run| knee_slews.contains(&run.slew)).count();
            eprintln!("knee slews {knee_slews:?}: {} delay points and {} slew points of {} runs", delays.len(), slews.len(), all.len());
            assert_eq!(slews.len(), all.len());
            assert_eq!(delays.len(), all.len() - beside);
            assert_eq!(beside, 45 * knee_slews.len());
            assert!(delays.iter().all(|p| !knee_slews.contains(&p.slew) && p.excess == 0.0 && p.shift == 0.0));
            assert!(slews.iter().any(|p| p.excess != 0.0) && slews.iter().all(|p| p.shift != 0.0));
        }
    }

    /// Law of the test buffer at a supply and temperature
    fn buffer_law(networks: &Networks, vdd: f64, temp: f64) -> Law<'_> {
        Law {
            networks,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            target: Point { vdd, theta: temp + KELVIN },
            ramp_per_slew: 1.0 / 0.6,
        }
    }

    #[test]
    fn k_and_d_of_the_buffer_by_hand() {
        let (networks, sweeps, arc) = (networks(), sweeps(), buffer());
        let calibration = buffer_law(&networks, 1.8, 25.0);
        let at = |slew: f64| features_at(&calibration, &arc, 0, slew, 0.001, &sweeps, "s", "tt_025C_1v80").unwrap();

        // At the calibration corner the records come back and K vanishes. D at 0.1 ns reads
        // 0.1 / 1.2 and 0.12 ns at 1 fF: the first stage's slew is 36.296 ps and 42.667 ps,
        // the second stage's 54.074 ps and 55.600 ps, over ln 1.44 = 0.36464.
        let middle = at(0.1);
        eprintln!("at the calibration corner, 0.1 ns: {middle:?}");
        assert_eq!(middle.slew_excess, 0.0);
        assert!((middle.slew_shift - 0.0041847).abs() < 1e-6, "{middle:?}");

        // at either end of the index the span stops at the end: 10 to 12 ps reads 50.000 ps
        // and 50.111 ps, 333.3 to 400 ps reads 62.000 ps and 64.000 ps, each over ln 1.2
        let (fastest, slowest) = (at(0.01), at(0.4));
        eprintln!("  at 0.01 ns, D of the slew {:.7} ns; at 0.4 ns, {:.7} ns", fastest.slew_shift, slowest.slew_shift);
        assert!((fastest.slew_shift - 0.00060942).abs() < 1e-7, "{fastest:?}");
        assert!((slowest.slew_shift - 0.010970).abs() < 1e-5, "{slowest:?}");

        // K at a fit corner is the calibration rise over the fastest slew less the law's rise
        let target = buffer_law(&networks, 1.55, -45.0);
        let corner = name(1.55, -45.0);
        let law = |law: &Law, slew: f64, on: &str| law.arc_edge_at(&arc, 0, slew, 0.001, &sweeps, "s", on).unwrap();
        let (rise, rise_cal) = (
            law(&target, 0.4, &corner).slew - law(&target, 0.01, &corner).slew,
            law(&calibration, 0.4, "tt_025C_1v80").slew - law(&calibration, 0.01, "tt_025C_1v80").slew,
        );
        let found = features_at(&target, &arc, 0, 0.4, 0.001, &sweeps, "s", &corner).unwrap();
        eprintln!("  at {corner}, 0.4 ns: the law rises {:.4} ps and the calibration {:.4} ps, K {:.4} ps", rise * 1e3, rise_cal * 1e3, found.slew_excess * 1e3);
        assert!(rise != rise_cal);
        assert!((found.slew_excess - (rise_cal - rise)).abs() < 1e-15, "{found:?}");
        assert_eq!(found.slew_shift, slowest.slew_shift);

        eprintln!("check an index of one slew leaves D no span and fails");
        let mut single = arc.clone();
        single.index_1 = vec![0.1];
        let error = features_at(&calibration, &single, 0, 0.1, 0.001, &sweeps, "s", "tt_025C_1v80").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("leaves no span for D"), "{error}");
    }

    fn fit_with(runs: &[FitRun], wider: bool, delay_terms: &[CornerTerm]) -> (Vec<FitEntry>, Vec<String>) {
        let networks = networks();
        let sweeps = sweeps();
        let limits = limits();
        let (basis, cubic) = (Basis::new(false), Basis::new(true));
        let fit = ArcFit {
            networks: &networks,
            calibration: Point { vdd: 1.8, theta: 298.15 },
            ramp_per_slew: 1.0 / 0.6,
            sweeps: &sweeps,
            sweeps_file: "s",
            limits: &limits,
            basis: &basis,
            wider: wider.then_some(&cubic),
            delay_terms,
            excess_terms: &[],
            shift_terms: &[],
            knee_slews: &[],
        };
        fit_arc(&fit, &buffer(), runs).unwrap()
    }

    #[test]
    fn runs_on_the_law_give_a_zero_residual() {
        eprintln!("runs that equal the law leave nothing for the residual");
        let (entries, misses) = fit(&runs(|_, _, _, _| 0.0), true);
        assert!(misses.is_empty(), "{misses:?}");
        assert_eq!(entries.len(), 2);
        for entry in &entries {
            assert_eq!(entry.residual.basis.size(), 42, "{}", entry.label());
            assert!(entry.residual.coefficients.iter().all(|c| c.abs() < 1e-9), "{}", entry.label());
        }
        assert_eq!((entries[0].table.as_str(), entries[1].table.as_str()), ("cell_rise", "rise_transition"));
    }

    #[test]
    fn a_part_in_the_basis_comes_back_at_a_target() {
        eprintln!("an extra delay of 8 ps * S/ns * v, off the fit corners at 1.60 V and 0.1 ns");
        let (entries, misses) = fit(&runs(|slew, _, vdd, _| 0.008 * slew * (vdd - 1.8) / 0.2), false);
        assert!(misses.is_empty(), "{misses:?}");
        let arc = buffer();
        let value = residual_at(&entries, &arc, &arc.edges[0], "cell_rise", 0.1, 0.003, 1.6, 25.0, 0.4, (0.0, 0.0)).unwrap();
        let hand = 0.008 * 0.1 * (1.6 - 1.8) / 0.2;
        eprintln!("  residual {:.6} ps against {:.6} ps by hand", value * 1e3, hand * 1e3);
        assert!((value - hand).abs() < 1e-9);
        let error = residual_at(&entries, &arc, &arc.edges[0], "cell_fall", 0.1, 0.003, 1.6, 25.0, 0.4, (0.0, 0.0)).unwrap_err();
        assert!(error.contains("no residual") && error.contains("cell_fall"), "{error}");
    }

    #[test]
    fn cubic_terms_only_where_the_quadratic_basis_misses() {
        eprintln!("a cubic slew part beyond the quadratic basis takes the wider basis on its table alone");
        let extra = |slew: f64, _: f64, vdd: f64, _: f64| 0.8 * (slew - 0.15).powi(3) * (vdd - 1.8) / 0.2 * 40.0;
        let (entries, misses) = fit(&runs(extra), false);
        eprintln!("  quadratic basis alone: {} fits miss", misses.len());
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].contains("cell_rise"), "{}", misses[0]);
        let (entries_wide, misses_wide) = fit(&runs(extra), true);
        assert!(misses_wide.is_empty(), "{misses_wide:?}");
        let size = |entries: &[FitEntry], table: &str| {
            entries.iter().find(|e| e.table == table).unwrap().residual.basis.size()
        };
        assert_eq!((size(&entries, "cell_rise"), size(&entries_wide, "cell_rise")), (42, 63));
        assert_eq!(size(&entries_wide, "rise_transition"), 42);
    }

    #[test]
    fn delay_tables_alone_take_the_delay_terms() {
        eprintln!("an extra delay of 3 ps * S/ns * l^2 comes back through the delay basis");
        let extra = |slew: f64, _: f64, vdd: f64, temp: f64| {
            let l = (3.0 * (1.8 - vdd) - 0.012 * (temp - 25.0)).exp() - 1.0;
            0.003 * slew * l * l
        };
        let (entries, misses) = fit_with(&runs(extra), true, &CornerTerm::DELAY);
        assert!(misses.is_empty(), "{misses:?}");
        let basis = |table: &str| entries.iter().find(|e| e.table == table).unwrap().residual.basis.clone();
        assert_eq!(basis("cell_rise").psi.last(), Some(&CornerTerm::Current2));
        assert_eq!((basis("cell_rise").size(), basis("rise_transition").size()), (48, 42));

        // off the fit corners at 1.62 V and 95 C
        let arc = buffer();
        let l = (3.0f64 * (1.8 - 1.62) - 0.012 * (95.0 - 25.0)).exp() - 1.0;
        let value = residual_at(&entries, &arc, &arc.edges[0], "cell_rise", 0.3, 0.005, 1.62, 95.0, l, (0.0, 0.0)).unwrap();
        let hand = 0.003 * 0.3 * l * l;
        eprintln!("  residual {:.6} ps against {:.6} ps by hand", value * 1e3, hand * 1e3);
        assert!((value - hand).abs() < 1e-9);

        // the common basis alone cannot follow l^2 over the fit corners
        let (entries, _) = fit(&runs(extra), true);
        let value = residual_at(&entries, &arc, &arc.edges[0], "cell_rise", 0.3, 0.005, 1.62, 95.0, l, (0.0, 0.0)).unwrap();
        eprintln!("  without l^2: {:.6} ps", value * 1e3);
        assert!((value - hand).abs() > 1e-6);
    }

    #[test]
    fn garbled_runs_fail() {
        eprintln!("a run at a corner without sweeps and a table name off the list fail");
        let mut bad = runs(|_, _, _, _| 0.0);
        bad[3].corner = "tt_099C_1v99".into();
        let networks = networks();
        let sweeps = sweeps();
        let limits = limits();
        let basis = Basis::new(false);
        let fit = buffer_fit(&networks, &sweeps, &limits, &basis, &[]);
        let error = fit_arc(&fit, &buffer(), &bad).unwrap_err();
        assert!(error.contains("no sweep at tt_099C_1v99"), "{error}");
        assert!(bad[0].value("cell_middle").is_err());
        let _ = StageThreshold { calibration: 0.0, target: 0.0 };
    }
}
