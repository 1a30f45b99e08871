# DAC bench codes spelt out by hand

The dac deck carried its 64 codes as 325 lines of expanded PWL, one source per
bit, which could not be read or changed safely.

Fix: benches/dac_codes.py holds the code table, the slot timing and the reset
codes, and writes benches/dac_codes.inc, which the deck includes. A test checks
that the committed file equals the generator's output and that the deck reads
the same codes. The generated sources have the same corners as the old ones, so
the figures are unchanged: rollover_dnl_lsb is 0.0042 LSB at tt before and
after (dac bench, schematic), 0.0037 LSB at ss_cold and 0.0123 LSB at ff_hot,
and one run still takes about 31 s of wall time at tt.
