# ----------------------------------------------------------------------------
# config.toml    configuration of the report tests
# ----------------------------------------------------------------------------

include = "tests/cases/report/limits.toml"

[[spec]]
name   = "vin_min"
figure = "write.vin_min_v"
min    = 0.3
unit   = "V"
about  = "lowest pixel node voltage"

[[spec]]
name    = "area"
figure  = "cds_cell.area_um2"
max     = 400
unit    = "um2"
stretch = true
