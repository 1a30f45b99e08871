Comparator input-referred offset by bisection on the differential input
.param vcm=0.45
.param vdiff=0

.include ../spice/comparator.spice
.include ../spice/bias.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* BIAS
xbias pbias vdda 0 bias

* INPUTS
* Top plates as 1.8 pF fed from 1 kohm, held at vcm +/- vdiff/2 from the operating point on.
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}
rsrcp srcp inp 1k
rsrcn srcn inn 1k
ctopp inp 0 1.8p   ; top plate model
ctopn inn 0 1.8p   ; top plate model

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 5n 1n 1n 30n 62.5n)
rclk clksrc clka 50
xclkbuf clka 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOGIC LOAD
xcomp inp inn clk q q_b pbias vdda 0 comparator
xloadq q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2
xloadqb q_b 0 0 vddd vddd qbbuf sky130_fd_sc_hd__buf_2

* The offset is the input difference v(inp) - v(inn) at which q changes. Each trial is a fresh
* operating point and one decision, read 20 ns after the clock edge. Ten halvings of +/-40 mV
* give 0.08 mV. A trip point outside that range prints 1000.
.control
set num_threads=1
save v(q) v(vdda)
let lo = -40e-3
let hi = 40e-3
let fail = 0

alterparam vdiff = $&lo
reset
tran 50p 27n
let vh = v(vdda)[0]/2
meas tran qlo find v(q) at=26.5n
if qlo > vh
  let fail = 1
end
destroy all

alterparam vdiff = $&hi
reset
tran 50p 27n
let vh = v(vdda)[0]/2
meas tran qhi find v(q) at=26.5n
if qhi < vh
  let fail = 1
end
destroy all

let step = 0
while (step < 10) & (fail = 0)
  let mid = (lo + hi)/2
  alterparam vdiff = $&mid
  reset
  tran 50p 27n
  let vh = v(vdda)[0]/2
  meas tran qmid find v(q) at=26.5n
  if qmid > vh
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

let offset = (lo + hi)/2*1e3
if fail = 1
  let offset = 1000
end
echo "offset_mv = $&offset"
.endc
.end
