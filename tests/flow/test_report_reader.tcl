package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases flow]
source [file join $root flow report_reader.tcl]

# WORST SLACK
test worst_last_is_picked {} -body {
  list [flow_report::worst_slack $cases/slack_worst_last.rpt slow setup] \
       [flow_report::worst_slack $cases/slack_worst_last.rpt slow hold]
} -result {0.412 0.087}

test worst_first_is_picked {} -body {
  list [flow_report::worst_slack $cases/slack_worst_first.rpt slow setup] \
       [flow_report::worst_slack $cases/slack_worst_first.rpt slow hold]
} -result {0.412 0.087}

test negative_slack_keeps_sign {} -body {
  list [flow_report::worst_slack $cases/slack_negative.rpt fast setup] \
       [flow_report::worst_slack $cases/slack_negative.rpt fast hold]
} -result {-0.215 -0.031}

test garbled_slack_fails {} -body {
  flow_report::worst_slack $cases/slack_garbled.rpt slow setup
} -returnCodes error -match glob -result {garbled slack line*}

test slack_against_verdict_fails {} -body {
  flow_report::worst_slack $cases/slack_sign_mismatch.rpt slow hold
} -returnCodes error -match glob -result {slack 0.087 marked VIOLATED*}

test missing_section_fails {} -body {
  flow_report::worst_slack $cases/slack_no_hold.rpt slow hold
} -returnCodes error -match glob -result {*has no section 'slow report_checks -path_delay min'}

test other_corner_fails {} -body {
  flow_report::worst_slack $cases/slack_worst_last.rpt fast setup
} -returnCodes error -match glob -result {*has no section 'fast report_checks*}

test section_without_paths_fails {} -body {
  flow_report::worst_slack $cases/slack_no_paths.rpt slow setup
} -returnCodes error -match glob -result {*has no setup slack line at corner slow}

test missing_report_fails {} -body {
  flow_report::worst_slack $cases/no_such_report.rpt slow setup
} -returnCodes error -match glob -result {report * does not exist}

# BOUNDED CROSSINGS
test crossing_worst_and_count_are_read {} -body {
  flow_report::crossing_slack $cases/crossing_known.rpt slow
} -result {3.559 4}

test crossing_worst_first_is_picked {} -body {
  flow_report::crossing_slack $cases/crossing_worst_first.rpt fast
} -result {3.819 2}

test crossing_worst_last_is_picked {} -body {
  flow_report::crossing_slack $cases/crossing_worst_last.rpt fast
} -result {3.819 2}

test negative_crossing_slack_keeps_sign {} -body {
  flow_report::crossing_slack $cases/crossing_negative.rpt slow
} -result {-0.311 3}

test missing_crossing_section_fails {} -body {
  flow_report::crossing_slack $cases/crossing_missing.rpt slow
} -returnCodes error -match glob -result {*has no section 'slow bounded crossings'}

test crossing_of_other_corner_fails {} -body {
  flow_report::crossing_slack $cases/crossing_known.rpt fast
} -returnCodes error -match glob -result {*has no section 'fast bounded crossings'}

test crossing_section_without_paths_fails {} -body {
  flow_report::crossing_slack $cases/crossing_no_paths.rpt slow
} -returnCodes error -match glob -result {*has no bounded crossing at corner slow}

test crossing_section_without_lines_fails {} -body {
  flow_report::crossing_slack $cases/crossing_empty.rpt slow
} -returnCodes error -match glob -result {*has no bounded crossing at corner slow}

test garbled_crossing_line_fails {} -body {
  flow_report::crossing_slack $cases/crossing_garbled.rpt slow
} -returnCodes error -match glob -result {garbled crossing line*}

test missing_crossing_endpoints_fail {} -body {
  flow_report::crossing_slack $cases/crossing_short.rpt slow
} -returnCodes error -match glob -result {*shows 3 bounded crossings*bound 44}

test crossing_without_count_fails {} -body {
  flow_report::crossing_slack $cases/crossing_no_count.rpt slow
} -returnCodes error -match glob -result {*gives no count of bounded endpoints*}

test crossing_slack_against_delays_fails {} -body {
  flow_report::crossing_slack $cases/crossing_sum_mismatch.rpt slow
} -returnCodes error -match glob -result {crossing slack 4.868 of *is not 5.186 less 1.318}

test crossing_endpoint_twice_fails {} -body {
  flow_report::crossing_slack $cases/crossing_twice.rpt slow
} -returnCodes error -match glob -result {crossing endpoint * appears twice*}

test missing_crossing_report_fails {} -body {
  flow_report::crossing_slack $cases/no_such_report.rpt slow
} -returnCodes error -match glob -result {report * does not exist}

# ROUTE VIOLATIONS
test last_violation_count_is_read {} -body {
  list [flow_report::route_violations $cases/route_clean.log] \
       [flow_report::route_violations $cases/route_left.log]
} -result {0 3}

test garbled_violation_count_fails {} -body {
  flow_report::route_violations $cases/route_garbled.log
} -returnCodes error -match glob -result {garbled violation line*}

test unfinished_route_fails {} -body {
  flow_report::route_violations $cases/route_unfinished.log
} -returnCodes error -match glob -result {*has no count of violations}

test missing_route_log_fails {} -body {
  flow_report::route_violations $cases/no_such_route.log
} -returnCodes error -match glob -result {report * does not exist}

# DERATE
test merged_derate_is_read {} -body {
  flow_report::derate_pct $cases/slack_worst_last.rpt slow
} -result {5.00}

test smallest_derate_is_read {} -body {
  flow_report::derate_pct $cases/derate_split.rpt slow
} -result {3.00}

test derate_without_nets_fails {} -body {
  flow_report::derate_pct $cases/derate_cells_only.rpt slow
} -returnCodes error -match glob -result {*sets no early derate on net_delays*}

test missing_derate_section_fails {} -body {
  flow_report::derate_pct $cases/slack_no_hold.rpt slow
} -returnCodes error -match glob -result {*has no section 'slow set_timing_derate'}

# DESIGN AREA
test design_area_is_read {} -body {
  flow_report::design_area $cases/design_area.log
} -result {37905 41}

# CELL USAGE
test cell_usage_is_read {} -body {
  set usage [flow_report::cell_usage $cases/cell_usage.log]
  list [dict get $usage Total] [dict get $usage {Sequential cell}] [dict get $usage {Fill cell}]
} -result {11160 550 6500}

test cut_cell_report_fails {} -body {
  flow_report::cell_usage $cases/cell_usage_cut.log
} -returnCodes error -match glob -result {*has no total}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
