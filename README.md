# Embis

Embis is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the column
readout of an imaging chip. It samples the input on the bottom plates of the
MSB sub-array of two 5+5-bit split-capacitor DACs, compares the top plates with
a preamplified StrongARM comparator, and is sequenced by a 16-cycle SAR
controller in SystemVerilog. Full scale is 1.8 V peak-to-peak differential
(VREF = 0.9 V), so one LSB is 1.758 mV, and the transfer is
code = floor(vdiff/LSB + 511.5).

What sets Embis apart is its bridge capacitor. It is sized as the total
capacitance from the LSB-side node (mid) to the top plate from the
split-array charge equations with the LSB-side parasitic CpL and the
parasitic across each unit (chi), rather than from nominal units. In this
first cut those parasitics are the schematic's wire-load estimates
(CpL = 10 fF, 2 % across each unit). The drawn and extracted array comes later.

```
 vinp --[cdac P: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topp--+
                                                          +--[preamp]--[strongarm]--[sr_latch]--comp--> sar_ctrl
 vinn --[cdac N: x 16 8 4 2 1 | Cb | 16 8 4 2 1 t]--topn--+      ^ pbias                                    |
                                                              [bias]               dp[9:0] dn[9:0] samp drv rst
 vref (0.9 V), vcm (0.45 V) --> both cdac                                          comp_clk, dout[9:0], valid
```

## Results

RESULTS_TABLE

## Blocks

| file | content |
|---|---|
| spice/cdac.spice | one DAC side: 32 MSB-side units with the input-only unit, 32 LSB-side units with the termination, the bridge, resets and bottom-plate switches |
| spice/bpswitch.spice | input transmission gate and split-gate plate driver (bpswitch), driver alone for the LSB groups (bpdriver) |
| spice/preamp.spice | PMOS LVT pair with res_high_po loads, tail mirrored from the bias |
| spice/strongarm.spice | StrongARM latch, reset while its clock is low |
| spice/sr_latch.spice | SR latch holding the decision through the StrongARM reset |
| spice/bias.spice | constant-gm beta multiplier with a res_high_po resistor and a start-up branch |
| spice/comparator.spice | preamp, StrongARM and SR latch |
| spice/embis_adc.spice | both DAC sides, comparator, bias and the kit buffers that drive the DAC controls |
| rtl/sar_ctrl.sv | SAR controller; rtl/sar_cosim.sv wraps it for ngspice's d_cosim |
| embis/ | endpoint fit, DNL and INL (linearity.py) and log reading (readout.py) |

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
make sim     # one conversion run at the typical corner (adc bench)
make test    # pytest, then signoff run signoff/embis.toml
```

`make test` is the command that CI runs (.ci/run). One bench at one corner is
run with `signoff sim signoff/embis.toml BENCH --corner tt`.

Python 3 with numpy, scipy and pytest, ngspice 45 with its Icarus bridge
(ivlng), Icarus Verilog and the SKY130 PDK under $PDK_ROOT are needed.
