Comparator resolve time, 0.9 mV after a large decision of the other sign
.param vcm=0.45
.param period=62.5n
.param half=31.25n
.param vsmall=0.45m
.param vlarge=0.45

.include ../spice/comparator.spice
.include ../spice/bias.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* BIAS
xbias pbias vdda 0 bias

* INPUTS
* Each top plate is modelled as 1.8 pF fed from a 1 kohm source. Trials change at the start
* of every cycle: large negative, +0.9 mV, large positive, -0.9 mV.
vinp srcp 0 pwl(0 {vcm-vlarge} {period} {vcm-vlarge} {period+1n} {vcm+vsmall} {2*period} {vcm+vsmall}
+ {2*period+1n} {vcm+vlarge} {3*period} {vcm+vlarge} {3*period+1n} {vcm-vsmall})
vinn srcn 0 pwl(0 {vcm+vlarge} {period} {vcm+vlarge} {period+1n} {vcm-vsmall} {2*period} {vcm-vsmall}
+ {2*period+1n} {vcm-vlarge} {3*period} {vcm-vlarge} {3*period+1n} {vcm+vsmall})
rsrcp srcp inp 1k
rsrcn srcn inn 1k
ctopp inp 0 1.8p   ; top plate model
ctopn inn 0 1.8p   ; top plate model

* CLOCK
* comp_clk rises half a cycle after each trial edge, through the buffer of the logic.
vclk clksrc 0 pulse(0 {vdd} {half-0.5n} 1n 1n {half-1n} {period})
rclk clksrc clka 50
xclkbuf clka 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOGIC LOAD
xcomp inp inn clk q q_b pbias vdda 0 comparator
xloadq q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2
xloadqb q_b 0 0 vddd vddd qbbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk) v(q) v(vdda)

* A 20 ps step stops at the second clock edge with a timestep-too-small error, so the step is 50 ps.
tran 50p 250n
let vh = v(vdda)[0]/2

* Levels: low after the large negative trial, then right at the end of each small one
meas tran q0 find v(q) at=61.5n
meas tran q1 find v(q) at=124n
meas tran q2 find v(q) at=186.5n
meas tran q3 find v(q) at=249n

* Delays of the two small trials, taken only when every level is right
let fail = 1000
let rise = fail
let fall = fail
let resolve = fail
if (q0 < vh) & (q1 > vh) & (q2 > vh) & (q3 < vh)
  meas tran tclk1 when v(clk)=$&vh rise=2
  meas tran tclk3 when v(clk)=$&vh rise=4
  meas tran tq1 when v(q)=$&vh rise=1 from=62.5n
  meas tran tq3 when v(q)=$&vh fall=1 from=187.5n
  let rise = (tq1 - tclk1)*1e9
  let fall = (tq3 - tclk3)*1e9
  if (rise > 0) & (fall > 0)
    let resolve = max(rise, fall)
  else
    let rise = fail
    let fall = fail
  end
end
echo "resolve_rise_ns = $&rise"
echo "resolve_fall_ns = $&fall"
echo "resolve_ns = $&resolve"
.endc
.end
