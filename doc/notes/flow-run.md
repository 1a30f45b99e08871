# SAR logic through the stock OpenROAD flow

`make flow` (flow/sar_flow.py, the sar_flow bench) runs the kit's
OpenROAD-flow-scripts on flow/config.mk in build/flow on two threads and
times the routed design with one corner's Liberty at a time
(flow/corner_sta.tcl): ss_n40C_1v60 with max RC for slow, ff_100C_1v95 with
min RC for fast, both with the SDC's 5 % derate.

Figures on the current RTL (ports clk, rst_n and comp in):

| figure | value |
|---|---|
| slack_slow_ns | 0.488 (removal of rst_n; setup 3.12 at the samp output) |
| slack_fast_ns | 0.292 (removal of rst_n; setup 4.50) |
| route_violations | 0 (detailed route 0, antenna nets 0) |
| cells besides fill and taps | 193 (48 registers, 40 port and repair buffers, 13 clock buffers and inverters) |
| die | 69.65 um x 69.65 um at 40 % core utilisation |
| run time | 78 to 86 s for the script alone (55 s of it the flow), 100 to 130 s under signoff |

No design failure was met: no negative slack and no violation, so neither
the constraints nor the floorplan were changed for closure. The other views
of the kit give setup 3.39 ns and hold 0.63 ns at ss_100C_1v60, setup 4.50 ns
and hold 0.28 ns at ff_n40C_1v95, and setup 4.20 ns and hold 0.37 ns at
tt_025C_1v80.

A scratch copy of the RTL with the two inputs that are being added (start and
continuous, here only gating the cycle count) went through the same
constraints unchanged: setup 3.14 ns and hold 0.46 ns at slow, setup 4.51 ns
and hold 0.28 ns at fast, no route or antenna violation.

comp_clk has no output delay (see the SDC), so check_setup in each corner's
log lists it as the one unconstrained endpoint.
