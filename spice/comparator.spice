.include preamp.spice
.include strongarm.spice
.include sr_latch.spice

.subckt comparator inp inn clk q q_b pbias vdda vss

xpre inp inn pp pn pbias vdda_preamp vss preamp
xsa pp pn clk sp sn vdda_strongarm vss strongarm
xsr sp sn q q_b vdda_sr_latch vss sr_latch

* SUPPLY AMMETERS
* 0 V sources that the adc bench averages for its power by block, since the
* extracted cells keep no device names to probe
vpreamp vdda vdda_preamp 0
vstrongarm vdda vdda_strongarm 0
vsr_latch vdda vdda_sr_latch 0

* WIRE LOAD ESTIMATES
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_pp pp vss 5f
cwire_pn pn vss 5f

.ends comparator
