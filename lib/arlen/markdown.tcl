namespace eval arlen {}

proc arlen::markdown {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# a note's template with its @NAME@ placeholders replaced; one left over is an error
proc arlen::fill {template map} {
    if {![file readable $template]} {
        return -code error "template $template not found"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text name]} {
        return -code error "$template: no figure for $name"
    }
    return $text
}
