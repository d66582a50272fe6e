# ----------------------------------------------------------------------------
# causes.toml    causes of the crossings tests' misses
# ----------------------------------------------------------------------------

[[miss]]
row     = "residual"
points  = ["slow_low vout=1.4"]
pending = "tests:crossings:residual_low_supply"
cause   = "The output side keeps {{ operating['slow_low vout=1.4'].mirror_b_vsd_v | mv }} mV."
mend    = "A wider mirror, {{ figure('residual', 'slow_low vout=1.4') }} nA now."

[[miss]]
row     = "switch_ron_mid"
points  = ["slow_low vcm=0.9"]
pending = "tests:crossings:switch_ron_mid"
cause   = "Little gate drive at mid-supply."
mend    = "None tried."

[[probe]]
name    = "wider mirror"
change  = "the mirror at 1.5 times the W"
command = "signoff sim tests/cases/crossings/cell.toml cds --schematic --corner slow_low --samples 0"
commit  = "abc1234"
figures = [
    {row = "residual", point = "slow_low vout=1.4", before = 1783.07, after = 199.5},
]
