cds: supply, residual, drain shift, idle currents and read settling of the CDS cell
* ----------------------------------------------------------------------------
* cds.sp    CDS frame with equal samples of the pixel current
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

* frame times for the measurements
.csparam t0     = {t0}
.csparam t_end1 = {t0+t_w1+t_write}
.csparam t_w1e  = {t0+t_w1+t_write+20n}
.csparam t_w2s  = {t0+t_w2-10n}
.csparam t_end2 = {t0+t_w2+t_write}
.csparam t_w2e  = {t0+t_w2+t_write+20n}
.csparam t_rs   = {t0+t_r1}
.csparam t_re   = {t0+t_r1+t_read1}
.csparam t_stop = {t0+t_r1+t_read1+100n}

.control
tran 1n $&t_stop

* supply, one mean per phase: write 1, hold, write 2, gap, read
meas tran idd_write1 avg i(vsup) from=$&t0    to=$&t_w1e
meas tran idd_hold   avg i(vsup) from=$&t_w1e to=$&t_w2s
meas tran idd_write2 avg i(vsup) from=$&t_w2s to=$&t_w2e
meas tran idd_gap    avg i(vsup) from=$&t_w2e to=$&t_rs
meas tran idd_read   avg i(vsup) from=$&t_rs  to=$&t_re
foreach phase idd_write1 idd_hold idd_write2 idd_gap idd_read
  let value = -1e6 * $phase
  echo "idd_ua = $&value"
end

* residual over the last 100 ns of the read, positive into out
let t_last = t_re - 100n
meas tran iout avg i(vout) from=$&t_last to=$&t_re
let residual = -1e9 * iout
echo "residual_na = $&residual"

* memory drains from the end of each write to the end of the read
meas tran d1_write find v(xdut.drain1) at=$&t_end1
meas tran d2_write find v(xdut.drain2) at=$&t_end2
meas tran d1_read  find v(xdut.drain1) at=$&t_re
meas tran d2_read  find v(xdut.drain2) at=$&t_re
let shift1 = 1e3 * (d1_read - d1_write)
let shift2 = 1e3 * (d2_read - d2_write)
echo "drain_shift_mv = $&shift1"
echo "drain_shift_mv = $&shift2"

* idle, between the writes
let t_idle = t_w1e + 1u
let t_busy = t_w2s - 100n
meas tran idle_dd avg i(vsup)      from=$&t_idle to=$&t_busy
meas tran idle_pb avg i(vpb_probe) from=$&t_idle to=$&t_busy
let idle_vdd = -1e6 * idle_dd
let idle_vpb = 1e6 * idle_pb
echo "idle_vdd_ua = $&idle_vdd"
echo "idle_vpb_ua = $&idle_vpb"

* memory 1 read alone, for read_settle_ns from primlib.measure
alterparam en_r2 = 0
reset
tran 1n $&t_stop
linearize i(vout)
let out_current = -i(vout)
wrdata read_settle.txt out_current
echo "$&t_rs $&t_re" > read_window.txt
.endc
.end
