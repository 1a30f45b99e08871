# Crossings

The three corners of the limits file pair a slow process with cold, low supply
and high R and C, and a fast process with hot, high supply and low R and C.
The crossings pair them the other way. They are kept in scripts/crossings.toml,
which includes signoff/embis.toml and adds four corners, so CI never runs them.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 85 C | typical |
| ss_hot_lowv | ss | 1.62 V | 85 C | typical |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |

VREF stays at 0.9 V and VCM at 0.45 V at every crossing.

## Run

The figures below were made by `make crossings`, which runs
`python3 scripts/crossings.py`. It runs the dac, step, tg, reset, comp, bias
and adc benches once at each crossing, at most three at a time, each with
`signoff sim scripts/crossings.toml BENCH --corner NAME -j 1 --samples 0` in its
own folder under build/crossings/, and writes every printed figure to
build/crossings/table.md. The run was made on commit c03f5e0, with the drawn
array and its resized bridge, so every DAC figure comes from the extracted
layout and the other blocks from their schematics.

## Figures

| bench | figure | row | ff_hot_lowv | ss_hot_lowv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| dac | rollover_dnl_lsb | 0.5 LSB | 0.0493 | 0.0510 | 0.0709 | 0.0924 |
| step | error_lsb | 0.25 LSB | 0.00006 | 0.00024 | 0.00054 | 0.00006 |
| tg | tau_ns at 1.62 V | 30 ns | 2.85 | 3.23 | 3.13 | 3.25 |
| reset | top_error_mv | 0.1 mV | 2.6e-06 | 3.5e-06 | 1.3e-06 | 1.9e-06 |
| reset | mid_error_mv | 0.1 mV | 3.4e-10 | 5.5e-10 | 1.9e-10 | 1.3e-10 |
| comp | resolve_ns | 20 ns | 0.640 | 0.879 | 0.807 | 0.475 |
| comp | kick_residue_mv |  | 0.0008 | 0.0011 | 0.0005 | 0.0002 |
| comp | preamp_min_v |  | -0.481 | -0.431 | -0.637 | -0.750 |
| comp | preamp_max_v |  | 1.121 | 1.170 | 0.822 | 1.184 |
| bias | startup_us | 5 us | 0.000 | 0.000 | 0.028 | 0.000 |
| bias | tail_current_ua |  | 66.4 | 64.7 | 55.4 | 61.8 |
| adc | max_error_lsb | 1.5 LSB | 0.1129 | 0.1129 | 0.1128 | 0.1128 |
| adc | power_mw |  | 0.135 | 0.130 | 0.113 | 0.158 |
| adc | top_min_v | -0.3 V | -0.034 | -0.054 | -0.102 | -0.141 |
| adc | top_max_v | 1.9 V | 1.037 | 1.035 | 1.026 | 0.947 |
| adc | plate_dip_v |  | -0.112 | -0.101 | -0.111 | -0.159 |
| adc | top_dip_v |  | 0.308 | 0.317 | 0.309 | 0.262 |
| adc | plate_min_v |  | -0.127 | -0.126 | -0.116 | -0.159 |
| adc | gate_charge_fc |  | 0.153 | 0.039 | 0.001 | 0.570 |

Every adc code is the ideal one at every crossing. The row power is stated at
tt only and is shown here for reference.

## Rerun on the redrawn array

After the array was redrawn with met4 only in the channels and the bridge was
recentred (5.155 um x 5.060 um), the DAC's own benches and the comparator
bench, whose array model took the shielded extraction's figures, were run again
with `python3 scripts/crossings.py --bench dac --bench step --bench comp` on
commit 458a9d9. The tg, reset, bias and adc benches were not rerun. The table
above holds the earlier run, and these figures replace its dac, step and comp
lines:

| bench | figure | row | ff_hot_lowv | ss_hot_lowv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| dac | rollover_dnl_lsb | 0.5 LSB | 0.0098 | 0.0111 | 0.0365 | 0.0199 |
| step | error_lsb | 0.25 LSB | 0.00006 | 0.00030 | 0.00055 | 0.00006 |
| comp | resolve_ns | 20 ns | 0.640 | 0.879 | 0.807 | 0.475 |
| comp | kick_residue_mv |  | 0.0007 | 0.0011 | 0.0005 | 0.0001 |
| comp | preamp_min_v |  | -0.481 | -0.431 | -0.636 | -0.749 |
| comp | preamp_max_v |  | 1.120 | 1.169 | 0.822 | 1.183 |

## Misses

Nothing stopped working or missed a row at the crossings. The lowest top
voltage is -0.141 V at ff_hot_highrc. Before the pull-down gate of the plate
drivers was slowed, top went to -0.312 V at ss_cold_lowrc and -0.339 V at
ff_hot_highrc on the bit-8 trial after a full-scale input (schematic DAC,
doc/notes/top-below-ground-on-trials.md).
