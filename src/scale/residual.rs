// Residual of the level-2 law

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use nalgebra::{DMatrix, DVector};
use serde::Deserialize;

use crate::characterize::cell::TABLES;
use crate::model::report::write_atomic;
use crate::scale::measure::Limits;

/// Supply and temperature of the calibration corner, where every corner term is zero
pub const VDD_ORIGIN: f64 = 1.8;
pub const VDD_STEP: f64 = 0.2;
pub const TEMP_ORIGIN: f64 = 25.0;
pub const TEMP_STEP: f64 = 100.0;

/// Least ratio of the singular values of the weighted design with unit columns
pub const SINGULAR_LIMIT: f64 = 1e-10;

/// Ridge on the weighted design with unit columns, added as extra rows. A direction
/// of singular value s is pulled toward zero by (RIDGE / s)^2 of its value, so a
/// design whose least singular value is above 1e-3 moves by less than 1e-10 and
/// only the near-singular directions that the singular limit still admits are damped.
pub const RIDGE: f64 = 1e-8;

/// Right singular vector entries at or above this size name a column as dependent
const DEPENDENT_SHARE: f64 = 0.1;

/// Stored fitted values must match the recomputed ones within this (ns)
const STORED_TOLERANCE: f64 = 1e-12;

/// Slew and load terms phi, with S the input slew (ns) and x = ln(C / 1 fF)
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SlewLoadTerm {
    One,
    Slew,
    Load,
    SlewLoad,
    Slew2,
    Load2,
    Slew3,
    Slew2Load,
    SlewLoad2,
}

impl SlewLoadTerm {
    pub const ALL: [SlewLoadTerm; 9] = [
        SlewLoadTerm::One,
        SlewLoadTerm::Slew,
        SlewLoadTerm::Load,
        SlewLoadTerm::SlewLoad,
        SlewLoadTerm::Slew2,
        SlewLoadTerm::Load2,
        SlewLoadTerm::Slew3,
        SlewLoadTerm::Slew2Load,
        SlewLoadTerm::SlewLoad2,
    ];

    pub fn name(self) -> &'static str {
        match self {
            SlewLoadTerm::One => "1",
            SlewLoadTerm::Slew => "S",
            SlewLoadTerm::Load => "x",
            SlewLoadTerm::SlewLoad => "S*x",
            SlewLoadTerm::Slew2 => "S^2",
            SlewLoadTerm::Load2 => "x^2",
            SlewLoadTerm::Slew3 => "S^3",
            SlewLoadTerm::Slew2Load => "S^2*x",
            SlewLoadTerm::SlewLoad2 => "S*x^2",
        }
    }

    pub fn from_name(name: &str) -> Option<SlewLoadTerm> {
        SlewLoadTerm::ALL.into_iter().find(|term| term.name() == name)
    }

    pub fn value(self, slew: f64, x: f64) -> f64 {
        match self {
            SlewLoadTerm::One => 1.0,
            SlewLoadTerm::Slew => slew,
            SlewLoadTerm::Load => x,
            SlewLoadTerm::SlewLoad => slew * x,
            SlewLoadTerm::Slew2 => slew * slew,
            SlewLoadTerm::Load2 => x * x,
            SlewLoadTerm::Slew3 => slew * slew * slew,
            SlewLoadTerm::Slew2Load => slew * slew * x,
            SlewLoadTerm::SlewLoad2 => slew * x * x,
        }
    }
}

/// Corner terms psi, each zero at the calibration corner
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CornerTerm {
    Supply,
    Temperature,
    SupplyTemperature,
    Supply2,
    Temperature2,
    Current,
    CurrentSupply,
    Current2,
    /// 1, taken only by the excess term K, which vanishes at the calibration corner itself
    Unit,
}

impl CornerTerm {
    pub const ALL: [CornerTerm; 9] = [
        CornerTerm::Supply,
        CornerTerm::Temperature,
        CornerTerm::SupplyTemperature,
        CornerTerm::Supply2,
        CornerTerm::Temperature2,
        CornerTerm::Current,
        CornerTerm::CurrentSupply,
        CornerTerm::Current2,
        CornerTerm::Unit,
    ];

    /// Corner terms of every table
    pub const COMMON: [CornerTerm; 7] = [
        CornerTerm::Supply,
        CornerTerm::Temperature,
        CornerTerm::SupplyTemperature,
        CornerTerm::Supply2,
        CornerTerm::Temperature2,
        CornerTerm::Current,
        CornerTerm::CurrentSupply,
    ];

    /// Terms that a delay table adds to the common ones. A slow input into a light
    /// load switches the last stage only once its input has passed V_M by the
    /// overdrive that the load current needs, and that overdrive grows faster than
    /// l where the crossover current is low, so the delay takes l^2 as well.
    pub const DELAY: [CornerTerm; 1] = [CornerTerm::Current2];

    /// Corner terms of the excess term K of a transition table. K is the part of an
    /// entry's rise over the fastest slew of its load that the law moves from the
    /// calibration corner to the target. Where the input of the last stage is slower
    /// than every ramp of its records, the law holds that stage at its fastest record
    /// and moves the rise with the slow input to slower slews than ngspice does, and the
    /// residual gives back a share of that move, taken with a slope in t and in v.
    pub const EXCESS: [CornerTerm; 3] = [CornerTerm::Unit, CornerTerm::Temperature, CornerTerm::Supply];

    /// Corner terms of the shift term D of a transition table. D is the slope of the
    /// calibration table along the log of the slew, so D times a corner term moves the
    /// table along the slew axis by a share that follows the corner. In ngspice the slew
    /// at which a light load's transition starts to follow a slow input moves with the
    /// supply and the temperature, and the time scaling of the law does not move it so.
    pub const SHIFT: [CornerTerm; 7] = CornerTerm::COMMON;

    pub fn name(self) -> &'static str {
        match self {
            CornerTerm::Supply => "v",
            CornerTerm::Temperature => "t",
            CornerTerm::SupplyTemperature => "v*t",
            CornerTerm::Supply2 => "v^2",
            CornerTerm::Temperature2 => "t^2",
            CornerTerm::Current => "l",
            CornerTerm::CurrentSupply => "l*v",
            CornerTerm::Current2 => "l^2",
            CornerTerm::Unit => "1",
        }
    }

    pub fn from_name(name: &str) -> Option<CornerTerm> {
        CornerTerm::ALL.into_iter().find(|term| term.name() == name)
    }

    pub fn value(self, v: f64, t: f64, l: f64) -> f64 {
        match self {
            CornerTerm::Supply => v,
            CornerTerm::Temperature => t,
            CornerTerm::SupplyTemperature => v * t,
            CornerTerm::Supply2 => v * v,
            CornerTerm::Temperature2 => t * t,
            CornerTerm::Current => l,
            CornerTerm::CurrentSupply => l * v,
            CornerTerm::Current2 => l * l,
            CornerTerm::Unit => 1.0,
        }
    }
}

/// v = (V - 1.8 V) / 0.2 V
pub fn supply_term(vdd: f64) -> f64 {
    (vdd - VDD_ORIGIN) / VDD_STEP
}

/// t = (T - 25 C) / 100 C
pub fn temperature_term(temp: f64) -> f64 {
    (temp - TEMP_ORIGIN) / TEMP_STEP
}

/// x = ln(C / 1 fF) of a load in pF
pub fn load_term(load: f64) -> f64 {
    (load * 1000.0).ln()
}

/// Slew and load terms by corner terms; coefficient (p, q) multiplies phi[p] * psi[q]
#[derive(Debug, Clone, PartialEq)]
pub struct Basis {
    pub phi: Vec<SlewLoadTerm>,
    pub psi: Vec<CornerTerm>,
    /// Corner terms that multiply the excess K of each point, after the products phi * psi
    pub excess: Vec<CornerTerm>,
    /// Corner terms that multiply the shift D of each point, after those of K
    pub shift: Vec<CornerTerm>,
}

impl Basis {
    /// Six slew and load terms, with the three cubic ones on request, by the seven common corner terms
    pub fn new(cubic: bool) -> Basis {
        let count = if cubic { 9 } else { 6 };
        Basis { phi: SlewLoadTerm::ALL[..count].to_vec(), psi: CornerTerm::COMMON.to_vec(), excess: Vec::new(), shift: Vec::new() }
    }

    /// The same slew and load terms by more corner terms, each taken once
    pub fn with_corner_terms(&self, extra: &[CornerTerm]) -> Basis {
        let mut psi = self.psi.clone();
        for term in extra {
            if !psi.contains(term) {
                psi.push(*term);
            }
        }
        Basis { psi, ..self.clone() }
    }

    /// The same terms with the excess K and the shift D by these corner terms
    pub fn with_excess_and_shift(&self, excess: &[CornerTerm], shift: &[CornerTerm]) -> Basis {
        Basis { excess: excess.to_vec(), shift: shift.to_vec(), ..self.clone() }
    }

    /// Number of coefficients
    pub fn size(&self) -> usize {
        self.phi.len() * self.psi.len() + self.excess.len() + self.shift.len()
    }

    pub fn phi_values(&self, slew: f64, load: f64) -> Vec<f64> {
        let x = load_term(load);
        self.phi.iter().map(|term| term.value(slew, x)).collect()
    }

    pub fn psi_values(&self, vdd: f64, temp: f64, l: f64) -> Vec<f64> {
        let (v, t) = (supply_term(vdd), temperature_term(temp));
        self.psi.iter().map(|term| term.value(v, t, l)).collect()
    }

    pub fn excess_values(&self, vdd: f64, temp: f64, l: f64) -> Vec<f64> {
        let (v, t) = (supply_term(vdd), temperature_term(temp));
        self.excess.iter().map(|term| term.value(v, t, l)).collect()
    }

    pub fn shift_values(&self, vdd: f64, temp: f64, l: f64) -> Vec<f64> {
        let (v, t) = (supply_term(vdd), temperature_term(temp));
        self.shift.iter().map(|term| term.value(v, t, l)).collect()
    }

    /// Products phi[p] * psi[q] in the order p * psi.len() + q, then K * psi_K[k], then D * psi_D[k]
    fn row(&self, point: &FitPoint) -> Vec<f64> {
        let psi = self.psi_values(point.vdd, point.temp, point.l);
        let mut row = Vec::with_capacity(self.size());
        for phi in self.phi_values(point.slew, point.load) {
            row.extend(psi.iter().map(|value| phi * value));
        }
        row.extend(self.excess_values(point.vdd, point.temp, point.l).iter().map(|value| point.excess * value));
        row.extend(self.shift_values(point.vdd, point.temp, point.l).iter().map(|value| point.shift * value));
        row
    }

    fn column_names(&self) -> Vec<String> {
        let mut names = Vec::with_capacity(self.size());
        for phi in &self.phi {
            names.extend(self.psi.iter().map(|psi| format!("({})({})", phi.name(), psi.name())));
        }
        names.extend(self.excess.iter().map(|psi| format!("(K)({})", psi.name())));
        names.extend(self.shift.iter().map(|psi| format!("(D)({})", psi.name())));
        names
    }

    fn excess_names(&self) -> Vec<String> {
        self.excess.iter().map(|term| term.name().to_string()).collect()
    }

    fn shift_names(&self) -> Vec<String> {
        self.shift.iter().map(|term| term.name().to_string()).collect()
    }

    fn phi_names(&self) -> Vec<String> {
        self.phi.iter().map(|term| term.name().to_string()).collect()
    }

    fn psi_names(&self) -> Vec<String> {
        self.psi.iter().map(|term| term.name().to_string()).collect()
    }
}

/// One off-corner transient of the cell, with the law's value at it
#[derive(Debug, Clone, PartialEq)]
pub struct FitPoint {
    pub corner: String,
    pub vdd: f64,
    /// Temperature (C)
    pub temp: f64,
    /// ln(I_M,cal / I_M) of the last stage
    pub l: f64,
    /// Input slew (ns)
    pub slew: f64,
    /// Load (pF)
    pub load: f64,
    /// Delay or slew from ngspice (ns)
    pub simulated: f64,
    /// Level-2 law without the residual (ns)
    pub law: f64,
    /// K: the rise over the fastest slew of the index at this load, at the calibration
    /// corner less that of the law at the point's corner (ns)
    pub excess: f64,
    /// D: the slope of the calibration law along ln S at this slew and load (ns)
    pub shift: f64,
}

impl FitPoint {
    fn describe(&self) -> String {
        format!("{} at {} ns and {} pF", self.corner, self.slew, self.load)
    }

    /// What makes the point unfit for the fit, if anything
    fn fault(&self) -> Option<String> {
        let figures = [
            ("vdd", self.vdd),
            ("temp", self.temp),
            ("l", self.l),
            ("slew", self.slew),
            ("load", self.load),
            ("simulated", self.simulated),
            ("law", self.law),
            ("excess", self.excess),
            ("shift", self.shift),
        ];
        if let Some((name, value)) = figures.iter().find(|(_, value)| !value.is_finite()) {
            return Some(format!("has {name} {value}"));
        }
        (self.load <= 0.0).then(|| format!("has load {}, which is not positive", self.load))
    }
}

/// Allowed error of a simulated value (ns): the larger of the percentage and the picoseconds
pub fn allowed(simulated: f64, limits: &Limits) -> f64 {
    (limits.percent / 100.0 * simulated.abs()).max(limits.picoseconds * 1e-3)
}

/// Least-squares weight of a fit point (1/ns)
pub fn weight(simulated: f64, limits: &Limits) -> f64 {
    1.0 / allowed(simulated, limits)
}

/// Fitted total against ngspice at one fit point
#[derive(Debug, Clone, PartialEq)]
pub struct PointReport {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub l: f64,
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub law: f64,
    pub excess: f64,
    pub shift: f64,
    /// Law plus residual (ns)
    pub fitted: f64,
    pub error_pct: f64,
    pub error_ps: f64,
}

impl PointReport {
    fn new(point: &FitPoint, fitted: f64) -> PointReport {
        let error = fitted - point.simulated;
        PointReport {
            corner: point.corner.clone(),
            vdd: point.vdd,
            temp: point.temp,
            l: point.l,
            slew: point.slew,
            load: point.load,
            simulated: point.simulated,
            law: point.law,
            excess: point.excess,
            shift: point.shift,
            fitted,
            error_pct: error_percent(error, point.simulated),
            error_ps: error * 1e3,
        }
    }

    fn point(&self) -> FitPoint {
        FitPoint {
            corner: self.corner.clone(),
            vdd: self.vdd,
            temp: self.temp,
            l: self.l,
            slew: self.slew,
            load: self.load,
            simulated: self.simulated,
            law: self.law,
            excess: self.excess,
            shift: self.shift,
        }
    }

    /// Error over the allowed error; above 1 is a miss
    pub fn excess(&self, limits: &Limits) -> f64 {
        (self.fitted - self.simulated).abs() / allowed(self.simulated, limits)
    }

    pub fn describe(&self) -> String {
        format!("{} at {} ns and {} pF", self.corner, self.slew, self.load)
    }
}

// An exact fit of a zero value counts as no error rather than 0/0.
fn error_percent(error: f64, simulated: f64) -> f64 {
    if error == 0.0 {
        0.0
    } else {
        100.0 * error / simulated.abs()
    }
}

/// Point of the largest error over its bound; the first of a tie
pub fn worst<'a>(reports: &'a [PointReport], limits: &Limits) -> Result<Option<&'a PointReport>, String> {
    if let Some(report) = reports.iter().find(|r| !r.excess(limits).is_finite()) {
        return Err(format!(
            "{}: fitted {:e} ns against {:e} ns simulated has no finite error",
            report.describe(),
            report.fitted,
            report.simulated
        ));
    }
    let mut found: Option<&PointReport> = None;
    for report in reports {
        if found.is_none_or(|f| report.excess(limits) > f.excess(limits)) {
            found = Some(report);
        }
    }
    Ok(found)
}

/// Fail unless every point holds the bound, naming the worst
pub fn check_reports(reports: &[PointReport], limits: &Limits, label: &str) -> Result<(), String> {
    let worst = worst(reports, limits).map_err(|e| format!("{label}: {e}"))?;
    let worst = worst.ok_or_else(|| format!("{label}: no fit points to check"))?;
    if worst.excess(limits) <= 1.0 {
        return Ok(());
    }
    let misses = reports.iter().filter(|r| r.excess(limits) > 1.0).count();
    Err(format!(
        "{label}: the residual cannot reach its own fit points, {misses} of {} miss {} % or {} ps; worst {}: {:.5} ns fitted against {:.5} ns simulated, {:+.2} % ({:+.2} ps)",
        reports.len(),
        limits.percent,
        limits.picoseconds,
        worst.describe(),
        worst.fitted,
        worst.simulated,
        worst.error_pct,
        worst.error_ps
    ))
}

/// Fitted residual of one table of one arc edge (ns)
#[derive(Debug, Clone, PartialEq)]
pub struct Residual {
    pub basis: Basis,
    /// c_pq, a row per slew and load term and a column per corner term
    pub coefficients: DMatrix<f64>,
    /// Coefficients of K by each corner term of the basis's excess list
    pub excess_coefficients: Vec<f64>,
    /// Coefficients of D by each corner term of the basis's shift list
    pub shift_coefficients: Vec<f64>,
    pub ridge: f64,
    /// Least over greatest singular value of the weighted design with unit columns
    pub conditioning: f64,
}

impl Residual {
    /// The residual at a point whose excess is K and whose shift is D (ns)
    #[allow(clippy::too_many_arguments)]
    pub fn value(&self, slew: f64, load: f64, vdd: f64, temp: f64, l: f64, excess: f64, shift: f64) -> f64 {
        let phi = self.basis.phi_values(slew, load);
        let psi = self.basis.psi_values(vdd, temp, l);
        let mut sum = 0.0;
        for (p, phi_value) in phi.iter().enumerate() {
            for (q, psi_value) in psi.iter().enumerate() {
                sum += self.coefficients[(p, q)] * phi_value * psi_value;
            }
        }
        for (c, psi_value) in self.excess_coefficients.iter().zip(self.basis.excess_values(vdd, temp, l)) {
            sum += c * excess * psi_value;
        }
        for (c, psi_value) in self.shift_coefficients.iter().zip(self.basis.shift_values(vdd, temp, l)) {
            sum += c * shift * psi_value;
        }
        sum
    }

    /// Weighted least squares on the points, then every point checked against the limits
    pub fn fit(
        points: &[FitPoint],
        basis: &Basis,
        limits: &Limits,
        label: &str,
    ) -> Result<(Residual, Vec<PointReport>), String> {
        let residual = Residual::solve(points, basis, limits, label)?;
        let reports = residual.reports(points);
        check_reports(&reports, limits, label)?;
        Ok((residual, reports))
    }

    pub fn reports(&self, points: &[FitPoint]) -> Vec<PointReport> {
        points.iter().map(|p| PointReport::new(p, p.law + self.value(p.slew, p.load, p.vdd, p.temp, p.l, p.excess, p.shift))).collect()
    }

    /// Least-squares coefficients without the check of the points
    pub fn solve(points: &[FitPoint], basis: &Basis, limits: &Limits, label: &str) -> Result<Residual, String> {
        for (index, point) in points.iter().enumerate() {
            if let Some(fault) = point.fault() {
                return Err(format!("{label}: fit point {} ({}) {fault}", index + 1, point.describe()));
            }
        }
        let columns = basis.size();
        if columns == 0 {
            return Err(format!("{label}: the basis has no terms"));
        }
        if points.len() < columns {
            return Err(format!(
                "{label}: {} fit points for {columns} coefficients ({} slew and load terms by {} corner terms), at least {columns} points are needed",
                points.len(),
                basis.phi.len(),
                basis.psi.len()
            ));
        }

        // weight the rows and scale the columns to unit length
        let rows = points.len();
        let mut design = DMatrix::zeros(rows, columns);
        let mut target = DVector::zeros(rows);
        for (i, point) in points.iter().enumerate() {
            let weight = weight(point.simulated, limits);
            for (j, value) in basis.row(point).into_iter().enumerate() {
                design[(i, j)] = weight * value;
            }
            target[i] = weight * (point.simulated - point.law);
        }
        let norms: Vec<f64> = design.column_iter().map(|column| column.norm()).collect();
        for (j, norm) in norms.iter().enumerate() {
            if *norm > 0.0 && norm.is_finite() {
                design.column_mut(j).scale_mut(1.0 / norm);
            }
        }

        // judge the design before the ridge
        let values = design.clone().svd(false, false).singular_values;
        let greatest = values.max();
        let conditioning = if greatest > 0.0 { values.min() / greatest } else { 0.0 };
        if conditioning.is_nan() || conditioning < SINGULAR_LIMIT {
            return Err(singular_message(points, basis, &design, conditioning, label));
        }

        // solve with the ridge as extra rows
        let mut augmented = DMatrix::zeros(rows + columns, columns);
        augmented.view_mut((0, 0), (rows, columns)).copy_from(&design);
        for j in 0..columns {
            augmented[(rows + j, j)] = RIDGE;
        }
        let mut right = DVector::zeros(rows + columns);
        right.rows_mut(0, rows).copy_from(&target);
        let scaled =
            augmented.svd(true, true).solve(&right, 0.0).map_err(|e| format!("{label}: least squares failed: {e}"))?;

        // undo the column scaling
        let products = basis.phi.len() * basis.psi.len();
        let mut coefficients = DMatrix::zeros(basis.phi.len(), basis.psi.len());
        let mut excess_coefficients = vec![0.0; basis.excess.len()];
        let mut shift_coefficients = vec![0.0; basis.shift.len()];
        for j in 0..columns {
            let value = scaled[j] / norms[j];
            if !value.is_finite() {
                let name = &basis.column_names()[j];
                return Err(format!("{label}: coefficient {name} came out as {value}"));
            }
            if j < products {
                coefficients[(j / basis.psi.len(), j % basis.psi.len())] = value;
            } else if j < products + basis.excess.len() {
                excess_coefficients[j - products] = value;
            } else {
                shift_coefficients[j - products - basis.excess.len()] = value;
            }
        }
        Ok(Residual { basis: basis.clone(), coefficients, excess_coefficients, shift_coefficients, ridge: RIDGE, conditioning })
    }
}

/// Number of distinct values, compared exactly
fn distinct<T: PartialEq>(values: impl Iterator<Item = T>) -> usize {
    let mut seen: Vec<T> = Vec::new();
    for value in values {
        if !seen.contains(&value) {
            seen.push(value);
        }
    }
    seen.len()
}

fn count(number: usize, noun: &str) -> String {
    if number == 1 {
        format!("1 {noun}")
    } else {
        format!("{number} {noun}s")
    }
}

/// Columns in the near-null space of a matrix, each scaled to unit length first
fn dependent_columns(matrix: &DMatrix<f64>, names: &[String]) -> Vec<String> {
    let mut scaled = matrix.clone();
    for mut column in scaled.column_iter_mut() {
        let norm = column.norm();
        if norm > 0.0 && norm.is_finite() {
            column /= norm;
        }
    }
    let svd = scaled.svd(false, true);
    let greatest = svd.singular_values.max();
    let Some(v_t) = svd.v_t else {
        return Vec::new();
    };
    let mut marked = vec![false; names.len()];
    for (i, value) in svd.singular_values.iter().enumerate() {
        if greatest > 0.0 && *value >= SINGULAR_LIMIT * greatest {
            continue;
        }
        for (j, mark) in marked.iter_mut().enumerate() {
            if v_t[(i, j)].abs() >= DEPENDENT_SHARE {
                *mark = true;
            }
        }
    }
    names.iter().zip(marked).filter(|(_, mark)| *mark).map(|(name, _)| name.clone()).collect()
}

fn singular_message(
    points: &[FitPoint],
    basis: &Basis,
    design: &DMatrix<f64>,
    conditioning: f64,
    label: &str,
) -> String {
    let corners = count(distinct(points.iter().map(|p| (p.vdd.to_bits(), p.temp.to_bits(), p.l.to_bits()))), "corner");
    let slews = count(distinct(points.iter().map(|p| p.slew.to_bits())), "slew");
    let loads = count(distinct(points.iter().map(|p| p.load.to_bits())), "load");
    let head = format!(
        "{label}: the {} fit points do not determine the residual, the least singular value of the weighted design is {conditioning:.2e} of the greatest, below {SINGULAR_LIMIT:e}",
        points.len()
    );

    // name the slew and load terms or the corner terms alone where they fail
    let rows = points.len();
    let phi = DMatrix::from_fn(rows, basis.phi.len(), |i, p| basis.phi_values(points[i].slew, points[i].load)[p]);
    let names = dependent_columns(&phi, &basis.phi_names());
    if !names.is_empty() {
        return format!("{head}: the slew and load terms {} are dependent over {slews} and {loads}", names.join(", "));
    }
    let psi =
        DMatrix::from_fn(rows, basis.psi.len(), |i, q| basis.psi_values(points[i].vdd, points[i].temp, points[i].l)[q]);
    let names = dependent_columns(&psi, &basis.psi_names());
    if !names.is_empty() {
        return format!("{head}: the corner terms {} are dependent over {corners}", names.join(", "));
    }

    // otherwise the products
    let names = dependent_columns(design, &basis.column_names());
    if names.is_empty() {
        return format!("{head} ({corners}, {slews}, {loads})");
    }
    format!("{head}: the columns {} are dependent ({corners}, {slews}, {loads})", names.join(", "))
}

/// Fit of one table of one arc edge
#[derive(Debug, Clone, PartialEq)]
pub struct FitEntry {
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    /// Input edge, rise or fall
    pub edge: String,
    /// cell_rise, cell_fall, rise_transition or fall_transition
    pub table: String,
    pub residual: Residual,
    pub reports: Vec<PointReport>,
    /// Every fit point holds the bound after the fit
    pub reaches_points: bool,
}

impl FitEntry {
    pub fn label(&self) -> String {
        format!(
            "{} from {} ({}), {} input, {}",
            self.output, self.related_pin, self.timing_sense, self.edge, self.table
        )
    }

    /// One line of figures: points, coefficients, conditioning and the worst point
    pub fn summary(&self, limits: &Limits) -> Result<String, String> {
        let label = self.label();
        let worst = worst(&self.reports, limits)
            .map_err(|e| format!("{label}: {e}"))?
            .ok_or_else(|| format!("{label}: no fit points"))?;
        Ok(format!(
            "{label}: {} points, {} coefficients, conditioning {:.2e}, worst {} {:+.2} % ({:+.2} ps), {:.2} of the bound",
            self.reports.len(),
            self.residual.basis.size(),
            self.residual.conditioning,
            worst.describe(),
            worst.error_pct,
            worst.error_ps,
            worst.excess(limits)
        ))
    }
}

/// Residual fits of one cell
#[derive(Debug, Clone, PartialEq)]
pub struct ResidualFile {
    pub cell: String,
    /// Bound the fits were checked against
    pub limits: Limits,
    pub fits: Vec<FitEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileText {
    cell: String,
    bound_pct: f64,
    bound_ps: f64,
    vdd_origin: f64,
    vdd_step: f64,
    temp_origin: f64,
    temp_step: f64,
    fit: Vec<FitText>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FitText {
    output: String,
    related_pin: String,
    timing_sense: String,
    edge: String,
    table: String,
    phi: Vec<String>,
    psi: Vec<String>,
    ridge: f64,
    conditioning: f64,
    point_count: usize,
    reaches_points: bool,
    coefficients: Vec<Vec<f64>>,
    #[serde(default)]
    excess_psi: Vec<String>,
    #[serde(default)]
    excess_coefficients: Vec<f64>,
    #[serde(default)]
    shift_psi: Vec<String>,
    #[serde(default)]
    shift_coefficients: Vec<f64>,
    point: Vec<PointText>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointText {
    corner: String,
    vdd: f64,
    temp: f64,
    l: f64,
    slew: f64,
    load: f64,
    simulated: f64,
    law: f64,
    excess: Option<f64>,
    shift: Option<f64>,
    fitted: f64,
    error_pct: f64,
    error_ps: f64,
}

// Debug output of an f64 is its shortest exact form, and TOML reads it back
// except NaN, which TOML spells nan.
fn number(value: f64) -> String {
    if value.is_nan() {
        "nan".to_string()
    } else {
        format!("{value:?}")
    }
}

fn quoted(text: &str) -> String {
    toml::Value::String(text.to_string()).to_string()
}

fn one_line(message: &str) -> String {
    message.trim_end().replace('\n', ", ")
}

fn line_of(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset.min(text.len())].iter().filter(|b| **b == b'\n').count() + 1
}

impl ResidualFile {
    /// CELL.residual.toml beside CELL.stages.toml
    pub fn path_beside(stages: &Path) -> Result<PathBuf, String> {
        let name = stages.file_name().and_then(|n| n.to_str()).unwrap_or_default();
        let cell = name
            .strip_suffix(".stages.toml")
            .filter(|cell| !cell.is_empty())
            .ok_or_else(|| format!("{}: not a CELL.stages.toml file", stages.display()))?;
        Ok(stages.with_file_name(format!("{cell}.residual.toml")))
    }

    pub fn to_text(&self, command: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "# generated by {command}");
        let _ = writeln!(text, "cell = {}", quoted(&self.cell));
        let _ = writeln!(text, "bound_pct = {}", number(self.limits.percent));
        let _ = writeln!(text, "bound_ps = {}", number(self.limits.picoseconds));
        let _ = writeln!(text, "vdd_origin = {}", number(VDD_ORIGIN));
        let _ = writeln!(text, "vdd_step = {}", number(VDD_STEP));
        let _ = writeln!(text, "temp_origin = {}", number(TEMP_ORIGIN));
        let _ = writeln!(text, "temp_step = {}", number(TEMP_STEP));
        for fit in &self.fits {
            let residual = &fit.residual;
            let names = |list: Vec<String>| list.iter().map(|n| quoted(n)).collect::<Vec<_>>().join(", ");
            let _ = writeln!(text, "\n[[fit]]");
            let _ = writeln!(text, "output = {}", quoted(&fit.output));
            let _ = writeln!(text, "related_pin = {}", quoted(&fit.related_pin));
            let _ = writeln!(text, "timing_sense = {}", quoted(&fit.timing_sense));
            let _ = writeln!(text, "edge = {}", quoted(&fit.edge));
            let _ = writeln!(text, "table = {}", quoted(&fit.table));
            let _ = writeln!(text, "phi = [{}]", names(residual.basis.phi_names()));
            let _ = writeln!(text, "psi = [{}]", names(residual.basis.psi_names()));
            let _ = writeln!(text, "ridge = {}", number(residual.ridge));
            let _ = writeln!(text, "conditioning = {}", number(residual.conditioning));
            let _ = writeln!(text, "point_count = {}", fit.reports.len());
            let _ = writeln!(text, "reaches_points = {}", fit.reaches_points);
            let _ = writeln!(text, "# a row per slew and load term, a column per corner term (ns)");
            let _ = writeln!(text, "coefficients = [");
            for row in residual.coefficients.row_iter() {
                let values: Vec<String> = row.iter().map(|v| number(*v)).collect();
                let _ = writeln!(text, "  [{}],", values.join(", "));
            }
            let _ = writeln!(text, "]");
            let with_excess = !residual.basis.excess.is_empty();
            if with_excess {
                let values: Vec<String> = residual.excess_coefficients.iter().map(|v| number(*v)).collect();
                let _ = writeln!(text, "# K of each point by each corner term (ns)");
                let _ = writeln!(text, "excess_psi = [{}]", names(residual.basis.excess_names()));
                let _ = writeln!(text, "excess_coefficients = [{}]", values.join(", "));
            }
            let with_shift = !residual.basis.shift.is_empty();
            if with_shift {
                let values: Vec<String> = residual.shift_coefficients.iter().map(|v| number(*v)).collect();
                let _ = writeln!(text, "# D of each point by each corner term (ns)");
                let _ = writeln!(text, "shift_psi = [{}]", names(residual.basis.shift_names()));
                let _ = writeln!(text, "shift_coefficients = [{}]", values.join(", "));
            }
            let _ = writeln!(text, "point = [");
            for r in &fit.reports {
                let mut excess = if with_excess { format!(" excess = {},", number(r.excess)) } else { String::new() };
                if with_shift {
                    excess.push_str(&format!(" shift = {},", number(r.shift)));
                }
                let _ = writeln!(
                    text,
                    "  {{ corner = {}, vdd = {}, temp = {}, l = {}, slew = {}, load = {}, simulated = {}, law = {},{excess} fitted = {}, error_pct = {}, error_ps = {} }},",
                    quoted(&r.corner),
                    number(r.vdd),
                    number(r.temp),
                    number(r.l),
                    number(r.slew),
                    number(r.load),
                    number(r.simulated),
                    number(r.law),
                    number(r.fitted),
                    number(r.error_pct),
                    number(r.error_ps)
                );
            }
            let _ = writeln!(text, "]");
        }
        text
    }

    /// Write through a temporary file, so a failed write leaves the old file. The text
    /// is read back first, so a file that could not be read again is never written.
    pub fn write(&self, path: &Path, command: &str) -> Result<(), String> {
        let text = self.to_text(command);
        ResidualFile::parse(&text, &path.display().to_string(), &self.limits)?;
        write_atomic(path, &text)
    }

    /// Read a file and check it against the limits it must have been fitted under
    pub fn read(path: &Path, limits: &Limits) -> Result<ResidualFile, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        ResidualFile::parse(&text, &file, limits)
    }

    pub fn parse(text: &str, file: &str, limits: &Limits) -> Result<ResidualFile, String> {
        let first = text.lines().next().unwrap_or_default();
        let command = first.strip_prefix("# generated by ").map(str::trim).unwrap_or_default();
        if command.is_empty() {
            return Err(format!("{file}:1: the first line does not name the command that wrote the file"));
        }

        // name the line and the fit entry of a syntax or type fault
        let parsed: FileText = toml::from_str(text).map_err(|error: toml::de::Error| match error.span() {
            Some(span) => {
                let line = line_of(text, span.start);
                let entries = text.lines().take(line).filter(|l| l.trim() == "[[fit]]").count();
                let entry = if entries > 0 { format!("fit {entries}: ") } else { String::new() };
                format!("{file}:{line}: {entry}{}", one_line(error.message()))
            }
            None => format!("{file}: {}", one_line(error.message())),
        })?;

        // bound and corner scales
        if parsed.bound_pct != limits.percent || parsed.bound_ps != limits.picoseconds {
            return Err(format!(
                "{file}: fitted against {} % or {} ps, but the limits are {} % or {} ps, so the residual must be fitted again",
                parsed.bound_pct, parsed.bound_ps, limits.percent, limits.picoseconds
            ));
        }
        let scales = [
            ("vdd_origin", parsed.vdd_origin, VDD_ORIGIN),
            ("vdd_step", parsed.vdd_step, VDD_STEP),
            ("temp_origin", parsed.temp_origin, TEMP_ORIGIN),
            ("temp_step", parsed.temp_step, TEMP_STEP),
        ];
        for (name, value, expected) in scales {
            if value != expected {
                return Err(format!("{file}: {name} is {value}, this build reads the corner terms with {expected}"));
            }
        }

        // every fit entry
        let mut fits: Vec<FitEntry> = Vec::with_capacity(parsed.fit.len());
        for (index, fit) in parsed.fit.into_iter().enumerate() {
            let entry =
                read_fit(fit, limits).map_err(|(name, e)| format!("{file}: fit {} ({name}): {e}", index + 1))?;
            if let Some(other) = fits.iter().position(|f| f.label() == entry.label()) {
                return Err(format!("{file}: fit {} ({}) repeats fit {}", index + 1, entry.label(), other + 1));
            }
            fits.push(entry);
        }
        if fits.is_empty() {
            return Err(format!("{file}: no fit entries"));
        }
        Ok(ResidualFile { cell: parsed.cell, limits: *limits, fits })
    }
}

fn read_fit(fit: FitText, limits: &Limits) -> Result<FitEntry, (String, String)> {
    let name =
        format!("{} from {} ({}), {} input, {}", fit.output, fit.related_pin, fit.timing_sense, fit.edge, fit.table);
    let fail = |message: String| (name.clone(), message);

    // names
    if fit.edge != "rise" && fit.edge != "fall" {
        return Err(fail(format!("edge {:?} is neither rise nor fall", fit.edge)));
    }
    if !TABLES.contains(&fit.table.as_str()) {
        return Err(fail(format!("table {:?} is not one of {}", fit.table, TABLES.join(", "))));
    }
    let phi = fit
        .phi
        .iter()
        .map(|n| SlewLoadTerm::from_name(n).ok_or_else(|| fail(format!("{n:?} is no slew and load term"))))
        .collect::<Result<Vec<_>, _>>()?;
    let psi = fit
        .psi
        .iter()
        .map(|n| CornerTerm::from_name(n).ok_or_else(|| fail(format!("{n:?} is no corner term"))))
        .collect::<Result<Vec<_>, _>>()?;
    let excess = fit
        .excess_psi
        .iter()
        .map(|n| CornerTerm::from_name(n).ok_or_else(|| fail(format!("{n:?} is no corner term of K"))))
        .collect::<Result<Vec<_>, _>>()?;
    let shift = fit
        .shift_psi
        .iter()
        .map(|n| CornerTerm::from_name(n).ok_or_else(|| fail(format!("{n:?} is no corner term of D"))))
        .collect::<Result<Vec<_>, _>>()?;
    if let Some(term) = psi.iter().chain(&shift).find(|term| **term == CornerTerm::Unit) {
        return Err(fail(format!("psi or shift_psi holds {:?}, which only K takes", term.name())));
    }
    let basis = Basis { phi, psi, excess, shift };
    if basis.size() == 0 {
        return Err(fail("the basis has no terms".to_string()));
    }

    // counts
    if fit.coefficients.len() != basis.phi.len() {
        return Err(fail(format!(
            "coefficients has {} rows for {} slew and load terms",
            fit.coefficients.len(),
            basis.phi.len()
        )));
    }
    for (p, row) in fit.coefficients.iter().enumerate() {
        if row.len() != basis.psi.len() {
            return Err(fail(format!(
                "coefficients row {} ({}) has {} values for {} corner terms",
                p + 1,
                basis.phi[p].name(),
                row.len(),
                basis.psi.len()
            )));
        }
        if let Some(value) = row.iter().find(|v| !v.is_finite()) {
            return Err(fail(format!("coefficients row {} ({}) holds {value}", p + 1, basis.phi[p].name())));
        }
    }
    if fit.point_count != fit.point.len() {
        return Err(fail(format!("point_count is {} but {} points are listed", fit.point_count, fit.point.len())));
    }
    if fit.point.len() < basis.size() {
        return Err(fail(format!("{} points for {} coefficients", fit.point.len(), basis.size())));
    }
    if !(fit.ridge.is_finite() && fit.ridge >= 0.0 && fit.conditioning.is_finite() && fit.conditioning >= 0.0) {
        return Err(fail(format!("ridge {} or conditioning {} is not a finite figure", fit.ridge, fit.conditioning)));
    }
    if fit.excess_coefficients.len() != basis.excess.len() {
        return Err(fail(format!(
            "excess_coefficients has {} values for {} corner terms of K",
            fit.excess_coefficients.len(),
            basis.excess.len()
        )));
    }
    if fit.shift_coefficients.len() != basis.shift.len() {
        return Err(fail(format!(
            "shift_coefficients has {} values for {} corner terms of D",
            fit.shift_coefficients.len(),
            basis.shift.len()
        )));
    }
    if let Some(value) = fit.excess_coefficients.iter().chain(&fit.shift_coefficients).find(|v| !v.is_finite()) {
        return Err(fail(format!("excess_coefficients or shift_coefficients holds {value}")));
    }
    let coefficients = DMatrix::from_fn(basis.phi.len(), basis.psi.len(), |p, q| fit.coefficients[p][q]);
    let with_excess = !basis.excess.is_empty();
    let with_shift = !basis.shift.is_empty();
    let residual = Residual {
        basis,
        coefficients,
        excess_coefficients: fit.excess_coefficients,
        shift_coefficients: fit.shift_coefficients,
        ridge: fit.ridge,
        conditioning: fit.conditioning,
    };

    // every point against the coefficients and the bound
    let mut reports = Vec::with_capacity(fit.point.len());
    for (index, stored) in fit.point.into_iter().enumerate() {
        let place = format!("point {} ({} at {} ns and {} pF)", index + 1, stored.corner, stored.slew, stored.load);
        let excess = match (stored.excess, with_excess) {
            (Some(value), true) => value,
            (None, false) => 0.0,
            (None, true) => return Err(fail(format!("{place}: no excess, which the terms of K need"))),
            (Some(_), false) => return Err(fail(format!("{place}: an excess, but the fit has no terms of K"))),
        };
        let shift = match (stored.shift, with_shift) {
            (Some(value), true) => value,
            (None, false) => 0.0,
            (None, true) => return Err(fail(format!("{place}: no shift, which the terms of D need"))),
            (Some(_), false) => return Err(fail(format!("{place}: a shift, but the fit has no terms of D"))),
        };
        let report = PointReport {
            corner: stored.corner,
            vdd: stored.vdd,
            temp: stored.temp,
            l: stored.l,
            slew: stored.slew,
            load: stored.load,
            simulated: stored.simulated,
            law: stored.law,
            excess,
            shift,
            fitted: stored.fitted,
            error_pct: stored.error_pct,
            error_ps: stored.error_ps,
        };
        let point = report.point();
        if let Some(fault) = point.fault() {
            return Err(fail(format!("{place}: {fault}")));
        }
        let expected = PointReport::new(
            &point,
            point.law + residual.value(point.slew, point.load, point.vdd, point.temp, point.l, point.excess, point.shift),
        );
        let stored_figures = [
            ("fitted", report.fitted, expected.fitted, STORED_TOLERANCE, "ns"),
            ("error_ps", report.error_ps, expected.error_ps, STORED_TOLERANCE * 1e3, "ps"),
            ("error_pct", report.error_pct, expected.error_pct, 1e-9 * expected.error_pct.abs().max(1.0), "%"),
        ];
        for (field, stored, computed, tolerance, unit) in stored_figures {
            if !(stored == computed || (stored - computed).abs() <= tolerance) {
                return Err(fail(format!(
                    "{place}: stored {field} is {stored:e} {unit}, but the coefficients give {computed:e} {unit}"
                )));
            }
        }
        if report.excess(limits) > 1.0 && fit.reaches_points {
            return Err(fail(format!(
                "{place}: misses {} % or {} ps by {:+.2} % ({:+.2} ps), but the fit says it reaches its points",
                limits.percent, limits.picoseconds, report.error_pct, report.error_ps
            )));
        }
        reports.push(report);
    }
    if !fit.reaches_points && reports.iter().all(|r| r.excess(limits) <= 1.0) {
        return Err(fail("the fit says it misses its points, but every point holds".to_string()));
    }
    Ok(FitEntry {
        output: fit.output,
        related_pin: fit.related_pin,
        timing_sense: fit.timing_sense,
        edge: fit.edge,
        table: fit.table,
        residual,
        reports,
        reaches_points: fit.reaches_points,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: Limits = Limits { percent: 5.0, picoseconds: 2.0 };
    const SUPPLIES: [f64; 3] = [1.55, 1.70, 2.00];
    const TEMPS: [f64; 3] = [-45.0, 60.0, 130.0];
    /// l at each supply (rows) and temperature (columns), largest at low supply and cold
    const CURRENT_LOG: [[f64; 3]; 3] = [[2.6, 0.9, 0.5], [1.2, 0.2, 0.05], [-0.3, -0.6, -0.7]];
    const SLEWS: [f64; 5] = [0.01, 0.05, 0.2, 0.6, 1.5];
    const LOADS: [f64; 5] = [0.0005, 0.002, 0.008, 0.03, 0.12];

    fn signoff_limits() -> Limits {
        Limits::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml"))).unwrap()
    }

    fn corner_name(vdd: f64, temp: f64) -> String {
        let temp = if temp < 0.0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
        let millivolts = (vdd * 1000.0).round() as i64;
        format!("tt_{temp}C_{}v{:02}", millivolts / 1000, millivolts % 1000 / 10)
    }

    /// A smooth stand-in for the level-2 law (ns)
    fn law(slew: f64, load: f64, vdd: f64, temp: f64) -> f64 {
        0.012 + 0.35 * slew + 4.5 * load * (1.8 / vdd) * (1.0 + 0.002 * (temp - 25.0))
    }

    /// Coefficients of 1 to 7 ps, alternating in sign
    fn known(basis: &Basis) -> DMatrix<f64> {
        DMatrix::from_fn(basis.phi.len(), basis.psi.len(), |p, q| {
            let sign = if (p + q) % 2 == 0 { 1.0 } else { -1.0 };
            sign * 1e-3 * (1 + (3 * p + 5 * q) % 7) as f64
        })
    }

    fn residual_of(basis: &Basis, coefficients: DMatrix<f64>) -> Residual {
        Residual { basis: basis.clone(), coefficients, excess_coefficients: Vec::new(), shift_coefficients: Vec::new(), ridge: 0.0, conditioning: 1.0 }
    }

    /// Points on the fit grid whose simulated value is the law plus the residual plus an extra
    fn grid(truth: &Residual, extra: impl Fn(usize) -> f64) -> Vec<FitPoint> {
        let mut points = Vec::new();
        for (a, vdd) in SUPPLIES.iter().enumerate() {
            for (b, temp) in TEMPS.iter().enumerate() {
                for slew in SLEWS {
                    for load in LOADS {
                        let l = CURRENT_LOG[a][b];
                        let law = law(slew, load, *vdd, *temp);
                        let simulated = law + truth.value(slew, load, *vdd, *temp, l, 0.0, 0.0) + extra(points.len());
                        let corner = corner_name(*vdd, *temp);
                        points.push(FitPoint { corner, vdd: *vdd, temp: *temp, l, slew, load, simulated, law, excess: 0.0, shift: 0.0 });
                    }
                }
            }
        }
        points
    }

    /// A stand-in K and D that differ from point to point and from every phi * psi (ns)
    fn features(slew: f64, load: f64, vdd: f64, temp: f64) -> (f64, f64) {
        let excess = 0.02 * slew * slew.sqrt() * (1.0 + 0.3 * (vdd - 1.8)) / (1.0 + 1e3 * load);
        let shift = 0.01 * (slew / (0.3 + slew)) * (1.0 + 0.001 * temp);
        (excess, shift)
    }

    /// The grid with K and D at each point, and a simulated value that holds their terms
    fn grid_with_features(truth: &Residual) -> Vec<FitPoint> {
        let mut points = grid(truth, |_| 0.0);
        for point in &mut points {
            (point.excess, point.shift) = features(point.slew, point.load, point.vdd, point.temp);
            point.simulated = point.law
                + truth.value(point.slew, point.load, point.vdd, point.temp, point.l, point.excess, point.shift);
        }
        points
    }

    fn point(vdd: f64, temp: f64, slew: f64, load: f64, simulated: f64, law: f64) -> FitPoint {
        FitPoint { corner: corner_name(vdd, temp), vdd, temp, l: 0.0, slew, load, simulated, law, excess: 0.0, shift: 0.0 }
    }

    fn small_basis() -> Basis {
        Basis { phi: vec![SlewLoadTerm::One], psi: vec![CornerTerm::Supply], excess: Vec::new(), shift: Vec::new() }
    }

    #[test]
    fn corner_names_follow_the_kit() {
        eprintln!("check the corner names of the test grid");
        assert_eq!(corner_name(1.55, -45.0), "tt_n45C_1v55");
        assert_eq!(corner_name(2.0, 130.0), "tt_130C_2v00");
        assert_eq!(corner_name(1.7, 60.0), "tt_060C_1v70");
    }

    #[test]
    fn fit_recovers_known_coefficients() {
        let limits = signoff_limits();
        let bases = [false, true].map(Basis::new);
        let delay_bases = [false, true].map(|cubic| Basis::new(cubic).with_corner_terms(&CornerTerm::DELAY));
        for basis in bases.into_iter().chain(delay_bases) {
            let truth = residual_of(&basis, known(&basis));
            let points = grid(&truth, |_| 0.0);
            eprintln!("fit {} coefficients to {} exact points", basis.size(), points.len());
            let (fitted, reports) = Residual::fit(&points, &basis, &limits, "exact data").unwrap();

            // every coefficient back
            let mut worst_relative: f64 = 0.0;
            for p in 0..basis.phi.len() {
                for q in 0..basis.psi.len() {
                    let want = truth.coefficients[(p, q)];
                    let relative = (fitted.coefficients[(p, q)] - want).abs() / want.abs();
                    worst_relative = worst_relative.max(relative);
                }
            }
            let worst_ps = reports.iter().map(|r| r.error_ps.abs()).fold(0.0, f64::max);
            eprintln!(
                "  conditioning {:.3e}, largest coefficient error {worst_relative:.2e} relative, largest point error {worst_ps:.2e} ps",
                fitted.conditioning
            );
            // The ridge pulls the weakest direction by (RIDGE / s)^2 of its value. Only the
            // widest basis, whose conditioning is near 6e-5 on this grid, is pulled past 1e-9.
            let pull = (RIDGE / fitted.conditioning).powi(2);
            assert!(worst_relative <= 1e-9_f64.max(10.0 * pull), "{worst_relative:e}");
            assert!(worst_ps <= 1e-6, "{worst_ps:e}");
            assert_eq!(fitted.ridge, RIDGE);
            assert_eq!(reports.len(), 225);
        }
    }

    #[test]
    fn fit_recovers_the_coefficients_of_k_and_d() {
        let limits = signoff_limits();
        for cubic in [false, true] {
            let basis = Basis::new(cubic).with_excess_and_shift(&CornerTerm::EXCESS, &CornerTerm::SHIFT);
            let mut truth = residual_of(&basis, known(&basis));
            truth.excess_coefficients = vec![0.4, -0.3, 0.2];
            truth.shift_coefficients = vec![0.05, -0.04, 0.03, -0.02, 0.01, -0.06, 0.07];
            let points = grid_with_features(&truth);
            eprintln!("fit {} coefficients, K and D among them, to {} exact points", basis.size(), points.len());
            let (fitted, reports) = Residual::fit(&points, &basis, &limits, "exact data").unwrap();
            let back = fitted.excess_coefficients.iter().chain(&fitted.shift_coefficients);
            let want = truth.excess_coefficients.iter().chain(&truth.shift_coefficients);
            let worst = back.zip(want).map(|(b, w)| (b - w).abs() / w.abs()).fold(0.0, f64::max);
            let worst_ps = reports.iter().map(|r| r.error_ps.abs()).fold(0.0, f64::max);
            eprintln!("  largest error of a K or D coefficient {worst:.2e} relative, largest point error {worst_ps:.2e} ps");
            assert!(worst <= 1e-6, "{worst:e}");
            assert!(worst_ps <= 1e-6, "{worst_ps:e}");
            assert_eq!(basis.size(), basis.phi.len() * 7 + 3 + 7);
            assert_eq!(basis.column_names()[basis.phi.len() * 7], "(K)(1)");
            assert_eq!(basis.column_names()[basis.phi.len() * 7 + 3], "(D)(v)");
        }

        eprintln!("check a basis whose K is zero at every point is refused as singular");
        let basis = Basis::new(false).with_excess_and_shift(&CornerTerm::EXCESS, &[]);
        let truth = residual_of(&basis, known(&basis));
        let points = grid(&truth, |_| 0.0);
        let error = Residual::solve(&points, &basis, &limits, "no K").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("do not determine the residual"), "{error}");
    }

    #[test]
    fn too_few_points_fail_naming_both_counts() {
        let basis = Basis::new(false);
        let truth = residual_of(&basis, known(&basis));
        let mut points = grid(&truth, |_| 0.0);
        points.truncate(basis.size() - 1);
        eprintln!("check {} points for {} coefficients", points.len(), basis.size());
        let error = Residual::fit(&points, &basis, &LIMITS, "Y from A").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("Y from A: 41 fit points for 42 coefficients"), "{error}");

        eprintln!("check one point against two coefficients, then two");
        let basis = Basis { phi: vec![SlewLoadTerm::One], psi: vec![CornerTerm::Supply, CornerTerm::Temperature], excess: Vec::new(), shift: Vec::new() };
        let first = point(2.0, 25.0, 0.1, 0.01, 0.1, 0.098);
        let error = Residual::fit(std::slice::from_ref(&first), &basis, &LIMITS, "two").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("1 fit points for 2 coefficients"), "{error}");
        let second = point(1.8, 125.0, 0.1, 0.01, 0.1, 0.103);
        let (fitted, _) = Residual::fit(&[first, second], &basis, &LIMITS, "two").unwrap();
        assert!((fitted.coefficients[(0, 0)] - 0.002).abs() < 1e-12, "{}", fitted.coefficients);
        assert!((fitted.coefficients[(0, 1)] + 0.003).abs() < 1e-12, "{}", fitted.coefficients);

        eprintln!("check an empty basis");
        let empty = Basis { phi: Vec::new(), psi: CornerTerm::ALL.to_vec(), excess: Vec::new(), shift: Vec::new() };
        assert!(Residual::fit(&points, &empty, &LIMITS, "empty").unwrap_err().contains("no terms"));
    }

    #[test]
    fn singular_sets_fail_naming_the_terms() {
        let basis = Basis::new(false);
        let truth = residual_of(&basis, known(&basis));

        eprintln!("check every point at one corner");
        let mut points = Vec::new();
        for slew in [0.01, 0.03, 0.1, 0.2, 0.5, 1.0, 1.5] {
            for load in [0.0005, 0.001, 0.003, 0.008, 0.02, 0.05, 0.12] {
                let law = law(slew, load, 1.55, -45.0);
                let simulated = law + truth.value(slew, load, 1.55, -45.0, 2.6, 0.0, 0.0);
                points.push(FitPoint { l: 2.6, ..point(1.55, -45.0, slew, load, simulated, law) });
            }
        }
        let error = Residual::fit(&points, &basis, &LIMITS, "one corner").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("one corner: the 49 fit points do not determine"), "{error}");
        assert!(error.contains("corner terms v, t, v*t, v^2, t^2, l, l*v are dependent over 1 corner"), "{error}");

        eprintln!("check every point at one load");
        let points: Vec<FitPoint> = grid(&truth, |_| 0.0).into_iter().filter(|p| p.load == 0.008).collect();
        let error = Residual::fit(&points, &basis, &LIMITS, "one load").unwrap_err();
        eprintln!("  {error}");
        assert!(
            error.contains("slew and load terms 1, S, x, S*x, x^2 are dependent over 5 slews and 1 load"),
            "{error}"
        );

        eprintln!("check slews that vary at one corner only");
        let points: Vec<FitPoint> =
            grid(&truth, |_| 0.0).into_iter().filter(|p| p.corner == "tt_n45C_1v55" || p.slew == 0.2).collect();
        let error = Residual::fit(&points, &basis, &LIMITS, "one slew").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("(S)(v), (S)(t)") && error.contains("(S^2)(l*v) are dependent"), "{error}");
        assert!(!error.contains("(x^2)("), "{error}");
    }

    #[test]
    fn non_finite_input_fails_naming_the_point() {
        let basis = Basis::new(false);
        let truth = residual_of(&basis, known(&basis));
        let clean = grid(&truth, |_| 0.0);
        type Spoil = fn(&mut FitPoint);
        let cases: [(&str, Spoil); 5] = [
            ("law NaN", |p| p.law = f64::NAN),
            ("l inf", |p| p.l = f64::INFINITY),
            ("simulated -inf", |p| p.simulated = f64::NEG_INFINITY),
            ("load 0, which is not positive", |p| p.load = 0.0),
            ("slew NaN", |p| p.slew = f64::NAN),
        ];
        for (says, spoil) in cases {
            for index in [0, 4, clean.len() - 1] {
                let mut points = clean.clone();
                spoil(&mut points[index]);
                let error = Residual::fit(&points, &basis, &LIMITS, "Y from A").unwrap_err();
                let name = format!("Y from A: fit point {} ({}", index + 1, points[index].corner);
                assert!(error.starts_with(&name) && error.ends_with(says), "{error}");
                if index == 4 {
                    eprintln!("  {error}");
                }
            }
        }
    }

    #[test]
    fn weight_takes_the_larger_bound() {
        eprintln!("check the weight on both sides of 40 ps, where 5 % is 2 ps");
        let cases =
            [(0.2, 1e-2), (0.041, 2.05e-3), (0.04, 2e-3), (0.039, 2e-3), (0.01, 2e-3), (0.0, 2e-3), (-0.1, 5e-3)];
        for (simulated, bound) in cases {
            let weight = weight(simulated, &LIMITS);
            eprintln!("  {simulated} ns: weight {weight:.4} per ns");
            assert!((weight * bound - 1.0).abs() < 1e-12, "{simulated}: {weight}");
        }

        eprintln!("check the bounds come from the limits");
        let other = Limits { percent: 10.0, picoseconds: 1.0 };
        assert!((weight(0.05, &other) - 200.0).abs() < 1e-9);
        assert!((weight(0.005, &other) - 1000.0).abs() < 1e-9);

        // One coefficient on v = 1 is the weighted mean of the two targets,
        // (100^2 * 4 ps + 500^2 * 1 ps) / (100^2 + 500^2) = 1.1153846 ps.
        eprintln!("check a two-point fit against the weighted mean worked by hand, in both orders");
        let large = point(2.0, 25.0, 0.1, 0.01, 0.2, 0.196);
        let small = point(2.0, 25.0, 0.1, 0.01, 0.01, 0.009);
        for points in [[large.clone(), small.clone()], [small, large]] {
            let (fitted, reports) = Residual::fit(&points, &small_basis(), &LIMITS, "mean").unwrap();
            let value = fitted.coefficients[(0, 0)];
            eprintln!(
                "  c = {:.7} ps, errors {:+.3} ps and {:+.3} ps",
                value * 1e3,
                reports[0].error_ps,
                reports[1].error_ps
            );
            assert!((value - 0.0011153846153846153).abs() < 1e-14, "{value}");
        }
    }

    /// Two points at v = 1 and v = -1 whose targets share an even part that c * v cannot follow
    fn even_miss(simulated: f64, miss: f64) -> Vec<FitPoint> {
        vec![
            point(2.0, 25.0, 0.1, 0.01, simulated, simulated - (0.01 + miss)),
            point(1.6, 25.0, 0.1, 0.01, simulated, simulated - (-0.01 + miss)),
        ]
    }

    #[test]
    fn self_check_just_inside_and_past_each_bound() {
        for (simulated, bound_ps) in [(0.1, 5.0), (0.02, 2.0)] {
            eprintln!("check a miss of just under and just over {bound_ps} ps at {simulated} ns");
            let inside = even_miss(simulated, (bound_ps - 0.01) * 1e-3);
            let (fitted, reports) = Residual::fit(&inside, &small_basis(), &LIMITS, "inside").unwrap();
            assert!((fitted.coefficients[(0, 0)] - 0.01).abs() < 1e-12);
            assert!((reports[0].error_ps + bound_ps - 0.01).abs() < 1e-9, "{:?}", reports[0]);

            let past = even_miss(simulated, (bound_ps + 0.01) * 1e-3);
            let error = Residual::fit(&past, &small_basis(), &LIMITS, "past").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("past: the residual cannot reach its own fit points, 2 of 2 miss"), "{error}");
            assert!(error.contains("worst tt_025C_2v00 at 0.1 ns and 0.01 pF"), "{error}");
        }
    }

    #[test]
    fn self_check_names_the_worst_point() {
        let basis = Basis::new(false);
        let truth = residual_of(&basis, known(&basis));
        let spike = 7 * 25 + 3 * 5 + 1;
        let points = grid(&truth, |index| if index == spike { 0.03 } else { 0.0 });
        eprintln!("check a 30 ps spike at {} that no term follows", points[spike].describe());

        // the named worst must be the one the reports rank first
        let residual = Residual::solve(&points, &basis, &LIMITS, "spike").unwrap();
        let reports = residual.reports(&points);
        let worst = worst(&reports, &LIMITS).unwrap().unwrap();
        eprintln!("  worst {} at {:.2} of the bound", worst.describe(), worst.excess(&LIMITS));
        assert_eq!(worst.describe(), points[spike].describe());
        let error =
            Residual::fit(&points, &basis, &LIMITS, "Y from A (negative_unate), rise input, cell_fall").unwrap_err();
        eprintln!("  {error}");
        assert!(
            error.starts_with("Y from A (negative_unate), rise input, cell_fall: the residual cannot reach"),
            "{error}"
        );
        assert!(error.contains(&format!("worst {}:", worst.describe())), "{error}");
        assert!(error.contains(&format!("{:+.2} ps", worst.error_ps)), "{error}");
    }

    #[test]
    fn worst_in_both_orders() {
        let report = |corner: &str, fitted: f64, simulated: f64| {
            PointReport::new(&FitPoint { corner: corner.into(), ..point(1.6, 25.0, 0.1, 0.01, simulated, 0.0) }, fitted)
        };
        eprintln!("check the worst point is found in either order");
        // 6 ps over 0.1 ns is 1.2 of the bound, 3 ps over 0.01 ns is 1.5
        let percent_side = report("a", 0.106, 0.1);
        let floor_side = report("b", 0.013, 0.01);
        for list in [[percent_side.clone(), floor_side.clone()], [floor_side.clone(), percent_side.clone()]] {
            assert_eq!(worst(&list, &LIMITS).unwrap(), Some(&floor_side));
            let error = check_reports(&list, &LIMITS, "order").unwrap_err();
            assert!(error.contains("2 of 2 miss") && error.contains("worst b at"), "{error}");
        }
        assert_eq!(worst(&[], &LIMITS).unwrap(), None);
        assert!(check_reports(&[], &LIMITS, "none").is_err());

        eprintln!("check a tie keeps the first");
        let first = report("first", 0.375, 0.5);
        let second = report("second", 0.625, 0.5);
        assert_eq!(worst(&[first.clone(), second.clone()], &LIMITS).unwrap(), Some(&first));
        assert_eq!(worst(&[second.clone(), first], &LIMITS).unwrap(), Some(&second));

        eprintln!("check a fitted value without a finite error fails first and last");
        let broken = report("nan", f64::NAN, 0.1);
        for list in [[broken.clone(), percent_side.clone()], [percent_side, broken]] {
            let error = worst(&list, &LIMITS).unwrap_err();
            assert!(error.starts_with("nan at 0.1 ns and 0.01 pF"), "{error}");
        }
    }

    #[test]
    fn residual_vanishes_at_the_calibration_corner() {
        let basis = Basis::new(true);
        let residual = residual_of(&basis, known(&basis));
        eprintln!("check {} coefficients give zero at 1.8 V, 25 C and l = 0", basis.size());
        for slew in SLEWS {
            for load in LOADS {
                assert_eq!(residual.value(slew, load, 1.8, 25.0, 0.0, 0.0, 0.0), 0.0, "{slew} ns, {load} pF");
            }
        }
        let off = residual.value(0.2, 0.008, 1.81, 25.0, 0.0, 0.0, 0.0);
        eprintln!("  10 mV off the corner it is {off:.4e} ns");
        assert!(off.abs() > 1e-6);
    }

    #[test]
    fn delay_basis_adds_l_squared_once() {
        eprintln!("check the delay basis: the common terms, then l^2, taken once");
        let basis = Basis::new(false).with_corner_terms(&CornerTerm::DELAY);
        assert_eq!(basis.psi_names(), ["v", "t", "v*t", "v^2", "t^2", "l", "l*v", "l^2"]);
        assert_eq!(basis.with_corner_terms(&CornerTerm::DELAY), basis);
        assert_eq!(Basis::new(true).with_corner_terms(&CornerTerm::DELAY).size(), 72);
        assert_eq!(CornerTerm::from_name("l^2"), Some(CornerTerm::Current2));
        assert_eq!(CornerTerm::from_name("l^3"), None);

        // (S)(l^2) at 0.3 ns, 1.6 V, 125 C and l = 0.7: 0.004 * 0.3 * 0.49 = 0.000588 ns,
        // and zero at the calibration corner, where l is 0
        let mut coefficients = DMatrix::zeros(6, 8);
        coefficients[(1, 7)] = 0.004;
        let residual = residual_of(&basis, coefficients);
        let value = residual.value(0.3, 0.01, 1.6, 125.0, 0.7, 0.0, 0.0);
        eprintln!("  {value:.8} ns");
        assert!((value - 0.000588).abs() < 1e-12, "{value}");
        assert_eq!(residual.value(0.3, 0.01, 1.8, 25.0, 0.0, 0.0, 0.0), 0.0);
    }

    #[test]
    fn value_against_a_hand_sum() {
        let basis = Basis::new(false);
        let mut coefficients = DMatrix::zeros(6, 7);
        coefficients[(3, 2)] = 0.003;
        coefficients[(0, 5)] = -0.002;
        coefficients[(5, 3)] = 0.0005;
        let residual = residual_of(&basis, coefficients);

        // At 0.3 ns, 10 fF (x = ln 10 = 2.302585), 1.6 V (v = -1), 125 C (t = 1) and l = 0.7:
        // 0.003 * 0.690776 * -1 - 0.002 * 0.7 + 0.0005 * 5.301898 * 1 = -0.00082138 ns
        eprintln!("check (S*x)(v*t), (1)(l) and (x^2)(v^2) against a sum by hand");
        let value = residual.value(0.3, 0.01, 1.6, 125.0, 0.7, 0.0, 0.0);
        eprintln!("  {value:.8} ns");
        assert!((value + 0.00082138).abs() < 1e-8, "{value}");
        assert_eq!(basis.column_names()[3 * 7 + 2], "(S*x)(v*t)");

        // K = 4 ps and D = -3 ps by (K)(1) 0.5, (K)(t) 0.25 and (D)(v) 0.1 at the same point:
        // 4 * (0.5 + 0.25 * 1) - 3 * 0.1 * -1 = 3.3 ps more
        eprintln!("check (K)(1), (K)(t) and (D)(v) against a sum by hand");
        let mut with = residual_of(&basis.with_excess_and_shift(&CornerTerm::EXCESS, &CornerTerm::SHIFT), residual.coefficients.clone());
        with.excess_coefficients = vec![0.5, 0.25, 0.0];
        with.shift_coefficients = vec![0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0];
        let more = with.value(0.3, 0.01, 1.6, 125.0, 0.7, 0.004, -0.003) - value;
        eprintln!("  {:.6} ps more", more * 1e3);
        assert!((more - 0.0033).abs() < 1e-12, "{more}");
        assert_eq!(with.value(0.3, 0.01, 1.6, 125.0, 0.7, 0.0, 0.0), value);
    }

    fn sample_file() -> ResidualFile {
        let mut fits = Vec::new();
        for (table, edge) in [("cell_fall", "rise"), ("fall_transition", "rise")] {
            let basis = match table {
                "cell_fall" => Basis::new(true).with_corner_terms(&CornerTerm::DELAY),
                _ => Basis::new(false).with_excess_and_shift(&CornerTerm::EXCESS, &CornerTerm::SHIFT),
            };
            let mut truth = residual_of(&basis, known(&basis));
            truth.excess_coefficients = vec![0.1; basis.excess.len()];
            truth.shift_coefficients = vec![-0.05; basis.shift.len()];
            let points = if basis.excess.is_empty() { grid(&truth, |_| 0.0) } else { grid_with_features(&truth) };
            let (residual, reports) = Residual::fit(&points, &basis, &LIMITS, table).unwrap();
            fits.push(FitEntry {
                output: "Y".into(),
                related_pin: "A".into(),
                timing_sense: "negative_unate".into(),
                edge: edge.into(),
                table: table.into(),
                residual,
                reports,
                reaches_points: true,
            });
        }
        ResidualFile { cell: "sky130_fd_sc_hd__inv_1".into(), limits: LIMITS, fits }
    }

    #[test]
    fn file_round_trip() {
        let folder = std::env::temp_dir().join(format!("lastcorner-residual-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let stages = folder.join("sky130_fd_sc_hd__inv_1.stages.toml");
        let path = ResidualFile::path_beside(&stages).unwrap();
        assert_eq!(path, folder.join("sky130_fd_sc_hd__inv_1.residual.toml"));
        assert!(ResidualFile::path_beside(&folder.join("inv_1.lib")).is_err());
        assert!(ResidualFile::path_beside(&folder.join(".stages.toml")).is_err());

        let file = sample_file();
        assert_eq!(file.fits[1].residual.basis.excess, CornerTerm::EXCESS);
        assert!(file.fits[1].reports.iter().all(|r| r.excess != 0.0 && r.shift != 0.0));
        eprintln!("write and read {}", path.display());
        file.write(&path, "lastcorner residual").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# generated by lastcorner residual\n"));
        let back = ResidualFile::read(&path, &LIMITS).unwrap();
        assert_eq!(back, file);
        for fit in &back.fits {
            eprintln!("  {}", fit.summary(&LIMITS).unwrap());
        }

        eprintln!("check a file that would not read back is not written over the old one");
        let mut spoiled = file.clone();
        spoiled.fits[1].edge = "up".into();
        let error = spoiled.write(&path, "lastcorner residual").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("edge \"up\" is neither rise nor fall"), "{error}");
        assert_eq!(ResidualFile::read(&path, &LIMITS).unwrap(), file);
        let leftovers: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(leftovers.len(), 1, "{leftovers:?}");

        eprintln!("check a missing file and other limits fail naming the file");
        let error = ResidualFile::read(&folder.join("missing.residual.toml"), &LIMITS).unwrap_err();
        assert!(error.contains("missing.residual.toml"), "{error}");
        let other = Limits { percent: 5.0, picoseconds: 1.5 };
        let error = ResidualFile::read(&path, &other).unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with(&path.display().to_string()), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn garbled_file_fails_naming_file_and_entry() {
        let text = sample_file().to_text("lastcorner residual");
        let second = text.match_indices("[[fit]]").nth(1).unwrap().0;
        let (head, tail) = text.split_at(second);

        // each case spoils the second entry unless it is a header fault
        let first_row = |t: &str| t.lines().find(|l| l.starts_with("  [")).unwrap().to_string();
        let row = first_row(tail);
        let shorter = row.rsplit_once(", ").unwrap().0.to_string() + "],";
        let one_value = row.split(", ").nth(1).unwrap().to_string();
        let point_line = tail.lines().find(|l| l.starts_with("  { corner")).unwrap().to_string();
        let fitted = point_line.split("fitted = ").nth(1).unwrap().split(',').next().unwrap().to_string();
        let excess = format!(" excess = {},", point_line.split(" excess = ").nth(1).unwrap().split(',').next().unwrap());
        let shift_list = tail.lines().find(|l| l.starts_with("shift_coefficients = [")).unwrap().to_string();
        let fewer_shifts = shift_list.rsplit_once(", ").unwrap().0.to_string() + "]";
        let cases: Vec<(&str, String, &str)> = vec![
            ("missing coefficient", tail.replacen(&row, &shorter, 1), "fit 2 (Y from A (negative_unate), rise input, fall_transition): coefficients row 1 (1) has 6 values for 7 corner terms"),
            ("wrong point count", tail.replacen("point_count = 225", "point_count = 224", 1), "fit 2 (Y from A (negative_unate), rise input, fall_transition): point_count is 224 but 225 points"),
            ("non-number", tail.replacen(&one_value, "\"abc\"", 1), ": fit 2: "),
            ("missing coefficients", cut_lines(tail, "coefficients = [", "]"), ": fit 2: missing field `coefficients`"),
            ("unknown term", tail.replacen("\"S*x\"", "\"S*y\"", 1), "fit 2 (Y from A (negative_unate), rise input, fall_transition): \"S*y\" is no slew and load term"),
            ("stored fitted value", tail.replacen(&format!("fitted = {fitted}"), &format!("fitted = {}", fitted.parse::<f64>().unwrap() + 1e-6), 1), "point 1 (tt_n45C_1v55 at 0.01 ns and 0.0005 pF): stored fitted is"),
            ("wrong edge", tail.replacen("edge = \"rise\"", "edge = \"up\"", 1), "edge \"up\" is neither rise nor fall"),
            ("repeated entry", tail.replacen("fall_transition", "cell_fall", 1), "fit 2 (Y from A (negative_unate), rise input, cell_fall) repeats fit 1"),
            ("cut short", tail[..tail.len() / 2].to_string(), ": fit 2: "),
            ("point without K", tail.replacen(&excess, "", 1), "point 1 (tt_n45C_1v55 at 0.01 ns and 0.0005 pF): no excess, which the terms of K need"),
            ("missing coefficient of D", tail.replacen(&shift_list, &fewer_shifts, 1), "shift_coefficients has 6 values for 7 corner terms of D"),
            ("1 among the corner terms", tail.replacen("psi = [\"v\"", "psi = [\"1\"", 1), "psi or shift_psi holds \"1\", which only K takes"),
            ("unknown term of K", tail.replacen("excess_psi = [\"1\"", "excess_psi = [\"w\"", 1), "\"w\" is no corner term of K"),
        ];
        for (case, spoiled, says) in cases {
            assert_ne!(spoiled, tail, "{case}");
            let error = ResidualFile::parse(&format!("{head}{spoiled}"), "inv_1.residual.toml", &LIMITS).unwrap_err();
            eprintln!("  {case}: {error}");
            assert!(error.starts_with("inv_1.residual.toml"), "{case}: {error}");
            assert!(error.contains(says), "{case}: {error}");
        }

        eprintln!("check header faults");
        let headers = [
            (
                "no first line",
                text.replacen("# generated by lastcorner residual\n", "", 1),
                "inv_1.residual.toml:1: the first line",
            ),
            ("corner scale", text.replacen("vdd_step = 0.2", "vdd_step = 0.1", 1), "vdd_step is 0.1"),
            ("no entries", head[..head.find("[[fit]]").unwrap()].to_string(), "missing field `fit`"),
        ];
        for (case, spoiled, says) in headers {
            let error = ResidualFile::parse(&spoiled, "inv_1.residual.toml", &LIMITS).unwrap_err();
            eprintln!("  {case}: {error}");
            assert!(error.starts_with("inv_1.residual.toml") && error.contains(says), "{case}: {error}");
        }
    }

    /// Text without the lines from the one starting with `from` to the next that is `to`
    fn cut_lines(text: &str, from: &str, to: &str) -> String {
        let mut kept = Vec::new();
        let mut cutting = false;
        for line in text.lines() {
            if line.starts_with(from) {
                cutting = true;
            } else if cutting && line == to {
                cutting = false;
                continue;
            }
            if !cutting {
                kept.push(line);
            }
        }
        kept.join("\n") + "\n"
    }

    #[test]
    fn file_refuses_a_point_past_the_bound() {
        let mut file = sample_file();
        file.fits.truncate(1);
        let report = &mut file.fits[0].reports[1];
        let fitted = report.fitted;
        *report = PointReport::new(&FitPoint { simulated: fitted + 0.003, ..report.point() }, fitted);
        eprintln!("check a stored point 3 ps off a small value fails");
        let error = ResidualFile::parse(&file.to_text("test"), "r.toml", &LIMITS).unwrap_err();
        eprintln!("  {error}");
        assert!(
            error.starts_with("r.toml: fit 1 (") && error.contains("point 2 (") && error.contains("misses 5 % or 2 ps"),
            "{error}"
        );

        eprintln!("the same point is read when the fit says that it misses its points");
        file.fits[0].reaches_points = false;
        let read = ResidualFile::parse(&file.to_text("test"), "r.toml", &LIMITS).unwrap();
        assert!(!read.fits[0].reaches_points);

        eprintln!("a fit that says it misses while every point holds fails");
        let mut file = sample_file();
        file.fits[0].reaches_points = false;
        let error = ResidualFile::parse(&file.to_text("test"), "r.toml", &LIMITS).unwrap_err();
        assert!(error.contains("says it misses its points, but every point holds"), "{error}");
    }
}
