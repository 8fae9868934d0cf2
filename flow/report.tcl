# =============================================================================
# report.tcl  Worst slack and DRC count of the routed block
# =============================================================================
set results  $::env(RESULTS_DIR)
set reports  $::env(REPORTS_DIR)
set platform $::env(FLOW_HOME)/platforms/sky130hd
set library  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design at both corners
# -----------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/5_2_route.odb

set ::clock_tree_built 1
source $::env(LOGIC_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Parasitics from the routed wires
# -----------------------------------------------------------------------------
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/5_2_route.spef
read_spef $results/5_2_route.spef

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
check_setup -verbose
report_tns
report_checks -path_delay max -group_path_count 2 -format end
report_checks -path_delay min -group_path_count 2 -format end
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
if {![string is double -strict $setup] || ![string is double -strict $hold] ||
    abs($setup) > 1e-3 || abs($hold) > 1e-3} {
  error "worst slack not read: setup $setup, hold $hold"
}

# -----------------------------------------------------------------------------
# Detailed-route violations
# -----------------------------------------------------------------------------
set drc_file $reports/5_route_drc.rpt
if {![file exists $drc_file]} {
  error "$drc_file is missing"
}
set stream [open $drc_file]
set violations [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

puts [format "setup_slack_ns = %.3f" [expr {$setup * 1e9}]]
puts [format "hold_slack_ns = %.3f" [expr {$hold * 1e9}]]
puts "route_violations = $violations"
