// Scaled tables against direct simulation

use std::path::Path;

use crate::characterize::arcs::{self, Sense};
use crate::characterize::bench::{Bench, Stimulus};
use crate::characterize::cell::{CellView, TABLES};
use crate::characterize::header::{Corner, KitHeader};
use crate::characterize::netlist::Subckt;
use crate::liberty::{Group, Table};
use crate::spice::{Cache, Edge};

/// Error bound of an arc entry, from the locked limits
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub percent: f64,
    pub picoseconds: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        Limits::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Limits, String> {
        let table: toml::Table = toml::from_str(text).map_err(|e| format!("{file}: {}", e.to_string().trim_end()))?;
        let limits =
            table.get("limits").and_then(|l| l.as_table()).ok_or_else(|| format!("{file}: no [limits] table"))?;
        let number = |key: &str| match limits.get(key) {
            Some(toml::Value::Float(v)) if v.is_finite() && *v > 0.0 => Ok(*v),
            Some(toml::Value::Integer(v)) if *v > 0 => Ok(*v as f64),
            _ => Err(format!("{file}: limits.{key} is not a positive number")),
        };
        Ok(Limits { percent: number("arc_error_pct")?, picoseconds: number("arc_error_ps")? })
    }
}

/// One table entry, scaled and simulated (ns)
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub scaled: f64,
    pub simulated: f64,
}

impl Comparison {
    pub fn error_ps(&self) -> f64 {
        (self.scaled - self.simulated) * 1e3
    }

    /// Error over the size of the simulated figure
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.scaled - self.simulated) / self.simulated.abs()
    }

    /// Within the percentage or the picoseconds of the limits, whichever is larger
    pub fn holds(&self, limits: &Limits) -> bool {
        self.error_pct().abs() <= limits.percent || self.error_ps().abs() <= limits.picoseconds
    }

    /// Error as a multiple of the larger of the two bounds, so an entry holds up to 1.
    /// A simulated zero takes the picosecond bound alone.
    pub fn times_bound(&self, limits: &Limits) -> f64 {
        let picoseconds = self.error_ps().abs() / limits.picoseconds;
        let percent = if self.simulated != 0.0 {
            self.error_pct().abs() / limits.percent
        } else if self.scaled == self.simulated {
            0.0
        } else {
            f64::INFINITY
        };
        picoseconds.min(percent)
    }
}

/// Smallest and largest slew and load, and the middle of both axes
pub fn points(rows: usize, columns: usize) -> Vec<(usize, usize)> {
    let mut chosen = Vec::new();
    for point in [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows / 2, columns / 2)] {
        if !chosen.contains(&point) {
            chosen.push(point);
        }
    }
    chosen
}

/// Entry of the largest relative error; the first of a tie. An entry whose
/// relative error is not finite fails, naming the entry, because it cannot be
/// ranked against the others.
pub fn worst(comparisons: &[Comparison]) -> Result<Option<&Comparison>, String> {
    if let Some(c) = comparisons.iter().find(|c| !c.error_pct().is_finite()) {
        return Err(format!(
            "{} {} at {} ns and {} pF: scaled {:e} ns against {:e} ns simulated has no finite relative error",
            c.arc, c.table, c.slew, c.load, c.scaled, c.simulated
        ));
    }
    let mut found: Option<&Comparison> = None;
    for comparison in comparisons {
        if found.is_none_or(|f| comparison.error_pct().abs() > f.error_pct().abs()) {
            found = Some(comparison);
        }
    }
    Ok(found)
}

/// Entry furthest outside the bound, or nearest to it when all hold; the first
/// of a tie. An entry whose scaled or simulated figure is not finite fails.
pub fn worst_against<'a>(comparisons: &'a [Comparison], limits: &Limits) -> Result<Option<&'a Comparison>, String> {
    if let Some(c) = comparisons.iter().find(|c| !(c.scaled.is_finite() && c.simulated.is_finite())) {
        return Err(format!(
            "{} {} at {} ns and {} pF: scaled {:e} ns against {:e} ns simulated is not a finite pair",
            c.arc, c.table, c.slew, c.load, c.scaled, c.simulated
        ));
    }
    let mut found: Option<&Comparison> = None;
    for comparison in comparisons {
        if found.is_none_or(|f| comparison.times_bound(limits) > f.times_bound(limits)) {
            found = Some(comparison);
        }
    }
    Ok(found)
}

/// Markdown table of the comparisons
pub fn report(corner: &str, comparisons: &[Comparison], limits: &Limits) -> String {
    let mut lines = vec![
        format!("| arc | table | corner | slew (ns) | load (pF) | scaled (ps) | ngspice (ps) | error (%) | error (ps) | within {} % or {} ps |", limits.percent, limits.picoseconds),
        "|---|---|---|---|---|---|---|---|---|---|".to_string(),
    ];
    for c in comparisons {
        lines.push(format!(
            "| {} | {} | {corner} | {} | {} | {:.2} | {:.2} | {:+.2} | {:+.2} | {} |",
            c.arc,
            c.table,
            c.slew,
            c.load,
            c.scaled * 1e3,
            c.simulated * 1e3,
            c.error_pct(),
            c.error_ps(),
            if c.holds(limits) { "yes" } else { "no" }
        ));
    }
    lines.join("\n")
}

/// Simulate the extracted netlist at the library's corner on a few entries of every arc
pub fn simulate(
    library: &Group,
    file: &str,
    netlist: &Path,
    corner: &Corner,
    cache: &Path,
) -> Result<Vec<Comparison>, String> {
    let header = KitHeader::read(library, file)?;
    let cell_group = library.groups("cell").next().ok_or_else(|| format!("{file}: no cell"))?;
    let cell = cell_group.name().unwrap_or_default().to_string();
    let view = CellView::read(library, &cell, file)?;
    let arcs = view.arcs()?;
    let subckt = Subckt::read(netlist, &cell).map_err(|e| e.to_string())?;
    let outputs: Vec<String> = view.outputs.iter().map(|(o, _)| o.clone()).collect();
    let cache = Cache::open(cache).map_err(|e| format!("{}: {e}", cache.display()))?;
    let mut bench =
        Bench::new(&cell, netlist, &subckt.ports, &view.inputs, &outputs, corner, &header.thresholds, cache)?;

    let mut comparisons = Vec::new();
    for pin in cell_group.groups("pin") {
        let output = pin.name().unwrap_or_default().to_string();
        for timing in pin.groups("timing") {
            let related = timing.attr_str("related_pin").unwrap_or_default();
            let sense = timing.attr_str("timing_sense").unwrap_or_default();
            let arc = arcs
                .iter()
                .find(|a| a.output == output && a.related_pin == related && a.timing_sense == sense)
                .ok_or_else(|| {
                format!("{file}:{}: no arc {related} -> {output} ({sense}) in the functions", timing.line)
            })?;
            let tables: Vec<Table> = TABLES
                .iter()
                .map(|name| {
                    let group =
                        timing.groups(name).next().ok_or_else(|| format!("{file}:{}: no {name}", timing.line))?;
                    Table::from_group(group, file).map_err(|e| e.to_string())
                })
                .collect::<Result<_, _>>()?;
            let name = format!("{related} -> {output} ({sense})");

            // load every output alike, as the characteriser does
            for (i, j) in points(tables[0].index_1.len(), tables[0].index_2.len()) {
                let (slew, load) = (tables[0].index_1[i], tables[0].index_2[j]);
                let loads: Vec<(String, f64)> = outputs.iter().map(|o| (o.clone(), load)).collect();

                // run both edges of every side state
                let mut candidates = vec![Vec::new(); TABLES.len()];
                for state in &arc.side_states {
                    let mut run = |edge: Edge| {
                        let nodes = subckt.stage_nets(&related, &output, &state.values, edge)?;
                        let stimulus = Stimulus {
                            pin: related.clone(),
                            edge,
                            slew,
                            loads: loads.clone(),
                            state: state.values.clone(),
                            nodes: nodes.clone(),
                            charge: false,
                        };
                        bench.transient(&stimulus).map(|t| t.output().clone())
                    };
                    let (rising, falling) = (run(Edge::Rise)?, run(Edge::Fall)?);
                    let (output_rise, output_fall) = match state.sense {
                        Sense::Positive => (rising, falling),
                        Sense::Negative => (falling, rising),
                    };
                    candidates[0].push(output_rise.delay);
                    candidates[1].push(output_fall.delay);
                    candidates[2].push(output_rise.slew);
                    candidates[3].push(output_fall.slew);
                }

                // take each table's slowest state, as the characteriser does
                for (t, values) in candidates.iter().enumerate() {
                    let slowest = arcs::slowest(values).map_err(|e| format!("{file}: {name}: {e}"))?;
                    comparisons.push(Comparison {
                        arc: name.clone(),
                        table: TABLES[t].to_string(),
                        slew,
                        load,
                        scaled: tables[t].values[i][j],
                        simulated: values[slowest],
                    });
                }
            }
        }
    }
    eprintln!("{cell} at {}: {} transients run, {} from the cache", corner.name, bench.transients, bench.cached);
    Ok(comparisons)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(scaled: f64, simulated: f64) -> Comparison {
        Comparison { arc: "A -> Y".into(), table: "cell_rise".into(), slew: 0.01, load: 0.0005, scaled, simulated }
    }

    const LIMITS: Limits = Limits { percent: 5.0, picoseconds: 2.0 };

    #[test]
    fn errors_against_hand() {
        eprintln!("check error figures against a hand calculation");

        // 0.0525 ns against 0.05 ns is 2.5 ps and 5 %
        let c = comparison(0.0525, 0.05);
        assert!((c.error_ps() - 2.5).abs() < 1e-9);
        assert!((c.error_pct() - 5.0).abs() < 1e-9);

        // a negative delay is measured against its size
        let c = comparison(-0.021, -0.02);
        assert!((c.error_pct() + 5.0).abs() < 1e-9, "{}", c.error_pct());
    }

    #[test]
    fn holds_just_inside_and_past_each_limit() {
        eprintln!("check the 5 % or 2 ps rule on both sides of each limit");

        // 5 % of 0.1 ns is 5 ps, above the 2 ps floor
        assert!(comparison(0.105, 0.1).holds(&LIMITS));
        assert!(!comparison(0.10501, 0.1).holds(&LIMITS));

        // 2 ps on a 10 ps entry is 20 %, which the floor still admits
        assert!(comparison(0.012, 0.01).holds(&LIMITS));
        assert!(!comparison(0.01201, 0.01).holds(&LIMITS));
    }

    #[test]
    fn worst_in_both_orders() {
        eprintln!("check the worst entry is found in either order");
        let small = comparison(0.101, 0.1);
        let large = comparison(0.09, 0.1);
        assert_eq!(worst(&[small.clone(), large.clone()]), Ok(Some(&large)));
        assert_eq!(worst(&[large.clone(), small.clone()]), Ok(Some(&large)));
        assert_eq!(worst(&[]), Ok(None));

        // equal sizes keep the first
        let large = comparison(0.375, 0.5);
        let other = comparison(0.625, 0.5);
        assert_eq!(worst(&[large.clone(), other.clone()]), Ok(Some(&large)));
        assert_eq!(worst(&[other.clone(), large]), Ok(Some(&other)));
    }

    #[test]
    fn holds_on_both_sides_of_the_simulated_figure() {
        eprintln!("check the 5 % or 2 ps rule above and below the simulated figure");
        let cases = [
            // 5 % of 0.1 ns is 5 ps
            (0.1049999, 0.1, true),
            (0.10501, 0.1, false),
            (0.0950001, 0.1, true),
            (0.09499, 0.1, false),
            // 2 ps of 0.01 ns is 20 %
            (0.0119999, 0.01, true),
            (0.01201, 0.01, false),
            (0.0080001, 0.01, true),
            (0.00799, 0.01, false),
            // a negative delay, measured against its size
            (-0.0104999, -0.01, true),
            (-0.01201, -0.01, false),
            (-0.00799, -0.01, false),
            // a simulated zero holds on the picoseconds alone
            (0.0019999, 0.0, true),
            (-0.00201, 0.0, false),
            (0.0, 0.0, true),
        ];
        for (scaled, simulated, holds) in cases {
            let c = comparison(scaled, simulated);
            let times = c.times_bound(&LIMITS);
            eprintln!("  {scaled} against {simulated}: {times:.4} times the bound");
            assert_eq!(c.holds(&LIMITS), holds, "{scaled} against {simulated}");
            assert_eq!(times <= 1.0, holds, "{scaled} against {simulated}: {times}");
        }
    }

    #[test]
    fn worst_against_the_bound_in_both_orders() {
        eprintln!("check the entry furthest outside the bound is found in either order");

        // 8 % of 0.1 ns (1.6 times) outranks 40 % of 0.01 ns (2 ps over a 4 ps error, 2 times)
        let relative = comparison(0.108, 0.1);
        let absolute = comparison(0.014, 0.01);
        assert_eq!(worst_against(&[relative.clone(), absolute.clone()], &LIMITS), Ok(Some(&absolute)));
        assert_eq!(worst_against(&[absolute.clone(), relative.clone()], &LIMITS), Ok(Some(&absolute)));

        // below the bound the nearer one is named, and the simulated zero counts on picoseconds
        let near = comparison(0.0, 0.0019);
        let far = comparison(0.1004, 0.1);
        assert_eq!(worst_against(&[near.clone(), far.clone()], &LIMITS), Ok(Some(&near)));
        assert_eq!(worst_against(&[far.clone(), near.clone()], &LIMITS), Ok(Some(&near)));
        let zero = comparison(0.003, 0.0);
        assert_eq!(worst_against(&[zero.clone(), relative.clone()], &LIMITS), Ok(Some(&relative)));
        assert_eq!(worst_against(&[relative.clone(), zero.clone()], &LIMITS), Ok(Some(&relative)));
        assert_eq!(worst_against(&[], &LIMITS), Ok(None));

        // a figure that is not finite fails wherever it stands
        for broken in [comparison(f64::NAN, 0.1), comparison(0.1, f64::INFINITY)] {
            for list in [[broken.clone(), relative.clone()], [relative.clone(), broken.clone()]] {
                let error = worst_against(&list, &LIMITS).unwrap_err();
                assert!(error.contains("A -> Y cell_rise"), "{error}");
            }
        }
    }

    #[test]
    fn non_finite_error_fails_in_any_position() {
        eprintln!("check an entry without a finite relative error fails first and last");
        let small = comparison(0.101, 0.1);
        let large = comparison(0.09, 0.1);
        for broken in [comparison(0.0, 0.0), comparison(0.01, 0.0)] {
            eprintln!("  {} % error", broken.error_pct());
            for list in [[broken.clone(), small.clone(), large.clone()], [small.clone(), large.clone(), broken.clone()]] {
                let error = worst(&list).unwrap_err();
                assert!(error.contains("A -> Y cell_rise at 0.01 ns and 0.0005 pF"), "{error}");
            }
        }
    }

    #[test]
    fn points_cover_corners_and_middle() {
        eprintln!("check the measured points");
        assert_eq!(points(15, 10), [(0, 0), (0, 9), (14, 0), (14, 9), (7, 5)]);
        assert_eq!(points(1, 1), [(0, 0)]);
        assert_eq!(points(2, 2), [(0, 0), (0, 1), (1, 0), (1, 1)]);
    }

    #[test]
    fn limits_read_and_fail() {
        eprintln!("check the limits table is read and a garbled one fails");
        let limits = Limits::parse("[limits]\narc_error_pct = 5\narc_error_ps = 2.5\n", "l.toml").unwrap();
        assert_eq!(limits, Limits { percent: 5.0, picoseconds: 2.5 });
        for broken in
            ["[limits]\narc_error_pct = 5\n", "[limits]\narc_error_pct = \"5\"\narc_error_ps = 2\n", "limits = ["]
        {
            let error = Limits::parse(broken, "l.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("l.toml"), "{error}");
        }
    }
}
