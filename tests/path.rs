// Timed path: OpenSTA against table delays by hand, the deck against the netlist, left-out arcs

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lastcorner::liberty::{self, Group, Table};
use lastcorner::path::{check, sta, INPUT, NETS, OUTPUT, TOP};
use lastcorner::scale::audit::written::Verdicts;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CORNER: &str = "tt_n40C_1v60";

fn root() -> &'static Path {
    Path::new(ROOT)
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/path").join(name)
}

fn library_case() -> PathBuf {
    case(&format!("lastcorner_path__{CORNER}.lib"))
}

/// OpenSTA on the committed library of tt_n40C_1v60
fn timed_by_opensta() -> Vec<sta::Timed> {
    let logs = std::env::temp_dir().join(format!("lastcorner-path-{}", std::process::id()));
    let job = sta::Job {
        program: "sta".to_string(),
        script: root().join("tcl/path.tcl"),
        netlist: case("chain.v"),
        libraries: vec![(CORNER.to_string(), library_case())],
        logs: logs.clone(),
        out: logs.join("opensta.toml"),
    };
    let timed = sta::time(&job, 0.48).unwrap_or_else(|e| panic!("{e}"));
    let _ = std::fs::remove_dir_all(&logs);
    timed
}

/// A timing table of one arc of a cell in the library
fn table(library: &Group, cell: &str, pin: &str, output: &str, kind: &str) -> Table {
    let cell_group = library.group("cell", cell).unwrap_or_else(|| panic!("no cell {cell}"));
    let out = cell_group.group("pin", output).unwrap_or_else(|| panic!("{cell} has no pin {output}"));
    let timing = out
        .groups("timing")
        .find(|t| t.attr_str("related_pin").as_deref() == Some(pin))
        .unwrap_or_else(|| panic!("{cell} has no arc from {pin}"));
    let group = timing.groups(kind).next().unwrap_or_else(|| panic!("{cell} {pin} has no {kind}"));
    Table::from_group(group, "path library").unwrap()
}

fn capacitance(library: &Group, cell: &str, pin: &str, edge: &str) -> f64 {
    let pin_group = library.group("cell", cell).unwrap().group("pin", pin).unwrap();
    let raw = pin_group.attr_str(&format!("{edge}_capacitance")).unwrap_or_else(|| panic!("{cell} {pin} has no {edge}_capacitance"));
    raw.parse().unwrap()
}

/// The chain as (instance, cell, input pin, output pin), in path order
const CHAIN: [(&str, &str, &str, &str); 10] = [
    ("u1", "inv_1", "A", "Y"),
    ("u2", "nand2_1", "A", "Y"),
    ("u3", "nor2_1", "A", "Y"),
    ("u4", "a21o_1", "A1", "X"),
    ("u5", "buf_1", "A", "X"),
    ("u6", "mux2_1", "A0", "X"),
    ("u7", "inv_1", "A", "Y"),
    ("u8", "nand2_1", "B", "Y"),
    ("u9", "nor2_1", "B", "Y"),
    ("u10", "a21o_1", "B1", "X"),
];
const INVERTING: [&str; 3] = ["inv_1", "nand2_1", "nor2_1"];

/// Sum of the cells' table delays, each looked up at its own input slew and load (ns)
fn by_hand(library: &Group, input: &str) -> (f64, Vec<f64>) {
    let mut edge = input.to_string();
    let mut slew = 0.48;
    let mut delays = Vec::new();
    for (k, (_, cell, pin, output)) in CHAIN.iter().enumerate() {
        let name = format!("sky130_fd_sc_hd__{cell}");
        let out_edge = if INVERTING.contains(cell) {
            if edge == "rise" { "fall" } else { "rise" }
        } else {
            edge.as_str()
        }
        .to_string();

        // the next cell's path pin, or the inv_1 load after the last cell
        let (next_cell, next_pin) = match CHAIN.get(k + 1) {
            Some((_, next, next_pin, _)) => (format!("sky130_fd_sc_hd__{next}"), next_pin.to_string()),
            None => ("sky130_fd_sc_hd__inv_1".to_string(), "A".to_string()),
        };
        let load = capacitance(library, &next_cell, &next_pin, &out_edge);
        let delay = table(library, &name, pin, output, &format!("cell_{out_edge}")).lookup(slew, load);
        slew = table(library, &name, pin, output, &format!("{out_edge}_transition")).lookup(slew, load);
        delays.push(delay);
        edge = out_edge;
    }
    (delays.iter().sum(), delays)
}

#[test]
fn opensta_arrival_equals_the_table_delays_by_hand() {
    let library = liberty::parse_file(&library_case()).unwrap();
    let timed = timed_by_opensta();
    for path in &timed {
        let (sum, delays) = by_hand(&library, &path.input);
        let error = (path.arrival_ns - sum) / sum * 100.0;
        eprintln!(
            "{} input: OpenSTA {:.3} ps, table delays by hand {:.3} ps ({error:+.4} %); cells {:?}",
            path.input,
            path.arrival_ns * 1e3,
            sum * 1e3,
            delays.iter().map(|d| format!("{:.2}", d * 1e3)).collect::<Vec<_>>()
        );
        assert!(error.abs() <= 1.0, "{} input: {error:+.3} % against the bound of 1 %", path.input);

        // each cell's own delay, which a swapped edge or a doubled load would move
        let cells: Vec<f64> = path.row.iter().filter(|r| r.cap_pf.is_some() && r.pin.contains('/')).map(|r| r.delay_ns).collect();
        assert_eq!(cells.len(), delays.len());
        for (k, (opensta, hand)) in cells.iter().zip(&delays).enumerate() {
            assert!((opensta - hand).abs() <= 0.01 * hand, "{} {}: {opensta} ns against {hand} ns", path.input, CHAIN[k].0);
        }
    }
    assert_eq!(timed.len(), 2);
}

/// Instance to (cell, pin to net) of the Verilog netlist, ties named VPWR and VGND
fn verilog_instances(text: &str) -> BTreeMap<String, (String, BTreeMap<String, String>)> {
    let mut instances = BTreeMap::new();
    for line in text.lines().map(str::trim).filter(|l| l.starts_with("sky130_fd_sc_hd__")) {
        let (head, pins) = line.split_once('(').unwrap();
        let mut words = head.split_whitespace();
        let (cell, instance) = (words.next().unwrap(), words.next().unwrap());
        let mut map = BTreeMap::new();
        for connection in pins.trim_end_matches(");").split(',') {
            let connection = connection.trim().trim_start_matches('.');
            let (pin, net) = connection.split_once('(').unwrap();
            let net = net.trim_end_matches(')').replace("1'b1", "VPWR").replace("1'b0", "VGND");
            map.insert(pin.to_string(), net);
        }
        instances.insert(instance.to_string(), (cell.to_string(), map));
    }
    instances
}

/// The same from the deck, with each subckt's ports from its extracted netlist
fn deck_instances(text: &str) -> BTreeMap<String, (String, BTreeMap<String, String>)> {
    let mut instances = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let cell = words.last().unwrap();
        let netlist = std::fs::read_to_string(root().join(format!("tests/fixtures/stages/{cell}.spice"))).unwrap();
        let header = netlist.lines().find(|l| l.to_ascii_lowercase().starts_with(".subckt")).unwrap();
        let ports: Vec<&str> = header.split_whitespace().skip(2).collect();
        let nets = &words[1..words.len() - 1];
        assert_eq!(ports.len(), nets.len(), "{line}");
        let map = ports
            .iter()
            .zip(nets)
            .filter(|(port, _)| !["VGND", "VNB", "VPB", "VPWR"].contains(port))
            .map(|(port, net)| (port.to_string(), net.to_string()))
            .collect();
        instances.insert(words[0][1..].to_string(), (cell.to_string(), map));
    }
    instances
}

#[test]
fn deck_and_netlist_hold_the_same_chain() {
    let verilog = verilog_instances(&std::fs::read_to_string(case("chain.v")).unwrap());
    let deck = deck_instances(lastcorner::path::spice::PATH_DECK);
    eprintln!("{} instances in the netlist, {} in the deck", verilog.len(), deck.len());
    assert_eq!(verilog.len(), 11);
    assert_eq!(verilog, deck);

    // the chain of CHAIN runs from the input to the output
    let mut net = INPUT.to_string();
    let mut outputs = Vec::new();
    for (instance, cell, pin, output) in CHAIN {
        let (found, pins) = &verilog[instance];
        assert_eq!(found, &format!("sky130_fd_sc_hd__{cell}"));
        assert_eq!(pins[pin], net, "{instance} {pin}");
        net = pins[output].clone();
        outputs.push(net.clone());
    }
    assert_eq!(net, OUTPUT);
    assert_eq!(outputs, NETS, "the nets that lastcorner path spice measures");
    assert!(std::fs::read_to_string(case("chain.v")).unwrap().contains(&format!("module {TOP} ")));
}

#[test]
fn path_arcs_left_out_are_named_with_their_audit_error() {
    let timed = sta::parse(
        &std::fs::read_to_string(case(&format!("opensta.{CORNER}.txt"))).unwrap(),
        "opensta.log",
        CORNER,
        "path.lib",
    )
    .unwrap();
    let verdicts = Verdicts::read(&case("verdicts.toml")).unwrap();
    let left = check::left_out(&timed, &verdicts, "tt_025C_1v80").unwrap();
    let names: Vec<String> = left.iter().map(|l| format!("{} {}", l.cell.trim_start_matches("sky130_fd_sc_hd__"), l.arc)).collect();
    eprintln!("left out: {names:?}");
    assert_eq!(
        names,
        [
            "inv_1 A -> Y (negative_unate)",
            "nand2_1 A -> Y (negative_unate)",
            "mux2_1 A0 -> X (positive_unate)",
            "nand2_1 B -> Y (negative_unate)",
            "nor2_1 B -> Y (negative_unate)",
            "a21o_1 B1 -> X (positive_unate)"
        ]
    );
    assert_eq!(left[0].table, "rise_transition");
    assert!((left[0].times_bound - 1.68).abs() < 0.005, "{}", left[0].times_bound);

    // a path arc with no verdict at the corner is an error, not a written arc
    let text = std::fs::read_to_string(case("verdicts.toml")).unwrap();
    let without = text.replace("arc = \"A1 -> X (positive_unate)\"", "arc = \"A2 -> X (positive_unate)\"");
    let verdicts = Verdicts::parse(&without, "verdicts.toml").unwrap();
    let error = check::left_out(&timed, &verdicts, "tt_025C_1v80").unwrap_err();
    eprintln!("{error}");
    assert!(error.contains("no level-2 verdict of sky130_fd_sc_hd__a21o_1 A1 -> X"), "{error}");
}
