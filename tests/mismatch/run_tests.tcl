package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases mismatch]
source [file join $root scripts mismatch_table.tcl]
source [file join $root tests locale.tcl]

file mkdir [file join $root build]
configure -verbose {pass error} -tmpdir [file join $root build]
set work [makeDirectory mismatch_tests]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * max(1.0, abs($expected))}]
}

# SYNTHETIC RUNS
# samples: a list of {residual raw slicer hysteresis} for samples 1, 2, ...; an empty residual
# or slicer leaves that row's value out of values.csv, as signoff does for a voided run.
proc make_run {name corner samples range} {
    set base [file join $::work $name]
    file delete -force $base
    set csv "row,where,value,unit,netlist\n"
    set sample 0
    foreach entry $samples {
        incr sample
        lassign $entry residual raw slicer hysteresis
        set log "a_chain = 2.4e+00\n"
        if {$residual ne ""} {
            append csv "offset_residual,$corner sample $sample,$residual,mV,schematic\n"
            append log "offset_residual_mv = $residual\n"
        }
        append log "raw_offset_mv = $raw\n"
        if {$slicer ne ""} {
            append csv "slicer_offset,$corner sample $sample,$slicer,mV,schematic\n"
            append log "slicer_offset_mv = $slicer\nslicer_hysteresis_mv = $hysteresis\n"
        }
        write [file join $base amp spec amp ${corner}_sample_$sample run.log] $log
    }
    write [file join $base amp spec values.csv] $csv
    write [file join $base amp spec amp ${corner}_sample_1 cells.spice] \
        "* The cells of bench amp\n* amp_chain, extracted by the project\n* amp_chain\n.subckt amp_chain a b\n.ends\n* strongarm\n"
    write [file join $base loop spec loop $corner run.log] "corner_khz = 2.1e+01\ninjector_range_mv = $range\n"
    write [file join $base limits.toml] "\[\[spec\]\]\nname = \"offset_residual\"\nfigure = \"amp.offset_residual_mv\"\nmax = 5\n"
    return $base
}

proc summary {base corner count} {
    lassign [mismatch::read_values [file join $base amp spec values.csv]] values netlists
    set limit [mismatch::row_max [file join $base limits.toml] offset_residual]
    return [mismatch::corner_summary [file join $base amp] [file join $base loop] $corner $count $values $limit]
}

set known {{0.5 1 2 1} {0.2 -2 -6 2} {0.9 3 4 3} {0.1 -4 0 4}}

# KNOWN ANSWER
test known_answer-1 {mean, sample sigma and worst of four samples} -body {
    set result [summary [make_run known ss $known 10] ss 4]
    list [dict get $result residual_worst] \
        [near [dict get $result raw_mean] -0.5] \
        [near [dict get $result raw_sigma] [expr {sqrt(29.0 / 3.0)}]] \
        [dict get $result raw_worst] \
        [near [dict get $result range_sigma] [expr {10.0 / sqrt(29.0 / 3.0)}]] \
        [near [dict get $result slicer_mean] 0.0] \
        [near [dict get $result slicer_sigma] [expr {sqrt(56.0 / 3.0)}]] \
        [dict get $result slicer_worst] \
        [near [dict get $result hysteresis_mean] 2.5] \
        [dict get $result beyond] [dict get $result failures]
} -result {{3 0.9} 1 1 {4 -4.0} 1 1 1 {2 -6.0} 1 0 {}}

test known_answer-2 {raw offsets beyond the injector range are counted on either side} -body {
    set result [summary [make_run beyond ff {{0.1 12 1 1} {0.2 -3 2 1} {4.0 -10.5 3 1}} 10] ff 3]
    dict get $result beyond
} -result 2

test known_answer-3 {population sigma is not taken} -body {
    expr {[mismatch::sigma {1 2 3 4}] > 1.29 && [mismatch::sigma {1 2 3 4}] < 1.30}
} -result 1

# WORST IN BOTH ORDERS
test worst-1 {a negative worst found first or last} -body {
    list [mismatch::worst {{1 1.0} {2 -5.0} {3 3.0}}] [mismatch::worst {{3 3.0} {1 1.0} {2 -5.0}}] \
        [mismatch::worst {{2 -5.0} {3 3.0} {1 1.0}}]
} -result {{2 -5.0} {2 -5.0} {2 -5.0}}

test worst-2 {a positive worst against a smaller negative, both orders} -body {
    list [mismatch::worst {{1 5.0} {2 -3.0}}] [mismatch::worst {{2 -3.0} {1 5.0}}]
} -result {{1 5.0} {1 5.0}}

test worst-3 {the worst residual in both orders} -body {
    set forward [dict get [summary [make_run forward tt {{0.2 1 1 1} {0.7 -1 2 1}} 10] tt 2] residual_worst]
    set backward [dict get [summary [make_run backward tt {{0.7 1 1 1} {0.2 -1 2 1}} 10] tt 2] residual_worst]
    list $forward $backward
} -result {{2 0.7} {1 0.7}}

# FAILED SAMPLES
test failed-1 {a residual over the limit is listed and kept in the statistics} -body {
    set result [summary [make_run over ss {{0.5 1 2 1} {6.25 -20 -6 2} {0.9 3 4 3}} 10] ss 3]
    list [dict get $result failures] [dict get $result residual_worst] [dict get $result with_residual]
} -result {{{2 {residual offset 6.25 mV, over the 5 mV limit}}} {2 6.25} 3}

test failed-2 {a voided sample is listed, never dropped, and stays out of the figures} -body {
    set result [summary [make_run voided ss {{0.5 1 2 1} {{} -40 {} 2} {0.9 3 4 3}} 10] ss 3]
    list [dict get $result failures] [dict get $result with_residual] [dict get $result raw_worst]
} -result {{{2 {signoff accepted no residual offset (see its run.log)}}} 2 {3 3.0}}

test failed-3 {a sample without a slicer offset is listed and keeps its chain figures} -body {
    set result [summary [make_run noslicer ss {{0.5 1 2 1} {0.3 -7 {} 2} {0.9 3 4 3}} 10] ss 3]
    list [dict get $result failures] [dict get $result with_residual] [dict get $result with_slicer] \
        [dict get $result raw_worst]
} -result {{{2 {signoff accepted no slicer offset (see its run.log)}}} 3 2 {2 -7.0}}

# MISSING OR GARBLED INPUT
proc refused {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] eq "MISMATCH"} {
            return refused
        }
        return "crashed: $message"
    }
    return accepted
}

proc case_run {name file target} {
    set base [make_run $name ss $::known 10]
    file copy -force [file join $::cases $file] [file join $base $target]
    return $base
}

test refused-1 {a garbled number in a sample's log} -body {
    refused {summary [case_run garbled log_garbled_number.txt amp/spec/amp/ss_sample_2/run.log] ss 4}
} -result refused

test refused-2 {a figure printed twice with two values} -body {
    refused {summary [case_run conflicting log_conflicting.txt amp/spec/amp/ss_sample_1/run.log] ss 4}
} -result refused

test refused-3 {an accepted sample whose log has no raw offset} -body {
    refused {summary [case_run noraw log_no_raw.txt amp/spec/amp/ss_sample_3/run.log] ss 4}
} -result refused

test refused-4 {a loop run without the injector range} -body {
    refused {summary [case_run norange loop_no_range.txt loop/spec/loop/ss/run.log] ss 4}
} -result refused

test refused-5 {values.csv that is empty, headed wrongly, short, garbled or repeated} -body {
    lmap file {values_empty.csv values_bad_header.csv values_bad_number.csv values_short_row.csv
               values_bad_where.csv values_repeated.csv} {
        refused {summary [case_run values $file amp/spec/values.csv] ss 4}
    }
} -result {refused refused refused refused refused refused}

test refused-6 {a limits file without the row or without its max} -body {
    lmap file {limits_no_row.toml limits_no_max.toml} {
        refused {summary [case_run limits $file limits.toml] ss 4}
    }
} -result {refused refused}

test refused-7 {a missing sample folder, values.csv or loop log} -body {
    set base [make_run missing ss $known 10]
    file delete -force [file join $base amp spec amp ss_sample_4]
    set folder [refused {summary $base ss 4}]
    set base [make_run missing ss $known 10]
    file delete [file join $base amp spec values.csv]
    set values [refused {summary $base ss 4}]
    set base [make_run missing ss $known 10]
    file delete [file join $base loop spec loop ss run.log]
    list $folder $values [refused {summary $base ss 4}]
} -result {refused refused refused}

test refused-8 {more samples asked for than were run} -body {
    refused {summary [make_run short ss $known 10] ss 5}
} -result refused

test refused-9 {one sample is too few for a sigma} -body {
    refused {summary [make_run single ss {{0.5 1 2 1}} 10] ss 1}
} -result refused

# WHOLE TABLE
proc table_options {base out} {
    list --amp [file join $base amp] --loop [file join $base loop] --corners ss --samples 4 \
        --limits [file join $base limits.toml] --out $out --command "amp command" --loop-command "loop command"
}

test table-1 {the table says it is generated and carries the known figures} -body {
    set base [make_run table ss $known 10]
    set out [file join $base mismatch.md]
    mismatch::main [table_options $base $out]
    set text [mismatch::read_text $out]
    list [string match "Generated by `make mismatch`*" $text] \
        [string match "*| raw chain offset, sigma | 3.11 mV |*" $text] \
        [string match "*| raw chain offset, worst | -4.00 mV (sample 4) |*" $text] \
        [string match "*| injector range over the raw sigma | 3.22 |*" $text] \
        [string match "*No sample failed at any corner.*" $text]
} -result {1 1 1 1 1}

test table-2 {a failed sample appears in the table} -body {
    set base [make_run tablefail ss {{0.5 1 2 1} {{} -40 {} 2} {0.9 3 4 3} {0.1 -4 0 4}} 10]
    set out [file join $base mismatch.md]
    mismatch::main [table_options $base $out]
    string match "*| ss | 2 | signoff accepted no residual offset (see its run.log) |*" [mismatch::read_text $out]
} -result 1

test table-3 {a refused input writes no table} -body {
    set base [case_run tablebad log_garbled_number.txt amp/spec/amp/ss_sample_2/run.log]
    set out [file join $base mismatch.md]
    list [refused {mismatch::main [table_options $base $out]}] [file exists $out]
} -result {refused 0}

test table-5 {the table names the extracted cell and, without one, the schematics} -body {
    set base [make_run tablesource ss $known 10]
    set out [file join $base mismatch.md]
    mismatch::main [table_options $base $out]
    set extracted [string match "*The amp_chain netlist is extracted from its layout*" [mismatch::read_text $out]]
    write [file join $base amp spec amp ss_sample_1 cells.spice] "* The cells of bench amp\n* amp_chain\n"
    mismatch::main [table_options $base $out]
    set text [mismatch::read_text $out]
    list $extracted [string match "*Every figure is from the schematic netlists.*" $text] \
        [string match "*extracted from its layout*" $text]
} -result {1 1 0}

test table-6 {a missing or foreign cells file writes no table} -body {
    set base [make_run tablecells ss $known 10]
    set out [file join $base mismatch.md]
    set cells [file join $base amp spec amp ss_sample_1 cells.spice]
    file delete $cells
    set missing [refused {mismatch::main [table_options $base $out]}]
    write $cells "* The cells of bench rl\n* amp_chain, extracted by the project\n"
    list $missing [refused {mismatch::main [table_options $base $out]}] [file exists $out]
} -result {refused refused 0}

test table-4 {an unknown option is refused} -body {
    refused {mismatch::main {--amp a --corner ss}}
} -result refused

# LOCALE

test locale-1 {the table is the same with no locale and in C.UTF-8, its sign encoded once} -body {
    set base [make_run locale ss $known 10]
    set plain [file join $base plain.md]
    set utf8 [file join $base utf8.md]
    set script [file join $::root scripts mismatch_table.tcl]
    run_in_locale "" $script {*}[table_options $base $plain]
    run_in_locale C.UTF-8 $script {*}[table_options $base $utf8]
    set data [bytes $plain]
    list [expr {$data eq [bytes $utf8]}] {*}[encodings $data [list \u00b1]]
} -result {1 1 0}

test locale-2 {with no locale the script reads its table back as the text that was written} -body {
    set base [make_run readback ss $known 10]
    set out [file join $base mismatch.md]
    mismatch::main [table_options $base $out]
    set check [file join $base check.tcl]
    write $check {
        lassign $argv script path
        source $script
        puts [string first "| \u00b110.00 mV |" [mismatch::read_text $path]]
    }
    expr {[run_in_locale "" $check [file join $::root scripts mismatch_table.tcl] $out] >= 0}
} -result 1

# A literal sign in a script is read in the caller's encoding, so the signs are written as escapes.
test locale-3 {the script and its tests are plain ASCII} -body {
    lmap path {scripts/mismatch_table.tcl tests/mismatch/run_tests.tcl} {
        regexp {[\u0080-\u00ff]} [bytes [file join $::root $path]]
    }
} -result {0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
