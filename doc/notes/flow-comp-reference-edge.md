# Comparator budget counted from the wrong clock edge

The first routed flow timed comp with 40 ns of setup slack at the slow corner,
where 20 ns from comp_clk leaves about 8 ns.

Cause: the SDC gave comp `-clock clk -clock_fall -reference_pin comp_clk`.
With a reference pin, OpenSTA applies the edge option at that pin, not at the
clock source: the fall at comp_clk comes from clk's rising edge through the
inverting gate, so the decision was launched half a period early.

Fix: after the tree, comp's delay counts from the default (rising) edge at the
comp_clk port, which is clk's falling edge; before the tree it stays
`-clock_fall` on the ideal clock. The path report now starts at clk's fall
(31.25 ns), reaches comp_clk at 32.62 ns and the decision at 52.62 ns, with
8.3 ns of setup at ss_n40C_1v60. A generated clock on comp_clk gave 7.3 ns
instead, because its latency was traced through compare_enable's register
(the trap in `signoff help closing`), so it was not used.
