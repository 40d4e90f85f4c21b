# Level-2 verdicts of the path arcs at tt_n40C_1v60, copied from reports/verdicts/sample.toml, which make scale-audit wrote at commit c4811c4725d4
command = 'make scale-audit VARIANT=sample SCALE_AUDIT_CELLS="inv_1 nand2_1 nor2_1 a21o_1 buf_1 mux2_1" SCALE_AUDIT_LEVELS="1 2"'
commit = "c4811c4725d4"
bound_pct = 5.0
bound_ps = 2.0

[[verdict]]
cell = "sky130_fd_sc_hd__a21o_1"
arc = "A1 -> X (positive_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "pass"
entries = 400
within = 400
worst_table = "fall_transition"
worst_slew = 0.2820312533
worst_load = 0.00328193372
worst_scaled = 0.04278482606
worst_simulated = 0.044191972720880046
worst_error_pct = -3.1841680156884857
worst_error_ps = -1.4071466608800431
worst_times_bound = 0.6368336031376971
hash = "9bd7a3a87c12bf1c4faeda2b55b74ef8646a94757ceac40c29149180f8ec02e4"
hash_offset = 0.3671875
hash_margin = 0.006471948257967597

[[verdict]]
cell = "sky130_fd_sc_hd__a21o_1"
arc = "B1 -> X (positive_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 440
within = 431
worst_table = "fall_transition"
worst_slew = 0.2820312533
worst_load = 0.003282707214
worst_scaled = 0.04212852528
worst_simulated = 0.04540061488125291
worst_error_pct = -7.207148206717434
worst_error_ps = -3.2720896012529073
worst_times_bound = 1.4414296413434868
hash = "7c536984ca58a10206e1c2997e922c3b2d3af53cddb6e29ad353cc88b2aa7f64"
hash_offset = 0.4375
hash_margin = 0.00633077137717919

[[verdict]]
cell = "sky130_fd_sc_hd__buf_1"
arc = "A -> X (positive_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "pass"
entries = 400
within = 400
worst_table = "cell_fall"
worst_slew = 0.155447605
worst_load = 0.0005
worst_scaled = 0.1780119038
worst_simulated = 0.17257998594503385
worst_error_pct = 3.147478443239768
worst_error_ps = 5.431917854966162
worst_times_bound = 0.6294956886479536
hash = "a4fe36954eaedb0796c1013700c9a80e2632fd5dccda6812309e0efb715500ba"
hash_offset = 0.4453125
hash_margin = 0.006899999999859574

[[verdict]]
cell = "sky130_fd_sc_hd__inv_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 1224
within = 1197
worst_table = "rise_transition"
worst_slew = 0.9215172457
worst_load = 0.01150995378
worst_scaled = 0.3036543156
worst_simulated = 0.28014343395503194
worst_error_pct = 8.392444296496338
worst_error_ps = 23.510881644968062
worst_times_bound = 1.6784888592992675
hash = "6c3aff44de577a40f3511c81fe81cbd32c0e2ba0e47959210f1caa9984431e4e"
hash_offset = 0.75
hash_margin = 0.0023240814452947234

[[verdict]]
cell = "sky130_fd_sc_hd__mux2_1"
arc = "A0 -> X (positive_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 400
within = 399
worst_table = "fall_transition"
worst_slew = 1.093650821
worst_load = 0.006146853528
worst_scaled = 0.1019385546
worst_simulated = 0.0958427641314703
worst_error_pct = 6.36019894018073
worst_error_ps = 6.095790468529691
worst_times_bound = 1.272039788036146
hash = "a205c97bb80fdcd83cc3bc68831d0a1e4d26fb22cb57bc2d8538cc6f3973507a"
hash_offset = 0.7421875
hash_margin = 0.0075871546259804745

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 1152
within = 1128
worst_table = "rise_transition"
worst_slew = 0.9215172457
worst_load = 0.01149639031
worst_scaled = 0.3060140712
worst_simulated = 0.28296400822727663
worst_error_pct = 8.145934572078007
worst_error_ps = 23.050062972723385
worst_times_bound = 1.6291869144156013
hash = "c9c6dc38fcdff3086bfaf14c100605ee07803ab3bffac9bee4c8a510dea5cf96"
hash_offset = 0.30859375
hash_margin = 0.002395742737917317

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "B -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 960
within = 941
worst_table = "rise_transition"
worst_slew = 0.7493836704
worst_load = 0.008789626617
worst_scaled = 0.2438385897
worst_simulated = 0.22831581882135077
worst_error_pct = 6.798815324660119
worst_error_ps = 15.522770878649228
worst_times_bound = 1.3597630649320238
hash = "e3d100e791715ce6c17de35f75eb4b00712d1fd79658562cec8c142acd826829"
hash_offset = 0.34375
hash_margin = 0.00242955299836467

[[verdict]]
cell = "sky130_fd_sc_hd__nor2_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "pass"
entries = 840
within = 840
worst_table = "rise_transition"
worst_slew = 0.1183744607
worst_load = 0.0008660966318
worst_scaled = 0.08229992479
worst_simulated = 0.0858308058505009
worst_error_pct = -4.113768973171408
worst_error_ps = -3.530881060500896
worst_times_bound = 0.8227537946342816
hash = "13a6a65b74b471b9852944f1e149b8e5cf478eb5af86d451577f4aa79d3647b1"
hash_offset = 0.60546875
hash_margin = 0.0028284367317610304

[[verdict]]
cell = "sky130_fd_sc_hd__nor2_1"
arc = "B -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 1020
within = 1003
worst_table = "rise_transition"
worst_slew = 0.9215172457
worst_load = 0.006149457525
worst_scaled = 0.3445172874
worst_simulated = 0.3205384839084746
worst_error_pct = 7.480787704222183
worst_error_ps = 23.97880349152537
worst_times_bound = 1.4961575408444365
hash = "f1f32ece04a862d0efb5fb05ac3d449b4233ffe120d92ec88bd024fb2de5606b"
hash_offset = 0.546875
hash_margin = 0.0030222210189094767
