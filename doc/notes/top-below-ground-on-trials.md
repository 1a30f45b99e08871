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

Fix: not made here. The skew belongs to the drivers in spice/bpswitch.spice,
which are being redrawn with the array, and the row stays listed in
signoff/pending with its figures until the driver timing is revisited.
