* ----------------------------------------------------------------------------
* switch_hold.inc    hold node and gate edges of a switch bench
* ----------------------------------------------------------------------------

.param va      = 0.6
.param clocked = 1
.param tr      = 2n
.param t_open  = 1n
.param c_hold  = 100f

* side a and the hold node
vside a    0 {va}
chold hold 0 {c_hold}

* opening edge
* clocked = 0 holds the dummy gate at 0 V, its level while the switch is
* closed, so only the switch's own charge is measured
von   on   0 pwl(0 {vdd} {t_open} {vdd} {t_open+tr} 0)
von_b on_b 0 pwl(0 0     {t_open} 0     {t_open+tr} {clocked*vdd})

* open copy of the cell for the hold capacitance at its final gate levels
vprobe      probe      0 dc {va} ac 1
chold_probe probe      0 {c_hold}
von_probe   on_probe   0 0
von_b_probe on_b_probe 0 {clocked*vdd}
