# Bridge capacitor from the extracted array

The bridge is sized as the whole capacitance Cb from mid to top, so that one
LSB-side unit weighs exactly 1/32 of an MSB-side unit at the top node:

    Cb = C_L * C0M' / (32 * C0L' - C0M')

C0M' and C0L' are an MSB-side and an LSB-side unit, each with the parasitic
between its own two nets, and C_L is everything on mid except the bridge (the 32
LSB-side units and CpL). The drawn bridge is a single MIM whose width and length
are written once, on the `xcb` line of spice/cdac.spice, and read by
layout/cdac.py. It sits on the unit grid between the blocks with dummies on
all four sides, and mid reaches its capm through the same via3 pad and met4 stub as a unit, so its
edges etch like a unit's and it carries the same share of any extraction error.

## Procedure

1. Draw and extract the array (`make layout`, then any bench of
   signoff/embis.toml simulates build/extracted/cdac.spice).
2. `make bridge` runs the shielded bench (below) at ss_cold and ff_hot. The
   bench reads the capacitors of each netlist (embis/bridge.py), takes the
   MIM's area, edge and offset terms from an AC run of four MIM shapes at the
   corner, and prints the target. scripts/bridge_centre.py then picks the
   near-square MIM on the 5 nm grid whose rollover steps in the hrhc
   extraction at ss_cold and the lrlc extraction at ff_hot are equal and
   opposite.
3. Write that size on the `xcb` line, redraw and extract again, and rerun the
   bridge and shielded benches at every corner and the dac bench. The mid
   lines beside the bridge follow its edges, so a change of shape moves CpL,
   and the centring is repeated until the size stays put.

C0 and the wiring follow their corners in different proportions, so no single
bridge is exact at both extremes. We centre it between them, which leaves part
of the corner drift of the plan's rollover budget (0.085 LSB) at ss_cold and
ff_hot.

The search is held to shapes within 3 % of square. With the width free up to
15 %, the centring found 5.790 um x 4.505 um, which balances the corners on the
MIM model's edge term, but the shorter edges carry less of the met4 beside them
than a unit does, and the stock and shielded steps drew apart to 0.022 LSB at
ff_hot (shielded bench on that layout).

## Shielded extraction

The kit's Magic technology file puts the MIM planes after metal5 in its plane
order, so a capm shields nothing in extraction, and met4 drawn over a capm is
extracted as coupling through it to the met3 plate below. signoff's pex uses
that file, once, in the nominal style for every corner. The shielded bench
(benches/shielded.py, embis/shielded.py) stands in for it on this point.

In its run folder the bench applies layout/magic-mim-planes.patch to a copy of
the kit's file, which moves cap1 between metal3 and metal4 and cap2 between
metal4 and metal5, and writes a magicrc that loads the copy. The kit's file
gives the capm no capacitance rules, so with the planes moved alone Magic sends
the met4 fringe aimed at a capm to the substrate, which put 2.1 fF of CpL on
the redrawn array that silicon does not have (doc/notes/pex-capm-fringe.md).
The patch therefore also gives the capm, in each wiring style, the overlap and
fringe of met4 that the met3 below it takes. It is applied without fuzz, and
the copy's plane order, its capm rules and all its other lines are checked
against the kit's, so a changed kit file stops the bench. Magic then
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
because signoff's is nominal at every corner. The capm rules are borrowed from
met3, whose top lies a little below the capm, so they read somewhat low. The
step depends on them only where a mid line passes a dummy's capm on vss, and
with 40 or 100 aF/um in place of the nominal 70.52 aF/um of fringe it moved by
-0.017 and +0.015 LSB on the first redraw.

## Figures

All figures come from extracted layouts. The first two tables were printed by
`signoff sim signoff/embis.toml bridge --corner CORNER` on the layouts of
commits ef9a5d1 and a601a32, which drew met4 over every unit, and by the dac
bench of `signoff sim signoff/embis.toml dac` (transistors, extracted array).
The shielded figures of that array come from `signoff sim signoff/embis.toml
shielded --corner CORNER` on commit 60c34b4. The redrawn array's figures come
from `signoff sim signoff/embis.toml shielded bridge --corner CORNER` and
`signoff sim signoff/cdac.toml dac --corner CORNER` on commit f6243c1.

### Array with met4 over the units

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| MIM unit C0 (fF) | 53.045 | 61.347 | 45.484 |
| chi, MSB side, stock | 0.0219 | 0.0190 | 0.0256 |
| chi, MSB side, shielded nominal | 0.0029 | 0.0025 | 0.0033 |
| CpL, stock (fF) | 17.80 | 17.80 | 17.80 |
| CpL, shielded nominal and corner style (fF) | 17.08, 17.08 | 17.08, 20.31 | 17.08, 14.17 |
| wiring beside the bridge MIM, stock and shielded nominal (fF) | 0.753, 0.074 | 0.753, 0.074 | 0.753, 0.074 |
| largest MSB group coupling less its units' share (fF) | 0.049 | 0.049 | 0.049 |
| the same at a major rollover (fF) | 0.074 | 0.074 | 0.074 |

| bridge | predicted step tt | ss_cold | ff_hot | dac bench, worst rollover DNL |
|---|---|---|---|---|
| 5.255 um x 4.945 um, from the schematic estimates (CpL 10 fF, 2 % a unit), stock | +0.372 LSB | +0.319 LSB | +0.440 LSB | 0.385 LSB at tt, 36 of 40 mismatch runs within 0.5 LSB at tt |
| 5.230 um x 5.035 um, centred on the stock extraction, stock | -0.007 LSB | -0.054 LSB | +0.056 LSB | 0.049 (tt), 0.092 (ss_cold), 0.070 (ff_hot) LSB, 40 of 40 runs at ss_cold |
| the same bridge, shielded, corner style | -0.217 LSB | -0.167 LSB | -0.258 LSB | |

The schematic's estimates were short by 7.8 fF of CpL, so the first bridge was
0.7 fF small. The second bridge was right on the stock extraction and about
0.4 fF large on the shielded one, so in silicon every rollover would have
stepped by about -0.2 LSB. The stock and shielded steps differed by 0.18 to
0.24 LSB, nearly all met4 over a capm of its own net (the met4 plate mesh over
every unit and the mid strip over the bridge), and the same array failed the
rollover row of the MSB excess at 0.074 fF (group 9 against 8+7+6+5).

### Redrawn array

met4 runs only in the channels and reaches every capm, units, dummies, the
termination and the bridge alike, through one pad of two via3 cuts. The bridge
sits between the blocks with a dummy column on its left, the LSB ring on its
right and a dummy above and below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| chi, MSB side, stock | 0.0112 | 0.0097 | 0.0131 |
| chi, MSB side, shielded nominal and corner style | 0.0050, 0.0050 | 0.0043, 0.0039 | 0.0058, 0.0054 |
| chi, LSB side, stock and shielded nominal | 0.0126, 0.0084 | 0.0109, 0.0073 | 0.0146, 0.0098 |
| CpL, stock (fF) | 16.87 | 16.87 | 16.87 |
| CpL, shielded nominal and corner style (fF) | 16.89, 16.89 | 16.89, 18.91 | 16.89, 15.19 |
| wiring beside the bridge MIM, stock and shielded (fF) | 0.631, 0.296 | 0.631, 0.296 | 0.631, 0.296 |
| Cb target, stock and shielded corner style (fF) | 55.913, 55.565 | 64.483, 64.160 | 48.108, 47.691 |
| largest coupling from top to the LSB plates, summed (fF) | 0 | 0 | 0 |
| largest MSB group coupling less its units' share (fF) | 0.010 | 0.010 | 0.010 |
| the same at a major rollover (fF) | 0.020 | 0.020 | 0.020 |

| bridge | step, stock | shielded nominal | shielded corner style | stock less shielded nominal | dac bench, worst rollover DNL |
|---|---|---|---|---|---|
| 5.230 um x 5.035 um (tt) | -0.272 LSB | -0.280 LSB | -0.280 LSB | +0.009 LSB | 0.278 LSB at tt |
| 5.155 um x 5.060 um, centred on the shielded hrhc and lrlc extractions, tt | +0.002 LSB | -0.005 LSB | -0.005 LSB | +0.007 LSB | 0.011 LSB |
| the same, ss_cold | -0.014 LSB | -0.020 LSB | +0.005 LSB | +0.006 LSB | 0.019 LSB |
| the same, ff_hot | +0.026 LSB | +0.018 LSB | -0.008 LSB | +0.008 LSB | 0.035 LSB |

The stock and shielded extractions of the redrawn array agree within 0.008
LSB. What is left of the artefact is met4 fringe onto the met3 plates beside
each pad and line, which both units and bridge carry. The MSB units see a top
line on both sides and the LSB units a mid line on one side, so the two sides
do not carry it in exactly the same share, and that is most of the remaining
difference. The bridge was centred three times on this layout, because the mid
lines beside it follow its edges: 5.675 um x 4.595 um first (CpL rose by
0.5 fF), then 5.790 um x 4.505 um from the wide search (agreement 0.022 LSB at
ff_hot), then the near-square 5.230 um x 4.990 um and 5.155 um x 5.060 um.
The last stayed within 0.006 LSB of its prediction.

## Parallel parasitic of the units

A coupling from top to a group's plate that is not in proportion to its units
is a weight error that no bridge can remove, so every unit must see the same
metal. In the redrawn array each MSB unit has a top line in the channel on
either side, and each LSB unit a mid line in the row channel on one side. The
plate strips run on met2 under the units, and every plate reaches 0.8 um into
the row channels, so a strip that crosses a channel is open only in a 0.6 um
slit, and a vss line on met2 runs under each top line. The largest group excess
is then 0.010 fF and the largest at a major rollover 0.020 fF, against the
0.05 fF budget (doc/notes/layout-strips-beside-top-lines.md).

The first drawn array ran met4 strips over the units. Where they stopped
halfway across the outer columns, plate9 and plate4 got 1.08 fF a unit against
1.16 fF for the others, -0.8 LSB at midscale, and after the fix its rollover
excess was still 0.074 fF.
