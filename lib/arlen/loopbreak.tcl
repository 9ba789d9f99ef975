source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval arlen::loopbreak {
    namespace path ::arlen
    variable header {v-sweep forced returned supply}
    variable forms {startup no_startup}
    variable step 1e-3

    # a correct cut meets the uncut operating point to about 0.05 mV and 0.1 %, set by the
    # simulator's tolerances, while a sweep that reads the wrong net or forces the wrong gate lands
    # 100 mV and 150 % away or more
    variable voltageLimit 5e-3
    variable currentLimit 0.02
}

# the rows of forced voltage, returned voltage and supply current of a file written by wrdata.
# The sweep must run from 0 to vdd in rising steps of at most 1 mV, because a coarser one can
# step over a pair of crossings.
proc arlen::loopbreak::sweep {text vdd} {
    variable header
    variable step
    set lines [split $text \n]
    set first [lindex $lines 0]
    if {[catch {lrange $first 0 end} names] || $names ne $header} {
        error "header '[string trim $first]', '$header' expected"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 4} {
            error "garbled line $number '$line'"
        }
        foreach value $line {
            if {![finite $value]} {
                error "garbled line $number '$line'"
            }
        }
        lappend rows [lrange $line 1 3]
    }
    if {[llength $rows] < 2} {
        error "fewer than two steps"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first) > 1e-6} {
        error [format "the sweep starts at %.7g V, not 0" $first]
    }
    if {abs($last - $vdd) > 1e-6} {
        error [format "the sweep ends at %.7g V, not VDD %g V" $last $vdd]
    }
    set previous $first
    foreach row [lrange $rows 1 end] {
        set forced [lindex $row 0]
        if {$forced <= $previous || $forced - $previous > $step * 1.001} {
            error [format "step of %.4g mV from %.4f V" [expr {1000 * ($forced - $previous)}] $previous]
        }
        set previous $forced
    }
    return $rows
}

# sign changes of returned - forced, each as the forced voltage and supply current interpolated
# to zero difference. A step with a difference of exactly zero is a crossing of its own, and so
# is a run of such steps, whether or not the sign changes across it.
proc arlen::loopbreak::crossings {rows} {
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row forced returned supply
        set difference [expr {$returned - $forced}]
        if {$difference == 0} {
            if {$previous eq "" || [lindex $previous 3] != 0} {
                lappend result [list $forced $supply]
            }
        } elseif {$previous ne ""} {
            lassign $previous lastForced - lastSupply lastDifference
            if {$lastDifference != 0 && ($difference > 0) != ($lastDifference > 0)} {
                set fraction [expr {$lastDifference / ($lastDifference - $difference)}]
                lappend result [list [expr {$lastForced + ($forced - $lastForced) * $fraction}] \
                    [expr {$lastSupply + ($supply - $lastSupply) * $fraction}]]
            }
        }
        set previous [list $forced $returned $supply $difference]
    }
    return $result
}

# a crossing {volts amperes} against the uncut operating point {vbo in volts, idd in uA}; the
# lines of the comparison and the failures
proc arlen::loopbreak::compare {run crossing op} {
    variable voltageLimit
    variable currentLimit
    lassign $crossing forced supply
    lassign $op vbo idd
    set supply [expr {$supply * 1e6}]
    set voltage [expr {abs($forced - $vbo)}]
    set current [expr {abs($supply - $idd) / $idd}]
    set lines [list \
        [format "%s: crossing at %.5f V, v(xdut.vbo) of the uncut operating point %.5f V, %.3f mV apart, limit %g mV" \
            $run $forced $vbo [expr {1000 * $voltage}] [expr {1000 * $voltageLimit}]] \
        [format "%s: supply %.4f uA at the crossing, -i(vdd) of the uncut operating point %.4f uA, %.3f %% apart, limit %g %%" \
            $run $supply $idd [expr {100 * $current}] [expr {100 * $currentLimit}]]]
    set failures {}
    if {$voltage > $voltageLimit} {
        lappend failures [format "run %s: crossing %.3f mV from v(xdut.vbo) of the operating point" \
            $run [expr {1000 * $voltage}]]
    }
    if {$current > $currentLimit} {
        lappend failures [format "run %s: supply at the crossing %.3f %% from the operating point" \
            $run [expr {100 * $current}]]
    }
    return [list $lines $failures]
}

proc arlen::loopbreak::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the run folder of design/loopbreak.sh: runs.txt lists "corner mos res temp form", rows.txt has
# "corner temp form ran" or "corner temp form ngspice failed" for each sweep and
# "corner temp op vbo idd" for each operating point, and each sweep is in
# corner_temp_form/sweep.txt. Every run of runs.txt must have exactly one row. Returns the report
# and the failures, every failing run named.
proc arlen::loopbreak::study {folder vdd} {
    variable forms
    set failures {}
    set runs {}
    foreach name {runs rows} {
        if {[catch {read_file [file join $folder $name.txt]} $name]} {
            return [list "" [list "no $name.txt in $folder"]]
        }
    }

    # runs of the study
    set order {}
    foreach line [split $runs \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 5 || ![finite [lindex $line 3]]
                || [lindex $line 4] ni [concat $forms op]} {
            lappend failures "unparsed run '$line'"
            continue
        }
        lappend order [list [lindex $line 0] [lindex $line 3] [lindex $line 4]]
    }
    if {[llength $order] == 0} {
        lappend failures "no runs"
    }
    set seen {}
    foreach run $order {
        if {$run in $seen} {
            lappend failures "run $run: listed twice"
        }
        lappend seen $run
    }
    set kinds {}
    foreach run $order {
        dict lappend kinds [lrange $run 0 1] [lindex $run 2]
    }
    dict for {point listedForms} $kinds {
        foreach form $forms {
            if {$form ni $listedForms} {
                lappend failures "point $point: no $form run"
            }
        }
    }
    if {"op" ni [lmap run $order {lindex $run 2}]} {
        lappend failures "no operating point to compare with"
    }

    # rows of the runs
    set status {}
    foreach line [split $rows \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count < 4} {
            lappend failures "unparsed row '$line'"
            continue
        }
        set run [lrange $line 0 2]
        if {$run ni $order} {
            lappend failures "run $run: not a run of the study"
            continue
        }
        if {[dict exists $status $run]} {
            lappend failures "run $run: two rows"
            continue
        }
        dict set status $run [lrange $line 3 end]
    }

    set lines [list [format "%-9s %4s %-10s %9s  %s" point temp form crossings "forced (V) and supply (uA) at each"]]
    set ops {}
    set found {}
    foreach run $order {
        lassign $run corner temperature form
        if {![dict exists $status $run]} {
            lappend failures "run $run: no row"
            continue
        }
        set words [dict get $status $run]
        if {$form eq "op"} {
            if {$words in {{ngspice failed} {no figures}}} {
                lappend failures "run $run: $words"
            } elseif {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]
                    || [lindex $words 1] <= 0} {
                lappend failures "run $run: garbled figures '$words'"
            } else {
                dict set ops [list $corner $temperature] $words
            }
            continue
        }
        if {$words ne "ran"} {
            lappend failures "run $run: [expr {$words eq {ngspice failed} ? $words : "unparsed row '$words'"}]"
            continue
        }
        set path [file join $folder ${corner}_${temperature}_$form sweep.txt]
        if {[catch {sweep [read_file $path] $vdd} sweepRows]} {
            if {![file exists $path]} {
                set sweepRows "no sweep file"
            }
            lappend failures "run $run: $sweepRows"
            continue
        }
        set crossings [crossings $sweepRows]
        set line [format "%-9s %4s %-10s %9d" $corner $temperature $form [llength $crossings]]
        foreach crossing $crossings {
            append line [format "  %.4f %.4f" [lindex $crossing 0] [expr {1e6 * [lindex $crossing 1]}]]
        }
        lappend lines $line
        if {[llength $crossings] != 1} {
            lappend failures "run $run: [llength $crossings] crossings"
            continue
        }
        dict set found $run [lindex $crossings 0]
    }

    # the crossing against the uncut operating point
    dict for {point op} $ops {
        set run [concat $point startup]
        if {![dict exists $found $run]} {
            lappend failures "run $run: no single crossing to compare with the operating point"
            continue
        }
        lassign [compare $run [dict get $found $run] $op] compared failed
        lappend lines "" {*}$compared
        lappend failures {*}$failed
    }
    return [list [join $lines \n] [lsort $failures]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || ![arlen::finite [lindex $argv 1]]} {
        puts stderr "usage: tclsh lib/arlen/loopbreak.tcl folder vdd"
        exit 2
    }
    lassign [arlen::loopbreak::study {*}$argv] report failures
    if {$report ne ""} {
        puts $report
    }
    foreach failure $failures {
        puts stderr "loopbreak: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
