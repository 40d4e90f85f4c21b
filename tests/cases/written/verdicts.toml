# Test input of lastcorner write-corner and check-pending in the form that lastcorner audit-report writes.
# The hashes and grid offsets of tt_n40C_1v60 are those of the case fragments, which the test
# case_hashes_are_the_fragments checks; every other figure is made up.
command = "make scale-audit"
commit = "0000000"
bound_pct = 5.0
bound_ps = 2.0

[[verdict]]
cell = "sky130_fd_sc_hd__inv_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 16
within = 15
worst_table = "cell_fall"
worst_slew = 1.5
worst_load = 0.0005
worst_scaled = 0.0516
worst_simulated = 0.0462
worst_error_pct = 11.688311688311694
worst_error_ps = 5.400000000000002
worst_times_bound = 2.337662337662339
hash = "6278e749b64379651aa146fe0442f8368635ff5632f2ac43e823de260ecec6f2"
hash_offset = 0.78125
hash_margin = 0.09597544995631324

[[verdict]]
cell = "sky130_fd_sc_hd__inv_1"
arc = "A -> Y (negative_unate)"
corner = "tt_125C_1v95"
level = "2"
verdict = "pass"
entries = 16
within = 16
worst_table = "cell_rise"
worst_slew = 0.01
worst_load = 0.0005
worst_scaled = 0.0105
worst_simulated = 0.0101
worst_error_pct = 3.960396039603971
worst_error_ps = 0.400000000000001
worst_times_bound = 0.2000000000000005
hash = "1e9d4db513cd78c0d094158f05bccea5c7e29fadfe89ca8dd12f40adf803553f"
hash_offset = 0.5
hash_margin = 0.25

[[verdict]]
cell = "sky130_fd_sc_hd__inv_1"
arc = "A -> Y (negative_unate)"
corner = "tt_110C_1v85"
level = "2"
verdict = "miss"
entries = 16
within = 15
worst_table = "cell_fall"
worst_slew = 1.5
worst_load = 0.0005
worst_scaled = 0.0495
worst_simulated = 0.0552
worst_error_pct = -10.326086956521733
worst_error_ps = -5.699999999999997
worst_times_bound = 2.065217391304347
hash = "dafec8ca8248f64bc5776d64a962f314e36822dcad82c7404e896d3a418e5359"
hash_offset = 0.5
hash_margin = 0.25

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "1"
verdict = "pass"
entries = 16
within = 16
worst_table = "rise_transition"
worst_slew = 0.01
worst_load = 0.1
worst_scaled = 1.1062
worst_simulated = 1.0981
worst_error_pct = 0.7376377379109367
worst_error_ps = 8.099999999999996
worst_times_bound = 0.14752754758218733
hash = "1e9d4db513cd78c0d094158f05bccea5c7e29fadfe89ca8dd12f40adf803553f"
hash_offset = 0.5
hash_margin = 0.25

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "A -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "pass"
entries = 16
within = 16
worst_table = "cell_rise"
worst_slew = 1.5
worst_load = 0.1
worst_scaled = 0.7382
worst_simulated = 0.7301
worst_error_pct = 1.10943706341597
worst_error_ps = 8.099999999999996
worst_times_bound = 0.221887412683194
hash = "fd91804617cb0ccafda27b3fbfd70cf1fda0fad42b29ebec44a8b6d3cb1b022e"
hash_offset = 0.1953125
hash_margin = 0.11354477384566053

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "A -> Y (negative_unate)"
corner = "tt_125C_1v95"
level = "2"
verdict = "miss"
entries = 16
within = 15
worst_table = "cell_fall"
worst_slew = 1.093650821
worst_load = 0.00094
worst_scaled = 0.042
worst_simulated = 0.04707
worst_error_pct = -10.771191841937537
worst_error_ps = -5.0699999999999985
worst_times_bound = 2.1542383683875075
hash = "74f7faf67ede6a7dad2f10ab1459108abe60dea173801b17dece0c0fa085392b"
hash_offset = 0.5
hash_margin = 0.25

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "B -> Y (negative_unate)"
corner = "tt_n40C_1v60"
level = "2"
verdict = "miss"
entries = 16
within = 15
worst_table = "fall_transition"
worst_slew = 0.01
worst_load = 0.0005
worst_scaled = 0.0151
worst_simulated = 0.0128
worst_error_pct = 17.96875
worst_error_ps = 2.3
worst_times_bound = 1.15
hash = "9594e8392ea7721a23a4a166b80a2dffdea4f28153ab22fe6ff6d73e5752d8f6"
hash_offset = 0.38671875
hash_margin = 0.08974615462921065

[[verdict]]
cell = "sky130_fd_sc_hd__nand2_1"
arc = "B -> Y (negative_unate)"
corner = "tt_125C_1v95"
level = "2"
verdict = "pass"
entries = 16
within = 16
worst_table = "cell_fall"
worst_slew = 0.01
worst_load = 0.1
worst_scaled = 0.4091
worst_simulated = 0.4023
worst_error_pct = 1.6902808849117645
worst_error_ps = 6.800000000000028
worst_times_bound = 0.3380561769823529
hash = "74f7faf67ede6a7dad2f10ab1459108abe60dea173801b17dece0c0fa085392b"
hash_offset = 0.5
hash_margin = 0.25
