// Scaling of the sample's inv_1 and buf_1, and of clkbuf_8

use std::path::{Path, PathBuf};
use std::process::Command;

use lastcorner::characterize::cell::{StagesFile, STAGE_SLEWS_ABOVE, STAGE_SLEWS_BELOW};
use lastcorner::characterize::header::Corner;
use lastcorner::liberty::{self, Group, Item, Table};
use lastcorner::scale::{self, library, Device, Devices, Point, Scaler, SlewLaw};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/scale");
const LIMITS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/lastcorner.limits.toml");
const RAMP: f64 = 1.0 / 0.6;

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn sample(cell: &str, extension: &str) -> PathBuf {
    case(&format!("sample/sky130_fd_sc_hd__{cell}.{extension}"))
}

fn corner(name: &str) -> Corner {
    Corner::from_limits(Path::new(LIMITS), name).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lastcorner-scale-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn job(cell: &str, corner: &str, out: &str) -> scale::Job {
    scale::Job {
        stages: sample(cell, "stages.toml"),
        lib: sample(cell, "lib"),
        models: case("sample/models"),
        corner: corner.to_string(),
        limits: PathBuf::from(LIMITS),
        out: scratch(out),
        law: SlewLaw::Derate,
        measure: None,
        cache: scratch("cache"),
        level: 1,
        thresholds: Vec::new(),
        residual: None,
    }
}

/// First cell_rise entry of a cell's only arc, scaled with the given fits
fn first_cell_rise(cell: &str, devices: &Devices, target: &str) -> (f64, f64) {
    first_delay(cell, devices, target, "rise")
}

fn kit_first_cell_rise(corner: &str, cell: &str, output: &str) -> f64 {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let path = PathBuf::from(root).join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"));
    let kit = liberty::parse_file(&path).unwrap();
    let cell = kit.group("cell", &format!("sky130_fd_sc_hd__{cell}")).unwrap();
    let timing = cell.group("pin", output).unwrap().groups("timing").next().unwrap();
    let table = Table::from_group(timing.groups("cell_rise").next().unwrap(), "kit").unwrap();
    assert_eq!((table.index_1[0], table.index_2[0]), (0.01, 0.0005), "the kit's first entry is 10 ps and 0.5 fF");
    table.values[0][0]
}

fn sample_devices() -> Devices {
    Devices::read(&case("sample/models")).unwrap()
}

#[test]
fn buf_1_and_inv_1_cell_rise_move_apart_when_hot() {
    eprintln!("cell_rise at 10 ps and 0.5 fF from tt_025C_1v80 to tt_100C_1v80, sign from the kit's own tables");
    let devices = sample_devices();
    let mut changes = Vec::new();
    for (cell, output) in [("inv_1", "Y"), ("buf_1", "X")] {
        let (calibration, scaled) = first_cell_rise(cell, &devices, "tt_100C_1v80");
        let kit = kit_first_cell_rise("tt_100C_1v80", cell, output) / kit_first_cell_rise("tt_025C_1v80", cell, output);
        eprintln!(
            "  {cell}: {:.3} ps to {:.3} ps ({:+.2} %), kit {:+.2} %",
            calibration * 1e3,
            scaled * 1e3,
            (scaled / calibration - 1.0) * 100.0,
            (kit - 1.0) * 100.0
        );
        changes.push(((scaled - calibration).signum(), (kit - 1.0).signum()));
    }
    assert_eq!(changes[0].1, -changes[1].1, "the kit moves inv_1 and buf_1 apart");
    assert_eq!(changes[0].0, changes[0].1, "inv_1 cell_rise takes the kit's sign");
    assert_eq!(changes[1].0, changes[1].1, "buf_1 cell_rise takes the kit's sign");
}

/// First entry of a cell's only arc in the table of one output edge, scaled with the given fits
fn first_delay(cell: &str, devices: &Devices, target: &str, output_edge: &str) -> (f64, f64) {
    let stages = StagesFile::read(&sample(cell, "stages.toml")).unwrap();
    let scaler = Scaler {
        devices,
        calibration: Point::of(&corner("tt_025C_1v80")),
        target: Point::of(&corner(target)),
        ramp_per_slew: RAMP,
        law: SlewLaw::Derate,
    };
    let scaled = scaler.scale(&stages, cell).unwrap();
    let position = scaled[0].edges.iter().position(|e| e.output == output_edge).unwrap();
    let edge = &scaled[0].edges[position];
    (edge.calibration_delay[0][0], edge.delay[0][0])
}

#[test]
fn clkbuf_8_cell_fall_takes_the_kit_sign_when_hot() {
    eprintln!("clkbuf_8 cell_fall at 10 ps and 0.5 fF from tt_025C_1v80 to tt_100C_1v80, against the kit's own tables");
    let (calibration, scaled) = first_delay("clkbuf_8", &sample_devices(), "tt_100C_1v80", "fall");
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    let kit_fall = |corner: &str| {
        let path = PathBuf::from(&root).join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"));
        let kit = liberty::parse_file(&path).unwrap();
        let cell = kit.group("cell", "sky130_fd_sc_hd__clkbuf_8").unwrap();
        let timing = cell.group("pin", "X").unwrap().groups("timing").next().unwrap();
        let table = Table::from_group(timing.groups("cell_fall").next().unwrap(), "kit").unwrap();
        assert_eq!((table.index_1[0], table.index_2[0]), (0.01, 0.0005), "the kit's first entry is 10 ps and 0.5 fF");
        table.values[0][0]
    };
    let kit = kit_fall("tt_100C_1v80") / kit_fall("tt_025C_1v80");
    eprintln!(
        "  clkbuf_8: {:.3} ps to {:.3} ps ({:+.2} %), kit {:+.2} %",
        calibration * 1e3,
        scaled * 1e3,
        (scaled / calibration - 1.0) * 100.0,
        (kit - 1.0) * 100.0
    );

    // the output falls, but its first stage rises on the P device, which is faster when hot
    assert!(kit < 1.0, "the kit's clkbuf_8 cell_fall is faster at 100 C");
    assert!(scaled < calibration, "clkbuf_8 cell_fall takes the kit's sign");
}

#[test]
fn rising_stage_on_the_n_fit_goes_the_wrong_way() {
    eprintln!("inv_1 cell_rise with the N fit on its rising stage");
    let right = sample_devices();
    let wrong = Devices { rise: right.fall.clone(), fall: right.fall.clone() };
    let (calibration, hot) = first_cell_rise("inv_1", &right, "tt_100C_1v80");
    let (_, hot_wrong) = first_cell_rise("inv_1", &wrong, "tt_100C_1v80");
    eprintln!(
        "  tt_100C_1v80: {:.3} ps with P, {:.3} ps with N, from {:.3} ps",
        hot * 1e3,
        hot_wrong * 1e3,
        calibration * 1e3
    );
    assert!(hot < calibration, "the P fit speeds a rising edge up when hot");
    assert!(hot_wrong > calibration, "the N fit slows it down");

    let (_, cold) = first_cell_rise("inv_1", &right, "tt_n40C_1v95");
    let (_, cold_wrong) = first_cell_rise("inv_1", &wrong, "tt_n40C_1v95");
    eprintln!("  tt_n40C_1v95: {:.3} ps with P, {:.3} ps with N", cold * 1e3, cold_wrong * 1e3);
    assert!((cold_wrong / cold - 1.0).abs() > 0.05);
}

#[test]
fn inv_1_cell_fall_widest_slew_by_hand() {
    eprintln!("inv_1 cell_fall at 1.5 ns and 0.5 fF scaled to tt_n40C_1v60, equations 5 and 7 worked in the test");
    let stages = StagesFile::read(&sample("inv_1", "stages.toml")).unwrap();
    let written = stages.arc[0].table_only().unwrap();
    let arc = &written;
    let edge = arc.edges.iter().find(|e| e.output == "fall").unwrap();
    let stage = &edge.stages[0];
    let n = Device::read(&case("sample/models/nfet_01v8.toml")).unwrap();
    let p = &n.parameters;

    // fit the first load column where the ramp is slower than the output
    let ramps: Vec<f64> = arc.index_1.iter().map(|s| s / 0.6).collect();
    let used: Vec<usize> = (0..ramps.len()).filter(|&i| ramps[i] > stage.slew[i][0] / 0.6).collect();
    assert!(used.len() >= 2);
    let count = used.len() as f64;
    let mean_x = used.iter().map(|&i| ramps[i]).sum::<f64>() / count;
    let mean_y = used.iter().map(|&i| stage.delay[i][0]).sum::<f64>() / count;
    let slope = used.iter().map(|&i| (ramps[i] - mean_x) * (stage.delay[i][0] - mean_y)).sum::<f64>()
        / used.iter().map(|&i| (ramps[i] - mean_x).powi(2)).sum::<f64>();

    // move V_eff to -40 C and the output term by Der at 1.6 V
    let last = ramps.len() - 1;
    let veff = 1.8 * (slope * (p.alpha + 1.0) - (p.alpha - 1.0) / 2.0) + p.delta_v_per_k * 65.0;
    let der = (233.15f64 / 298.15).powf(p.xk)
        * (1.6 / 1.8)
        * ((1.8 - p.vt_nom_v) / (1.6 - p.vt_nom_v - p.delta_v_per_k * 65.0)).powf(p.alpha);
    let hand = ramps[last] / (p.alpha + 1.0) * ((p.alpha - 1.0) / 2.0 + veff / 1.6)
        + (stage.delay[last][0] - slope * ramps[last]) * der;

    let out = scratch("inv_1_n40C_1v60.lib");
    let mut run = job("inv_1", "tt_n40C_1v60", "inv_1_n40C_1v60.lib");
    run.out = out.clone();
    eprintln!("  {}", scale::run(&run).unwrap());
    let library = liberty::parse_file(&out).unwrap();
    let timing = library
        .group("cell", "sky130_fd_sc_hd__inv_1")
        .unwrap()
        .group("pin", "Y")
        .unwrap()
        .groups("timing")
        .next()
        .unwrap();
    let table = Table::from_group(timing.groups("cell_fall").next().unwrap(), "scaled").unwrap();
    let found = table.values[last][0];
    eprintln!(
        "  {:.4} ps against {:.4} ps by hand, {:.4} ps at the calibration corner",
        found * 1e3,
        hand * 1e3,
        stage.delay[last][0] * 1e3
    );
    assert!((found - hand).abs() <= 1e-3 * hand.abs(), "{found} against {hand}");
}

fn fragment_timing(cell: &str, output: &str) -> Vec<Table> {
    let library = liberty::parse_file(&sample(cell, "lib")).unwrap();
    let pin = library.group("cell", &format!("sky130_fd_sc_hd__{cell}")).unwrap().group("pin", output).unwrap();
    let timing = pin.groups("timing").next().unwrap();
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        .iter()
        .map(|kind| Table::from_group(timing.groups(kind).next().unwrap(), kind).unwrap())
        .collect()
}

#[test]
fn stage_rows_reach_past_the_written_table() {
    for (cell, output) in [("inv_1", "Y"), ("buf_1", "X")] {
        eprintln!("{cell}: stage rows of the sample stages file against its Liberty fragment");
        let stages = StagesFile::read(&sample(cell, "stages.toml")).unwrap();
        let arc = &stages.arc[0];

        // the stage axis is the table's axis and the stage-only slews, nothing else
        let rows = arc.table_rows().unwrap();
        let extra: Vec<f64> =
            arc.stage_index_1.iter().enumerate().filter(|(k, _)| !rows.contains(k)).map(|(_, s)| *s).collect();
        eprintln!("  {} table slews, stage-only slews {extra:?}", arc.index_1.len());
        let expected: Vec<f64> = STAGE_SLEWS_BELOW.iter().chain(&STAGE_SLEWS_ABOVE).copied().collect();
        assert_eq!(extra, expected);
        assert_eq!(arc.stage_index_1.len(), arc.index_1.len() + expected.len());
        for stage in arc.edges.iter().flat_map(|e| &e.stages) {
            assert_eq!((stage.delay.len(), stage.slew.len()), (arc.stage_index_1.len(), arc.stage_index_1.len()));
        }

        // the fragment holds the written rows only, its axis written to ten digits
        for table in fragment_timing(cell, output) {
            assert_eq!(table.index_1.len(), arc.index_1.len());
            for (written, stage) in table.index_1.iter().zip(&arc.index_1) {
                assert!((written - stage).abs() <= 1e-8 * stage, "{written} against {stage}");
            }
            assert_eq!(table.values.len(), arc.index_1.len());
            for slew in &expected {
                assert!(!table.index_1.contains(slew), "{slew} ns is in the Liberty fragment");
            }
        }

        // each edge's written delay is the stage sum of its table rows
        let tables = fragment_timing(cell, output);
        for edge in &arc.edges {
            let table = if edge.output == "rise" { &tables[0] } else { &tables[1] };
            for (i, &row) in rows.iter().enumerate() {
                let sum: f64 = edge.stages.iter().map(|s| s.delay[row][0]).sum();
                assert!((table.values[i][0] - sum).abs() <= 1e-8 + 1e-8 * sum.abs(), "{cell} {} row {i}", edge.output);
            }
        }
    }
}

#[test]
fn sample_stages_name_their_networks() {
    eprintln!("pull networks in the sample stages files");
    let expected = [
        ("inv_1", "rise", vec!["Y fall nfet_01v8"]),
        ("inv_1", "fall", vec!["Y rise pfet_01v8_hvt"]),
        ("buf_1", "rise", vec!["a_27_47# fall nfet_01v8", "X rise pfet_01v8_hvt"]),
        ("buf_1", "fall", vec!["a_27_47# rise pfet_01v8_hvt", "X fall nfet_01v8"]),
    ];
    for (cell, input, stages) in expected {
        let file = StagesFile::read(&sample(cell, "stages.toml")).unwrap();
        let edge = file.arc[0].edges.iter().find(|e| e.input == input).unwrap();
        let found: Vec<String> = edge.stages.iter().map(|s| format!("{} {} {}", s.node, s.edge, s.network)).collect();
        eprintln!("  {cell} {input} input: {}", found.join(", "));
        assert_eq!(found, stages);
    }
}

#[test]
fn level_1_reads_the_written_rows_only() {
    eprintln!("the sample scaled with its stage rows and with them cut off, at three corners");
    let devices = sample_devices();
    for cell in ["inv_1", "buf_1"] {
        let stages = StagesFile::read(&sample(cell, "stages.toml")).unwrap();
        let mut cut = stages.clone();
        for arc in cut.arc.iter_mut() {
            *arc = arc.table_only().unwrap();
        }
        assert_ne!(cut, stages);
        for target in ["tt_n40C_1v60", "tt_100C_1v80", "tt_125C_1v95"] {
            for law in [SlewLaw::Derate, SlewLaw::Split] {
                let scaler = Scaler {
                    devices: &devices,
                    calibration: Point::of(&corner("tt_025C_1v80")),
                    target: Point::of(&corner(target)),
                    ramp_per_slew: RAMP,
                    law,
                };
                let (whole, written) = (scaler.scale(&stages, cell), scaler.scale(&cut, cell));
                match (&whole, &written) {
                    (Ok(a), Ok(b)) => assert_eq!(a, b, "{cell} {target} {}", law.name()),
                    (Err(a), Err(b)) => assert_eq!(a, b, "{cell} {target} {}", law.name()),
                    _ => panic!("{cell} {target} {}: {whole:?} against {written:?}", law.name()),
                }
                let outcome = match &whole {
                    Ok(arcs) => format!("cell delay at the first entry {:.4} ps", arcs[0].edges[0].delay[0][0] * 1e3),
                    Err(error) => format!("both refused: {error}"),
                };
                eprintln!("  {cell} {target} {}: {outcome}", law.name());
            }
        }
    }
}

/// The library with the items the scaler replaces blanked
fn blanked(library: &Group) -> Group {
    let mut copy = library.clone();
    copy.args.clear();
    for name in ["comment", "nom_voltage", "nom_temperature", "default_operating_conditions"] {
        copy.set_attr(name, "");
    }
    for map in copy.complexes_mut("voltage_map") {
        map.args.truncate(1);
    }
    blank_groups(&mut copy);
    copy
}

fn blank_groups(group: &mut Group) {
    if group.kind == "operating_conditions" {
        group.args.clear();
        group.set_attr("voltage", "");
        group.set_attr("temperature", "");
    }
    for item in group.items.iter_mut() {
        match item {
            Item::Complex(values) if values.name == "values" && group.kind.contains('_') => values.args.clear(),
            Item::Group(inner) => blank_groups(inner),
            _ => {}
        }
    }
}

#[test]
fn scaled_library_restates_the_corner_and_keeps_the_rest() {
    eprintln!("buf_1 scaled to tt_125C_1v60");
    let run = job("buf_1", "tt_125C_1v60", "buf_1_125C_1v60.lib");
    eprintln!("  {}", scale::run(&run).unwrap());
    let scaled = liberty::parse_file(&run.out).unwrap();
    let mut fragment = liberty::parse_file(&run.lib).unwrap();

    // the writer gives each table shape of the fragment its own template
    liberty::assign_templates(&mut fragment).unwrap();

    // corner, supplies and comment
    assert_eq!(scaled.name(), Some("lastcorner__tt_125C_1v60"));
    assert_eq!(scaled.attr_f64("nom_voltage").unwrap(), Some(1.6));
    assert_eq!(scaled.attr_f64("nom_temperature").unwrap(), Some(125.0));
    assert_eq!(scaled.attr_str("default_operating_conditions").as_deref(), Some("tt_125C_1v60"));
    let conditions = scaled.group("operating_conditions", "tt_125C_1v60").unwrap();
    assert_eq!(conditions.attr_f64("voltage").unwrap(), Some(1.6));
    assert_eq!(conditions.attr_f64("temperature").unwrap(), Some(125.0));
    assert_eq!(conditions.attr_f64("process").unwrap(), Some(1.0));
    let supplies: Vec<Vec<String>> = scaled.complexes("voltage_map").map(|m| m.args.clone()).collect();
    eprintln!("  voltage_map {supplies:?}");
    assert_eq!(supplies.len(), 4);
    for args in &supplies {
        let expected = if args[0] == "\"VPWR\"" || args[0] == "\"VPB\"" { 1.6 } else { 0.0 };
        assert_eq!(liberty::parse_number(&args[1]), Some(expected), "{args:?}");
    }
    let comment = scaled.attr_str("comment").unwrap();
    eprintln!("  comment: {comment}");
    assert!(comment.contains("Leakage and internal power are not scaled and are left out"));
    assert!(!comment.contains("Extrapolated"));

    // every other item as in the fragment
    assert_eq!(blanked(&scaled), blanked(&fragment));

    // each table moved and kept its grid
    let timing = |library: &Group, kind: &str| {
        let group = library
            .group("cell", "sky130_fd_sc_hd__buf_1")
            .unwrap()
            .group("pin", "X")
            .unwrap()
            .groups("timing")
            .next()
            .unwrap();
        Table::from_group(group.groups(kind).next().unwrap(), "t").unwrap()
    };
    for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let (before, after) = (timing(&fragment, kind), timing(&scaled, kind));
        assert_eq!((&before.index_1, &before.index_2), (&after.index_1, &after.index_2));
        assert!(before.values[0][0] != after.values[0][0], "{kind} did not move");
    }
}

#[test]
fn transitions_take_the_ratio_of_the_last_stage() {
    eprintln!("inv_1 fall_transition at tt_n40C_1v95 is the fragment's entry times Der_N");
    let run = job("inv_1", "tt_n40C_1v95", "inv_1_n40C_1v95.lib");
    scale::run(&run).unwrap();
    let read = |path: &Path| {
        let library = liberty::parse_file(path).unwrap();
        let timing = library
            .group("cell", "sky130_fd_sc_hd__inv_1")
            .unwrap()
            .group("pin", "Y")
            .unwrap()
            .groups("timing")
            .next()
            .unwrap()
            .clone();
        let table = Table::from_group(timing.groups("fall_transition").next().unwrap(), "t").unwrap();
        table
    };
    let (before, after) = (read(&run.lib), read(&run.out));
    let der = sample_devices().fall.derating(1.95, 233.15).unwrap();
    for (i, j) in [(0, 0), (14, 14), (7, 3)] {
        let ratio = after.values[i][j] / before.values[i][j];
        eprintln!("  ({i}, {j}): {ratio:.6} against Der_N {der:.6}");
        assert!((ratio - der).abs() < 1e-8);
    }
}

#[test]
fn power_is_left_out() {
    eprintln!("leakage and internal power groups in a fragment are removed");
    let mut fragment = liberty::parse_file(&sample("inv_1", "lib")).unwrap();
    let cell = fragment.group_mut("cell", "sky130_fd_sc_hd__inv_1").unwrap();
    cell.set_attr("cell_leakage_power", "0.5");
    cell.items.push(liberty::parse_statement("leakage_power () { value : 0.5; }", "power").unwrap());
    let pin = cell.group_mut("pin", "Y").unwrap();
    pin.items.push(liberty::parse_statement("internal_power () { related_pin : \"A\"; }", "power").unwrap());

    let stages = StagesFile::read(&sample("inv_1", "stages.toml")).unwrap();
    let devices = sample_devices();
    let (calibration, target) = (corner("tt_025C_1v80"), corner("tt_125C_1v60"));
    let scaler = Scaler {
        devices: &devices,
        calibration: Point::of(&calibration),
        target: Point::of(&target),
        ramp_per_slew: RAMP,
        law: SlewLaw::Derate,
    };
    let scaled = scaler.scale(&stages, "inv_1").unwrap();
    let (library, summary) =
        library::scaled_library(&fragment, "inv_1.lib", &stages, &scaled, &calibration, &target, "calibration level 1, slew law derate")
            .unwrap();
    assert_eq!(summary.power_removed, 3);
    assert_eq!(power_items(&library), 0);
    assert_eq!(power_items(&fragment), 3);
}

fn power_items(group: &Group) -> usize {
    group
        .items
        .iter()
        .map(|item| match item {
            Item::Group(inner) => usize::from(library::POWER.contains(&inner.kind.as_str())) + power_items(inner),
            other => usize::from(library::POWER.contains(&other.name())),
        })
        .sum()
}

#[test]
fn extrapolated_corners_are_marked() {
    eprintln!("corners on and just past the edges of -40 C to 125 C and 1.60 V to 1.95 V");
    for (name, outside) in [
        ("tt_125C_1v95", false),
        ("tt_n40C_1v60", false),
        ("tt_126C_1v80", true),
        ("tt_n41C_1v80", true),
        ("tt_025C_1v59", true),
        ("tt_025C_1v96", true),
        ("tt_150C_1v80", true),
    ] {
        let mut run = job("inv_1", name, &format!("inv_1_{name}.lib"));
        run.limits = case("limits_outside.toml");
        let report = scale::run(&run).unwrap();
        let comment = liberty::parse_file(&run.out).unwrap().attr_str("comment").unwrap();
        eprintln!("  {name}: {}", comment.split(". ").last().unwrap());
        assert_eq!(comment.contains("Extrapolated"), outside, "{name}: {comment}");
        assert_eq!(report.contains("Extrapolated"), outside, "{name}: {report}");
    }
}

#[test]
fn extrapolation_just_past_each_limit() {
    eprintln!("the extrapolation mark 1 mK and 0.1 mV past each limit");
    let at =
        |temp: f64, vdd: f64| library::extrapolation(&Corner { name: "c".into(), process: "tt".into(), vdd, temp });
    assert_eq!(at(-40.0, 1.60), None);
    assert_eq!(at(125.0, 1.95), None);
    assert!(at(-40.001, 1.8).unwrap().contains("-40.001 C"));
    assert!(at(125.001, 1.8).unwrap().contains("125.001 C"));
    assert!(at(25.0, 1.5999).unwrap().contains("1.5999 V"));
    assert!(at(25.0, 1.9501).unwrap().contains("1.9501 V"));
    let both = at(130.0, 2.0).unwrap();
    assert!(both.contains("130 C") && both.contains("2 V"), "{both}");
}

fn fails(run: &scale::Job, expected: &[&str]) {
    let error = scale::run(run).unwrap_err();
    eprintln!("  {error}");
    for part in expected {
        assert!(error.contains(part), "{part} missing from: {error}");
    }
    assert!(!run.out.exists(), "a failed run wrote {}", run.out.display());
}

#[test]
fn missing_and_garbled_inputs_fail() {
    eprintln!("missing and garbled stages, fits and fragments");
    let base = || job("inv_1", "tt_125C_1v60", "bad.lib");

    let mut run = base();
    run.stages = case("sample/absent.stages.toml");
    fails(&run, &["absent.stages.toml"]);
    run.stages = case("garbled/comma.stages.toml");
    fails(&run, &["comma.stages.toml", "line 24"]);
    run.stages = case("garbled/short_row.stages.toml");
    run.lib = sample("buf_1", "lib");
    fails(&run, &["short_row.stages.toml", "stage 2 (X)", "slew row 2 holds 1 entries"]);

    let mut run = base();
    run.models = case("absent");
    fails(&run, &["pfet_01v8_hvt.toml"]);
    run.models = case("garbled/models");
    fails(&run, &["garbled/models/nfet_01v8.toml", "alpha"]);
    run.models = case("hand");
    fails(&run, &["hand/pfet_01v8_hvt.toml"]);

    let mut run = base();
    run.lib = case("sample/absent.lib");
    fails(&run, &["absent.lib"]);
    run.lib = case("garbled/sky130_fd_sc_hd__inv_1.lib");
    fails(&run, &["garbled/sky130_fd_sc_hd__inv_1.lib:"]);
    run.lib = sample("buf_1", "lib");
    fails(&run, &["buf_1.lib", "sky130_fd_sc_hd__inv_1"]);

    // a garbled number in a table names its line
    let text = std::fs::read_to_string(sample("inv_1", "lib")).unwrap();
    let line = text.lines().position(|l| l.contains("values(\"0.02490242867")).unwrap() + 1;
    let garbled = scratch("garbled_number.lib");
    std::fs::write(&garbled, text.replace("values(\"0.02490242867", "values(\"0.0249x0242867")).unwrap();
    let mut run = base();
    run.lib = garbled;
    fails(&run, &[&format!("garbled_number.lib:{line}:"), "0.0249x0242867"]);

    // a table that no longer adds up to its stages
    let text = std::fs::read_to_string(sample("inv_1", "lib")).unwrap();
    let moved = scratch("moved_entry.lib");
    std::fs::write(&moved, text.replace("values(\"0.02490242867", "values(\"0.02490252867")).unwrap();
    let mut run = base();
    run.lib = moved;
    fails(&run, &["moved_entry.lib", "cell_rise", "index_1 point 1 (0.01 ns)", "stages add up"]);

    // a corner that the limits do not list
    let mut run = base();
    run.corner = "tt_hotC_1v80".to_string();
    fails(&run, &["no corner tt_hotC_1v80", "not of the form"]);
}

/// The sample fits in a scratch folder, each passed through its own edit
fn edited_fits(folder: &str, edit: impl Fn(&str, String) -> String) -> PathBuf {
    let dir = scratch(folder);
    std::fs::create_dir_all(&dir).unwrap();
    for device in ["nfet_01v8", "pfet_01v8_hvt"] {
        let text = std::fs::read_to_string(case(&format!("sample/models/{device}.toml"))).unwrap();
        std::fs::write(dir.join(format!("{device}.toml")), edit(device, text)).unwrap();
    }
    dir
}

/// A fit's target check rewritten to the given result
fn with_check(text: &str, holds: &str, worst_pct: &str, corner: &str) -> String {
    let lines: Vec<String> = text
        .lines()
        .map(|line| match line.split_once(" = ").map(|(key, _)| key) {
            Some("target_holds") => format!("target_holds = {holds}"),
            Some("target_worst_pct") => format!("target_worst_pct = {worst_pct}"),
            Some("target_worst_corner") => format!("target_worst_corner = \"{corner}\""),
            _ => line.to_string(),
        })
        .collect();
    assert_ne!(lines.join("\n"), text.trim_end(), "the fit has no target check to rewrite");
    lines.join("\n") + "\n"
}

#[test]
fn sample_fits_passed_their_own_check() {
    eprintln!("the sample fits from make model carry a passed target check");
    for device in ["nfet_01v8", "pfet_01v8_hvt"] {
        let path = case(&format!("sample/models/{device}.toml"));
        let text = std::fs::read_to_string(&path).unwrap();
        let first = text.lines().next().unwrap();
        eprintln!("  {device}: {first}");
        assert!(first.contains("make model (lastcorner fit)"), "{first}");
        let fit: toml::Table = toml::from_str(&text).unwrap();
        let check = fit["check"].as_table().unwrap();
        eprintln!("  {device}: {} % at {}", check["target_worst_pct"], check["target_worst_corner"]);
        assert_eq!(check["target_holds"].as_bool(), Some(true), "{device}");
    }
    let devices = sample_devices();
    assert_eq!((devices.rise.polarity.as_str(), devices.fall.polarity.as_str()), ("P", "N"));
}

#[test]
fn command_line_refuses_a_fit_that_failed_its_check() {
    eprintln!("lastcorner scale with an N fit whose target check failed");
    let models = edited_fits("failed_check", |device, text| match device {
        "nfet_01v8" => with_check(&text, "false", "-3.533145831405693", "tt_n40C_1v95"),
        _ => text,
    });
    let out = scratch("cli_failed_check.lib");
    let run = Command::new(env!("CARGO_BIN_EXE_lastcorner"))
        .args(["scale", "--stages"])
        .arg(sample("inv_1", "stages.toml"))
        .arg("--lib")
        .arg(sample("inv_1", "lib"))
        .arg("--models")
        .arg(&models)
        .args(["--corner", "tt_025C_1v95", "--limits", LIMITS, "--out"])
        .arg(&out)
        .output()
        .unwrap();
    let error = String::from_utf8_lossy(&run.stderr);
    eprintln!("  exit {:?}: {}", run.status.code(), error.trim());
    assert!(!run.status.success(), "a fit that failed its check was scaled");
    for part in ["failed_check/nfet_01v8.toml", "nfet_01v8 ", "tt_n40C_1v95", "-3.53 %"] {
        assert!(error.contains(part), "{part} missing from: {error}");
    }
    assert!(!out.exists(), "a refused run wrote {}", out.display());
}

#[test]
fn fits_without_a_passed_check_fail() {
    eprintln!("failed, missing and garbled target checks, and the hand fits");
    let base = |models: PathBuf| {
        let mut run = job("inv_1", "tt_125C_1v60", "unchecked.lib");
        run.models = models;
        run
    };

    // both fits failed, as the earlier sample fits did
    let models = edited_fits("both_failed", |device, text| match device {
        "nfet_01v8" => with_check(&text, "false", "-3.533145831405693", "tt_n40C_1v95"),
        _ => with_check(&text, "false", "-5.228004515856455", "tt_n40C_1v95"),
    });
    fails(&base(models), &["nfet_01v8 ", "-3.53 %", "pfet_01v8_hvt ", "-5.23 %", "tt_n40C_1v95"]);

    // a check that claims to hold past the fit's bound
    let models = edited_fits("past_bound", |device, text| match device {
        "pfet_01v8_hvt" => with_check(&text, "true", "3.01", "tt_125C_1v95"),
        _ => text,
    });
    fails(&base(models), &["past_bound/pfet_01v8_hvt.toml", "+3.01 %", "tt_125C_1v95"]);

    // no check section, no result and a garbled result
    let models = edited_fits("no_check", |_, text| text.split("[check]").next().unwrap().to_string());
    fails(&base(models), &["no_check/nfet_01v8.toml", "no_check/pfet_01v8_hvt.toml", "[check]"]);
    let models = edited_fits("no_result", |device, text| match device {
        "nfet_01v8" => text.lines().filter(|l| !l.starts_with("target_holds")).collect::<Vec<_>>().join("\n"),
        _ => text,
    });
    fails(&base(models), &["no_result/nfet_01v8.toml", "target_holds"]);
    let models = edited_fits("garbled_result", |device, text| match device {
        "nfet_01v8" => with_check(&text, "\"yes\"", "-1.0", "tt_n40C_1v60"),
        _ => text,
    });
    fails(&base(models), &["garbled_result/nfet_01v8.toml", "target_holds"]);
    let models = edited_fits("garbled_error", |device, text| match device {
        "nfet_01v8" => with_check(&text, "true", "\"-1.0\"", "tt_n40C_1v60"),
        _ => text,
    });
    fails(&base(models), &["garbled_error/nfet_01v8.toml", "target_worst_pct"]);

    // the hand fits were never checked
    fails(&base(case("hand/models")), &["hand/models/pfet_01v8_hvt.toml", "hand/models/nfet_01v8.toml", "[check]"]);
}

#[test]
fn scaled_fragments_of_one_corner_merge() {
    eprintln!("inv_1 and buf_1 at tt_n40C_1v95 share one header");
    let mut parts = Vec::new();
    for cell in ["inv_1", "buf_1"] {
        let run = job(cell, "tt_n40C_1v95", &format!("merge_{cell}.lib"));
        scale::run(&run).unwrap();
        parts.push((run.out.display().to_string(), liberty::parse_file(&run.out).unwrap()));
    }
    let mut header = parts[0].1.clone();
    header.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == "cell"));
    let merged = liberty::merge(header, parts).unwrap();
    assert_eq!(merged.groups("cell").count(), 2);
}

#[test]
fn command_line_scales_and_refuses_a_bad_law() {
    eprintln!("lastcorner scale from the command line");
    let out = scratch("cli_inv_1.lib");
    let run = |law: &str| {
        Command::new(env!("CARGO_BIN_EXE_lastcorner"))
            .args(["scale", "--stages"])
            .arg(sample("inv_1", "stages.toml"))
            .arg("--lib")
            .arg(sample("inv_1", "lib"))
            .arg("--models")
            .arg(case("sample/models"))
            .args(["--corner", "tt_025C_1v95", "--limits", LIMITS, "--slew-law", law, "--out"])
            .arg(&out)
            .output()
            .unwrap()
    };
    let good = run("derate");
    eprintln!("  {}", String::from_utf8_lossy(&good.stdout).trim());
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    assert_eq!(liberty::parse_file(&out).unwrap().name(), Some("lastcorner__tt_025C_1v95"));
    let bad = run("linear");
    assert!(!bad.status.success());
    assert!(String::from_utf8_lossy(&bad.stderr).contains("linear"));
}

#[test]
fn fit_of_another_device_is_refused() {
    eprintln!("a passed fit of pfet_01v8 saved as the fit of pfet_01v8_hvt");
    let models = edited_fits("renamed_fit", |device, text| match device {
        "pfet_01v8_hvt" => text.replace("device = \"pfet_01v8_hvt\"", "device = \"pfet_01v8\""),
        _ => text,
    });
    let error = Devices::read(&models).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("pfet_01v8_hvt.toml") && error.contains("fit is of pfet_01v8,"), "{error}");

    eprintln!("the same for the N fit, saved under the name of its low-threshold twin");
    let models = edited_fits("renamed_n_fit", |device, text| match device {
        "nfet_01v8" => text.replace("device = \"nfet_01v8\"", "device = \"nfet_01v8_lvt\""),
        _ => text,
    });
    let error = Devices::read(&models).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("nfet_01v8.toml") && error.contains("nfet_01v8_lvt"), "{error}");
}
