storage: gate capacitance of a storage array against its plate
* ----------------------------------------------------------------------------
* storage.sp    small-signal gate capacitance at a DC gate voltage
* ----------------------------------------------------------------------------

.param vgate = 1.0
.param frequency = 1meg

* gate driven by a 1 V AC source on its DC level, plate and body on vss
vgate gate 0 dc {vgate} ac 1
xdut gate 0 storage_array_memory

.csparam omega = {2*3.141592653589793*frequency}
.csparam f_ac  = {frequency}

.control
ac lin 1 $&f_ac $&f_ac
let admittance = -i(vgate)
let cap = imag(admittance) / omega * 1e15
echo "cap_ff = $&cap"
.endc
.end
