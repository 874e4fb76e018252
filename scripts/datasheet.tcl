package require json

namespace eval datasheet {
    # sources that no cell list shows
    variable bench_kinds {model model flow {routed logic}}

    # Signs are written as \u escapes, because tclsh reads a script in the caller's encoding.
    variable slice_ports {
        in_p     {input  "data from the package bump, positive side, terminated on chip in 100 \u03a9"}
        in_n     {input  "data from the package bump, negative side"}
        band     {input  "ring band code from the logic"}
        fine     {input  "ring fine code from the logic"}
        cdr_en   {input  "switches the proportional current of the bbpd into the ring"}
        dout     {output "data bits of the deserialisers, captured by the logic on the falling edge of clk_div4"}
        eout     {output "edge bits of the deserialisers, timed as dout"}
        clk_div4 {output "recovered word clock, a quarter of the ring frequency (187.5 MHz at lock)"}
        sd       {output "signal detect, high while data above its threshold reaches the limiter input"}
        iref     {input  "bias reference current from the bench (20 \u00b5A)"}
        vdd      {supply "supply"}
        vss      {supply "ground"}
    }

    variable logic_ports {
        dout       "data bits from the deserialisers"
        eout       "edge bits from the deserialisers"
        band       "ring band code"
        fine       "ring fine code, the base code plus the integral path"
        cdr_en     "enables the proportional path in the slice"
        word       "16-bit word at 93.75 MHz, word\[0\] first in time"
        word_valid "marks a new word, every second clk_div4 cycle"
        locked     "the bring-up sequence has reached LOCKED"
        failure    "failure code of the bring-up sequence"
        reg_addr   "register address, on ref_clk"
        reg_write  "register write strobe"
        reg_wdata  "register write data"
        reg_rdata  "register read data, one ref_clk cycle after the address"
    }

    variable plot_titles {
        {^channel_loss$}      "Loss of the channel model"
        {^eye_(.+)$}          "Eye at the slicer input, \\1"
        {^bathtub_(.+)$}      "Bathtub of the statistical eye, \\1"
        {^jtol_(.+)$}         "Jitter tolerance, \\1"
        {^train_(.+)$}        "Lock from reset on the model, \\1"
        {^(.+)_layout$}       "Layout of \\1"
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

namespace eval datasheet [list source [file join [file dirname [info script]] text_input.tcl]]

# TOML
# Only the subset that the sign-off configurations use is read. Arrays of tables become lists of
# dicts under their name.
namespace eval datasheet::toml {
    variable text
    variable position
    variable where
}

proc datasheet::toml::error {message} {
    variable text
    variable position
    variable where
    set line [expr {[regexp -all "\n" [string range $text 0 [expr {$position - 1}]]] + 1}]
    datasheet::fail "$where, line $line: $message"
}

proc datasheet::toml::peek {{count 1}} {
    variable text
    variable position
    return [string range $text $position [expr {$position + $count - 1}]]
}

proc datasheet::toml::skip {newlines} {
    variable text
    variable position
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq " " || $char eq "\t" || $char eq "\r" || ($newlines && $char eq "\n")} {
            incr position
        } elseif {$char eq "#"} {
            while {$position < $length && [string index $text $position] ne "\n"} {
                incr position
            }
        } else {
            break
        }
    }
}

proc datasheet::toml::end_of_line {} {
    variable text
    variable position
    skip 0
    if {$position < [string length $text] && [peek] ne "\n"} {
        error "unexpected '[peek]' after a value"
    }
}

proc datasheet::toml::key {} {
    variable text
    variable position
    if {[peek] eq "\""} {
        return [value]
    }
    if {![regexp -start $position -indices {\A[A-Za-z0-9_-]+} $text range]} {
        error "a key was expected, not '[peek]'"
    }
    set position [expr {[lindex $range 1] + 1}]
    return [string range $text {*}$range]
}

proc datasheet::toml::value {} {
    variable text
    variable position
    set char [peek]
    if {[peek 3] eq "\"\"\"" || [peek 3] eq "'''"} {
        error "multi-line strings are not read"
    }
    if {$char eq "\""} {
        incr position
        set result ""
        while {1} {
            if {$position >= [string length $text]} {
                error "a string is not closed"
            }
            set char [peek]
            incr position
            if {$char eq "\""} {
                return $result
            }
            if {$char eq "\n"} {
                error "a string runs past the end of its line"
            }
            if {$char eq "\\"} {
                set escape [peek]
                incr position
                switch -- $escape {
                    n {append result "\n"}
                    t {append result "\t"}
                    "\"" {append result "\""}
                    "\\" {append result "\\"}
                    u {
                        set hex [string range $text $position [expr {$position + 3}]]
                        if {![string is xdigit -strict $hex] || [string length $hex] != 4} {
                            error "a bad \\u escape"
                        }
                        append result [format %c [scan $hex %x]]
                        incr position 4
                    }
                    default {error "an unknown escape \\$escape"}
                }
            } else {
                append result $char
            }
        }
    }
    if {$char eq "'"} {
        set close [string first "'" $text [expr {$position + 1}]]
        set newline [string first "\n" $text [expr {$position + 1}]]
        if {$close < 0 || ($newline >= 0 && $newline < $close)} {
            error "a string is not closed"
        }
        set result [string range $text [expr {$position + 1}] [expr {$close - 1}]]
        set position [expr {$close + 1}]
        return $result
    }
    if {$char eq "\["} {
        incr position
        set result {}
        while {1} {
            skip 1
            if {[peek] eq "\]"} {
                incr position
                return $result
            }
            lappend result [value]
            skip 1
            if {[peek] eq ","} {
                incr position
            } elseif {[peek] ne "\]"} {
                error "an array needs ',' or '\]', not '[peek]'"
            }
        }
    }
    if {$char eq "\{"} {
        incr position
        set result [dict create]
        skip 0
        if {[peek] eq "\}"} {
            incr position
            return $result
        }
        while {1} {
            skip 0
            set name [key]
            skip 0
            if {[peek] ne "="} {
                error "'=' was expected after $name"
            }
            incr position
            skip 0
            if {[dict exists $result $name]} {
                error "$name is given twice"
            }
            dict set result $name [value]
            skip 0
            if {[peek] eq "\}"} {
                incr position
                return $result
            }
            if {[peek] ne ","} {
                error "an inline table needs ',' or '\}', not '[peek]'"
            }
            incr position
        }
    }
    if {[regexp -start $position -indices {\A(true|false)\M} $text range]} {
        set position [expr {[lindex $range 1] + 1}]
        return [string range $text {*}$range]
    }
    if {[regexp -start $position -indices {\A[-+0-9][-+0-9._eE]*} $text range]} {
        set word [string map {_ ""} [string range $text {*}$range]]
        set position [expr {[lindex $range 1] + 1}]
        if {![regexp $datasheet::number_pattern $word]} {
            error "'$word' is not a number"
        }
        return $word
    }
    error "a value was expected, not '$char'"
}

proc datasheet::toml::parse {source name} {
    variable text $source
    variable position 0
    variable where $name
    set result [dict create]
    set table {}
    set array ""

    while {1} {
        skip 1
        if {$position >= [string length $text]} {
            break
        }
        if {[peek 2] eq "\[\["} {
            set close [string first "\]\]" $text $position]
            if {$close < 0} {
                error "a table header is not closed"
            }
            set array [string trim [string range $text [expr {$position + 2}] [expr {$close - 1}]]]
            set position [expr {$close + 2}]
            set table {}
            if {[dict exists $result $array]} {
                set entries [dict get $result $array]
            } else {
                set entries {}
            }
            lappend entries [dict create]
            dict set result $array $entries
            end_of_line
            continue
        }
        if {[peek] eq "\["} {
            set close [string first "\]" $text $position]
            if {$close < 0} {
                error "a table header is not closed"
            }
            set table [string trim [string range $text [expr {$position + 1}] [expr {$close - 1}]]]
            set position [expr {$close + 1}]
            set array ""
            if {![dict exists $result $table]} {
                dict set result $table [dict create]
            }
            end_of_line
            continue
        }

        set name [key]
        skip 0
        if {[peek] ne "="} {
            error "'=' was expected after $name"
        }
        incr position
        skip 0
        set item [value]
        end_of_line

        if {$array ne ""} {
            set entries [dict get $result $array]
            set entry [lindex $entries end]
            if {[dict exists $entry $name]} {
                error "$name is given twice"
            }
            dict set entry $name $item
            lset entries end $entry
            dict set result $array $entries
        } elseif {$table ne ""} {
            if {[dict exists $result $table $name]} {
                error "$name is given twice in \[$table\]"
            }
            dict set result $table $name $item
        } else {
            if {[dict exists $result $name]} {
                error "$name is given twice"
            }
            dict set result $name $item
        }
    }
    return $result
}

# CONFIGURATIONS
# Included arrays of tables come ahead of the configuration's own, as in signoff. Paths are taken
# from the project's root.
proc datasheet::read_config {path} {
    set config [toml::parse [read_text $path] $path]
    dict set config path $path
    if {![dict exists $config name]} {
        dict set config name [file rootname [file tail $path]]
    }
    if {[dict exists $config include]} {
        foreach included [dict get $config include] {
            set part [toml::parse [read_text $included] $included]
            dict for {key item} $part {
                if {$key in {corner spec bench fault cell goal}} {
                    set entries [expr {[dict exists $config $key] ? [dict get $config $key] : {}}]
                    dict set config $key [concat $item $entries]
                } elseif {![dict exists $config $key]} {
                    dict set config $key $item
                }
            }
        }
    }
    foreach key {corner spec bench} {
        if {![dict exists $config $key]} {
            dict set config $key {}
        }
    }
    if {[llength [dict get $config corner]] == 0} {
        fail "$path declares no corner"
    }
    return $config
}

proc datasheet::get {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

proc datasheet::bench {config name} {
    foreach entry [dict get $config bench] {
        if {[get $entry name] eq $name} {
            return $entry
        }
    }
    return ""
}

# Cells whose extracted netlist the configuration's benches simulate: a [[cell]] with an
# extracted key, or every library cell of a drawn block (kind analog).
proc datasheet::extracted_cells {config} {
    set cells {}
    foreach entry [get $config cell] {
        if {[dict exists $entry extracted]} {
            lappend cells [dict get $entry name]
        }
    }
    if {[get $config kind] eq "analog" && [dict exists $config library layout]} {
        foreach cell [get [dict get $config library] cells] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return $cells
}

proc datasheet::bench_source {config name} {
    variable bench_kinds
    if {[dict exists $bench_kinds $name]} {
        return [dict get $bench_kinds $name]
    }
    set entry [bench $config $name]
    if {$entry eq ""} {
        return ""
    }
    set cells [get $entry cell]
    if {[llength $cells] == 0} {
        if {[dict exists $entry command]} {
            return RTL
        }
        fail "[dict get $config path]: bench $name names no cell"
    }
    set extracted [lmap cell $cells {expr {$cell in [extracted_cells $config] ? $cell : [continue]}}]
    if {[llength $extracted] > 0} {
        return "extracted layout ([join $extracted {, }])"
    }
    return schematic
}

# values.csv calls a run schematic as soon as one cell is, so the extracted cells are read from
# the "NAME, extracted by" heads of a cells.spice of the bench instead.
proc datasheet::run_extracted_cells {run_dir bench} {
    set files [lsort [glob -nocomplain -type f [file join $run_dir spec $bench * cells.spice]]]
    if {[llength $files] == 0} {
        return none
    }
    set text [read_text [lindex $files 0]]
    if {![string match "* The cells of bench $bench*" $text]} {
        fail "[lindex $files 0] does not start with the cells of bench $bench"
    }
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^\* (\S+), extracted by} $text] {
        lappend cells $cell
    }
    return $cells
}

proc datasheet::check_source {config run_dir bench} {
    set entry [bench $config $bench]
    if {$entry eq "" || [llength [get $entry cell]] == 0} {
        return
    }
    set found [run_extracted_cells $run_dir $bench]
    if {$found eq "none"} {
        return
    }
    set expected [lmap cell [get $entry cell] {expr {$cell in [extracted_cells $config] ? $cell : [continue]}}]
    if {[lsort $found] ne [lsort $expected]} {
        fail "the run of bench $bench simulated the extracted netlists of {[join $found {, }]}, but [dict get $config path] gives {[join $expected {, }]}"
    }
}

# REPORTS
proc datasheet::read_report {path name} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path is not valid JSON: $report"
    }
    if {[catch {dict size $report}] || ![dict exists $report verdict] || ![dict exists $report checks]
            || ![dict exists $report figures] || ![dict exists $report name]} {
        fail "$path is not a sign-off report (no name, verdict, checks or figures)"
    }
    if {[dict get $report name] ne $name} {
        fail "$path is the report of [dict get $report name], not of $name"
    }
    set verdict [dict get $report verdict]
    if {$verdict eq "PARTIAL"} {
        fail "$path comes from a partial run (--only), and the datasheet needs a whole run"
    }
    if {$verdict ni {PASS OPEN FAIL}} {
        fail "$path has the verdict '$verdict'"
    }
    if {[catch {dict size [dict get $report checks]}] || [catch {dict size [dict get $report figures]}]} {
        fail "$path holds checks or figures that are not objects"
    }
    dict for {check body} [dict get $report checks] {
        if {[catch {dict size $body}] || ![dict exists $body status] || ![dict exists $body items]} {
            fail "$path: check $check has no status or items"
        }
        foreach item [dict get $body items] {
            if {[catch {dict size $item}] || ![dict exists $item name] || ![dict exists $item status]
                    || ![dict exists $item text]} {
                fail "$path: an item of check $check has no name, status or text"
            }
        }
        if {![dict exists $body notes]} {
            dict set report checks $check notes {}
        }
    }
    return $report
}

proc datasheet::check_items {report check} {
    if {![dict exists $report checks $check]} {
        fail "the report of [dict get $report name] has no $check check"
    }
    return [dict get $report checks $check items]
}

proc datasheet::report_figure {report key} {
    if {![dict exists $report figures $key]} {
        return ""
    }
    set value [dict get $report figures $key]
    if {$value eq "null"} {
        return ""
    }
    return [number $value "report figure $key"]
}

proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: '$line' does not have 5 fields"
        }
        lassign $fields row where text
        if {$row eq "" || $where eq ""} {
            fail "$path: '$line' has no row or place"
        }
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        foreach entry $entries {
            if {[lindex $entry 0] eq $where} {
                fail "$path holds $row at $where twice"
            }
        }
        lappend entries [list $where [number $text "$path, $row at $where"]]
        dict set values $row $entries
    }
    return $values
}

# ROWS
# The worst of a window is the value with the least margin to either bound. The first of equal
# values stays, as in signoff.
proc datasheet::worst {row pairs} {
    if {[llength $pairs] == 0} {
        fail "row [dict get $row name] has no values for a worst case"
    }
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {!$has_min && !$has_max} {
        return ""
    }
    set best ""
    set best_margin ""
    foreach pair $pairs {
        set value [lindex $pair 1]
        set margins {}
        if {$has_min} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {$has_max} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < $best_margin} {
            set best $pair
            set best_margin $margin
        }
    }
    return $best
}

proc datasheet::row_bench {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

proc datasheet::stretch {row} {
    return [expr {[get $row stretch false] eq "true"}]
}

proc datasheet::row_result {config report values row} {
    set name [dict get $row name]
    if {[dict exists $row statistic]} {
        fail "row $name takes a statistic over its samples, which the datasheet does not read"
    }
    set result [dict create name $name status "" worst "" range "" reason "" text ""]
    set item ""
    foreach entry [check_items $report spec] {
        if {[dict get $entry name] eq $name} {
            set item $entry
        }
    }
    set note ""
    foreach entry [dict get $report checks spec notes] {
        if {[string match "stretch row $name, *" $entry]} {
            set note $entry
        }
    }
    if {$item eq "" && $note eq ""} {
        fail "the report of [dict get $report name] holds no row $name"
    }

    set pairs [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set figure [report_figure $report spec.$name]
    set built [expr {[bench_source $config [row_bench $row]] ne "" && [bench $config [row_bench $row]] ne ""}]

    if {[stretch $row]} {
        dict set result status stretch
        if {[llength $pairs] == 0} {
            if {![string match "stretch row $name, not measured*" $note]} {
                fail "stretch row $name has no values in values.csv, and the report does not say that it was not measured"
            }
            dict set result reason [regsub "^stretch row $name, not measured: " $note ""]
            return $result
        }
    } elseif {[dict get $item status] eq "pass"} {
        dict set result status met
    } elseif {[dict exists $item pending]} {
        dict set result status [expr {$built ? "open" : "not built"}]
        dict set result reason [dict get $item pending]
    } else {
        dict set result status [expr {$built ? "missed" : "not built"}]
    }
    if {$item ne ""} {
        dict set result text [dict get $item text]
    }

    if {[llength $pairs] == 0} {
        if {$figure ne ""} {
            fail "the report judged row $name at $figure, but values.csv holds no value of it"
        }
        if {[dict get $result status] eq "met"} {
            fail "row $name is met in the report with no value in values.csv"
        }
        return $result
    }
    set least [lindex [lsort -real -index 1 $pairs] 0]
    set greatest [lindex [lsort -real -index 1 $pairs] end]
    dict set result range [list $least $greatest [llength $pairs]]
    set pick [worst $row $pairs]
    dict set result worst $pick
    # signoff's figure of a stretch row is not always its worst (the first value of a row
    # without limits), so only gating rows are compared.
    if {$pick ne "" && $figure ne "" && ![stretch $row]} {
        set value [lindex $pick 1]
        if {abs($value - $figure) > 1e-6 * max(1.0, abs($figure))} {
            fail "the worst value of row $name in values.csv ($value at [lindex $pick 0]) is not the report's figure $figure"
        }
    }
    return $result
}

# FORMATTING
proc datasheet::figure {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    if {$value == round($value)} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc datasheet::rows_phrase {names plural singular} {
    if {[llength $names] == 1} {
        return "The row [lindex $names 0] $singular"
    }
    return "The rows [join $names {, }] $plural"
}

proc datasheet::place {where} {
    return [regsub -all {\s*temp=(\S+)} $where ", \\1 \u00b0C"]
}

proc datasheet::limit_text {row} {
    set unit [get $row unit]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        return "[figure [dict get $row min]] to [figure [dict get $row max]] $unit"
    }
    if {$has_min} {
        return "at least [figure [dict get $row min]] $unit"
    }
    if {$has_max} {
        return "at most [figure [dict get $row max]] $unit"
    }
    return none
}

proc datasheet::about {row} {
    return [string trim [regsub {\s*\([^()]*\)\s*$} [get $row about [dict get $row name]] ""]]
}

proc datasheet::row_source {config row} {
    set source [bench_source $config [row_bench $row]]
    if {$source eq ""} {
        return "not built"
    }
    if {[string match "*(model and transistors)" [get $row about]]} {
        return "model against $source"
    }
    return $source
}

proc datasheet::status_text {result} {
    switch -- [dict get $result status] {
        met {return met}
        open {return "open, pending"}
        missed {return "**missed**"}
        "not built" {return "not built"}
        stretch {return "stretch, gates nothing"}
    }
}

proc datasheet::result_line {config row result} {
    set unit [get $row unit]
    set worst [dict get $result worst]
    set range [dict get $result range]
    if {$worst ne ""} {
        set value "[figure [lindex $worst 1]] $unit"
        set where [place [lindex $worst 0]]
    } elseif {$range ne ""} {
        lassign $range least greatest count
        set value "[figure [lindex $least 1]] to [figure [lindex $greatest 1]] $unit"
        set where "$count values"
    } elseif {[dict get $result status] eq "not built"} {
        set value "not built"
        set where ""
    } else {
        set value "not measured"
        set where ""
    }
    return "| `[dict get $row name]` | [about $row] | $value | $where | [limit_text $row] | [status_text $result] | [row_source $config $row] | `[row_bench $row]` |"
}

# PORTS
proc datasheet::subckt_ports {path cell} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "$path has no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc datasheet::buses {ports} {
    set groups {}
    foreach port $ports {
        if {[regexp {^(.*[^0-9])([0-9]+)$} $port -> base index]
                && [llength $groups] > 0 && [lindex $groups end 0] eq $base} {
            set group [lindex $groups end]
            lset groups end [list $base [lindex $group 1] $index]
            continue
        }
        if {[regexp {^(.*[^0-9])([0-9]+)$} $port -> base index]} {
            lappend groups [list $base $index $index $port]
        } else {
            lappend groups [list $port]
        }
    }
    set result {}
    foreach group $groups {
        lassign $group base high low single
        if {$high eq ""} {
            lappend result [list $base $base 1]
        } elseif {$high == $low} {
            lappend result [list $single $single 1]
        } else {
            set width [expr {abs($high - $low) + 1}]
            lappend result [list $base "$base\[$high:$low\]" $width]
        }
    }
    return $result
}

proc datasheet::slice_port_table {path} {
    variable slice_ports
    set lines {"| port | direction | bits | function |" "|---|---|---|---|"}
    foreach group [buses [subckt_ports $path rx_slice]] {
        lassign $group base label width
        if {![dict exists $slice_ports $base]} {
            fail "port $label of rx_slice in $path has no description in the datasheet"
        }
        lassign [dict get $slice_ports $base] direction text
        lappend lines "| `$label` | $direction | $width | $text |"
    }
    return $lines
}

proc datasheet::logic_port_table {path} {
    variable logic_ports
    set text [read_text $path]
    if {![regexp {module\s+nitideye_logic\M[^(]*\((.*?)\n\);} $text -> body]} {
        fail "$path has no port list of nitideye_logic"
    }
    set lines {"| port | direction | bits | function |" "|---|---|---|---|"}
    set count 0
    foreach line [split $body "\n"] {
        if {![regexp {^\s*(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*(?://\s*(.*))?$} \
                $line -> direction high low name comment]} {
            continue
        }
        incr count
        set label $name
        set width 1
        if {$high ne ""} {
            set label "$name\[$high:$low\]"
            set width [expr {$high - $low + 1}]
        }
        if {[dict exists $logic_ports $name]} {
            set function [dict get $logic_ports $name]
        } elseif {[string trim $comment] ne ""} {
            set function [string trim $comment]
        } else {
            fail "port $name of nitideye_logic in $path has no description"
        }
        lappend lines "| `$label` | $direction | $width | $function |"
    }
    if {$count == 0} {
        fail "$path: no port of nitideye_logic could be read"
    }
    return $lines
}

# REGISTERS
proc datasheet::register_section {notes rtl} {
    set text [read_text $notes]
    if {![regexp {\n## Registers\n(.*?)(\n## |$)} $text -> section]} {
        fail "$notes has no Registers section"
    }
    set section [string trim $section]
    set table {}
    foreach line [split $section "\n"] {
        if {[regexp {^\|\s*(0x[0-9A-Fa-f]+)\s*\|\s*(\w+)\s*\|} $line -> address name]} {
            lappend table [expr {$address}] $name
        }
    }
    if {[llength $table] == 0} {
        fail "$notes: the Registers section has no table of addresses"
    }
    set map {}
    foreach {line name radix digits} [regexp -all -inline {ADDRESS_(\w+)\s*=\s*\d+'([hdb])([0-9A-Fa-f]+)} [read_text $rtl]] {
        set base [dict get {h 16 d 10 b 2} $radix]
        set value 0
        foreach digit [split [string tolower $digits] ""] {
            set value [expr {$value * $base + [string first $digit 0123456789abcdef]}]
        }
        lappend map $value $name
    }
    if {[lsort -stride 2 -integer -index 0 $table] ne [lsort -stride 2 -integer -index 0 $map]} {
        fail "the register table of $notes ($table) does not match the address map of $rtl ($map)"
    }
    return [split $section "\n"]
}

# PLOTS
# The run that drew a plot is the make command nearest to the plot's name in the same sentence
# or table row of the README, or else the nearest script there.
proc datasheet::plot_run {readme file} {
    set text [read_text $readme]
    set units {}
    foreach paragraph [split [regsub -all {\n[ \t]*\n} $text "\x01"] "\x01"] {
        foreach line [split $paragraph "\n"] {
            if {[string match "|*" $line]} {
                lappend units $line
            }
        }
        set prose [join [lmap line [split $paragraph "\n"] {expr {[string match "|*" $line] ? [continue] : $line}}] " "]
        lappend units {*}[split [regsub -all {\.\s+(?=[A-Z`])} $prose ".\x01"] "\x01"]
    }
    foreach kind {make script} {
        foreach unit $units {
            if {[string first "`doc/$file`" $unit] < 0} {
                continue
            }
            set at [string first "`doc/$file`" $unit]
            set after {}
            set before {}
            foreach range [regexp -all -inline -indices {`[^`]+`} $unit] {
                set token [string range $unit [expr {[lindex $range 0] + 1}] [expr {[lindex $range 1] - 1}]]
                set wanted [expr {$kind eq "make" ? [string match "make *" $token]
                                  : [regexp {\.(py|tcl|sh)$} $token]}]
                if {!$wanted} {
                    continue
                }
                if {[lindex $range 0] > $at} {
                    lappend after $token
                } else {
                    set before [linsert $before 0 $token]
                }
            }
            if {[llength $after] > 0} {
                return [lindex $after 0]
            }
            if {[llength $before] > 0} {
                return [lindex $before 0]
            }
        }
    }
    return ""
}

proc datasheet::plot_title {name} {
    variable plot_titles
    foreach {pattern title} $plot_titles {
        if {[regexp $pattern $name]} {
            return [regsub $pattern $name $title]
        }
    }
    return $name
}

proc datasheet::plot_lines {folder readme} {
    set files [lsort [glob -nocomplain -type f -tails -directory $folder *.png]]
    if {[llength $files] == 0} {
        return {"No plot is in the doc folder."}
    }
    set lines {"| plot | file | drawn by |" "|---|---|---|"}
    foreach file $files {
        set run [plot_run $readme $file]
        set run [expr {$run eq "" ? "no run is named for it in the README" : "`$run`"}]
        lappend lines "| [plot_title [file rootname $file]] | \[$file\]($file) | $run |"
    }
    return $lines
}

# PENDING
proc datasheet::project_pending {path} {
    set rows {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            fail "$path: '$line' has no reason"
        }
        if {[string first : $key] < 0} {
            lappend rows $key $reason
        }
    }
    return $rows
}

proc datasheet::report_pending {report} {
    set rows {}
    dict for {check body} [dict get $report checks] {
        foreach item [dict get $body items] {
            if {[dict exists $item pending]} {
                lappend rows "$check:[dict get $item name]" [dict get $item pending]
            }
        }
    }
    return $rows
}

proc datasheet::reason_lines {rows} {
    set reasons [dict create]
    foreach {key reason} $rows {
        dict lappend reasons $reason "`$key`"
    }
    set lines {}
    dict for {reason keys} $reasons {
        lappend lines "- [join $keys {, }]: $reason."
    }
    return $lines
}

# WORD TIMING
proc datasheet::log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name text]} {
            dict set figures $name [number $text "$path, $name"]
        }
    }
    return $figures
}

proc datasheet::word_timing {config run_dir values corners} {
    set setup [spec_row $config word_setup]
    set hold [spec_row $config word_hold]
    if {$setup eq "" || $hold eq ""} {
        return {}
    }
    set lines {}
    lappend lines "The logic captures `dout` and `eout` on the falling edge of `clk_div4`. At the slice's pins every word bit must be stable from [figure [dict get $setup min]] ns before that edge (row `word_setup`) to [figure [dict get $hold min]] ns after it (row `word_hold`). The lane bench measures both over every word of its run, and each figure below is the least one at its corner."
    lappend lines ""
    lappend lines "| corner | least setup | least hold | word bit transitions measured |" "|---|---|---|---|"
    foreach corner $corners {
        set path [file join $run_dir spec [row_bench $setup] $corner command.log]
        set figures [logged_figures $path {word_setup_ns word_hold_ns word_transitions}]
        check_logged $path $figures $values {word_setup word_setup_ns word_hold word_hold_ns} $corner 1.0
        lappend lines "| $corner | [figure [dict get $figures word_setup_ns]] ns | [figure [dict get $figures word_hold_ns]] ns | [figure [dict get $figures word_transitions]] |"
    }
    return $lines
}

# The figures of a bench log that must all be there
proc datasheet::logged_figures {path names} {
    set figures [log_figures $path]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path prints no $name"
        }
    }
    return $figures
}

# Each logged figure must equal the row's value in values.csv at the corner, within 1e-6 of the
# larger of its size and floor.
proc datasheet::check_logged {path figures values pairs corner floor} {
    foreach {row name} $pairs {
        set accepted [value_at $values $row $corner]
        if {abs($accepted - [dict get $figures $name]) > 1e-6 * max($floor, abs($accepted))} {
            fail "$path prints $name = [dict get $figures $name], but values.csv holds '$accepted' at $corner"
        }
    }
}

# SIGNAL DETECT
proc datasheet::spec_row {config name} {
    foreach row [dict get $config spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    return ""
}

proc datasheet::value_at {values name where} {
    foreach pair [get $values $name] {
        if {[lindex $pair 0] eq $where} {
            return [lindex $pair 1]
        }
    }
    fail "values.csv holds no $name at $where"
}

# The values of a mismatch row at one corner, in sample order, or none where it does not run there
proc datasheet::sample_values {config values name corner} {
    set row [spec_row $config $name]
    if {$row eq "" || ([dict exists $row corners] && $corner ni [dict get $row corners])} {
        return {}
    }
    set found {}
    for {set sample 1} {$sample <= [dict get $row samples]} {incr sample} {
        lappend found [value_at $values $name "$corner sample $sample"]
    }
    return $found
}

proc datasheet::span {numbers unit} {
    if {[llength $numbers] == 0} {
        return "not run"
    }
    set sorted [lsort -real $numbers]
    return "[figure [lindex $sorted 0]] to [figure [lindex $sorted end]] $unit"
}

proc datasheet::signal_detect {config run_dir values corners} {
    set threshold [spec_row $config signal_detect]
    set release [spec_row $config signal_detect_release]
    if {$threshold eq "" || $release eq ""} {
        return {}
    }
    set counts {}
    foreach name {signal_detect_mismatch signal_detect_release_mismatch} {
        set row [spec_row $config $name]
        if {$row ne ""} {
            lappend counts [dict get $row samples]
        }
    }
    set lines {}
    lappend lines "The detector rectifies the limiter input and compares the result with a reference current, so sd goes high once PRBS7 data above its threshold reach the limiter input (row `signal_detect`, [limit_text $threshold]). After a burst at the lane's level sd must be low again 1 \u00b5s after the last bit, on an idle line that carries 20 mV of DC at the limiter input (row `signal_detect_release`, [limit_text $release]). The mismatch columns give the range over [join [lsort -unique $counts] { and }] samples with fixed seeds (rows `signal_detect_mismatch` and `signal_detect_release_mismatch`), and the fall is timed from the last bit at the nominal netlist."
    lappend lines ""
    lappend lines "| corner | threshold | threshold, mismatch | sd 1 \u00b5s after the burst | same, mismatch | fall after the last bit |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        set path [file join $run_dir spec [row_bench $threshold] $corner run.log]
        set figures [logged_figures $path {threshold_mvppd idle_after_burst_v burst_released}]
        check_logged $path $figures $values {signal_detect threshold_mvppd signal_detect_release idle_after_burst_v} \
            $corner 1e-9
        if {[dict get $figures burst_released] == 0} {
            set fall "none in the run"
        } elseif {[dict exists $figures release_ns]} {
            set fall "[figure [dict get $figures release_ns]] ns"
        } else {
            fail "$path says that sd fell but prints no release_ns"
        }
        set mismatch [sample_values $config $values signal_detect_mismatch $corner]
        set held [sample_values $config $values signal_detect_release_mismatch $corner]
        lappend lines "| $corner | [figure [dict get $figures threshold_mvppd]] mVppd | [span $mismatch mVppd] | [figure [dict get $figures idle_after_burst_v]] V | [span $held V] | $fall |"
    }
    return $lines
}

# OFFSET LOOP START-UP
proc datasheet::offset_startup {config run_dir corners} {
    if {[bench $config loop] eq ""} {
        return {}
    }
    set lines {}
    lappend lines "At power-up the integrator of the offset loop starts discharged, so the chain's raw offset stands until the loop has charged it. The `loop` bench ramps the supply and the bias currents in 1 \u00b5s with 30 mV of offset at the pins on an idle line, and times the limiter output until it stays within 1 mV of its final value, referred to the limiter input. No row judges these figures, and lock is reached earlier (about 22 \u00b5s), so the first microseconds of data after power-up meet an offset that the loop has not yet removed."
    lappend lines ""
    lappend lines "| corner | settled after | offset at 22 \u00b5s, at the limiter input |" "|---|---|---|"
    foreach corner $corners {
        set path [file join $run_dir spec loop $corner run.log]
        set figures [logged_figures $path {offset_settled offset_settle_us offset_lock_mv}]
        if {[dict get $figures offset_settled] == 1} {
            set settled "[figure [dict get $figures offset_settle_us]] \u00b5s"
        } else {
            set settled "not within [figure [dict get $figures offset_settle_us]] \u00b5s"
        }
        lappend lines "| $corner | $settled | [figure [dict get $figures offset_lock_mv]] mV |"
    }
    return $lines
}

# DOCUMENT
proc datasheet::conditions {config} {
    set corners [dict get $config corner]
    set supplies {}
    set temperatures {}
    set nominal ""
    foreach corner $corners {
        lappend supplies [number [get $corner vdd] "corner [get $corner name], vdd"]
        lappend temperatures [number [get $corner temp] "corner [get $corner name], temp"]
        if {[get $corner process] eq "tt"} {
            set nominal [get $corner vdd]
        }
    }
    set swept [dict create]
    foreach row [dict get $config spec] {
        if {[dict exists $row at temp]} {
            set points [dict get $row at temp]
            lappend temperatures {*}$points
            dict lappend swept [join [lmap point $points {figure $point}] " and "] "`[dict get $row name]`"
        }
    }
    set low [tcl::mathfunc::min {*}$supplies]
    set high [tcl::mathfunc::max {*}$supplies]
    set lines {}
    set sentence "The slice runs from a single supply of [figure $low] to [figure $high] V"
    if {$nominal ne ""} {
        set spread [expr {100.0 * max($high - $nominal, $nominal - $low) / $nominal}]
        append sentence " ([figure $nominal] V \u00b1[figure $spread] %)"
    }
    append sentence " over a junction range of [figure [tcl::mathfunc::min {*}$temperatures]] to [figure [tcl::mathfunc::max {*}$temperatures]] \u00b0C. Every row is judged at these corners unless it names fewer."
    lappend lines $sentence ""
    lappend lines "| corner | process | vdd | temperature | resistors and capacitors |" "|---|---|---|---|---|"
    foreach corner $corners {
        set parasitics [get $corner res typical]
        if {[get $corner cap typical] ne $parasitics} {
            set parasitics "res [get $corner res typical], cap [get $corner cap typical]"
        }
        lappend lines "| [get $corner name] | [get $corner process] | [figure [get $corner vdd]] V | [figure [get $corner temp]] \u00b0C | $parasitics |"
    }
    dict for {points names} $swept {
        lappend lines "" "[rows_phrase $names run runs] at $points \u00b0C at every corner, in place of the corner's own temperature."
    }
    return $lines
}

proc datasheet::spec_table {config report values} {
    set lines {"| row | figure | worst | corner | limit | status | source | bench |" "|---|---|---|---|---|---|---|---|"}
    foreach row [dict get $config spec] {
        set result [row_result $config $report $values $row]
        lappend lines [result_line $config $row $result]
    }
    return $lines
}

proc datasheet::fewer_corners {config} {
    set reasons [dict create]
    foreach row [dict get $config spec] {
        if {[dict exists $row corners]} {
            dict lappend reasons "[join [dict get $row corners] {, }] only: [get $row reason]" "`[dict get $row name]`"
        }
    }
    set lines {}
    dict for {reason names} $reasons {
        lappend lines "- [join $names {, }] ($reason)"
    }
    return $lines
}

proc datasheet::sample_lines {config} {
    set counts [dict create]
    foreach row [dict get $config spec] {
        if {[dict exists $row samples]} {
            dict lappend counts [dict get $row samples] "`[dict get $row name]`"
        }
    }
    set lines {}
    dict for {count names} $counts {
        lappend lines "[rows_phrase $names run runs] on $count mismatch samples with fixed seeds, and the place of the worst names its sample." ""
    }
    return $lines
}

proc datasheet::fault_lines {reports} {
    set lines {"| fault | configuration | caught by | figure of the faulty copy |" "|---|---|---|---|"}
    foreach {config report} $reports {
        foreach item [check_items $report faults] {
            set text [dict get $item text]
            if {[dict get $item status] eq "pass" && [regexp {^caught by (\S+?): (.*)$} $text -> check figure]} {
                set figure [lindex [split $figure ";"] 0]
                lappend lines "| `[dict get $item name]` | `[dict get $config path]` | `$check` | $figure |"
            } elseif {[dict get $item status] eq "pass"
                      && [regexp {^the command exited with (\d+) and printed '(.*)'$} $text -> code says]} {
                lappend lines "| `[dict get $item name]` | `[dict get $config path]` | its own command | exit $code, printed `$says` |"
            } else {
                lappend lines "| `[dict get $item name]` | `[dict get $config path]` | **not caught** | $text |"
            }
        }
    }
    return $lines
}

# Heading and subject of each drawn block's section
proc datasheet::drawn_title {config} {
    set titles {
        amp_chain {{amplifier chain} {The amplifier chain}}
        strongarm {slicer {The StrongARM slicer, one cell for all four slicers of the slice,}}
    }
    set name [dict get $config name]
    if {![dict exists $titles $name]} {
        fail "no section title for the drawn block $name of [dict get $config path]"
    }
    return [dict get $titles $name]
}

proc datasheet::drawn_lines {config report values run_dir} {
    set name [dict get $config name]
    set lines {}
    lappend lines "| check | result | status |" "|---|---|---|"
    foreach {check label} {drc DRC lvs LVS pex extraction} {
        foreach item [check_items $report $check] {
            lappend lines "| $label of `[dict get $item name]` | [dict get $item text] | [dict get $item status] |"
        }
    }
    foreach key [lsort [dict keys [dict get $report figures]]] {
        if {[regexp {^(\w+)\.area_um2$} $key -> cell]} {
            lappend lines "| area of `$cell` | [figure [report_figure $report $key]] \u00b5m\u00b2 | reported |"
        }
    }
    lappend lines ""
    lappend lines "Its own rows come from `signoff run [dict get $config path]`."
    lappend lines ""
    lappend lines {*}[spec_table $config $report $values]
    foreach row [dict get $config spec] {
        check_source $config [file join $run_dir $name] [row_bench $row]
    }
    return $lines
}

proc datasheet::verdict_sentence {reports} {
    set parts {}
    foreach {config report} $reports {
        lappend parts "SIGNOFF [dict get $report verdict] for `[dict get $config path]`"
    }
    set sentence "The runs ended [join $parts { and }]."
    foreach {config report} $reports {
        if {[dict get $report verdict] eq "OPEN"} {
            append sentence " SIGNOFF OPEN means that everything that failed stands on the pending list."
            break
        }
    }
    return $sentence
}

proc datasheet::document {options} {
    set run_dir [dict get $options --run]
    set slice [read_config [dict get $options --slice]]
    set slice_dir [file join $run_dir [dict get $slice name]]
    set slice_report [read_report [file join $slice_dir report.json] [dict get $slice name]]
    set slice_values [read_values [file join $slice_dir spec values.csv]]
    set corners [lmap corner [dict get $slice corner] {dict get $corner name}]
    set reports [list $slice $slice_report]
    set blocks {}
    foreach path [dict get $options --drawn] {
        set block [read_config $path]
        set block_dir [file join $run_dir [dict get $block name]]
        set block_report [read_report [file join $block_dir report.json] [dict get $block name]]
        lappend blocks [list $block $block_report [read_values [file join $block_dir spec values.csv]]]
        lappend reports $block $block_report
    }

    foreach entry [dict get $slice bench] {
        check_source $slice $slice_dir [dict get $entry name]
    }

    set out {}
    lappend out "Generated by `make datasheet` (scripts/datasheet.tcl) from the last sign-off run in $run_dir. Do not edit."
    lappend out ""
    lappend out "# nitideye datasheet"
    lappend out ""
    lappend out "nitideye is a 1.5 Gb/s NRZ receiver slice for chiplets on an organic package, built as SKY130 IP. It takes scrambled data from the package bump through a CTLE and a limiter into four half-rate StrongARM slicers, recovers its own clock from a four-stage ring, and hands 8 data and 8 edge bits to its logic, which delivers 16-bit words at 93.75 MHz. A continuous offset cancellation loop is closed around the amplifier chain."
    lappend out ""
    lappend out "Every figure below comes from one `signoff run` of each configuration. [verdict_sentence $reports]"
    lappend out ""

    lappend out "## Operating conditions" ""
    lappend out {*}[conditions $slice] ""

    lappend out "## Ports" ""
    lappend out "The analog slice (`rx_slice`) has these ports." ""
    lappend out {*}[slice_port_table spice/rx_slice.spice] ""
    lappend out "The logic (`nitideye_logic`) takes the slice's word outputs and drives its codes." ""
    lappend out {*}[logic_port_table rtl/nitideye_logic.sv] ""

    lappend out "## Registers" ""
    lappend out {*}[register_section doc/logic.md rtl/registers.sv] ""

    set timing [word_timing $slice $slice_dir $slice_values $corners]
    if {[llength $timing] > 0} {
        lappend out "## Word timing" ""
        lappend out {*}$timing ""
    }

    set detect [signal_detect $slice $slice_dir $slice_values $corners]
    if {[llength $detect] > 0} {
        lappend out "## Signal detect" ""
        lappend out {*}$detect ""
    }

    set startup [offset_startup $slice $slice_dir $corners]
    if {[llength $startup] > 0} {
        lappend out "## Offset loop at power-up" ""
        lappend out {*}$startup ""
    }

    lappend out "## Results" ""
    lappend out "Each row below was judged by `signoff run [dict get $slice path]` in the bench named in its last column. The worst figure is the one nearest its limit over every corner, temperature and sample that the row runs at, and a row without a limit gives its range. A source of extracted layout means that the bench simulates the extracted netlist of that cell (capacitance only) and the schematics of the other cells, which carry junction areas and estimated wire loads."
    lappend out ""
    lappend out {*}[spec_table $slice $slice_report $slice_values] ""
    set fewer [fewer_corners $slice]
    if {[llength $fewer] > 0} {
        lappend out "These rows are judged at fewer corners:" ""
        lappend out {*}$fewer ""
    }
    lappend out {*}[sample_lines $slice]
    if {[dict exists $slice_values prbs_bits]} {
        set least [lindex [lsort -real -index 1 [dict get $slice_values prbs_bits]] 0]
        lappend out "The lane compares [figure [lindex $least 1]] bits at its fewest (row `prbs_bits`), so the bit error rows prove no low error rate." ""
    }

    foreach entry $blocks {
        lassign $entry block block_report block_values
        set title [drawn_title $block]
        lappend out "## Drawn [lindex $title 0]" ""
        lappend out "[lindex $title 1] is drawn in Magic and judged as a block of its own."
        lappend out ""
        lappend out {*}[drawn_lines $block $block_report $block_values $run_dir] ""
    }

    lappend out "## Planted faults" ""
    lappend out "Each fault is a patch applied to a copy of the project, and the check named below must fail on that copy." ""
    lappend out {*}[fault_lines $reports] ""

    lappend out "## Plots" ""
    lappend out {*}[plot_lines doc README.md] ""

    lappend out "## Open items" ""
    set open {}
    foreach {config report} $reports {
        lappend open {*}[report_pending $report]
    }
    if {[llength $open] == 0} {
        lappend out "No row of the run stands pending." ""
    } else {
        lappend out "These rows of the run are not met yet and stand pending:" ""
        lappend out {*}[reason_lines $open] ""
    }
    set own [project_pending signoff/pending]
    if {[llength $own] > 0} {
        lappend out "These parts of the project are also open:" ""
        lappend out {*}[reason_lines $own] ""
    }
    return [join $out "\n"]
}

# MAIN
proc datasheet::main {argv} {
    set options [dict create --run build/signoff --out doc/datasheet.md \
        --slice signoff/nitideye.toml --drawn {signoff/amp_chain.toml signoff/strongarm.toml}]
    if {[llength $argv] % 2 != 0} {
        fail "usage: tclsh scripts/datasheet.tcl \[--run DIR\] \[--out FILE\] \[--slice CONFIG\] \[--drawn \"CONFIG ...\"\]"
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            fail "unknown option $name"
        }
        dict set options $name $value
    }
    set text [document $options]
    set out [dict get $options --out]
    set channel [open $out.new w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [string trimright $text "\n"]\n
    close $channel
    file rename -force $out.new $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
