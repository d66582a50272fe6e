droop: current that memory 2 alone delivers after 10 us of hold
* ----------------------------------------------------------------------------
* droop.sp    memory 2 held for 10 us and read alone
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* memory 1 holds i_first; memory 2 is written with the pedestal
.param i_first = 20u
.param ipix    = {i_first}
.param istep   = {ipedestal - i_first}
.param t_hold  = 10u
.param read2_start  = {write2_start + write_length + t_hold}
.param read1_enable = 0

.csparam read_end  = {read2_end}
.csparam stop_time = {read2_end+100n}
.csparam written   = {ipedestal}

.control

* droop against the written current, hold step included
let average_from = read_end - 100n
tran 1n $&stop_time
meas tran delivered avg i(vout) from=$&average_from to=$&read_end
let droop = 100 * (-delivered / written - 1)
echo "droop_pct = $&droop"
set long_run = $curplot

* A read during the hold would disturb it, so the held current is taken from
* a second run of the same sample with t_hold cut to 0.2 us. Both runs end in
* the same read, so their ratio leaves the droop over the rest of the hold.
alterparam t_hold = 200n
reset
tran 1n $&stop_time
let short_from = read_end - 100n
meas tran delivered_short avg i(vout) from=$&short_from to=$&read_end

* split of droop_pct
let hold_step  = 100 * (-delivered_short / written - 1)
let after_step = 100 * ({$long_run}.delivered / delivered_short - 1)
echo "hold_step_pct = $&hold_step"
echo "after_step_pct = $&after_step"
.endc
.end
