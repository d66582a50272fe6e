* ----------------------------------------------------------------------------
* array.inc    cds_array with its row reads, pixels and bias
* ----------------------------------------------------------------------------
* The write controls come from timing.inc, so every row is written together;
* its read sources drive nodes that nothing here uses.

.param vcasc     = 1.45
.param isink     = 3u
.param ipedestal = 20u
.param t_step    = 6.5u
.param vout      = 1.2

* ============================================================================
* Row reads
* ============================================================================

* Rows are read one after another in the frame, and once each in the
* previous frame, so frame_start moves past the previous frame's last read.
.param read_pitch          = {read1_length+200n}
.param previous_read_pitch = {previous_read_length+100n}
.param frame_start         = {previous_read_start+4*previous_read_pitch}

.param row0_at = {read1_at}
.param row1_at = {read1_at+read_pitch}
.param row2_at = {read1_at+2*read_pitch}
.param row3_at = {read1_at+3*read_pitch}
.param previous_row0_at = {previous_read_start}
.param previous_row1_at = {previous_read_start+previous_read_pitch}
.param previous_row2_at = {previous_read_start+2*previous_read_pitch}
.param previous_row3_at = {previous_read_start+3*previous_read_pitch}

vread0 r1_0 0 pwl(0 0
+ {previous_row0_at} 0 {previous_row0_at+edge_time} {previous_level}
+ {previous_row0_at+previous_read_length} {previous_level} {previous_row0_at+previous_read_length+edge_time} 0
+ {row0_at} 0 {row0_at+edge_time} {vdd} {row0_at+read1_length} {vdd} {row0_at+read1_length+edge_time} 0)
vread1 r1_1 0 pwl(0 0
+ {previous_row1_at} 0 {previous_row1_at+edge_time} {previous_level}
+ {previous_row1_at+previous_read_length} {previous_level} {previous_row1_at+previous_read_length+edge_time} 0
+ {row1_at} 0 {row1_at+edge_time} {vdd} {row1_at+read1_length} {vdd} {row1_at+read1_length+edge_time} 0)
vread2 r1_2 0 pwl(0 0
+ {previous_row2_at} 0 {previous_row2_at+edge_time} {previous_level}
+ {previous_row2_at+previous_read_length} {previous_level} {previous_row2_at+previous_read_length+edge_time} 0
+ {row2_at} 0 {row2_at+edge_time} {vdd} {row2_at+read1_length} {vdd} {row2_at+read1_length+edge_time} 0)
vread3 r1_3 0 pwl(0 0
+ {previous_row3_at} 0 {previous_row3_at+edge_time} {previous_level}
+ {previous_row3_at+previous_read_length} {previous_level} {previous_row3_at+previous_read_length+edge_time} 0
+ {row3_at} 0 {row3_at+edge_time} {vdd} {row3_at+read1_length} {vdd} {row3_at+read1_length+edge_time} 0)

* both memories of a row are read together, and every column block serves
* the row being read
br2_0 r2_0 0 v = v(r1_0)
br2_1 r2_1 0 v = v(r1_1)
br2_2 r2_2 0 v = v(r1_2)
br2_3 r2_3 0 v = v(r1_3)
bread column_rd 0 v = v(r1_0) + v(r1_1) + v(r1_2) + v(r1_3)

* complements
br1_b0 r1_b_0 0 v = {vdd} - v(r1_0)
br1_b1 r1_b_1 0 v = {vdd} - v(r1_1)
br1_b2 r1_b_2 0 v = {vdd} - v(r1_2)
br1_b3 r1_b_3 0 v = {vdd} - v(r1_3)
br2_b0 r2_b_0 0 v = {vdd} - v(r2_0)
br2_b1 r2_b_1 0 v = {vdd} - v(r2_1)
br2_b2 r2_b_2 0 v = {vdd} - v(r2_2)
br2_b3 r2_b_3 0 v = {vdd} - v(r2_3)
bread_b column_rd_b 0 v = {vdd} - v(column_rd)

* ============================================================================
* Array
* ============================================================================

.include $ROOT/build/spice/cds_bias.spice
xarray
+ in_0_0 in_0_1 in_0_2 in_0_3 in_1_0 in_1_1 in_1_2 in_1_3
+ in_2_0 in_2_1 in_2_2 in_2_3 in_3_0 in_3_1 in_3_2 in_3_3
+ col1_0 out_0 col1_1 out_1 col1_2 out_2 col1_3 out_3
+ w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1_0 r1_b_0 r2_0 r2_b_0
+ w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1_1 r1_b_1 r2_1 r2_b_1
+ w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1_2 r1_b_2 r2_2 r2_b_2
+ w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1_3 r1_b_3 r2_3 r2_b_3
+ column_rd column_rd_b column_rd column_rd_b column_rd column_rd_b column_rd column_rd_b
+ vcasc vbn vpb vdd 0 cds_array

* ============================================================================
* Supplies and column bias
* ============================================================================

vsup   vdd       0 {vdd}
vbias  bias_sup  0 {vdd}
vpixel pixel_sup 0 1.8

* one bias generator for the four column blocks, gate loads only
xbias vbn vpb_bias bias_sup 0 cds_bias
isink_ref bias_sup vbn {isink}
ipb_ref vpb_bias 0 {2*ipedestal}
vpb_probe vpb_bias vpb 0
vcs vcasc 0 {vcasc}

* every column holds its out line
vout0 out_0 0 {vout}
vout1 out_1 0 {vout}
vout2 out_2 0 {vout}
vout3 out_3 0 {vout}

* ============================================================================
* Pixels
* ============================================================================

* Each pixel carries the pedestal, and its own step between the two writes
* (step_R_C from the bench). The sense source reports the current written.
.param pixel_on = {frame_start+t_step}
.param pixel_to = {frame_start+t_step+2n}
ipix_0_0 pixel_sup sense_0_0 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_0_0})
ipix_0_1 pixel_sup sense_0_1 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_0_1})
ipix_0_2 pixel_sup sense_0_2 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_0_2})
ipix_0_3 pixel_sup sense_0_3 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_0_3})
ipix_1_0 pixel_sup sense_1_0 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_1_0})
ipix_1_1 pixel_sup sense_1_1 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_1_1})
ipix_1_2 pixel_sup sense_1_2 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_1_2})
ipix_1_3 pixel_sup sense_1_3 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_1_3})
ipix_2_0 pixel_sup sense_2_0 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_2_0})
ipix_2_1 pixel_sup sense_2_1 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_2_1})
ipix_2_2 pixel_sup sense_2_2 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_2_2})
ipix_2_3 pixel_sup sense_2_3 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_2_3})
ipix_3_0 pixel_sup sense_3_0 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_3_0})
ipix_3_1 pixel_sup sense_3_1 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_3_1})
ipix_3_2 pixel_sup sense_3_2 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_3_2})
ipix_3_3 pixel_sup sense_3_3 pwl(0 {ipedestal} {pixel_on} {ipedestal} {pixel_to} {ipedestal+step_3_3})

vsense_0_0 sense_0_0 in_0_0 0
vsense_0_1 sense_0_1 in_0_1 0
vsense_0_2 sense_0_2 in_0_2 0
vsense_0_3 sense_0_3 in_0_3 0
vsense_1_0 sense_1_0 in_1_0 0
vsense_1_1 sense_1_1 in_1_1 0
vsense_1_2 sense_1_2 in_1_2 0
vsense_1_3 sense_1_3 in_1_3 0
vsense_2_0 sense_2_0 in_2_0 0
vsense_2_1 sense_2_1 in_2_1 0
vsense_2_2 sense_2_2 in_2_2 0
vsense_2_3 sense_2_3 in_2_3 0
vsense_3_0 sense_3_0 in_3_0 0
vsense_3_1 sense_3_1 in_3_1 0
vsense_3_2 sense_3_2 in_3_2 0
vsense_3_3 sense_3_3 in_3_3 0
