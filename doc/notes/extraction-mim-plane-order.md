# MIM planes above metal5 in the kit's extraction

The kit's Magic technology file lists the MIM planes (cap1, cap2) after metal5
in its plane order, so a capm shields nothing in extraction. The met4 of top
over each MSB capm and of mid over the bridge was extracted as coupling to the
met3 plate under it, through the capm of its own net. signoff's pex uses that
file in the nominal style at every corner, and the bridge was centred on its
figures. With cap1 between metal3 and metal4 the same layout reads chi = 0.29 %
instead of 2.19 %, and 0.074 fF from mid to top beside the bridge instead of
0.753 fF. The drawn bridge is then about 0.4 fF large, and every rollover steps
by -0.217 LSB at tt, -0.236 LSB at ss_cold and -0.187 LSB at ff_hot (shielded
bench, nominal style). The corner styles move CpL as well, to 20.31 fF (hrhc)
and 14.17 fF (lrlc) against 17.08 fF nominal.

Fix: the shielded bench extracts the array again under a copy of the kit's
file patched by layout/magic-mim-planes.patch (planes in order, and the capm
given met4's coupling as met3 has it), in the nominal style and in the
corner's, and `make bridge` centres the bridge on its hrhc and lrlc figures.
The array was redrawn so that met4 runs only in the channels and reaches each
capm, units and bridge alike, through one identical via3 pad. The two
extractions then agree within 0.008 LSB, and the bridge recentred on the
shielded figures steps by -0.005, +0.005 and -0.008 LSB at tt, ss_cold and
ff_hot (doc/bridge.md). signoff/pending keeps a 'tool:' row, because signoff's
own pex is unchanged.
