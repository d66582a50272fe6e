switch: charge that switch_dummy_cmos leaves on a 100 fF hold node
* ----------------------------------------------------------------------------
* switch.sp    hold step of the CDS switch as it opens
* ----------------------------------------------------------------------------

.include $ROOT/benches/primitives/switch_hold.inc

vsupply vdd 0 {vdd}
xdut   a hold  on       on_b       vdd 0 switch_dummy_cmos
xprobe a probe on_probe on_b_probe vdd 0 switch_dummy_cmos

.control
ac lin 1 1e6 1e6
let hold_cap = imag(-i(vprobe)) / (2*pi*1e6)

tran 10p 20n 0 20p
meas tran tracked find v(hold) at=0.5n
meas tran held avg v(hold) from=15n to=20n

* step times everything on the hold node, 100 fF and the cell's own share
let charge = (held - tracked) * ac1.hold_cap * 1e15
let capacitance = ac1.hold_cap * 1e15
echo "hold_cap_ff = $&capacitance"
echo "charge_fc = $&charge"
.endc
.end
