//! Characterisation at the calibration corner
pub mod arcs;
pub mod bench;
pub mod cell;
pub mod fit_runs;
pub mod function;
pub mod grid;
pub mod header;
pub mod index_points;
pub mod join;
pub mod netlist;
pub mod threshold;
