Bias start-up from a 1 us supply ramp
.param vcm=0.45

.include ../spice/preamp.spice
.include ../spice/bias.spice

* SUPPLIES
* VDDA ramps from zero, so the operating point is the all-off state the start-up must leave.
vdda vdda 0 pwl(0 0 1u {vdd})
vcmsrc vcmraw 0 {vcm}
rcm vcmraw vcm 200

* BIAS AND ITS LOAD
* The preamp is the mirror load. Its supply current is the tail current.
vbiasi vdda vdda_bias 0
xbias pbias vdda_bias 0 bias
vtail vdda vdda_pre 0
xpre vcm vcm outp outn pbias vdda_pre 0 preamp

.control
set num_threads=1
save i(vtail) i(vbiasi) v(xbias.sense)
tran 10n 10u 0 10n
let itail = i(vtail)
meas tran ifinal avg i(vtail) from=9u to=10u

* Start-up branch once running: its inverter output must sit near ground, or the
* pull-down keeps injecting into pbias and the tail follows it
meas tran ibias avg i(vbiasi) from=9u to=10u
meas tran vsense avg v(xbias.sense) from=9u to=10u

* Last time outside 2% of the final value, counted from the end of the ramp
let outside = abs(itail - ifinal) gt 0.02*abs(ifinal)
let tlast = vecmax(time*outside)
let startup = (tlast - 1u)*1e6
if startup < 0
  let startup = 0
end

* A bias that stays off, or ends far from its expected current, fails
let itail_ua = ifinal*1e6
let ibias_ua = ibias*1e6
if (itail_ua < 5) | (itail_ua > 50) | (tlast > 9u)
  let startup = 1000
end
echo "tail_current_ua = $&itail_ua"
echo "bias_supply_ua = $&ibias_ua"
echo "startup_sense_v = $&vsense"
echo "startup_us = $&startup"
.endc
.end
