// Index grids and their refinement

use std::collections::BTreeMap;
use std::fmt;

/// Most points an axis holds, ends included. It is set from run time, not from the bound: scaled
/// from local runs, the CI sample step on two cores stays within about 750 s (700 s to 724 s) even
/// if the five single-stage jobs ran to the cap on both axes. Those jobs met the bound with at
/// most 18 points in local runs capped at 19, 23 and 27.
pub const MAX_POINTS: usize = 24;

/// Midpoint bound: 1.5 % or 0.5 ps (in ns), whichever is larger
#[derive(Debug, Clone, Copy)]
pub struct Tolerance {
    pub relative: f64,
    pub absolute: f64,
}

pub const TOLERANCE: Tolerance = Tolerance { relative: 0.015, absolute: 0.0005 };

impl Tolerance {
    pub fn allows(&self, interpolated: f64, simulated: f64) -> bool {
        let error = (interpolated - simulated).abs();
        error <= (self.relative * simulated.abs()).max(self.absolute)
    }

    /// Error as a multiple of the bound at that point
    pub fn ratio(&self, interpolated: f64, simulated: f64) -> f64 {
        (interpolated - simulated).abs() / (self.relative * simulated.abs()).max(self.absolute)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct RefineError {
    pub table: String,
    pub axis: &'static str,
    pub interval: (f64, f64),
    pub message: String,
}

impl fmt::Display for RefineError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "table {} misses between {} = {} and {}: {}",
            self.table, self.axis, self.interval.0, self.interval.1, self.message
        )
    }
}

impl std::error::Error for RefineError {}

/// Geometric points from first to last
pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (count as f64 - 1.0));
    (0..count)
        .map(|i| if i + 1 == count { last } else { first * ratio.powi(i as i32) })
        .collect()
}

/// Points evenly spaced in ln(x) + x / knee: geometric well below the knee, where
/// a table bends in proportion to the index, and nearly even above it
pub fn knee_axis(first: f64, last: f64, count: usize, knee: f64) -> Vec<f64> {
    let warp = |x: f64| x.ln() + x / knee;
    let (low, high) = (warp(first), warp(last));
    let mut points = Vec::with_capacity(count);
    for i in 0..count {
        let target = low + (high - low) * i as f64 / (count as f64 - 1.0);
        if i == 0 {
            points.push(first);
            continue;
        }
        if i + 1 == count {
            points.push(last);
            continue;
        }

        // invert the warp by bisection, which is monotonic
        let (mut a, mut b) = (first, last);
        for _ in 0..100 {
            let middle = 0.5 * (a + b);
            if warp(middle) < target {
                a = middle;
            } else {
                b = middle;
            }
        }
        points.push(0.5 * (a + b));
    }
    points
}

/// Bilinear value of a cell from its four corners
fn bilinear(x: f64, y: f64, x0: f64, x1: f64, y0: f64, y1: f64, corners: [f64; 4]) -> f64 {
    let u = (x - x0) / (x1 - x0);
    let v = (y - y0) / (y1 - y0);
    let [f00, f01, f10, f11] = corners;
    f00 * (1.0 - u) * (1.0 - v) + f01 * (1.0 - u) * v + f10 * u * (1.0 - v) + f11 * u * v
}

pub struct Grid {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    /// values[table][i][j]
    pub values: Vec<Vec<Vec<f64>>>,
    pub points: usize,
    /// Worst middle of each axis that still misses with the axis full
    pub misses: Vec<RefineError>,
}

/// Points are keyed by their bit patterns so a repeated point is simulated once
type Memo = BTreeMap<(u64, u64), Vec<f64>>;

fn evaluate<F, E>(memo: &mut Memo, eval: &mut F, x: f64, y: f64, tables: usize) -> Result<Vec<f64>, E>
where
    F: FnMut(f64, f64) -> Result<Vec<f64>, E>,
{
    let key = (x.to_bits(), y.to_bits());
    if let Some(found) = memo.get(&key) {
        return Ok(found.clone());
    }
    let values = eval(x, y)?;
    assert_eq!(values.len(), tables, "evaluation returned the wrong number of tables");
    memo.insert(key, values.clone());
    Ok(values)
}

/// Worst miss of one interval: the ratio to the bound, the table, and where
#[derive(Debug, Clone, Copy, Default)]
struct Miss {
    ratio: f64,
    table: usize,
    at: (f64, f64),
    interpolated: f64,
    simulated: f64,
}

impl Miss {
    fn update(&mut self, ratio: f64, table: usize, at: (f64, f64), interpolated: f64, simulated: f64) {
        if ratio > self.ratio {
            *self = Miss { ratio, table, at, interpolated, simulated };
        }
    }
}

/// Add index points until every midpoint agrees with a simulation there.
///
/// Every cell is checked at its centre, where a lookup between index points lands.
/// A centre that misses counts against the axis along which the cell's own edges
/// bend more. A round adds one point to each axis, at the middle of its interval
/// with the largest miss, so points go only where the table bends most.
pub fn refine<F, E>(
    names: &[String],
    mut x: Vec<f64>,
    mut y: Vec<f64>,
    tolerance: Tolerance,
    mut eval: F,
) -> Result<Grid, E>
where
    F: FnMut(f64, f64) -> Result<Vec<f64>, E>,
{
    let tables = names.len();
    let mut memo = Memo::new();
    loop {
        // simulate the grid
        let mut values = vec![vec![vec![0.0; y.len()]; x.len()]; tables];
        for (i, &xi) in x.iter().enumerate() {
            for (j, &yj) in y.iter().enumerate() {
                let point = evaluate(&mut memo, &mut eval, xi, yj, tables)?;
                for t in 0..tables {
                    values[t][i][j] = point[t];
                }
            }
        }

        // check the centre of every cell, as a lookup between index points
        let mut miss_x = vec![Miss::default(); x.len() - 1];
        let mut miss_y = vec![Miss::default(); y.len() - 1];
        for i in 0..x.len() - 1 {
            for j in 0..y.len() - 1 {
                let (xm, ym) = (0.5 * (x[i] + x[i + 1]), 0.5 * (y[j] + y[j + 1]));
                let point = evaluate(&mut memo, &mut eval, xm, ym, tables)?;
                let mut centre = Miss::default();
                for t in 0..tables {
                    let corners = [values[t][i][j], values[t][i][j + 1], values[t][i + 1][j], values[t][i + 1][j + 1]];
                    let interpolated = bilinear(xm, ym, x[i], x[i + 1], y[j], y[j + 1], corners);
                    centre.update(tolerance.ratio(interpolated, point[t]), t, (xm, ym), interpolated, point[t]);
                }
                if centre.ratio <= 1.0 {
                    continue;
                }

                // blame the axis whose edges of this cell bend more
                let mut along_x = 0.0f64;
                let mut along_y = 0.0f64;
                for (edge_x, edge_y, j_edge, i_edge) in [(xm, y[j], j, i), (xm, y[j + 1], j + 1, i + 1)] {
                    let on_x = evaluate(&mut memo, &mut eval, edge_x, edge_y, tables)?;
                    let on_y = evaluate(&mut memo, &mut eval, x[i_edge], ym, tables)?;
                    for t in 0..tables {
                        let interpolated_x = 0.5 * (values[t][i][j_edge] + values[t][i + 1][j_edge]);
                        let interpolated_y = 0.5 * (values[t][i_edge][j] + values[t][i_edge][j + 1]);
                        along_x = along_x.max(tolerance.ratio(interpolated_x, on_x[t]));
                        along_y = along_y.max(tolerance.ratio(interpolated_y, on_y[t]));
                    }
                }
                if along_x >= along_y {
                    miss_x[i].update(centre.ratio, centre.table, centre.at, centre.interpolated, centre.simulated);
                } else {
                    miss_y[j].update(centre.ratio, centre.table, centre.at, centre.interpolated, centre.simulated);
                }
            }
        }

        let worst = |misses: &[Miss]| {
            misses
                .iter()
                .enumerate()
                .filter(|(_, m)| m.ratio > 1.0)
                .max_by(|a, b| a.1.ratio.total_cmp(&b.1.ratio))
                .map(|(k, m)| (k, *m))
        };
        let (worst_x, worst_y) = (worst(&miss_x), worst(&miss_y));
        // an axis at the cap takes no more points, and its worst miss is kept
        let mut misses = Vec::new();
        let mut added = false;
        for (axis, grid, found) in [("index_1", &mut x, worst_x), ("index_2", &mut y, worst_y)] {
            let Some((k, miss)) = found else { continue };
            if grid.len() >= MAX_POINTS {
                misses.push(RefineError {
                    table: names[miss.table].clone(),
                    axis,
                    interval: (grid[k], grid[k + 1]),
                    message: format!(
                        "bilinear interpolation gives {:.6} against {:.6} at ({:.6}, {:.6}), {:.2} times the bound of {} % or {} ps, with {} points, the most an axis holds",
                        miss.interpolated,
                        miss.simulated,
                        miss.at.0,
                        miss.at.1,
                        miss.ratio,
                        tolerance.relative * 100.0,
                        tolerance.absolute * 1000.0,
                        grid.len()
                    ),
                });
                continue;
            }

            // add the middle of the worst interval
            eprintln!(
                "  {} at ({:.5}, {:.6}): {:.6} against {:.6}, {axis} gains a point",
                names[miss.table], miss.at.0, miss.at.1, miss.interpolated, miss.simulated
            );
            grid.insert(k + 1, 0.5 * (grid[k] + grid[k + 1]));
            added = true;
        }
        if !added {
            return Ok(Grid { x, y, values, points: memo.len(), misses });
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names() -> Vec<String> {
        vec!["cell_fall".to_string()]
    }

    #[test]
    fn smooth_table_gains_no_point() {
        eprintln!("a bilinear table keeps its seven by seven grid");
        let x = geometric(0.01, 1.5, 7);
        let y = geometric(0.0005, 0.18, 7);
        let grid = refine::<_, String>(&names(), x.clone(), y.clone(), TOLERANCE, |s, c| {
            Ok(vec![0.02 + 0.3 * s + 4.0 * c + 2.0 * s * c])
        })
        .unwrap();
        assert_eq!(grid.x, x);
        assert_eq!(grid.y, y);
        assert!(grid.misses.is_empty());
    }

    #[test]
    fn added_points_stay() {
        eprintln!("a refined grid with the audit's points added keeps every point, the last interval included");
        let x = vec![0.01, 0.2, 0.75, 1.5];
        let y = vec![0.0005, 0.01, 0.18];
        let slews = crate::characterize::index_points::join_axis(&x, &[1.125, 0.105]);
        let loads = crate::characterize::index_points::join_axis(&y, &[0.095]);
        assert_eq!((slews.len(), loads.len()), (6, 4));
        let grid = refine::<_, String>(&names(), slews.clone(), loads.clone(), TOLERANCE, |s, c| {
            Ok(vec![0.02 + 0.3 * s + 4.0 * c + 2.0 * s * c])
        })
        .unwrap();
        assert_eq!((grid.x, grid.y), (slews, loads));
    }

    #[test]
    fn bilinear_off_centre_in_last_cell() {
        eprintln!("bilinear against values worked by hand, off the centre of the last cell");
        let x = [0.01, 0.5, 1.5];
        let y = [0.0005, 0.02, 0.18];
        let values = [[1.0, 4.0, 9.0], [2.0, 5.0, 3.0], [6.0, 8.0, 7.0]];
        // take the last cell's corners in the order refine passes them
        let (i, j) = (1, 1);
        let corners = [values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]];
        // corners 5, 3, 8 and 7, one quarter and three quarters along each axis
        for (xp, yp, expected) in [(0.75, 0.14, 4.4375), (1.25, 0.06, 6.9375)] {
            let found = bilinear(xp, yp, x[i], x[i + 1], y[j], y[j + 1], corners);
            eprintln!("  ({xp}, {yp}): {found} against {expected}");
            assert!((found - expected).abs() <= 1e-12, "({xp}, {yp}): {found} against {expected}");
        }
    }

    #[test]
    fn miss_keeps_the_larger_in_both_orders() {
        eprintln!("the worst of two unequal misses is kept whichever comes first");
        for order in [[1.5, 2.5], [2.5, 1.5]] {
            let mut miss = Miss::default();
            for (table, ratio) in order.into_iter().enumerate() {
                miss.update(ratio, table, (ratio, ratio), ratio, 0.0);
            }
            assert_eq!(miss.ratio, 2.5, "{order:?}");
            assert_eq!(miss.at, (2.5, 2.5), "{order:?}");
        }
    }

    /// Two kinks at the middles of intervals 2 to 3 and 7 to 8 of an axis, with
    /// midpoint errors of first / 2 and second / 2 against values near 15 to 20
    fn two_kinks(at: f64, first: f64, second: f64) -> f64 {
        10.0 + first * (at - 2.5).abs() + second * (at - 7.5).abs()
    }

    #[test]
    fn larger_miss_gains_the_point_in_both_orders() {
        // one point short of the cap, so a single point is added and the other miss is kept
        let axis: Vec<f64> = (0..MAX_POINTS - 1).map(|k| k as f64).collect();
        let short = vec![0.0, 1.0];
        for (first, second, gained, kept) in [(1.0, 2.0, 7.5, (2.0, 3.0)), (2.0, 1.0, 2.5, (7.0, 8.0))] {
            for along_slew in [true, false] {
                eprintln!("kinks of {first} and {second}, along slew {along_slew}");
                let (x, y) = if along_slew { (axis.clone(), short.clone()) } else { (short.clone(), axis.clone()) };
                let grid = refine::<_, String>(&names(), x, y, TOLERANCE, |s, c| {
                    Ok(vec![two_kinks(if along_slew { s } else { c }, first, second)])
                })
                .unwrap();
                let (refined, other, name) = if along_slew { (&grid.x, &grid.y, "index_1") } else { (&grid.y, &grid.x, "index_2") };
                assert_eq!(other, &short);
                assert_eq!(refined.len(), MAX_POINTS);
                assert!(refined.contains(&gained), "{refined:?}");
                assert_eq!(grid.misses.len(), 1);
                assert_eq!((grid.misses[0].axis, grid.misses[0].interval), (name, kept), "{}", grid.misses[0]);
            }
        }
    }

    #[test]
    fn load_curved_table_gains_load_points_only() {
        eprintln!("a quadratic load dependence adds load points only");
        let x = geometric(0.01, 1.5, 7);
        let y = geometric(0.0005, 0.18, 7);
        let table = |s: f64, c: f64| 0.02 + 0.3 * s + 4.0 * c * c;
        let grid = refine::<_, String>(&names(), x.clone(), y.clone(), TOLERANCE, |s, c| Ok(vec![table(s, c)])).unwrap();
        assert_eq!(grid.x, x);
        assert!(grid.y.len() > y.len(), "{:?}", grid.y);
        assert!(grid.misses.is_empty());
        for j in 0..grid.y.len() - 1 {
            let ym = 0.5 * (grid.y[j] + grid.y[j + 1]);
            let interpolated = 0.5 * (grid.values[0][0][j] + grid.values[0][0][j + 1]);
            assert!(TOLERANCE.allows(interpolated, table(grid.x[0], ym)));
        }
    }

    #[test]
    fn curved_table_gains_points() {
        eprintln!("a quadratic slew dependence adds slew points only");
        let x = geometric(0.01, 1.5, 7);
        let y = geometric(0.0005, 0.18, 7);
        let grid = refine::<_, String>(&names(), x.clone(), y.clone(), TOLERANCE, |s, c| Ok(vec![0.02 + 0.3 * s * s + 4.0 * c]))
            .unwrap();
        assert!(grid.x.len() > x.len());
        assert_eq!(grid.y, y);
        for i in 0..grid.x.len() - 1 {
            let xm = 0.5 * (grid.x[i] + grid.x[i + 1]);
            let interpolated = 0.5 * (grid.values[0][i][0] + grid.values[0][i + 1][0]);
            assert!(TOLERANCE.allows(interpolated, 0.02 + 0.3 * xm * xm + 4.0 * grid.y[0]));
        }
    }

    /// Delay that changes sign sharply inside the last slew interval
    fn sign_change(s: f64, rising: bool) -> f64 {
        let step = ((s - 1.2) / 0.002).tanh() * 0.05;
        if rising {
            step
        } else {
            -step
        }
    }

    #[test]
    fn sign_change_in_last_interval_stops_at_cap_naming_table() {
        for rising in [true, false] {
            eprintln!("sign change in the last interval, rising {rising}");
            let x = geometric(0.01, 1.5, 7);
            let y = geometric(0.0005, 0.18, 7);
            let names = vec!["three_state_disable".to_string()];
            let result = refine::<_, String>(&names, x, y, TOLERANCE, |s, _| Ok(vec![sign_change(s, rising)]));
            match result {
                Ok(grid) if !grid.misses.is_empty() => {
                    assert_eq!(grid.x.len(), MAX_POINTS);
                    assert_eq!(grid.misses.len(), 1);
                    let error = &grid.misses[0];
                    assert_eq!(error.table, "three_state_disable");
                    assert_eq!(error.axis, "index_1");
                    // the miss lies inside the last interval of the starting grid
                    assert!(error.interval.0 > 0.6507 && error.interval.1 <= 1.5, "{error}");
                    assert!(error.to_string().contains("three_state_disable"));
                }
                Err(error) => panic!("refinement failed: {error}"),
                Ok(grid) => panic!("refinement met the bound with {} points", grid.x.len()),
            }
        }
    }

    #[test]
    fn cap_counts_the_points_of_each_axis() {
        eprintln!("a table that bends too sharply on both axes stops with {MAX_POINTS} points on each, ends included");
        let x = geometric(0.01, 1.5, 7);
        let y = geometric(0.0005, 0.18, 7);
        let step = |at: f64, edge: f64| if at < edge { -0.05 } else { 0.05 };
        let steps = |s: f64, c: f64| 1.0 + step(s, 0.7071) + step(c, 0.0901);
        let grid = refine::<_, String>(&names(), x, y, TOLERANCE, |s, c| Ok(vec![steps(s, c)])).unwrap();
        assert_eq!((grid.x.len(), grid.y.len()), (MAX_POINTS, MAX_POINTS));
        assert_eq!((grid.x[0], grid.x[MAX_POINTS - 1]), (0.01, 1.5));
        let axes: Vec<&str> = grid.misses.iter().map(|m| m.axis).collect();
        assert_eq!(axes, ["index_1", "index_2"]);
        for miss in &grid.misses {
            eprintln!("  {miss}");
            assert!(miss.to_string().contains(&format!("with {MAX_POINTS} points, the most an axis holds")));
        }
    }

    #[test]
    fn simulation_error_stops_refinement() {
        eprintln!("a failed point is an error, never a value");
        let x = geometric(0.01, 1.5, 3);
        let y = geometric(0.0005, 0.18, 3);
        let result = refine(&names(), x, y, TOLERANCE, |s, _| if s > 1.0 { Err("no crossing".to_string()) } else { Ok(vec![s]) });
        assert!(matches!(result, Err(message) if message == "no crossing"));
    }

    #[test]
    fn tolerance_limits() {
        eprintln!("tolerance just inside and just past each bound");
        // relative bound above 33.3 ps
        assert!(TOLERANCE.allows(0.1 * 1.0149, 0.1));
        assert!(!TOLERANCE.allows(0.1 * 1.0151, 0.1));
        // absolute bound below it
        assert!(TOLERANCE.allows(0.01 + 0.000499, 0.01));
        assert!(!TOLERANCE.allows(0.01 + 0.000501, 0.01));
        assert!(!TOLERANCE.allows(0.01 - 0.000501, 0.01));
    }

    #[test]
    fn geometric_ends_exactly() {
        let points = geometric(0.01, 1.5, 7);
        assert_eq!(points.len(), 7);
        assert_eq!(points[0], 0.01);
        assert_eq!(points[6], 1.5);
        assert!(points.windows(2).all(|w| w[1] > w[0]));
    }
}
