# ----------------------------------------------------------------------------
# revision1.toml    made-up revision 1 figures of the report tests
# ----------------------------------------------------------------------------

# Written by python3 -m primlib.measure.revision1 (revision1.freeze) from the
# made-up revision 1 extraction that stood at netlists/cds_cell.spice before
# the release cell took that name, with the 6846.3 um2 that the case run's
# report.json gave as cds_cell.area_um2; values in fF.

source   = "made-up revision 1 extraction of the report tests"
area_um2 = 6846.3

[total]
in = 24.2443

[between]
"casc1 gate1" = 1.2193
"casc2 gate2" = 1.0661
"w1 gate1" = 0
"w1_b gate1" = 0
"s1 gate1" = 0
"s1_b gate1" = 0
"w2 gate1" = 0
"w2_b gate1" = 0
"s2 gate1" = 0
"s2_b gate1" = 0
"park gate1" = 0
"park_b gate1" = 0
"r1 gate1" = 0
"r1_b gate1" = 0
"r2 gate1" = 0
"r2_b gate1" = 0
"out gate1" = 0
"w1 gate2" = 0
"w1_b gate2" = 0
"s1 gate2" = 0
"s1_b gate2" = 0
"w2 gate2" = 0
"w2_b gate2" = 0
"s2 gate2" = 0
"s2_b gate2" = 0
"park gate2" = 0
"park_b gate2" = 0
"r1 gate2" = 0
"r1_b gate2" = 0
"r2 gate2" = 0
"r2_b gate2" = 0
"out gate2" = 0
