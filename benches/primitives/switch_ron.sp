switch_ron: on-resistance of switch_dummy_cmos with both sides near vcm
* ----------------------------------------------------------------------------
* switch_ron.sp    CDS switch resistance at one common-mode voltage
* ----------------------------------------------------------------------------

.param vcm   = 0.9
.param swing = 10m
.csparam swing = {swing}

* switch closed, dummies off
vsupply vdd  0 {vdd}
von     on   0 {vdd}
von_b   on_b 0 0

vside_a a 0 {vcm+swing/2}
vside_b b 0 {vcm-swing/2}
xdut a b on on_b vdd 0 switch_dummy_cmos

.control
op
let resistance = swing / -i(vside_a)
echo "ron_ohm = $&resistance"
.endc
.end
