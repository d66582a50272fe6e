loop: phase margin of the mirror loop from its closed-loop step response
* ----------------------------------------------------------------------------
* loop.sp    small current step into the mirror input during a read
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.option method=gear reltol=1e-4

* memory 1 holds the pedestal and is read alone for 2 us; 0.3 us into the
* read the pixel is joined to its cascode drain with no current, and 0.5 us
* later a 0.5 uA step reaches the mirror input through it
.param en_w2     = 0
.param en_r2     = 0
.param t_read1   = 2u
.param t_probe   = 13.5u
.param probe_len = 1.7u
.param en_probe  = 1
.param t_step    = 1u
.param istep     = {-ipix}
.param t_step2   = 14.0u
.param istep2    = 0.5u

.csparam t_from = {t0+t_step2}
.csparam t_to   = {t0+t_probe+probe_len-50n}
.csparam t_stop = {t0+t_probe+probe_len}

.control
tran 1n $&t_stop
linearize i(vout)
let out_current = -i(vout)
wrdata loop_step.txt out_current
echo "$&t_from $&t_to" > loop_window.txt
.endc
.end
