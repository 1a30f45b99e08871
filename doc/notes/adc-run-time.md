# Converter run over its CPU budget

The first adc bench ran with `.tran 0.2n`, which also caps ngspice's largest
step at 0.2 ns. One conversion took about 45 s, and the eight-level run was
stopped after 21 minutes of CPU without finishing.

Fix: `.tran 2n`. The solver still takes small steps on every edge and coasts
through the settled half cycles, so one conversion takes about 24 s and the
whole run about 2 minutes at tt, inside the 5-minute budget. The codes of the
first two conversions were the same with both settings.
