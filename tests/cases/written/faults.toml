# Test input of lastcorner check-pending: the [[fault]] entries of a sign-off configuration
include = "signoff/lastcorner.limits.toml"
name = "lastcorner-$variant"

[vars]
variant = "sample"

[[fault]]
name = "delta_p_sign"
patch = "tests/faults/delta_p_sign.patch"
build = "make binary"
command = "target/release/lastcorner gate --strict --cell sky130_fd_sc_hd__nand2_1 --arc 'A->Y' --table cell_rise --corner tt_n40C_1v60"
says = "cell_rise"

[[fault]]
patch = "tests/faults/worst_selector.patch"
command = "cargo test --release --locked worst_selector"
says = "coolest"
