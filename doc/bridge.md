# Bridge capacitor from the extracted array

The bridge is sized as the whole capacitance Cb from mid to top, so that one
LSB-side unit weighs exactly 1/32 of an MSB-side unit at the top node:

    Cb = C_L * C0M' / (32 * C0L' - C0M')

C0M' and C0L' are an MSB-side and an LSB-side unit, each with the parasitic
between its own two nets, and C_L is everything on mid except the bridge (the 32
LSB-side units and CpL). The drawn bridge is a single MIM whose width and length
are written once, on the `xcb` line of spice/cdac.spice, and read by
layout/cdac.py. signoff's extraction adds 0.75 fF of wiring from mid to top
beside it, most of which is the artefact described under Shielded extraction.

## Procedure

1. Draw and extract the array (`make layout`, then any bench of
   signoff/embis.toml simulates build/extracted/cdac.spice).
2. `make bridge` runs the shielded bench (below) at ss_cold and ff_hot. The
   bench reads the capacitors of each netlist (embis/bridge.py), takes the
   MIM's area, edge and offset terms from an AC run of four MIM shapes at the
   corner, and prints the target. scripts/bridge_centre.py then picks the MIM
   on the 5 nm grid whose rollover steps in the hrhc extraction at ss_cold and
   the lrlc extraction at ff_hot are equal and opposite.
3. Write that size on the `xcb` line, redraw and extract again, and rerun the
   bridge and shielded benches at every corner and the dac bench.

C0 and the wiring follow their corners in different proportions, so no single
bridge is exact at both extremes. We centre it between them, which leaves the
corner drift of the plan's rollover budget (0.085 LSB) at ss_cold and ff_hot.

## Shielded extraction

The kit's Magic technology file puts the MIM planes after metal5 in its plane
order, so a capm shields nothing in extraction, and met4 drawn over a capm is
extracted as coupling through it to the met3 plate below. signoff's pex uses
that file, once, in the nominal style for every corner. The shielded bench
(benches/shielded.py, embis/shielded.py) stands in for it on this point.

In its run folder the bench applies layout/magic-mim-planes.patch to a copy of
the kit's file, which moves cap1 between metal3 and metal4 and cap2 between
metal4 and metal5, and writes a magicrc that loads the copy. The patch is
applied without fuzz, and the copy's plane order and all its other lines are
checked against the kit's, so a changed kit file stops the bench. Magic then
extracts build/cdac.gds, capacitance only (no resistance, ext2spice cthresh 0),
in the nominal style and in the style of the corner's res and cap models:

| corner | corner style |
|---|---|
| tt | ngspice() |
| ss_cold | ngspice(hrhc) |
| ff_hot | ngspice(lrlc) |

From these two netlists and from signoff's extraction the bench prints the
bridge figures with the corner's MIM fit, under the prefixes `stock_`,
`shielded_nominal_` and `shielded_corner_`. They are CpL, chi, Cb, the
target and the predicted step, with C0M', C0L', C_L, the wiring beside the
bridge and the top-to-LSB coupling that the centring reads, and the MIM's
area, edge and offset terms follow. When any step fails, both row figures are printed as 99
and the bench ends with an error.

| row | figure | limit | corners |
|---|---|---|---|
| shielded_step_typical | shielded_corner_step_abs_lsb | 0.02 LSB | tt |
| shielded_step_extremes | shielded_corner_step_abs_lsb | 0.105 LSB | ss_cold, ff_hot |
| shielded_agreement | step_difference_abs_lsb, stock against shielded nominal | 0.02 LSB | every corner |

The agreement row compares the two extractions in the same nominal style,
because signoff's is nominal at every corner. Note that the kit's file has no
capacitance rule between a capm and the metal above it, so in the corrected
order met4 over a capm couples to nothing. That is right for metal of the
capm's own net, as the array draws it, and would read low for another net.

## Extracted figures

All figures below come from the extracted layout. They were printed by
`signoff sim signoff/embis.toml bridge --corner CORNER` on the layout of commit
ef9a5d1 (before) and of commit a601a32 (after), and by the dac bench of
`signoff sim signoff/embis.toml dac` (transistors, extracted array).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| MIM unit C0 (fF) | 53.045 | 61.347 | 45.484 |
| C0M' (fF) | 54.208 | 62.510 | 46.647 |
| C0L' (fF) | 54.206 | 62.509 | 46.646 |
| chi, MSB side | 0.0219 | 0.0190 | 0.0256 |
| CpL (fF) | 17.80 | 17.80 | 17.80 |
| largest coupling from top to an LSB plate net (fF) | 0 | 0 | 0 |
| largest MSB group coupling less its units' share (fF) | 0.049 | 0.049 | 0.049 |
| Cb target (fF) | 56.531 | 65.101 | 48.727 |

| bridge | Cb at tt (fF) | predicted step tt | ss_cold | ff_hot | dac bench, worst rollover DNL |
|---|---|---|---|---|---|
| 5.255 um x 4.945 um, from the schematic estimates (CpL 10 fF, 2 % a unit) | 55.832 | +0.372 LSB | +0.319 LSB | +0.440 LSB | 0.385 LSB at tt, 36 of 40 mismatch runs within 0.5 LSB at tt |
| 5.230 um x 5.035 um, centred from the extraction | 56.544 | -0.007 LSB | -0.054 LSB | +0.056 LSB | 0.049 (tt), 0.092 (ss_cold), 0.070 (ff_hot) LSB, 40 of 40 runs at ss_cold |

The schematic's estimates were short by 7.8 fF of CpL, mostly the mid spine
and the met4 strips that cross the dummy ring, so the first bridge was 0.7 fF
small and every rollover stepped by about +0.37 LSB. One redraw brought the
predicted step within the 0.02 LSB drawing budget at tt. Run again on the
resized array (`make bridge`, extracted), the centring proposes 5.225 um x
5.040 um, whose steps (-0.055 and +0.055 LSB) differ from the drawn bridge's by
0.001 LSB, so one redraw was enough on the 5 nm grid. The dac bench's
worst rollover DNL is larger than the predicted step, because it also holds the
groups' uneven parasitics (about 0.03 LSB at midscale) and the junctions of the
resets and drivers, which the bridge bench does not read.

## Shielded figures

The shielded bench was run with `signoff sim signoff/embis.toml shielded
--corner CORNER` on the layout of commit 60c34b4, whose bridge is 5.230 um x
5.035 um.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CpL, stock (fF) | 17.80 | 17.80 | 17.80 |
| CpL, shielded nominal (fF) | 17.08 | 17.08 | 17.08 |
| CpL, shielded corner style (fF) | 17.08 | 20.31 | 14.17 |
| chi, MSB side, stock | 0.0219 | 0.0190 | 0.0256 |
| chi, MSB side, shielded nominal | 0.0029 | 0.0025 | 0.0033 |
| chi, MSB side, shielded corner style | 0.0029 | 0.0037 | 0.0027 |
| Cb beside the bridge MIM, stock and shielded nominal (fF) | 0.753, 0.074 | 0.753, 0.074 | 0.753, 0.074 |
| Cb, stock and shielded corner style (fF) | 56.544, 55.865 | 65.218, 64.573 | 48.636, 47.943 |
| Cb target, stock (fF) | 56.531 | 65.101 | 48.727 |
| Cb target, shielded nominal (fF) | 55.464 | 64.035 | 47.660 |
| Cb target, shielded corner style (fF) | 55.464 | 64.215 | 47.534 |
| predicted step, stock | -0.007 LSB | -0.054 LSB | +0.056 LSB |
| predicted step, shielded nominal | -0.217 LSB | -0.236 LSB | -0.187 LSB |
| predicted step, shielded corner style | -0.217 LSB | -0.167 LSB | -0.258 LSB |
| stock less shielded nominal step | 0.210 LSB | 0.183 LSB | 0.243 LSB |

Every shielded row fails on this layout. Most of the parasitic across the units
and beside the bridge is met4 over a capm of its own net, which the stock
extraction couples to the plate below (doc/notes/extraction-mim-plane-order.md).
`make bridge` on these figures proposes 5.865 um x 4.455 um (steps +0.032 LSB
at ss_cold and -0.032 LSB at ff_hot). That size is not drawn, because the
array is to be redrawn with met4 reaching every capm through one identical
via3 pad, which moves these figures.

## Parallel parasitic of the units

The first drawn array ran the met4 plate strips only from the first to the
last interior unit's centre, so the units of the outer columns lay half under
met4. Their groups (plate9 and plate4) got 1.08 fF a unit against 1.16 fF to
1.17 fF for the others, which put -0.8 LSB on the midscale step, a coupling that
is not in proportion to the units and that no bridge can remove. Every strip
now runs on to the middle of the channel beyond the last interior unit. The
remaining spread is 1.160 fF (plate9, plate8) to 1.189 fF (platex) a unit, and
the largest group excess is 0.049 fF against the 0.05 fF budget.
