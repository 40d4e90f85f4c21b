# Test input of lastcorner write-corner and check-pending: the calibration corner and two target corners
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "tt_n40C_1v60"
process = "tt"
vdd = 1.60
temp = -40

[[corner]]
name = "tt_125C_1v95"
process = "tt"
vdd = 1.95
temp = 125

[limits]
arc_error_pct = 5
arc_error_ps = 2
