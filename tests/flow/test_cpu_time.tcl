package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts cpu_time.tcl]

# STAT LINE
test known_stat_line_is_read {} -body {
  cpu_stat_seconds "4711 (tclsh) S 1 4711 4711 0 -1 4194304 900 0 0 0 120 30 1500 250 20 0 1 0 77 0 0"
} -result {1.5 17.5}

test command_name_with_brackets_is_skipped {} -body {
  cpu_stat_seconds "4711 (a) b (c)) R 1 4711 4711 0 -1 4194304 900 0 0 0 7 3 40 10 20 0 1 0 77 0 0"
} -result {0.1 0.5}

test garbled_tick_field_fails {} -body {
  cpu_stat_seconds "4711 (tclsh) S 1 4711 4711 0 -1 4194304 900 0 0 0 120 3O 1500 250 20 0"
} -returnCodes error -match glob -result {stat field 15 reads '3O'*}

test cut_stat_line_fails {} -body {
  cpu_stat_seconds "4711 (tclsh) S 1 4711 4711 0 -1 4194304 900 0 0"
} -returnCodes error -match glob -result {stat line has 10 fields*}

test stat_line_without_name_fails {} -body {
  cpu_stat_seconds "4711 tclsh S 1 4711 4711 0 -1 4194304 900 0 0 0 120 30 1500 250"
} -returnCodes error -match glob -result {stat line has no command name*}

# WAITED-FOR CHILD
# The child burns 0.5 s by its own clock, plus two ticks because user and system time are each
# rounded down to a tick.
test child_cpu_is_counted {} -body {
  set python [auto_execok python3]
  if {$python eq {}} {
    error "python3 is not on PATH, so no child can burn a known CPU time"
  }
  set before [children_cpu]
  exec {*}$python -c "import time\nwhile time.process_time() < 0.52:\n    pass"
  set burnt [expr {[children_cpu] - $before}]
  list [expr {$burnt >= 0.5}] [expr {$burnt < 1.5}] [expr {[process_cpu] >= [children_cpu]}]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
