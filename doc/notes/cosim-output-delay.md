# SAR outputs 1 ns late in co-simulation

Every output of the logic reached the circuit about 1 ns after its clock edge.

Cause: d_cosim has its own output delay, 1 ns by default, on top of the
bridges' delays.

Fix: `delay=10p` on the d_cosim model line, and 10 ps delays on every
adc_bridge.
