// Stage chains of the sample cells

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lastcorner::characterize::cell::CellView;
use lastcorner::characterize::netlist::Subckt;
use lastcorner::liberty::{self, Group};
use lastcorner::spice::Edge;

const FIXTURES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/stages");
const PREFIX: &str = "sky130_fd_sc_hd__";

/// Chain of every part of every arc: cell, related pin, timing sense and stage outputs
const CHAINS: [(&str, &str, &str, &[&str]); 13] = [
    ("inv_1", "A", "negative_unate", &["Y"]),
    ("buf_1", "A", "positive_unate", &["a_27_47#", "X"]),
    ("nand2_1", "A", "negative_unate", &["Y"]),
    ("nand2_1", "B", "negative_unate", &["Y"]),
    ("nor2_1", "A", "negative_unate", &["Y"]),
    ("nor2_1", "B", "negative_unate", &["Y"]),
    ("a21o_1", "A1", "positive_unate", &["a_81_21#", "X"]),
    ("a21o_1", "A2", "positive_unate", &["a_81_21#", "X"]),
    ("a21o_1", "B1", "positive_unate", &["a_81_21#", "X"]),
    ("mux2_1", "A0", "positive_unate", &["a_76_199#", "X"]),
    ("mux2_1", "A1", "positive_unate", &["a_76_199#", "X"]),
    ("mux2_1", "S", "positive_unate", &["a_76_199#", "X"]),
    ("mux2_1", "S", "negative_unate", &["a_505_21#", "a_76_199#", "X"]),
];

/// Pull network of every stage for a rising and a falling related pin: cell, related pin,
/// timing sense, then each stage's net with its network for either input edge
type Networks = (&'static str, &'static str, &'static str, &'static [(&'static str, &'static str, &'static str)]);

const NETWORKS: [Networks; 13] = [
    ("inv_1", "A", "negative_unate", &[("Y", "nfet_01v8", "pfet_01v8_hvt")]),
    ("buf_1", "A", "positive_unate", &[("a_27_47#", "nfet_01v8", "pfet_01v8_hvt"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("nand2_1", "A", "negative_unate", &[("Y", "nfet_01v8_x2", "pfet_01v8_hvt")]),
    ("nand2_1", "B", "negative_unate", &[("Y", "nfet_01v8_x2", "pfet_01v8_hvt")]),
    ("nor2_1", "A", "negative_unate", &[("Y", "nfet_01v8", "pfet_01v8_hvt_x2")]),
    ("nor2_1", "B", "negative_unate", &[("Y", "nfet_01v8", "pfet_01v8_hvt_x2")]),
    ("a21o_1", "A1", "positive_unate", &[("a_81_21#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("a21o_1", "A2", "positive_unate", &[("a_81_21#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("a21o_1", "B1", "positive_unate", &[("a_81_21#", "nfet_01v8", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("mux2_1", "A0", "positive_unate", &[("a_76_199#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("mux2_1", "A1", "positive_unate", &[("a_76_199#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    ("mux2_1", "S", "positive_unate", &[("a_76_199#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"), ("X", "pfet_01v8_hvt", "nfet_01v8")]),
    (
        "mux2_1",
        "S",
        "negative_unate",
        &[("a_505_21#", "nfet_01v8", "pfet_01v8_hvt"), ("a_76_199#", "pfet_01v8_hvt_x2", "nfet_01v8_x2"), ("X", "nfet_01v8", "pfet_01v8_hvt")],
    ),
];

fn kit() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd")
}

fn kit_liberty() -> Group {
    let path = kit().join("lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    eprintln!("read {}", path.display());
    liberty::parse_file(&path).unwrap_or_else(|e| panic!("{e}"))
}

fn schematic(cell: &str) -> Subckt {
    let path = kit().join("spice/sky130_fd_sc_hd.spice");
    Subckt::read(&path, &format!("{PREFIX}{cell}")).unwrap_or_else(|e| panic!("{e}"))
}

fn extracted(cell: &str) -> Subckt {
    let path = Path::new(FIXTURES).join(format!("{PREFIX}{cell}.spice"));
    Subckt::read(&path, &format!("{PREFIX}{cell}")).unwrap_or_else(|e| panic!("{e}"))
}

fn state(pins: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pins.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

/// Check the chain of every side state and input edge of every arc part of a cell
fn check_cell(kit: &Group, cell: &str, netlist: &Subckt) -> usize {
    let view = CellView::read(kit, &format!("{PREFIX}{cell}"), "kit Liberty").unwrap();
    let mut parts = 0;
    for arc in view.arcs().unwrap() {
        let expected = CHAINS
            .iter()
            .find(|(c, pin, sense, _)| *c == cell && *pin == arc.related_pin && *sense == arc.timing_sense)
            .unwrap_or_else(|| panic!("{cell} {} ({}) has no expected chain", arc.related_pin, arc.timing_sense))
            .3;
        for side in &arc.side_states {
            for edge in [Edge::Rise, Edge::Fall] {
                let chain = netlist.stage_nets(&arc.related_pin, &arc.output, &side.values, edge).unwrap();
                eprintln!(
                    "  {cell} {} {edge:?} with {:?} ({}): {}",
                    arc.related_pin,
                    side.values,
                    arc.timing_sense,
                    chain.join(" -> ")
                );
                assert_eq!(chain, expected, "{cell} {} {edge:?} with {:?}", arc.related_pin, side.values);
            }
        }
        parts += 1;
    }
    parts
}

#[test]
fn sample_cells_name_their_chains() {
    let kit = kit_liberty();
    let cells = ["inv_1", "buf_1", "nand2_1", "nor2_1", "a21o_1", "mux2_1"];
    for (source, read) in [("kit schematic", schematic as fn(&str) -> Subckt), ("extracted", extracted)] {
        eprintln!("chains of the {source} netlists");
        let parts: usize = cells.iter().map(|cell| check_cell(&kit, cell, &read(cell))).sum();
        assert_eq!(parts, CHAINS.len(), "arc parts of the sample cells");
    }
}

/// Check the network of every stage, side state and input edge of every arc part of a cell
fn check_networks(kit: &Group, cell: &str, netlist: &Subckt) -> usize {
    let view = CellView::read(kit, &format!("{PREFIX}{cell}"), "kit Liberty").unwrap();
    let mut parts = 0;
    for arc in view.arcs().unwrap() {
        let expected = NETWORKS
            .iter()
            .find(|(c, pin, sense, _)| *c == cell && *pin == arc.related_pin && *sense == arc.timing_sense)
            .unwrap_or_else(|| panic!("{cell} {} ({}) has no expected networks", arc.related_pin, arc.timing_sense))
            .3;
        for side in &arc.side_states {
            for edge in [Edge::Rise, Edge::Fall] {
                let stages = netlist.stages(&arc.related_pin, &arc.output, &side.values, edge).unwrap();
                let found: Vec<String> = stages.iter().map(|s| format!("{} {}", s.net, s.network)).collect();
                eprintln!(
                    "  {cell} {} {edge:?} with {:?} ({}): {}",
                    arc.related_pin,
                    side.values,
                    arc.timing_sense,
                    found.join(", ")
                );
                let wanted: Vec<String> = expected
                    .iter()
                    .map(|(net, rising, falling)| format!("{net} {}", if edge == Edge::Rise { rising } else { falling }))
                    .collect();
                assert_eq!(found, wanted, "{cell} {} {edge:?} with {:?}", arc.related_pin, side.values);
            }
        }
        parts += 1;
    }
    parts
}

#[test]
fn sample_cells_name_their_networks() {
    let kit = kit_liberty();
    let cells = ["inv_1", "buf_1", "nand2_1", "nor2_1", "a21o_1", "mux2_1"];
    for (source, read) in [("kit schematic", schematic as fn(&str) -> Subckt), ("extracted", extracted)] {
        eprintln!("pull networks of the {source} netlists");
        let parts: usize = cells.iter().map(|cell| check_networks(&kit, cell, &read(cell))).sum();
        assert_eq!(parts, NETWORKS.len(), "arc parts of the sample cells");
    }
}

#[test]
fn a21o_b1_counts_the_branch_through_b1() {
    for (source, netlist) in [("kit schematic", schematic("a21o_1")), ("extracted", extracted("a21o_1"))] {
        eprintln!("a21o_1 B1 falling with A1 and A2 low, on the {source} netlist");

        // the B1 pull-up leads into A1 and A2 in parallel, both on, so each branch holds two
        let stages = netlist.stages("B1", "X", &state(&[("A1", false), ("A2", false)]), Edge::Fall).unwrap();
        let found: Vec<String> = stages.iter().map(|s| format!("{} {}", s.net, s.network)).collect();
        eprintln!("  {}", found.join(", "));
        assert_eq!(found, ["a_81_21# pfet_01v8_hvt_x2", "X nfet_01v8"]);
    }
}

#[test]
fn mux_select_follows_the_sensitised_path() {
    for (source, netlist) in [("kit schematic", schematic("mux2_1")), ("extracted", extracted("mux2_1"))] {
        eprintln!("mux2_1 S chains of the {source} netlist");

        // S gates the mux node directly on the A1 pull-down and the A0 pull-up
        for edge in [Edge::Rise, Edge::Fall] {
            let chain = netlist.stage_nets("S", "X", &state(&[("A0", false), ("A1", true)]), edge).unwrap();
            eprintln!("  S {edge:?} with A0=0 A1=1: {}", chain.join(" -> "));
            assert_eq!(chain, ["a_76_199#", "X"]);
        }

        // the other side turns on through the S inverter
        for edge in [Edge::Rise, Edge::Fall] {
            let chain = netlist.stage_nets("S", "X", &state(&[("A0", true), ("A1", false)]), edge).unwrap();
            eprintln!("  S {edge:?} with A0=1 A1=0: {}", chain.join(" -> "));
            assert_eq!(chain, ["a_505_21#", "a_76_199#", "X"]);
        }
    }
}

#[test]
fn mux_without_inverter_pull_up_names_the_floating_net() {
    eprintln!("mux2_1 with the pull-up of the S inverter removed");
    let path = Path::new(FIXTURES).join(format!("{PREFIX}mux2_1.spice"));
    let text = std::fs::read_to_string(&path).unwrap();
    let pull_up = text.lines().find(|l| l.starts_with("X1 a_505_21# S VPWR VPB")).expect("pull-up of the S inverter");
    let garbled = text.replace(&format!("{pull_up}\n"), "");
    let netlist = Subckt::parse(&garbled, "garbled_mux2_1.spice", &format!("{PREFIX}mux2_1")).unwrap();
    let error = netlist.stage_nets("S", "X", &state(&[("A0", true), ("A1", false)]), Edge::Rise).unwrap_err();
    eprintln!("  {error}");
    assert!(error.contains("S rising with A0=1 A1=0, before the edge: net a_505_21# floats"), "{error}");
}

/// One arc of each named cell, stage by stage: cell, related pin, output, timing sense, side
/// inputs, then each stage's net with its network for a rising and a falling related pin
type NamedChain = (
    &'static str,
    &'static str,
    &'static str,
    &'static str,
    &'static [(&'static str, bool)],
    &'static [(&'static str, &'static str, &'static str)],
);

const NAMED_CHAINS: [NamedChain; 6] = [
    // the inverted inputs meet in a nand (a_113_297#) ahead of the output stage
    (
        "o2bb2ai_2",
        "A1_N",
        "Y",
        "positive_unate",
        &[("A2_N", true), ("B1", true), ("B2", false)],
        &[("a_113_297#", "nfet_01v8_x2", "pfet_01v8_hvt"), ("Y", "pfet_01v8_hvt", "nfet_01v8_x2")],
    ),
    // S1 turns on the transmission gate to a_1478_413# by itself and by its inverse a_1290_413#
    (
        "mux4_1",
        "S1",
        "X",
        "negative_unate",
        &[("A0", false), ("A1", true), ("A2", false), ("A3", false), ("S0", true)],
        &[
            ("a_1290_413#", "nfet_01v8", "pfet_01v8_hvt"),
            ("a_1478_413#", "pfet_01v8_hvt_x3", "nfet_01v8_x3"),
            ("X", "nfet_01v8", "pfet_01v8_hvt"),
        ],
    ),
    (
        "mux4_1",
        "S1",
        "X",
        "positive_unate",
        &[("A0", true), ("A1", false), ("A2", false), ("A3", true), ("S0", true)],
        &[("a_1478_413#", "nfet_01v8_x3", "pfet_01v8_hvt_x3"), ("X", "pfet_01v8_hvt", "nfet_01v8")],
    ),
    // SUM through the carry node, and the two states of the positive sense, whose stacks differ
    (
        "fa_2",
        "CIN",
        "SUM",
        "negative_unate",
        &[("A", true), ("B", false)],
        &[
            ("a_80_21#", "nfet_01v8_x2", "pfet_01v8_hvt_x2"),
            ("a_1086_47#", "pfet_01v8_hvt_x2", "nfet_01v8_x2"),
            ("SUM", "nfet_01v8", "pfet_01v8_hvt"),
        ],
    ),
    (
        "fa_2",
        "CIN",
        "SUM",
        "positive_unate",
        &[("A", false), ("B", false)],
        &[("a_1086_47#", "nfet_01v8_x2", "pfet_01v8_hvt_x3"), ("SUM", "pfet_01v8_hvt", "nfet_01v8")],
    ),
    (
        "clkbuf_8",
        "A",
        "X",
        "positive_unate",
        &[],
        &[("a_110_47#", "nfet_01v8", "pfet_01v8_hvt"), ("X", "pfet_01v8_hvt", "nfet_01v8")],
    ),
];

#[test]
fn named_cells_name_one_arc_stage_by_stage() {
    let kit = kit_liberty();
    for (source, read) in [("kit schematic", schematic as fn(&str) -> Subckt), ("extracted", extracted)] {
        eprintln!("stage chains of the named cells on the {source} netlists");
        for (cell, pin, output, sense, side, expected) in NAMED_CHAINS {
            // the side state must be one that the kit's function gives the arc
            let view = CellView::read(&kit, &format!("{PREFIX}{cell}"), "kit Liberty").unwrap();
            let held = state(side);
            let arc = view
                .arcs()
                .unwrap()
                .into_iter()
                .find(|arc| arc.related_pin == pin && arc.output == output && arc.timing_sense == sense)
                .unwrap_or_else(|| panic!("{cell} has no arc {pin} -> {output} ({sense})"));
            assert!(
                arc.side_states.iter().any(|s| s.values == held),
                "{cell} {pin} -> {output} ({sense}) has no side state {held:?}"
            );

            let netlist = read(cell);
            for edge in [Edge::Rise, Edge::Fall] {
                let stages = netlist.stages(pin, output, &held, edge).unwrap();
                let found: Vec<String> = stages.iter().map(|s| format!("{} {}", s.net, s.network)).collect();
                eprintln!("  {cell} {pin} -> {output} {edge:?} with {held:?} ({sense}): {}", found.join(", "));
                let wanted: Vec<String> = expected
                    .iter()
                    .map(|(net, rising, falling)| format!("{net} {}", if edge == Edge::Rise { rising } else { falling }))
                    .collect();
                assert_eq!(found, wanted, "{cell} {pin} -> {output} {edge:?} with {held:?}");
            }
        }
    }
}

#[test]
fn named_cells_find_a_chain_for_every_arc() {
    let kit = kit_liberty();
    let cells = ["o2bb2ai_2", "mux4_1", "fa_2", "clkbuf_8"];
    for (source, read) in [("kit schematic", schematic as fn(&str) -> Subckt), ("extracted", extracted)] {
        eprintln!("every arc, side state and edge of the named cells on the {source} netlists");
        let (mut parts, mut chains, mut longest) = (0, 0, 0);
        for cell in cells {
            let view = CellView::read(&kit, &format!("{PREFIX}{cell}"), "kit Liberty").unwrap();
            let netlist = read(cell);
            for arc in view.arcs().unwrap() {
                for side in &arc.side_states {
                    for edge in [Edge::Rise, Edge::Fall] {
                        let stages = netlist
                            .stages(&arc.related_pin, &arc.output, &side.values, edge)
                            .unwrap_or_else(|e| panic!("{e}"));
                        assert_eq!(stages.last().map(|s| s.net.as_str()), Some(arc.output.as_str()));
                        longest = longest.max(stages.len());
                        chains += 1;
                    }
                }
                parts += 1;
            }
        }
        eprintln!("  {parts} arc parts, {chains} chains, the longest of {longest} stages");

        // as many timing groups as the kit writes for the four cells
        assert_eq!(parts, 22, "arc parts of the named cells");
        assert_eq!(longest, 3);
    }
}
