# The kernel counts /proc/self/stat times in ticks of 1/100 s (USER_HZ) whatever its own tick rate.
set ::cpu_ticks_per_second 100.0

# Own and waited-for children's CPU seconds, user plus system, from the text of a stat file. The
# command name can hold spaces and brackets, so the fields are counted from its last ")".
proc cpu_stat_seconds {stat} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "stat line has no command name: [string range $stat 0 80]"
    }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "stat line has [llength $fields] fields after the command name, at least 15 expected"
    }
    set ticks {}
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is digit -strict $value]} {
            error "stat field [expr {$index + 3}] reads '$value', not a tick count"
        }
        lappend ticks $value
    }
    lassign $ticks user system children_user children_system
    return [list [expr {($user + $system) / $::cpu_ticks_per_second}] \
                 [expr {($children_user + $children_system) / $::cpu_ticks_per_second}]]
}

proc cpu_stat_read {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    return [cpu_stat_seconds $stat]
}

# Children that have not been waited for yet are not counted.
proc children_cpu {} {
    return [lindex [cpu_stat_read] 1]
}

proc process_cpu {} {
    lassign [cpu_stat_read] own children
    return [expr {$own + $children}]
}
