droop: current that memory 2 alone delivers after 10 us of hold
* ----------------------------------------------------------------------------
* droop.sp    memory 2 held for 10 us and read alone
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

* memory 1 holds i_first; memory 2 is written with the pedestal, and that
* is the current that flows in it when s2 falls
.param i_first = 20u
.param ipix    = {i_first}
.param istep   = {ipedestal - i_first}
.param t_hold  = 10u
.param held_for = {t_hold}
.param t_r2    = {t_w2 + t_write + held_for}
.param en_r1   = 0

.csparam t_re   = {t0+t_r2+t_read2}
.csparam t_stop = {t0+t_r2+t_read2+100n}
.csparam held   = {ipedestal}

.control
let t_last = t_re - 100n
tran 1n $&t_stop
meas tran delivered avg i(vout) from=$&t_last to=$&t_re

* memory 2 sinks its current from out
let droop = 100 * (-delivered / held - 1)
echo "droop_pct = $&droop"
.endc
.end
