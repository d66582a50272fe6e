storage: gate capacitance of the storage arrays against their plate
* ----------------------------------------------------------------------------
* storage.sp    small-signal gate capacitance at a DC gate voltage
* ----------------------------------------------------------------------------

.param vgate = 1.0
.param frequency = 1meg

* each gate driven by a 1 V AC source on its DC level, plate and body on vss
vgate gate 0 dc {vgate} ac 1
xdut gate 0 storage_array_memory
vcell cell_gate 0 dc {vgate} ac 1
xcell cell_gate 0 storage_array_cell

.csparam omega = {2*3.141592653589793*frequency}
.csparam f_ac  = {frequency}

.control
ac lin 1 $&f_ac $&f_ac
let admittance = -i(vgate)
let cap = imag(admittance) / omega * 1e15
echo "cap_ff = $&cap"
let cell_admittance = -i(vcell)
let cell_cap = imag(cell_admittance) / omega * 1e15
echo "cell_cap_ff = $&cell_cap"
.endc
.end
