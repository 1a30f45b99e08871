# Open hazard: MSB plates swing below ground as samp falls

When samp falls, the floating network of top and the MSB plates moves about
0.2 V down, because it has little capacitance to ground. Top keeps its
charge, so no code changes, but with an input near 0 V the MSB plates go to
about -0.2 V, close to forward-biasing their junctions. The adc bench's
-0.81 V level puts one input at 0.045 V, and its code is the ideal one at
every corner. No bench yet reports the plate minimum.
