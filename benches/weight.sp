* Weight of d5 at top against the LSB sub-array with its termination
.include ../spice/dac_side.spice

.param vcm=0.45
.option num_threads=1

* BIT UNDER TEST
.param on5=0 on4=0 on3=0 on2=0 on1=0 on0=0

* SUPPLIES
* The AC source sits on VREF. It moves the plates whose bit is 1, and it also
* reaches top through the top-to-vref wiring and the driver wells, so a run
* with every bit low is subtracted from each weight.
vdda vdda 0 {vdd}
vrefsrc vref_src 0 dc {vref} ac 1
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200
vinsrc vin_src 0 {vcm}
rin vin_src vin 1k

* CONTROLS
* Held for the whole run, after the reset and with the drivers on
vrst rst 0 0
vsamp samp 0 0
vdrv drv 0 {vdd}
vd9 d9 0 0
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 {on5*vdd}
vd4 d4 0 {on4*vdd}
vd3 d3 0 {on3*vdd}
vd2 d2 0 {on2*vdd}
vd1 d1 0 {on1*vdd}
vd0 d0 0 {on0*vdd}

* DAC
xdac vin top mid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier
cin top 0 20f

* The termination plate is tied to vss inside cdac, so it cannot be driven on
* its own. It is the same unit with the same parallel parasitic as d0, so its
* weight is taken as that of d0.
.control
save top

* EVERY BIT LOW
ac lin 1 1meg 1meg
let empty = v(top)

* WEIGHTS
alterparam on5=1
reset
ac lin 1 1meg 1meg
let w5 = mag(v(top) - ac1.empty)
alterparam on5=0
alterparam on4=1
alterparam on3=1
alterparam on2=1
alterparam on1=1
alterparam on0=1
reset
ac lin 1 1meg 1meg
let wlsb = mag(v(top) - ac1.empty)
alterparam on4=0
alterparam on3=0
alterparam on2=0
alterparam on1=0
reset
ac lin 1 1meg 1meg
let w0 = mag(v(top) - ac1.empty)

let lsb = ac2.w5/32
let error = abs(ac2.w5 - ac3.wlsb - w0)/lsb
let werr = ac2.w5/(ac3.wlsb + w0) - 1
let through = mag(ac1.empty)/lsb
echo "d5_error_lsb = $&error"
echo "d5_relative_error = $&werr"
echo "vref_through_lsb = $&through"
.endc

.end
