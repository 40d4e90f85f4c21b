//! Transition-time constant

/// Straight line through (x, y) by least squares
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
    /// Largest distance of a point from the line, over the point's own value
    pub worst_deviation: f64,
}

pub fn fit_line(x: &[f64], y: &[f64]) -> Result<Line, String> {
    if x.len() != y.len() {
        return Err(format!("{} load ratios but {} transitions", x.len(), y.len()));
    }
    if x.len() < 2 {
        return Err(format!("{} loads, at least 2 are needed for a slope", x.len()));
    }
    if let Some(index) = x.iter().zip(y).position(|(a, b)| !a.is_finite() || !b.is_finite()) {
        return Err(format!("load {index} has a value that is not finite"));
    }
    if let Some(index) = y.iter().position(|b| *b == 0.0) {
        return Err(format!("load {index} has a transition of zero, so its deviation from the line has no size"));
    }
    let n = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / n;
    let mean_y = y.iter().sum::<f64>() / n;
    let spread: f64 = x.iter().map(|a| (a - mean_x).powi(2)).sum();
    if spread <= 0.0 {
        return Err("every load ratio is the same, so there is no slope".to_string());
    }
    let slope = x.iter().zip(y).map(|(a, b)| (a - mean_x) * (b - mean_y)).sum::<f64>() / spread;
    let intercept = mean_y - slope * mean_x;
    let worst_deviation = x
        .iter()
        .zip(y)
        .map(|(a, b)| ((intercept + slope * a - b) / b).abs())
        .fold(0.0, f64::max);
    Ok(Line {
        slope,
        intercept,
        worst_deviation,
    })
}

/// tau of equation 3: the slope of the full-swing output transition against
/// C_L / C_IN over the structure's symmetry factor
pub fn tau_from_transitions(ratios: &[f64], transitions: &[f64], symmetry: f64) -> Result<(f64, Line), String> {
    if !(symmetry.is_finite() && symmetry >= 1.0) {
        return Err(format!("symmetry factor {symmetry} is below 1"));
    }
    let line = fit_line(ratios, transitions)?;
    if line.slope <= 0.0 {
        return Err(format!(
            "transition does not grow with the load (slope {:e} s)",
            line.slope
        ));
    }
    Ok((line.slope / symmetry, line))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slope_of_a_line() {
        let ratios = [2.0, 4.0, 6.0, 8.0, 10.0];
        let transitions: Vec<f64> = ratios.iter().map(|m| 3e-12 + 14e-12 * m).collect();
        let (tau, line) = tau_from_transitions(&ratios, &transitions, 2.5).unwrap();
        assert!((tau - 5.6e-12).abs() < 1e-24, "{tau:e}");
        assert!((line.intercept - 3e-12).abs() < 1e-24);
        assert!(line.worst_deviation < 1e-12);
    }

    #[test]
    fn deviation_names_the_worst_point() {
        let ratios = [2.0, 4.0, 6.0];
        let transitions = [20e-12, 40e-12, 66e-12];
        let line = fit_line(&ratios, &transitions).unwrap();
        assert!((line.slope - 11.5e-12).abs() < 1e-24);
        // line at 2: 19e-12 against 20e-12, at 4: 42e-12 against 40e-12
        assert!((line.worst_deviation - 0.05).abs() < 1e-12, "{}", line.worst_deviation);
    }

    #[test]
    fn bad_inputs_fail() {
        assert!(fit_line(&[2.0, 4.0], &[1.0]).is_err());
        assert!(fit_line(&[2.0], &[1.0]).is_err());
        assert!(fit_line(&[2.0, 2.0], &[1.0, 2.0]).is_err());
        assert!(fit_line(&[2.0, f64::NAN], &[1.0, 2.0]).is_err());
        assert!(tau_from_transitions(&[2.0, 4.0], &[2.0, 1.0], 2.0).is_err());
        assert!(tau_from_transitions(&[2.0, 4.0], &[1.0, 2.0], 0.99).is_err());
        assert!(tau_from_transitions(&[2.0, 4.0], &[1.0, 2.0], 1.0).is_ok());
    }

    #[test]
    fn zero_transition_fails_first_and_last() {
        // the line passes through each zero, so its deviation would be 0 / 0
        let ratios = [2.0, 4.0, 6.0];
        for transitions in [[0.0, 20e-12, 40e-12], [40e-12, 20e-12, 0.0]] {
            let error = fit_line(&ratios, &transitions).unwrap_err();
            assert!(error.contains("zero"), "{error}");
        }
    }
}
