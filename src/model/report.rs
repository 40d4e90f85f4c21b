//! Fit files and reports

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::model::bench::{FIRST_WINDOW, INPUT_EDGE, LOAD_RATIOS, SETTLED, TIME_STEP};
use crate::model::device::{self, Device};
use crate::model::fit::{vt_bound, FitReport, ALPHA_BOUND, DELTA_BOUND, NAMES, VT_HEADROOM, XK_BOUND};
use crate::model::flow::{
    DeviceFit, DeviceInversion, Effort, FitRun, InversionRun, HAND_BOUND, INTEGRAL_BOUND, INVERSION_BOUND, PAIRS,
    TARGET_BOUND,
};
use crate::model::points::{
    Point, CALIBRATION, INVERSION_TEMPS, SWEEP, SWEEP_DROPPED, TABLE_SUPPLIES, TABLE_TEMPS, TARGETS,
};

const FIT_GENERATOR: &str = "lastcorner fit";
const INVERSION_GENERATOR: &str = "lastcorner inversion";

/// Write through a temporary file beside the final target, then rename
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    crate::files::write_text(path, text)
}

/// Fitted parameters of one device, as the scaler reads them
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceFile {
    pub device: String,
    pub model: String,
    /// Devices of the model in series, 1 for a single device
    pub series: u32,
    pub polarity: String,
    /// Output edge the device sets, "fall" or "rise"
    pub edge: String,
    pub width_um: f64,
    pub length_um: f64,
    pub partner: String,
    pub symmetry: f64,
    pub calibration: CalibrationSection,
    pub parameters: ParameterSection,
    pub check: CheckSection,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CalibrationSection {
    pub corner: String,
    pub vdd: f64,
    /// Temperature (K)
    pub theta: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ParameterSection {
    pub tau_nom_ps: f64,
    pub vt_nom_v: f64,
    pub delta_v_per_k: f64,
    pub delta_stderr_v_per_k: f64,
    pub xk: f64,
    pub xk_stderr: f64,
    pub alpha: f64,
    pub alpha_stderr: f64,
    pub correlation_xk_alpha: f64,
    pub vt_nom_stderr_v: f64,
    /// Extracted saturation threshold at the calibration point, where the fit starts
    pub vt_extracted_v: f64,
    /// Least-squares delta of the extracted thresholds, where the fit starts
    pub delta_extracted_v_per_k: f64,
    pub delta_extracted_stderr_v_per_k: f64,
    pub correlation_vt_delta: f64,
    pub correlation_vt_xk: f64,
    pub correlation_vt_alpha: f64,
    pub correlation_delta_xk: f64,
    pub correlation_delta_alpha: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckSection {
    pub target_worst_pct: f64,
    pub target_worst_corner: String,
    pub target_bound_pct: f64,
    pub target_holds: bool,
    pub on_current_error_pct: f64,
    /// "holds", "misses", or "no bound" for a P device
    pub on_current_result: String,
    pub on_current_bound_pct: f64,
    pub integral_error_pct: f64,
    pub integral_bound_pct: f64,
    pub integral_holds: bool,
    /// A contrast device, whose missed target does not fail the fit
    pub contrast: bool,
}

impl DeviceFile {
    pub fn from_fit(fit: &DeviceFit) -> Result<DeviceFile, String> {
        let device = fit.device;
        let fixed = fit.model.fixed;
        let report = &fit.report;
        let worst = fit.worst_target()?;
        Ok(DeviceFile {
            device: device.name.to_string(),
            model: device.model(),
            series: device.series,
            polarity: device.polarity.to_string(),
            edge: device.edge_name().to_string(),
            width_um: device.width,
            length_um: device.length,
            partner: device.partner.to_string(),
            symmetry: device.symmetry(),
            calibration: CalibrationSection {
                corner: CALIBRATION.corner(),
                vdd: fixed.vdd_nom,
                theta: fixed.theta_nom,
            },
            parameters: ParameterSection {
                tau_nom_ps: fixed.tau_nom * 1e12,
                vt_nom_v: fit.model.vt_nom,
                delta_v_per_k: fit.model.delta,
                delta_stderr_v_per_k: report.parameter("delta").stderr,
                xk: fit.model.xk,
                xk_stderr: report.parameter("Xk").stderr,
                alpha: fit.model.alpha,
                alpha_stderr: report.parameter("alpha").stderr,
                correlation_xk_alpha: report.correlation_of("Xk", "alpha"),
                vt_nom_stderr_v: report.parameter("V_T0").stderr,
                vt_extracted_v: fit.vt_extracted,
                delta_extracted_v_per_k: fit.delta_extracted,
                delta_extracted_stderr_v_per_k: fit.delta_extracted_stderr,
                correlation_vt_delta: report.correlation_of("V_T0", "delta"),
                correlation_vt_xk: report.correlation_of("V_T0", "Xk"),
                correlation_vt_alpha: report.correlation_of("V_T0", "alpha"),
                correlation_delta_xk: report.correlation_of("delta", "Xk"),
                correlation_delta_alpha: report.correlation_of("delta", "alpha"),
            },
            check: CheckSection {
                target_worst_pct: worst.error * 100.0,
                target_worst_corner: worst.point.corner(),
                target_bound_pct: TARGET_BOUND * 100.0,
                target_holds: fit.targets_hold(),
                on_current_error_pct: fit.hand.error * 100.0,
                on_current_result: bound_result(fit.hand_holds()).to_string(),
                on_current_bound_pct: HAND_BOUND * 100.0,
                integral_error_pct: fit.hand.integral_error * 100.0,
                integral_bound_pct: INTEGRAL_BOUND * 100.0,
                integral_holds: fit.integral_holds(),
                contrast: fit.device.contrast,
            },
        })
    }

    pub fn to_text(&self) -> Result<String, String> {
        let body = toml::to_string(self).map_err(|e| format!("{}: {e}", self.device))?;
        Ok(format!("# generated by {FIT_GENERATOR}\n{body}"))
    }

    /// Read a fit file, naming the file and line of any fault
    pub fn read(path: &Path) -> Result<DeviceFile, String> {
        let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let file: DeviceFile = toml::from_str(&text).map_err(|error: toml::de::Error| match error.span() {
            Some(span) => {
                let line = text.as_bytes()[..span.start.min(text.len())]
                    .iter()
                    .filter(|b| **b == b'\n')
                    .count()
                    + 1;
                format!("{}:{line}: {}", path.display(), error.message())
            }
            None => format!("{}: {}", path.display(), error.message()),
        })?;

        // check the series count, against the device table where it knows the device
        let at = match text.lines().position(|line| line.split('=').next().map(str::trim) == Some("series")) {
            Some(index) => format!("{}:{}", path.display(), index + 1),
            None => path.display().to_string(),
        };
        if file.series == 0 {
            return Err(format!("{at}: series is 0, but a pull network holds at least one device"));
        }
        if let Some(known) = device::find(&file.device) {
            if known.series != file.series {
                return Err(format!(
                    "{at}: series is {}, but {} has {} in series in the device table",
                    file.series, file.device, known.series
                ));
            }
        }
        Ok(file)
    }
}

/// The fit of one device in lmfit's layout
pub fn lmfit_text(fit: &DeviceFit) -> String {
    let report: &FitReport = &fit.report;
    let mut text = String::new();
    let _ = writeln!(text, "# generated by {FIT_GENERATOR}");
    let _ = writeln!(text, "[[Model]]");
    let _ = writeln!(
        text,
        "    {} of {}: tau_nom * (theta/theta_nom)^Xk * (V/V_nom) * ((V_nom - V_T0) / (V - V_T0 + delta*(theta - theta_nom)))^alpha",
        fit.device.tau_name(),
        fit.device.name
    );
    let fixed = fit.model.fixed;
    let _ = writeln!(
        text,
        "    fixed: tau_nom = {:.4} ps, V_nom = {} V, theta_nom = {} K",
        fixed.tau_nom * 1e12,
        fixed.vdd_nom,
        fixed.theta_nom
    );
    let _ = writeln!(
        text,
        "    extracted: V_Tnom = {:.4} V, delta = {:.4} +/- {:.4} mV/K (the starting values of V_T0 and delta)",
        fit.vt_extracted,
        fit.delta_extracted * 1e3,
        fit.delta_extracted_stderr * 1e3
    );
    let _ = writeln!(text, "[[Fit Statistics]]");
    let _ = writeln!(text, "    # fitting method   = Levenberg-Marquardt");
    let _ = writeln!(text, "    # function evals   = {}", report.evaluations);
    let _ = writeln!(text, "    # data points      = {}", report.rows);
    let _ = writeln!(text, "    # variables        = {}", report.parameters.len());
    let _ = writeln!(text, "    chi-square         = {:.6e}", report.chi_square);
    let _ = writeln!(text, "    reduced chi-square = {:.6e}", report.reduced_chi_square);
    let _ = writeln!(text, "    termination        = {}", report.termination);
    let _ = writeln!(text, "[[Variables]]");
    for parameter in &report.parameters {
        let _ = writeln!(
            text,
            "    {:<6} {:.8} +/- {:.8} ({:.2}%) (init = {}) bounds [{}, {}]",
            format!("{}:", parameter.name),
            parameter.value,
            parameter.stderr,
            100.0 * parameter.stderr / parameter.value.abs(),
            parameter.initial,
            parameter.bound.low,
            parameter.bound.high
        );
    }
    // list every pair, largest first, as lmfit does
    let _ = writeln!(text, "[[Correlations]]");
    let mut pairs = Vec::new();
    for first in 0..NAMES.len() {
        for second in first + 1..NAMES.len() {
            pairs.push((NAMES[first], NAMES[second], report.correlation[first][second]));
        }
    }
    pairs.sort_by(|a, b| b.2.abs().total_cmp(&a.2.abs()));
    for (first, second, value) in pairs {
        let _ = writeln!(text, "    {:<18} = {value:+.4}", format!("C({first}, {second})"));
    }
    let _ = writeln!(text, "[[Residuals]] model / ngspice - 1");
    for residual in &report.residuals {
        let note = if residual.fitted {
            ""
        } else {
            "  (calibration point, not a row of the fit)"
        };
        let _ = writeln!(
            text,
            "    {:.2} V {:>6.1} K  ngspice {:8.4} ps  model {:8.4} ps  {:+7.3} %{note}",
            residual.sample.vdd,
            residual.sample.theta,
            residual.sample.tau * 1e12,
            residual.model * 1e12,
            residual.relative * 100.0
        );
    }
    text
}

/// Items joined with commas and a final "and"
fn spoken_list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [only] => only.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn bound_result(value: Option<bool>) -> &'static str {
    match value {
        Some(value) => holds(value),
        None => "no bound",
    }
}

fn holds(value: bool) -> &'static str {
    if value {
        "holds"
    } else {
        "misses"
    }
}

fn generator_line(generator: &str, names: &[&str]) -> String {
    format!(
        "<!-- generated by {generator} {}; rebuild with make model-reports -->\n",
        names.join(" ")
    )
}

fn effort_table(text: &mut String, effort: &Effort) {
    let _ = writeln!(
        text,
        "Points answered by the cache were simulated by an earlier run, earlier in this run or by a job beside it, such as lastcorner inversion under make -j. The cache key holds the deck as ngspice reads it, with every include resolved, and the ngspice version, so a cached point is the result of the same simulation.\n"
    );
    let _ = writeln!(text, "| figure | value |");
    let _ = writeln!(text, "|---|---|");
    let _ = writeln!(text, "| ngspice runs | {} |", effort.runs);
    let _ = writeln!(text, "| points answered by the cache | {} |", effort.cached);
    let _ = writeln!(text, "| deck loads with the device models | {} |", effort.deck_loads);
    let _ = writeln!(text, "| transients run again with a longer window | {} |", effort.longer_windows);
    let _ = writeln!(text, "| wall time | {:.1} s |", effort.seconds);
}

fn paper_table(text: &mut String) {
    let _ = writeln!(text, "| paper, table 2 | A NMOS | A PMOS | B NMOS | B PMOS |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    let _ = writeln!(text, "| inversion point | 0.92 V | 1.08 V | 1.05 V | 1.38 V |");
    let _ = writeln!(text, "| V_T nominal | 0.56 V | 0.47 V | 0.64 V | 0.56 V |");
}

fn inversion_table(text: &mut String, inversions: &[DeviceInversion]) {
    let mut header = "| device |".to_string();
    let mut rule = "|---|".to_string();
    for (cold, hot) in PAIRS {
        header.push_str(&format!(" {cold} C / {hot} C |"));
        rule.push_str("---|");
    }
    for temp in INVERSION_TEMPS {
        header.push_str(&format!(" V_T at {temp} C |"));
        rule.push_str("---|");
    }
    let _ = writeln!(text, "{header}\n{rule}");
    for inversion in inversions {
        let mut row = format!("| {} |", inversion.device.name);
        for (crossing, all) in inversion.crossings.iter().zip(&inversion.all_crossings) {
            let mut cell = crossing.to_string();
            if all.len() > 1 {
                let rest: Vec<String> = all[1..].iter().map(|v| format!("{v:.3} V")).collect();
                cell.push_str(&format!(" (and {})", rest.join(", ")));
            }
            row.push_str(&format!(" {cell} |"));
        }
        for (_, vt) in &inversion.thresholds {
            row.push_str(&format!(" {vt:.3} V |"));
        }
        let _ = writeln!(text, "{row}");
    }
}

fn second_run_table(text: &mut String, inversions: &[DeviceInversion]) {
    let _ = writeln!(
        text,
        "| device | supply | Id at -40 C | Id at 125 C | difference | bound | result |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for inversion in inversions {
        match &inversion.second_run {
            Some(run) => {
                let _ = writeln!(
                    text,
                    "| {} | {:.4} V | {:.3} uA | {:.3} uA | {:+.3} % | {} % | {} |",
                    inversion.device.name,
                    run.vdd,
                    run.cold * 1e6,
                    run.hot * 1e6,
                    run.difference * 100.0,
                    INVERSION_BOUND * 100.0,
                    holds(run.holds())
                );
            }
            None => {
                let _ = writeln!(
                    text,
                    "| {} | none below 1.95 V | | | | {} % | not run |",
                    inversion.device.name,
                    INVERSION_BOUND * 100.0
                );
            }
        }
    }
}

fn device_names(devices: impl Iterator<Item = &'static Device>) -> Vec<&'static str> {
    devices.map(|device| device.name).collect()
}

fn missing_n_hvt(text: &mut String) {
    let _ = writeln!(
        text,
        "The kit has no nfet_01v8_hvt, because sky130 has no high-threshold NMOS. The hd cells are built from nfet_01v8 and pfet_01v8_hvt (and special variants of both), so nfet_01v8 stands for both N flavours. pfet_01v8 is fitted beside them, and nfet_01v8_lvt and pfet_01v8_lvt are a contrast."
    );
}

/// The paragraph on stacks, with each stack's tau over that of its own device
/// where the run holds both
fn stack_method(text: &mut String, run: &FitRun) {
    let stacks: Vec<&DeviceFit> = run.fits.iter().filter(|fit| fit.device.is_stack()).collect();
    if stacks.is_empty() {
        return;
    }
    let names: Vec<String> = stacks.iter().map(|fit| fit.device.name.to_string()).collect();
    let _ = writeln!(
        text,
        "The stacks {} are pull networks of devices in series, named after their device and count. A stack takes the place of the single device in the same test structure, and its partner stays a single device. Every gate of the stack is on the one fast input, so all its devices turn on together and each sees the source and body bias that the series connection itself sets. Their devices have the widths of the cells' own stacks, those of nand2_1 for N and of nor2_1 for P, as the parameter table gives them. Like the single devices, the stacks are given no diffusion areas, so their internal nodes hold the devices' intrinsic capacitance alone.\n",
        spoken_list(&names)
    );
    let mut ratios = Vec::new();
    for fit in &stacks {
        if let Some(single) = run.fits.iter().find(|other| other.device.name == fit.device.element) {
            ratios.push(format!(
                "{:.3} for {} ({} in series)",
                fit.model.fixed.tau_nom / single.model.fixed.tau_nom,
                fit.device.name,
                fit.device.series
            ));
        }
    }
    let penalty = if ratios.is_empty() {
        String::new()
    } else {
        format!(" At {} it is {}.", CALIBRATION.corner(), spoken_list(&ratios))
    };
    let _ = writeln!(
        text,
        "The symmetry factor of a stack is the structure's gate area over that of one of its devices, (k W_N + W_P) / W_N for an N stack of k devices and (W_N + k W_P) / W_P for a P stack. A stack is taken as one device of width W whose conduction factor the series connection lowers, and its tau over that of its own device is the stack's current penalty, between 1 and k.{penalty}\n"
    );
}

/// reports/devices.md
pub fn devices_markdown(run: &FitRun) -> String {
    let names = device_names(run.fits.iter().map(|fit| fit.device));
    let mut text = generator_line(FIT_GENERATOR, &names);
    let _ = writeln!(text, "# Device calibration\n");
    let _ = writeln!(
        text,
        "This report gives the parameters of the model of *Temperature Dependence in Low Power CMOS UDSM Process* (sections 2 and 3, equations 3, 4, 6 and 7) for the devices of sky130_fd_sc_hd. Every figure comes from the ngspice runs counted under Runs, with sky130.lib.spice section tt.\n"
    );
    let _ = writeln!(text, "## Method\n");
    let _ = writeln!(
        text,
        "Each device drives the falling (N) or rising (P) output of an inverter whose other device is the partner named below. A {:.0} ps input edge drives five such inverters loaded with {} times the structure's input capacitance C_IN. The 20 % to 80 % output transition over 0.6 is fitted against C_L/C_IN by least squares, and the slope divided by the symmetry factor of equation 3 is tau. With a fast input the partner is off before the output moves, and its drain capacitance does not change with the load, so the slope depends on the device under test alone. Over every run the five transitions lie within {:.2} % of their line.\n",
        INPUT_EDGE * 1e12,
        spoken_list(&LOAD_RATIOS.iter().map(|m| format!("{m}")).collect::<Vec<_>>()),
        worst_line_deviation(run) * 100.0
    );
    let _ = writeln!(
        text,
        "C_IN is the charge over swing of an unloaded copy of the structure at {}. The loads stay at multiples of that C_IN at every point, because Liberty loads are fixed capacitances. C_IN itself changes by {:.1} % to {:+.1} % over the points (see Input capacitance), and that change is not counted as device speed. The symmetry factor is the gate area of the structure over that of the device, which is (W_N + W_P) / W for equal lengths.\n",
        CALIBRATION.corner(),
        cin_spread(run).0 * 100.0,
        cin_spread(run).1 * 100.0
    );
    stack_method(&mut text, run);
    let _ = writeln!(
        text,
        "V_T is the extrapolated saturation threshold, the tangent to the square root of Id against Vgs at its steepest point with Vds = {:.2} V, taken as a magnitude for P devices. The extracted delta is the least-squares slope of V_T against temperature in kelvin through the extracted V_Tnom at 25 C.\n",
        CALIBRATION.vdd
    );
    let _ = writeln!(
        text,
        "The model's threshold V_T0 and its delta are fitted jointly with Xk and alpha by Levenberg-Marquardt to tau at the sweep points, starting from the extracted V_Tnom and delta, with tau_nom held at its measured value. A fit with a parameter on its bound or a singular covariance stops with an error.\n"
    );
    let sweep: Vec<String> = SWEEP.iter().map(|p| format!("{:.2} V {} C", p.vdd, p.temp)).collect();
    let dropped: Vec<String> = SWEEP_DROPPED.iter().map(Point::corner).collect();
    let _ = writeln!(
        text,
        "The sweep points are {}. The sweep of the design also lists {}. Both are target corners, so they are left out, and none of the nine targets is seen by the fit.\n",
        spoken_list(&sweep),
        spoken_list(&dropped)
    );
    missing_n_hvt(&mut text);
    let _ = writeln!(text);

    // parameters
    let _ = writeln!(text, "## Parameters\n");
    let _ = writeln!(
        text,
        "| device | in hd cells | partner | W/L (um) | tau | tau_nom (ps) | V_T0 (V) | delta (mV/K) | Xk | alpha | extracted V_Tnom (V) | extracted delta (mV/K) |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for fit in &run.fits {
        let parameter = |name: &str| fit.report.parameter(name);
        let (vt, delta, xk, alpha) = (parameter("V_T0"), parameter("delta"), parameter("Xk"), parameter("alpha"));
        let _ = writeln!(
            text,
            "| {} | {} | {} | {}{}/{} | {} | {:.3} | {:.3} ± {:.3} | {:.2} ± {:.2} | {:.3} ± {:.3} | {:.3} ± {:.3} | {:.4} | {:.3} ± {:.3} |",
            fit.device.name,
            if fit.device.in_cells { "yes" } else { "no" },
            fit.device.partner,
            if fit.device.is_stack() { format!("{} x ", fit.device.series) } else { String::new() },
            fit.device.width,
            fit.device.length,
            fit.device.tau_name(),
            fit.model.fixed.tau_nom * 1e12,
            vt.value,
            vt.stderr,
            delta.value * 1e3,
            delta.stderr * 1e3,
            xk.value,
            xk.stderr,
            alpha.value,
            alpha.stderr,
            fit.vt_extracted,
            fit.delta_extracted * 1e3,
            fit.delta_extracted_stderr * 1e3
        );
    }
    let _ = writeln!(
        text,
        "\nThe errors are standard errors, scaled by the reduced chi-square as lmfit does. The bounds are {} V to V_nom less {} V ({} V) for V_T0, {} to {} mV/K for delta, {} to {} for Xk and {} to {} for alpha. The paper's process B had delta_N = 1.3 mV/K, Xk_N = 1.6, delta_P = 1.6 mV/K and Xk_P = 1.2.\n",
        vt_bound(CALIBRATION.vdd).low,
        VT_HEADROOM,
        vt_bound(CALIBRATION.vdd).high,
        DELTA_BOUND.low * 1e3,
        DELTA_BOUND.high * 1e3,
        XK_BOUND.low,
        XK_BOUND.high,
        ALPHA_BOUND.low,
        ALPHA_BOUND.high
    );
    let _ = writeln!(
        text,
        "V_T0 and delta are effective values and not the device threshold. The extracted threshold marks where the saturation current starts at one supply, while V_T0 and delta are the values with which the alpha-power law of equation 2 follows tau over the supplies and temperatures of the sweep. They are what the scaler reads as vt_nom_v and delta_v_per_k. The extracted values stay in the fit files as vt_extracted_v and delta_extracted_v_per_k and serve the threshold table and the comparison with table 2 of the paper.\n"
    );

    // correlations
    let _ = writeln!(text, "Correlations of the fitted parameters:\n");
    let mut header = "| device |".to_string();
    let mut rule = "|---|".to_string();
    let mut pairs = Vec::new();
    for first in 0..NAMES.len() {
        for second in first + 1..NAMES.len() {
            header.push_str(&format!(" C({}, {}) |", NAMES[first], NAMES[second]));
            rule.push_str("---|");
            pairs.push((first, second));
        }
    }
    let _ = writeln!(text, "{header}\n{rule}");
    for fit in &run.fits {
        let mut row = format!("| {} |", fit.device.name);
        for (first, second) in &pairs {
            row.push_str(&format!(" {:+.3} |", fit.report.correlation[*first][*second]));
        }
        let _ = writeln!(text, "{row}");
    }
    let _ = writeln!(text);

    // thresholds
    let _ = writeln!(text, "## Thresholds\n");
    let _ = writeln!(
        text,
        "The extracted saturation threshold at each temperature. The extracted delta of the parameter table is their least-squares slope.\n"
    );
    let mut header = "| device |".to_string();
    let mut rule = "|---|".to_string();
    if let Some(first) = run.fits.first() {
        for (temp, _) in &first.thresholds {
            header.push_str(&format!(" {temp} C |"));
            rule.push_str("---|");
        }
    }
    let _ = writeln!(text, "{header}\n{rule}");
    for fit in &run.fits {
        let mut row = format!("| {} |", fit.device.name);
        for (_, vt) in &fit.thresholds {
            row.push_str(&format!(" {vt:.4} V |"));
        }
        let _ = writeln!(text, "{row}");
    }
    let _ = writeln!(text);

    // tables 3 and 4
    let _ = writeln!(text, "## tau beside the model\n");
    let _ = writeln!(
        text,
        "The tables follow tables 3 and 4 of the paper: tau from ngspice on the left and the model's error against it on the right, in percent. Every entry but {} is a target corner that the fit did not use.\n",
        CALIBRATION.corner()
    );
    for fit in &run.fits {
        let _ = writeln!(text, "{} of {}\n", fit.device.tau_name(), fit.device.name);
        let mut header = "| theta |".to_string();
        for vdd in TABLE_SUPPLIES {
            header.push_str(&format!(" {vdd:.2} V (ps) |"));
        }
        for vdd in TABLE_SUPPLIES {
            header.push_str(&format!(" error {vdd:.2} V |"));
        }
        let _ = writeln!(text, "{header}");
        let _ = writeln!(text, "|---|---|---|---|---|---|---|");
        for temp in TABLE_TEMPS {
            let point = |vdd: f64| Point::new(vdd, temp);
            let mut row = format!("| {:.0} K |", point(1.8).theta());
            for vdd in TABLE_SUPPLIES {
                match fit.tau_at(point(vdd)) {
                    Some(entry) => row.push_str(&format!(" {:.3} |", entry.tau * 1e12)),
                    None => row.push_str(" |"),
                }
            }
            for vdd in TABLE_SUPPLIES {
                let entry = fit.tau_at(point(vdd)).expect("every table point is simulated");
                let model = fit
                    .model
                    .tau(vdd, point(vdd).theta())
                    .expect("the model has a value in range");
                row.push_str(&format!(" {:+.2} |", (model / entry.tau - 1.0) * 100.0));
            }
            let _ = writeln!(text, "{row}");
        }
        let _ = writeln!(text);
    }

    // targets
    let _ = writeln!(text, "## Target corners\n");
    let missing: Vec<&str> = run
        .fits
        .iter()
        .filter(|fit| !fit.targets_hold())
        .map(|fit| fit.device.name)
        .collect();
    let verdict = if missing.is_empty() {
        "Every device and stack holds the bound.".to_string()
    } else {
        format!(
            "{} of {} devices and stacks miss it ({}). A negative error means that the model predicts a faster transition than ngspice, which is optimistic for timing.",
            missing.len(),
            run.fits.len(),
            missing.join(", ")
        )
    };
    let gated: Vec<String> = run
        .fits
        .iter()
        .filter(|fit| !fit.device.contrast)
        .map(|fit| fit.device.name.to_string())
        .collect();
    let contrast: Vec<String> = run
        .fits
        .iter()
        .filter(|fit| fit.device.contrast)
        .map(|fit| fit.device.name.to_string())
        .collect();
    let _ = writeln!(
        text,
        "Fitted tau against ngspice at the nine target corners, in percent. The bound is {} %. {verdict}\n",
        TARGET_BOUND * 100.0
    );
    let _ = writeln!(
        text,
        "lastcorner fit exits with an error when {}{} misses the bound at any target corner.",
        if gated.len() > 1 { "any of " } else { "" },
        spoken_list(&gated)
    );
    if !contrast.is_empty() {
        let _ = writeln!(
            text,
            "{} {} a contrast, so a miss of theirs is reported here and does not fail the fit.",
            spoken_list(&contrast),
            if contrast.len() == 1 { "is" } else { "are" }
        );
    }
    let _ = writeln!(text);
    let mut header = "| corner |".to_string();
    let mut rule = "|---|".to_string();
    for fit in &run.fits {
        header.push_str(&format!(" {} |", fit.device.name));
        rule.push_str("---|");
    }
    let _ = writeln!(text, "{header}\n{rule}");
    for target in TARGETS {
        let mut row = format!("| {} |", target.corner());
        for fit in &run.fits {
            let check = fit
                .targets
                .iter()
                .find(|check| check.point == target)
                .expect("every target checked");
            row.push_str(&format!(" {:+.2} |", check.error * 100.0));
        }
        let _ = writeln!(text, "{row}");
    }
    let mut row = "| worst |".to_string();
    for fit in &run.fits {
        let role = if fit.device.contrast { " (contrast)" } else { "" };
        let worst = match fit.worst_target() {
            Ok(worst) => format!("{:+.2}", worst.error * 100.0),
            Err(_) => "not finite".to_string(),
        };
        row.push_str(&format!(" {worst} {}{role} |", holds(fit.targets_hold())));
    }
    let _ = writeln!(text, "{row}\n");
    let point_header = header.replacen("| corner |", "| point |", 1);

    // residuals
    let _ = writeln!(text, "## Fit residuals\n");
    let _ = writeln!(
        text,
        "Model over ngspice less one at every sweep point, in percent. The calibration point is not a row of the fit, because equation 7 is 1 there by construction. The lmfit-style report of each device is in build/model/DEVICE.fit.txt.\n"
    );
    let _ = writeln!(text, "{point_header}\n{rule}");
    for point in SWEEP {
        let mut row = format!("| {} |", point.label());
        for fit in &run.fits {
            let residual = fit
                .report
                .residuals
                .iter()
                .find(|r| (r.sample.vdd - point.vdd).abs() < 1e-9 && (r.sample.theta - point.theta()).abs() < 1e-9)
                .expect("every sweep point has a residual");
            row.push_str(&format!(" {:+.2} |", residual.relative * 100.0));
        }
        let _ = writeln!(text, "{row}");
    }
    let mut row = "| reduced chi-square |".to_string();
    for fit in &run.fits {
        row.push_str(&format!(" {:.2e} |", fit.report.reduced_chi_square));
    }
    let _ = writeln!(text, "{row}\n");

    // hand checks
    let _ = writeln!(text, "## tau by hand\n");
    let _ = writeln!(
        text,
        "tau at {} is set against two figures from DC runs. C is the device's share of C_IN, which is C_IN over the symmetry factor, and for a stack the share of one of its devices. The first figure is C V / I_on with I_on at Vgs = Vds = {:.2} V, through the whole stack for a stack, and its bound of {} % applies to tau_N of devices and stacks. Over the 20 % to 80 % swing the current of a P device or P stack falls further below I_on, so its rows carry no bound. The second figure is C over 0.6 times the integral of dV / Id over the same swing with Vgs = {:.2} V, which is the transition of a device that follows its DC characteristic. Its bound of {} % applies to every device.\n",
        CALIBRATION.corner(),
        CALIBRATION.vdd,
        HAND_BOUND * 100.0,
        CALIBRATION.vdd,
        INTEGRAL_BOUND * 100.0
    );
    let _ = writeln!(
        text,
        "| device | tau (ps) | C_IN (fF) | symmetry | C (fF) | I_on (uA) | C V / I_on (ps) | error | result | integral (ps) | error | result |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for fit in &run.fits {
        let _ = writeln!(
            text,
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.1} | {:.3} | {:+.1} % | {} | {:.3} | {:+.3} % | {} |",
            fit.device.name,
            fit.model.fixed.tau_nom * 1e12,
            fit.cin_nom * 1e15,
            fit.device.symmetry(),
            fit.hand.capacitance * 1e15,
            fit.hand.on_current * 1e6,
            fit.hand.by_hand * 1e12,
            fit.hand.error * 100.0,
            bound_result(fit.hand_holds()),
            fit.hand.by_integral * 1e12,
            fit.hand.integral_error * 100.0,
            holds(fit.integral_holds())
        );
    }
    let _ = writeln!(text);

    // input capacitance over the sweep
    let _ = writeln!(text, "## Input capacitance\n");
    let _ = writeln!(
        text,
        "C_IN measured in each run, in fF. The loads stay at the value of {}.\n",
        CALIBRATION.corner()
    );
    let _ = writeln!(text, "{point_header}\n{rule}");
    for point in SWEEP.iter().chain(TARGETS.iter()) {
        let mut row = format!("| {} |", point.label());
        for fit in &run.fits {
            let entry = fit.tau_at(*point).expect("every point has a run");
            row.push_str(&format!(" {:.3} |", entry.cin * 1e15));
        }
        let _ = writeln!(text, "{row}");
    }
    let _ = writeln!(text);

    // inversion
    let _ = writeln!(text, "## Inversion voltages\n");
    let _ = writeln!(
        text,
        "The supply at which Id at Vgs = Vds = Vdd is equal at two temperatures, searched from 0.4 V to 1.95 V in 5 mV steps, beside table 2 of the paper. The paper's processes A and B are 0.13 um processes with a nominal supply of 1.2 V, so the comparison has no bound.\n"
    );
    inversion_table(&mut text, &run.inversions);
    let _ = writeln!(text);
    paper_table(&mut text);
    let _ = writeln!(text);

    // effort
    let _ = writeln!(text, "## Runs\n");
    let _ = writeln!(
        text,
        "The sweep ran in one process on one thread. It holds {} transients, each {:.0} ns long with a {:.0} ps step, and the DC sweeps of the thresholds, the on-current, the output characteristic and the inversion search. A transient in which an output has not come within {:.0} % of its rail runs again with twice the time between input edges, and the table counts those runs.\n",
        crate::model::points::tau_points().len() + 1,
        2.0 * FIRST_WINDOW * 1e9,
        TIME_STEP * 1e12,
        SETTLED * 100.0
    );
    effort_table(&mut text, &run.effort);
    text
}

/// Largest distance of a transition from its line over every run, relative
fn worst_line_deviation(run: &FitRun) -> f64 {
    run.fits
        .iter()
        .flat_map(|fit| fit.taus.iter().map(|entry| entry.line.worst_deviation))
        .fold(0.0, greatest)
}

/// Greater of two figures; a NaN is kept, so that it shows in the report instead of being dropped
fn greatest(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() {
        f64::NAN
    } else {
        a.max(b)
    }
}

/// Lesser of two figures, keeping a NaN as `greatest` does
fn least(a: f64, b: f64) -> f64 {
    -greatest(-a, -b)
}

/// Least and greatest change of C_IN from its calibration value over every run
fn cin_spread(run: &FitRun) -> (f64, f64) {
    let mut spread = (0.0_f64, 0.0_f64);
    for fit in &run.fits {
        for entry in &fit.taus {
            let change = entry.cin / fit.cin_nom - 1.0;
            spread = (least(spread.0, change), greatest(spread.1, change));
        }
    }
    spread
}

/// reports/inversion.md
pub fn inversion_markdown(run: &InversionRun) -> String {
    let names = device_names(run.inversions.iter().map(|inversion| inversion.device));
    let mut text = generator_line(INVERSION_GENERATOR, &names);
    let _ = writeln!(text, "# Inversion voltage\n");
    let _ = writeln!(
        text,
        "The inversion voltage of a device is the supply at which its drain current at Vgs = Vds = Vdd is the same at two temperatures (*Temperature Dependence in Low Power CMOS UDSM Process*, section 3.A). Below it the device carries more current hot, and above it more current cold. The search runs ngspice DC sweeps with sky130.lib.spice section tt from 0.4 V to 1.95 V in 5 mV steps at -40 C, 25 C and 125 C and interpolates the crossing linearly. A pair that does not cross is reported as none below 1.95 V.\n"
    );
    missing_n_hvt(&mut text);
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "The table gives the crossing of each pair of temperatures and the threshold at each temperature. V_T is the extrapolated saturation threshold at Vds = {:.2} V, as a magnitude for P devices.\n",
        CALIBRATION.vdd
    );
    inversion_table(&mut text, &run.inversions);
    let _ = writeln!(text);
    let _ = writeln!(text, "## Second run\n");
    let _ = writeln!(
        text,
        "Each -40 C and 125 C crossing is run again at that supply alone. The two currents must agree within {} %.\n",
        INVERSION_BOUND * 100.0
    );
    second_run_table(&mut text, &run.inversions);
    let _ = writeln!(text);
    let _ = writeln!(text, "## Beside the paper\n");
    paper_table(&mut text);
    let _ = writeln!(text);
    let _ = writeln!(text, "## Runs\n");
    effort_table(&mut text, &run.effort);
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_keep_a_nan_in_both_orders() {
        eprintln!("report figures keep a NaN instead of dropping it");
        assert_eq!(greatest(1.0, 2.0), 2.0);
        assert_eq!(greatest(2.0, 1.0), 2.0);
        assert_eq!(least(1.0, 2.0), 1.0);
        assert_eq!(least(2.0, 1.0), 1.0);
        for (a, b) in [(f64::NAN, 1.0), (1.0, f64::NAN)] {
            assert!(greatest(a, b).is_nan() && least(a, b).is_nan());
        }
        assert!([0.3, f64::NAN, 0.1].into_iter().fold(0.0, greatest).is_nan());
    }

    fn sample_file() -> DeviceFile {
        DeviceFile {
            device: "nfet_01v8".into(),
            model: "sky130_fd_pr__nfet_01v8".into(),
            series: 1,
            polarity: "N".into(),
            edge: "fall".into(),
            width_um: 0.65,
            length_um: 0.15,
            partner: "pfet_01v8_hvt".into(),
            symmetry: 1.65 / 0.65,
            calibration: CalibrationSection {
                corner: "tt_025C_1v80".into(),
                vdd: 1.8,
                theta: 298.15,
            },
            parameters: ParameterSection {
                tau_nom_ps: 5.5,
                vt_nom_v: 0.62,
                delta_v_per_k: 7e-4,
                delta_stderr_v_per_k: 1e-5,
                xk: 0.8,
                xk_stderr: 0.05,
                alpha: 1.4,
                alpha_stderr: 0.02,
                correlation_xk_alpha: 0.3,
                vt_nom_stderr_v: 0.01,
                vt_extracted_v: 0.62,
                delta_extracted_v_per_k: 7e-4,
                delta_extracted_stderr_v_per_k: 1e-5,
                correlation_vt_delta: 0.1,
                correlation_vt_xk: 0.2,
                correlation_vt_alpha: -0.9,
                correlation_delta_xk: 0.4,
                correlation_delta_alpha: -0.2,
            },
            check: CheckSection {
                target_worst_pct: -3.5,
                target_worst_corner: "tt_n40C_1v95".into(),
                target_bound_pct: 3.0,
                target_holds: false,
                on_current_error_pct: 12.0,
                on_current_result: "holds".into(),
                on_current_bound_pct: 20.0,
                integral_error_pct: 0.01,
                integral_bound_pct: 0.5,
                integral_holds: true,
                contrast: false,
            },
        }
    }

    #[test]
    fn stack_file_round_trip_and_scaler_reads_it() {
        eprintln!("a stack's fit file reads back, the scaler's checked reader takes it, and a wrong count fails");
        let mut file = sample_file();
        file.device = "pfet_01v8_hvt_x2".into();
        file.model = "sky130_fd_pr__pfet_01v8_hvt".into();
        file.series = 2;
        file.polarity = "P".into();
        file.edge = "rise".into();
        file.width_um = 1.0;
        file.partner = "nfet_01v8".into();
        file.symmetry = 2.65;
        file.parameters.vt_nom_v = 1.17;
        file.check.target_worst_pct = -2.48;
        file.check.target_holds = true;
        file.check.on_current_result = "no bound".into();
        let text = file.to_text().unwrap();
        assert!(text.contains("\nseries = 2\n"), "{text}");
        let folder = std::env::temp_dir().join(format!("lastcorner-stack-file-{}", std::process::id()));
        let path = folder.join("pfet_01v8_hvt_x2.toml");
        write_atomic(&path, &text).unwrap();
        assert_eq!(DeviceFile::read(&path).unwrap(), file);
        let checked = crate::scale::device::Device::parse_fit(&text, "pfet_01v8_hvt_x2.toml").unwrap();
        assert_eq!(checked.name.as_deref(), Some("pfet_01v8_hvt_x2"));
        assert_eq!(checked.edge, crate::spice::Edge::Rise);

        // a count that differs from the table's, in either direction, names the line
        let line = text.lines().position(|l| l == "series = 2").unwrap() + 1;
        for count in [1, 3] {
            write_atomic(&path, &text.replace("series = 2", &format!("series = {count}"))).unwrap();
            let error = DeviceFile::read(&path).unwrap_err();
            eprintln!("  {error}");
            let expected = format!("pfet_01v8_hvt_x2.toml:{line}: series is {count}, but pfet_01v8_hvt_x2 has 2");
            assert!(error.contains(&expected), "{error}");
        }
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn lists_read_as_sentences() {
        let items: Vec<String> = ["a", "b", "c"].iter().map(|s| s.to_string()).collect();
        assert_eq!(spoken_list(&items), "a, b and c");
        assert_eq!(spoken_list(&items[..1]), "a");
        assert_eq!(spoken_list(&[]), "");
    }

    #[test]
    fn device_file_round_trip() {
        let file = sample_file();
        let text = file.to_text().unwrap();
        assert!(text.starts_with("# generated by lastcorner fit\n"));
        let folder = std::env::temp_dir().join(format!("lastcorner-device-file-{}", std::process::id()));
        let path = folder.join("nfet_01v8.toml");
        write_atomic(&path, &text).unwrap();
        assert_eq!(DeviceFile::read(&path).unwrap(), file);

        // a garbled line is named
        let garbled = text.replace("xk = 0.8", "xk = zero");
        write_atomic(&path, &garbled).unwrap();
        let error = DeviceFile::read(&path).unwrap_err();
        let line = garbled.lines().position(|l| l.starts_with("xk = zero")).unwrap() + 1;
        assert!(error.contains(&format!("nfet_01v8.toml:{line}:")), "{error}");
        let _ = fs::remove_dir_all(&folder);
    }
}
