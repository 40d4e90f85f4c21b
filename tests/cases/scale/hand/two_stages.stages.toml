# Two stages of a buffer's rising arc, values written for the hand-worked scaling test.
# Stage 1 fits on its two slowest ramps, stage 2 on all three ramps of the first load
# and on its two largest ramps for the second load.
cell = "sky130_fd_sc_hd__buf_1"
corner = "tt_025C_1v80"

[[arc]]
output = "X"
related_pin = "A"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.01, 0.3, 0.6]
stage_index_1 = [0.01, 0.3, 0.6]
index_2 = [0.001, 0.01]

[[arc.edges]]
input = "rise"
output = "rise"

[[arc.edges.stages]]
node = "a_27_47#"
edge = "fall"
network = "nfet_01v8"
delay = [[0.030, 0.031], [0.080, 0.082], [0.140, 0.143]]
slew = [[0.030, 0.030], [0.090, 0.090], [0.150, 0.150]]

[[arc.edges.stages]]
node = "X"
edge = "rise"
network = "pfet_01v8_hvt"
delay = [[0.020, 0.050], [0.040, 0.070], [0.060, 0.085]]
slew = [[0.024, 0.120], [0.048, 0.130], [0.072, 0.140]]
