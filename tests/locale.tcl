# Runs a script in a tclsh of its own, with LANG set to lang or, when lang is empty, with no
# locale variable at all
proc run_in_locale {lang args} {
    set names {LANG LC_ALL LC_CTYPE}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    if {$lang ne ""} {
        set ::env(LANG) $lang
    }
    try {
        exec [info nameofexecutable] {*}$args
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

proc bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

# Whether the bytes hold each character in UTF-8, and whether they hold it encoded twice
proc encodings {data characters} {
    set once [lmap character $characters {
        expr {[string first [encoding convertto utf-8 $character] $data] >= 0}
    }]
    set twice [lmap character $characters {
        expr {[string first [encoding convertto utf-8 [encoding convertto utf-8 $character]] $data] >= 0}
    }]
    return [list $once $twice]
}
