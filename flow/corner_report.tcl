proc section {title} {
  global report
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel "$::env(FLOW_CORNER) $title"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

set report $::env(FLOW_REPORT)
close [open $report w]

# DESIGN
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# DERATES AS THE TIMER HOLDS THEM
write_sdc -no_timestamp $::env(FLOW_CONSTRAINTS_OUT)
section "set_timing_derate"
set channel [open $report a]
set constraints [open $::env(FLOW_CONSTRAINTS_OUT)]
foreach line [split [read $constraints] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    puts $channel $line
  }
}
close $constraints
close $channel

# SLACK
section "report_worst_slack"
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

section "report_checks -path_delay max"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 >> $report

section "report_checks -path_delay min"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 >> $report

# BOUNDED CROSSINGS
# The SDC leaves the endpoints of its max-delay crossings in bounded_endpoints. The reader
# checks that each of them shows a path in this list.
section "bounded crossings"
set channel [open $report a]
puts $channel "bounded endpoints [llength $bounded_endpoints]"
close $channel
report_checks -path_delay max -path_group [list "path delay"] -format end \
  -group_path_count 100000 -endpoint_path_count 1 -digits 3 >> $report
