# at_mean_arrival: port budgets against the tree's mean clock arrival
source /opt/signoff/sdc.tcl

current_design sar_ctrl

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# The chip's logic drives the inputs, and kit buffers take the outputs to the
# DAC, the comparator and the chip.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# 5 % on cell and net delays, early and late, at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]
set io_budget [expr {0.2 * $clk_period}]

# ROUTINE INPUTS (rst_n, start, continuous): registered by the chip's logic on
# clk, a fifth of the period outside.
set routine_inputs {}
foreach port $data_inputs {
    if {[get_name $port] ne "comp"} { lappend routine_inputs $port }
}
set_input_delay {*}$outside -max $io_budget $routine_inputs
set_input_delay {*}$outside -min 0.0 $routine_inputs

# COMPARATOR DECISION (not routine). comp is launched by the falling clock edge
# through the comparator: comp_clk = compare_enable & ~clk rises at the falling
# edge, the comparator decides at most 20 ns later (the specification's
# comparator row), and the decision is captured on the next rising edge. Once
# the tree is built, the budget counts from the rise of comp_clk at its port:
# with a reference pin OpenSTA takes the edge option at that pin, so the
# default (rising) edge there is clk's falling edge through the inverting gate.
# Before the tree it counts from the ideal falling edge. The decision cannot
# change before comp_clk rises, so the least delay is 0.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set comparator [list -clock clk -reference_pin [get_ports comp_clk]]
} else {
    set comparator [list -clock clk -clock_fall]
}
set_input_delay {*}$comparator -max 20.0 [get_ports comp]
set_input_delay {*}$comparator -min 0.0 [get_ports comp]

# DAC CONTROLS: the DAC and the preamplifier settle in the first half cycle
# after each edge, so the logic may take at most 5 ns of it to the port. rst,
# drv, dp and dn change on the rising edge, samp on the falling one.
set dac_budget 5.0
set dac_rising [get_ports {rst drv dp[*] dn[*]}]
set_output_delay {*}$outside -max [expr {$clk_period - $dac_budget}] $dac_rising
set_output_delay {*}$outside -min 0.0 $dac_rising
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - $dac_budget}] [get_ports samp]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports samp]

# RESULT: registered by the chip's logic on clk
set result [get_ports {dout[*] valid}]
set_output_delay {*}$outside -max $io_budget $result
set_output_delay {*}$outside -min 0.0 $result

# comp_clk is the comparator's clock, clk through a gate, and gets no output
# delay: one against either edge would also time its enable from the rising
# edge as half-cycle data. comp's budget above counts from its rise at this
# port, so a late comp_clk shows as lost setup on the decision.

# COMPARATOR CLOCK GATE
# comp_clk = compare_enable & ~clk comes from one nor2b gate, clk on A and the
# enable on B_N. The enable changes after the rising edge and must do so after
# A rises, and settle before A falls. OpenSTA infers gating checks only where
# the gate's function takes the clock uninverted, and set_clock_gating_check
# does not add one here, so the check is built from two data checks at B_N.
# OpenSTA times a data check zero-cycle, which puts both captures a period
# early, so each gets a multicycle: hold on the rising edge that launched the
# enable, setup on the falling edge after it.
proc comp_clk_gate {} {
    set gates {}
    foreach cell [get_fanin -to [get_ports comp_clk] -flat -only_cells] {
        if {[string match sky130_fd_sc_hd__nor2b_* [get_property $cell ref_name]]} { lappend gates $cell }
    }
    if {[llength $gates] != 1} {
        error "comp_clk is driven through [llength $gates] nor2b gates, one expected"
    }
    return [lindex $gates 0]
}
set ::comp_clk_gate [comp_clk_gate]
set gate_clock [get_pins [get_full_name $::comp_clk_gate]/A]
set gate_enable [get_pins [get_full_name $::comp_clk_gate]/B_N]
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_multicycle_path -setup 2 -through $gate_enable -rise_to [get_clocks clk]
set_multicycle_path -setup 1 -through $gate_enable -fall_to [get_clocks clk]

# Reset assertion reaches every output through the registers' asynchronous
# clear and set, with no clock, and lasts many cycles; its release is timed at
# the registers by the recovery and removal checks.
set_false_path -from [get_ports rst_n] -to [all_outputs]
