# ----------------------------------------------------------------------------
# cell.toml    configuration of the crossings tests
# ----------------------------------------------------------------------------

include = "tests/cases/crossings/limits.toml"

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
name = "cds"
deck = "benches/cds.sp"

[[spec]]
name   = "residual"
figure = "cds.residual_na"
min    = -200
max    = 200
unit   = "nA"
at     = {vout = [1.0, 1.4]}

[[spec]]
name   = "idle_vdd"
figure = "cds.idle_vdd_ua"
max    = 0.1
unit   = "uA"

[[spec]]
name      = "residual_mc"
figure    = "cds.residual_na"
min       = -1000
max       = 1000
unit      = "nA"
samples   = 40
statistic = "3sigma"
