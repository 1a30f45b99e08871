# Embis datasheet

Embis is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the column
readout of an imaging chip. The input is sampled on the bottom plates of the
MSB sub-array of two 5+5-bit split-capacitor DACs. A preamplified StrongARM
comparator compares the two top plates, and a 16-cycle SAR controller in
SystemVerilog runs the conversion. The bridge capacitor of each DAC is sized
from the parasitics of the extracted array (doc/bridge.md), which keeps the 31
rollovers of the LSB sub-array within 0.1 LSB at every corner before
mismatch.

Embis comes as two parts that the integrator joins:

- the analog core `embis_adc` (spice/embis_adc.spice), with both DAC sides,
  the comparator, its bias and the kit sky130_fd_sc_hd buffers that drive the
  DAC controls;
- the controller `sar_ctrl` (rtl/sar_ctrl.sv), to be synthesised on
  sky130_fd_sc_hd.

Every analog leaf of the core is drawn: the DAC side (cdac), the
preamplifier, the StrongARM latch, the SR latch and the bias. The gate
decoders and the kit buffers are schematics, and the leaves are not yet joined
in a drawn top cell. The controller has been placed and routed by the kit's
stock OpenROAD flow (202 cells, 71 um x 71 um), but its layout is not joined
to the core.

## Block diagram

```
                 embis_adc (SPICE, every analog leaf drawn)
 vinp --[cdac P: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topp--+
                                                          +--[preamp]--[strongarm]--[sr_latch]--[buf]--+ comp
 vinn --[cdac N: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topn--+      ^ pbias                               |
                 ^                                           [bias]                                    |
                 | input gates, plate drivers, resets                                                  |
          [kit buffers] <-- samp rst drv comp_clk dp[9:0] dn[9:0] <--+                                 |
                                                                     |                                 |
 vref (0.9 V), vcm (0.45 V), vdda, vddd, vss                         |                                 |
                                                                     |                                 |
                 sar_ctrl (RTL)                                      |                                 |
 clk, rst_n, start, continuous --> [cycle count, trial and result registers] <-------------------------+
                                                 |
                                                 +--> dout[9:0], valid
```

## Layout

Each drawn cell comes from a short klayout.db script of its own under layout/
(`make layout`), which reads every device size from the cell's SPICE file, so
that an edit of the schematic reaches the layout and its extraction. The
scripts share their device functions (layout/devices.py) and have no router.
Every cell passes KLayout's and Magic's DRC and netgen's LVS, and every bench
simulates its extraction, capacitance only. The sign-off KLayout deck does not
run the kit's implant rules n/psd.5a, 5b and 9 (enclosure of diffusion and tap
by 0.125 um, and cover), so layout/implants.py checks them on every drawn cell
in pytest (tests/test_implants.py) and finds no violation in any of the five.

| cell | size | area | matching | signed off by |
|---|---|---|---|---|
| cdac, one DAC side | 161.9 um x 72.2 um | 11688 um2 | MSB and LSB blocks common centroid by group, dummy ring, bridge on the unit grid (doc/bridge.md) | signoff/cdac.toml |
| preamp | 29.9 um x 27.9 um | 835 um2 | input pair ABBA ABBA BAAB in units of two fingers with end dummies, tail in two rows with end dummies, each load four 24 um segments interleaved DBAABABBAD, the cell mirrored about the pair | signoff/comparator.toml |
| strongarm | 18.8 um x 12.2 um | 230 um2 | halves mirrored about the axis, cross-coupling through two crossings of opposite order, end dummies on the input row | signoff/comparator.toml |
| sr_latch | 4.9 um x 6.1 um | 30 um2 | NOR halves mirrored | signoff/comparator.toml |
| bias | 34.6 um x 17.2 um | 596 um2 | xmp2 in four units placed B B A B B about xmp1, xmn1 and xmn2 mirrored about their shared source, xrs four 23 um segments with end dummies | signoff/bias.toml |

The areas are the cells' bounding boxes, as signoff reports them. In the
extractions the preamplifier's two outputs carry 9.20 fF of wiring each, with
every coupling within 0.006 fF of its mirror partner, and the StrongARM's
outputs 5.55 fF each, within 0.001 fF. The StrongARM resolves a 4.5 mV input
wrongly for about 0.15 fF of imbalance between its outputs at ff_hot, which is
why it is balanced that closely (doc/notes/strongarm-output-balance.md).

The pictures are `make picture` renderings of build/CELL.gds.

![Drawn DAC side](cdac_layout.png)

![Preamplifier](preamp_layout.png)

![StrongARM latch](strongarm_layout.png)

![SR latch](sr_latch_layout.png)

![Bias](bias_layout.png)

## Pins

| pin | part | direction | function |
|---|---|---|---|
| vinp, vinn | embis_adc | analog in | differential input, each between 0 V and VREF around 0.45 V |
| vref | embis_adc | supply | 0.9 V reference of the plate drivers and the n-well of the input gates |
| vcm | embis_adc | supply | 0.45 V to which the top plates are reset |
| vdda | embis_adc | supply | analog supply (comparator, bias, gate decoders) |
| vddd | embis_adc | supply | supply of the control buffers, the same as the controller's |
| vss | embis_adc | ground | the one ground and substrate tap of the core |
| clk | sar_ctrl | in | 16 MHz clock |
| rst_n | sar_ctrl | in | asynchronous reset, low active |
| start | sar_ctrl | in | one-clock request for one conversion while continuous is low |
| continuous | sar_ctrl | in | high for back-to-back conversions |
| dout[9:0] | sar_ctrl | out | result register, held until the next result |
| valid | sar_ctrl | out | high for the one clock in which dout is loaded |
| comp | core to controller | internal | comparator decision, 1 keeps the trial bit |
| samp, rst, drv, comp_clk | controller to core | internal | input gates, top reset, plate drivers, comparator clock |
| dp[9:0], dn[9:0] | controller to core | internal | trial code of the P array and its complement for the N array |

The internal nets are ports of both parts and must be wired one to one. In the
converter benches the controller runs in Icarus through ngspice's d_cosim
(rtl/sar_cosim.sv ties continuous high and start low), so single mode has been
checked on the RTL testbench alone.

## Operating conditions

| quantity | value |
|---|---|
| supply vdda and vddd | 1.62 V to 1.98 V (1.8 V typical) |
| temperature | -40 C to 85 C |
| reference vref | 0.9 V |
| top-plate common mode vcm | 0.45 V |
| clock | 16 MHz (62.5 ns), 16 cycles a conversion |
| conversion rate | 1 MS/s |
| differential full scale | +/-0.9 V (1.8 V peak-to-peak) |
| input common mode | 0.45 V, each input between 0 V and 0.9 V |
| absolute input | up to VREF + 0.3 V, above which the n-well of the input gates is forward-biased |
| LSB | 1.8 V / 1024 = 1.758 mV |
| transfer | code = floor(vdiff/LSB + 511.5), clipped to 0 and 1023 |

Zero input reads 511, and every threshold lies half an LSB off a multiple of
the LSB. The benches drive each input through 1 kohm, vref through 20 ohm,
vcm through 200 ohm and the clock through 50 ohm with 1 ns edges, so these are
the source impedances for which the figures below hold. Offsets are untrimmed.

The three corners are those of the limits file:

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

Four further corners that cross these extremes are in doc/crossings.md.

## Conversion timing

The controller counts cycles 0 to 15. In continuous mode the count never
stops, and in single mode it waits at 0 until a start. Every control output is
registered.

| cycle | action |
|---|---|
| 0 to 3 | samp and rst high, drv low, the input is tracked |
| 4 | rst falls on the rising edge (sampling instant), samp falls on the falling edge |
| 5 to 14 | drv high. A trial bit is set on each rising edge, comp_clk rises on the falling edge, and the decision is registered on the next rising edge |
| 15 | drv falls and rst rises on the rising edge, dout is loaded and valid is high for this cycle, samp rises on the falling edge |

In continuous mode (continuous high) a sample is taken every 16 clocks, the
input is tracked for 4.5 clocks (281 ns) before each sampling instant, and
valid rises 11 clocks (687.5 ns) after it.

In single mode (continuous low) the controller waits in cycle 0 with the
input tracking. A conversion begins on the rising edge at which start is high
(cycle 0 to 1), or at the next cycle 0 if one is running. The sampling instant
is 3 clocks after that edge, and valid rises 14 clocks after it. A start
during a conversion is remembered, so several starts within one conversion are
served by one more conversion, sampled after the request. Dropping continuous
lets a running conversion finish.

rst_n clears the count, the pending request and the result register (samp and
rst go high, everything else low). It is asserted asynchronously, but its
release must be synchronised to clk by the integrator, because a release
within 1 ns of a rising edge is a recovery violation.

## Performance

Every row of the specification and every row the project added for its design
review is listed below, at the corners where it is held. An empty cell is a
corner at which the row is not held, and a figure in parentheses is printed
there for reference only. The source of a figure is one of:

- extracted: every analog leaf (cdac, preamp, strongarm, sr_latch, bias) is
  its extracted layout, capacitance only, and the gate decoders and kit
  buffers are their schematics (signoff prints such rows as "on the
  schematic", because any schematic cell in a bench marks the row so). The
  comparator benches reach the comparator through one MIM that stands for the
  array;
- model: embis/model.py, the split-array charge equations with the corner's
  extracted capacitors and MIM value, the comparator's input noise as a .noise
  estimate and kT/C of the top node;
- netlist: capacitors read from the extracted netlist, with the corner's MIM
  value from an AC run;
- RTL: the controller in Icarus, which no analog corner bears on;
- flow: the controller routed by OpenROAD and timed at the kit's slow and
  fast Liberty corners, which the tt column holds.

| row | limit | tt | ss_cold | ff_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| dac_rollover_dnl, worst of 31 rollovers | <= 0.5 LSB | 0.010 | 0.019 | 0.035 | extracted | CI | met |
| dac_rollover_dnl_stretch | <= 0.25 LSB | 0.010 | 0.019 | 0.035 | extracted | CI | met (stretch) |
| dac_mismatch_yield, 40 mismatch runs | >= 38 of 40 | | 40 of 40 | | extracted | CI | met |
| comp_resolve, 0.9 mV to a valid decision | <= 20 ns | | 1.27 ns | | extracted | CI | met |
| comp_offset, sigma of 40 mismatch runs | <= 5 mV | | 3.70 mV | | extracted | CI | met |
| convert_typical, eight DC levels at 1 MS/s, endpoint error | <= 1.5 LSB | 0.11 | | | extracted | CI | met |
| convert, the same at every corner | <= 1.5 LSB | 0.11 | 0.11 | 0.11 | extracted | CI | met |
| power, VDDA, VREF and VCM at 1 MS/s | <= 0.4 mW | 0.040 mW | | | extracted | CI | met |
| bias_startup, after a 1 us supply ramp | <= 5 us | 0.22 us | 0.99 us | 0.10 us | extracted | CI | met |
| enob, 4096-point sine 0.5 dB below full scale | >= 9.0 bits | 9.84 | 9.86 | 9.80 | model | CI | met |
| sfdr, the same sine | >= 66 dB | 82.5 dB | 83.1 dB | 83.7 dB | model | CI | met (stretch) |
| model_agreement, worst rollover DNL difference | <= 0.2 LSB | 0.007 | 0.007 | 0.007 | model against extracted | CI | met |
| logic_bench, conversions unlike the reference | 0 | 0 | | | RTL | CI | met |
| logic_reset, unknown output and register bits after reset | 0 | 0 | | | RTL | CI | met |
| logic_slack_slow, routed controller, ss_n40C_1v60 with max RC, 5 % derate | >= 0 ns | 0.495 ns | | | flow | CI | met |
| logic_slack_fast, routed controller, ff_100C_1v95 with min RC, 5 % derate | >= 0 ns | 0.203 ns | | | flow | CI | met |
| logic_route, detailed-route DRC and antenna violations | 0 | 0 | | | flow | CI | met |
| logic_gating_slow, gating check of the comp_clk gate, slow corner | >= 0 ns | 0.980 ns | | | flow | CI | met |
| logic_gating_fast, gating check of the comp_clk gate, fast corner | >= 0 ns | 0.328 ns | | | flow | CI | met |
| cdac_rollover_dnl, drawn cell alone (signoff/cdac.toml) | <= 0.5 LSB | 0.010 | 0.019 | 0.035 | extracted | CI | met |
| comparator_resolve, drawn comparator alone (signoff/comparator.toml) | <= 20 ns | | 1.28 ns | | extracted, schematic bias | CI | met |
| bias_startup_drawn, drawn bias alone (signoff/bias.toml) | <= 5 us | 0.36 us | 0.95 us | 0.08 us | extracted, schematic preamplifier as load | CI | met |
| reset_top, top distance from VCM at the sampling instant | <= 0.1 mV | | 1.3e-6 mV | | extracted | CI | met |
| reset_mid, mid distance from ground at the sampling instant | <= 0.1 mV | | 2.0e-10 mV | | extracted | CI | met |
| tg_tau, input gate time constant at 1.62 V | <= 30 ns | 3.0 ns | 4.1 ns | 2.5 ns | extracted load | CI | met |
| dac_step, top error at the comp_clk edge | <= 0.25 LSB | | 0.0012 | | extracted | CI | met |
| d5_weight, AC weight of d5 against the LSB sub-array, VREF's own path subtracted | <= 0.2 LSB | 0.009 | 0.011 | 0.036 | extracted | CI | met |
| top_low, lowest top plate voltage in conversion | >= -0.3 V | -0.097 V | -0.161 V | -0.093 V | extracted | CI | met |
| top_high, highest top plate voltage in conversion | <= 1.9 V | 0.966 V | 1.035 V | 0.947 V | extracted | CI | met |
| power_budget, VDDA, VREF and VCM at 1 MS/s | <= 0.045 mW | 0.040 mW | | | extracted | CI | met |
| comp_offset_drawn, offset of the drawn comparator without mismatch, absolute | <= 0.3 mV | 0.043 mV | 0.130 mV | 0.126 mV | extracted | CI | met |
| comp_recovery, preamplifier residue at the latch edge after a full-scale decision of the other sign, input-referred | <= 0.09 mV | 0.0024 mV | 0.040 mV | 0.033 mV | extracted | CI | met |
| bridge_top_lsb_coupling, top to plate4 to plate0, summed | <= 0.08 fF | 0 | 0 | 0 | netlist | CI | met |
| bridge_msb_excess, MSB top coupling out of proportion, alone and at a major rollover | <= 0.05 fF | 0.020 | 0.020 | 0.020 | netlist | CI | met |
| bridge_step_typical, predicted rollover step, signoff's extraction | <= 0.02 LSB | 0.002 | | | netlist | CI | met |
| bridge_step_extremes, the same | <= 0.105 LSB | | 0.014 | 0.026 | netlist | CI | met |
| shielded_step_typical, predicted rollover step, MIM planes in place | <= 0.02 LSB | 0.005 | | | shielded netlist | CI | met |
| shielded_step_extremes, the same in the corner's wiring style | <= 0.105 LSB | | 0.005 | 0.008 | shielded netlist | CI | met |
| shielded_agreement, signoff's and the shielded step apart, both nominal | <= 0.02 LSB | 0.007 | 0.006 | 0.008 | netlist | CI | met |

Every row is met. The worst slack at both flow corners is the removal check
of rst_n, and setup leaves 3.09 ns at the slow corner and 4.49 ns at the fast
one (doc/sar_logic.md). The gating check of the nor2b gate that makes comp_clk
is limited by hold at both corners. The eight converter codes are the ideal
ones at all three corners, so the 0.11 LSB is the quantisation of the chosen
levels. The comparator noise inside the ENOB rows is an estimate from .noise
of the preamplifier into the StrongARM input. ngspice has no periodic noise
analysis, and the StrongARM's own regeneration noise is left out. The 40
mismatch runs of dac_mismatch_yield read 0.039 LSB to 0.247 LSB at their
worst rollover.

### Runs

| run | command | commit | corners |
|---|---|---|---|
| CI | `signoff run` of signoff/cdac.toml, comparator.toml, bias.toml and embis.toml from .ci/run, in a fresh clone with an empty HOME | e95ea83 | every corner of each row |
| M | `signoff sim signoff/embis.toml model --corner CORNER -j 1 --out build/datasheet/model_CORNER`, as run by `make datasheet` | e95ea83 | tt, ss_cold, ff_hot, one run each |

signoff's "shielded netlist" is the array extracted again by the shielded
bench with the MIM planes in their place (doc/bridge.md). The M runs make the
plots below and printed the same model figures as CI.

## Other figures

These are printed by the CI run but are held by no row.

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| SINAD of the ENOB sine | 61.0 dB | 61.1 dB | 60.8 dB | model | CI |
| static DNL, worst code | 0.010 LSB | 0.025 LSB | 0.028 LSB | model | CI |
| static INL, worst code, endpoint | 0.008 LSB | 0.017 LSB | 0.025 LSB | model | CI |
| gain error | -0.001 % | 0.001 % | -0.003 % | model | CI |
| offset | -0.001 LSB | -0.009 LSB | 0.011 LSB | model | CI |
| comparator input noise (.noise estimate) | 145 uV | 125 uV | 183 uV | extracted | CI |
| kT/C of both top nodes, differential | 66 uV | 55 uV | 78 uV | model | CI |
| top node capacitance, one side | 1879 fF | 2152 fF | 1632 fF | netlist | CI |
| preamplifier tail current, bias bench | 14.8 uA | 9.2 uA | 21.7 uA | extracted | CI (bias) |
| bias cell supply current, bias bench | 1.85 uA | 1.27 uA | 2.68 uA | extracted | CI (bias) |
| preamplifier gain, comp bench | 5.81 | 5.28 | 4.84 | extracted | CI (comp) |
| preamplifier output common mode, comp bench | 0.494 V | 0.333 V | 0.654 V | extracted | CI (comp) |
| comparator resolve time, comp bench | 0.85 ns | 1.27 ns | 0.70 ns | extracted | CI (comp) |
| VDDD power of the 26 kit buffers, adc bench | 2.4 uW | 1.8 uW | 3.7 uW | extracted | CI (adc) |

The model's static figures hold no noise and no mismatch. Capacitor mismatch
is covered by the 40 transistor runs of dac_mismatch_yield and by
`make montecarlo`.

## Power

Analog power is what VDDA, VREF and VCM deliver while converting at 1 MS/s,
averaged over seven conversions of the adc bench (eight DC levels of
alternating sign, the first conversion left out). VDDD, which feeds the 26
kit buffers inside embis_adc that drive the DAC controls, is printed apart
and held by no row. The split comes from the current of a 0 V ammeter on each
leaf's supply over the same window, since the extracted leaves keep no device
names (embis/power.py, which checks that every instance of those cells takes
VDDA through its own ammeter and that the parts add up to power_mw). The
decoders are what VDDA delivers beyond the named blocks: the eleven gate
decoders of each DAC side, and leakage. Figures in uW from the CI run:

| block | supply | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| preamplifier, 15-unit tail mirrored from the bias | VDDA | 26.6 | 15.0 | 42.9 |
| bias, two 1 uA branches and the start-up branch | VDDA | 3.3 | 2.1 | 5.3 |
| StrongARM and SR latch | VDDA | 4.6 | 3.2 | 7.9 |
| gate decoders and leakage | VDDA | 1.3 | 1.0 | 3.5 |
| reference, plate drivers charging the array | VREF | 4.3 | 4.8 | 3.8 |
| common mode, top reset | VCM | 0.0 | 0.0 | 0.0 |
| analog power, power_mw | | 40.1 | 26.0 | 63.5 |
| control buffers, apart | VDDD | 2.4 | 1.8 | 3.7 |

The preamplifier's tail is a static current and sets 66 % of the power at tt.
Its 14.8 uA at tt becomes 9.2 uA at ss_cold and 21.7 uA at ff_hot with the
bias (beta multiplier with a res_high_po resistor), and the supply moves with
the corner too, so the power runs from 26 uW to 64 uW. The row power_budget
holds 45 uW at tt, where the specification's power row is stated. The VCM
figure is under 0.01 uW at every corner.

The figure of merit is the Walden figure, P / (2^ENOB x fs), with the analog
power of the adc bench and the model's ENOB of the enob row, both from the CI
run:

| corner | power | ENOB | Walden figure |
|---|---|---|---|
| tt | 40.1 uW | 9.84 bits | 44 fJ per conversion step |
| ss_cold | 26.0 uW | 9.86 bits | 28 fJ per conversion step |
| ff_hot, the worst | 63.5 uW | 9.80 bits | 71 fJ per conversion step |

The first front end, with a 60 uA tail, drew 137 uW at tt for 9.79 bits,
about 155 fJ per step (CI run on commit 458a9d9). The ENOB is the model's,
with the comparator noise as a .noise estimate, kT/C and no capacitor
mismatch, for a sine at 98 kHz (doc/model.md), so the figure holds for a held
or slow input. With VDDD counted as well it is 46 fJ per step at tt.

The preamplifier's output common mode (0.49 V at tt, 0.33 V at ss_cold and
0.65 V at ff_hot, comp bench) is the StrongARM's input common mode. At each
corner the comp bench resolves 0.9 mV at that level after a full-scale
decision of the other sign, so the common mode is inside the StrongARM's
working range there. The preamplifier's gain is 5.81 at tt, 5.28 at ss_cold
and 4.84 at ff_hot. After a full-scale decision the preamplifier output comes
back within 0.040 mV, input-referred, of its settled value by the next latch
edge half a cycle later at every corner (row comp_recovery), so no clamp or
output equalisation is needed.

## Drawn front end against its schematic

The front end was signed off on its schematics in the CI run on commit
601db1d and on its extraction in the CI run on e95ea83. These rows moved by
more than a tenth of their margin:

| row | corner | schematic | extracted | limit | cause |
|---|---|---|---|---|---|
| comp_recovery | ss_cold | 0.0055 mV | 0.040 mV | 0.09 mV | each preamplifier output carries 13.3 fF of wiring (9.2 fF in the preamplifier, 3.6 fF on the StrongARM's input bars and the 0.5 fF estimate between them) against the 5 fF estimate of the schematic, so its time constant with the 65 kohm load is longer and more of a full-scale step is left after the half cycle |
| comp_recovery | ff_hot | 0.0054 mV | 0.033 mV | 0.09 mV | the same |
| comp_offset, sigma of 40 runs | ss_cold | 3.55 mV | 3.70 mV | 5 mV | the preamplifier's gain at ss_cold is 5.28 against 5.44, because the tail is 9.2 uA against 10.0 uA, so the StrongARM's mismatch counts for more at the input. The bias resistor is drawn as four segments, each with its own contact heads, about 3 % more resistance than one 92 um device at ss_cold |

The other rows moved by less: comp_resolve 0.80 ns to 1.27 ns (limit 20 ns),
bias_startup 0.63 us to 0.99 us at ss_cold (limit 5 us), power 40.1 uW at tt
in both. Without mismatch the drawn comparator's offset is 0.04 mV to 0.13 mV,
the same as the schematic's to within the 0.08 mV step of the bisection, after
the StrongARM's outputs were balanced (doc/notes/strongarm-output-balance.md).
The comparator noise estimate fell from 166 uV to 145 uV at tt, because the
outputs' wiring narrows the band of the preamplifier's output noise.

## Plots

The plots are made by `make datasheet`, which runs the M set and the
comparator sweep below, then scripts/datasheet.py. The script rebuilds the
model of each corner from its model.json, checks that it gives the rollover
DNL, ENOB and SFDR that the run printed, and stops on any missing run or
figure.

![Static DNL and INL of the model at tt](datasheet_linearity.png)

Static DNL and INL of the model at tt from the transitions of the rebuilt
converter, without noise or mismatch (run M at tt). The spikes at codes 256
and 768 come from the top coupling of the MSB groups that is out of
proportion to their units at those major rollovers (0.020 fF at most), which
no bridge can remove. Elsewhere a rollover reads the bridge step of signoff's
extraction, +0.002 LSB.

![Spectrum of the model at ff_hot](datasheet_spectrum.png)

Spectrum of the 4096-point sine of the enob row at ff_hot, the corner of the
lowest ENOB (run M at ff_hot, model with noise). The sine has 401 cycles and
lies 0.5 dB below full scale, and no window is applied.

![Rollover DNL at the three corners](datasheet_rollover.png)

Rollover DNL of the 31 rollovers at each corner, the model as lines and the
transistor DAC on the extracted array as circles (run M, which holds both
lists). Both read signoff's extraction, which is nominal at every corner, so
the shift of about -0.015 LSB at ss_cold and +0.025 LSB at ff_hot is the drift
of C0 against fixed wiring. The bridge is centred on the shielded extraction in
each corner's own wiring style, where the wiring follows the corner too and
the predicted steps are +0.005 LSB at ss_cold and -0.008 LSB at ff_hot.

![Comparator resolve time at ss_cold](datasheet_comparator.png)

Resolve time of the comparator at ss_cold against the top-plate difference at
the clock edge, from clock to a valid decision, the worse of both polarities,
each after a large decision of the other sign (extracted front end). It was
made by `signoff sim signoff/embis.toml comp --corner ss_cold -j 1 --at
vsmall=0.01m,0.02m,0.05m,0.1m,0.2m,0.45m,1m,2m,5m,10m,50m --out
build/datasheet/comp_sweep` on commit e95ea83, with the drawn low-power front end. The deck scales its plate
step for 0.9 mV alone, so only that level is scaled and its resolve_ns is the row's
figure. At the other levels the plate step is left unscaled, the deck prints
resolve_ns as failed, and the plot takes the rise and fall delays, which the
deck measures whenever all four decisions are right, against the top
difference read with the latch held in reset.

The smallest level plotted, 18 uV, resolves in 1.69 ns. An earlier run of the
same command on the first front end with vsmall=0.005m added (out folder build/ds/comp_ss_cold) put
9 uV on top, and there both small trials repeated the previous decision. The
9 uV run and the two lowest points (18 uV and 37 uV) lie below the simulator's
relative tolerance on the top plates (reltol 1e-4 of 0.45 V, about 45 uV), so
they show the simulated circuit rather than a property of the comparator. Below about 0.2 mV the
comparator's own noise (125 uV rms at ss_cold, .noise estimate) decides the
outcome in any case.
