* DAC settling on the first trial and on the bit-8 trial after a rejected MSB
.include ../spice/dac_side.spice

.param vcm=0.45
.option num_threads=1 method=gear
* Start of the bit-8 trial. The second run holds the first trial to settle.
.param second=375n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* INPUTS
* Zero differential input
vinp vinp_src 0 {vcm}
rinp vinp_src vinp 1k
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 1k

* TIMING
* 16 MHz clock. rst falls at 250 ns, samp at 281.25 ns, and drv rises with the
* first trial (P 1000000000, N 0111111111) at 312.5 ns. The MSB is rejected at
* 375 ns, which sets the bit-8 trial (P 0100000000, N 1011111111). Each trial is
* judged at the comp_clk edge half a cycle after its own edge.
vrst rst_src 0 pwl(0 {vdd} 250n {vdd} 251n 0)
rrst rst_src rst_in 50
vsamp samp_src 0 pwl(0 {vdd} 281.25n {vdd} 282.25n 0)
rsamp samp_src samp_in 50
vdrv drv_src 0 pwl(0 0 312.5n 0 313.5n {vdd})
rdrv drv_src drv_in 50
vmsb msb_src 0 pwl(0 0 312.5n 0 313.5n {vdd} {second} {vdd} {second+1n} 0)
rmsb msb_src msb 50
vmsbn msbn_src 0 pwl(0 0 {second} 0 {second+1n} {vdd})
rmsbn msbn_src msbn 50
vb8 b8_src 0 pwl(0 0 {second} 0 {second+1n} {vdd})
rb8 b8_src b8 50
vb8n b8n_src 0 pwl(0 0 312.5n 0 313.5n {vdd} {second} {vdd} {second+1n} 0)
rb8n b8n_src b8n 50
vlow low_src 0 0
rlow low_src low 50
vlown lown_src 0 pwl(0 0 312.5n 0 313.5n {vdd})
rlown lown_src lown 50

* CONTROL BUFFERS
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
xbsamp samp_in 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbdrv drv_in 0 0 vddd vddd drv sky130_fd_sc_hd__buf_4
xbp9 msb 0 0 vddd vddd dp9 sky130_fd_sc_hd__buf_2
xbp8 b8 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
xbp7 low 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
xbp6 low 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
xbp5 low 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
xbp4 low 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
xbp3 low 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
xbp2 low 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
xbp1 low 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
xbp0 low 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
xbn9 msbn 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
xbn8 b8n 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbn7 lown 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbn6 lown 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbn5 lown 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbn4 lown 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbn3 lown 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbn2 lown 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbn1 lown 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbn0 lown 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* DAC
xdacp vinp topp midp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 samp drv rst vref vcm vdda 0 dac_side
xdacn vinn topn midn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier on each top plate
cinp topp 0 20f
cinn topn 0 20f

* The first run reads each trial at its comp_clk edge and the bit-8 trial after
* 300 ns. The second run keeps the first trial for 700 ns to give its settled
* value. The LSB at the top plates is the settled difference of the two trials
* over the 256 codes between them.
.control
save topp topn
tran 0.2n 700n 0 2n
let vd = v(topp) - v(topn)
meas tran first_edge find vd at=343.75n
meas tran second_edge find vd at=406.25n
meas tran second_settled find vd at=675n
alterparam second=2u
reset
tran 0.2n 700n 0 2n
let vd = v(topp) - v(topn)
meas tran first_settled find vd at=675n
let lsb = (tran2.first_settled - tran1.second_settled)/256
let first_error = abs(tran1.first_edge - tran2.first_settled)/lsb
let second_error = abs(tran1.second_edge - tran1.second_settled)/lsb
let error = (first_error + second_error + abs(first_error - second_error))/2
let lsb_mv = lsb*1e3
echo "error_lsb = $&error"
echo "first_error_lsb = $&first_error"
echo "bit8_error_lsb = $&second_error"
echo "top_lsb_mv = $&lsb_mv"
.endc

.end
