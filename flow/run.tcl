set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow report_reader.tcl]
source [file join $root scripts cpu_time.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {$argc > 1} {
  fail "usage: tclsh flow/run.tcl ?WORK_FOLDER?"
}
set work [file normalize [expr {$argc == 1 ? [lindex $argv 0] : "build/flow"}]]
if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not hold the stock flow"
}

set stage_path sky130hd/nitideye_logic/base
set results $work/results/$stage_path
set reports $work/reports/$stage_path
set logs $work/logs/$stage_path

# Four threads bring the detailed route, the longest step, under the lane benches of the sign-off
# run, which take one core each. Make runs in the work folder because some steps write scratch
# files into their working directory.
set flow_make [list make -C $work -f $::env(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=4]
set ::env(TMPDIR) /tmp

proc flow_variable {name} {
  global flow_make
  if {[catch {exec {*}$flow_make --no-print-directory print-$name} output]} {
    fail "the flow did not give $name: $output"
  }
  if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq {}} {
    fail "the flow gave no value of $name"
  }
  return [string trim $value]
}

# STOCK FLOW
# Make would keep stages built from an older configuration, so every run starts empty.
file mkdir $work
foreach folder {logs objects reports results} {
  file delete -force $work/$folder
}
set start [clock milliseconds]
if {[catch {exec {*}$flow_make finish >& $work/make.log}]} {
  fail "the stock flow stopped, see $work/make.log"
}
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# ONE CORNER A SESSION
# With both corners loaded, the clock latencies of one corner leak into the other, so each is
# timed in its own openroad run on the routed design and its extracted parasitics.
foreach corner {slow fast} {
  set ::env(FLOW_CORNER) $corner
  set ::env(FLOW_LIBERTY) [flow_variable [string toupper $corner]_LIB_FILES]
  set ::env(FLOW_ODB) $results/6_final.odb
  set ::env(FLOW_SPEF) $results/6_final.spef
  set ::env(FLOW_SDC) $root/flow/constraint.sdc
  set ::env(FLOW_REPORT) $reports/7_$corner.rpt
  set ::env(FLOW_CONSTRAINTS_OUT) $results/7_$corner.sdc
  foreach input [list $::env(FLOW_ODB) $::env(FLOW_SPEF)] {
    if {![file isfile $input]} {
      fail "the flow left no [file tail $input]"
    }
  }
  if {[catch {exec openroad -no_init -no_splash -exit $root/flow/corner_report.tcl \
                >& $logs/7_$corner.log}]} {
    fail "the $corner corner report stopped, see $logs/7_$corner.log"
  }
}

# FIGURES
if {[catch {
  set figures {}
  foreach corner {slow fast} {
    foreach check {setup hold} {
      lappend figures ${check}_slack_${corner}_ns \
        [flow_report::worst_slack $reports/7_$corner.rpt $corner $check]
    }
    lappend derates [flow_report::derate_pct $reports/7_$corner.rpt $corner]
    lassign [flow_report::crossing_slack $reports/7_$corner.rpt $corner] slack count
    lappend figures crossing_slack_${corner}_ns $slack
    lappend crossing_counts $count
  }
  if {[lindex $crossing_counts 0] != [lindex $crossing_counts 1]} {
    error "the corners show [join $crossing_counts { and }] bounded crossings"
  }
  lappend figures crossing_paths [lindex $crossing_counts 0]
  lappend figures route_violations [flow_report::route_violations $logs/5_2_route.log]
  lappend figures derate_pct [tcl::mathfunc::min {*}$derates]
  lassign [flow_report::design_area $logs/6_report.log] area utilisation
  set usage [flow_report::cell_usage $logs/6_report.log]
  set cells [dict get $usage Total]
  foreach kind {{Fill cell} {Tap cell}} {
    if {[dict exists $usage $kind]} {
      set cells [expr {$cells - [dict get $usage $kind]}]
    }
  }
  lappend figures design_area_um2 $area core_utilisation_pct $utilisation design_cells $cells
  if {[dict exists $usage {Sequential cell}]} {
    lappend figures design_registers [dict get $usage {Sequential cell}]
  }
  lappend figures flow_seconds $flow_seconds
} message]} {
  fail $message
}

# RESET TEST ON THE ROUTED NETLIST
set python [expr {[info exists ::env(FLOW_PYTHON)] ? $::env(FLOW_PYTHON) : "$root/build/venv/bin/python"}]
if {[catch {exec $python $root/tb/reset_test.py --netlist $results/6_final.v \
              --work $work/reset_routed 2>@ stderr} output]} {
  fail "the reset test of the routed netlist failed: $output"
}
foreach name {unknown_outputs outputs_checked} {
  if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
    fail "the reset test of the routed netlist printed no $name"
  }
  lappend figures routed_$name $value
}

if {[catch {process_cpu} cpu_seconds]} {
  fail $cpu_seconds
}
lappend figures cpu_seconds [format %.1f $cpu_seconds]

foreach {name value} $figures {
  puts "$name = $value"
}
