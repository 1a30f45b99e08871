# DAC bench over its run time at signoff's tolerance

The dac deck set reltol=1e-3 and trtol=20 after signoff's reltol=1e-4, so the
dac bench, signoff/cdac.toml and the model's transistor rollovers all ran at
the looser tolerance.

Fix: the deck keeps gear integration and takes signoff's tolerance. The
rollover DNL moved from 0.0498 to 0.0492 LSB at tt and from 0.0918 to 0.0900
LSB at ss_cold, and the 40 mismatch runs at ss_cold still all pass (worst
0.303 LSB). The run time did not hold. A run at tt now takes 99 s of CPU
against 34 s before, a mismatch run at ss_cold about 103 s against 34 s, so
the 30 s budget of a dac run is exceeded about three times over and the 40
runs take 36 min on two cores instead of 12 min. No tolerance was eased to
meet the budget.
