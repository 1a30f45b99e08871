# Top plates following the plates back to the input

In the first converter samp rose on the falling edge of cycle 15 and rst only
on the next rising edge. For half a cycle the floating top plates followed the
plates back to the input, to -0.27 V on topp and +1.20 V on topn in the adc run
at tt, close to forward-biasing the drain of the top reset.

Cause: the controller decoded the reset for cycles 0 to 3 only, while its
falling-edge samp opened in cycle 15.

Fix: rst is decoded for cycles 15 and 0 to 3, so it rises with drv falling on
the cycle-15 rising edge and samp opens half a cycle later onto held top
plates. The SAR smoke test counts every rising samp that finds rst low or drv
high, and a first attempt that decoded cycle 14 alone left a one-cycle gap in
rst at cycle 0, which that test caught through the codes.

sar_tb now fails every rising samp that finds rst low or drv high.

After the fix the highest top voltage in the adc run (schematic) is 0.952 V at
tt, 1.055 V at ss_cold and 0.873 V at ff_hot.
