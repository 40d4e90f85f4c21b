# Points, on the index or between index points, where a written table once missed
# 5 % or 2 ps against ngspice or where its arc was left out. make scale-gate judges
# each row on the written library of its corner, read by interpolation as OpenSTA
# reads it, beside the gate's own points, and a row whose arc is left out fails. A row
# stays after its table is mended.

# A1 falling with S = 1 and A0 = 0, the slowest side state of this table
[[row]]
cell = "sky130_fd_sc_hd__mux2_1"
arc = "A1->X(positive_unate)"
corner = "tt_n40C_1v80"
table = "fall_transition"
slew = 0.620
load = 0.006146853528
found = "80.65 ps against 76.39 ps (+5.59 %) in the CI sample of commit 5079eb3"

# A0 falling with S = 0 and A1 = 0, at an entry on the index that the audit added
[[row]]
cell = "sky130_fd_sc_hd__mux2_1"
arc = "A0->X(positive_unate)"
corner = "tt_125C_1v80"
table = "fall_transition"
slew = 1.093650821
load = 0.00060906190105
found = "72.98 ps against 68.69 ps (+6.2 %) in the CI sample of commit c8e4415, where the arc is left out at this corner"

# A1 falling with S = 1 and A0 = 0, at an entry on the index that the audit added
[[row]]
cell = "sky130_fd_sc_hd__mux2_1"
arc = "A1->X(positive_unate)"
corner = "tt_125C_1v80"
table = "fall_transition"
slew = 1.093650821
load = 0.0007181238021
found = "74.50 ps against 70.03 ps (+6.4 %) in the CI sample of commit c8e4415, where the arc is left out at this corner"
