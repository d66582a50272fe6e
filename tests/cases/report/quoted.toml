# ----------------------------------------------------------------------------
# quoted.toml    figures from other runs for the report tests
# ----------------------------------------------------------------------------

[storage]
cell     = "storage_array_memory"
cells    = "tests/cases/report/cells.toml"
instance = "storage_array_cds"
low_ff   = 503.0
high_ff  = 524.9
bias     = "gate at 1.0 V and 1.4 V"
command  = "signoff run signoff/primlib.toml"
commit   = "def5678"

[[probe]]
shows   = "the time step resolves the dip"
change  = "``write`` with a finer step"
figure  = "``vin_min_v`` 0.5570 V against 0.5571 V"
command = "signoff sim tests/cases/report/config.toml write --schematic"
commit  = "fed9876"

[[layout]]
commit  = "aaa1111"
storage = "2 x 3 units"
figures = { residual = { value = 840, at = "ff_cold vout=1.4" }, step = { value = -0.5, at = "tt step_ua=1 vout=1.0" } }

[[layout]]
commit  = "bbb2222"
storage = "4 x 4 units"
figures = { residual = { value = -160, at = "ss_hot vout=1.0" }, step = { value = 0.25, at = "tt step_ua=-1 vout=1.4" } }
