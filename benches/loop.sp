loop: phase margin of the mirror loop from its closed-loop step response
* ----------------------------------------------------------------------------
* loop.sp    small current step into the mirror input during a read
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* memory 1 holds the pedestal and is read alone for 2 us; 0.3 us into the
* read the pixel is joined to its cascode drain with no current, and 0.5 us
* later a 0.5 uA step reaches the mirror input through it
.param write2_enable = 0
.param read2_enable  = 0
.param read1_length  = 2u
.param probe_start   = 13.5u
.param probe_length  = 1.7u
.param probe_enable  = 1
.param t_step        = 1u
.param istep         = {-ipix}
.param t_step2       = 14.0u
.param istep2        = 0.5u

.csparam step_from = {frame_start+t_step2}
.csparam step_to   = {probe_end-50n}
.csparam stop_time = {probe_end}

.control
tran 1n $&stop_time
linearize i(vout)
let out_current = -i(vout)
wrdata loop_step.txt out_current
echo "$&step_from $&step_to" > loop_window.txt
.endc
.end
