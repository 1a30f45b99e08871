# Ringing on the floating top plates

With trapezoidal integration at reltol 1e-3 the floating top plates rang and
left up to about 100 uV on a code, which is 0.06 LSB of rollover DNL.

Fix: the dac deck uses method=gear.
