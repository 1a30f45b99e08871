# Mid pushed below ground by the reset code

Resetting the N array on code 511 (LSB plates at vref) and then driving the
next code pushed mid to about -0.85 V, which forward-biased the junction of
the mid reset and left about 10 mV of error.

Fix: the dac bench resets N on code 480, with its LSB plates at ground, as in
a conversion.
