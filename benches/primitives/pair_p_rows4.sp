pair_p_rows4: input offset of the PMOS mirror folded into four rows
* ----------------------------------------------------------------------------
* pair_p_rows4.sp    offset of pair_inter_p_rows4, side a as diode
* ----------------------------------------------------------------------------

.include $ROOT/benches/primitives/pair.inc

* supply and diode side
vsup     vdd      0        {vdd}
ibias    drain_a  0        {idiode}

* drain_b held at the diode voltage
* Keep vsense_b in the direction of side b's current, because the readout
* takes i(vsense_b) as positive.
ehold    held     0        drain_a  0  1
vsense_b drain_b  held     0

xdut drain_a drain_b drain_a vdd vdd pair_inter_p_rows4
.end
