# ----------------------------------------------------------------------------
# no_pixel.toml    a cell list without the revision 2 pixel
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]]
name      = "switch_dummy_alone"
primitive = "switch_dummy"
params    = { type = "cmos", w = 1, l = 0.15 }
