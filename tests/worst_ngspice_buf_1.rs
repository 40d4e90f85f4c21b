// Worst temperature of buf_1 at 1.60 V against ngspice

#[path = "support/worst.rs"]
#[allow(dead_code)]
mod support;

/// libngspice holds one instance per process, so each cell's bench runs in a test binary of its own
#[test]
fn buf_1_worst_temperature_at_1v60_agrees_with_ngspice() {
    // index point 2 of the slews (20.4 ps) and the load of 18.47 fF
    support::check_at_1v60("buf_1", &["cell_rise"], 1, 6);
}
