# Embis

Embis is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the column
readout of an imaging chip. It samples the input on the bottom plates of the
MSB sub-array of two 5+5-bit split-capacitor DACs, compares the top plates with
a preamplified StrongARM comparator, and is sequenced by a 16-cycle SAR
controller in SystemVerilog. Full scale is 1.8 V peak-to-peak differential
(VREF = 0.9 V), so one LSB is 1.758 mV, and the transfer is
code = floor(vdiff/LSB + 511.5). Pins, operating conditions, timing and every
figure per corner are in the datasheet, doc/datasheet.md.

What sets Embis apart is its bridge capacitor. It is sized as the total
capacitance from the LSB-side node (mid) to the top plate from the
split-array charge equations with the LSB-side parasitic CpL and the
parasitic across each unit (chi), rather than from nominal units. Those
parasitics are read from the extracted layout of the array with the MIM
planes in their place, because the kit's extraction reads metal near a capm as
coupling through it (CpL = 16.9 fF and 0.5 % across each MSB-side unit at tt),
and the bridge MIM is centred between the targets of the slow-cold and
fast-hot corners, each extracted in its own wiring style (doc/bridge.md).

Every analog leaf is drawn by a short klayout.db script that reads its sizes
from the leaf's SPICE file, and every bench simulates the extractions. The
pictures and the matching of each cell are in the datasheet's Layout section.

| cell | area | picture |
|---|---|---|
| cdac, one DAC side | 161.9 um x 72.2 um, 11688 um2 | doc/cdac_layout.png |
| preamp | 29.9 um x 27.9 um, 835 um2 | doc/preamp_layout.png |
| strongarm | 18.8 um x 12.2 um, 230 um2 | doc/strongarm_layout.png |
| sr_latch | 4.9 um x 6.1 um, 30 um2 | doc/sr_latch_layout.png |
| bias | 34.6 um x 17.2 um, 596 um2 | doc/bias_layout.png |

![Drawn DAC side](doc/cdac_layout.png)

```
 vinp --[cdac P: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topp--+
                                                          +--[preamp]--[strongarm]--[sr_latch]--comp--> sar_ctrl
 vinn --[cdac N: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topn--+      ^ pbias                                    |
                                                              [bias]               dp[9:0] dn[9:0] samp drv rst
 vref (0.9 V), vcm (0.45 V) --> both cdac                                          comp_clk, dout[9:0], valid
```

The front end draws 15 uA in its preamplifier tail and 1 uA in each bias
branch, so the converter takes 40 uW of analog power at 1 MS/s at tt, a
Walden figure of 44 fJ per conversion step at the model's 9.84 bits. Where
the power goes is in the datasheet's Power section.

## Results

The figures below come from the `signoff run` of .ci/run in a fresh clone of
commit e95ea83 with an empty HOME. They are taken at the corners of the
limits file: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C). The worst corner is named. Every analog
leaf in every bench is its extracted layout (capacitance only), and the gate
decoders and kit buffers are their schematics. signoff's table marks a row
"on the schematic" whenever any cell of its bench is simulated from its SPICE
netlist, which is true of every bench that has the kit buffers.

| row | limit | worst | where | DAC |
|---|---|---|---|---|
| rollover DNL, 31 rollovers, differential DAC | 0.5 LSB (stretch 0.25) | 0.035 LSB | ff_hot | extracted |
| same row on the drawn cell alone (signoff/cdac.toml) | 0.5 LSB | 0.035 LSB | ff_hot | extracted |
| runs with every rollover within 0.5 LSB, 40 mismatch runs | 38 of 40 | 40 of 40 (worst run 0.247 LSB) | ss_cold | extracted |
| comparator, 0.9 mV to a valid decision | 20 ns | 1.27 ns | ss_cold | array as one MIM |
| same row on the drawn comparator alone (signoff/comparator.toml) | 20 ns | 1.28 ns | ss_cold | array as one MIM |
| comparator offset sigma, 40 mismatch runs | 5 mV | 3.70 mV | ss_cold | array as one MIM |
| drawn comparator's offset without mismatch | 0.3 mV | 0.130 mV | ss_cold | array as one MIM |
| whole converter, eight DC levels at 1 MS/s, endpoint error | 1.5 LSB | 0.11 LSB | every corner | extracted |
| analog power (VDDA, VREF, VCM) at 1 MS/s | 0.4 mW | 0.040 mW | tt | extracted |
| the same against the power budget | 45 uW | 40.1 uW (44 fJ per conversion step) | tt | extracted |
| bias start-up after a 1 us ramp | 5 us | 0.99 us | ss_cold | none |
| same row on the drawn bias alone (signoff/bias.toml) | 5 us | 0.95 us | ss_cold | none |
| model ENOB, 4096-point sine 0.5 dB below full scale | 9.0 bits | 9.80 bits | ff_hot | extracted (model) |
| model SFDR, the same sine | 66 dB (stretch) | 82.5 dB | tt | extracted (model) |
| model against the transistor DAC, rollover DNL | 0.2 LSB | 0.007 LSB | ff_hot | extracted |
| SAR testbench, conversions unlike the reference | 0 | 0 | RTL | none |
| SAR reset test, unknown output and register bits | 0 | 0 | RTL | none |
| SAR flow, slack at the slow and fast corners, route violations | 0 ns, 0 ns, 0 | 0.495 ns, 0.203 ns, 0 | flow corners | none |
| SAR flow, gating check of the comp_clk gate at the slow and fast corners | 0 ns, 0 ns | 0.980 ns, 0.328 ns | flow corners | none |
| top reset error at the sampling instant | 0.1 mV | 1.3e-6 mV | ss_cold | extracted |
| mid reset error at the sampling instant | 0.1 mV | 2.0e-10 mV | ss_cold | extracted |
| input TG time constant, 0 V to 0.9 V, at 1.62 V | 30 ns | 4.1 ns | ss_cold | extracted load |
| DAC step error at the comp_clk edge | 0.25 LSB | 0.0012 LSB | ss_cold | extracted |
| AC weight of d5 against the LSB sub-array, VREF's own path subtracted | 0.2 LSB | 0.036 LSB | ff_hot | extracted |
| lowest and highest top plate voltage in conversion | -0.3 V, 1.9 V | -0.161 V, 1.035 V | ss_cold | extracted |
| preamplifier residue after a full-scale decision of the other sign, input-referred | 0.09 mV | 0.040 mV | ss_cold | array as one MIM |
| top coupling to the LSB plate nets, summed | 0.08 fF | 0 fF | every corner | extracted |
| MSB group top coupling out of proportion, alone and at a major rollover | 0.05 fF | 0.020 fF | every corner | extracted |
| predicted rollover step, signoff's extraction | 0.02 LSB at tt, 0.105 LSB at the extremes | 0.002 LSB, 0.026 LSB | tt, ff_hot | extracted |
| predicted rollover step, MIM planes in place, corner's wiring style | 0.02 LSB at tt, 0.105 LSB at the extremes | 0.005 LSB, 0.008 LSB | tt, ff_hot | extracted (shielded) |
| the two extractions' predicted steps apart, both nominal | 0.02 LSB | 0.008 LSB | ff_hot | extracted |

The eight converter codes are the ideal ones, floor(vdiff/LSB + 511.5), at
all three corners, so the 0.11 LSB is the quantisation of the chosen levels.
The power budget row, the drawn comparator's offset and the rows below the
SAR flow are the project's own: the budget of the low-power front end, the
balance of the drawn comparator, and the design review findings
(doc/design_review.rst). Every drawn cell passes KLayout's and Magic's DRC and
netgen's LVS, and signoff/cdac.toml, signoff/comparator.toml and
signoff/bias.toml each sign off their cells (SIGNOFF PASS). The four planted
faults (tests/faults) are each caught by their row, and the verdict of
signoff/embis.toml is SIGNOFF PASS. The run took 21 min 38 s on 8 cores:
1 min 26 s of pytest, 1 min 46 s of the cdac rows, 20 s of the comparator
and bias rows, 14 min 46 s of the embis rows and 3 min 11 s of the four
planted faults. The rows that moved by more than a tenth of their margin
when the front end was drawn are listed, with their causes, in the
datasheet's section on the drawn front end. The 40 mismatch runs of
the dac bench each take about 100 s of CPU at signoff's tolerance against the
30 s budget (doc/notes/dac-bench-tolerance.md).

signoff's pex extracts metal near a capm as coupling through it, and at
nominal wiring for every corner, so the shielded bench extracts the array again
with the MIM planes in their place and in the corner's wiring style, and the
bridge is centred on that extraction. signoff/pending keeps a 'tool:' row for
this.
The bridge figures of both extractions, before and after the redraw, are in
doc/bridge.md, and the runs at the four crossings of the corners are in
doc/crossings.md. The model's comparator noise is a .noise estimate
(doc/model.md).

## Blocks

| file | content |
|---|---|
| spice/cdac.spice | the drawn DAC side: 32 MSB-side units with the input-only unit, 32 LSB-side units with the termination, the bridge, resets and bottom-plate switches |
| spice/bpswitch.spice | input transmission gate and plate driver of an MSB group (bpswitch), driver alone for the LSB groups (bpdriver) |
| spice/bpdecode.spice | break-before-make gate decoders of the plate drivers, one a group, kept schematic |
| spice/dac_side.spice | one DAC side as the converter uses it: cdac and its decoders |
| layout/cdac.py, preamp.py, strongarm.py, sr_latch.py, bias.py | klayout.db scripts that draw each analog leaf from the sizes of its SPICE file (`make layout`), with the device functions they share in layout/devices.py; layout/picture.py draws doc/CELL_layout.png (`make picture`), and layout/implants.py checks the source and drain implants of each drawn cell |
| layout/magic-mim-planes.patch | the change that the shielded bench makes to a copy of the kit's Magic technology file: the MIM planes between the metals, and the capm given met4's coupling |
| spice/preamp.spice | PMOS LVT pair with res_high_po loads, 15 uA tail mirrored from the bias |
| spice/strongarm.spice | StrongARM latch, reset while its clock is low |
| spice/sr_latch.spice | SR latch holding the decision through the StrongARM reset |
| spice/bias.spice | constant-gm beta multiplier of 1 uA branches with a res_high_po resistor and a start-up branch |
| spice/comparator.spice | preamp, StrongARM and SR latch, with wire estimates for the nets between them and a 0 V ammeter on each one's supply for the power by block |
| spice/embis_adc.spice | both DAC sides, comparator, bias and the kit buffers that drive the DAC controls |
| rtl/sar_ctrl.sv | SAR controller with continuous and single-conversion modes (doc/sar_logic.md); rtl/sar_cosim.sv wraps it for ngspice's d_cosim in continuous mode |
| tests/sar_tb.sv | self-checking testbench and reset test of the controller in Icarus, run by benches/sar_tb.py (`make sar_tb`) |
| flow/ | the controller through the kit's stock OpenROAD flow on sky130hd (config.mk, constraint.sdc) and its timing at one corner at a time, run by flow/sar_flow.py (`make flow`) |
| embis/ | endpoint fit, DNL and INL (linearity.py), log reading (readout.py), the bridge sizing from a netlist's capacitors (bridge.py), the extraction with the MIM planes in their place (shielded.py), the split-array model (model.py, doc/model.md), sine figures (spectrum.py), the adc bench's power by block (power.py) and ngspice runs of the command benches (ngspice.py) |
| benches/bridge.py, benches/shielded.py | the bridge figures of signoff's extraction, and of the array extracted again with the MIM planes in their place, in the nominal and the corner's wiring style (doc/bridge.md) |
| benches/model.py | the model bench: MIM and comparator .noise runs, the transistor DAC on the extraction, and the model's ENOB, SFDR and agreement |
| scripts/ | what the make targets outside CI run: the bridge centring (bridge_centre.py), the crossings and their corners (crossings.py, crossings.toml), the datasheet plots (datasheet.py), and the model's Monte Carlo and speed (model_montecarlo.py, model_benchmark.py) |

The converter benches run the SAR logic in Icarus through d_cosim, behind kit
sky130_fd_sc_hd buffers simulated as transistors. Every other part is
transistors of the kit's 1.8 V devices, cap_mim_m3_1 units and res_high_po
resistors.

## Use

The project needs `signoff`, the sign-off command installed on the machine.
Its last line is its verdict, and only SIGNOFF PASS is signed off. Rows that
are not met yet, and parts of the specification not built yet, are listed in
signoff/pending, which CI prints.

From a fresh clone:

```
make layout  # draws build/cdac.gds, preamp.gds, strongarm.gds, sr_latch.gds and bias.gds
make sim     # one conversion run at the typical corner (adc bench)
make test    # pytest, then signoff run on signoff/cdac.toml, comparator.toml, bias.toml and embis.toml
make bridge  # shielded bench at ss_cold and ff_hot, and the centred bridge MIM
```

`make test` is the command that CI runs (.ci/run). `make crossings` runs the
shortest bench of each block at four extra corners outside CI
(doc/crossings.md). `make montecarlo` compares the model over MIM mismatch
with the 40 transistor runs of the dac bench, and `make benchmark` times the
model against the transistor converter (doc/model.md). `make sar_tb` and
`make flow` run the SAR logic's testbench and its OpenROAD flow alone. `make datasheet` runs the model bench at each corner and a
comparator sweep at ss_cold, then draws the plots of doc/datasheet.md with
scripts/datasheet.py. One bench at one corner is
run with `signoff sim signoff/embis.toml BENCH --corner tt`.

Python 3 with numpy, scipy, pytest and klayout (and matplotlib for
`make datasheet`), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Magic, GNU patch, netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, Yosys and the SKY130 PDK under
$PDK_ROOT are needed.
