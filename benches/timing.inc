* ----------------------------------------------------------------------------
* timing.inc    row timing of the CDS frame, shared by every bench
* ----------------------------------------------------------------------------
*
* The frame starts at t0. Before it, a shortened previous frame (pre = 1)
* writes both memories with the pixel current of that time and reads them
* once, so the frame starts from the state that a hold leaves. Switching is
* make-before-break: a write's input and sample switches close 10 ns before
* park opens, and at its end the sample switch opens, park closes 10 ns
* later and the input switch opens 10 ns after that.

* ============================================================================
* Frame
* ============================================================================

.param tr      = 2n
.param t0      = 1.3u
.param t_w1    = 0.10u
.param t_w2    = 12.90u
.param t_write = 200n
.param t_r1    = 13.20u
.param t_r2    = 13.20u
.param t_read1 = 1u
.param t_read2 = 1u
.param en_w1   = 1
.param en_w2   = 1
.param en_r1   = 1
.param en_r2   = 1

* probe window: w1 closes and park opens during a read, so a pixel current
* step reaches the mirror input; off unless a bench sets en_probe
.param t_probe   = 14.5u
.param probe_len = 0.5u
.param en_probe  = 0

* ============================================================================
* Previous frame
* ============================================================================

.param pre     = 1
.param q_w1    = 0.10u
.param q_w2    = 0.50u
.param q_r     = 0.80u
.param q_read  = 0.40u
.param q_write = 200n

* ============================================================================
* Row drivers
* ============================================================================

.param a_pre = {pre*vdd}
.param a_w1  = {en_w1*vdd}
.param a_w2  = {en_w2*vdd}
.param a_r1  = {en_r1*vdd}
.param a_r2  = {en_r2*vdd}
.param f_w1  = {t0+t_w1}
.param f_w2  = {t0+t_w2}
.param f_r1  = {t0+t_r1}
.param f_r2  = {t0+t_r2}
.param a_pr  = {en_probe*vdd}
.param f_pr  = {t0+t_probe}

vpark park 0 pwl(0 {vdd}
+ {q_w1} {vdd} {q_w1+tr} {vdd-a_pre} {q_w1+q_write+10n} {vdd-a_pre} {q_w1+q_write+10n+tr} {vdd}
+ {q_w2} {vdd} {q_w2+tr} {vdd-a_pre} {q_w2+q_write+10n} {vdd-a_pre} {q_w2+q_write+10n+tr} {vdd}
+ {f_w1} {vdd} {f_w1+tr} {vdd-a_w1} {f_w1+t_write+10n} {vdd-a_w1} {f_w1+t_write+10n+tr} {vdd}
+ {f_w2} {vdd} {f_w2+tr} {vdd-a_w2} {f_w2+t_write+10n} {vdd-a_w2} {f_w2+t_write+10n+tr} {vdd}
+ {f_pr} {vdd} {f_pr+tr} {vdd-a_pr} {f_pr+probe_len-10n} {vdd-a_pr} {f_pr+probe_len-10n+tr} {vdd})

vw1 w1 0 pwl(0 0
+ {q_w1-10n} 0 {q_w1-10n+tr} {a_pre} {q_w1+q_write+20n} {a_pre} {q_w1+q_write+20n+tr} 0
+ {f_w1-10n} 0 {f_w1-10n+tr} {a_w1} {f_w1+t_write+20n} {a_w1} {f_w1+t_write+20n+tr} 0
+ {f_pr-10n} 0 {f_pr-10n+tr} {a_pr} {f_pr+probe_len} {a_pr} {f_pr+probe_len+tr} 0)
vs1 s1 0 pwl(0 0
+ {q_w1-10n} 0 {q_w1-10n+tr} {a_pre} {q_w1+q_write} {a_pre} {q_w1+q_write+tr} 0
+ {f_w1-10n} 0 {f_w1-10n+tr} {a_w1} {f_w1+t_write} {a_w1} {f_w1+t_write+tr} 0)

vw2 w2 0 pwl(0 0
+ {q_w2-10n} 0 {q_w2-10n+tr} {a_pre} {q_w2+q_write+20n} {a_pre} {q_w2+q_write+20n+tr} 0
+ {f_w2-10n} 0 {f_w2-10n+tr} {a_w2} {f_w2+t_write+20n} {a_w2} {f_w2+t_write+20n+tr} 0)
vs2 s2 0 pwl(0 0
+ {q_w2-10n} 0 {q_w2-10n+tr} {a_pre} {q_w2+q_write} {a_pre} {q_w2+q_write+tr} 0
+ {f_w2-10n} 0 {f_w2-10n+tr} {a_w2} {f_w2+t_write} {a_w2} {f_w2+t_write+tr} 0)

vr1 r1 0 pwl(0 0
+ {q_r} 0 {q_r+tr} {a_pre} {q_r+q_read} {a_pre} {q_r+q_read+tr} 0
+ {f_r1} 0 {f_r1+tr} {a_r1} {f_r1+t_read1} {a_r1} {f_r1+t_read1+tr} 0)
vr2 r2 0 pwl(0 0
+ {q_r} 0 {q_r+tr} {a_pre} {q_r+q_read} {a_pre} {q_r+q_read+tr} 0
+ {f_r2} 0 {f_r2+tr} {a_r2} {f_r2+t_read2} {a_r2} {f_r2+t_read2+tr} 0)

* complements from the same edges
bpark_b park_b 0 v = {vdd} - v(park)
bw1_b   w1_b   0 v = {vdd} - v(w1)
bs1_b   s1_b   0 v = {vdd} - v(s1)
bw2_b   w2_b   0 v = {vdd} - v(w2)
bs2_b   s2_b   0 v = {vdd} - v(s2)
br1_b   r1_b   0 v = {vdd} - v(r1)
br2_b   r2_b   0 v = {vdd} - v(r2)
