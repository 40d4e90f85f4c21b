// Device fits and derating

use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::model::flow::{within, TARGET_BOUND};
use crate::spice::Edge;

/// Device of the falling stages of the hd cells
pub const FALL_DEVICE: &str = "nfet_01v8";
/// Device of the rising stages of the hd cells
pub const RISE_DEVICE: &str = "pfet_01v8_hvt";
pub const KELVIN: f64 = 273.15;

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Calibration {
    pub vdd: f64,
    /// Temperature in kelvin
    pub theta: f64,
}

/// Parameters of equations 6 and 7; P thresholds are magnitudes
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Parameters {
    pub tau_nom_ps: f64,
    pub vt_nom_v: f64,
    pub delta_v_per_k: f64,
    pub xk: f64,
    pub alpha: f64,
}

#[derive(Deserialize)]
struct FitFile {
    polarity: String,
    edge: String,
    calibration: Calibration,
    parameters: Parameters,
}

/// The fit's own comparison of tau with ngspice at the target corners
#[derive(Deserialize)]
struct TargetCheck {
    target_holds: Option<Spanned<toml::Value>>,
    target_worst_pct: Option<Spanned<toml::Value>>,
    target_worst_corner: Option<Spanned<toml::Value>>,
}

#[derive(Deserialize)]
struct CheckedFile {
    device: Option<Spanned<toml::Value>>,
    check: Option<Spanned<TargetCheck>>,
}

fn line_of(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset.min(text.len())].iter().filter(|b| **b == b'\n').count() + 1
}

/// Entries of one section of a fit file, each of which must be there and of its type
struct Entries<'a> {
    text: &'a str,
    file: &'a str,
    /// Where a missing entry is reported
    section: String,
}

impl Entries<'_> {
    fn get<T>(
        &self,
        value: &Option<Spanned<toml::Value>>,
        name: &str,
        kind: &str,
        pick: impl Fn(&toml::Value) -> Option<T>,
    ) -> Result<T, String> {
        let Some(value) = value else {
            return Err(format!("{}: {} has no {name}, so the fit is refused", self.file, self.section));
        };
        pick(value.get_ref()).ok_or_else(|| {
            let line = line_of(self.text, value.span().start);
            format!("{}:{line}: {name} is {}, not {kind}, so the fit is refused", self.file, value.get_ref())
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub file: String,
    /// Device named by a fit of `lastcorner fit`; hand-written parameters have none
    pub name: Option<String>,
    pub polarity: String,
    pub edge: Edge,
    pub calibration: Calibration,
    pub parameters: Parameters,
}

impl Device {
    /// Read a fit of `lastcorner fit`, which must have passed its own target check
    pub fn read(path: &Path) -> Result<Device, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        Device::parse_fit(&text, &file)
    }

    /// Read the parameters alone, for fits written by hand that no check was run on
    pub fn read_parameters(path: &Path) -> Result<Device, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        Device::parse(&text, &file)
    }

    /// Parse a fit and refuse it unless its target check can be read and passed
    pub fn parse_fit(text: &str, file: &str) -> Result<Device, String> {
        let device = Device::parse(text, file)?;
        let fit: CheckedFile = toml::from_str(text).map_err(|e| format!("{file}: {}", e.to_string().trim_end()))?;

        // read the target check
        let Some(check) = fit.check else {
            return Err(format!(
                "{file}: no [check] section, so the fit's target check cannot be read and the fit is refused"
            ));
        };
        let top = Entries { text, file, section: "the file".to_string() };
        let name = top.get(&fit.device, "device", "a device name", |v| v.as_str().map(str::to_string))?;
        let section = format!("[check] of {name} at line {}", line_of(text, check.span().start));
        let entries = Entries { text, file, section };
        let check = check.get_ref();
        let holds = entries.get(&check.target_holds, "target_holds", "true or false", toml::Value::as_bool)?;
        let worst = entries.get(&check.target_worst_pct, "target_worst_pct", "a finite number", |v| {
            v.as_float().or_else(|| v.as_integer().map(|i| i as f64)).filter(|x| x.is_finite())
        })?;
        let corner = entries.get(&check.target_worst_corner, "target_worst_corner", "a corner name", |v| {
            v.as_str().map(str::to_string)
        })?;

        // refuse a failed check, and a passed one whose worst error is past the bound
        let bound = TARGET_BOUND * 100.0;
        if !holds {
            return Err(format!(
                "{file}: {name} failed its target check, {worst:+.2} % at {corner} against {bound:.1} %, so the fit is refused"
            ));
        }
        if !within(worst / 100.0, TARGET_BOUND) {
            return Err(format!(
                "{file}: {name} claims its target check held, but its worst error is {worst:+.2} % at {corner} against {bound:.1} %"
            ));
        }
        Ok(Device { name: Some(name), ..device })
    }

    /// Parse the parameters of equations 6 and 7 without the fit's target check
    pub fn parse(text: &str, file: &str) -> Result<Device, String> {
        let fit: FitFile = toml::from_str(text).map_err(|e| format!("{file}: {}", e.to_string().trim_end()))?;

        // match polarity and edge
        let edge = match (fit.polarity.as_str(), fit.edge.as_str()) {
            ("N", "fall") => Edge::Fall,
            ("P", "rise") => Edge::Rise,
            (polarity, edge) => {
                return Err(format!(
                    "{file}: polarity {polarity:?} with edge {edge:?}; an N fit times falling edges and a P fit rising ones"
                ))
            }
        };

        // check the numbers
        let p = &fit.parameters;
        let c = &fit.calibration;
        let named = [
            ("calibration.vdd", c.vdd),
            ("calibration.theta", c.theta),
            ("parameters.tau_nom_ps", p.tau_nom_ps),
            ("parameters.vt_nom_v", p.vt_nom_v),
            ("parameters.delta_v_per_k", p.delta_v_per_k),
            ("parameters.xk", p.xk),
            ("parameters.alpha", p.alpha),
        ];
        if let Some((name, value)) = named.iter().find(|(_, v)| !v.is_finite()) {
            return Err(format!("{file}: {name} is {value}, not a finite number"));
        }
        if c.theta <= 0.0 {
            return Err(format!("{file}: calibration.theta {} K is not above absolute zero", c.theta));
        }
        if p.alpha <= 0.0 {
            return Err(format!("{file}: parameters.alpha {} is not positive", p.alpha));
        }
        if p.vt_nom_v <= 0.0 || p.vt_nom_v >= c.vdd {
            return Err(format!(
                "{file}: parameters.vt_nom_v {} V lies outside 0 to the calibration supply {} V",
                p.vt_nom_v, c.vdd
            ));
        }
        Ok(Device {
            file: file.to_string(),
            name: None,
            polarity: fit.polarity,
            edge,
            calibration: fit.calibration,
            parameters: fit.parameters,
        })
    }

    /// Der of equation 7 of Temperature Dependence in Low Power CMOS UDSM Process, section 3.B,
    /// at a supply and a temperature in kelvin
    pub fn derating(&self, vdd: f64, theta: f64) -> Result<f64, String> {
        let p = &self.parameters;
        let c = &self.calibration;
        let headroom = vdd - p.vt_nom_v + p.delta_v_per_k * (theta - c.theta);
        if !(headroom > 0.0) || !(theta > 0.0) {
            return Err(format!(
                "{}: {vdd} V at {theta} K leaves the device no gate drive above its threshold",
                self.file
            ));
        }
        Ok((theta / c.theta).powf(p.xk) * (vdd / c.vdd) * ((c.vdd - p.vt_nom_v) / headroom).powf(p.alpha))
    }

    /// A threshold moved from the calibration temperature as equation 6 moves V_T
    pub fn shift_voltage(&self, voltage: f64, theta: f64) -> f64 {
        voltage - self.parameters.delta_v_per_k * (theta - self.calibration.theta)
    }
}

/// The fit of each output edge
#[derive(Debug, Clone, PartialEq)]
pub struct Devices {
    pub rise: Device,
    pub fall: Device,
}

impl Devices {
    pub fn new(rise: Device, fall: Device) -> Result<Devices, String> {
        if rise.edge != Edge::Rise {
            return Err(format!("{}: a rising stage needs a P fit", rise.file));
        }
        if fall.edge != Edge::Fall {
            return Err(format!("{}: a falling stage needs an N fit", fall.file));
        }
        Ok(Devices { rise, fall })
    }

    /// Read the two fits of the hd cells from a folder of fits, each with a passed target check
    pub fn read(folder: &Path) -> Result<Devices, String> {
        let devices = Devices::read_with(folder, Device::read)?;

        // a fit copied under another device's name is refused
        for (device, expected) in [(&devices.rise, RISE_DEVICE), (&devices.fall, FALL_DEVICE)] {
            if device.name.as_deref() != Some(expected) {
                return Err(format!(
                    "{}: the fit is of {}, but the scaler reads this file as the fit of {expected}",
                    device.file,
                    device.name.as_deref().unwrap_or("no named device")
                ));
            }
        }
        Ok(devices)
    }

    /// Read the parameters of two fits written by hand
    pub fn read_parameters(folder: &Path) -> Result<Devices, String> {
        Devices::read_with(folder, Device::read_parameters)
    }

    fn read_with(folder: &Path, read: fn(&Path) -> Result<Device, String>) -> Result<Devices, String> {
        let rise = read(&folder.join(format!("{RISE_DEVICE}.toml")));
        let fall = read(&folder.join(format!("{FALL_DEVICE}.toml")));

        // report both refused fits at once
        match (rise, fall) {
            (Ok(rise), Ok(fall)) => Devices::new(rise, fall),
            (rise, fall) => Err([rise.err(), fall.err()].into_iter().flatten().collect::<Vec<_>>().join("\n")),
        }
    }

    pub fn for_edge(&self, edge: Edge) -> &Device {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }

    /// Check that both fits were made at the corner the stages were measured at
    pub fn check_calibration(&self, vdd: f64, theta: f64, corner: &str) -> Result<(), String> {
        for device in [&self.rise, &self.fall] {
            let c = &device.calibration;
            if (c.vdd - vdd).abs() > 1e-9 || (c.theta - theta).abs() > 1e-9 {
                return Err(format!(
                    "{}: fitted at {} V and {} K, but the stages were measured at {corner} ({vdd} V, {theta} K)",
                    device.file, c.vdd, c.theta
                ));
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FIT: &str = r#"
polarity = "N"
edge = "fall"
[calibration]
vdd = 1.8
theta = 298.15
[parameters]
tau_nom_ps = 5.0
vt_nom_v = 0.6
delta_v_per_k = 0.001
xk = 0.8
alpha = 1.5
"#;

    #[test]
    fn derating_against_hand() {
        eprintln!("check Der of equation 7 at 1.6 V and -40 C against a hand calculation");
        let device = Device::parse(FIT, "n.toml").unwrap();
        let theta = -40.0 + KELVIN;

        // (233.15 / 298.15)^0.8 * (1.6 / 1.8) * ((1.8 - 0.6) / (1.6 - 0.6 + 0.001 * (233.15 - 298.15)))^1.5
        let hand = (233.15f64 / 298.15).powf(0.8) * (1.6 / 1.8) * (1.2f64 / 0.935).powf(1.5);
        let found = device.derating(1.6, theta).unwrap();
        eprintln!("  Der {found} against {hand}");
        assert!((found / hand - 1.0).abs() < 1e-12, "{found} against {hand}");
        assert_eq!(device.derating(1.8, 298.15).unwrap(), 1.0);
    }

    #[test]
    fn derating_without_headroom_fails() {
        eprintln!("check a supply at the shifted threshold fails");
        let device = Device::parse(FIT, "n.toml").unwrap();

        // headroom 0.6 - 0.6 + 0.001 * 0 is zero at the calibration temperature
        assert!(device.derating(0.6, 298.15).is_err());
        assert!(device.derating(0.6001, 298.15).is_ok());
        assert!(device.derating(1.8, 0.0).is_err());
    }

    #[test]
    fn polarity_must_match_edge() {
        eprintln!("check an N fit that claims the rising edge fails");
        let wrong = FIT.replace("edge = \"fall\"", "edge = \"rise\"");
        let error = Device::parse(&wrong, "n.toml").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("n.toml") && error.contains("polarity"), "{error}");
    }

    #[test]
    fn garbled_fits_fail() {
        eprintln!("check missing and garbled fields fail with the file name");
        for (broken, what) in [
            (FIT.replace("alpha = 1.5", ""), "alpha"),
            (FIT.replace("alpha = 1.5", "alpha = \"fast\""), "alpha"),
            (FIT.replace("xk = 0.8", "xk = nan"), "xk"),
            (FIT.replace("alpha = 1.5", "alpha = -1.5"), "alpha"),
            (FIT.replace("vt_nom_v = 0.6", "vt_nom_v = 1.9"), "vt_nom_v"),
            (FIT.replace("[parameters]", "[parameters"), "line"),
        ] {
            let error = Device::parse(&broken, "fit.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("fit.toml") && error.contains(what), "{error}");
        }
    }

    fn checked(holds: &str, worst_pct: &str, corner: &str) -> String {
        format!(
            "device = \"nfet_01v8\"\n{FIT}[check]\ntarget_worst_pct = {worst_pct}\ntarget_worst_corner = \"{corner}\"\ntarget_bound_pct = 3.0\ntarget_holds = {holds}\n"
        )
    }

    #[test]
    fn failed_target_check_is_refused() {
        eprintln!("check a fit whose target check failed is refused with its device, corner and error");
        let error = Device::parse_fit(&checked("false", "-3.533145831405693", "tt_n40C_1v95"), "n.toml").unwrap_err();
        eprintln!("  {error}");
        for part in ["n.toml", "nfet_01v8 ", "tt_n40C_1v95", "-3.53 %"] {
            assert!(error.contains(part), "{part} missing from: {error}");
        }
        assert!(Device::parse_fit(&checked("false", "0.5", "tt_n40C_1v60"), "n.toml").is_err());
        assert!(Device::parse_fit(&checked("true", "-1.6191747036315762", "tt_n40C_1v60"), "n.toml").is_ok());
    }

    #[test]
    fn passed_check_must_lie_within_the_bound() {
        eprintln!("check a passed target check on both sides of 3 % in both directions");
        for worst in ["3.0", "-3.0", "2.99"] {
            assert!(Device::parse_fit(&checked("true", worst, "tt_125C_1v95"), "n.toml").is_ok(), "{worst}");
        }
        for worst in ["3.01", "-3.01"] {
            let error = Device::parse_fit(&checked("true", worst, "tt_125C_1v95"), "n.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.contains(&format!("{:+.2} %", worst.parse::<f64>().unwrap())), "{error}");
        }
    }

    #[test]
    fn unreadable_checks_are_refused() {
        eprintln!("check a missing or garbled target check is refused with the file name");
        let good = checked("true", "-1.5", "tt_n40C_1v60");
        for (broken, what) in [
            (good.split("[check]").next().unwrap().to_string(), "[check]"),
            (good.replace("target_holds = true\n", ""), "target_holds"),
            (good.replace("target_holds = true", "target_holds = \"yes\""), "target_holds"),
            (good.replace("target_holds = true", "target_holds = 1"), "target_holds"),
            (good.replace("target_worst_pct = -1.5\n", ""), "target_worst_pct"),
            (good.replace("target_worst_pct = -1.5", "target_worst_pct = \"-1.5\""), "target_worst_pct"),
            (good.replace("target_worst_pct = -1.5", "target_worst_pct = nan"), "target_worst_pct"),
            (good.replace("target_worst_corner = \"tt_n40C_1v60\"\n", ""), "target_worst_corner"),
            (good.replace("device = \"nfet_01v8\"\n", ""), "device"),
            (good.replace("[check]", "[check"), "line"),
        ] {
            let error = Device::parse_fit(&broken, "fit.toml").unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("fit.toml") && error.contains(what), "{what}: {error}");
        }
    }

    #[test]
    fn hand_parameters_parse_without_a_check() {
        eprintln!("check the parameters of a hand fit parse while the checked reading refuses them");
        assert!(Device::parse(FIT, "hand.toml").is_ok());
        let error = Device::parse_fit(FIT, "hand.toml").unwrap_err();
        eprintln!("  {error}");
        assert!(error.starts_with("hand.toml") && error.contains("[check]"), "{error}");
    }

    #[test]
    fn devices_pick_by_edge() {
        eprintln!("check each edge takes its own fit and a swapped pair fails");
        let fall = Device::parse(FIT, "n.toml").unwrap();
        let rise_text = FIT.replace("\"N\"", "\"P\"").replace("\"fall\"", "\"rise\"").replace("0.6", "0.75");
        let rise = Device::parse(&rise_text, "p.toml").unwrap();
        let devices = Devices::new(rise.clone(), fall.clone()).unwrap();
        assert_eq!(devices.for_edge(Edge::Rise).file, "p.toml");
        assert_eq!(devices.for_edge(Edge::Fall).file, "n.toml");
        assert!(Devices::new(fall.clone(), rise.clone()).is_err());
        assert!(devices.check_calibration(1.8, 298.15, "tt_025C_1v80").is_ok());
        assert!(devices.check_calibration(1.8 + 0.5e-9, 298.15 - 0.5e-9, "tt_025C_1v80").is_ok());
        assert!(devices.check_calibration(1.8 + 2e-9, 298.15, "tt_025C_1v80").is_err());
        let error = devices.check_calibration(1.8, 298.16, "tt_025C_1v80").unwrap_err();
        assert!(error.contains("tt_025C_1v80"), "{error}");
    }
}
