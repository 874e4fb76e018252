# Sourced inside a script's namespace, so that fail is that script's own and its error code is kept.

variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc number {text where} {
    variable number_pattern
    set text [string trim $text]
    if {![regexp $number_pattern $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}
