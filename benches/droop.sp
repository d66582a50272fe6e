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
.param read2_start  = {write2_start + write_length + held_for}
.param read1_enable = 0

.csparam read_end  = {read2_end}
.csparam stop_time = {read2_end+100n}
.csparam held      = {ipedestal}

.control
let average_from = read_end - 100n
tran 1n $&stop_time
meas tran delivered avg i(vout) from=$&average_from to=$&read_end

* memory 2 sinks its current from out
let droop = 100 * (-delivered / held - 1)
echo "droop_pct = $&droop"
.endc
.end
