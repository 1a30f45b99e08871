# SAR controller and its testbench

The controller (rtl/sar_ctrl.sv) runs the 16-cycle schedule of the
architecture's timing table from a 4-bit cycle count. Every output is decoded
from that count and registered, so the schedule is the same in both run modes.
dout is a result register that holds the last code, and valid is high for the
one clock in which a new code is loaded.

| port | direction | function |
|---|---|---|
| clk | in | 16 MHz clock, one conversion every 16 cycles |
| rst_n | in | asynchronous reset, low active |
| comp | in | comparator decision, 1 keeps the trial bit |
| start | in | one-clock request for one conversion |
| continuous | in | high for back-to-back conversions |
| samp, rst, drv, comp_clk | out | input gates, top reset, plate drivers, comparator clock |
| dp[9:0], dn[9:0] | out | trial code of the P array and its complement for the N array |
| dout[9:0], valid | out | result register and its load strobe |

## Run modes

With continuous high the count never stops, and the controller converts back to
back as it did before it had run modes. The d_cosim wrapper (rtl/sar_cosim.sv)
ties continuous high and start low, so the converter benches see the same
schedule.

With continuous low the count waits at cycle 0 with the input tracking (samp
and rst high, drv low, no comp_clk). A conversion begins on the clock at which
start is high, or at the next cycle 0 if a conversion is running. A start is
remembered in a request flag until a conversion begins, so several starts
during one conversion are served by one more conversion, and every request gets
a sample taken after it. Dropping continuous during a conversion lets it finish.
The reset clears the count, the request flag and the result register.

| signal | reset value |
|---|---|
| samp, rst | 1 |
| drv, comp_clk, valid | 0 |
| dp, dn, dout | 0 |
| cycle, requested, compare_enable, trial (internal) | 0 |

## Testbench

tests/sar_tb.sv converts through a behavioural DAC, (dp - dn) * LSB / 2, and a
comparator that decides on the rising comp_clk and holds its decision. The
input is taken when rst falls. Each code is compared with the reference
floor(vdiff/LSB + 511.5), clipped to 0 and 1023. The bench converts, in
continuous mode, the 1024 code centres, both sides of each of the 1023
transitions at 0.1 LSB, 2,000 seeded levels within full scale, and +/-0.9 V and
+/-1.0 V. It then covers single conversions: pairs of starts from idle at gaps
of 1 to 100 clocks (two codes, max(gap, 16) clocks apart), three starts within
one conversion (two codes), start held high for 40 clocks, and 400 seeded
start pulses and toggles of continuous.

At three quarters of every clock the bench compares samp, rst, drv, comp_clk
and valid with the timing table, counted from the clock on which a conversion
begins, checks that dn is the complement of dp while drv is high and both are
zero otherwise, and that dout changes only with valid. It also fails samp
rising while rst is low or drv high, samp falling before rst, and drv rising
while samp is high. Each failure is printed, the first 1000 in full, and
counted in `failures`.

The reset test asserts rst_n 300 times at a seeded clock and phase of a
conversion in either mode, holds it for up to 150 ns and releases it at another
phase. Phases within 1 ns of a rising clock edge are moved on, because a
release there is a recovery violation, which a reset synchroniser ahead of the
macro must prevent. 0.5 ns after rst_n falls the outputs must hold their reset
values, and so must the internal registers, which the bench reads by
hierarchical reference. A register that is not at its reset value is a failure.
From the power-up reset to the end, every output bit that is X or Z an eighth
of a clock after each clock edge adds one to `unknown_outputs`, and so does
every internal register bit that is X or Z in reset. The power-up reset is
taken in single mode, so an output that depends on a state the reset leaves
unknown shows up before continuous mode can clear it.

The internal registers are read directly because Icarus treats an unknown if
condition as false. With the reset of the request flag removed, every output
stays correct until the first start clears the flag, and the bench without the
register check read 0 failures and 0 unknown outputs. tests/slips/requested_reset.patch
plants that slip. The pytest applies it to a copy of the controller and runs
the reset test alone (`+resets_only`, about 1.3 s), which must count an
unknown bit, and runs the clean copy, which must read 0 and 0. The patched copy
reads 13 failures and 1 unknown bit, in the whole bench as well. A pytest also
checks that every register assigned in rtl/sar_ctrl.sv is either an output or
in the bench's list of internal registers. A gate-level simulation of the
routed netlist is not run.

`make sar_tb`, or `signoff sim signoff/embis.toml sar_tb`, runs the bench
through benches/sar_tb.py, which prints both figures, or 999999 for both when
the compilation or the run fails or a figure is missing. The run takes about
8 s. The planted fault tests/faults/fault_logic.patch loads the result from dp
instead of from the decided code, so bit 0 is always 1, and the bench reads
3085 failures.

tests/sar_trace_tb.sv prints every output at every clock edge and output change
in continuous mode, with seeded comp, start toggles and three resets at odd
phases. tests/cases/sar_continuous_trace.txt holds that trace from the
controller before it had run modes, and the pytest checks the current
controller against it line by line.

## OpenROAD flow

`make flow`, or the sar_flow bench, runs flow/sar_flow.py. It takes the
controller through the kit's stock OpenROAD-flow-scripts on sky130hd with
flow/config.mk (CORNERS = slow fast, 16 MHz) and its work folder in build/flow,
on two threads, and never calls the flow's `make lvs`, which fails as
installed. It then times the routed design with one corner's Liberty at a time
(flow/corner_sta.tcl): ss_n40C_1v60 with max RC for slow and ff_100C_1v95 with
min RC for fast, the kit's nearest views to ss_cold and ff_hot, both with the
SDC's 5 % derate on cell and net delays. The figure of a corner is the worse of
its setup and hold slack, recovery and removal included. The gating check of
the comparator clock gate (below) is printed on its own at each corner, as
gating_slack_slow_ns and gating_slack_fast_ns, and held to 0 ns or more by rows
of the project. A timing log without those lines fails the run.

Figures of `signoff sim signoff/embis.toml sar_flow` on commit 42056f4, with the
run modes in the RTL:

| figure | value |
|---|---|
| slack_slow_ns | 0.495 (removal of rst_n; setup 3.09 ns at the samp output) |
| slack_fast_ns | 0.203 (removal of rst_n; setup 4.49 ns) |
| route_violations | 0 (detailed route 0, antenna nets 0) |
| cells besides fill and taps | 202 |
| die | 71.11 um x 71.11 um at 40 % core utilisation |
| run time | 294 s under signoff, with other runs sharing the machine |

comp is budgeted 20 ns from the rise of comp_clk at its port, the
specification's comparator row, which leaves about 8 ns of setup at the slow
corner (doc/notes/flow-comp-reference-edge.md). comp_clk has no output delay,
because one against either edge would also time its enable as half-cycle data,
so check_setup lists it as the one unconstrained endpoint.

## Comparator clock gate

comp_clk is compare_enable & ~clk, made by one sky130_fd_sc_hd__nor2b gate with
clk on A and compare_enable on B_N. compare_enable changes just after the
rising edge of clk, while A is high and the gate's output is held low, and the
gate opens on the falling edge. The race is won if the enable arrives after A
rises and settles before A falls. OpenSTA infers no gating check on a gate
whose clock input is inverted, so flow/constraint.sdc finds the gate in the
fanin of comp_clk and sets two data checks at B_N against A, with no margin:
hold against the rise of A and setup against its fall, each with a multicycle
that puts the capture on the right edge (doc/notes/flow-gate-check-nor2b.md).
The canonical SDC of the flow carries them, so the flow's repair sees them too.

The kit's clock-gate cell (sky130_fd_sc_hd__dlclkp) is no substitute. It ANDs
CLK with a latch that is open while CLK is low, so for comp_clk to rise on the
falling edge of clk its latch would be open only while clk is high, and the
reset could not clear it. In the design review (R27), sar_tb on a copy of the
logic with the cell's functional model read 67 failures and one unknown output.

`make flow` with the check in place printed:

| figure | value |
|---|---|
| gating_slack_slow_ns | 0.980 (hold; setup 30.18 ns) |
| gating_slack_fast_ns | 0.328 (hold; setup 30.84 ns) |
| slack_slow_ns, slack_fast_ns, route_violations | 0.495, 0.203, 0, as above |
| run time | 309 s on two threads |

At the fast corner clk reaches A 0.160 ns after its edge, and the enable
arrives 0.488 ns after it at the earliest.

