# ----------------------------------------------------------------------------
# variants.toml    parameter sets of the geometry and netlist tests
# ----------------------------------------------------------------------------

[[mirror_ncas]]
name   = "mirror_split_even"
params = { w_mem = 3, l_mem = 4, w_cas = 4, l_cas = 0.5, fingers = 2, dummies = 1, gates = "split" }

[[mirror_ncas]]
name   = "mirror_split_odd"
params = { w_mem = 1.26, l_mem = 0.15, w_cas = 1.26, l_cas = 0.15, fingers = 3, dummies = 2, gates = "split" }

[[mirror_ncas]]
name   = "mirror_common_bare"
params = { w_mem = 0.42, l_mem = 0.155, w_cas = 0.42, l_cas = 0.155, fingers = 1, dummies = 0, gates = "common" }

[[mirror_ncas]]
name   = "mirror_common_four"
params = { w_mem = 8, l_mem = 2, w_cas = 8, l_cas = 1, fingers = 4, dummies = 1, gates = "common" }

[[switch_dummy]]
name   = "switch_n"
params = { type = "n", w = 0.84, l = 0.15 }

[[switch_dummy]]
name   = "switch_p"
params = { type = "p", w = 2.5, l = 0.5 }

[[switch_dummy]]
name   = "switch_cmos"
params = { type = "cmos", w = 1, l = 0.15 }

[[guard_ring]]
name   = "ring_p"
params = { ring = "ptap", inner_w = 30, inner_h = 12, width = 0.41 }

[[guard_ring]]
name   = "ring_n_small"
params = { ring = "ntap", inner_w = 4, inner_h = 5, width = 0.29 }

[[mirror_ncas]]
name   = "mirror_split_tall"
params = { w_mem = 10, l_mem = 20, w_cas = 10, l_cas = 4, fingers = 1, dummies = 2, gates = "split" }

[[pair_inter]]
name   = "pair_min"
params = { type = "n", w = 0.42, l = 0.15, fingers = 1, pattern = "ABBA", dummies = 0, gates = "common" }

[[pair_inter]]
name   = "pair_cds"
params = { type = "p", w = 20, l = 4, fingers = 4, pattern = "ABBA", dummies = 1, gates = "common" }

[[pair_inter]]
name   = "pair_large_n"
params = { type = "n", w = 80, l = 20, fingers = 8, pattern = "ABBA", dummies = 2, gates = "split" }

[[pair_inter]]
name   = "pair_large_p"
params = { type = "p", w = 64, l = 1, fingers = 8, pattern = "ABAB", dummies = 2, gates = "common" }

[[pair_inter]]
name   = "pair_odd_three"
params = { type = "p", w = 3, l = 0.5, fingers = 3, pattern = "ABAB", dummies = 2, gates = "split" }

[[pair_inter]]
name   = "pair_odd_five"
params = { type = "n", w = 7.5, l = 1, fingers = 5, pattern = "ABBA", dummies = 1, gates = "common" }

[[pair_inter]]
name   = "pair_two_split"
params = { type = "n", w = 4, l = 0.5, fingers = 2, pattern = "ABBA", dummies = 1, gates = "split" }

[[pair_inter]]
name   = "pair_six_abab"
params = { type = "p", w = 6, l = 0.15, fingers = 6, pattern = "ABAB", dummies = 0, gates = "split" }

[[storage_array]]
name   = "storage_min"
params = { w = 0.42, l = 0.15, rows = 1, columns = 1, plate = "vss" }

[[storage_array]]
name   = "storage_cds"
params = { w = 2, l = 2, rows = 2, columns = 3, plate = "vss" }

[[storage_array]]
name   = "storage_comp"
params = { w = 5, l = 4, rows = 3, columns = 4, plate = "vss" }

[[storage_array]]
name   = "storage_large"
params = { w = 10, l = 0.5, rows = 8, columns = 16, plate = "pin" }

[[storage_array]]
name   = "storage_odd_pin"
params = { w = 1, l = 1, rows = 5, columns = 7, plate = "pin" }

[[storage_array]]
name   = "storage_long_pin"
params = { w = 3, l = 20, rows = 1, columns = 1, plate = "pin" }

[[storage_array]]
name   = "storage_wide_edge"
params = { w = 5, l = 4, rows = 3, columns = 16, plate = "vss" }
