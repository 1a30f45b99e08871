# Bridge capacitor from the extracted array

The bridge is sized as the whole capacitance Cb from mid to top, so that one
LSB-side unit weighs exactly 1/32 of an MSB-side unit at the top node:

    Cb = C_L * C0M' / (32 * C0L' - C0M')

C0M' and C0L' are an MSB-side and an LSB-side unit, each with the parasitic
between its own two nets, and C_L is everything on mid except the bridge (the 32
LSB-side units and CpL). The drawn bridge is a single MIM whose width and length
are written once, on the `xcb` line of spice/cdac.spice, and read by
layout/cdac.py. The extraction adds 0.75 fF of wiring from mid to top beside it.

## Procedure

1. Draw and extract the array (`make layout`, then any bench of
   signoff/embis.toml simulates build/extracted/cdac.spice).
2. `make bridge` runs the bridge bench at ss_cold and ff_hot. The bench reads
   the capacitors of the extracted netlist (embis/bridge.py), takes the MIM's
   area, edge and offset terms from an AC run of four MIM shapes at the corner,
   and prints the target. benches/bridge_centre.py then picks the MIM on the
   5 nm grid whose rollover steps at the two corners are equal and opposite.
3. Write that size on the `xcb` line, redraw and extract again, and rerun the
   bridge bench at every corner and the dac bench.

C0 follows the MIM corner while the wiring does not, so no single bridge is
exact at both extremes. We centre it between them, which leaves the corner
drift of the plan's rollover budget (0.085 LSB) at ss_cold and ff_hot.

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

## Parallel parasitic of the units

The first drawn array ran the met4 plate strips only from the first to the
last interior unit's centre, so the units of the outer columns lay half under
met4. Their groups (plate9 and plate4) got 1.08 fF a unit against 1.16 fF to
1.17 fF for the others, which put -0.8 LSB on the midscale step, a coupling that
is not in proportion to the units and that no bridge can remove. Every strip
now runs on to the middle of the channel beyond the last interior unit. The
remaining spread is 1.160 fF (plate9, plate8) to 1.189 fF (platex) a unit, and
the largest group excess is 0.049 fF against the 0.05 fF budget.
