# ----------------------------------------------------------------------------
# limits.toml    locked-style rows of the report tests
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "supply"
figure = "cds.idd_ua"
max    = 45
unit   = "uA"
about  = "largest phase-mean current into vdd"

[[spec]]
name   = "residual"
figure = "cds.residual_na"
min    = -200
max    = 200
unit   = "nA"
about  = "output current with equal samples"

[[spec]]
name   = "step"
figure = "step.error_pct"
min    = -5
max    = 5
unit   = "%"
about  = "error of a 1 uA step"
