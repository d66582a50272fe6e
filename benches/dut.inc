* ----------------------------------------------------------------------------
* dut.inc    revision 1's cds_cell in the benches
* ----------------------------------------------------------------------------

.include $ROOT/build/spice/cds_bias.spice
xdut in out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vbn vpb vdd 0 cds_cell
