Comparator input-referred offset from floating top plates, by bisection on the plate step
.param vcm=0.45
.param vplate=0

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
* As in the comp bench: one MIM with the capacitance of the 33 MSB-side units and
* the parasitic across them, top wiring and bridge load from the shielded
* extraction, and a reset like the array's.
xcp topp platep sky130_fd_pr__cap_mim_m3_1 w=29.435 l=29.435
xcn topn platen sky130_fd_pr__cap_mim_m3_1 w=29.435 l=29.435
cwp topp platep 8.71f
cwn topn platen 8.71f
ctopp topp 0 91f
ctopn topn 0 91f
xrtp topp rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtn topn rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET, PLATE STEP AND CLOCK
* rst falls at 3 ns, the plates move by +/-vplate/2 at 5 ns and the clock rises
* at 10 ns, so each trial is one decision from freshly reset top plates.
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 4n 0)
rrst rst_src rst_in 50
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
vplatep platep_src 0 pwl(0 {vcm} 5n {vcm} 6n {vcm+vplate/2})
vplaten platen_src 0 pwl(0 {vcm} 5n {vcm} 6n {vcm-vplate/2})
rplatep platep_src platep 20
rplaten platen_src platen 20
vclk clksrc 0 pulse(0 {vdd} 9.5n 1n 1n 30n 62.5n)
rclk clksrc clka 50
xclkbuf clka 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOGIC LOAD
xcomp topp topn clk q q_b pbias vdda 0 comparator
xloadq q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2
xloadqb q_b 0 0 vddd vddd qbbuf sky130_fd_sc_hd__buf_2

* The offset is the top difference v(topp) - v(topn) at which q changes, read on
* top just before the clock edge in the two runs that bracket it. Ten halvings of
* +/-48 mV on the plates give about 0.08 mV on top. A trip point outside that
* range prints 1000.
.control
set num_threads=1
save v(q) v(vdda) v(topp) v(topn)
let lo = -48e-3
let hi = 48e-3
let fail = 0
let toplo = 0
let tophi = 0

alterparam vplate = $&lo
reset
tran 50p 31n
let vh = v(vdda)[0]/2
let vd = v(topp) - v(topn)
meas tran qlo find v(q) at=30.5n
meas tran vdread find vd at=9.5n
let toplo = vdread
if qlo > vh
  let fail = 1
end
destroy all

alterparam vplate = $&hi
reset
tran 50p 31n
let vh = v(vdda)[0]/2
let vd = v(topp) - v(topn)
meas tran qhi find v(q) at=30.5n
meas tran vdread find vd at=9.5n
let tophi = vdread
if qhi < vh
  let fail = 1
end
destroy all

let step = 0
while (step < 10) & (fail = 0)
  let mid = (lo + hi)/2
  alterparam vplate = $&mid
  reset
  tran 50p 31n
  let vh = v(vdda)[0]/2
  let vd = v(topp) - v(topn)
  meas tran qmid find v(q) at=30.5n
  meas tran vdread find vd at=9.5n
  if qmid > vh
    let hi = mid
    let tophi = vdread
  else
    let lo = mid
    let toplo = vdread
  end
  destroy all
  let step = step + 1
end

let offset = (toplo + tophi)/2*1e3
let ratio = (tophi - toplo)/(hi - lo)
if fail = 1
  let offset = 1000
end
let offset_abs = abs(offset)
echo "divider_ratio = $&ratio"
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
