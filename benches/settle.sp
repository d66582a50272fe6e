settle: current stored by a 200 ns write against a 2 us write, both memories
* ----------------------------------------------------------------------------
* settle.sp    write settling from an empty or a full memory
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* an empty memory starts with its gate at 0 V; a full one is written with
* previous_ua in the previous frame
.param previous_ua = 40
.param previous_frame = {previous_ua > 0 ? 1 : 0}
.param iprev          = {previous_ua * 1u}
.ic v(xdut.gate1) = 0 v(xdut.gate2) = 0

* The sample instants stay put, so a longer write starts earlier.
.param sample1_instant = 2.3u
.param sample2_instant = 4.6u
.param write1_start    = {sample1_instant - write_length}
.param write2_start    = {sample2_instant - write_length}
.param read1_start     = 4.8u
.param read2_start     = 6.0u

.csparam read1_end = {read1_end}
.csparam read2_end = {read2_end}
.csparam stop_time = {read2_end + 100n}

.control
let read1_from = read1_end - 100n
let read2_from = read2_end - 100n

* 200 ns write, then each memory read alone
tran 1n $&stop_time
meas tran short1 avg i(vout) from=$&read1_from to=$&read1_end
meas tran short2 avg i(vout) from=$&read2_from to=$&read2_end
set short1 = $&short1
set short2 = $&short2

* 2 us write as the reference
alterparam write_length = 2u
reset
tran 1n $&stop_time
meas tran long1 avg i(vout) from=$&read1_from to=$&read1_end
meas tran long2 avg i(vout) from=$&read2_from to=$&read2_end

let error1 = 100 * ($short1 / long1 - 1)
let error2 = 100 * ($short2 / long2 - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error2"
.endc
.end
