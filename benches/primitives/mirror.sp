mirror: copy error and output resistance of mirror_ncas_common
* ----------------------------------------------------------------------------
* mirror.sp    cascoded mirror copy error and output resistance
* ----------------------------------------------------------------------------

* The output current moves by parts in 10^4 over the sweep, which the
* default tolerances would bury, so they are set far tighter.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

* vcasc sits 50 mV under the cell's 1.45 V, so the output cascode stays
* saturated down to 0.8 V at ff_hot.
.param iinput = 20u
.param vcasc  = 1.40
.csparam iref = {iinput}

* input side, common gate on casc1
vsup  vdd    0      {vdd}
iin   vdd    casc1  {iinput}
vcs   vcasc  0      {vcasc}

* output held by the sweep source
vout  casc2  0      1.2

xdut casc1 casc2 drain1 drain2 casc1 vcasc 0 mirror_ncas_common

.control
dc vout 0.8 1.6 0.4
let iout = -i(vout)
let copy = 100 * (iout[1] / iref - 1)
let rout = (v(casc2)[2] - v(casc2)[0]) / (iout[2] - iout[0]) / 1e6
echo "copy_error_pct = $&copy"
echo "rout_mohm = $&rout"
.endc
.end
