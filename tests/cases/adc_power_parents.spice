* Parents of the power split: each cell of the split takes vdda through its own ammeter
.subckt comparator inp inn clk q q_b pbias vdda vss
xpre inp inn pp pn pbias vdda_preamp vss preamp
xsa pp pn clk sp sn vdda_strongarm vss strongarm
xsr sp sn q q_b vdda_sr_latch vss sr_latch
vpreamp vdda vdda_preamp 0
vstrongarm vdda vdda_strongarm 0
vsr_latch vdda vdda_sr_latch 0
cwire_pp pp vss 5f
.ends comparator

.subckt embis_adc topp topn clk comp vdda vddd vss
xbias pbias vdda_bias vss bias
vbias vdda vdda_bias 0
xcomp topn topp clk decision decision_b pbias vdda vss comparator
.ends embis_adc
