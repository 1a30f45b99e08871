# One corner's Liberty alone, as sign-off times it. flow/sar_flow.py sets
# EMBIS_LIB, EMBIS_RCX, EMBIS_ODB, EMBIS_SDC and EMBIS_SPEF.
read_liberty $::env(EMBIS_LIB)
read_db $::env(EMBIS_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EMBIS_RCX)
write_spef $::env(EMBIS_SPEF)
read_spef $::env(EMBIS_SPEF)

set ::clock_tree_built 1
source $::env(EMBIS_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
# A load set by the SDC reaches the reduced net models only once the
# parasitics are read again.
read_spef $::env(EMBIS_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# COMPARATOR CLOCK GATE
# The gate's enable ends no path but the gating check of the SDC.
set gate_enable [get_pins [get_full_name $::comp_clk_gate]/B_N]
report_checks -to $gate_enable -path_delay min_max -format full_clock_expanded -digits 3
foreach {name delay} {gating_setup_slack_ns max gating_hold_slack_ns min} {
    set ends [find_timing_paths -to $gate_enable -path_delay $delay]
    if {[llength $ends] != 1 || ![[lindex $ends 0] is_data_check]} {
        puts "$name = none"
        continue
    }
    puts "$name = [format %.4f [sta::time_sta_ui [[lindex $ends 0] slack]]]"
}
