# DAC bench over its CPU budget

The first dac deck took about 8 minutes. Its 0.2 ns tstep also capped the
largest step at 0.2 ns, and the first decoder was a cross-coupled one of 18
transistors per switch.

Fix: a 20 ns largest step, a skewed NAND and NOR decoder, drv held high with
each reset taken on the first-trial code (two events a code), and trtol=20.
A run now takes 25 s to 31 s, at the edge of the 30 s budget. Sharing one
buffer between the five LSB bits of a side would save about 10 % and is not
done, because the converter has a buffer a bit.
