# Outer columns half under the plate mesh

The first drawn array ran each met4 plate strip from the centre of the first
interior unit to the centre of the last. The units of the outer columns lay
half under met4, and Magic counts met4 over the unit's met3 plate as coupling
across the unit. plate9 and plate4, which hold those columns, read 1.08 fF a
unit against 1.16 fF to 1.17 fF for the other groups (first extraction of the
array, a draft that was not committed). That coupling is out of proportion to the units, so
the bridge cannot remove it, and it puts about -0.8 LSB on the midscale step.

Fix: every strip runs on to the middle of the channel beyond the last interior
unit on both sides, so each unit lies under the same met4. The largest group
excess is now 0.049 fF (bridge bench, extracted, every corner).
