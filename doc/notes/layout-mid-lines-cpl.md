# Mid lines and CpL

The first redraw also gave mid a met4 line in every column channel of the LSB
block, each running through the top ring row to a bar above the ring, with a
spine down to the reset. CpL rose to 37 fF from 17.8 fF (stock extraction of a
draft that was not committed), because a met4 edge over an empty channel couples
to the substrate along its whole length (36.7 aF/um an edge in the kit's
extraction rules).

Fix: the LSB units meet mid on two lines in the row channels above rows 1 and 3,
each shared by the rows either side and lying between their plates. The bridge's
two lines and a short spine to the reset join them, and mid has no bar. CpL is
now 16.9 fF (bridge bench at tt, extracted).

Moving the lines brought one slip, caught by LVS as mid and vss shorted: the
side dummies of the LSB ring landed their capm pads in the row channels that now
hold the mid lines. Those dummies now land in the channels without one.
