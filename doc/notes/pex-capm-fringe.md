# Fringe onto a capm with the plane order corrected

With the MIM planes moved between metal3 and metal4 in a copy of the kit's
technology file, a capm shields the met3 under it, but it still has no
capacitance rules of its own. Magic then drops the fringe of a met4 edge aimed
at a capm, and it also keeps that part of the edge's capacitance to the
substrate, which it removes only for a shape that takes the fringe. Beside the
LSB units the mid lines' fringe ends on their capm, on mid itself, so CpL gains
a substrate capacitance that silicon does not have.

On the redrawn array (commit 77d5f50, bridge 5.230 um x 5.035 um, tt) the three
extractions of the same GDS give:

| extraction | chi, MSB side | CpL (fF) | Cb parasitic (fF) | predicted step (LSB) |
|---|---|---|---|---|
| kit's file | 1.124 % | 16.92 | 0.63 | -0.272 |
| MIM planes between metal3 and metal4 | 0.498 % | 19.05 | 0.30 | -0.244 |
| the same, with metal4 coupling to a capm as to metal3 | 0.498 % | 16.94 | 0.30 | -0.280 |

The third copy adds two lines to the extraction section,
`defaultsideoverlap allm4 metal4 *mimcap cap1 70.52` and
`defaultoverlap allm4 metal4 *mimcap cap1 84.03`, the values of metal4 over
metal3. The drawn array agrees with it to 0.009 LSB, while the plane order alone
leaves 0.028 LSB, nearly all from the 2.1 fF of CpL. The fringe value matters
where a mid line passes a dummy, whose capm is on vss: with 40 or 100 aF/um in
place of 70.52 the step is -0.297 or -0.265 LSB. On the array before the redraw
(commit 60c34b4) the steps were -0.007, -0.217 and -0.204 LSB, so the met4 over
the units was a real error under either correction.

Fix: layout/magic-mim-planes.patch, which the shielded bench applies, adds
these two rules in every wiring style, with the values of that style's metal4
over metal3.
