# The specification's corners with a bound of 2 % or 1 ps in place of 5 % or 2 ps, so that
# some residual fits of inv_1 miss their own fit points and the residual command's report
# of a miss can be tested. No build reads it.
# tt_025C_1v80 is the calibration corner; every other corner is scaled from it.
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "tt_100C_1v80"
process = "tt"
vdd = 1.80
temp = 100

[[corner]]
name = "tt_n40C_1v60"
process = "tt"
vdd = 1.60
temp = -40

[[corner]]
name = "tt_025C_1v60"
process = "tt"
vdd = 1.60
temp = 25

[[corner]]
name = "tt_125C_1v60"
process = "tt"
vdd = 1.60
temp = 125

[[corner]]
name = "tt_n40C_1v80"
process = "tt"
vdd = 1.80
temp = -40

[[corner]]
name = "tt_125C_1v80"
process = "tt"
vdd = 1.80
temp = 125

[[corner]]
name = "tt_n40C_1v95"
process = "tt"
vdd = 1.95
temp = -40

[[corner]]
name = "tt_025C_1v95"
process = "tt"
vdd = 1.95
temp = 25

[[corner]]
name = "tt_125C_1v95"
process = "tt"
vdd = 1.95
temp = 125

[limits]
arc_error_pct = 2
arc_error_ps = 1
reference_extracted_pct = 10
# every netlist is extracted from layout, so the plain bound is the extracted one
reference_plain_pct = 10
