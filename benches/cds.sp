cds: supply, residual, drain shift, idle currents and read settling of the CDS cell
* ----------------------------------------------------------------------------
* cds.sp    CDS frame with equal samples of the pixel current
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* frame times for the measurements
.csparam frame_start  = {frame_start}
.csparam write1_end   = {write1_end}
.csparam input1_open  = {write1_end+20n}
.csparam input2_close = {write2_at-10n}
.csparam write2_end   = {write2_end}
.csparam input2_open  = {write2_end+20n}
.csparam read_start   = {read1_at}
.csparam read_end     = {read1_end}
.csparam stop_time    = {read1_end+100n}

.control
tran 1n $&stop_time

* supply, one mean per phase: write 1, hold, write 2, gap, read
meas tran idd_write1 avg i(vsup) from=$&frame_start  to=$&input1_open
meas tran idd_hold   avg i(vsup) from=$&input1_open  to=$&input2_close
meas tran idd_write2 avg i(vsup) from=$&input2_close to=$&input2_open
meas tran idd_gap    avg i(vsup) from=$&input2_open  to=$&read_start
meas tran idd_read   avg i(vsup) from=$&read_start   to=$&read_end
foreach phase idd_write1 idd_hold idd_write2 idd_gap idd_read
  let value = -1e6 * $phase
  echo "idd_ua = $&value"
end

* residual over the last 100 ns of the read, positive into out
let average_from = read_end - 100n
meas tran iout avg i(vout) from=$&average_from to=$&read_end
let residual = -1e9 * iout
echo "residual_na = $&residual"

* memory drains from the end of each write to the end of the read
meas tran d1_write find v(xdut.drain1) at=$&write1_end
meas tran d2_write find v(xdut.drain2) at=$&write2_end
meas tran d1_read  find v(xdut.drain1) at=$&read_end
meas tran d2_read  find v(xdut.drain2) at=$&read_end
let shift1 = 1e3 * (d1_read - d1_write)
let shift2 = 1e3 * (d2_read - d2_write)
echo "drain_shift_mv = $&shift1"
echo "drain_shift_mv = $&shift2"

* idle, between the writes
let idle_from = input1_open + 1u
let idle_to   = input2_close - 100n
meas tran idle_dd avg i(vsup)      from=$&idle_from to=$&idle_to
meas tran idle_pb avg i(vpb_probe) from=$&idle_from to=$&idle_to
let idle_vdd = -1e6 * idle_dd
let idle_vpb = 1e6 * idle_pb
echo "idle_vdd_ua = $&idle_vdd"
echo "idle_vpb_ua = $&idle_vpb"

* memory 1 read alone, for read_settle_ns from primlib.measure
alterparam read2_enable = 0
reset
tran 1n $&stop_time
linearize i(vout)
let out_current = -i(vout)
wrdata read_settle.txt out_current
echo "$&read_start $&read_end" > read_window.txt
.endc
.end
