//! Timed path of ten cells in OpenSTA and ngspice

pub mod check;
pub mod library;
pub mod spice;
pub mod sta;

use crate::spice::Edge;

/// Bound of the path delay against ngspice (%)
pub const BOUND_PCT: f64 = 10.0;
/// Full swing of the input ramp (ps), as in the paper's path
pub const RAMP_PS: f64 = 800.0;
/// Top module of the Verilog netlist
pub const TOP: &str = "lastcorner_path";
pub const INPUT: &str = "path_in";
pub const OUTPUT: &str = "path_out";
/// Output nets of the ten path cells, in path order
pub const NETS: [&str; 10] = ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", OUTPUT];
/// Cells whose extracted netlists the deck includes
pub const CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nor2_1",
    "sky130_fd_sc_hd__a21o_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__mux2_1",
];

pub fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

pub fn parse_edge(name: &str) -> Result<Edge, String> {
    match name {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => Err(format!("the edge {other:?} is neither rise nor fall")),
    }
}
