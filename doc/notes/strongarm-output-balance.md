# Drawn StrongARM with a systematic offset

The first drawing of the StrongARM was mirror-symmetric in its devices, but its
cross-coupling swapped tracks on the axis with outn on met2 and outp on met3
over it. In its extraction outp carried 0.069 fF more than outn (outp–y 0.351
against outn–x 0.318 fF, outp–x 0.208 against outn–y 0.176 fF). With all four
front-end leaves extracted, the comp bench at ff_hot decided the -0.9 mV trial
wrongly (resolve_ns = 1000), and the comp_offset bench without mismatch read
-0.64, -0.56 and -0.79 mV at tt, ss_cold and ff_hot, against +0.04, +0.04 and
-0.13 mV on the schematic front end.

Cause: the outputs start from ground and race up through the cross-coupled
PMOS, so a load difference between them acts as an offset. A bench of the
StrongARM and SR latch alone, driven by ideal sources at ff_hot, moved its
threshold by about 4 mV for 0.134 fF on one output (30 mV/fF at the latch
input, 6 mV/fF at the comparator input through the preamplifier's gain). The
first drawing put 2 to 4 mV at the latch input. Two wires that swap sides must
cross an odd number of times, so no exact mirror image of the cross-coupling
can be drawn.

Fix: each output now leaves its drain on two tracks and reaches the far gate
on a shared track between them, through two crossings mirrored top to bottom.
outp lies over outn in one and outn over outp in the other, so both carry the
same met2 and met3 over the same lengths. The n-well edge crosses the upper
crossing, and a 0.6 um clkb stub under the lower one mirrors the clkb riser
above the upper one. Every mirror pair of couplings now agrees within 0.001 fF,
and the SR latch inputs within 0.001 fF. With the drawn preamplifier of that
time, the comparator offset without mismatch was +0.04, +0.04 and +0.13 mV at
tt, ss_cold and ff_hot, the same as with the StrongARM and SR latch as
schematics. Row comp_offset_drawn holds it to 0.3 mV at every corner.
