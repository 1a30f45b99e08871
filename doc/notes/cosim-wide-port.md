# d_cosim hangs on a 35-bit output port

The first wrapper of sar_ctrl had one 35-bit output vector. ngspice 45 then
spun at full CPU at the first edge of cycle 5, and samp and rst never reached
the circuit.

Cause: the Icarus link that ships with ngspice 45 reads only the low 32 bits of
a port, and its bit scan never ends on a wider one (seen in gdb, with the main
thread looping in `step()` of ivlng.so).

Fix: rtl/sar_cosim.sv has two output ports, control[23:0] and result[10:0].
Icarus keeps declaration order, so the d_cosim instance still lists one
35-node output vector. Every port stays at 32 bits or fewer.
