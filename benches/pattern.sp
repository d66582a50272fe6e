pattern: write-and-read pattern test of the 4 x 4 array
* ----------------------------------------------------------------------------
* pattern.sp    array frames with zero, checkerboard and mixed steps
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/array.inc
.option method=gear reltol=1e-4

* ============================================================================
* Patterns
* ============================================================================

* frame 0 writes no step and gives each cell's residual; frame 1 is the
* checkerboard of +1 uA and 0, frame 2 its complement, frame 3 -1 uA and
* +0.5 uA on the same squares
.param frame = 0
.param even  = {(frame == 1)*1u + (frame == 3)*(-1u)}
.param odd   = {(frame == 2)*1u + (frame == 3)*0.5u}

.param step_0_0 = {even}
.param step_0_1 = {odd}
.param step_0_2 = {even}
.param step_0_3 = {odd}
.param step_1_0 = {odd}
.param step_1_1 = {even}
.param step_1_2 = {odd}
.param step_1_3 = {even}
.param step_2_0 = {even}
.param step_2_1 = {odd}
.param step_2_2 = {even}
.param step_2_3 = {odd}
.param step_3_0 = {odd}
.param step_3_1 = {even}
.param step_3_2 = {odd}
.param step_3_3 = {even}

* ============================================================================
* Frames
* ============================================================================

.csparam first_read_end = {row0_at+read1_length}
.csparam row_pitch      = {read_pitch}
.csparam write1_middle  = {write1_at+write_length/2}
.csparam write2_middle  = {write2_at+write_length/2}
.csparam stop_time      = {row3_at+read1_length+100n}

* The hold between the writes is quiet, so the step is left to ngspice up
* to 10 ns there; the edges are breakpoints of the sources, and the reads
* settle well before their last 100 ns.
.control
foreach number 0 1 2 3
  alterparam frame = $number
  reset
  tran 1n $&stop_time 0 10n
  foreach r 0 1 2 3
    let read_end = first_read_end + $r * row_pitch
    let read_from = read_end - 100n
    foreach c 0 1 2 3
      meas tran read avg i(vout{$c}) from=$&read_from to=$&read_end
      meas tran before find i(vsense_{$r}_{$c}) at=$&write1_middle
      meas tran after find i(vsense_{$r}_{$c}) at=$&write2_middle
      let written = after - before
      echo "cell $r $c frame $number read $&read written $&written"
    end
  end
end
.endc
.end
