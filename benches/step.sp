step: output change for a signal step between the two samples
* ----------------------------------------------------------------------------
* step.sp    CDS frame with and without a pixel current step
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

.param step_ua = 1

.csparam read_end  = {read1_end}
.csparam stop_time = {read1_end+100n}
.csparam step      = {step_ua*1u}

.control
let average_from = read_end - 100n

* equal samples
tran 1n $&stop_time
meas tran flat avg i(vout) from=$&average_from to=$&read_end
set flat = $&flat

* the step lands between the two samples
alterparam istep = $&step
reset
tran 1n $&stop_time
meas tran stepped avg i(vout) from=$&average_from to=$&read_end

* out current is positive into the cell, so the step adds to it
let change = -(stepped - $flat)
let error = 100 * (change / step - 1)
echo "error_pct = $&error"
.endc
.end
