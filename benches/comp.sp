Comparator resolve time from floating top plates, 0.9 mV after a large decision of the other sign
.param vcm=0.45
.param period=62.5n
.param half=31.25n
.param vsmall=0.45m
.param vlarge=0.45
.param scale=1
.param clkon=1

.include ../spice/comparator.spice
.include ../spice/bias.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* BIAS
xbias pbias vdda 0 bias

* TOP PLATES
* Each side is the array as the comparator sees it. One MIM of 29.435 um square
* has the capacitance of the 33 MSB-side units (1750.5 fF at tt) with the 0.5 %
* across each unit of the shielded extraction, top has its 37 fF of wiring from
* that extraction and about 54 fF through the bridge into the LSB sub-array,
* and a reset like the array's sets top to VCM. After the reset only the plate
* node is driven.
xcp topp platep sky130_fd_pr__cap_mim_m3_1 w=29.435 l=29.435
xcn topn platen sky130_fd_pr__cap_mim_m3_1 w=29.435 l=29.435
cwp topp platep 8.71f
cwn topn platen 8.71f
ctopp topp 0 91f
ctopn topn 0 91f
xrtp topp rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtn topn rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
vrst rst_src 0 pwl(0 {vdd} 40n {vdd} 41n 0)
rrst rst_src rst_in 50
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4

* PLATES
* Trials change at the start of every cycle after the reset: large negative,
* +0.9 mV, large positive, -0.9 mV. The plates move top through the divider
* Cs/(Cs + Cp) of the array and the comparator input, about 0.95 at tt, so the
* plate steps are multiplied by scale. The first run measures the divider and
* sets scale so that top sees exactly vsmall on each side.
vplatep platep_src 0 pwl(0 {vcm} {period} {vcm} {period+1n} {vcm-vlarge}
+ {2*period} {vcm-vlarge} {2*period+1n} {vcm+scale*vsmall} {3*period} {vcm+scale*vsmall}
+ {3*period+1n} {vcm+vlarge} {4*period} {vcm+vlarge} {4*period+1n} {vcm-scale*vsmall})
vplaten platen_src 0 pwl(0 {vcm} {period} {vcm} {period+1n} {vcm+vlarge}
+ {2*period} {vcm+vlarge} {2*period+1n} {vcm-scale*vsmall} {3*period} {vcm-scale*vsmall}
+ {3*period+1n} {vcm-vlarge} {4*period} {vcm-vlarge} {4*period+1n} {vcm+scale*vsmall})
rplatep platep_src platep 20
rplaten platen_src platen 20

* CLOCK
* comp_clk rises half a cycle after each trial edge, through the buffer of the logic.
vclk clksrc 0 pulse(0 {clkon*vdd} {half-0.5n} 1n 1n {half-1n} {period})
rclk clksrc clka 50
xclkbuf clka 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOGIC LOAD
xcomp topp topn clk q q_b pbias vdda 0 comparator
xloadq q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2
xloadqb q_b 0 0 vddd vddd qbbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk) v(q) v(vdda) v(topp) v(topn) v(xcomp.pp) v(xcomp.pn)
let fail = 1000
let ratio = 0
let quiet2 = fail
let quiet4 = fail
let gain2 = 0
let gain4 = 0
let cm = 0

* DIVIDER
* With the clock held low the StrongARM stays in reset and kicks nothing back.
* The small trials are read where their clock edges will be.
alterparam clkon = 0
reset
tran 50p 312.5n
let vd = v(topp) - v(topn)
meas tran vd2 find vd at=155.5n
let ratio = vd2/0.9m
destroy all
let scale = 1/ratio
if (ratio < 0.5) | (ratio > 1.05)
  let scale = 1
end
alterparam scale = $&scale

* UNDISTURBED TRIALS
reset
tran 50p 312.5n
let vd = v(topp) - v(topn)
meas tran read2 find vd at=155.5n
meas tran read4 find vd at=280.5n
let quiet2 = read2
let quiet4 = read4
destroy all

* SETTLED REFERENCE
* Small trials alone with the clock held low give the preamplifier's gain at the
* latch edge with nothing to recover from.
alterparam vlarge = 0
reset
tran 50p 312.5n
let vd = v(topp) - v(topn)
let vpre = v(xcomp.pp) - v(xcomp.pn)
meas tran ref_top2 find vd at=155.5n
meas tran ref_top4 find vd at=280.5n
meas tran ref_pre2 find vpre at=155.5n
meas tran ref_pre4 find vpre at=280.5n
let gain2 = ref_pre2/ref_top2
let gain4 = ref_pre4/ref_top4
let vcmout = (v(xcomp.pp) + v(xcomp.pn))/2
meas tran ref_cm find vcmout at=155.5n
let cm = ref_cm
destroy all

* DECISIONS
alterparam vlarge = 0.45
alterparam clkon = 1
reset
* A 20 ps step stops at a clock edge with a timestep-too-small error, so the step is 50 ps.
tran 50p 312.5n
let vh = v(vdda)[0]/2
let vd = v(topp) - v(topn)
meas tran busy2 find vd at=155.5n
meas tran busy4 find vd at=280.5n
let vpre = v(xcomp.pp) - v(xcomp.pn)
meas tran busy_pre2 find vpre at=155.5n
meas tran busy_pre4 find vpre at=280.5n

* Levels: low after the large negative trial, then right at the end of each small one
meas tran q1 find v(q) at=124n
meas tran q2 find v(q) at=186.5n
meas tran q3 find v(q) at=249n
meas tran q4 find v(q) at=311.5n

* Preamp outputs while the comparator is clocked
meas tran pp_min min v(xcomp.pp) from=62.5n
meas tran pn_min min v(xcomp.pn) from=62.5n
meas tran pp_max max v(xcomp.pp) from=62.5n
meas tran pn_max max v(xcomp.pn) from=62.5n

* Delays of the two small trials, taken only when every level is right
let rise = fail
let fall = fail
let resolve = fail
if (q1 < vh) & (q2 > vh) & (q3 > vh) & (q4 < vh)
  meas tran tclk2 when v(clk)=$&vh rise=3
  meas tran tclk4 when v(clk)=$&vh rise=5
  meas tran tq2 when v(q)=$&vh rise=1 from=125n
  meas tran tq4 when v(q)=$&vh fall=1 from=250n
  let rise = (tq2 - tclk2)*1e9
  let fall = (tq4 - tclk4)*1e9
  if (rise > 0) & (fall > 0)
    let resolve = max(rise, fall)
  else
    let rise = fail
    let fall = fail
  end
end

* Trial size seen on top, and what the earlier decisions left on it
let trial = min(abs(quiet2), abs(quiet4))*1e3
let residue = max(abs(busy2 - quiet2), abs(busy4 - quiet4))*1e3
* Recovery, input-referred: what the preamplifier shows at the latch edge after a
* large decision of the other sign, over its settled gain, less the top difference
let gain = min(gain2, gain4)
let recovery = fail
if gain > 1
  let recovery = max(abs(busy_pre2/gain2 - busy2), abs(busy_pre4/gain4 - busy4))*1e3
else
  let gain = 0
end
if (ratio < 0.5) | (ratio > 1.05)
  let trial = 0
  let residue = fail
  let resolve = fail
  let recovery = fail
end
let pre_min = min(pp_min, pn_min)
let pre_max = max(pp_max, pn_max)
echo "divider_ratio = $&ratio"
echo "top_trial_mv = $&trial"
echo "kick_residue_mv = $&residue"
echo "preamp_min_v = $&pre_min"
echo "preamp_max_v = $&pre_max"
echo "resolve_rise_ns = $&rise"
echo "resolve_fall_ns = $&fall"
echo "preamp_cm_v = $&cm"
echo "preamp_gain = $&gain"
echo "recovery_residual_mv = $&recovery"
echo "resolve_ns = $&resolve"
.endc
.end
