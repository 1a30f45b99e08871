# Mid reset in the switch row

The first floorplan put the mid reset at the end of the switch row and ran the
mid spine on met4 from the LSB block down to it, over the well tap, the vref
and vss rails and the substrate. The extraction gave 21.8 fF from mid to vss,
most of it from that spine, against the plan's aim of a small CpL and no mid
strip over diffusion or met1.

Fix: the mid reset is drawn beside the LSB ring, one row below the first
interior row. The spine spans the interior rows only, the source joins the
ring's met3 in the channel, and rst reaches the gate on a met2 line from the
rail. CpL is now 17.8 fF (bridge bench, extracted).

Two slips were met on the way and caught by signoff's checks. The moved
transistor had no n implant, so Magic extracted it as a PMOS and LVS failed.
It also had no substrate tap within 15 um (LU.3), and its via stack left a met3
island under 0.24 um2. It now has its own nsdm, a tap beside the source and a
0.5 um met3 pad.
