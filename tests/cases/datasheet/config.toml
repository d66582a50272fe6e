# ----------------------------------------------------------------------------
# config.toml    one own row of the datasheet tests
# ----------------------------------------------------------------------------

include = "signoff/primlib.limits.toml"

[[spec]]
name   = "storage_cap"
figure = "storage.cap_ff"
cell   = "storage_array_memory"
min    = 430
max    = 590
unit   = "fF"
about  = "gate capacitance in inversion"
