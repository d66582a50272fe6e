write: pixel node range over the CDS frame, full and empty memories
* ----------------------------------------------------------------------------
* write.sp    pixel node voltage over the frame
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* gates start at 0 V, so only the previous frame fills the memories
.ic v(xdut.gate1) = 0 v(xdut.gate2) = 0

.csparam frame_start = {frame_start}
.csparam stop_time   = {read1_end + 100n}

.control

* memories that held the pixel current
tran 1n $&stop_time
meas tran low  min v(in) from=$&frame_start to=$&stop_time
meas tran high max v(in) from=$&frame_start to=$&stop_time
echo "vin_min_v = $&low"
echo "vin_max_v = $&high"

* empty memories, no previous frame
alterparam previous_frame = 0
reset
tran 1n $&stop_time
meas tran low_empty  min v(in) from=$&frame_start to=$&stop_time
meas tran high_empty max v(in) from=$&frame_start to=$&stop_time
echo "vin_min_empty_v = $&low_empty"
echo "vin_max_v = $&high_empty"
.endc
.end
