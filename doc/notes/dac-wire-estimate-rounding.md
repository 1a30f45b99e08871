# Rounded wire estimates showing as DNL

Rounding the parallel wire estimates to 0.01 fF gave +0.006 LSB at rollovers
8 and 24.

Fix: the estimates keep four decimals (1.0609 fF a unit, 1.1015 fF across
the bridge).
