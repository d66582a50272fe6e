step: output change for a signal step between the two samples
* ----------------------------------------------------------------------------
* step.sp    CDS frame with and without a pixel current step
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

.param step_ua = 1

.csparam t_re   = {t0+t_r1+t_read1}
.csparam t_stop = {t0+t_r1+t_read1+100n}
.csparam step   = {step_ua*1u}

.control
let t_last = t_re - 100n

* equal samples
tran 1n $&t_stop
meas tran flat avg i(vout) from=$&t_last to=$&t_re
set flat = $&flat

* the step lands between the two samples
alterparam istep = $&step
reset
tran 1n $&t_stop
meas tran stepped avg i(vout) from=$&t_last to=$&t_re

* out current is positive into the cell, so the step adds to it
let change = -(stepped - $flat)
let error = 100 * (change / step - 1)
echo "error_pct = $&error"
.endc
.end
