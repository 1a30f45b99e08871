# Plate strips beside the top lines

The first redraw ran top on a met4 line in every column channel of the MSB
block, with nothing else on met4 but the capm pads. Where a plate strip crosses
a row channel it lay on met2 with no met3 above it, and the extraction coupled
it to the lines on either side: about 0.03 fF a crossing, more for a strip near
a line (offsets 0.9 um and 4.1 um) and less for a strip between two others. A
group's coupling then follows its strips rather than its units, which gave
-0.094 fF of excess on plate9 and +0.086 fF on plate7, and -0.134 fF and
-0.171 fF for group 9 against 8+7+6+5 and group 8 against 7+6+5 (stock
extraction of a draft that was not committed).

Fix: every plate reaches 0.8 um into the row channels above and below it, which
keeps it 1.4 um from the next capm as Magic's rule for unrelated met3 asks, so a
strip crossing a channel is open only in a 0.6 um slit. A vss line on met2 runs
under each top line. The largest group excess is now 0.010 fF, and the two
combinations are 0.007 fF and 0.021 fF (bridge bench at tt, extracted).
