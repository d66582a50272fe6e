settle: current stored by a 200 ns write against a 2 us write, both memories
* ----------------------------------------------------------------------------
* settle.sp    write settling from an empty or a full memory
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

* an empty memory starts with its gate at 0 V; a full one is written with
* previous_ua in the previous frame
.param previous_ua = 40
.param pre   = {previous_ua > 0 ? 1 : 0}
.param iprev = {previous_ua * 1u}
.ic v(xdut.gate1) = 0 v(xdut.gate2) = 0

* the sample instants stay put and each write starts t_write before its own
.param t_s1    = 2.3u
.param t_s2    = 4.6u
.param t_w1    = {t_s1 - t_write}
.param t_w2    = {t_s2 - t_write}
.param t_r1    = 4.8u
.param t_r2    = 6.0u

.csparam t_read1_end = {t0 + t_r1 + t_read1}
.csparam t_read2_end = {t0 + t_r2 + t_read2}
.csparam t_stop      = {t0 + t_r2 + t_read2 + 100n}

.control
let t_read1_from = t_read1_end - 100n
let t_read2_from = t_read2_end - 100n

* 200 ns write, then each memory read alone
tran 1n $&t_stop
meas tran short1 avg i(vout) from=$&t_read1_from to=$&t_read1_end
meas tran short2 avg i(vout) from=$&t_read2_from to=$&t_read2_end
set short1 = $&short1
set short2 = $&short2

* 2 us write as the reference
alterparam t_write = 2u
reset
tran 1n $&t_stop
meas tran long1 avg i(vout) from=$&t_read1_from to=$&t_read1_end
meas tran long2 avg i(vout) from=$&t_read2_from to=$&t_read2_end

let error1 = 100 * ($short1 / long1 - 1)
let error2 = 100 * ($short2 / long2 - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error2"
.endc
.end
