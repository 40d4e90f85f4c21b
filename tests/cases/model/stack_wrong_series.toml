# stack fit file whose series count is not that of its stack
device = "nfet_01v8_x2"
model = "sky130_fd_pr__nfet_01v8"
series = 3
polarity = "N"
edge = "fall"
width_um = 0.65
length_um = 0.15
partner = "pfet_01v8_hvt"
symmetry = 3.5384615384615383

[calibration]
corner = "tt_025C_1v80"
vdd = 1.8
theta = 298.15

[parameters]
tau_nom_ps = 9.7
vt_nom_v = 1.053
delta_v_per_k = 0.00039
delta_stderr_v_per_k = 0.00005
xk = 0.80
xk_stderr = 0.04
alpha = 0.955
alpha_stderr = 0.04
correlation_xk_alpha = 0.17
vt_nom_stderr_v = 0.04
vt_extracted_v = 0.626
delta_extracted_v_per_k = 0.0007
delta_extracted_stderr_v_per_k = 0.00005
correlation_vt_delta = -0.3
correlation_vt_xk = -0.2
correlation_vt_alpha = -0.98
correlation_delta_xk = 0.9
correlation_delta_alpha = 0.4

[check]
target_worst_pct = -1.31
target_worst_corner = "tt_n40C_1v60"
target_bound_pct = 3.0
target_holds = true
on_current_error_pct = 16.6
on_current_result = "holds"
on_current_bound_pct = 20.0
integral_error_pct = 0.010
integral_bound_pct = 0.5
integral_holds = true
contrast = false
