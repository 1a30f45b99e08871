# Top plates below -0.3 V on the bit-8 trial

With rst raised before samp, the lowest top voltage in the adc run no longer
comes from cycle 15 but from the bit-8 trial after a rejected MSB with a
full-scale input (conversion 2, -0.81 V). topn reaches -0.316 V at tt,
-0.368 V at ss_cold and -0.284 V at ff_hot, about 1.7 ns after the trial edge
(adc bench, schematic), against the top_low row of -0.3 V.

Cause: at that input topn already sits near 0 V after the first trial. On the
bit-8 trial the 8-unit plate falls through its NMOS while the 16-unit plate
rises through the slower LVT PMOS in its VREF well, so top first follows the
falling plate below ground before the rising one lifts it again.

Below ground the top reset becomes a reverse-mode NMOS with its gate at 0 V.
Its current with top held at -0.3 V is 1.8 nA at tt, 0.012 nA at ss_cold and
26 nA at ff_hot, and at -0.4 V it is 45 nA, 1.4 nA and 283 nA (a .dc of the
reset device alone, kit models). With the gate at -1 V the drain junction
alone passes 0.01 nA at tt and 1 nA at ff_hot at -0.3 V. The excursions last
about a nanosecond, so the charge they take is far below one LSB (3.2 fC on
one side), and every code of the run is the ideal one.

Fix: the decoders now sit outside the drawn array (spice/bpdecode.spice), and
the PMOS stack that raises the pull-down gate is 0.42 um wide and 1 um long
instead of 0.84 um by 0.5 um. The pull-down then turns on no faster than the
pull-up, so top no longer follows the falling plate. On the extracted array
the lowest top voltage is -0.103 V at tt, -0.179 V at ss_cold and -0.097 V at
ff_hot, against -0.29 V, -0.34 V and -0.26 V with the old stack, and the DAC
step error at the comp_clk edge is 0.0011 LSB at ss_cold (adc and step benches
by `signoff sim` at each corner on commit c03f5e0, extracted array).
