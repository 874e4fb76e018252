namespace eval flow_report {}

# Each proc raises an error when its file, section or line is missing or cannot be read, so a
# figure is never taken from a report that is not there.

proc flow_report::read_lines {path} {
  if {![file isfile $path]} {
    error "report $path does not exist"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return [split $text "\n"]
}

# SECTIONS
# A section opens with a line of '=' characters, a title line and a line of '-' characters, as in
# the stock flow's reports, and runs to the next line of '='.
proc flow_report::section {path title} {
  set lines [read_lines $path]
  set found {}
  set count 0
  for {set index 0} {$index < [llength $lines]} {incr index} {
    if {![regexp {^=+$} [lindex $lines $index]]} {
      continue
    }
    if {[string trim [lindex $lines [expr {$index + 1}]]] ne $title} {
      continue
    }
    incr count
    set found {}
    for {set line [expr {$index + 3}]} {$line < [llength $lines]} {incr line} {
      if {[regexp {^=+$} [lindex $lines $line]]} {
        break
      }
      lappend found [lindex $lines $line]
    }
  }
  if {$count == 0} {
    error "report $path has no section '$title'"
  }
  if {$count > 1} {
    error "report $path has $count sections '$title'"
  }
  return $found
}

# SLACK
# The worst of every path in the section, with its sign. A slack line that does not parse, or
# whose sign disagrees with MET or VIOLATED, fails.
proc flow_report::worst_slack {path corner check} {
  switch -- $check {
    setup {set delay max}
    hold {set delay min}
    default {error "unknown check '$check'"}
  }
  set worst {}
  foreach line [section $path "$corner report_checks -path_delay $delay"] {
    if {![string match "*slack (*" $line]} {
      continue
    }
    if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]
        || ![string is double -strict $value]} {
      error "garbled slack line in $path: '[string trim $line]'"
    }
    if {($verdict eq "MET") != ($value >= 0)} {
      error "slack $value marked $verdict in $path"
    }
    if {$worst eq {} || $value < $worst} {
      set worst $value
    }
  }
  if {$worst eq {}} {
    error "report $path has no $check slack line at corner $corner"
  }
  return $worst
}

# BOUNDED CROSSINGS
# The worst slack and the count of the max-delay crossings, from the endpoint list that the
# corner report writes under the count of endpoints that the constraints bound. Every bound
# endpoint must appear exactly once. A line that is neither a known header nor a whole endpoint
# line fails, and so does a slack that differs from the required less the actual delay.
proc flow_report::crossing_slack {path corner} {
  set declared {}
  set endpoints [dict create]
  set worst {}
  foreach line [section $path "$corner bounded crossings"] {
    set text [string trim $line]
    if {$text eq {} || [regexp {^-+$} $text]
        || $text eq "max_delay/setup group path delay"
        || [regexp {^Required\s+Actual$} $text]
        || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $text]} {
      continue
    }
    if {$text eq "No paths found."} {
      error "report $path has no bounded crossing at corner $corner"
    }
    if {[regexp {^bounded endpoints (\d+)$} $text -> count]} {
      if {$declared ne {}} {
        error "report $path gives the count of bounded endpoints twice"
      }
      set declared $count
      continue
    }
    if {![regexp {^(\S+) \([^()]+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $text \
            -> endpoint required actual value verdict]
        || ![string is double -strict $required] || ![string is double -strict $actual]
        || ![string is double -strict $value]} {
      error "garbled crossing line in $path: '$text'"
    }
    if {($verdict eq "MET") != ($value >= 0)} {
      error "crossing slack $value marked $verdict in $path"
    }
    if {abs($required - $actual - $value) > 0.0015} {
      error "crossing slack $value of $endpoint in $path is not $required less $actual"
    }
    if {[dict exists $endpoints $endpoint]} {
      error "crossing endpoint $endpoint appears twice in $path"
    }
    dict set endpoints $endpoint $value
    if {$worst eq {} || $value < $worst} {
      set worst $value
    }
  }
  if {$declared eq {}} {
    error "report $path gives no count of bounded endpoints at corner $corner"
  }
  set found [dict size $endpoints]
  if {$found == 0} {
    error "report $path has no bounded crossing at corner $corner"
  }
  if {$found != $declared} {
    error "report $path shows $found bounded crossings at corner $corner, and the constraints bound $declared"
  }
  return [list $worst $found]
}

# ROUTE VIOLATIONS
# The detailed router prints a count after every iteration. The last one is what was left.
proc flow_report::route_violations {path} {
  set count {}
  foreach line [read_lines $path] {
    if {![string match "*Number of violations*" $line]} {
      continue
    }
    if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
      error "garbled violation line in $path: '[string trim $line]'"
    }
  }
  if {$count eq {}} {
    error "log $path has no count of violations"
  }
  return $count
}

# DERATE
# The derates as the timer wrote them back. A line without -cell_delay, -net_delay or
# -cell_check holds for cell and net delays. The figure is the smallest of the four derates of
# cell and net delay, early and late, in percent, and each of them must be set.
proc flow_report::derate_pct {path corner} {
  array set derate {}
  foreach line [section $path "$corner set_timing_derate"] {
    set words [regexp -all -inline {\S+} $line]
    if {$words eq {}} {
      continue
    }
    set value [lindex $words end]
    if {[lindex $words 0] ne "set_timing_derate" || ![string is double -strict $value]} {
      error "garbled derate line in $path: '[string trim $line]'"
    }
    set options [lrange $words 1 end-1]
    if {[lsearch -regexp $options {^-(rise|fall|clock|data)$}] >= 0
        || [lsearch -regexp $options {^[^-]}] >= 0} {
      continue
    }
    set kinds {}
    foreach kind {cell_delay net_delay} {
      if {[lsearch -exact $options -$kind] >= 0} {
        lappend kinds $kind
      }
    }
    if {$kinds eq {} && [lsearch -exact $options -cell_check] < 0} {
      set kinds {cell_delay net_delay}
    }
    foreach edge {early late} {
      if {[lsearch -exact $options -$edge] < 0} {
        continue
      }
      foreach kind $kinds {
        set derate($kind,$edge) [expr {$edge eq "early" ? 1.0 - $value : $value - 1.0}]
      }
    }
  }
  set smallest {}
  foreach kind {cell_delay net_delay} {
    foreach edge {early late} {
      if {![info exists derate($kind,$edge)]} {
        error "report $path sets no $edge derate on ${kind}s at corner $corner"
      }
      if {$smallest eq {} || $derate($kind,$edge) < $smallest} {
        set smallest $derate($kind,$edge)
      }
    }
  }
  return [format %.2f [expr {100.0 * $smallest}]]
}

# DESIGN SIZE
proc flow_report::design_area {path} {
  set area {}
  foreach line [section $path "finish report_design_area"] {
    regexp {^Design area ([0-9.eE+-]+) um\^2 ([0-9.]+)% utilization} $line -> area utilisation
  }
  if {$area eq {} || ![string is double -strict $area]} {
    error "report $path has no design area"
  }
  return [list $area $utilisation]
}

# The stock flow's cell type report, as a dictionary of counts by kind.
proc flow_report::cell_usage {path} {
  set lines [read_lines $path]
  set start [lsearch -regexp $lines {^Cell type report:}]
  if {$start < 0} {
    error "report $path has no cell type report"
  }
  set usage {}
  foreach line [lrange $lines [expr {$start + 1}] end] {
    if {![regexp {^\s+(\S.*?)\s+(\d+)\s+[0-9.]+\s*$} $line -> kind count]} {
      break
    }
    dict set usage $kind $count
  }
  if {![dict exists $usage Total]} {
    error "the cell type report in $path has no total"
  }
  return $usage
}
