namespace eval ami_file {
    variable corners {tt ss ff}
    variable figures {noise_mv limiter_gain rj_ring_ps edge_shift_ui}
}

proc ami_file::fail {message} {
    return -code error -errorcode AMI_FILE $message
}

namespace eval ami_file [list source [file join [file dirname [info script]] text_input.tcl]]

# INPUTS
# The value of each wanted "name = number" line of a log. A wanted name that is missing, does
# not hold a number, or is printed twice with two values fails.
proc ami_file::log_figures {path names} {
    set found [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name text]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [number $text "$path, $name"]
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            fail "$path prints $name twice with different values"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path prints no $name"
        }
    }
    return $found
}

# The amp bench's run logs of one corner in a sign-off run, with or without mismatch samples
proc ami_file::amp_logs {run corner} {
    set logs {}
    set single [file join $run amp $corner run.log]
    if {[file isfile $single]} {
        lappend logs $single
    }
    foreach folder [lsort -dictionary [glob -nocomplain -types d [file join $run amp ${corner}_sample_*]]] {
        set log [file join $folder run.log]
        if {![file isfile $log]} {
            fail "$log is missing"
        }
        lappend logs $log
    }
    return $logs
}

# Columns of the mismatch table, as a dict of row label -> corner -> value in mV
proc ami_file::mismatch_rows {path labels} {
    set header {}
    set rows [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^\|(.*)\|\s*$} $line -> inner]} {
            continue
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[lindex $cells 0] eq "figure"} {
            set header [lrange $cells 1 end]
            continue
        }
        set label [lindex $cells 0]
        if {$label ni $labels} {
            continue
        }
        if {$header eq ""} {
            fail "$path: the row '$label' comes before the table's header"
        }
        if {[llength $cells] != [llength $header] + 1} {
            fail "$path: the row '$label' does not have a value for each corner"
        }
        foreach corner $header cell [lrange $cells 1 end] {
            if {![regexp {^(\S+) mV$} $cell -> text]} {
                fail "$path: '$cell' of '$label' at $corner is not a value in mV"
            }
            dict set rows $label $corner [number $text "$path, $label at $corner"]
        }
    }
    foreach label $labels {
        if {![dict exists $rows $label]} {
            fail "$path has no row '$label'"
        }
    }
    return $rows
}

proc ami_file::positive {value what} {
    if {!($value > 0.0)} {
        fail "$what is [format %g $value], not positive"
    }
    return $value
}

proc ami_file::not_negative {value what} {
    if {$value < 0.0} {
        fail "$what is [format %g $value], which is negative"
    }
    return $value
}

# The raw slicer offset sigma at a corner, from the table of mismatch_rows, and where it came from.
# The table may hold the slow and fast corners only, and the typical corner then takes the larger
# of those two.
proc ami_file::slicer_sigma {table mismatch corner} {
    set label "slicer offset, sigma"
    if {[dict exists $table $label $corner]} {
        return [list [dict get $table $label $corner] "its own"]
    }
    if {$corner ne "tt"} {
        fail "$mismatch has no '$label' at $corner"
    }
    foreach other {ss ff} {
        if {![dict exists $table $label $other]} {
            fail "$mismatch has no '$label' at $other to stand in for tt"
        }
    }
    return [list [expr {max([dict get $table $label ss], [dict get $table $label ff])}] "the larger of ss and ff"]
}

# FIGURES OF EACH CORNER
# The raw slicer offset sigma comes from slicer_sigma. The hysteresis is
# the mean over the amp bench's logs of the corner in the run, or the table's mean where the
# run did not sweep that corner.
proc ami_file::corner_figures {run mismatch} {
    variable corners
    variable figures
    set sigma_label "slicer offset, sigma"
    set hysteresis_label "slicer hysteresis, mean"
    set table [mismatch_rows $mismatch [list $sigma_label $hysteresis_label]]
    set result [dict create]
    foreach corner $corners {
        set folder [file join $run model $corner]
        set logged [log_figures [file join $folder command.log] $figures]
        set bit_time_ps [dict get [log_figures [file join $folder plant.txt] bit_time_ps] bit_time_ps]

        lassign [slicer_sigma $table $mismatch $corner] sigma sigma_source

        set logs [amp_logs $run $corner]
        if {[llength $logs] > 0} {
            set sum 0.0
            foreach log $logs {
                set value [dict get [log_figures $log slicer_hysteresis_mv] slicer_hysteresis_mv]
                set sum [expr {$sum + [not_negative $value "$log, slicer_hysteresis_mv"]}]
            }
            set hysteresis [expr {$sum / [llength $logs]}]
            set hysteresis_source "amp bench, [llength $logs] runs"
        } elseif {[dict exists $table $hysteresis_label $corner]} {
            set hysteresis [dict get $table $hysteresis_label $corner]
            set hysteresis_source "mismatch table"
        } else {
            fail "neither $run nor $mismatch holds the slicer hysteresis at $corner"
        }

        set where "$corner in $run"
        set gain [positive [dict get $logged limiter_gain] "limiter_gain at $where"]
        positive $sigma "the slicer offset sigma at $corner"
        not_negative $hysteresis "the slicer hysteresis at $corner"
        positive $bit_time_ps "bit_time_ps at $where"
        set edge_shift [not_negative [dict get $logged edge_shift_ui] "edge_shift_ui at $where"]
        dict set result $corner [dict create \
            sigma_mv $sigma sigma_source $sigma_source \
            hysteresis_mv $hysteresis hysteresis_source $hysteresis_source \
            limiter_gain $gain \
            sensitivity_v [expr {(3.0 * $sigma + 0.5 * $hysteresis) / $gain * 1e-3}] \
            noise_v [expr {[positive [dict get $logged noise_mv] "noise_mv at $where"] * 1e-3}] \
            rj_s [expr {[not_negative [dict get $logged rj_ring_ps] "rj_ring_ps at $where"] * 1e-12}] \
            dcd_s [expr {$edge_shift * $bit_time_ps * 1e-12}] \
            edge_shift_ui $edge_shift bit_time_ps $bit_time_ps]
    }
    return $result
}

# FILE
proc ami_file::values {result key} {
    variable corners
    return [join [lmap corner $corners {format %.4e [dict get $result $corner $key]}]]
}

proc ami_file::text {result run mismatch} {
    set names {tt typ ss slow ff fast}
    set mv {apply {{value} {format %.2f $value}}}
    set sigmas [join [lmap corner {tt ss ff} {{*}$mv [dict get $result $corner sigma_mv]}] ", "]
    set sigma_note ""
    if {[dict get $result tt sigma_source] ne "its own"} {
        set sigma_note ", where typ takes the larger of slow and fast because the sweep ran at those two only"
    }
    set hysteresis {}
    foreach corner {tt ss ff} {
        set source [dict get $result $corner hysteresis_source]
        if {$source eq "mismatch table"} {
            set source "mean of the mismatch sweep"
        } else {
            set source "mean of the [regsub {^amp bench, } $source {}] of the amp bench in the run folder"
        }
        lappend hysteresis "[{*}$mv [dict get $result $corner hysteresis_mv]] mV at [dict get $names $corner] ($source)"
    }
    set gains [join [lmap corner {tt ss ff} {format %.4f [dict get $result $corner limiter_gain]}] ", "]
    set shifts [join [lmap corner {tt ss ff} {format %.4f [dict get $result $corner edge_shift_ui]}] ", "]

    set out {}
    lappend out "| Generated by scripts/ami_file.tcl from the run folder $run and the mismatch table $mismatch. Do not edit."
    lappend out "(nitideye_rx"
    lappend out ""
    lappend out "    (Reserved_Parameters"
    lappend out "        (AMI_Version (Usage Info) (Type String) (Value \"7.2\"))"
    lappend out "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)"
    lappend out "            (Description \"The impulse at the limiter input, the CTLE output, which is the last linear node. The channel impulse is taken as the response to a unit step.\"))"
    lappend out "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)"
    lappend out "            (Description \"The waveform at the limiter input in V, with clock times in s referred to that node.\"))"
    lappend out "        (Ignore_Bits (Usage Info) (Type Integer) (Value 200)"
    lappend out "            (Description \"Bits that the clock recovery of AMI_GetWave needs to lock.\"))"
    lappend out "        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 8))"
    lappend out "        (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Format Corner [values $result sensitivity_v])"
    lappend out "            (Description \"Least signal at the limiter input that the slicer resolves, in V: 3 sigma of the raw slicer offset plus half the slicer hysteresis, divided by the limiter's small-signal gain. Sigma is $sigmas mV (typ, slow, fast) from the mismatch sweep of the amplifier chain$sigma_note. The hysteresis is [join $hysteresis {, }]. The gain is $gains.\"))"
    lappend out "        (Rx_GaussianNoise (Usage Info) (Type Float) (Format Corner [values $result noise_v])"
    lappend out "            (Description \"Gaussian noise of the chain and slicers referred to the limiter input, in V rms.\"))"
    lappend out "        (Rx_Clock_Recovery_Rj (Usage Info) (Type Float) (Format Corner [values $result rj_s])"
    lappend out "            (Description \"Random jitter of the recovered sampling clock from the ring oscillator, in s rms.\"))"
    lappend out "        (Rx_DCD (Usage Info) (Type Float) (Format Corner [values $result dcd_s])"
    lappend out "            (Description \"Shift of the limited data's crossings by the offset loop with data present, with its integrator at a 3 sigma input offset, in s: the largest shift of one crossing, $shifts UI (typ, slow, fast) of [format %.4f [dict get $result tt bit_time_ps]] ps.\"))"
    lappend out "    )"
    lappend out ""
    lappend out "    (Model_Specific"
    lappend out "        (corner (Usage In) (Type String) (List \"tt\" \"ss\" \"ff\") (Default \"tt\")"
    lappend out "            (List_Tip \"typical\" \"slow, 1.71 V, 125 C\" \"fast, 1.89 V, -40 C\")"
    lappend out "            (Description \"Corner of the plant data: CTLE, limiter, ring and clock recovery.\"))"
    lappend out "        (noise_mv (Usage In) (Type Float) (Range 0.7263 0 50) (Default 0.7263)"
    lappend out "            (Description \"Gaussian noise in mV rms at the limiter input, for the statistical eye of AMI_Init alone. The default is the budget of the slow corner, the largest of the three.\"))"
    lappend out "        (rj_ps (Usage In) (Type Float) (Range 2.83 0 50) (Default 2.83)"
    lappend out "            (Description \"Random jitter of the sampling clock against the data for the statistical eye, in ps rms, ring and TX together.\"))"
    lappend out "        (dj_ps (Usage In) (Type Float) (Range 30.0 0 333) (Default 30.0)"
    lappend out "            (Description \"Deterministic jitter for the statistical eye, dual-Dirac, in ps peak to peak.\"))"
    lappend out "        (target_ber (Usage In) (Type Float) (Range 1e-12 1e-20 1e-3) (Default 1e-12)"
    lappend out "            (Description \"Bit error ratio at which the eye height and width are given.\"))"
    lappend out "        (eye_height_mv (Usage Out) (Type Float) (Range 0 0 5000)"
    lappend out "            (Description \"Statistical eye height at the eye centre, in mV at the limiter input, a bit being +-0.5 of the pulse of the unit-step impulse.\"))"
    lappend out "        (eye_width_ui (Usage Out) (Type Float) (Range 0 0 1)"
    lappend out "            (Description \"Statistical eye width at threshold 0 at the limiter input, in UI.\"))"
    lappend out "        (ber_log10 (Usage Out) (Type Float) (Range 0 -50 0)"
    lappend out "            (Description \"log10 of the bit error ratio at the eye centre, threshold 0, floored at -50.\"))"
    lappend out "    )"
    lappend out ""
    lappend out "    (Description \"nitideye 1.5 Gb/s NRZ receiver: CTLE, limiter and bang-bang clock recovery. AMI_Init and AMI_GetWave give the limiter input, and the channel impulse is the response to a unit step, so a bit is +-0.5 of its pulse. The clock recovery decides on the limiter output, and each clock time is moved back by the limiter's delay and the low-frequency group delay of its output pole, so the waveform sampled half a bit after a clock time lies at the eye centre of the limiter input. Voltages are in V and times in s unless a name gives mV, ps or UI.\")"
    lappend out ")"
    return [join $out "\n"]\n
}

# MAIN
proc ami_file::main {argv} {
    set options [dict create]
    foreach {name value} $argv {
        if {$name ni {--run --mismatch --out}} {
            fail "unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {--run --mismatch --out} {
        if {![dict exists $options $name]} {
            fail "usage: tclsh scripts/ami_file.tcl --run SIGNOFF_SPEC_FOLDER --mismatch doc/mismatch.md --out FILE"
        }
    }
    set run [dict get $options --run]
    set mismatch [dict get $options --mismatch]
    if {![file isdirectory $run]} {
        fail "$run is not a folder"
    }
    set result [corner_figures $run $mismatch]
    set out [dict get $options --out]
    set channel [open $out.new w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [text $result $run $mismatch]
    close $channel
    file rename -force $out.new $out
    return $result
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {ami_file::main $argv} message]} {
        puts stderr "ami file: $message"
        exit 1
    }
}
