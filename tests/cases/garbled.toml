# ----------------------------------------------------------------------------
# garbled.toml    a cell list that is not valid TOML
# ----------------------------------------------------------------------------

kit = "sky130A"

[[cell]
name = "mirror"
