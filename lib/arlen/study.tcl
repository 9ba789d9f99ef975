namespace eval arlen::study {}

# rows of "corner temperature level gain"; the least gain at each level and the point that gave it
proc arlen::study::least {text} {
    set result {}
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            error "study: unparsed line '$line'"
        }
        lassign $line corner temperature level gain
        foreach value [list $temperature $level $gain] {
            if {![string is double -strict $value]} {
                error "study: unparsed line '$line'"
            }
        }
        incr count
        if {![dict exists $result $level] || $gain < [lindex [dict get $result $level] 0]} {
            dict set result $level [list $gain "$corner $temperature"]
        }
    }
    if {$count == 0} {
        error "study: no rows"
    }
    return $result
}

proc arlen::study::report {least} {
    set lines {}
    foreach level [lsort -real [dict keys $least]] {
        lassign [dict get $least $level] gain point
        lappend lines [format "vcm %s  least gain %.2f dB  at %s" $level $gain $point]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [arlen::study::report [arlen::study::least [read stdin]]]} message]} {
        puts stderr $message
        exit 1
    }
}
