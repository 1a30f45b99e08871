# No gating check on the comparator clock gate

The first flow run with set_clock_gating_check on the nor2b gate of comp_clk
printed "No paths found" for the gate's enable, and flow/sar_flow.py failed.

Cause: OpenSTA infers a gating check only where the gate's function takes the
clock pin uninverted, and nor2b is !A & B_N with clk on A.
set_clock_gating_check on the instance or on B_N does not add one.

Fix: two data checks at B_N against A, hold against the rise of A and setup
against its fall. OpenSTA times a data check zero-cycle, which put the hold
capture on the rising edge a period before the launch and the setup capture on
the falling edge before it. A multicycle of 2 on the rising capture and of 1
on the falling one moves them to the launching edge and the fall after it, as
the path reports show.
