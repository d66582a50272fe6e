# ----------------------------------------------------------------------------
# pair_rows.toml    pair_inter stacks of two and four rows
# ----------------------------------------------------------------------------

# the sweep's stacks
[[pair]]
name   = "p_rows2"
params = { type = "p", w = 40, l = 4, fingers = 8, pattern = "ABBA", dummies = 1, gates = "common", rows = 2 }

[[pair]]
name   = "p_rows4"
params = { type = "p", w = 40, l = 4, fingers = 8, pattern = "ABBA", dummies = 1, gates = "common", rows = 4 }

[[pair]]
name   = "n_rows2"
params = { type = "n", w = 12, l = 1, fingers = 6, pattern = "ABAB", dummies = 2, gates = "split", rows = 2 }

[[pair]]
name   = "n_rows4"
params = { type = "n", w = 16, l = 0.5, fingers = 16, pattern = "ABAB", dummies = 1, gates = "split", rows = 4 }

# no dummies, so no body buses between the rows
[[pair]]
name   = "p_rows4_bare"
params = { type = "p", w = 40, l = 4, fingers = 8, pattern = "ABBA", dummies = 0, gates = "common", rows = 4 }

# three fingers a side in each row, straps over the fingers
[[pair]]
name   = "p_rows4_odd"
params = { type = "p", w = 12, l = 2, fingers = 12, pattern = "ABBA", dummies = 1, gates = "common", rows = 4 }

# one finger a side in each row, straps beside the rows
[[pair]]
name   = "n_rows2_one"
params = { type = "n", w = 4, l = 0.15, fingers = 2, pattern = "ABBA", dummies = 1, gates = "common", rows = 2 }

[[pair]]
name   = "n_rows4_one"
params = { type = "n", w = 4, l = 1, fingers = 4, pattern = "ABBA", dummies = 0, gates = "split", rows = 4 }
