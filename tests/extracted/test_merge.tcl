set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root scripts merge_extracted.tcl]
set cases [file join $root tests cases extracted]
set work [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests extracted]}]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

proc check {condition message} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL: $message"
    }
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# {exit_code stdout stderr}
proc merge {input output} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec tclsh $::script $input $output 2> $errors} stdout options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $stdout [read_text $errors]]
}

# Sum of each MOS's junctions on each net, with its count, over every device that is not a shorted dummy
proc junction_totals {path} {
    set totals [dict create]
    set text [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $text "\n"] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
                  $line -> drain gate source bulk model rest]} {
            continue
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        set values [dict create m 1 ad 0 as 0 pd 0 ps 0]
        foreach word $rest {
            lassign [split $word =] key value
            dict set values [string tolower $key] $value
        }
        set count [dict get $values m]
        set device [list $model $gate $bulk [lsort [list $drain $source]] \
                        [dict get $values w] [dict get $values l] [dict get [dict merge {nf 1} $values] nf]]
        dict incr totals [list $device count] $count
        foreach {key net} [list ad $drain as $source pd $drain ps $source] {
            set side [expr {$key in {ad as} ? "area" : "perimeter"}]
            set sum [expr {([dict exists $totals [list $device $side $net]] ? [dict get $totals [list $device $side $net]] : 0.0) \
                               + $count * [dict get $values $key]}]
            dict set totals [list $device $side $net] $sum
        }
    }
    return $totals
}

proc same_totals {one other} {
    if {[lsort [dict keys $one]] ne [lsort [dict keys $other]]} {
        return 0
    }
    dict for {key value} $one {
        if {abs($value - [dict get $other $key]) > 1e-9 * max(1.0, abs($value))} {
            return 0
        }
    }
    return 1
}

proc resistor_lines {path} {
    return [lsearch -all -inline -regexp [split [read_text $path] "\n"] {sky130_fd_pr__res_}]
}

# KNOWN ANSWERS
# case, then instances in, out, dummies dropped, fingers merged and the devices they become
set known {
    fingers          {14 11 0 5 2}
    order_edge_first {4 2 0 3 1}
    order_edge_last  {4 2 0 3 1}
    dummies          {6 4 2 0 0}
    multiplied       {4 3 0 2 1}
}
dict for {name counts} $known {
    set input [file join $cases $name.spice]
    set output [file join $work $name.spice]
    lassign [merge $input $output] code stdout stderr
    check {$code == 0} "$name: exit code $code ($stderr)"
    if {$code != 0} {
        continue
    }
    lassign $counts in out dropped merged into
    set summary "merge_extracted: $in instances in, $out out, $dropped shorted dummies dropped, $merged MOS fingers merged into $into"
    check {$stdout eq $summary} "$name: printed '$stdout', not '$summary'"
    check {[read_text $output] eq [read_text [file join $cases $name.merged.spice]]} "$name: output differs from $name.merged.spice"
    check {[same_totals [junction_totals $input] [junction_totals $output]]} "$name: device counts or junction totals changed"
    check {[resistor_lines $input] eq [resistor_lines $output]} "$name: a resistor was changed"
}

# The two orders of one set of fingers give one device.
set first [junction_totals [file join $work order_edge_first.spice]]
set last [junction_totals [file join $work order_edge_last.spice]]
check {[same_totals $first $last]} "order: the two orders give different devices"
set fingers [junction_totals [file join $cases fingers.spice]]
check {[dict get $fingers [list {sky130_fd_pr__nfet_01v8 bias vss {out vss} 4 0.5 1} count]] == 3} \
    "fingers: the three tail fingers do not add up to 3"

set resistors [resistor_lines [file join $work fingers.spice]]
check {[llength $resistors] == 3 && ![string match *m=* $resistors]} "fingers: the parallel resistors were merged"

# REFUSED INPUTS
# case, then a phrase of the message
set refused {
    m_without_mult       "cannot be merged exactly"
    fractional_count     "not a whole count"
    garbled_number       "is not a number"
    expression           "is not a number"
    truncated_line       "cannot read 'pd='"
    truncated_card       "no .ends"
    unknown_model        "neither a kit device nor a .subckt"
    no_ends              "no .ends"
    three_nodes          "has 3 nodes, not 4"
    no_width             "has no w"
    repeated_name        "named twice"
    capacitor_junk       "cannot read 'junk'"
    capacitor_no_value   "needs two nodes and a value"
    unknown_card         "cannot read the card"
    wrong_ends           ".ends other closes .subckt cell"
    orphan_continuation  "continuation line with no card"
    no_subckt            "has no .subckt"
    empty                "is empty"
}
dict for {name phrase} $refused {
    set output [file join $work $name.spice]
    set handle [open $output w]
    puts $handle "stale"
    close $handle
    lassign [merge [file join $cases $name.spice] $output] code stdout stderr
    check {$code == 1} "$name: exit code $code, not 1"
    check {[string first $phrase $stderr] >= 0} "$name: message '[string trim $stderr]' lacks '$phrase'"
    check {![file exists $output]} "$name: an output was left"
}

lassign [merge [file join $cases no_such_file.spice] [file join $work missing.spice]] code stdout stderr
check {$code == 1 && [string match "*cannot read*no_such_file.spice*" $stderr]} "missing file: exit code $code, '$stderr'"
check {![file exists [file join $work missing.spice]]} "missing file: an output was written"

set input [file join $cases fingers.spice]
lassign [merge $input $input] code stdout stderr
check {$code == 2 && [file exists $input]} "same path: exit code $code, not 2"

# TRUNCATION
# Every cut of a good netlist fails, except one that still ends on its .ends card.
set text [read_text [file join $cases fingers.spice]]
set cut_input [file join $work cut.spice]
set accepted {}
for {set length 0} {$length < [string length $text]} {incr length} {
    set part [string range $text 0 [expr {$length - 1}]]
    set handle [open $cut_input w]
    puts -nonewline $handle $part
    close $handle
    lassign [merge $cut_input [file join $work cut.merged.spice]] code stdout stderr
    set complete [regexp {\n\.ends( tail)?\s*$} $part]
    if {$code == 0 != $complete} {
        lappend accepted $length
    }
}
check {[llength $accepted] == 0} "truncation: cuts at [lrange $accepted 0 9] were judged wrongly"

puts "test_merge: $passed checks passed, $failed failed"
exit [expr {$failed > 0}]
