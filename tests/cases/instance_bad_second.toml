# ----------------------------------------------------------------------------
# instance_bad_second.toml    good first cell, bad second: nothing written
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]]
name      = "good_ring"
primitive = "guard_ring"
params    = { ring = "ptap", inner_w = 6, inner_h = 6, width = 0.41 }

[[cell]]
name      = "bad_switch"
primitive = "switch_dummy"
params    = { type = "cmos", w = 0.83, l = 0.15 }
