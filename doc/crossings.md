# Crossings

The three corners of the limits file pair a slow process with cold, low supply
and high R and C, and a fast process with hot, high supply and low R and C.
The crossings pair them the other way. They are kept in benches/crossings.toml,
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
`python3 benches/crossings.py`. It runs the dac, step, tg, reset, comp, bias
and adc benches once at each crossing, at most three at a time, each with
`signoff sim benches/crossings.toml BENCH --corner NAME -j 1 --samples 0` in its
own folder under build/crossings/, and writes every printed figure to
build/crossings/table.md. The tg figures were collected again with
`python3 benches/crossings.py --bench tg` after the collector learned the run
folders of rows with settings.

The DAC was simulated from its schematic with the wire-load estimates, because
the array is still being drawn. Once cdac has its layout key, the same command
simulates the extraction.

## Figures

| bench | figure | row | ff_hot_lowv | ss_hot_lowv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| dac | rollover_dnl_lsb | 0.5 LSB | 0.0041 | 0.0042 | 0.0136 | 0.0020 |
| step | error_lsb | 0.25 LSB | 0.00006 | 0.00012 | 0.00018 | 0.00006 |
| tg | tau_ns at 1.62 V | 30 ns | 2.71 | 3.07 | 2.95 | 3.10 |
| reset | top_error_mv | 0.1 mV | 2.5e-6 | 3.4e-6 | 1.3e-6 | 1.8e-6 |
| reset | mid_error_mv | 0.1 mV | 2.2e-10 | 5.3e-10 | 1.3e-10 | 1.3e-10 |
| comp | resolve_ns | 20 ns | 0.640 | 0.879 | 0.807 | 0.475 |
| comp | kick_residue_mv | | 0.0008 | 0.0011 | 0.0005 | 0.0002 |
| comp | preamp_min_v | | -0.481 | -0.431 | -0.637 | -0.750 |
| comp | preamp_max_v | | 1.121 | 1.170 | 0.822 | 1.184 |
| bias | startup_us | 5 us | 0 | 0 | 0.028 | 0 |
| bias | tail_current_ua | | 66.4 | 64.7 | 55.4 | 61.8 |
| adc | max_error_lsb | 1.5 LSB | 0.1128 | 0.1128 | 0.1128 | 0.1128 |
| adc | power_mw | | 0.135 | 0.130 | 0.112 | 0.157 |
| adc | top_min_v | -0.3 V | -0.220 | -0.296 | **-0.312** | **-0.339** |
| adc | top_max_v | 1.9 V | 0.987 | 1.048 | 1.039 | 0.883 |
| adc | plate_dip_v | | -0.170 | -0.156 | -0.177 | -0.232 |
| adc | top_dip_v | | 0.253 | 0.266 | 0.247 | 0.194 |
| adc | plate_min_v | | -0.256 | -0.360 | -0.304 | -0.413 |
| adc | gate_charge_fc | | 0.58 | 0.18 | 0.001 | 2.85 |

Every adc code is the ideal one at every crossing. The row power is stated at
tt only and is shown here for reference.

## Misses

The top_low row (-0.3 V) is missed at ss_cold_lowrc (-0.312 V) and
ff_hot_highrc (-0.339 V), as it is at tt and ss_cold. Every miss is topn on the
bit-8 trial after the full-scale input, through the skew of the plate drivers,
and is described in doc/notes/top-below-ground-on-trials.md. At ff_hot_highrc
the top reset conducts about 70 nA at that voltage (interpolated from its .dc at ff_hot) for about a nanosecond,
which is still below 0.1 LSB of top charge, and the codes are unchanged. The row
stays in signoff/pending until the driver timing is revisited with the drawn
array. Nothing else stopped working or missed a row at the crossings.
