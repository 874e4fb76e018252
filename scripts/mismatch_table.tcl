namespace eval mismatch [list source [file join [file dirname [info script]] text_input.tcl]]

proc mismatch::fail {message} {
    return -code error -errorcode MISMATCH $message
}

# STATISTICS
proc mismatch::mean {values} {
    if {[llength $values] < 1} {
        fail "no values for a mean"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, with n - 1 degrees of freedom
proc mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values are too few for a sigma"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The pair {key value} whose value is furthest from zero. On a tie the first one stays.
proc mismatch::worst {pairs} {
    if {[llength $pairs] < 1} {
        fail "no values for a worst case"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {abs([lindex $pair 1]) > abs([lindex $best 1])} {
            set best $pair
        }
    }
    return $best
}

# INPUTS
# Every "name = number" line of an ngspice log, as a dict. A name printed twice with two
# values cannot be read.
proc mismatch::log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name text]} {
            continue
        }
        set value [number $text "$path, $name"]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "$path prints $name twice with different values"
        }
        dict set figures $name $value
    }
    return $figures
}

proc mismatch::log_figure {path name} {
    set figures [log_figures $path]
    if {![dict exists $figures $name]} {
        fail "$path prints no $name"
    }
    return [dict get $figures $name]
}

# The row values that signoff accepted, as a dict of row -> corner -> sample -> value, and
# the netlist kinds that they came from.
proc mismatch::read_values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set netlists {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: '$line' does not have 5 fields"
        }
        lassign $fields row where text unit netlist
        if {![regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
            fail "$path: '$where' is not CORNER sample N"
        }
        set sample [scan $sample %d]
        if {[dict exists $values $row $corner $sample]} {
            fail "$path holds $row at $where twice"
        }
        dict set values $row $corner $sample [number $text "$path, $row at $where"]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    return [list $values $netlists]
}

# The max of the row name in a limits file
proc mismatch::row_max {path row} {
    set text [read_text $path]
    foreach block [split [regsub -all {\[\[spec\]\]} $text "\x01"] "\x01"] {
        if {![regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]} {
            continue
        }
        if {![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> text]} {
            fail "$path: row $row has no max"
        }
        return [number $text "$path, row $row"]
    }
    fail "$path has no row $row"
}

# ONE CORNER
# A sample fails when signoff accepted no residual or no slicer offset for it, or when its
# residual misses the limit. Each figure's statistics take every sample that has it.
proc mismatch::corner_summary {amp_run loop_run corner samples values limit} {
    set residuals {}
    set raw {}
    set slicer {}
    set hysteresis {}
    set failures {}

    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [file join $amp_run spec amp ${corner}_sample_$sample]
        if {![file isdirectory $folder]} {
            fail "$folder is missing"
        }
        if {![dict exists $values offset_residual $corner $sample]} {
            lappend failures [list $sample "signoff accepted no residual offset (see its run.log)"]
            continue
        }
        set residual [dict get $values offset_residual $corner $sample]
        if {$residual > $limit} {
            lappend failures [list $sample [format "residual offset %.2f mV, over the %g mV limit" $residual $limit]]
        }
        set log [file join $folder run.log]
        lappend residuals [list $sample $residual]
        lappend raw [list $sample [log_figure $log raw_offset_mv]]

        if {![dict exists $values slicer_offset $corner $sample]} {
            lappend failures [list $sample "signoff accepted no slicer offset (see its run.log)"]
            continue
        }
        lappend slicer [list $sample [dict get $values slicer_offset $corner $sample]]
        lappend hysteresis [log_figure $log slicer_hysteresis_mv]
    }

    set range [log_figure [file join $loop_run spec loop $corner run.log] injector_range_mv]
    set raw_values [lmap pair $raw {lindex $pair 1}]
    set raw_sigma [sigma $raw_values]
    set beyond 0
    foreach value $raw_values {
        if {abs($value) > $range} {
            incr beyond
        }
    }
    set slicer_values [lmap pair $slicer {lindex $pair 1}]

    return [dict create samples $samples with_residual [llength $raw] with_slicer [llength $slicer] \
        residual_worst [worst $residuals] \
        raw_mean [mean $raw_values] raw_sigma $raw_sigma raw_worst [worst $raw] \
        range $range range_sigma [expr {$range / $raw_sigma}] beyond $beyond \
        slicer_mean [mean $slicer_values] slicer_sigma [sigma $slicer_values] \
        slicer_worst [worst $slicer] hysteresis_mean [mean $hysteresis] \
        failures $failures]
}

# TABLE
proc mismatch::mv {value} {
    return [format "%.2f mV" $value]
}

proc mismatch::at_sample {pair} {
    return "[mv [lindex $pair 1]] (sample [lindex $pair 0])"
}

# Cells that the first sample of the first corner simulated from their extracted layout. signoff
# heads each such cell in the sample's cells.spice with "* NAME, extracted by ...", while
# values.csv names a run schematic as soon as any one cell is.
proc mismatch::extracted_cells {amp_run corner} {
    set path [file join $amp_run spec amp ${corner}_sample_1 cells.spice]
    set text [read_text $path]
    if {![string match "* The cells of bench amp*" $text]} {
        fail "$path does not start with the cells of bench amp"
    }
    return [regexp -all -inline -line {^\* (\S+), extracted by} $text]
}

proc mismatch::source_sentence {netlists extracted} {
    set cells {}
    foreach {line cell} $extracted {
        lappend cells $cell
    }
    if {$cells eq ""} {
        return "Every figure is from the [join $netlists ", "] netlists."
    }
    return "The [join $cells ", "] netlist is extracted from its layout (capacitance only), and the other cells are schematics."
}

proc mismatch::table {summaries corners samples limit source command loop_command} {
    set out {}
    lappend out "Generated by `make mismatch` from its sign-off runs. Do not edit."
    lappend out ""
    lappend out "# Mismatch sweep of the amplifier chain"
    lappend out ""
    lappend out "The `amp` bench settles the offset loop, reads the residual input-referred offset, opens the loop for the raw chain offset, and searches the raw offset of one StrongARM driven from bench sources. It ran on $samples mismatch samples at each corner. The injector range comes from the `loop` bench at the same corner, without mismatch. $source"
    lappend out ""
    lappend out "    $command"
    lappend out "    $loop_command"
    lappend out ""
    lappend out "The chain's offsets are input-referred at the ctle pins, and the slicer's are at its own inputs. The slicer offset is the centre of the thresholds after a low and after a high decision, and the hysteresis is their distance. Sigma is the sample standard deviation. The residual limit is the specification's [format %g $limit] mV."
    lappend out ""

    set header "| figure |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    lappend out $header $rule
    set rows {
        {"samples run" samples {}}
        {"samples with a residual and raw offset" with_residual {}}
        {"samples with a slicer offset" with_slicer {}}
        {"residual offset, worst" residual_worst at}
        {"raw chain offset, mean" raw_mean mv}
        {"raw chain offset, sigma" raw_sigma mv}
        {"raw chain offset, worst" raw_worst at}
        {"injector range at the ctle pins" range range}
        {"injector range over the raw sigma" range_sigma ratio}
        {"samples with the raw offset beyond the injector range" beyond {}}
        {"slicer offset, mean" slicer_mean mv}
        {"slicer offset, sigma" slicer_sigma mv}
        {"slicer offset, worst" slicer_worst at}
        {"slicer hysteresis, mean" hysteresis_mean mv}
    }
    # The sign is written as a \u escape, because tclsh reads a script in the caller's encoding.
    foreach row $rows {
        lassign $row label key style
        set line "| $label |"
        foreach corner $corners {
            set value [dict get $summaries $corner $key]
            switch -- $style {
                at {set text [at_sample $value]}
                mv {set text [mv $value]}
                range {set text "\u00b1[mv $value]"}
                ratio {set text [format "%.2f" $value]}
                default {set text $value}
            }
            append line " $text |"
        }
        lappend out $line
    }
    lappend out ""

    lappend out "## Failed samples"
    lappend out ""
    set failed {}
    foreach corner $corners {
        foreach failure [dict get $summaries $corner failures] {
            lappend failed "| $corner | [lindex $failure 0] | [lindex $failure 1] |"
        }
    }
    if {[llength $failed] == 0} {
        lappend out "No sample failed at any corner."
    } else {
        lappend out "| corner | sample | failure |" "|---|---|---|" {*}$failed
    }
    return [join $out "\n"]\n
}

# MAIN
proc mismatch::main {argv} {
    set options [dict create]
    foreach {name value} $argv {
        if {$name ni {--amp --loop --corners --samples --limits --out --command --loop-command}} {
            fail "unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {--amp --loop --corners --samples --limits --out --command --loop-command} {
        if {![dict exists $options $name]} {
            fail "usage: tclsh scripts/mismatch_table.tcl --amp RUN --loop RUN --corners ss,ff --samples N --limits FILE --out FILE --command TEXT --loop-command TEXT"
        }
    }
    set amp_run [dict get $options --amp]
    set loop_run [dict get $options --loop]
    set corners [split [dict get $options --corners] ,]
    set samples [dict get $options --samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        fail "--samples must be a whole number of at least 2"
    }

    set limit [row_max [dict get $options --limits] offset_residual]
    lassign [read_values [file join $amp_run spec values.csv]] values netlists
    set summaries [dict create]
    foreach corner $corners {
        dict set summaries $corner [corner_summary $amp_run $loop_run $corner $samples $values $limit]
    }

    set source [source_sentence $netlists [extracted_cells $amp_run [lindex $corners 0]]]
    set text [table $summaries $corners $samples $limit $source \
        [dict get $options --command] [dict get $options --loop-command]]
    set out [dict get $options --out]
    set channel [open $out.new w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch table: $message"
        exit 1
    }
}
