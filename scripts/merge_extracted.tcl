set script_name merge_extracted

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/merge_extracted.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv source target
if {[file normalize $source] eq [file normalize $target]} {
    puts stderr "$script_name: the merged netlist must not overwrite $source"
    exit 2
}

# Nothing stays at the target after a failure, so that make never takes a stale netlist.
proc fail {message} {
    global script_name target
    file delete -force $target
    puts stderr "$script_name: $message"
    exit 1
}

# Fixed-width resistors are left out: ngspice drops m on their subcircuit.
set mos_models {
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt
    sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt
}
set junction_keys {ad as pd ps}

# NUMBERS
proc spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?$} \
              $text -> mantissa suffix]} {
        fail "$where: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {$value != $value || abs($value) > 1e300} {
        fail "$where: '$text' is not finite"
    }
    return $value
}

proc formatted {value} {
    return [format %.10g $value]
}

# READING
if {![file isfile $source] || ![file readable $source]} {
    fail "cannot read $source"
}
if {[catch {
    set handle [open $source r]
    set text [read $handle]
    close $handle
} error]} {
    fail "cannot read $source: $error"
}

# Each card is {first_line_number lines}, with continuation lines joined to the card above.
set cards {}
set line_number 0
foreach line [split [string trimright $text "\n"] "\n"] {
    incr line_number
    set line [string trimright $line "\r"]
    if {[string index $line 0] eq "+"} {
        if {[llength $cards] == 0 || [string index [lindex $cards end 1 0] 0] in {* ""}} {
            fail "$source:$line_number: continuation line with no card above it"
        }
        set last [lindex $cards end]
        lset cards end [list [lindex $last 0] [linsert [lindex $last 1] end $line]]
    } else {
        lappend cards [list $line_number [list $line]]
    }
}
if {[llength $cards] == 0} {
    fail "$source is empty"
}

proc card_words {lines} {
    set joined [lindex $lines 0]
    foreach more [lrange $lines 1 end] {
        append joined " " [string range $more 1 end]
    }
    return [regexp -all -inline {\S+} $joined]
}

# A parameter list: every word is KEY=VALUE with a plain value.
proc parameters {words where} {
    set values {}
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            fail "$where: cannot read '$word' as a parameter"
        }
        set key [string tolower $key]
        if {[dict exists $values $key]} {
            fail "$where: $key is given twice"
        }
        dict set values $key $value
    }
    return $values
}

# PARSING
# Each item is {kind lines details}: note (comment or control card), element, resistor or mos.
set control_cards {.subckt .ends .end .global .param .include .lib .option .options}
set items {}
set names [dict create]
set open_subckt ""
set subckt_names {}
set instances_of {}
foreach card $cards {
    lassign $card line_number lines
    set where "$source:$line_number"
    set words [card_words $lines]
    set first [string tolower [lindex $words 0]]
    set letter [string index $first 0]

    if {[llength $words] == 0 || $letter eq "*"} {
        lappend items [list note $lines {}]
        continue
    }

    if {$letter eq "."} {
        if {$first ni $control_cards} {
            fail "$where: cannot read the card '[lindex $words 0]'"
        }
        if {$first eq ".subckt"} {
            if {$open_subckt ne ""} {
                fail "$where: .subckt inside .subckt $open_subckt"
            }
            if {[llength $words] < 2} {
                fail "$where: .subckt with no name"
            }
            set open_subckt [string tolower [lindex $words 1]]
            lappend subckt_names $open_subckt
        } elseif {$first eq ".ends"} {
            if {$open_subckt eq ""} {
                fail "$where: .ends with no .subckt"
            }
            if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $open_subckt} {
                fail "$where: .ends [lindex $words 1] closes .subckt $open_subckt"
            }
            set open_subckt ""
        }
        lappend items [list note $lines {}]
        continue
    }

    if {[dict exists $names $open_subckt $first]} {
        fail "$where: [lindex $words 0] is named twice"
    }
    dict set names $open_subckt $first 1

    if {$letter in {c r}} {
        if {[llength $words] < 4} {
            fail "$where: [lindex $words 0] needs two nodes and a value"
        }
        spice_number [lindex $words 3] "$where: value of [lindex $words 0]"
        parameters [lrange $words 4 end] $where
        lappend items [list element $lines {}]
        continue
    }
    if {$letter ne "x"} {
        fail "$where: cannot read the card '[lindex $words 0]'"
    }

    # Subcircuit instance: name, nodes, model, then parameters
    set split [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set split $index
            break
        }
    }
    if {$split < 3} {
        fail "$where: [lindex $words 0] has no nodes or no model"
    }
    set name [lindex $words 0]
    set nodes [lrange $words 1 [expr {$split - 2}]]
    set model [string tolower [lindex $words [expr {$split - 1}]]]
    set values [parameters [lrange $words $split end] $where]
    foreach word [concat $nodes [list $model]] {
        if {![regexp {^[A-Za-z0-9_.\[\]/#:<>!$-]+$} $word]} {
            fail "$where: cannot read '$word' as a node or a model"
        }
    }

    if {[string match sky130_fd_pr__res_* $model]} {
        lappend items [list resistor $lines {}]
        continue
    }
    if {$model ni $mos_models} {
        if {![string match sky130_fd_pr__* $model]} {
            lappend instances_of [list $model $where $name]
        }
        lappend items [list element $lines {}]
        continue
    }

    if {[llength $nodes] != 4} {
        fail "$where: $name ($model) has [llength $nodes] nodes, not 4"
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "$where: $name has no $key"
        }
    }
    set numbers {}
    dict for {key value} $values {
        dict set numbers $key [spice_number $value "$where: $key of $name"]
    }
    foreach key {w l} {
        if {[dict get $numbers $key] <= 0} {
            fail "$where: $name has $key=[dict get $values $key]"
        }
    }

    # m=N is N devices in ngspice and mult=N scales their mismatch, so the two must agree.
    set count_m [expr {[dict exists $numbers m] ? [dict get $numbers m] : 1.0}]
    set count_mult [expr {[dict exists $numbers mult] ? [dict get $numbers mult] : 1.0}]
    if {$count_m != $count_mult} {
        fail "$where: $name has m=[formatted $count_m] and mult=[formatted $count_mult], which cannot be merged exactly"
    }
    if {$count_m < 1 || $count_m != round($count_m)} {
        fail "$where: $name has m=[formatted $count_m], not a whole count"
    }

    set others {}
    foreach key [lsort [dict keys $numbers]] {
        if {$key ni [concat $junction_keys {m mult}]} {
            lappend others $key [formatted [dict get $numbers $key]]
        }
    }
    set junction {}
    set given 0
    foreach key $junction_keys {
        if {[dict exists $numbers $key]} {
            dict set junction $key [dict get $numbers $key]
            set given 1
        } else {
            dict set junction $key 0.0
        }
    }

    # Drain and source go in name order, with their junctions, so that swapped fingers meet.
    lassign $nodes drain gate channel_end bulk
    set swapped [expr {[string compare $drain $channel_end] > 0}]
    if {$swapped} {
        set junction [dict create ad [dict get $junction as] as [dict get $junction ad] \
                          pd [dict get $junction ps] ps [dict get $junction pd]]
        lassign [list $channel_end $drain] drain channel_end
    }

    # A dummy is dropped only when its bulk is on that net too. One with another bulk still loads
    # that net with its junctions and gate, so it is merged like any other finger.
    lappend items [list mos $lines [dict create name $name nodes $nodes model $model \
        words [lrange $words $split end] swapped $swapped junction $junction given $given \
        count [expr {int(round($count_m))}] key [list $open_subckt $model $drain $gate $channel_end $bulk $others] \
        dummy [expr {$drain eq $gate && $gate eq $channel_end && $channel_end eq $bulk}]]]
}
if {$open_subckt ne ""} {
    fail "$source ends inside .subckt $open_subckt (no .ends)"
}
if {[llength $subckt_names] == 0} {
    fail "$source has no .subckt"
}
foreach instance $instances_of {
    lassign $instance model where name
    if {$model ni $subckt_names} {
        fail "$where: $name is an instance of $model, which is neither a kit device nor a .subckt here"
    }
}

# GROUPING
set groups [dict create]
set dropped 0
set instances_in 0
set fingers_merged 0
foreach item $items {
    lassign $item kind lines details
    if {$kind eq "note"} {
        continue
    }
    incr instances_in
    if {$kind ne "mos"} {
        continue
    }
    if {[dict get $details dummy]} {
        incr dropped
        continue
    }
    dict lappend groups [dict get $details key] $details
}
set merged_groups 0
dict for {key fingers} $groups {
    if {[llength $fingers] > 1} {
        incr merged_groups
        incr fingers_merged [llength $fingers]
    }
}

# WRITING
proc merged_card {fingers} {
    set first [lindex $fingers 0]
    set total 0
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set given 0
    foreach finger $fingers {
        set count [dict get $finger count]
        incr total $count
        set given [expr {$given || [dict get $finger given]}]
        foreach key $::junction_keys {
            dict set sums $key [expr {[dict get $sums $key] + $count * [dict get $finger junction $key]}]
        }
    }

    # The first finger keeps its orientation, so its junctions go back on its own drain and source.
    set means [dict create]
    foreach key $::junction_keys {
        dict set means $key [expr {[dict get $sums $key] / $total}]
    }
    if {[dict get $first swapped]} {
        set means [dict create ad [dict get $means as] as [dict get $means ad] \
                       pd [dict get $means ps] ps [dict get $means pd]]
    }

    set words [concat [list [dict get $first name]] [dict get $first nodes] [list [dict get $first model]]]
    set placed {}
    foreach word [dict get $first words] {
        regexp {^([^=]+)=} $word -> key
        set key [string tolower $key]
        if {$key in {m mult}} {
            continue
        }
        if {$key in $::junction_keys} {
            lappend words "$key=[formatted [dict get $means $key]]"
            lappend placed $key
        } else {
            lappend words $word
        }
    }
    if {$given} {
        foreach key $::junction_keys {
            if {$key ni $placed} {
                lappend words "$key=[formatted [dict get $means $key]]"
            }
        }
    }
    lappend words "mult=$total" "m=$total"
    return [join $words " "]
}

set output {}
set written [dict create]
set instances_out 0
foreach item $items {
    lassign $item kind lines details
    if {$kind ne "mos"} {
        lappend output {*}$lines
        incr instances_out [expr {$kind ne "note"}]
        continue
    }
    if {[dict get $details dummy]} {
        continue
    }
    set key [dict get $details key]
    if {[dict exists $written $key]} {
        continue
    }
    dict set written $key 1
    set fingers [dict get $groups $key]
    if {[llength $fingers] == 1} {
        lappend output {*}$lines
    } else {
        lappend output [merged_card $fingers]
    }
    incr instances_out
}

set partial "$target.partial"
if {[catch {
    set handle [open $partial w]
    puts $handle [join $output "\n"]
    close $handle
    file rename -force $partial $target
} error]} {
    file delete -force $partial
    fail "cannot write $target: $error"
}

puts "$script_name: $instances_in instances in, $instances_out out, $dropped shorted dummies dropped,\
    $fingers_merged MOS fingers merged into $merged_groups"
