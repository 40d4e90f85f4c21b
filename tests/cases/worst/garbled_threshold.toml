# A threshold file whose corner table is not closed on line 6, which must not parse
cell = "sky130_fd_sc_hd__inv_1"
pin = "A"
calibration = "tt_025C_1v80"
sweep_step_v = 0.001
[[corner]
name = "tt_025C_1v80"
