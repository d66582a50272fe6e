# ----------------------------------------------------------------------------
# pair_rows_uneven.toml    a good cell, then a pair whose fingers miss its rows
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]]
name      = "pair_good"
primitive = "pair_inter"
params    = { type = "p", w = 40, l = 4, fingers = 8, pattern = "ABBA", dummies = 1, gates = "common", rows = 4 }

[[cell]]
name      = "pair_uneven"
primitive = "pair_inter"
params    = { type = "p", w = 36, l = 4, fingers = 6, pattern = "ABBA", dummies = 1, gates = "common", rows = 4 }
