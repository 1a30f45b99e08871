* Input gate of the 16-unit group into its plate load
.include ../spice/dac_side.spice

.param vcm=0.45
.option num_threads=1

* SUPPLIES
vdda vdda 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* GATE UNDER TEST
* The plate is held 1 mV below vin, so the current gives the on-resistance.
vin vin 0 0.45
vsamp samp 0 {vdd}
vsampb sampb 0 0
vpgoff pgoff 0 {vdd}
vdrv drv 0 0
efollow follow 0 vin 0 1
vdrop follow plate 1m
xgate vin plate samp sampb pgoff 0 vref 0 bpswitch units=16

* SAMPLED ARRAY
* A cdac in its sampling state gives the capacitance that the source charges.
vac ain_src 0 dc 0.45 ac 1
vrst rst 0 {vdd}
vd9 d9 0 0
xdac ain_src top mid d9 d9 d9 d9 d9 d9 d9 d9 d9 d9 samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier
cin top 0 20f

* UNIT
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tau = R(v)*(16*C0 + 59.2 fF) + 1 kohm*Cin, worst over v = 0 V to 0.9 V. R(v) is
* the gate's on-resistance, C0 the corner's unit, 59.2 fF the wiring of plate9
* in the extracted array (all its parasitics, 18.6 fF of them to top) and Cin the
* whole sampled array seen from vin with top at VCM.
.control
save vdrop#branch vac#branch vunit#branch
dc vin 0 0.9 0.01
let r = 1m/abs(i(vdrop))
ac lin 1 100k 100k
let cin = abs(imag(i(vac)))/(2*pi*100k)
let c0 = abs(imag(i(vunit)))/(2*pi*100k)
let cplate = 16*c0 + 59.2f
let tau = dc1.r*cplate + 1k*cin
let taumax = vecmax(tau)*1e9
let rmax = vecmax(dc1.r)*1e-3
let cin_pf = cin*1e12
let c0_ff = c0*1e15
echo "tau_ns = $&taumax"
echo "tg_rmax_kohm = $&rmax"
echo "sampled_pf = $&cin_pf"
echo "unit_ff = $&c0_ff"
.endc

.end
