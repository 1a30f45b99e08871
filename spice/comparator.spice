.include preamp.spice
.include strongarm.spice
.include sr_latch.spice

.subckt comparator inp inn clk q q_b pbias vdda vss

xpre inp inn pp pn pbias vdda vss preamp
xsa pp pn clk sp sn vdda vss strongarm
xsr sp sn q q_b vdda vss sr_latch

* WIRE LOAD ESTIMATES
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_pp pp vss 5f
cwire_pn pn vss 5f

.ends comparator
