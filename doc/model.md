# Split-array model

The model (embis/model.py) holds one DAC side in the quantities of the
split-array charge equations and converts with them. It is what carries the
records that are too long for transistors: the 4096-point sine, full DNL and
INL, and the Monte Carlo over MIM mismatch.

## Equations

Top and mid float during a conversion, so a step on a plate net j moves them by

    C_T*vt - Cb*vm = C_tj
    C_M*vm - Cb*vt = C_mj
    vt = (C_tj*C_M + C_mj*Cb) / (C_T*C_M - Cb^2)

with C_T everything on top, C_M everything on mid, Cb everything from mid to top
(the bridge MIM and the wiring beside it), and C_tj and C_mj the capacitance
from plate net j to top and to mid. For the nominal array

    C0M' = C0*(1 + chi_M),  C0L' = C0*(1 + chi_L)
    C_T  = 32*C0M' + Cb + C_PT + sum of the MSB excesses
    C_M  = 32*C0L' + CpL + Cb
    C_tj = n_j*C0M' + e_j   (MSB group j, n_j units, excess e_j)
    C_mj = n_j*C0L' + e_j   (LSB group j)

and the top coupling to an LSB plate net (R5) enters C_tj of that net. Every bit
weight is vt of its plate net times VREF. P takes the code and N its complement,
so the differential DAC level of a code is VREF times the difference of the two
sides' weight sums. The sampled input sits on the 31 MSB units and the
input-only unit, whose summed weight is the converter's input gain G. A bit is
kept while -G*vdiff + D(trial) is negative, so the transition into code c lies
at D(c)/G. Gain error, offset, DNL and INL come from those transitions, and the
rollover DNL from the DAC levels exactly as the dac bench takes it from the top
plates.

The inputs are read from the netlist that signoff simulates, never from AC runs
of the whole array (R15):

| quantity | from |
|---|---|
| C0 and the bridge MIM | the corner's MIM, from an AC run of one unit, the bridge and two fit shapes |
| chi_M, chi_L | the parasitic from top to the MSB plates and from mid to the LSB plates, over the units |
| e_j | each group's coupling less its units' share (R14) |
| CpL | everything on mid beyond 32*C0L' and Cb |
| Cb | bridge MIM plus the mid-to-top wiring |
| C_PT | top to the nets that hold still, and the comparator's input capacitance |

The driver gate nets and samp couple to top by a few aF and move it by a few uV,
so they count as held.

## Noise

kT/C is taken on the whole top node at the corner's temperature, one draw per
conversion on each side. The comparator's input-referred noise is a .noise
estimate: the integrated output noise of the preamplifier into the StrongARM
input (StrongARM held in reset, 1 kHz to 100 GHz) over the preamplifier's gain.
ngspice has no periodic noise analysis, so the StrongARM's own noise while it
regenerates is not in the figure. Divided by the preamplifier's gain of 5.1 to
5.8 it would be small. One draw is made for every decision. Every draw comes
from a generator with a fixed seed.

## Bench

`model` is a command bench (benches/model.py) that lists cdac, preamp,
strongarm, sr_latch and bias. At each corner it reads the extracted cdac from
$SIGNOFF_NETLIST, runs the MIM AC deck and the comparator .noise deck, and runs
the dac bench's deck on the same extraction for the transistor rollovers. The
model is never given those rollovers. It prints enob_bits and sfdr_db for a
coherent sine of 4096 points, 401 cycles, 0.5 dB below full scale, and
dnl_agreement_lsb, the worst difference over the 31 rollovers between the
model's DNL and the transistors'.

Figures of the model bench in the `signoff run` of .ci/run in a fresh clone of
commit e95ea83 (every analog leaf extracted: the redrawn array, and the drawn
comparator and bias of the low-power front end with its 15 uA preamplifier
tail; dac deck at signoff's tolerance):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ENOB (bits) | 9.838 | 9.861 | 9.801 |
| SFDR (dB) | 82.54 | 83.13 | 83.68 |
| rollover DNL, model (LSB) | 0.0101 | 0.0248 | 0.0281 |
| rollover DNL, transistors (LSB) | 0.0104 | 0.0193 | 0.0352 |
| agreement (LSB) | 0.0070 | 0.0066 | 0.0071 |
| comparator noise, .noise estimate (uV rms) | 145 | 125 | 183 |
| kT/C of both top nodes (uV rms) | 66 | 55 | 78 |
| preamplifier gain | 5.81 | 5.29 | 4.85 |

On the schematic front end (CI run on commit 601db1d) the noise estimate read
166, 139 and 205 uV at gains of 5.80, 5.44 and 5.07. The drawn front end puts
about 13 fF of wiring on each preamplifier output, which narrows the band of
its output noise at the same gain at tt.

With the 60 uA tail of the first front end (CI run on commit 458a9d9) the
noise estimate read 198, 165 and 245 uV and the gain 5.36, 4.95 and 4.49. The
estimate integrates the output noise over the whole band that the load
resistance and the StrongARM input set, so it goes as the kT/C of that node
times (1 + gamma A)/A^2 with gain A, and not with the current itself. The
quarter tail with four times the load resistance has the higher gain at every
corner, so the estimate fell and ENOB rose by 0.02 to 0.06 bits.

The model reads signoff's extraction, whose chi (1.1 % at tt) holds the
coupling that the kit's plane order puts through each capm, so its rollovers
are those of that extraction, not of the shielded one on which the bridge is
centred (doc/bridge.md). The model takes about 100 s a corner, most of it the
transistor DAC.

### What the agreement row can see

The solver floor was measured once outside CI, on the array before its
redraw. The tt run folder of the dac bench was run again by hand at
reltol=1e-5, with the top plates printed to 0.1 uV or better. Against
reltol=1e-4 no rollover of topp - topn moved by more than
0.0002 LSB, and no rollover of one side by more than 0.0003 LSB. With the
former reltol=1e-3 and trtol=20 the same comparison gave 0.0002 LSB and
0.0015 LSB. The deck itself prints the top plates to six digits (1 uV near
0.9 V), which rounds a rollover by up to about 0.001 LSB. The agreement of
0.007 LSB therefore lies well above the numerical floor.

The row compares the model's charge equations with the transistor DAC, and
both read the same capacitor list, the extracted netlist of the drawn array.
An error of the extraction itself, such as a coupling that the extractor
misses or assigns to the wrong net, reaches both sides alike, and the row
cannot see it.

## Checks of the model

tests/test_model.py solves the two-node network of R4 by hand and against a
linear solver, checks that Cb from the bridge equation leaves no rollover step
and that swapped MSB-side and LSB-side parasitics step by 0.32 LSB more, and
converts the code centres and both sides of every transition of an ideal array
to floor(vdiff/LSB + 511.5). Against a short netlist of the extracted array with
the transistor rollovers of the tt run (tests/cases), the model agrees within
0.007 LSB, and a copy of the model with R4's slip planted (the bridge without
its own parallel parasitic) reads 0.40 LSB. tests/test_spectrum.py checks the
sine figures on an ideal 10-bit quantiser (9.92 bits at 0.5 dB below full
scale), on one with every odd code missing (8.92 bits), on one missing code
against its error power, and SFDR with two harmonics in either order.

The planted fault tests/faults/fault_circuit_model.patch draws the preamplifier
loads 960 um long, ten times the 96 um of the low-power front end. Its entry
rebuilds build/preamp.gds from the patched schematic, so the extraction that
the model bench simulates carries four 240 um segments a load. The load then
drops more than the supply at the 15 uA tail, the pair leaves saturation, and
the preamplifier's gain falls to 0.001 or less at every corner. ENOB reads
0.71, 2.25 and -0.009 bits at tt, ss_cold and ff_hot in the fault run of the
CI run on commit e95ea83, so the enob row fails.

## Monte Carlo

`make montecarlo` runs the model bench and the 40 mismatch runs of the dac bench
at ss_cold, then 2000 runs of the model with every MIM sum drawn from the kit's
mismatch, 0.0047 over the square root of the grown MIM area in um2 (0.0896 % for
a unit at ss_cold), the two sides independent. On commit e143074, the array
before its redraw, with the dac deck at reltol=1e-3 (not rerun since; the CI
run on 458a9d9 gives 40 of 40 transistor runs within 0.5 LSB, the worst at
0.247 LSB):

| | runs | every rollover within 0.5 LSB | worst DNL median | 90 % | largest | midscale mean | midscale sigma |
|---|---|---|---|---|---|---|---|
| model | 2000 | 2000 | 0.148 | 0.248 | 0.459 | -0.092 | 0.108 |
| transistors | 40 | 40 | 0.159 | 0.221 | 0.302 | -0.100 | 0.094 |

DNL figures are in LSB. The model's yield at 0.5 LSB is 1.000, so 38 or more
of 40 runs pass with a probability of 1.000, as the 40 transistor runs do. The
two spreads agree within the scatter of 40 runs.

## Speed

`make benchmark` times the adc bench at tt and the model's 4096 conversions in
the same run. On commit e143074 the adc bench took 164.5 s for its 8
conversions (20.6 s a conversion, with signoff's set-up and the extraction
counted in), and the model 1.04 ms for 4096 conversions with noise, best of 5.
One transistor conversion thus costs as much as 19756 runs of the model's whole
4096-point record.
