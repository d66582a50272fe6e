* ----------------------------------------------------------------------------
* timing.inc    row timing of the CDS frame
* ----------------------------------------------------------------------------

* ============================================================================
* Frame
* ============================================================================

* starts from frame_start
.param edge_time     = 2n
.param frame_start   = 1.3u
.param write1_start  = 0.10u
.param write2_start  = 12.90u
.param write_length  = 200n
.param read1_start   = 13.20u
.param read2_start   = 13.20u
.param read1_length  = 1u
.param read2_length  = 1u
.param write1_enable = 1
.param write2_enable = 1
.param read1_enable  = 1
.param read2_enable  = 1

* The probe window closes the input switch of memory 1 and opens park during a
* read, so a pixel current step reaches the mirror input. It stays off unless a
* bench sets probe_enable.
.param probe_start   = 14.5u
.param probe_length  = 0.5u
.param probe_enable  = 0

* ============================================================================
* Previous frame
* ============================================================================

* Both memories are written and read once before frame_start, so the frame
* starts from the state that a hold leaves.
.param previous_frame        = 1
.param previous_write1_start = 0.10u
.param previous_write2_start = 0.50u
.param previous_write_length = 200n
.param previous_read_start   = 0.80u
.param previous_read_length  = 0.40u

* ============================================================================
* Row drivers
* ============================================================================

.param previous_level = {previous_frame*vdd}
.param write1_level   = {write1_enable*vdd}
.param write2_level   = {write2_enable*vdd}
.param read1_level    = {read1_enable*vdd}
.param read2_level    = {read2_enable*vdd}
.param probe_level    = {probe_enable*vdd}

.param write1_at = {frame_start+write1_start}
.param write2_at = {frame_start+write2_start}
.param read1_at  = {frame_start+read1_start}
.param read2_at  = {frame_start+read2_start}
.param probe_at  = {frame_start+probe_start}

.param previous_write1_end = {previous_write1_start+previous_write_length}
.param previous_write2_end = {previous_write2_start+previous_write_length}
.param previous_read_end   = {previous_read_start+previous_read_length}
.param write1_end          = {write1_at+write_length}
.param write2_end          = {write2_at+write_length}
.param read1_end           = {read1_at+read1_length}
.param read2_end           = {read2_at+read2_length}
.param probe_end           = {probe_at+probe_length}

* Switching is make-before-break, so the pixel node always has a path. The
* input and sample switches close 10 ns before park opens. At the end of a
* write the sample switch opens, park closes 10 ns later and the input switch
* opens 10 ns after that.
vpark park 0 pwl(0 {vdd}
+ {previous_write1_start} {vdd} {previous_write1_start+edge_time} {vdd-previous_level}
+ {previous_write1_end+10n} {vdd-previous_level} {previous_write1_end+10n+edge_time} {vdd}
+ {previous_write2_start} {vdd} {previous_write2_start+edge_time} {vdd-previous_level}
+ {previous_write2_end+10n} {vdd-previous_level} {previous_write2_end+10n+edge_time} {vdd}
+ {write1_at} {vdd} {write1_at+edge_time} {vdd-write1_level}
+ {write1_end+10n} {vdd-write1_level} {write1_end+10n+edge_time} {vdd}
+ {write2_at} {vdd} {write2_at+edge_time} {vdd-write2_level}
+ {write2_end+10n} {vdd-write2_level} {write2_end+10n+edge_time} {vdd}
+ {probe_at} {vdd} {probe_at+edge_time} {vdd-probe_level}
+ {probe_end-10n} {vdd-probe_level} {probe_end-10n+edge_time} {vdd})

vw1 w1 0 pwl(0 0
+ {previous_write1_start-10n} 0 {previous_write1_start-10n+edge_time} {previous_level}
+ {previous_write1_end+20n} {previous_level} {previous_write1_end+20n+edge_time} 0
+ {write1_at-10n} 0 {write1_at-10n+edge_time} {write1_level}
+ {write1_end+20n} {write1_level} {write1_end+20n+edge_time} 0
+ {probe_at-10n} 0 {probe_at-10n+edge_time} {probe_level}
+ {probe_end} {probe_level} {probe_end+edge_time} 0)
vs1 s1 0 pwl(0 0
+ {previous_write1_start-10n} 0 {previous_write1_start-10n+edge_time} {previous_level}
+ {previous_write1_end} {previous_level} {previous_write1_end+edge_time} 0
+ {write1_at-10n} 0 {write1_at-10n+edge_time} {write1_level}
+ {write1_end} {write1_level} {write1_end+edge_time} 0)

vw2 w2 0 pwl(0 0
+ {previous_write2_start-10n} 0 {previous_write2_start-10n+edge_time} {previous_level}
+ {previous_write2_end+20n} {previous_level} {previous_write2_end+20n+edge_time} 0
+ {write2_at-10n} 0 {write2_at-10n+edge_time} {write2_level}
+ {write2_end+20n} {write2_level} {write2_end+20n+edge_time} 0)
vs2 s2 0 pwl(0 0
+ {previous_write2_start-10n} 0 {previous_write2_start-10n+edge_time} {previous_level}
+ {previous_write2_end} {previous_level} {previous_write2_end+edge_time} 0
+ {write2_at-10n} 0 {write2_at-10n+edge_time} {write2_level}
+ {write2_end} {write2_level} {write2_end+edge_time} 0)

vr1 r1 0 pwl(0 0
+ {previous_read_start} 0 {previous_read_start+edge_time} {previous_level}
+ {previous_read_end} {previous_level} {previous_read_end+edge_time} 0
+ {read1_at} 0 {read1_at+edge_time} {read1_level}
+ {read1_end} {read1_level} {read1_end+edge_time} 0)
vr2 r2 0 pwl(0 0
+ {previous_read_start} 0 {previous_read_start+edge_time} {previous_level}
+ {previous_read_end} {previous_level} {previous_read_end+edge_time} 0
+ {read2_at} 0 {read2_at+edge_time} {read2_level}
+ {read2_end} {read2_level} {read2_end+edge_time} 0)

* column read enable: the column serves the pixel whose memory 1 is read,
* so rd follows r1
brd rd 0 v = v(r1)

* complements from the same edges
bpark_b park_b 0 v = {vdd} - v(park)
bw1_b   w1_b   0 v = {vdd} - v(w1)
bs1_b   s1_b   0 v = {vdd} - v(s1)
bw2_b   w2_b   0 v = {vdd} - v(w2)
bs2_b   s2_b   0 v = {vdd} - v(s2)
br1_b   r1_b   0 v = {vdd} - v(r1)
br2_b   r2_b   0 v = {vdd} - v(r2)
brd_b   rd_b   0 v = {vdd} - v(rd)
