source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval arlen::study {
    namespace path ::arlen
    variable pointFigures {ib_ua ibk_ua ibias_casc_ua istart_ua id1_ua gm1_us id3_ua gm3_us id8_ua gm8_us
        cgg8_ff pole8_mhz vsd3_mv vsdsat3_mv idd_ua ibias_mirror_ua}
    variable benches {op idd_ua ac {gain_db ugb_hz} stb pm_deg noise vn_1k_nv}
}

# rows of "corner temperature level gain"; the least gain at each level and the point that gave it,
# and where points is given, exactly that many rows at each level
proc arlen::study::least {text {points 0}} {
    set result {}
    set rows {}
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            error "study: unparsed line '$line'"
        }
        lassign $line corner temperature level gain
        foreach value [list $temperature $level $gain] {
            if {![finite $value]} {
                error "study: unparsed line '$line'"
            }
        }
        incr count
        dict incr rows $level
        if {![dict exists $result $level] || $gain < [lindex [dict get $result $level] 0]} {
            dict set result $level [list $gain "$corner $temperature"]
        }
    }
    if {$count == 0} {
        error "study: no rows"
    }
    if {$points > 0} {
        dict for {level seen} $rows {
            if {$seen != $points} {
                error "study: level $level has $seen of $points points"
            }
        }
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

# the run of levels with at least floor dB that holds vcm, its edges interpolated in dB against the
# levels just outside it
proc arlen::study::window {least vcm floor} {
    if {![finite $vcm] || ![finite $floor]} {
        error "study: vcm '$vcm' or floor '$floor' is no number"
    }
    set levels [lsort -real [dict keys $least]]
    set inside [lmap level $levels {expr {[lindex [dict get $least $level] 0] >= $floor}}]
    set count [llength $levels]

    # the level at or just below vcm, and the one above where vcm lies between them
    set at -1
    foreach level $levels {
        if {$level <= $vcm + 1e-9} {
            incr at
        }
    }
    if {$at < 0 || ![lindex $inside $at]
            || ([lindex $levels $at] < $vcm - 1e-9 && ($at + 1 == $count || ![lindex $inside $at+1]))} {
        error "study: vcm $vcm is not inside a run of levels with at least $floor dB"
    }

    set first $at
    while {$first > 0 && [lindex $inside $first-1]} {
        incr first -1
    }
    set last $at
    while {$last < $count - 1 && [lindex $inside $last+1]} {
        incr last
    }
    if {$first == 0 || $last == $count - 1} {
        error "study: the window reaches the end of the levels; widen the sweep"
    }

    set edges {}
    foreach inner [list $first $last] outer [list [expr {$first - 1}] [expr {$last + 1}]] {
        set inLevel [lindex $levels $inner]
        set outLevel [lindex $levels $outer]
        set inGain [lindex [dict get $least $inLevel] 0]
        set outGain [lindex [dict get $least $outLevel] 0]
        lappend edges [expr {$outLevel + ($inLevel - $outLevel) * ($floor - $outGain) / ($inGain - $outGain)}]
    }
    return $edges
}

# rows of "design form corner temperature vgs8 vds8 vdsat8 vds7 vdsat7 vds9 vdsat9 vds10 vdsat10",
# form self or low_voltage, voltages in volts; the saturation margins in mV at each point. The
# binding margin is the least of M8, M9 and M10, with the device that gives it. M7 is information
# only: it sits on the diode side at low impedance, where a margin below zero shifts the mirror
# ratio but leaves the output resistance to M9 and M10. The window, the lesser margin of M8 and
# M7, belongs to the low-voltage mirror only: in the self-biased mirror both are diodes.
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
            if {![finite $value]} {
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
        set binding m8
        foreach key {m9 m10} {
            if {[dict get $point $key] < [dict get $point $binding]} {
                set binding $key
            }
        }
        dict set point binding [dict get $point $binding]
        dict set point binding_device [string toupper $binding]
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
    foreach key {binding window m8 m7 width m9 m10} {
        foreach point $points {
            if {![dict exists $point $key]} continue
            set value [dict get $point $key]
            if {![dict exists $result $key] || $value < [lindex [dict get $result $key] 0]} {
                set where "[dict get $point corner] [dict get $point temp]"
                if {$key eq "binding"} {
                    lappend where [dict get $point binding_device]
                }
                dict set result $key [list $value $where]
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
    set keys {binding m8 m9 m10 m7 window width}
    set lines {}
    dict for {design points} $margins {
        set form [dict get [lindex $points 0] form]
        set title [expr {$form eq "self" ? "self-biased mirror, M7 and M8 diodes" : "low-voltage cascode mirror"}]
        lappend lines "$design, $title, saturation margin VDS - VDSsat (mV), buffer at vcm" \
            "binding is the least of M8, M9 and M10, and M7, window and width are information" \
            "(M7 sits on the diode side at low impedance, where a margin below zero shifts the mirror ratio, not the output resistance)" \
            [format "%-9s %5s %7s %7s %7s %7s %7s %7s %7s" point temp binding M8 M9 M10 M7 window width]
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
        lassign [dict get $least binding] value point
        lappend lines [format "least binding %.1f mV at %s %s, of %s" $value {*}$point]
        foreach key {m8 m9 m10 m7 window width} label {M8 M9 M10 M7 window width} {
            if {![dict exists $least $key]} continue
            lassign [dict get $least $key] value point
            lappend lines [format "least %s %.1f mV at %s" $label $value $point]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

# the first count words of a row, empty when the row is shorter or does not parse
proc arlen::study::run_of {line count} {
    if {[catch {llength $line} length] || $length < $count} {
        return ""
    }
    return [lrange $line 0 $count-1]
}

# a run's row counts once, and only for a run of the study where runs are given
proc arlen::study::claim {kind run known seenName runs} {
    upvar 1 $seenName seen
    if {$run in $seen} {
        return "$kind $run: two rows"
    }
    lappend seen $run
    if {[llength $runs] > 0 && $known ni $runs} {
        return "$kind $run: not a run of the study"
    }
    return ""
}

# the figures after the run's name in a row of design/op_points.sh, as a dict with id8_id1 added
proc arlen::study::point_row {values} {
    variable pointFigures
    if {$values in {{ngspice failed} {no figures}}} {
        error $values
    }
    if {[llength $values] != [llength $pointFigures]} {
        error "[llength $values] figures, [llength $pointFigures] expected"
    }
    set row {}
    foreach name $pointFigures value $values {
        if {![finite $value]} {
            error "$name has the garbled value '$value'"
        }
        dict set row $name $value
    }
    if {[dict get $row id1_ua] <= 0} {
        error "id1_ua is not positive"
    }
    dict set row id8_id1 [expr {double([dict get $row id8_ua]) / [dict get $row id1_ua]}]
    return $row
}

# rows of "corner temperature" and the 16 figures; runs, when given, are the corner and temperature
# pairs that must each have exactly one row. Every failing run is named.
proc arlen::study::points {text {runs {}}} {
    set rows {}
    set seen {}
    set failures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set run [run_of $line 2]
        if {$run eq "" || ![finite [lindex $run 1]]} {
            lappend failures "unparsed line '$line'"
            continue
        }
        if {[set failure [claim point $run $run seen $runs]] ne ""} {
            lappend failures $failure
            continue
        }
        if {[catch {point_row [lrange $line 2 end]} row]} {
            lappend failures "point $run: $row"
            continue
        }
        lappend rows [dict merge [dict create corner [lindex $run 0] temp [lindex $run 1]] $row]
    }
    foreach run $runs {
        if {$run ni $seen} {
            lappend failures "point $run: no row"
        }
    }
    if {[llength $failures] > 0} {
        error [join [lmap failure [lsort $failures] {string cat "study: " $failure}] \n]
    }
    if {[llength $rows] == 0} {
        error "study: no rows"
    }
    set order [lsort -real -index 1 [lmap row $rows {list [dict get $row corner] [dict get $row temp] $row}]]
    return [lmap entry [lsort -index 0 $order] {lindex $entry 2}]
}

proc arlen::study::points_report {rows} {
    variable pointFigures
    set names [concat $pointFigures id8_id1]
    set lines [list [join [concat point temp $names]]]
    foreach row $rows {
        set line [format "%-9s %4s" [dict get $row corner] [dict get $row temp]]
        foreach name $names {
            append line [format " %7.3f" [dict get $row $name]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# rows of "process resistor temperature bench" and the name=value figures of that bench's run;
# every bench of every crossing must print each of its figures exactly once as a finite number.
# Figures of a bench outside its list are left alone. runs, when given, are the process, resistor
# and temperature triples that must each have every bench.
proc arlen::study::crossings {text {runs {}}} {
    variable benches
    set result {}
    set seen {}
    set failures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set run [run_of $line 4]
        if {$run eq "" || ![finite [lindex $run 2]] || ![dict exists $benches [lindex $run 3]]} {
            lappend failures "unparsed line '$line'"
            continue
        }
        lassign $run process resistor temperature bench
        set crossing [list $process $resistor $temperature]
        if {[set failure [claim crossing $run $crossing seen $runs]] ne ""} {
            lappend failures $failure
            continue
        }
        set words [lrange $line 4 end]
        if {$words eq "ngspice failed"} {
            lappend failures "crossing $run: ngspice failed"
            continue
        }
        set printed {}
        foreach word $words {
            if {![regexp {^([a-z][a-z0-9_]*)=(.*)$} $word - name value]} {
                lappend failures "crossing $run: unparsed figure '$word'"
                continue
            }
            dict lappend printed $name $value
        }
        foreach name [dict get $benches $bench] {
            if {![dict exists $printed $name]} {
                lappend failures "crossing $run: no $name"
                continue
            }
            set values [dict get $printed $name]
            if {[llength $values] > 1} {
                lappend failures "crossing $run: $name printed [llength $values] times"
                continue
            }
            if {![finite [lindex $values 0]]} {
                lappend failures "crossing $run: $name has the garbled value '[lindex $values 0]'"
                continue
            }
            dict set result $crossing $name [lindex $values 0]
        }
    }
    set crossings [lsort -unique [concat $runs [lmap run $seen {lrange $run 0 2}]]]
    foreach crossing $crossings {
        foreach bench [dict keys $benches] {
            if {"$crossing $bench" ni $seen} {
                lappend failures "crossing $crossing $bench: no row"
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join [lmap failure [lsort $failures] {string cat "study: " $failure}] \n]
    }
    if {[dict size $result] == 0} {
        error "study: no rows"
    }
    set sorted {}
    foreach crossing [lsort -index 0 [lsort -index 1 [lsort -real -index 2 [dict keys $result]]]] {
        dict set sorted $crossing [dict get $result $crossing]
    }
    return $sorted
}

# the worst of each figure over the crossings, with the crossing that gave it; of equal values
# the first wins
proc arlen::study::crossing_extremes {result} {
    set extremes {}
    foreach {name sense} {gain_db least ugb_hz least pm_deg least vn_1k_nv greatest idd_ua greatest} {
        dict for {crossing figures} $result {
            set value [dict get $figures $name]
            if {[dict exists $extremes $name]} {
                set worst [lindex [dict get $extremes $name] 0]
                if {$sense eq "least" ? $value >= $worst : $value <= $worst} continue
            }
            dict set extremes $name [list $value $crossing]
        }
    }
    return $extremes
}

proc arlen::study::crossings_report {result} {
    variable benches
    set formats {idd_ua %.3f gain_db %.2f ugb_hz %.4g pm_deg %.2f vn_1k_nv %.2f}
    set lines {}
    dict for {crossing figures} $result {
        lassign $crossing process resistor temperature
        set line [format "%-2s %-7s %4s" $process $resistor $temperature]
        foreach name [concat {*}[dict values $benches]] {
            append line [format " %s=[dict get $formats $name]" $name [dict get $figures $name]]
        }
        lappend lines $line
    }
    lappend lines ""
    set extremes [crossing_extremes $result]
    foreach {name label scale form} {
        gain_db "least gain" 1 "%.2f dB"
        ugb_hz "least UGB" 1e-6 "%.3f MHz"
        pm_deg "least phase margin" 1 "%.1f deg"
        vn_1k_nv "greatest noise at 1 kHz" 1 "%.2f nV/rtHz"
        idd_ua "greatest supply current" 1 "%.3f uA"
    } {
        lassign [dict get $extremes $name] value crossing
        lappend lines "$label [format $form [expr {$value * $scale}]] at $crossing"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "window"}]
    if {$mode ni {window mirror points crossings} || [llength $argv] > 3
            || ([llength $argv] == 3 && $mode ne "window") || ($mode eq "window" && [llength $argv] == 2)} {
        puts stderr "usage: tclsh lib/arlen/study.tcl \[window \[vcm points\]|mirror|points runs|crossings runs\] < rows"
        exit 2
    }
    set runs {}
    if {$mode eq "window" && [llength $argv] == 3} {
        lassign $argv - vcm expected
    } elseif {[llength $argv] == 2} {
        if {[catch {open [lindex $argv 1] r} channel]} {
            puts stderr "study: $channel"
            exit 1
        }
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {[string trim $line] eq ""} continue
            if {[catch {lrange $line 0 end} run]} {
                puts stderr "study: unparsed run '$line'"
                exit 1
            }
            lappend runs $run
        }
    }
    set text [read stdin]
    switch $mode {
        mirror {
            set status [catch {arlen::study::mirror_report [arlen::study::margins $text]} message]
        }
        points {
            # runs of op_points.sh read "corner mos res temp"
            set runs [lmap run $runs {list [lindex $run 0] [lindex $run end]}]
            set status [catch {arlen::study::points_report [arlen::study::points $text $runs]} message]
        }
        crossings {
            set status [catch {arlen::study::crossings_report [arlen::study::crossings $text $runs]} message]
        }
        default {
            set status [catch {
                set least [arlen::study::least $text [expr {[info exists expected] ? $expected : 0}]]
                set report [arlen::study::report $least]
                if {[info exists vcm]} {
                    lassign [arlen::study::window $least $vcm 60] low high
                    append report \n [format "window with at least 60 dB about vcm %s: %.3f to %.3f V" $vcm $low $high]
                }
                set report
            } message]
        }
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
    puts $message
}
