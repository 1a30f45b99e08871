* Top and mid reset after the extremes a conversion leaves
.include ../spice/dac_side.spice

.param vcm=0.45
.option num_threads=1 method=gear

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* INPUTS
* Both sides sample VCM first. For the second sample the inputs jump to the
* opposite ends of the range, as after a full-scale step.
vinp vinp_src 0 pwl(0 {vcm} 562.5n {vcm} 563.5n 0)
rinp vinp_src vinp 1k
vinn vinn_src 0 pwl(0 {vcm} 562.5n {vcm} 563.5n {vref})
rinn vinn_src vinn 1k

* TIMING
* 16 MHz clock. Reset and sample for four cycles, rst falls at 250 ns, samp half
* a cycle later, drv is high from 312.5 ns to 500 ns with P on 1023 and N on 0,
* which leaves top P near VREF with mid P near VREF and top N near ground.
* One cycle later the next reset starts, and the sampling instant is taken where
* rst begins to fall again at 812.5 ns, ahead of its own charge injection.
vrst rst_src 0 pwl(0 {vdd} 250n {vdd} 251n 0 562.5n 0 563.5n {vdd} 812.5n {vdd} 813.5n 0)
rrst rst_src rst_in 50
vsamp samp_src 0 pwl(0 {vdd} 281.25n {vdd} 282.25n 0 562.5n 0 563.5n {vdd} 843.75n {vdd} 844.75n 0)
rsamp samp_src samp_in 50
vdrv drv_src 0 pwl(0 0 312.5n 0 313.5n {vdd} 500n {vdd} 501n 0)
rdrv drv_src drv_in 50
vone one_src 0 {vdd}
rone one_src one 50
vzero zero_src 0 0
rzero zero_src zero 50

* CONTROL BUFFERS
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
xbsamp samp_in 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbdrv drv_in 0 0 vddd vddd drv sky130_fd_sc_hd__buf_4
xbp one 0 0 vddd vddd dp sky130_fd_sc_hd__buf_2
xbn zero 0 0 vddd vddd dn sky130_fd_sc_hd__buf_2

* DAC
xdacp vinp topp midp dp dp dp dp dp dp dp dp dp dp samp drv rst vref vcm vdda 0 dac_side
xdacn vinn topn midn dn dn dn dn dn dn dn dn dn dn samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier on each top plate
cinp topp 0 20f
cinn topn 0 20f

.save v(topp) v(topn) v(midp) v(midn) v(rst)
.tran 0.5n 830n 0 5n
.meas tran topp_far find v(topp) at=499n
.meas tran topn_far find v(topn) at=499n
.meas tran midp_far find v(midp) at=499n
.meas tran topp_end find v(topp) at=812.5n
.meas tran topn_end find v(topn) at=812.5n
.meas tran midp_end find v(midp) at=812.5n
.meas tran midn_end find v(midn) at=812.5n
.meas tran top_error_mv param='1e3*max(abs(topp_end - vcm), abs(topn_end - vcm))'
.meas tran mid_error_mv param='1e3*max(abs(midp_end), abs(midn_end))'

.end
