* ----------------------------------------------------------------------------
* column.inc    pixel model, column bias and supplies
* ----------------------------------------------------------------------------

.param vcasc     = 1.45
.param isink     = 3u
.param ipedestal = 20u
.param ipix      = 20u
.param iprev     = 20u
.param istep     = 0
.param t_step    = 6.5u
.param istep2    = 0
.param t_step2   = 14.5u
.param vout      = 1.2

* supplies; the pixel and the bias generator have their own
vsup  vdd  0 {vdd}
vbias bias_sup 0 {vdd}
vpixel pixel_sup 0 1.8

* column bias from reference currents; vpb reaches the cell through vpb_probe
xbias vbn vpb_bias bias_sup 0 cds_bias
isink_ref bias_sup vbn {isink}
ipb_ref vpb_bias 0 {2*ipedestal}
vpb_probe vpb_bias vpb 0
vcs vcasc 0 {vcasc}

* pixel: previous frame's current, then the pedestal with its step
ipixel pixel_sup in pwl(0 {iprev} {frame_start-10n} {iprev} {frame_start} {ipix}
+ {frame_start+t_step} {ipix} {frame_start+t_step+2n} {ipix+istep}
+ {frame_start+t_step2} {ipix+istep} {frame_start+t_step2+2n} {ipix+istep+istep2})

* column holds out
vout out 0 {vout}
