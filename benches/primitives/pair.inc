* ----------------------------------------------------------------------------
* pair.inc    diode bias and offset readout of the pair benches
* ----------------------------------------------------------------------------

* diode current and sweep step
.param idiode = 20u
.param istep  = 1u

.csparam idiode = {idiode}
.csparam istep  = {istep}
.csparam i_low  = {idiode-istep}
.csparam i_high = {idiode+istep}

.control
dc ibias $&i_low $&i_high $&istep

* gm of side a and the excess of side b
let gm     = 2 * istep / abs(v(drain_a)[2] - v(drain_a)[0])
let excess = i(vsense_b)[1] - idiode
let offset = 1e3 * excess / gm
echo "offset_mv = $&offset"
.endc
