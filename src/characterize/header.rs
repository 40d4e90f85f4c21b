// Library header from the kit and the corner

use crate::liberty::{quote, Attr, Complex, Group, Item, Table, TEMPLATE_FAMILIES};

/// Template families of delay and slew tables and of the driver waveform
pub const DELAY_TEMPLATE: &str = TEMPLATE_FAMILIES[0].0;
pub const WAVEFORM_TEMPLATE: &str = TEMPLATE_FAMILIES[1].0;
pub const MAX_TRANSITION: f64 = 1.5;
pub const COMMENT: &str = "Written by lastcorner from ngspice runs of Magic extractions of the kit layouts";

/// Attributes taken from the kit's header and written again unchanged
const KIT_ATTRIBUTES: [&str; 19] = [
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "delay_model",
    "in_place_swap_mode",
    "nom_process",
    "default_fanout_load",
    "bus_naming_style",
];

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Thresholds and driver shape that the benches follow
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_low: f64,
    pub slew_high: f64,
    pub derate: f64,
    /// Full swing of the input ramp as a multiple of the library slew
    pub ramp_per_slew: f64,
}

#[derive(Debug, Clone)]
pub struct KitHeader {
    pub items: Vec<Item>,
    pub thresholds: Thresholds,
}

fn number(group: &Group, name: &str, file: &str) -> Result<f64, String> {
    let raw = group.attr(name).ok_or_else(|| format!("{file}: the library has no {name}"))?;
    crate::liberty::unquote(raw)
        .trim()
        .parse::<f64>()
        .map_err(|_| format!("{file}: {name} is not a number: {raw}"))
}

impl KitHeader {
    /// Read units, thresholds, slew derate and driver waveform from a kit library
    pub fn read(library: &Group, file: &str) -> Result<KitHeader, String> {
        let mut items = Vec::new();
        for name in KIT_ATTRIBUTES {
            let raw = library.attr(name).ok_or_else(|| format!("{file}: the library has no {name}"))?;
            items.push(Item::Attr(Attr { name: name.to_string(), value: raw.to_string(), line: 0 }));
        }
        let unit = library
            .complex("capacitive_load_unit")
            .ok_or_else(|| format!("{file}: the library has no capacitive_load_unit"))?;
        items.push(Item::Complex(unit.clone()));

        // check the units the benches assume
        let expect = [("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW")];
        for (name, unit) in expect {
            let raw = crate::liberty::unquote(library.attr(name).unwrap_or_default()).to_string();
            if raw != unit {
                return Err(format!("{file}: {name} is {raw}, the benches work in {unit}"));
            }
        }
        let load = crate::liberty::unquote(unit.args.get(1).map(String::as_str).unwrap_or_default()).to_ascii_lowercase();
        let scale = unit.args.first().map(|a| a.trim().parse::<f64>());
        if load != "pf" || scale != Some(Ok(1.0)) {
            return Err(format!("{file}: capacitive_load_unit is {:?}, the benches work in 1 pf", unit.args));
        }

        // rise and fall thresholds must agree for one bench
        let pair = |rise: &str, fall: &str| -> Result<f64, String> {
            let (r, f) = (number(library, rise, file)?, number(library, fall, file)?);
            if r != f {
                return Err(format!("{file}: {rise} {r} differs from {fall} {f}"));
            }
            Ok(r / 100.0)
        };
        let thresholds = Thresholds {
            input: pair("input_threshold_pct_rise", "input_threshold_pct_fall")?,
            output: pair("output_threshold_pct_rise", "output_threshold_pct_fall")?,
            slew_low: pair("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall")?,
            slew_high: pair("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")?,
            derate: number(library, "slew_derate_from_library", file)?,
            ramp_per_slew: ramp_per_slew(library, file)?,
        };
        Ok(KitHeader { items, thresholds })
    }
}

/// Full-swing time over slew of the kit's driver waveform, which must be a straight ramp
pub fn ramp_per_slew(library: &Group, file: &str) -> Result<f64, String> {
    let waveform = library
        .groups("normalized_driver_waveform")
        .next()
        .ok_or_else(|| format!("{file}: the library has no normalized_driver_waveform"))?;
    let table = Table::from_group(waveform, file).map_err(|e| e.to_string())?;
    let mut ratio: Option<f64> = None;
    for (i, slew) in table.index_1.iter().enumerate() {
        for (j, level) in table.index_2.iter().enumerate() {
            let time = table.values[i][j];
            if *level == 0.0 {
                if time != 0.0 {
                    return Err(format!("{file}:{}: driver waveform does not start at zero", waveform.line));
                }
                continue;
            }
            let full = time / level / slew;
            match ratio {
                None => ratio = Some(full),
                Some(first) if (full - first).abs() > 1e-4 * first => {
                    return Err(format!(
                        "{file}:{}: driver waveform is not a straight ramp (full swing {full} against {first} slews)",
                        waveform.line
                    ))
                }
                Some(_) => {}
            }
        }
    }
    ratio.ok_or_else(|| format!("{file}:{}: driver waveform has no points", waveform.line))
}

pub fn attr(name: &str, raw: impl Into<String>) -> Item {
    Item::Attr(Attr { name: name.to_string(), value: raw.into(), line: 0 })
}

pub fn text(name: &str, value: &str) -> Item {
    attr(name, quote(value))
}

pub fn complex(name: &str, args: &[&str]) -> Item {
    Item::Complex(Complex { name: name.to_string(), args: args.iter().map(|a| a.to_string()).collect(), line: 0 })
}

pub fn group(kind: &str, args: &[&str], items: Vec<Item>) -> Group {
    Group { kind: kind.to_string(), args: args.iter().map(|a| a.to_string()).collect(), items, line: 0 }
}

pub fn num(value: f64) -> String {
    format!("{value:.10}")
}

/// The header every fragment of one corner carries
pub fn library_header(kit: &KitHeader, corner: &Corner, slews: &[f64], comment: &str) -> Group {
    let mut items = vec![
        text("comment", comment),
        complex("technology", &["cmos"]),
    ];
    items.extend(kit.items.iter().cloned());
    items.extend([
        attr("nom_temperature", num(corner.temp)),
        attr("nom_voltage", num(corner.vdd)),
        Item::Group(group(
            "operating_conditions",
            &[&quote(&corner.name)],
            vec![
                attr("process", num(1.0)),
                attr("temperature", num(corner.temp)),
                attr("voltage", num(corner.vdd)),
                text("tree_type", "balanced_tree"),
            ],
        )),
        text("default_operating_conditions", &corner.name),
        attr("default_max_transition", num(MAX_TRANSITION)),
        complex("voltage_map", &["\"VPWR\"", &num(corner.vdd)]),
        complex("voltage_map", &["\"VGND\"", &num(0.0)]),
        complex("voltage_map", &["\"VPB\"", &num(corner.vdd)]),
        complex("voltage_map", &["\"VNB\"", &num(0.0)]),
    ]);

    // template families, which the writer replaces by one template for each table shape
    for (stem, [variable_1, variable_2]) in TEMPLATE_FAMILIES {
        items.push(Item::Group(group(
            "lu_table_template",
            &[&quote(stem)],
            vec![text("variable_1", variable_1), text("variable_2", variable_2)],
        )));
    }

    // driver waveform on the project's own slew axis
    let levels = [0.0, 0.5, 1.0];
    let waveform = Table {
        index_1: slews.to_vec(),
        index_2: levels.to_vec(),
        values: slews
            .iter()
            .map(|slew| levels.iter().map(|level| level * slew * kit.thresholds.ramp_per_slew).collect())
            .collect(),
    };
    items.push(Item::Group(waveform.to_group("normalized_driver_waveform", WAVEFORM_TEMPLATE)));

    group("library", &[&quote(&format!("lastcorner__{}", corner.name))], items)
}

impl Corner {
    /// A corner of the locked specification table
    pub fn from_limits(path: &std::path::Path, name: &str) -> Result<Corner, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{file}: {e}"))?;
        let corners = table
            .get("corner")
            .and_then(|c| c.as_array())
            .ok_or_else(|| format!("{file}: no [[corner]] table"))?;
        for corner in corners {
            if corner.get("name").and_then(|n| n.as_str()) != Some(name) {
                continue;
            }
            let value = |key: &str| -> Result<f64, String> {
                match corner.get(key) {
                    Some(toml::Value::Float(v)) => Ok(*v),
                    Some(toml::Value::Integer(v)) => Ok(*v as f64),
                    _ => Err(format!("{file}: corner {name} has no number {key}")),
                }
            };
            let process = corner
                .get("process")
                .and_then(|p| p.as_str())
                .ok_or_else(|| format!("{file}: corner {name} has no process"))?;
            return Ok(Corner { name: name.to_string(), process: process.to_string(), vdd: value("vdd")?, temp: value("temp")? });
        }
        Err(format!("{file}: no corner {name}"))
    }

    /// Names of the limits file's corners in its order
    pub fn names_in(path: &std::path::Path) -> Result<Vec<String>, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{file}: {e}"))?;
        let corners =
            table.get("corner").and_then(|c| c.as_array()).ok_or_else(|| format!("{file}: no [[corner]] table"))?;
        corners
            .iter()
            .map(|c| {
                c.get("name").and_then(|n| n.as_str()).map(str::to_string).ok_or_else(|| format!("{file}: a corner has no name"))
            })
            .collect()
    }

    /// A corner of the limits file, or one named by the kit's pattern, such as
    /// tt_n45C_1v55 or tt_110C_1v85, for the fit and audit corners that no
    /// limits file lists
    pub fn resolve(path: &std::path::Path, name: &str) -> Result<Corner, String> {
        // a limits file that cannot be read stops here, and never falls back on the name
        if Corner::names_in(path)?.iter().any(|listed| listed == name) {
            return Corner::from_limits(path, name);
        }
        Corner::from_name(name).map_err(|named| format!("{}: no corner {name}, and {named}", path.display()))
    }

    /// Process, temperature and supply read from a name of the kit's pattern
    pub fn from_name(name: &str) -> Result<Corner, String> {
        let refuse = || format!("corner name {name:?} is not of the form tt_n40C_1v60 or tt_125C_1v95");
        let mut parts = name.split('_');
        let (Some(process), Some(temp), Some(vdd), None) = (parts.next(), parts.next(), parts.next(), parts.next()) else {
            return Err(refuse());
        };
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            return Err(refuse());
        }

        // temperature: three digits, or n for a minus sign and two or three, then C
        let temp = temp.strip_suffix('C').ok_or_else(refuse)?;
        let (sign, digits, widths) = match temp.strip_prefix('n') {
            Some(rest) => (-1.0, rest, 2..=3),
            None => (1.0, temp, 3..=3),
        };
        if !widths.contains(&digits.len()) || !digits.bytes().all(|b| b.is_ascii_digit()) {
            return Err(refuse());
        }
        let temp = sign * digits.parse::<f64>().map_err(|_| refuse())?;

        // supply: one digit, v, two digits
        let (volts, hundredths) = vdd.split_once('v').ok_or_else(refuse)?;
        if volts.len() != 1 || hundredths.len() != 2 || !(volts.to_string() + hundredths).bytes().all(|b| b.is_ascii_digit()) {
            return Err(refuse());
        }
        let vdd: f64 = format!("{volts}.{hundredths}").parse().map_err(|_| refuse())?;
        if vdd <= 0.0 {
            return Err(refuse());
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd, temp })
    }
}

#[cfg(test)]
mod corner_tests {
    use super::*;

    #[test]
    fn corner_names_give_supply_and_temperature() {
        eprintln!("corner names of the kit's pattern");
        for (name, vdd, temp) in [
            ("tt_n45C_1v55", 1.55, -45.0),
            ("tt_130C_2v00", 2.0, 130.0),
            ("tt_000C_1v65", 1.65, 0.0),
            ("tt_110C_1v85", 1.85, 110.0),
            ("tt_025C_1v80", 1.8, 25.0),
        ] {
            let corner = Corner::from_name(name).unwrap();
            eprintln!("  {name}: {} V, {} C", corner.vdd, corner.temp);
            assert_eq!((corner.process.as_str(), corner.vdd, corner.temp), ("tt", vdd, temp), "{name}");
        }
    }

    #[test]
    fn garbled_corner_names_fail() {
        eprintln!("names off the pattern are refused");
        for name in [
            "", "tt", "tt_25C_1v80", "tt_025_1v80", "tt_025C_180", "tt_025C_1v8", "tt_025C_01v80", "xx_025C_1v80",
            "tt_m40C_1v80", "tt_n4C_1v80", "tt_n0400C_1v80", "tt_025C_1v80_extra", "tt_0x5C_1v80", "tt_025C_0v00", "nokit_025C_1v80",
        ] {
            let error = Corner::from_name(name).unwrap_err();
            assert!(error.contains("is not of the form"), "{name}: {error}");
        }
    }

    #[test]
    fn limits_corner_comes_first() {
        eprintln!("a corner of the limits file is read from it, another by its name");
        let limits = std::path::Path::new("signoff/lastcorner.limits.toml");
        let listed = Corner::resolve(limits, "tt_n40C_1v60").unwrap();
        assert_eq!((listed.vdd, listed.temp), (1.6, -40.0));
        let named = Corner::resolve(limits, "tt_060C_1v70").unwrap();
        assert_eq!((named.vdd, named.temp), (1.7, 60.0));
        let error = Corner::resolve(limits, "tt_sixtyC_1v70").unwrap_err();
        assert!(error.contains("no corner tt_sixtyC_1v70") && error.contains("not of the form"), "{error}");

        eprintln!("an unreadable limits file fails even for a name of the pattern");
        let missing = std::path::Path::new("tests/cases/absent.limits.toml");
        assert!(Corner::resolve(missing, "tt_060C_1v70").unwrap_err().contains("absent.limits.toml"));
        let garbled = std::path::Path::new("tests/cases/liberty/small.lib");
        assert!(Corner::resolve(garbled, "tt_060C_1v70").is_err());
    }
}

#[cfg(test)]
mod template_tests {
    use super::*;

    #[test]
    fn part_is_written_with_a_template_for_each_shape() {
        eprintln!("the header of a part and one 4 by 3 delay table, written and read back");
        let file = "tests/cases/scale/sample/sky130_fd_sc_hd__inv_1.lib";
        let kit = KitHeader::read(&crate::liberty::read_own(std::path::Path::new(file)).unwrap(), file).unwrap();
        let corner = Corner::from_name("tt_025C_1v80").unwrap();
        let slews = [0.01, 0.1, 0.5, 1.5];
        let mut library = library_header(&kit, &corner, &slews, COMMENT);
        let table = Table { index_1: slews.to_vec(), index_2: vec![0.0005, 0.01, 0.1], values: vec![vec![0.1, 0.2, 0.3]; 4] };
        let timing = group("timing", &[], vec![Item::Group(table.to_group("cell_rise", DELAY_TEMPLATE))]);
        let pin = group("pin", &["Y"], vec![Item::Group(timing)]);
        library.items.push(Item::Group(group("cell", &["c"], vec![Item::Group(pin)])));

        let out = std::env::temp_dir().join(format!("lastcorner-header-{}.lib", std::process::id()));
        crate::liberty::write_own(&out, &library).unwrap();
        let written = crate::liberty::read_own(&out).unwrap();
        std::fs::remove_file(&out).unwrap();
        let names: Vec<&str> = written.groups("lu_table_template").map(|t| t.name().unwrap()).collect();
        eprintln!("  {names:?}");
        assert_eq!(names, ["lastcorner_delay_4x3", "lastcorner_waveform_4x3"]);
        assert!(written.group("normalized_driver_waveform", "lastcorner_waveform_4x3").is_some());
        assert_eq!(crate::liberty::shape_mismatches(&written).unwrap(), Vec::<String>::new());
    }
}
