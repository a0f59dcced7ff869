# LOAD THE ROUTED BLOCK
read_db $::env(RESULTS_DIR)/5_route.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(DEC_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
# One extraction at the rules' nominal corner serves both timing corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/dec_report.spef
read_spef -corner slow $::env(RESULTS_DIR)/dec_report.spef
read_spef -corner fast $::env(RESULTS_DIR)/dec_report.spef

# CHECKS
set unrouted [expr {[design_is_routed] ? 0 : 1}]
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/dec_antennas.log]

set figures [open $::env(FIGURES) w]
puts $figures "unrouted_design = $unrouted"
puts $figures "antenna_violations = $antennas"
foreach corner {slow fast} {
    puts $figures [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $figures [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
    report_checks -path_delay max -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/dec_setup_$corner.rpt
    report_checks -path_delay min -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/dec_hold_$corner.rpt
}
close $figures
