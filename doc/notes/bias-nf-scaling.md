# Bias current changed with the simulator's compatibility mode

The bias current of the beta multiplier differed between scratch runs and the
sign-off runs.

Cause: the sign-off runs set ngspice's hsa compatibility mode, in which nf is
an exact multiplier. In the default mode a w=16 nf=8 device gave 6.4 times one
2 um finger, not 8, so the multiplier ratio K and the current changed.

Fix: the degeneration resistor was resized (14 um to 22 um long) in the hsa
mode, and every bench runs in that mode.
