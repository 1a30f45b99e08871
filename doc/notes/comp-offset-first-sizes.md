# Comparator offset over budget with the first sizes

With the first sizes the comparator's offset sigma was 4.10 mV at ss_cold over
40 runs, against a 3.5 mV budget (row 5 mV). The preamp gain is only about 5,
so the StrongARM's own offset is divided down less than the budget assumed.

Fix: the StrongARM pair went to 16 um / 0.5 um and the preamp loads were made
20 % longer, which gave 3.59 mV at ss_cold (comp_offset bench, 40 runs,
schematic). That is still just over the 3.5 mV budget and inside the row.
