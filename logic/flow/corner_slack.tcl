# routed design at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# The stock reports give only the worst of both corners, so each corner's worst path is found here.
# find_timing_paths returns slack in seconds.
proc worst_slack {check delay corner} {
  set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
  if { [llength $paths] == 0 } {
    error "no $check path at the $corner corner"
  }
  return [[lindex $paths 0] slack]
}

set report [open $::env(REPORTS_DIR)/corner_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack setup max $corner]"
}

# The hold constraints redefine clk at 1 us on the routed tree, which stays propagated.
read_sdc $::env(SAVWAKE_HOLD_SDC)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  puts $report "$corner hold [worst_slack hold min $corner]"
}
close $report
