# Start-up branch current of the 1 uA bias

With the bias units at 1 uA, the start-up inverter's single 0.42 um x 4 um
pull-up stayed on once the loop was running. Its gate sits on nbias, which is
only about 0.6 V at 1 uA, so it has more than 1.3 V of gate drive at 1.98 V.
The bias cell drew 3.54 uA at ff_hot (2.11 uA at tt), where two 1 uA branches
were wanted.

Fix: the pull-up is a stack of two 0.42 um x 8 um pfet_01v8, since a single
device longer than about 8 um has no valid bin at ss. The bias cell then draws
1.91 uA at tt, 1.34 uA at ss_cold and 2.73 uA at ff_hot in all, and the
inverter output stays below 10 mV once running, so the pull-down is off. Start-up
takes 0.10 us at tt and 0.63 us at ss_cold after the end of the 1 us ramp.

The single-device figures come from a scratch run of the bias cell alone at tt
and ff_hot through signoff's corner headers. The others are the bias bench
(bias_supply_ua, startup_sense_v and startup_us, schematic) in the CI run on
commit 601db1d.
