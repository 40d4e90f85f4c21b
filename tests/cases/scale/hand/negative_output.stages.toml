# One falling stage whose delay climbs faster with the input ramp than equation 5 allows:
# the fit on the two slowest ramps gives 0.34 ns/ns and an output term of -140 ps.
cell = "sky130_fd_sc_hd__inv_1"
corner = "tt_025C_1v80"

[[arc]]
output = "Y"
related_pin = "A"
timing_sense = "negative_unate"
timing_type = "combinational"
index_1 = [0.01, 0.3, 0.6]
stage_index_1 = [0.01, 0.3, 0.6]
index_2 = [0.001, 0.01]

[[arc.edges]]
input = "rise"
output = "fall"

[[arc.edges.stages]]
node = "Y"
edge = "fall"
network = "nfet_01v8"
delay = [[0.015, 0.020], [0.030, 0.040], [0.200, 0.060]]
slew = [[0.020, 0.050], [0.050, 0.060], [0.080, 0.080]]
