# ----------------------------------------------------------------------------
# config.toml    three rows and two corners for the cell datasheet tests
# ----------------------------------------------------------------------------

name = "cds_cell"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.8
temp    = 85

[[spec]]
name   = "supply_current"
figure = "cds.idd_ua"
cell   = "cds_cell"
max    = 45
unit   = "uA"
about  = "largest phase-mean current into vdd over a CDS frame"

[[spec]]
name   = "residual"
figure = "cds.residual_na"
cell   = "cds_cell"
min    = -200
max    = 200
unit   = "nA"
about  = "output current with equal samples of a 20 uA pixel current"

[[spec]]
name    = "area"
figure  = "area"
cell    = "cds_cell"
max     = 400
unit    = "um2"
stretch = true
