# ----------------------------------------------------------------------------
# quoted.toml    figures from other runs for the report tests
# ----------------------------------------------------------------------------

# ============================================================================
# Storage on each memory gate
# ============================================================================

[storage]
cell     = "storage_array_cell"
cells    = "tests/cases/report/cells.toml"
instance = "storage_array_pixel"
low_ff   = 503.0
high_ff  = 524.9
bias     = "gate at 1.0 V and 1.4 V"
command  = "signoff sim signoff/primlib.toml storage"
commit   = "def5678"

# ============================================================================
# Revision 1
# ============================================================================

[revision1]
command = "signoff run signoff/cds_cell.toml"
commit  = "fed9876"

[[revision1.row]]
name  = "supply"
value = 43.16
at    = "ss_hot"

[[revision1.row]]
name  = "residual"
value = -160.2
at    = "ss_hot vout=1.0"

[[revision1.row]]
name  = "step"
value = -0.9076
at    = "ss_hot step_ua=1 vout=1.0"

[[revision1.row]]
name  = "vin_min"
value = 0.6165
at    = "ff_hot"

# ============================================================================
# Compaction attempts
# ============================================================================

[[attempt]]
name       = "pitch_20"
command    = "signoff run signoff/variant.toml -D variant=pitch_20"
commit     = "aaa1111"
storage    = "2 x 3 units"
limit      = "the storage arrays' height"
area_um2   = 620.4
width_um   = 20.0
height_um  = 31.02
memory1_ff = 1.31
memory2_ff = 1.18
node_ff    = 25.3

[[attempt.row]]
name  = "supply"
value = 44.9
at    = "tt"

[[attempt.row]]
name  = "residual"
value = 200.4
at    = "ff_cold vout=1.4"

[[attempt.row]]
name  = "vin_min"
value = 0.301
at    = "ff_hot"

[[attempt]]
name       = "stacked"
command    = "signoff run signoff/variant.toml -D variant=stacked"
commit     = "bbb2222"
storage    = "4 x 4 units"
limit      = "the metal 3 tracks over the switches"
area_um2   = 812.0
width_um   = 28.0
height_um  = 29.0
memory1_ff = 1.05
memory2_ff = 1.02
node_ff    = 26.1

[[attempt.row]]
name  = "residual"
value = -160
at    = "ss_hot vout=1.0"

[[attempt.row]]
name  = "step"
value = 0.25
at    = "tt step_ua=-1 vout=1.4"
