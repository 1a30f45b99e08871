# Bias and preamp tail without headroom

A standard pfet_01v8 bias unit needed 1.24 V of gate drive for 5 uA at tt and
1.34 V at ss_cold, which leaves no room for the preamp tail at 1.62 V.

Fix: the bias devices and the preamp tail are pfet_01v8_lvt.
