Embis whole converter, eight DC levels at 1 MS/s
.include ../spice/embis_adc.spice
.option num_threads=1
.param vcm=0.45
.param lsb={1.8/1024}
.param tclk=62.5n

* INPUT LEVELS
* Alternating sign, so each sample starts from the opposite extreme. The inner
* six sit at code centres a few LSB either side of the quarter, half and
* three-quarter transitions.
.param lev1=0.81
.param lev2=-0.81
.param lev3={260*lsb}
.param lev4={-259*lsb}
.param lev5={253*lsb}
.param lev6={-252*lsb}
.param lev7={4*lsb}
.param lev8={-3*lsb}

* Conversion k samples at the rising edge that starts its cycle 4, and the next
* level is applied 100 ns after that, well inside the hold phase.
.param tedge1=31.25n
.param tsamp0={tedge1+3*tclk}
.param tconv={16*tclk}
.param tmove={tsamp0+100n}

* SUPPLIES
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 20
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* DIFFERENTIAL INPUT, 1 kohm A SIDE
vinp_src inp_s 0 pwl(0 {vcm+lev1/2}
+ {tmove} {vcm+lev1/2} {tmove+1n} {vcm+lev2/2}
+ {tmove+tconv} {vcm+lev2/2} {tmove+tconv+1n} {vcm+lev3/2}
+ {tmove+2*tconv} {vcm+lev3/2} {tmove+2*tconv+1n} {vcm+lev4/2}
+ {tmove+3*tconv} {vcm+lev4/2} {tmove+3*tconv+1n} {vcm+lev5/2}
+ {tmove+4*tconv} {vcm+lev5/2} {tmove+4*tconv+1n} {vcm+lev6/2}
+ {tmove+5*tconv} {vcm+lev6/2} {tmove+5*tconv+1n} {vcm+lev7/2}
+ {tmove+6*tconv} {vcm+lev7/2} {tmove+6*tconv+1n} {vcm+lev8/2})
vinn_src inn_s 0 pwl(0 {vcm-lev1/2}
+ {tmove} {vcm-lev1/2} {tmove+1n} {vcm-lev2/2}
+ {tmove+tconv} {vcm-lev2/2} {tmove+tconv+1n} {vcm-lev3/2}
+ {tmove+2*tconv} {vcm-lev3/2} {tmove+2*tconv+1n} {vcm-lev4/2}
+ {tmove+3*tconv} {vcm-lev4/2} {tmove+3*tconv+1n} {vcm-lev5/2}
+ {tmove+4*tconv} {vcm-lev5/2} {tmove+4*tconv+1n} {vcm-lev6/2}
+ {tmove+5*tconv} {vcm-lev6/2} {tmove+5*tconv+1n} {vcm-lev7/2}
+ {tmove+6*tconv} {vcm-lev7/2} {tmove+6*tconv+1n} {vcm-lev8/2})
rinp inp_s vinp 1k
rinn inn_s vinn 1k

* CLOCK AND RESET, 50 ohm
vclk_src clk_s 0 pulse(0 {vdd} {tedge1-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vrst_src rstn_s 0 pwl(0 0 10n 0 11n {vdd})
rrst rstn_s rst_n 50

* SAR LOGIC IN ICARUS
abridge_in [clk rst_n comp] [d_clk d_rst_n d_comp] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asar [d_clk d_rst_n d_comp]
+ [d_samp d_rst d_drv d_comp_clk
+ d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0 d_valid] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=10p
abridge_ctl [d_samp d_rst d_drv d_comp_clk
+ d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0]
+ [samp rst drv comp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] bridge_ctl
.model bridge_ctl dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* CONVERTER
xadc vinp vinn samp rst drv comp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 comp vref vcm vdda vddd 0 embis_adc

* READOUT
* Outside the converter: the result register as a number, 1 V a code
abridge_out [d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0 d_valid]
+ [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 valid] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bdiff vdiff 0 v=v(vinp)-v(vinn)
bcode code 0 v=512*v(do9)+256*v(do8)+128*v(do7)+64*v(do6)+32*v(do5)
+ +16*v(do4)+8*v(do3)+4*v(do2)+2*v(do1)+v(do0)

* GATE WINDOWS
* High from 5 ns after samp falls until drv rises, after the edge's own coupling
* into the input has passed. Input current inside it is conduction of an input
* gate that should be off.
vwindow window 0 pulse(0 1 {tsamp0+tclk/2+5n} 0.1n 0.1n {tclk/2-5.2n} {tconv})
rwindow window 0 1k
bgatep gatep 0 v=v(window)*abs(v(inp_s)-v(vinp))
bgaten gaten 0 v=v(window)*abs(v(inn_s)-v(vinn))

* DIP WINDOWS
* From just before samp falls until the drivers take the plates, where only the
* floating network of top and the MSB plates moves.
vdipwin dipwin 0 pulse(0 1 {tsamp0+tclk/2-2n} 0.1n 0.1n {tclk/2+2.3n} {tconv})
rdipwin dipwin 0 1k
bdipp dipp 0 v=v(dipwin) > 0.5 ? min(min(min(min(min(v(xadc.xdacp.xarray.plate9), v(xadc.xdacp.xarray.plate8)), v(xadc.xdacp.xarray.plate7)), v(xadc.xdacp.xarray.plate6)), v(xadc.xdacp.xarray.plate5)), v(xadc.xdacp.xarray.platex)) : 1
bdipn dipn 0 v=v(dipwin) > 0.5 ? min(min(min(min(min(v(xadc.xdacn.xarray.plate9), v(xadc.xdacn.xarray.plate8)), v(xadc.xdacn.xarray.plate7)), v(xadc.xdacn.xarray.plate6)), v(xadc.xdacn.xarray.plate5)), v(xadc.xdacn.xarray.platex)) : 1
bdiptop diptop 0 v=v(dipwin) > 0.5 ? min(v(xadc.topp), v(xadc.topn)) : 1

* A 2 ns step limit lets the solver coast through the settled half cycles; the
* edges still get their own small steps.
.tran 2n {tsamp0+7*tconv+800n}
.save v(vdiff) v(code) v(valid) v(rst) i(vdda_src) i(vref_src) i(vcm_src)
.save i(vddd_src)
.save i(v.xadc.xcomp.vpreamp) i(v.xadc.xcomp.vstrongarm) i(v.xadc.xcomp.vsr_latch) i(v.xadc.vbias)
.save v(xadc.topp) v(xadc.topn) v(gatep) v(gaten) v(dipp) v(dipn) v(diptop)
.save v(xadc.xdacp.xarray.plate9) v(xadc.xdacp.xarray.plate8) v(xadc.xdacp.xarray.plate7) v(xadc.xdacp.xarray.plate6) v(xadc.xdacp.xarray.plate5) v(xadc.xdacp.xarray.platex)
.save v(xadc.xdacn.xarray.plate9) v(xadc.xdacn.xarray.plate8) v(xadc.xdacn.xarray.plate7) v(xadc.xdacn.xarray.plate6) v(xadc.xdacn.xarray.plate5) v(xadc.xdacn.xarray.platex)

* MEASUREMENTS
* Each level is read across the converter's own input pins at the instant rst falls
.meas tran vin1 find v(vdiff) when v(rst)={vdd/2} fall=1
.meas tran vin2 find v(vdiff) when v(rst)={vdd/2} fall=2
.meas tran vin3 find v(vdiff) when v(rst)={vdd/2} fall=3
.meas tran vin4 find v(vdiff) when v(rst)={vdd/2} fall=4
.meas tran vin5 find v(vdiff) when v(rst)={vdd/2} fall=5
.meas tran vin6 find v(vdiff) when v(rst)={vdd/2} fall=6
.meas tran vin7 find v(vdiff) when v(rst)={vdd/2} fall=7
.meas tran vin8 find v(vdiff) when v(rst)={vdd/2} fall=8
.meas tran code1 find v(code) when v(valid)=0.5 fall=1
.meas tran code2 find v(code) when v(valid)=0.5 fall=2
.meas tran code3 find v(code) when v(valid)=0.5 fall=3
.meas tran code4 find v(code) when v(valid)=0.5 fall=4
.meas tran code5 find v(code) when v(valid)=0.5 fall=5
.meas tran code6 find v(code) when v(valid)=0.5 fall=6
.meas tran code7 find v(code) when v(valid)=0.5 fall=7
.meas tran code8 find v(code) when v(valid)=0.5 fall=8

* Power over conversions 2 to 8, whole conversions from one cycle 0 to the next
.param power_from={tsamp0+tconv-4*tclk}
.param power_to={tsamp0+8*tconv-4*tclk}
.meas tran pvdda avg i(vdda_src) from={power_from} to={power_to}
.meas tran pvref avg i(vref_src) from={power_from} to={power_to}
.meas tran pvcm avg i(vcm_src) from={power_from} to={power_to}
.meas tran power_mw param='-1e3*(vdd*pvdda+vref*pvref+vcm*pvcm)'
.meas tran pvddd avg i(vddd_src) from={power_from} to={power_to}
.meas tran power_vddd_mw param='-1e3*vdd*pvddd'

* VDDA BY BLOCK
* Current of each block's supply ammeter, named isupply_CELL for adc_post.py,
* which splits the VDDA power by block. A vector missing from the run reads 0
* with to=0 instead of failing, and adc_post.py rejects that window.
.meas tran isupply_preamp avg i(v.xadc.xcomp.vpreamp) from={power_from} to={power_to}
.meas tran isupply_strongarm avg i(v.xadc.xcomp.vstrongarm) from={power_from} to={power_to}
.meas tran isupply_sr_latch avg i(v.xadc.xcomp.vsr_latch) from={power_from} to={power_to}
.meas tran isupply_bias avg i(v.xadc.vbias) from={power_from} to={power_to}
* Supply voltages for the split
.meas tran supply_vdd_v param='vdd'
.meas tran supply_vref_v param='vref'
.meas tran supply_vcm_v param='vcm'

* TOP PLATES AND MSB PLATES
* Extremes over whole conversions, from the first sampling instant to the end
.meas tran topp_min min v(xadc.topp) from={tsamp0}
.meas tran topp_max max v(xadc.topp) from={tsamp0}
.meas tran topn_min min v(xadc.topn) from={tsamp0}
.meas tran topn_max max v(xadc.topn) from={tsamp0}
.meas tran top_min_v param='min(topp_min, topn_min)'
.meas tran top_max_v param='max(topp_max, topn_max)'
.meas tran platep9_min min v(xadc.xdacp.xarray.plate9) from={tsamp0}
.meas tran platep8_min min v(xadc.xdacp.xarray.plate8) from={tsamp0}
.meas tran platep7_min min v(xadc.xdacp.xarray.plate7) from={tsamp0}
.meas tran platep6_min min v(xadc.xdacp.xarray.plate6) from={tsamp0}
.meas tran platep5_min min v(xadc.xdacp.xarray.plate5) from={tsamp0}
.meas tran platepx_min min v(xadc.xdacp.xarray.platex) from={tsamp0}
.meas tran platen9_min min v(xadc.xdacn.xarray.plate9) from={tsamp0}
.meas tran platen8_min min v(xadc.xdacn.xarray.plate8) from={tsamp0}
.meas tran platen7_min min v(xadc.xdacn.xarray.plate7) from={tsamp0}
.meas tran platen6_min min v(xadc.xdacn.xarray.plate6) from={tsamp0}
.meas tran platen5_min min v(xadc.xdacn.xarray.plate5) from={tsamp0}
.meas tran platenx_min min v(xadc.xdacn.xarray.platex) from={tsamp0}
.meas tran platep_min_v param='min(min(min(min(min(platep9_min, platep8_min), platep7_min), platep6_min), platep5_min), platepx_min)'
.meas tran platen_min_v param='min(min(min(min(min(platen9_min, platen8_min), platen7_min), platen6_min), platen5_min), platenx_min)'
.meas tran plate_min_v param='min(platep_min_v, platen_min_v)'
.meas tran dipp_min min v(dipp) from={tsamp0}
.meas tran dipn_min min v(dipn) from={tsamp0}
.meas tran plate_dip_v param='min(dipp_min, dipn_min)'
.meas tran top_dip_v min v(diptop) from={tsamp0}

* Charge through each 1 kohm input resistor inside the gate windows, fC
.meas tran gatep_vs integ v(gatep) from={tsamp0}
.meas tran gaten_vs integ v(gaten) from={tsamp0}
.meas tran gate_charge_fc param='1e12*max(gatep_vs, gaten_vs)'
.end
