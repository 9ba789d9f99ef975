namespace eval arlen::swing {
    variable floor 60.0
}

proc arlen::swing::fail {message} {
    return -code error -errorcode {ARLEN SWING} "swing: $message"
}

# rows of "vout gain_db" after a header line "vout gain_db"
proc arlen::swing::parse {text} {
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] ne "vout gain_db"} {
        fail "no header line 'vout gain_db'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {llength $line} count] || $count != 2} {
            fail "unparsed line '$line'"
        }
        lassign $line vout gain
        foreach value [list $vout $gain] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                fail "unparsed line '$line'"
            }
        }
        lappend rows [list $vout $gain]
    }
    if {[llength $rows] < 3} {
        fail "[llength $rows] rows, at least 3 are needed"
    }
    set rows [lsort -real -index 0 $rows]
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] == $previous} {
            fail "two rows at vout $previous"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc arlen::swing::cross {a b floor} {
    lassign $a v1 g1
    lassign $b v2 g2
    return [expr {$v1 + ($floor - $g1) * ($v2 - $v1) / ($g2 - $g1)}]
}

# the run of rows at or above the floor that holds the operating point, edges interpolated in dB
proc arlen::swing::edges {rows operating} {
    variable floor
    set count [llength $rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$operating < $first || $operating > $last} {
        fail "operating point $operating V lies outside the sweep $first to $last V"
    }
    set centre -1
    set best Inf
    for {set i 0} {$i < $count} {incr i} {
        set distance [expr {abs([lindex $rows $i 0] - $operating)}]
        if {$distance < $best} {
            set best $distance
            set centre $i
        }
    }
    if {[lindex $rows $centre 1] < $floor} {
        fail [format "gain %.2f dB at %.4g V, below %g dB at the operating point" \
            [lindex $rows $centre 1] [lindex $rows $centre 0] $floor]
    }

    set low $centre
    while {$low > 0 && [lindex $rows $low-1 1] >= $floor} {
        incr low -1
    }
    set high $centre
    while {$high < $count - 1 && [lindex $rows $high+1 1] >= $floor} {
        incr high
    }
    set missing {}
    if {$low == 0} {
        lappend missing "no lower crossing, gain at or above $floor dB down to $first V"
    }
    if {$high == $count - 1} {
        lappend missing "no upper crossing, gain at or above $floor dB up to $last V"
    }
    if {[llength $missing] > 0} {
        fail [join $missing "; "]
    }
    set lower [cross [lindex $rows $low-1] [lindex $rows $low] $floor]
    set upper [cross [lindex $rows $high] [lindex $rows $high+1] $floor]
    return [dict create low $lower high $upper range [expr {$upper - $lower}]]
}

proc arlen::swing::report {edges} {
    return [format "output_low_v = %.4f\noutput_high_v = %.4f\noutput_range_v = %.4f" \
        [dict get $edges low] [dict get $edges high] [dict get $edges range]]
}

# post script of the swing bench: reads swing.txt and vcm.txt from the run folder
proc arlen::swing::main {folder} {
    foreach name {swing.txt vcm.txt} {
        if {![file readable [file join $folder $name]]} {
            fail "[file join $folder $name] not found"
        }
    }
    set channel [open [file join $folder vcm.txt] r]
    set operating [string trim [read $channel]]
    close $channel
    if {![string is double -strict $operating]} {
        fail "vcm.txt holds '$operating', not a voltage"
    }
    set channel [open [file join $folder swing.txt] r]
    set text [read $channel]
    close $channel
    return [report [edges [parse $text] $operating]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $::argv] > 0 ? [lindex $::argv 0] : [pwd]}]
    if {[llength $::argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {[catch {puts [arlen::swing::main $folder]} message]} {
        puts stderr $message
        exit 1
    }
}
