pair_n: input offset of the NMOS split-gate pair
* ----------------------------------------------------------------------------
* pair_n.sp    offset of pair_inter_n_split, side a as diode
* ----------------------------------------------------------------------------

.include $ROOT/benches/primitives/pair.inc

* supply and diode side
vsup     vdd      0        {vdd}
ibias    vdd      drain_a  {idiode}

* drain_b held at the diode voltage
* Keep vsense_b in the direction of side b's current, because the readout
* takes i(vsense_b) as positive.
ehold    held     0        drain_a  0  1
vsense_b held     drain_b  0

* both gates on drain_a
xdut drain_a drain_b drain_a drain_a 0 0 pair_inter_n_split
.end
