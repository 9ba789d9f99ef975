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

# rows of "design form corner temperature vgs8 vds8 vdsat8 vds7 vdsat7 vds9 vdsat9 vds10 vdsat10",
# form self or low_voltage, voltages in volts; the saturation margins in mV at each point. The
# window, the lesser margin of M8 and M7, belongs to the low-voltage mirror only: in the
# self-biased mirror both are diodes.
proc arlen::study::margins {text} {
    set names {vgs8 vds8 vdsat8 vds7 vdsat7 vds9 vdsat9 vds10 vdsat10}
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 13} {
            error "study: unparsed line '$line'"
        }
        lassign $line design form corner temperature
        if {$form ni {self low_voltage}} {
            error "study: unparsed line '$line'"
        }
        set values [lrange $line 4 end]
        foreach value [concat $temperature $values] {
            if {![string is double -strict $value] || $value != $value} {
                error "study: unparsed line '$line'"
            }
        }
        foreach name $names value $values {
            set $name $value
        }
        set point [dict create form $form corner $corner temp $temperature \
            m8 [expr {1000 * ($vds8 - $vdsat8)}] \
            m7 [expr {1000 * ($vds7 - $vdsat7)}] \
            width [expr {1000 * ($vgs8 - $vdsat8 - $vdsat7)}] \
            m9 [expr {1000 * ($vds9 - $vdsat9)}] \
            m10 [expr {1000 * ($vds10 - $vdsat10)}]]
        if {$form eq "low_voltage"} {
            dict set point window [expr {min([dict get $point m8], [dict get $point m7])}]
        }
        dict lappend result $design $point
    }
    if {[dict size $result] == 0} {
        error "study: no rows"
    }
    return $result
}

# the least of each margin over the points of one design, with the point that gave it
proc arlen::study::least_margins {points} {
    set result {}
    foreach key {window m8 m7 width m9 m10} {
        foreach point $points {
            if {![dict exists $point $key]} continue
            set value [dict get $point $key]
            if {![dict exists $result $key] || $value < [lindex [dict get $result $key] 0]} {
                dict set result $key [list $value "[dict get $point corner] [dict get $point temp]"]
            }
        }
    }
    return $result
}

proc arlen::study::cell {point key} {
    if {![dict exists $point $key]} {
        return [format %7s -]
    }
    return [format %7.1f [dict get $point $key]]
}

proc arlen::study::mirror_report {margins} {
    set keys {window m8 m7 width m9 m10}
    set lines {}
    dict for {design points} $margins {
        set form [dict get [lindex $points 0] form]
        set title [expr {$form eq "self" ? "self-biased mirror, M7 and M8 diodes" : "low-voltage cascode mirror"}]
        lappend lines "$design, $title, saturation margin VDS - VDSsat (mV), buffer at vcm" \
            [format "%-9s %5s %7s %7s %7s %7s %7s %7s" point temp window M8 M7 width M9 M10]
        set order [lsort -index 1 -integer [lmap point $points {
            list $point [expr {1000 * [lsearch -exact {tt ss ff ss_rlow ff_rhigh} [dict get $point corner]] \
                + [dict get $point temp]}]
        }]]
        foreach pair $order {
            set point [lindex $pair 0]
            lappend lines [format "%-9s %5s %s" [dict get $point corner] [dict get $point temp] \
                [join [lmap key $keys {cell $point $key}] " "]]
        }
        set least [least_margins $points]
        set row [dict create]
        dict for {key value} $least {
            dict set row $key [lindex $value 0]
        }
        lappend lines [format "%-15s %s" least [join [lmap key $keys {cell $row $key}] " "]]
        foreach key {window m8 m7 width} label {window M8 M7 width} {
            if {![dict exists $least $key]} continue
            lassign [dict get $least $key] value point
            lappend lines [format "least %s %.1f mV at %s" $label $value $point]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "window"}]
    if {$mode ni {window mirror}} {
        puts stderr "usage: tclsh lib/arlen/study.tcl \[window|mirror\] < rows"
        exit 2
    }
    set text [read stdin]
    if {$mode eq "mirror"} {
        set status [catch {arlen::study::mirror_report [arlen::study::margins $text]} message]
    } else {
        set status [catch {arlen::study::report [arlen::study::least $text]} message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
    puts $message
}
