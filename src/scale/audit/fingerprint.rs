// Hash of an arc's values on a grid of a hundredth of their bound
//
// A verdict holds for the values that the audit judged. CI scales the tables
// again and must find the same values, but ngspice and the fits give results
// that differ in the last bits from one processor to another (libm picks its
// code by the processor's features), so a hash of the values as written would
// break on another machine. Each value is therefore placed on a grid whose step
// is STEP times its own bound, max(percent of the value, picoseconds), and the
// hash covers the grid cell of every value. The audit shifts the grid by the
// offset that keeps every value farthest from a grid line and records that
// least distance, the margin. A value that moves less than the margin keeps its
// cell, and one that moves a whole step always leaves it.

use crate::characterize::cell::TABLES;
use crate::liberty::Table;
use crate::scale::measure::Limits;

/// Grid step, as a share of each value's bound
pub const STEP: f64 = 1e-2;
/// Offsets tried, evenly spread over one grid step
pub const OFFSETS: u32 = 256;

#[derive(Debug, Clone, PartialEq)]
pub struct Fingerprint {
    /// blake3 of the grid cells, see hash_at
    pub hash: String,
    /// Shift of the grid, in grid steps, from 0 up to but not including 1
    pub offset: f64,
    /// Least distance of any value from a grid line, in grid steps, at most 0.5
    pub margin: f64,
}

/// Position of a value (ns) on the grid, in steps. Below the knee, where 2 ps is
/// the larger bound, the position is linear in the value; above it logarithmic.
/// The map is odd and continuous, and its slope is 1 / (STEP * bound) everywhere.
pub fn position(value: f64, limits: &Limits) -> f64 {
    let floor = limits.picoseconds * 1e-3;
    let share = limits.percent / 100.0;
    let knee = floor / share;
    let magnitude = value.abs();
    let steps = if magnitude <= knee { magnitude / floor } else { (1.0 + (magnitude / knee).ln()) / share };
    value.signum() * steps / STEP
}

fn check(tables: &[Table], limits: &Limits) -> Result<(), String> {
    if tables.len() != TABLES.len() {
        return Err(format!("the hash needs the {} tables {TABLES:?}, and {} were given", TABLES.len(), tables.len()));
    }
    let positive = |x: f64| x.is_finite() && x > 0.0;
    if !positive(limits.percent) || !positive(limits.picoseconds) {
        return Err(format!("the bound {} % or {} ps is not positive", limits.percent, limits.picoseconds));
    }
    for (name, table) in TABLES.iter().zip(tables) {
        if table.values.is_empty() || table.values.iter().any(|row| row.is_empty()) {
            return Err(format!("{name} has an empty row or no values"));
        }
        for (i, row) in table.values.iter().enumerate() {
            if let Some((j, value)) = row.iter().enumerate().find(|(_, v)| !v.is_finite()) {
                return Err(format!("{name} row {} entry {} is {value}, not a finite number", i + 1, j + 1));
            }
        }
    }
    Ok(())
}

/// blake3 of the grid cells of the values of an arc's four tables in the order of
/// TABLES, with the grid shifted by offset steps. Each table gives its name, then
/// one line per row with the cells as integers joined by commas.
pub fn hash_at(tables: &[Table], limits: &Limits, offset: f64) -> Result<String, String> {
    check(tables, limits)?;
    if !(0.0..1.0).contains(&offset) {
        return Err(format!("the grid offset {offset} is not from 0 up to 1"));
    }
    let mut hasher = blake3::Hasher::new();
    for (name, table) in TABLES.iter().zip(tables) {
        hasher.update(name.as_bytes());
        hasher.update(b"\n");
        for row in &table.values {
            let cells: Vec<String> = row.iter().map(|v| format!("{}", (position(*v, limits) - offset).floor() as i64)).collect();
            hasher.update(cells.join(",").as_bytes());
            hasher.update(b"\n");
        }
    }
    Ok(hasher.finalize().to_hex().to_string())
}

/// The offset of OFFSETS that keeps every value farthest from a grid line (the
/// first such offset on a tie), its margin, and the hash at that offset
pub fn fingerprint(tables: &[Table], limits: &Limits) -> Result<Fingerprint, String> {
    check(tables, limits)?;
    let positions: Vec<f64> = tables.iter().flat_map(|t| t.values.iter().flatten()).map(|v| position(*v, limits)).collect();
    let margin_at = |offset: f64| {
        positions
            .iter()
            .map(|p| {
                let part = (p - offset).rem_euclid(1.0);
                part.min(1.0 - part)
            })
            .fold(f64::INFINITY, f64::min)
    };
    let (mut offset, mut margin) = (0.0, margin_at(0.0));
    for k in 1..OFFSETS {
        let candidate = f64::from(k) / f64::from(OFFSETS);
        let at = margin_at(candidate);
        if at > margin {
            (offset, margin) = (candidate, at);
        }
    }
    Ok(Fingerprint { hash: hash_at(tables, limits, offset)?, offset, margin })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: Limits = Limits { percent: 5.0, picoseconds: 2.0 };

    /// Four 2 by 3 tables whose entries all differ, in ns
    fn tables() -> Vec<Table> {
        (0..4)
            .map(|t| Table {
                index_1: vec![0.01, 1.5],
                index_2: vec![0.0005, 0.01, 0.1],
                values: (0..2).map(|i| (0..3).map(|j| 0.013 + 0.1 * f64::from(t) + 0.37 * f64::from(i) + 0.011 * f64::from(j)).collect()).collect(),
            })
            .collect()
    }

    /// The value whose position is p, by the inverse of position
    fn value_at(p: f64) -> f64 {
        let (floor, share) = (2e-3, 0.05);
        let knee = floor / share;
        let steps = p.abs() * STEP;
        let magnitude = if steps <= 1.0 / share { steps * floor } else { knee * (steps * share - 1.0).exp() };
        p.signum() * magnitude
    }

    #[test]
    fn position_by_hand() {
        eprintln!("a step is a hundredth of 2 ps below 40 ps and of 5 % above, on both signs");
        // 10 ps: 10 / 0.02 ps = 500 steps; 40 ps, the knee: 2000; 100 ps: (1 + ln 2.5) / 0.05 / 1e-2
        assert!((position(0.010, &LIMITS) - 500.0).abs() < 1e-9);
        assert!((position(0.040, &LIMITS) - 2000.0).abs() < 1e-9);
        let hundred = (1.0 + 2.5f64.ln()) / 0.05 / 1e-2;
        assert!((position(0.100, &LIMITS) - hundred).abs() < 1e-6, "{}", position(0.1, &LIMITS));
        assert_eq!(position(-0.100, &LIMITS), -position(0.100, &LIMITS));
        assert_eq!(position(0.0, &LIMITS), 0.0);

        // one step at 100 ps is 50 fs, at 10 ps 20 fs
        let at = |v: f64, d: f64| position(v + d, &LIMITS) - position(v, &LIMITS);
        assert!((at(0.100, 5e-5) - 1.0).abs() < 1e-3, "{}", at(0.1, 5e-5));
        assert!((at(0.010, 2e-5) - 1.0).abs() < 1e-9);
        // continuous at the knee, from both sides
        assert!((position(0.040 + 1e-12, &LIMITS) - position(0.040 - 1e-12, &LIMITS)).abs() < 1e-6);
        // the inverse used by the tests
        for p in [-3000.0, -5.25, 0.0, 7.5, 1999.0, 2001.0, 6500.5] {
            assert!((position(value_at(p), &LIMITS) - p).abs() < 1e-7, "{p}");
        }
    }

    #[test]
    fn moves_below_the_margin_keep_the_hash_and_a_step_breaks_it() {
        eprintln!("each value moved just under the margin keeps the hash, and one moved just past a step changes it");
        let base = tables();
        let print = fingerprint(&base, &LIMITS).unwrap();
        eprintln!("  offset {}, margin {:.4} steps", print.offset, print.margin);
        assert!(print.margin > 0.0 && print.margin <= 0.5);
        for sign in [1.0, -1.0] {
            let moved: Vec<Table> = base
                .iter()
                .map(|t| Table {
                    values: t.values.iter().map(|row| row.iter().map(|v| value_at(position(*v, &LIMITS) + sign * 0.99 * print.margin)).collect()).collect(),
                    ..t.clone()
                })
                .collect();
            assert_eq!(hash_at(&moved, &LIMITS, print.offset).unwrap(), print.hash, "sign {sign}");
        }
        for (t, i, j) in [(0, 0, 0), (3, 1, 2), (1, 1, 0)] {
            for sign in [1.0, -1.0] {
                let mut moved = base.clone();
                let v = moved[t].values[i][j];
                moved[t].values[i][j] = value_at(position(v, &LIMITS) + sign * 1.001);
                assert_ne!(hash_at(&moved, &LIMITS, print.offset).unwrap(), print.hash, "table {t} ({i}, {j}) sign {sign}");
            }
        }
    }

    #[test]
    fn last_bits_do_not_count() {
        eprintln!("values that differ in their last bits, as on another processor, give the same hash");
        let base = tables();
        let print = fingerprint(&base, &LIMITS).unwrap();
        let nudged: Vec<Table> = base
            .iter()
            .map(|t| Table { values: t.values.iter().map(|row| row.iter().map(|v| v * (1.0 + 1e-12)).collect()).collect(), ..t.clone() })
            .collect();
        assert_ne!(nudged, base);
        let again = fingerprint(&nudged, &LIMITS).unwrap();
        assert_eq!((again.hash, again.offset), (print.hash, print.offset));
    }

    #[test]
    fn offset_keeps_values_off_the_lines() {
        eprintln!("values on the lines of the unshifted grid move the grid, and the order of the values does not count");
        let mut on_lines = tables();
        for (k, table) in on_lines.iter_mut().enumerate() {
            for (i, row) in table.values.iter_mut().enumerate() {
                for (j, v) in row.iter_mut().enumerate() {
                    // whole steps, then one value a quarter step above a line
                    *v = value_at((1000 * k + 100 * i + 10 * j + 500) as f64);
                }
            }
        }
        on_lines[2].values[1][1] = value_at(3610.25);
        let print = fingerprint(&on_lines, &LIMITS).unwrap();
        eprintln!("  offset {}, margin {:.4}", print.offset, print.margin);
        // the best offset lies halfway between the whole steps and the quarter
        assert!((print.offset - 0.625).abs() < 1e-12, "{}", print.offset);
        assert!((print.margin - 0.375).abs() < 1e-6, "{}", print.margin);

        // the same values in another order of rows and tables choose the same offset
        let mut swapped = on_lines.clone();
        swapped.swap(0, 2);
        swapped[1].values.reverse();
        let other = fingerprint(&swapped, &LIMITS).unwrap();
        assert_eq!((other.offset, other.margin), (print.offset, print.margin));
        assert_ne!(other.hash, print.hash, "the hash follows the place of each value");
    }

    #[test]
    fn bad_input_fails() {
        eprintln!("a missing table, an empty row, a value that is not finite, a bad bound or offset fail");
        let base = tables();
        assert!(fingerprint(&base[..3], &LIMITS).unwrap_err().contains("needs the 4 tables"));
        let mut empty = base.clone();
        empty[1].values[0].clear();
        assert!(fingerprint(&empty, &LIMITS).unwrap_err().contains("cell_fall has an empty row"));
        for bad in [f64::NAN, f64::INFINITY] {
            let mut broken = base.clone();
            broken[3].values[1][2] = bad;
            let error = fingerprint(&broken, &LIMITS).unwrap_err();
            assert!(error.contains("fall_transition row 2 entry 3 is"), "{error}");
        }
        let error = fingerprint(&base, &Limits { percent: 5.0, picoseconds: 0.0 }).unwrap_err();
        assert!(error.contains("is not positive"), "{error}");
        for offset in [-0.1, 1.0] {
            assert!(hash_at(&base, &LIMITS, offset).unwrap_err().contains("is not from 0 up to 1"));
        }
    }
}
