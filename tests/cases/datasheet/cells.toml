# ----------------------------------------------------------------------------
# cells.toml    two variants of the datasheet tests
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]]
name      = "storage_array_memory"
primitive = "storage_array"
params    = { w = 2, l = 2, rows = 4, columns = 4, plate = "vss" }

[[cell]]
name      = "guard_ring_p"
primitive = "guard_ring"
params    = { ring = "ptap", inner_w = 30, inner_h = 12, width = 0.41 }
