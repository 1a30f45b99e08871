* sar_ctrl through d_cosim and Icarus, two conversions with comp held high

* Run from the project root after make rtl.
.model sar d_cosim simulation="ivlng" sim_args=["build/sar_ctrl.vvp"] delay=10p
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_clock adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_volts dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=200p t_fall=200p)

* SOURCES
vclk clk_src 0 pulse(0 1.8 31.25n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 100n 0 101n 1.8)
vcomp comp 0 1.8

* LOGIC
aclk [clk] [clk_d] to_clock
ain [rst_n comp] [rst_n_d comp_d] to_logic
asar [clk_d rst_n_d comp_d] [samp_d rst_d drv_d comp_clk_d
+ dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ valid_d] sar
aout [samp_d rst_d drv_d comp_clk_d dp9_d dp0_d dn9_d dn0_d dout9_d dout0_d valid_d]
+ [samp rst drv comp_clk dp9 dp0 dn9 dn0 dout9 dout0 valid] to_volts

.options num_threads=1

.control
save clk samp rst drv comp_clk dp9 dp0 dn9 dn0 dout9 dout0 valid
tran 0.1n 2.2u

* RESET
meas tran samp_reset find v(samp) at=50n
meas tran rst_reset find v(rst) at=50n
meas tran drv_reset find v(drv) at=50n
meas tran valid_reset find v(valid) at=50n

* FIRST CONVERSION
meas tran rst_fall when v(rst)=0.9 fall=1
meas tran samp_fall when v(samp)=0.9 fall=1
meas tran drv_rise when v(drv)=0.9 rise=1
meas tran dp9_rise when v(dp9)=0.9 rise=1
meas tran dn0_rise when v(dn0)=0.9 rise=1
meas tran comp_clk_first_half max v(comp_clk) from=410n to=435n
meas tran comp_clk_rise_1 when v(comp_clk)=0.9 rise=1
meas tran comp_clk_fall_1 when v(comp_clk)=0.9 fall=1
meas tran comp_clk_rise_10 when v(comp_clk)=0.9 rise=10
meas tran comp_clk_fall_10 when v(comp_clk)=0.9 fall=10
meas tran dp0_rise when v(dp0)=0.9 rise=1
meas tran dn0_fall when v(dn0)=0.9 fall=1
meas tran drv_fall when v(drv)=0.9 fall=1
meas tran dp9_fall when v(dp9)=0.9 fall=1
meas tran valid_rise when v(valid)=0.9 rise=1
meas tran valid_fall when v(valid)=0.9 fall=1
meas tran dout9_rise when v(dout9)=0.9 rise=1
meas tran dout0_rise when v(dout0)=0.9 rise=1
meas tran samp_rise when v(samp)=0.9 rise=2
meas tran rst_rise when v(rst)=0.9 rise=2

* SECOND CONVERSION
meas tran rst_fall_2 when v(rst)=0.9 fall=2
meas tran samp_fall_2 when v(samp)=0.9 fall=2
meas tran drv_rise_2 when v(drv)=0.9 rise=2
meas tran comp_clk_rise_11 when v(comp_clk)=0.9 rise=11
meas tran comp_clk_count_20 when v(comp_clk)=0.9 rise=20
meas tran valid_rise_2 when v(valid)=0.9 rise=2
meas tran dout9_end find v(dout9) at=2.15u
meas tran dout0_end find v(dout0) at=2.15u
.endc

.end
