# ----------------------------------------------------------------------------
# primitives.toml    primitive rows of the crossings tests
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "slow_low"
process = "ss"
vdd     = 1.62
temp    = -20

[[corner]]
name    = "fast_high"
process = "ff"
vdd     = 1.98
temp    = 85

[[bench]]
name = "switch_ron"
deck = "benches/primitives/switch_ron.sp"

[[bench]]
name = "storage"
deck = "benches/primitives/storage.sp"

[[spec]]
name   = "switch_ron_mid"
figure = "switch_ron.ron_ohm"
max    = 49000
unit   = "ohm"
at     = {vcm = 0.9}

[[spec]]
name   = "storage_cap"
figure = "storage.cap_ff"
min    = 430
max    = 590
unit   = "fF"
