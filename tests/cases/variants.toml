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
