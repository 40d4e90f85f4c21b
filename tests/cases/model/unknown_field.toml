# fit file with a field the reader does not know
device = "nfet_01v8"
model = "sky130_fd_pr__nfet_01v8"
series = 1
polarity = "N"
edge = "fall"
width_um = 0.65
length_um = 0.15
partner = "pfet_01v8_hvt"
symmetry = 2.5384615384615383

[calibration]
corner = "tt_025C_1v80"
vdd = 1.8
theta = 298.15

[parameters]
tau_nom_ps = 5.7
tau_nom_ns = 0.0057
vt_nom_v = 0.626
delta_v_per_k = 0.0007
delta_stderr_v_per_k = 0.00005
xk = 0.78
xk_stderr = 0.04
alpha = 1.46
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
target_worst_pct = -3.5
target_worst_corner = "tt_n40C_1v95"
target_bound_pct = 3.0
target_holds = false
on_current_error_pct = 15.8
on_current_result = "holds"
on_current_bound_pct = 20.0
integral_error_pct = -0.011
integral_bound_pct = 0.5
integral_holds = true
contrast = false
