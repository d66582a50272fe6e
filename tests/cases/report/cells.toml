# ----------------------------------------------------------------------------
# cells.toml    storage arrays of the report tests
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]]
name      = "storage_array_pixel"
primitive = "storage_array"
params    = { w = 2, l = 2, rows = 4, columns = 4, plate = "vss" }

[[cell]]
name      = "storage_array_cell"
primitive = "storage_array"
params    = { w = 2, l = 2, rows = 4, columns = 4, plate = "vss" }
