# False unknowns in the SAR smoke run

The smoke testbench counted 196 unknown outputs after reset where every bit
was known.

Cause: `$isunknown` in Icarus 13 returns 1 for some concatenations wider than
32 bits, for example `{1'b0, 32'b0}`.

Fix: the testbench reduces the outputs with `(^outputs) === 1'bx` on one
35-bit wire.

sar_tb, which replaced the smoke testbench, tests each output bit on its own
and counts every bit that is X or Z.
