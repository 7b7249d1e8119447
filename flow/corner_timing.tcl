# Routed logic timing at one corner

set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/6_timing_$corner.rpt

proc section { report name } {
  set file [open $report a]
  puts $file "### $name"
  close $file
}

# Load this corner's cells alone
# With both corners in one session a divided clock takes the slow corner's latency at the fast one too,
# so each corner is timed in its own session.
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Write the clocks and their sources
close [open $report w]
section $report "corner $corner"
section $report "clocks"
report_clock_properties >> $report
section $report "clock sources"
set file [open $report a]
foreach clock [all_clocks] {
  set kind [expr {[get_property $clock is_generated] ? "generated" : "clock"}]
  foreach pin [get_property $clock sources] {
    set type [expr {[$pin is_top_level_port] ? "port" : "pin"}]
    puts $file "[get_name $clock] $kind $type [get_full_name $pin]"
  }
}
close $file

# Write the worst endpoint of each path group
section $report "setup"
report_checks -path_delay max -group_path_count 1 -format end -digits 2 >> $report
section $report "hold"
report_checks -path_delay min -group_path_count 1 -format end -digits 2 >> $report

# Write the worst paths in full for the log
section $report "worst setup path"
report_checks -path_delay max -digits 2 -format full_clock_expanded >> $report
section $report "worst hold path"
report_checks -path_delay min -digits 2 -format full_clock_expanded >> $report
section $report "end"
