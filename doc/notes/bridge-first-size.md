# First bridge sized from the schematic estimates

The bridge of the schematic (5.255 um x 4.945 um) was sized for CpL = 10 fF and
2 % across each unit. The extraction gave CpL = 17.8 fF and 2.2 %, so the drawn
Cb was 0.7 fF below its target and every rollover stepped by about +0.37 LSB
(bridge bench and dac bench at tt, extracted). The 40 mismatch runs at tt gave
36 within 0.5 LSB, under the 38 that the specification asks for.

Fix: the bridge was resized once from the extraction, centred between ss_cold
and ff_hot (`make bridge`), to 5.230 um x 5.035 um. doc/bridge.md has the
figures before and after.
