package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set recorded [file join $root tests cases ami_file]
source [file join $root scripts ami_file.tcl]

file mkdir [file join $root build]
configure -verbose {pass error} -tmpdir [file join $root build]
set work [makeDirectory ami_file_tests]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1e-15, abs($expected))}]
}

# SYNTHETIC RUNS
# figures: corner -> {noise_mv limiter_gain rj_ring_ps edge_shift_ui bit_time_ps}; hysteresis:
# corner -> list of amp runs (a corner left out has no amp folder); table: the mismatch table's
# header corners and its sigma and hysteresis rows.
set figures {
    tt {0.6 2.5 2.0 0.01 666.6667}
    ss {0.8 3.0 1.5 0.02 666.6667}
    ff {0.5 2.0 2.5 0.03 666.6667}
}
set table {{ss ff} {12.0 15.0} {2.0 16.0}}
set amp {tt {7.0 8.0}}

proc make_run {name figures hysteresis table {samples 1}} {
    set base [file join $::work $name]
    file delete -force $base
    dict for {corner values} $figures {
        lassign $values noise gain rj shift bit_time
        set log "lock_time_us = 22.3\nnoise_mv = $noise\nlimiter_gain = $gain\nrj_ring_ps = $rj\nrj_ps = 9.99\n"
        append log "edge_shift_ui = $shift\n"
        write [file join $base model $corner command.log] $log
        write [file join $base model $corner plant.txt] "corner = $corner\nbit_time_ps = $bit_time\npulse_mv = 1 2 3\n"
    }
    dict for {corner runs} $hysteresis {
        if {$samples} {
            set n 0
            foreach value $runs {
                incr n
                write [file join $base amp ${corner}_sample_$n run.log] "slicer_offset_mv = 1.0\nslicer_hysteresis_mv = $value\n"
            }
        } else {
            write [file join $base amp $corner run.log] "slicer_hysteresis_mv = [lindex $runs 0]\n"
        }
    }
    lassign $table corners sigmas hystereses
    set text "# Mismatch sweep\n\n| figure |[join [lmap corner $corners {string cat " $corner |"}] {}]\n|---|"
    append text [string repeat "---|" [llength $corners]] "\n"
    append text "| slicer offset, mean |[join [lmap corner $corners {string cat " -1.00 mV |"}] {}]\n"
    append text "| slicer offset, sigma |[join [lmap value $sigmas {string cat " $value mV |"}] {}]\n"
    append text "| slicer hysteresis, mean |[join [lmap value $hystereses {string cat " $value mV |"}] {}]\n"
    write [file join $base mismatch.md] $text
    return $base
}

proc result {base} {
    return [ami_file::corner_figures $base [file join $base mismatch.md]]
}

proc refused {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] eq "AMI_FILE"} {
            return $message
        }
        return "wrong error: $message"
    }
    return "accepted"
}

proc corner_values {path name} {
    set text [ami_file::read_text $path]
    if {![regexp "\\($name \\(Usage Info\\) \\(Type Float\\) \\(Format Corner (\\S+) (\\S+) (\\S+)\\)" $text -> typ slow fast]} {
        return "no $name"
    }
    return [list $typ $slow $fast]
}

# KNOWN ANSWERS
test known-1 {sensitivity: 3 sigma plus half the hysteresis over the gain, in V} -body {
    set base [make_run known $figures {tt {7.0 8.0}} $table]
    set result [result $base]
    list [near [dict get $result tt sensitivity_v] [expr {(3 * 15.0 + 0.5 * 7.5) / 2.5 * 1e-3}]] \
        [near [dict get $result ss sensitivity_v] [expr {(3 * 12.0 + 0.5 * 2.0) / 3.0 * 1e-3}]] \
        [near [dict get $result ff sensitivity_v] [expr {(3 * 15.0 + 0.5 * 16.0) / 2.0 * 1e-3}]]
} -result {1 1 1}

test known-2 {noise in V rms, ring jitter in s rms, and the edge shift in s} -body {
    set result [result [make_run known $figures {tt {7.0 8.0}} $table]]
    lmap {corner noise rj dcd} {tt 0.6e-3 2.0e-12 6.666667e-12 ss 0.8e-3 1.5e-12 13.333334e-12 ff 0.5e-3 2.5e-12 20.000001e-12} {
        list [near [dict get $result $corner noise_v] $noise] [near [dict get $result $corner rj_s] $rj] \
            [near [dict get $result $corner dcd_s] $dcd]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test known-3 {tt takes the larger sigma of ss and ff, in both orders} -body {
    set larger_ff [dict get [result [make_run order_ff $figures $amp $table]] tt sigma_mv]
    set larger_ss [dict get [result [make_run order_ss $figures $amp {{ss ff} {15.0 12.0} {2.0 16.0}}]] tt sigma_mv]
    list $larger_ff $larger_ss
} -result {15.0 15.0}

test known-4 {a corner of the table's own is used as it is} -body {
    set base [make_run own $figures {} {{tt ss ff} {20.0 12.0 15.0} {9.0 2.0 16.0}}]
    set result [result $base]
    list [dict get $result tt sigma_mv] [dict get $result tt sigma_source] [dict get $result tt hysteresis_mv]
} -result {20.0 {its own} 9.0}

test known-5 {the hysteresis is the mean of the run's amp samples, else the table's} -body {
    set result [result [make_run hysteresis $figures {tt {7.0 8.0 9.0} ff {1.0}} $table]]
    list [dict get $result tt hysteresis_mv] [dict get $result ss hysteresis_mv] [dict get $result ff hysteresis_mv] \
        [dict get $result ss hysteresis_source]
} -result {8.0 2.0 1.0 {mismatch table}}

test known-6 {an amp run without mismatch samples is read too} -body {
    set result [result [make_run single $figures {tt {4.0} ss {5.0}} $table 0]]
    list [dict get $result tt hysteresis_mv] [dict get $result ss hysteresis_mv]
} -result {4.0 5.0}

test known-7 {the file holds each figure at typ, slow and fast, and names its sources first} -body {
    set base [make_run file $figures {tt {7.0 8.0}} $table]
    set out [file join $base nitideye_rx.ami]
    ami_file::main [list --run $base --mismatch [file join $base mismatch.md] --out $out]
    set first [lindex [split [ami_file::read_text $out] "\n"] 0]
    list [string match "| Generated by scripts/ami_file.tcl from the run folder $base and the mismatch table *mismatch.md. *" $first] \
        [corner_values $out Rx_Receiver_Sensitivity] [corner_values $out Rx_GaussianNoise] \
        [corner_values $out Rx_Clock_Recovery_Rj] [corner_values $out Rx_DCD]
} -result {1 {1.9500e-02 1.2333e-02 2.6500e-02} {6.0000e-04 8.0000e-04 5.0000e-04} {2.0000e-12 1.5000e-12 2.5000e-12} {6.6667e-12 1.3333e-11 2.0000e-11}}

test known-8 {the recorded run gives the figures worked out by hand} -body {
    set out [file join $::work recorded.ami]
    ami_file::main [list --run $recorded --mismatch [file join $root doc mismatch.md] --out $out]
    list [corner_values $out Rx_GaussianNoise] [corner_values $out Rx_Clock_Recovery_Rj]
} -result {{6.5870e-04 7.2630e-04 6.2730e-04} {2.0000e-12 2.0000e-12 2.0000e-12}}

# MISSING INPUTS
foreach name {noise_mv limiter_gain rj_ring_ps edge_shift_ui} {
    test missing-$name "a command.log without $name fails" -body {
        set base [make_run missing_$name $figures $amp $table]
        set path [file join $base model ss command.log]
        write $path [regsub -line "^$name = .*$" [ami_file::read_text $path] {}]
        refused {result $base}
    } -match glob -result "*model/ss/command.log prints no $name"
}

test missing-bit-time {a plant file without bit_time_ps fails} -body {
    set base [make_run missing_bit $figures $amp $table]
    write [file join $base model ff plant.txt] "corner = ff\n"
    refused {result $base}
} -match glob -result "*model/ff/plant.txt prints no bit_time_ps"

test missing-log {a corner without its command.log fails} -body {
    set base [make_run missing_log $figures $amp $table]
    file delete [file join $base model tt command.log]
    refused {result $base}
} -match glob -result "*model/tt/command.log is missing"

test missing-sigma {a table without the sigma row fails} -body {
    set base [make_run missing_sigma $figures $amp $table]
    set path [file join $base mismatch.md]
    write $path [regsub -line {^\| slicer offset, sigma .*$} [ami_file::read_text $path] {}]
    refused {result $base}
} -match glob -result "*has no row 'slicer offset, sigma'"

test missing-corner {a table without ff cannot stand in for tt} -body {
    refused {result [make_run missing_corner $figures $amp {{ss} {12.0} {2.0}}]}
} -match glob -result "*has no 'slicer offset, sigma' at ff to stand in for tt"

test missing-hysteresis {a corner with neither an amp run nor a table column fails} -body {
    set base [make_run missing_hysteresis $figures {tt {7.0}} {{tt ss ff} {20.0 12.0 15.0} {9.0 2.0 16.0}}]
    set path [file join $base mismatch.md]
    write $path [regsub -line {^\| slicer hysteresis, mean .*$} [ami_file::read_text $path] {}]
    refused {result $base}
} -match glob -result "*has no row 'slicer hysteresis, mean'"

test missing-table {a missing mismatch table fails} -body {
    set base [make_run missing_table $figures $amp $table]
    file delete [file join $base mismatch.md]
    refused {result $base}
} -match glob -result "*mismatch.md is missing"

test missing-file {a failed run leaves the old file in place} -body {
    set base [make_run keep $figures $amp $table]
    set out [file join $base nitideye_rx.ami]
    write $out "old\n"
    file delete [file join $base model ff command.log]
    set message [refused {ami_file::main [list --run $base --mismatch [file join $base mismatch.md] --out $out]}]
    list [string match "*model/ff/command.log is missing" $message] [string trim [ami_file::read_text $out]]
} -result {1 old}

# GARBLED INPUTS
test garbled-1 {a garbled number in a command.log fails} -body {
    set base [make_run garbled_log $figures $amp $table]
    set path [file join $base model tt command.log]
    write $path [regsub -line {^noise_mv = .*$} [ami_file::read_text $path] {noise_mv = 0.6x}]
    refused {result $base}
} -match glob -result "*noise_mv: '0.6x' is not a number"

test garbled-2 {a garbled cell of the mismatch table fails} -body {
    refused {result [make_run garbled_table $figures $amp {{ss ff} {12.0 1S.0} {2.0 16.0}}]}
} -match glob -result "*slicer offset, sigma at ff: '1S.0' is not a number"

test garbled-3 {a garbled hysteresis in an amp run fails} -body {
    refused {result [make_run garbled_amp $figures {tt {7.0 nan}} $table]}
} -match glob -result "*slicer_hysteresis_mv: 'nan' is not a number"

test garbled-4 {a figure printed twice with two values fails} -body {
    set base [make_run twice $figures $amp $table]
    set path [file join $base model ss command.log]
    write $path "[ami_file::read_text $path]limiter_gain = 3.5\n"
    refused {result $base}
} -match glob -result "*prints limiter_gain twice with different values"

test garbled-5 {a row short of a corner fails} -body {
    set base [make_run short_row $figures $amp $table]
    set path [file join $base mismatch.md]
    write $path [regsub -line {^\| slicer offset, sigma .*$} [ami_file::read_text $path] {| slicer offset, sigma | 12.0 mV |}]
    refused {result $base}
} -match glob -result "*does not have a value for each corner"

test garbled-6 {a negative edge shift and a zero gain fail} -body {
    set negative [make_run negative [dict replace $figures ss {0.8 3.0 1.5 -0.02 666.6667}] $amp $table]
    set zero [make_run zero_gain [dict replace $figures ff {0.5 0 2.5 0.03 666.6667}] $amp $table]
    list [refused {result $negative}] [refused {result $zero}]
} -match glob -result "{edge_shift_ui at ss * is -0.02, which is negative} {limiter_gain at ff * is 0, not positive}"

test usage-1 {an unknown or missing option is refused} -body {
    list [refused {ami_file::main {--run a --corner tt}}] [refused {ami_file::main {--run a}}]
} -match glob -result "{unknown option --corner} {usage: *}"

test ascii-1 {the script and its tests are plain ASCII} -body {
    lmap path {scripts/ami_file.tcl tests/ami/ami_file_tests.tcl} {
        set channel [open [file join $root $path] r]
        fconfigure $channel -translation binary
        set data [read $channel]
        close $channel
        regexp {[\u0080-\u00ff]} $data
    }
} -result {0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
