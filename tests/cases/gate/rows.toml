# Points between index points where a written table once missed 5 % or 2 ps against
# ngspice. make scale-gate judges each row on the written library of its corner, read
# by interpolation as OpenSTA reads it, beside the gate's own points. A row stays
# after its table is mended.

# A1 falling with S = 1 and A0 = 0, the slowest side state of this table
[[row]]
cell = "sky130_fd_sc_hd__mux2_1"
arc = "A1->X(positive_unate)"
corner = "tt_n40C_1v80"
table = "fall_transition"
slew = 0.620
load = 0.006146853528
found = "80.65 ps against 76.39 ps (+5.59 %) in the CI sample of commit 5079eb3"
