source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]

# every figure of two sign-off runs side by side, each row against the change it may take when a
# solver, step or level count changes
namespace eval arlen::runs {
    # row patterns, first match wins: absolute or relative, and the allowed change
    variable allowed {
        dc_gain           absolute 0.01
        mc_dc_gain*       absolute 0.01
        cmrr_*            absolute 0.1
        psrr_*            absolute 0.1
        *phase_margin*    absolute 0.05
        *unity_gain_bw*   relative 0.001
        *noise*           relative 0.001
        *supply_current*  relative 0.001
        output_*          absolute 0.002
        *offset*          absolute 2
        slew_*            relative 0.01
        settl*            relative 0.01
        start_up*         absolute 1
        area              absolute 0
    }
}

proc arlen::runs::fail {message} {
    return -code error -errorcode {ARLEN RUNS} "runs: $message"
}

proc arlen::runs::rule {row} {
    variable allowed
    foreach {pattern kind limit} $allowed {
        if {[string match $pattern $row]} {
            return [list $kind $limit]
        }
    }
    fail "no allowed change for row $row"
}

# values.csv rows keyed by row, point, netlist and order at that point, since a 3sigma row gives
# both of its bounds at one point
proc arlen::runs::keyed {values} {
    set result {}
    set seen {}
    foreach fields $values {
        lassign $fields row where value unit netlist
        set point [list $row $where $netlist]
        dict incr seen $point
        dict set result [list {*}$point [dict get $seen $point]] [list $value $unit]
    }
    return $result
}

proc arlen::runs::named {key} {
    lassign $key row where netlist order
    set name "$row at $where ($netlist)"
    if {$order > 1} {
        append name ", value $order"
    }
    return $name
}

# one line a row: points compared, the greatest change and its point, what is allowed and whether
# it holds; a point in one run only fails
proc arlen::runs::compare {before after} {
    set old [keyed [arlen::figures::values $before]]
    set new [keyed [arlen::figures::values $after]]
    foreach key [dict keys $old] {
        if {![dict exists $new $key]} {
            fail "[named $key] is missing after"
        }
    }
    foreach key [dict keys $new] {
        if {![dict exists $old $key]} {
            fail "[named $key] is missing before"
        }
    }

    set rows {}
    set counts {}
    dict for {key pair} $old {
        lassign $key row where netlist order
        lassign $pair was unit
        lassign [dict get $new $key] now unitAfter
        if {$unit ne $unitAfter} {
            fail "$row at $where is in $unit before and $unitAfter after"
        }
        lassign [rule $row] kind limit
        if {$kind eq "relative"} {
            if {$was == 0} {
                set change [expr {$now == 0 ? 0.0 : Inf}]
            } else {
                set change [expr {abs($now - $was) / abs($was)}]
            }
        } else {
            set change [expr {abs($now - $was)}]
        }
        dict incr counts $row
        if {![dict exists $rows $row] || $change > [dict get $rows $row change]} {
            dict set rows $row [dict create change $change where "$where ($netlist)" \
                was $was now $now unit $unit kind $kind limit $limit]
        }
    }
    set result {}
    dict for {row info} $rows {
        set count [dict get $counts $row]
        dict with info {
            set held [expr {$change <= $limit * (1 + 1e-9)}]
            if {$kind eq "relative"} {
                set shown [format "%.4f %%" [expr {100 * $change}]]
                set bound [format "%g %%" [expr {100 * $limit}]]
            } else {
                set shown [format "%.4g %s" $change $unit]
                set bound "$limit $unit"
            }
            lappend result [list $row $count $shown $where $was $now $bound [expr {$held ? "held" : "moved"}]]
        }
    }
    return $result
}

proc arlen::runs::table {rows} {
    arlen::markdown {row points {greatest change} at before after allowed verdict} $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh lib/arlen/runs.tcl BEFORE/values.csv AFTER/values.csv"
        exit 2
    }
    if {[catch {
        set rows [arlen::runs::compare {*}[lmap path $::argv {arlen::figures::read_file $path}]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [arlen::runs::table $rows]
    if {[lsearch -index end $rows moved] >= 0} {
        exit 1
    }
}
