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

## Rerun on the low-power front end

After the preamplifier tail went to 15 uA with 96 um loads and the bias units
to 1 uA (doc/datasheet.md, Power), the comparator, bias and converter benches
were run again with `python3 scripts/crossings.py --bench comp --bench bias
--bench adc` on commit 6e00eb1. The DAC's own benches (dac, step, tg, reset)
hold no front-end device and were not rerun. These figures replace the comp,
bias and adc lines of the tables above:

| bench | figure | row | ff_hot_lowv | ss_hot_lowv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| comp | resolve_ns | 20 ns | 0.633 | 0.872 | 0.800 | 0.475 |
| comp | recovery_residual_mv | 0.09 mV | 0.0023 | 0.0001 | 0.0043 | 0.0080 |
| comp | kick_residue_mv |  | 0.0009 | 0.0005 | 0.0002 | 0.0007 |
| comp | preamp_gain |  | 4.93 | 5.61 | 5.39 | 5.01 |
| comp | preamp_cm_v |  | 0.554 | 0.512 | 0.354 | 0.632 |
| comp | preamp_min_v |  | -0.515 | -0.449 | -1.022 | -0.910 |
| comp | preamp_max_v |  | 1.075 | 1.124 | 0.818 | 1.147 |
| bias | startup_us | 5 us | 0.095 | 0.445 | 0.707 | 0.075 |
| bias | tail_current_ua |  | 16.2 | 15.7 | 13.5 | 16.2 |
| bias | bias_supply_ua |  | 1.96 | 1.95 | 1.82 | 2.08 |
| bias | startup_sense_v |  | 0.0017 | 0.0009 | 0.00003 | 0.0120 |
| adc | max_error_lsb | 1.5 LSB | 0.1129 | 0.1129 | 0.1128 | 0.1128 |
| adc | power_mw |  | 0.0398 | 0.0367 | 0.0320 | 0.0513 |
| adc | power_preamp_uw |  | 26.2 | 25.4 | 21.9 | 32.0 |
| adc | power_bias_uw |  | 3.2 | 3.2 | 3.0 | 4.1 |
| adc | power_latch_uw |  | 4.4 | 2.9 | 2.5 | 6.9 |
| adc | power_rest_uw |  | 1.8 | 1.0 | 0.9 | 3.4 |
| adc | power_vref_uw |  | 4.3 | 4.3 | 3.8 | 4.9 |
| adc | power_vddd_mw |  | 0.0019 | 0.0017 | 0.0016 | 0.0035 |
| adc | top_min_v | -0.3 V | -0.042 | -0.060 | -0.088 | -0.138 |
| adc | top_max_v | 1.9 V | 1.026 | 1.026 | 1.015 | 0.940 |
| adc | plate_min_v |  | -0.116 | -0.115 | -0.101 | -0.145 |
| adc | gate_charge_fc |  | 0.124 | 0.030 | 0.004 | 0.404 |

Every adc code is the ideal one at every crossing. The power rows (power
and power_budget) are stated at tt only. The crossings configuration runs
every row at the crossing, so it printed power_budget as missed at
ff_hot_highrc (0.0513 mW against 0.045 mW), where the high supply and the fast
process raise the tail and the StrongARM's switching current. On commit 6e00eb1
the comp bench did not yet list recovery_residual_mv as printed as it is, so
signoff called the row not measured at ff_hot_lowv and ss_hot_lowv, where the
figure is 2.3 uV and 0.14 uV; the figures above are the deck's. The slowest
start-up is 0.71 us at ss_cold_lowrc, against 0.63 us at ss_cold, and the
bias cell draws at most 2.1 uA at a crossing.

## Rerun on the drawn front end

With every analog leaf drawn and extracted (doc/datasheet.md, Layout), the
comparator, bias and converter benches and the comparator's offset bench were
run again with `python3 scripts/crossings.py --bench comp --bench comp_offset
--bench bias --bench adc` on commit e95ea83, with comp_offset added to the
script's list of benches. The DAC's own benches were not rerun. These figures
replace the comp, bias and adc lines of the tables above:

| bench | figure | row | ff_hot_lowv | ss_hot_lowv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| comp | resolve_ns | 20 ns | 0.934 | 1.307 | 1.271 | 0.707 |
| comp | recovery_residual_mv | 0.09 mV | 0.0168 | 0.0013 | 0.0285 | 0.0455 |
| comp | kick_residue_mv |  | 0.0004 | 0.0006 | 0.0006 | 0.0001 |
| comp | preamp_gain |  | 4.82 | 5.52 | 5.23 | 4.73 |
| comp | preamp_cm_v |  | 0.574 | 0.494 | 0.337 | 0.655 |
| comp | preamp_min_v |  | -0.331 | -0.517 | -0.914 | -0.692 |
| comp | preamp_max_v |  | 1.071 | 1.058 | 0.826 | 1.144 |
| comp_offset | offset_abs_mv, no mismatch | 0.3 mV | 0.127 | 0.043 | 0.042 | 0.215 |
| bias | startup_us | 5 us | 0.125 | 0.275 | 0.981 | 0.125 |
| bias | tail_current_ua |  | 16.3 | 14.6 | 12.4 | 16.3 |
| bias | bias_supply_ua |  | 1.92 | 1.86 | 1.73 | 2.05 |
| bias | startup_sense_v |  | 0.0018 | 0.0010 | 0.00004 | 0.0122 |
| adc | max_error_lsb | 1.5 LSB | 0.1128 | 0.1129 | 0.1128 | 0.1128 |
| adc | power_mw |  | 0.0406 | 0.0356 | 0.0309 | 0.0526 |
| adc | power_preamp_uw |  | 26.3 | 23.7 | 20.2 | 32.2 |
| adc | power_bias_uw |  | 3.1 | 3.0 | 2.8 | 4.1 |
| adc | power_latch_uw |  | 5.0 | 3.6 | 3.2 | 7.9 |
| adc | power_rest_uw |  | 1.9 | 1.1 | 1.0 | 3.5 |
| adc | power_vref_uw |  | 4.3 | 4.3 | 3.8 | 4.9 |
| adc | power_vddd_mw |  | 0.0020 | 0.0019 | 0.0018 | 0.0037 |
| adc | top_min_v | -0.3 V | -0.037 | -0.057 | -0.085 | -0.131 |
| adc | top_max_v | 1.9 V | 1.024 | 1.025 | 1.014 | 0.936 |
| adc | plate_min_v |  | -0.119 | -0.117 | -0.100 | -0.144 |
| adc | gate_charge_fc |  | 0.138 | 0.054 | 0.022 | 0.435 |

Every adc code is the ideal one at every crossing, and every row is met but
power_budget at ff_hot_highrc (0.0526 mW against 0.045 mW), a row stated at tt
only. The script's table could not read the comp_offset logs, because the
bisection prints its top difference (vdread) once a step and the log reader
refuses a name printed twice with different values, so the comp_offset line
above is taken from signoff's row lines of the same runs. The drawn
comparator's offset without mismatch is largest at ff_hot_highrc, 0.215 mV
against 0.126 mV at ff_hot. The slowest start-up is 0.98 us at
ss_cold_lowrc, against 0.99 us at ss_cold.

## Misses

Nothing stopped working or missed a row that is held at every corner. The
lowest top voltage is -0.131 V at ff_hot_highrc on the drawn front end
(-0.138 V on its schematic, -0.141 V before the low-power front end). Before the pull-down gate of the plate
drivers was slowed, top went to -0.312 V at ss_cold_lowrc and -0.339 V at
ff_hot_highrc on the bit-8 trial after a full-scale input (schematic DAC,
doc/notes/top-below-ground-on-trials.md).
