# test stages of nand2_1, values written for this test
cell = "sky130_fd_sc_hd__nand2_1"
corner = "tt_025C_1v80"

[[arc]]
output = "Y"
related_pin = "B"
timing_sense = "negative_unate"
timing_type = "combinational"
index_1 = [0.01, 1.5]
stage_index_1 = [0.01, 1.5]
index_2 = [0.0005, 0.07]

[[arc.edges]]
input = "rise"
output = "fall"

[[arc.edges.stages]]
node = "Y"
edge = "fall"
network = "nfet_01v8_x2"
delay = [[0.02, 0.4], [0.1, 0.6]]
slew = [[0.01, 0.5], [0.2, 0.7]]
