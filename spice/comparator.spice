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
* The nets between the drawn leaves, as met3 at 0.086 fF/um (area and fringe of a
* 0.3 um strip in the nominal extraction style): about 10 um from the spine of
* each DAC side to the preamplifier's input edge, and about 5 um from the
* preamplifier's outputs to the StrongARM's input bars with the latch turned to
* face them. The StrongARM outputs land on the SR latch inputs directly.
cwire_inp inp vss 1f
cwire_inn inn vss 1f
cwire_pp pp vss 0.5f
cwire_pn pn vss 0.5f

.ends comparator
