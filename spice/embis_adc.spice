* Embis converter core: two DAC sides, comparator, bias and the control buffers
.include dac_side.spice
.include comparator.spice
.include bias.spice

.subckt embis_adc vinp vinn samp rst drv comp_clk
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ comp vref vcm vdda vddd vss

* CONTROL BUFFERS
* samp, rst and drv each fan out to both sides, so they get the stronger cell
xbsamp samp vss vss vddd vddd samp_b sky130_fd_sc_hd__buf_4
xbrst rst vss vss vddd vddd rst_b sky130_fd_sc_hd__buf_4
xbdrv drv vss vss vddd vddd drv_b sky130_fd_sc_hd__buf_4
xbclk comp_clk vss vss vddd vddd clk_b sky130_fd_sc_hd__buf_2
xbp9 dp9 vss vss vddd vddd dpb9 sky130_fd_sc_hd__buf_2
xbp8 dp8 vss vss vddd vddd dpb8 sky130_fd_sc_hd__buf_2
xbp7 dp7 vss vss vddd vddd dpb7 sky130_fd_sc_hd__buf_2
xbp6 dp6 vss vss vddd vddd dpb6 sky130_fd_sc_hd__buf_2
xbp5 dp5 vss vss vddd vddd dpb5 sky130_fd_sc_hd__buf_2
xbp4 dp4 vss vss vddd vddd dpb4 sky130_fd_sc_hd__buf_2
xbp3 dp3 vss vss vddd vddd dpb3 sky130_fd_sc_hd__buf_2
xbp2 dp2 vss vss vddd vddd dpb2 sky130_fd_sc_hd__buf_2
xbp1 dp1 vss vss vddd vddd dpb1 sky130_fd_sc_hd__buf_2
xbp0 dp0 vss vss vddd vddd dpb0 sky130_fd_sc_hd__buf_2
xbn9 dn9 vss vss vddd vddd dnb9 sky130_fd_sc_hd__buf_2
xbn8 dn8 vss vss vddd vddd dnb8 sky130_fd_sc_hd__buf_2
xbn7 dn7 vss vss vddd vddd dnb7 sky130_fd_sc_hd__buf_2
xbn6 dn6 vss vss vddd vddd dnb6 sky130_fd_sc_hd__buf_2
xbn5 dn5 vss vss vddd vddd dnb5 sky130_fd_sc_hd__buf_2
xbn4 dn4 vss vss vddd vddd dnb4 sky130_fd_sc_hd__buf_2
xbn3 dn3 vss vss vddd vddd dnb3 sky130_fd_sc_hd__buf_2
xbn2 dn2 vss vss vddd vddd dnb2 sky130_fd_sc_hd__buf_2
xbn1 dn1 vss vss vddd vddd dnb1 sky130_fd_sc_hd__buf_2
xbn0 dn0 vss vss vddd vddd dnb0 sky130_fd_sc_hd__buf_2

* DAC
* P takes the trial code and N its complement, so the top plates stay near VCM
xdacp vinp topp midp dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1 dpb0
+ samp_b drv_b rst_b vref vcm vdda vss dac_side
xdacn vinn topn midn dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0
+ samp_b drv_b rst_b vref vcm vdda vss dac_side

* COMPARATOR
* A trial bit is kept when topp is below topn, so topn goes to the positive input
xbias pbias vdda_bias vss bias
vbias vdda vdda_bias 0   ; ammeter of the power by block
xcomp topn topp clk_b decision decision_b pbias vdda vss comparator
xbcomp decision vss vss vddd vddd comp sky130_fd_sc_hd__buf_2
.ends embis_adc
