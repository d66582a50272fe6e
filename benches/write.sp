write: pixel node range over the CDS frame, full and empty memories
* ----------------------------------------------------------------------------
* write.sp    pixel node voltage over the frame
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

* gates start at 0 V; with pre = 1 the previous frame fills both memories
.ic v(xdut.gate1) = 0 v(xdut.gate2) = 0

.csparam t0     = {t0}
.csparam t_stop = {t0 + t_r1 + t_read1 + 100n}

.control

* memories that held the pixel current
tran 1n $&t_stop
meas tran low  min v(in) from=$&t0 to=$&t_stop
meas tran high max v(in) from=$&t0 to=$&t_stop
echo "vin_min_v = $&low"
echo "vin_max_v = $&high"

* empty memories, no previous frame
alterparam pre = 0
reset
tran 1n $&t_stop
meas tran low_empty  min v(in) from=$&t0 to=$&t_stop
meas tran high_empty max v(in) from=$&t0 to=$&t_stop
echo "vin_min_empty_v = $&low_empty"
echo "vin_max_v = $&high_empty"
.endc
.end
