//! Devices of the fit

use std::collections::BTreeSet;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

/// Prefix of every device subcircuit in the sky130 models
pub const MODEL_PREFIX: &str = "sky130_fd_pr__";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl fmt::Display for Polarity {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Polarity::N => write!(f, "N"),
            Polarity::P => write!(f, "P"),
        }
    }
}

/// A device or a pull network of devices in series, with the geometry of its
/// inverter test structure
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Device {
    pub name: &'static str,
    /// Device of the models at every position of the pull network
    pub element: &'static str,
    /// Devices in series from the output to the rail, 1 for a single device
    pub series: u32,
    pub polarity: Polarity,
    /// Gate width of each device (um)
    pub width: f64,
    /// Gate length of each device (um)
    pub length: f64,
    /// Device of the other polarity in the test structure
    pub partner: &'static str,
    /// The hd cells are built from it
    pub in_cells: bool,
    /// Fitted for comparison only, so a missed target does not fail the fit
    pub contrast: bool,
}

impl Device {
    pub fn model(&self) -> String {
        format!("{MODEL_PREFIX}{}", self.element)
    }

    pub fn is_stack(&self) -> bool {
        self.series > 1
    }

    /// Output edge whose transition the device sets: falling for N, rising for P
    pub fn edge_name(&self) -> &'static str {
        match self.polarity {
            Polarity::N => "fall",
            Polarity::P => "rise",
        }
    }

    /// tau_N or tau_P
    pub fn tau_name(&self) -> &'static str {
        match self.polarity {
            Polarity::N => "tau_N",
            Polarity::P => "tau_P",
        }
    }

    pub fn partner_device(&self) -> &'static Device {
        find(self.partner).expect("the device table names partners from the table")
    }

    /// The N and P devices of the test structure, in that order
    pub fn structure(&self) -> (&'static Device, &'static Device) {
        let this = find(self.name).expect("devices come from the table");
        match self.polarity {
            Polarity::N => (this, self.partner_device()),
            Polarity::P => (self.partner_device(), this),
        }
    }

    /// Symmetry factor of equation 3: the structure's gate area over that of
    /// one device of the pull network under test. A stack of k devices of width
    /// W is taken as one device of width W whose conduction factor the series
    /// connection lowers, so its tau is that of a single device times the
    /// stack's current penalty, between 1 and k.
    pub fn symmetry(&self) -> f64 {
        let (n, p) = self.structure();
        (n.gate_area() + p.gate_area()) / (self.width * self.length)
    }

    /// Gate area of every device of the pull network (um2)
    pub fn gate_area(&self) -> f64 {
        f64::from(self.series) * self.width * self.length
    }
}

/// Devices and stacks with a test geometry. Widths are those of inv_1, and the
/// low-threshold P device takes the shortest length its models cover. The
/// stacks are the series pull networks of nand2_1, nor2_1 and a21o_1 (two
/// devices) and of nand3_1 and nor3_1 (three), with the widths of those cells.
/// A stack is never a contrast.
pub const DEVICES: [Device; 9] = [
    Device {
        name: "nfet_01v8",
        element: "nfet_01v8",
        series: 1,
        polarity: Polarity::N,
        width: 0.65,
        length: 0.15,
        partner: "pfet_01v8_hvt",
        in_cells: true,
        contrast: false,
    },
    Device {
        name: "pfet_01v8",
        element: "pfet_01v8",
        series: 1,
        polarity: Polarity::P,
        width: 1.0,
        length: 0.15,
        partner: "nfet_01v8",
        in_cells: false,
        contrast: false,
    },
    Device {
        name: "pfet_01v8_hvt",
        element: "pfet_01v8_hvt",
        series: 1,
        polarity: Polarity::P,
        width: 1.0,
        length: 0.15,
        partner: "nfet_01v8",
        in_cells: true,
        contrast: false,
    },
    Device {
        name: "nfet_01v8_lvt",
        element: "nfet_01v8_lvt",
        series: 1,
        polarity: Polarity::N,
        width: 0.65,
        length: 0.15,
        partner: "pfet_01v8_hvt",
        in_cells: false,
        contrast: true,
    },
    Device {
        name: "pfet_01v8_lvt",
        element: "pfet_01v8_lvt",
        series: 1,
        polarity: Polarity::P,
        width: 1.0,
        length: 0.35,
        partner: "nfet_01v8",
        in_cells: false,
        contrast: true,
    },
    Device {
        name: "nfet_01v8_x2",
        element: "nfet_01v8",
        series: 2,
        polarity: Polarity::N,
        width: 0.65,
        length: 0.15,
        partner: "pfet_01v8_hvt",
        in_cells: true,
        contrast: false,
    },
    Device {
        name: "nfet_01v8_x3",
        element: "nfet_01v8",
        series: 3,
        polarity: Polarity::N,
        width: 0.65,
        length: 0.15,
        partner: "pfet_01v8_hvt",
        in_cells: true,
        contrast: false,
    },
    Device {
        name: "pfet_01v8_hvt_x2",
        element: "pfet_01v8_hvt",
        series: 2,
        polarity: Polarity::P,
        width: 1.0,
        length: 0.15,
        partner: "nfet_01v8",
        in_cells: true,
        contrast: false,
    },
    Device {
        name: "pfet_01v8_hvt_x3",
        element: "pfet_01v8_hvt",
        series: 3,
        polarity: Polarity::P,
        width: 1.0,
        length: 0.15,
        partner: "nfet_01v8",
        in_cells: true,
        contrast: false,
    },
];

pub fn find(name: &str) -> Option<&'static Device> {
    DEVICES.iter().find(|device| device.name == name)
}

/// Names of every subcircuit that one section of a model library defines,
/// following its includes, in lower case.
pub fn model_subcircuits(library: &Path, section: &str) -> Result<BTreeSet<String>, String> {
    let text = fs::read_to_string(library).map_err(|e| format!("{}: {e}", library.display()))?;
    let base = library
        .parent()
        .map(Path::to_path_buf)
        .unwrap_or_else(|| PathBuf::from("."));

    // collect the section's includes
    let mut inside = false;
    let mut found = false;
    let mut includes = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        match first.as_str() {
            ".lib" if words.len() == 2 => {
                inside = words[1].eq_ignore_ascii_case(section);
                found |= inside;
            }
            ".endl" => inside = false,
            word if inside && word.starts_with(".inc") => {
                let Some(path) = words.get(1) else {
                    return Err(format!("{}:{}: include without a file", library.display(), index + 1));
                };
                includes.push(base.join(path.trim_matches(|c| c == '"' || c == '\'')));
            }
            _ => {}
        }
    }
    if !found {
        return Err(format!("{}: no section {section}", library.display()));
    }

    // read the subcircuit names of every included file
    let mut names = BTreeSet::new();
    let mut seen = BTreeSet::new();
    while let Some(path) = includes.pop() {
        if !seen.insert(path.clone()) {
            continue;
        }
        let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let folder = path
            .parent()
            .map(Path::to_path_buf)
            .unwrap_or_else(|| PathBuf::from("."));
        for line in text.lines() {
            let mut words = line.split_whitespace();
            let first = words.next().unwrap_or("").to_ascii_lowercase();
            if first == ".subckt" {
                if let Some(name) = words.next() {
                    names.insert(name.to_ascii_lowercase());
                }
            } else if first.starts_with(".inc") {
                if let Some(file) = words.next() {
                    includes.push(folder.join(file.trim_matches(|c| c == '"' || c == '\'')));
                }
            }
        }
    }
    Ok(names)
}

/// Devices by name, each checked against the models and the device table
pub fn select(names: &[String], subcircuits: &BTreeSet<String>, library: &str) -> Result<Vec<&'static Device>, String> {
    if names.is_empty() {
        return Err("no device named".to_string());
    }
    let mut devices: Vec<&'static Device> = Vec::new();
    for name in names {
        // check a stack by the device at each of its positions
        let found = find(name);
        let model = found.map_or_else(|| format!("{MODEL_PREFIX}{name}"), Device::model);
        if !subcircuits.contains(&model.to_ascii_lowercase()) {
            let mut message = format!("device {name}: the models ({library}) hold no subcircuit {model}");
            if name == "nfet_01v8_hvt" {
                message.push_str(", because sky130 has no high-threshold NMOS");
            }
            return Err(message);
        }
        let Some(device) = found else {
            let known: Vec<&str> = DEVICES.iter().map(|device| device.name).collect();
            return Err(format!(
                "device {name}: the models hold it, but it has no test geometry here (devices and stacks: {})",
                known.join(", ")
            ));
        };
        if devices.iter().any(|seen| seen.name == device.name) {
            return Err(format!("device {name} is named twice"));
        }
        devices.push(device);
    }
    Ok(devices)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn symmetry_factors() {
        let n = find("nfet_01v8").unwrap();
        let p = find("pfet_01v8_hvt").unwrap();
        assert!((n.symmetry() - 1.65 / 0.65).abs() < 1e-12);
        assert!((p.symmetry() - 1.65 / 1.0).abs() < 1e-12);
        let lvt = find("pfet_01v8_lvt").unwrap();
        assert!((lvt.symmetry() - (0.65 * 0.15 + 0.35) / 0.35).abs() < 1e-12);
    }

    #[test]
    fn stack_symmetry_counts_one_device_of_the_stack() {
        eprintln!("symmetry of a stack: the structure's gate area over one device of the stack");
        let cases = [
            ("nfet_01v8_x2", (2.0 * 0.65 + 1.0) / 0.65),
            ("nfet_01v8_x3", (3.0 * 0.65 + 1.0) / 0.65),
            ("pfet_01v8_hvt_x2", (0.65 + 2.0 * 1.0) / 1.0),
            ("pfet_01v8_hvt_x3", (0.65 + 3.0 * 1.0) / 1.0),
        ];
        for (name, expected) in cases {
            let stack = find(name).unwrap();
            eprintln!("  {name}: {:.4}", stack.symmetry());
            assert!((stack.symmetry() - expected).abs() < 1e-12, "{name}: {}", stack.symmetry());
            assert!((stack.gate_area() - f64::from(stack.series) * stack.width * 0.15).abs() < 1e-12);
        }

        // a stack of one is the device itself
        let n = find("nfet_01v8").unwrap();
        assert_eq!(n.gate_area(), n.width * n.length);
    }

    #[test]
    fn stacks_repeat_a_device_of_the_table() {
        for stack in DEVICES.iter().filter(|device| device.is_stack()) {
            let element = find(stack.element).expect("the element is a device of the table");
            assert_eq!(element.series, 1, "{}", stack.name);
            assert_eq!(stack.name, format!("{}_x{}", element.name, stack.series));
            assert_eq!(
                (stack.polarity, stack.width, stack.length, stack.model()),
                (element.polarity, element.width, element.length, element.model()),
                "{}",
                stack.name
            );
            assert!(!stack.contrast, "{} is a contrast", stack.name);
            assert!(!stack.partner_device().is_stack(), "{}", stack.name);
            assert!(matches!(stack.series, 2 | 3), "{}", stack.name);
        }
        for device in DEVICES.iter().filter(|device| !device.is_stack()) {
            assert_eq!((device.element, device.series), (device.name, 1));
        }
    }

    #[test]
    fn partners_are_opposite() {
        for device in DEVICES {
            let partner = device.partner_device();
            assert_ne!(partner.polarity, device.polarity, "{}", device.name);
        }
    }

    #[test]
    fn selection() {
        let subcircuits: BTreeSet<String> = [
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__pfet_01v8_hvt",
            "sky130_fd_pr__nfet_01v8_esd",
        ]
        .iter()
        .map(|s| s.to_string())
        .collect();
        let chosen = select(&["nfet_01v8".into(), "pfet_01v8_hvt".into()], &subcircuits, "models").unwrap();
        assert_eq!(chosen.len(), 2);
        let error = select(&["nfet_01v8_hvt".into()], &subcircuits, "models").unwrap_err();
        assert!(error.contains("no subcircuit sky130_fd_pr__nfet_01v8_hvt"), "{error}");
        let error = select(&["nfet_01v8_esd".into()], &subcircuits, "models").unwrap_err();
        assert!(error.contains("no test geometry"), "{error}");
        assert!(select(&["nfet_01v8".into(), "nfet_01v8".into()], &subcircuits, "models").is_err());
        assert!(select(&[], &subcircuits, "models").is_err());
    }

    #[test]
    fn stacks_are_selected_by_their_device() {
        eprintln!("a stack needs the subcircuit of its device and a row of the table");
        let subcircuits: BTreeSet<String> = ["sky130_fd_pr__nfet_01v8".to_string()].into_iter().collect();
        let chosen = select(&["nfet_01v8_x2".into(), "nfet_01v8".into()], &subcircuits, "models").unwrap();
        assert_eq!(chosen[0].series, 2);
        let error = select(&["pfet_01v8_hvt_x2".into()], &subcircuits, "models").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("no subcircuit sky130_fd_pr__pfet_01v8_hvt"), "{error}");
        let error = select(&["nfet_01v8_x4".into()], &subcircuits, "models").unwrap_err();
        eprintln!("  {error}");
        assert!(error.contains("nfet_01v8_x4"), "{error}");
    }
}
