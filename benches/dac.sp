* Differential DAC at the rollover codes, each after a reset
.include ../spice/dac_side.spice

.param vcm=0.45
* Gear integration, because trapezoidal integration rings on the floating top
* plates and leaves tens of uV on a code. The tolerance is signoff's.
.option num_threads=1 method=gear

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* INPUTS
* samp stays low, so the inputs only load the gates.
vinp vinp_src 0 {vcm}
rinp vinp_src vinp 1k
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 1k

* TIMING, 200 ns A CODE
* drv stays high, so the drivers hold every plate. The reset is taken with P on
* 512 and N on 480 (the MSB half of the first trial, LSB plates at ground), which
* keeps top and mid near their conversion range. rst is high until 100 ns, the code is
* applied at 102 ns and the top plates are read at 196 ns.
vrst rst_src 0 pulse(0 {vdd} 0n 1n 1n 99n 200n)
rrst rst_src rst_in 50
* Time marks only: the breakpoints of this source make the solver take short
* steps before rst falls, so the charge held on top is solved to about 1 uV.
* With long steps through the reset the held value wanders by tens of uV.
vmark mark 0 pulse(0 1 90n 5n 5n 1n 200n)
rmark mark 0 1k
vsamp samp_src 0 0
rsamp samp_src samp_in 50
vdrv drv_src 0 pwl(0 0 1n {vdd})
rdrv drv_src drv_in 50

* CODES
* The code table and its sources are written by benches/dac_codes.py. P takes
* each code and N its complement.
.include dac_codes.inc

* CONTROL BUFFERS
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
xbsamp samp_in 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbdrv drv_in 0 0 vddd vddd drv sky130_fd_sc_hd__buf_4
xbp9 p9_in 0 0 vddd vddd dp9 sky130_fd_sc_hd__buf_2
xbp8 p8_in 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
xbp7 p7_in 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
xbp6 p6_in 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
xbp5 p5_in 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
xbp4 plsb_in 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
xbp3 plsb_in 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
xbp2 plsb_in 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
xbp1 plsb_in 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
xbp0 plsb_in 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
xbn9 n9_in 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
xbn8 n8_in 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbn7 n7_in 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbn6 n6_in 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbn5 n5_in 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbn4 nlsb_in 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbn3 nlsb_in 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbn2 nlsb_in 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbn1 nlsb_in 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbn0 nlsb_in 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* DAC
xdacp vinp topp midp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 samp drv rst vref vcm vdda 0 dac_side
xdacn vinn topn midn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier on each top plate
cinp topp 0 20f
cinn topn 0 20f

.control
save topp topn
tran 1n 12800n 0 20n
echo code topp_uv topn_uv > dac_codes.txt
compose codes values 0 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 256 287 288 319 320 351 352 383 384 415 416 447 448 479 480 511 512 543 544 575 576 607 608 639 640 671 672 703 704 735 736 767 768 799 800 831 832 863 864 895 896 927 928 959 960 991 992 1023
let k = 0
while k < 64
  let at = 196n + k*200n
  let vp = 1e9
  let vn = 1e9
  meas tran vp find v(topp) at=$&at > dac_meas.txt
  meas tran vn find v(topn) at=$&at > dac_meas.txt
  let vp = vp*1e6
  let vn = vn*1e6
  let code = codes[k]
  echo "$&code $&vp $&vn" >> dac_codes.txt
  let k = k + 1
end
.endc

.end
