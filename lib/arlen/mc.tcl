source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval arlen::mc {
    namespace path ::arlen
}

proc arlen::mc::fail {message} {
    return -code error -errorcode {ARLEN MC} "mc: $message"
}

# the [[spec]] tables of the sign-off configuration, as far as a mismatch summary needs them
proc arlen::mc::limits {text} {
    set rows {}
    set current {}
    set inSpec 0
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inSpec} {
                if {![dict exists $current name]} {
                    fail "a spec table without its name"
                }
                dict set rows [dict get $current name] $current
            }
            set inSpec [expr {$line eq "\[\[spec\]\]"}]
            set current {}
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line - key value]} {
            fail "unparsed line '$line'"
        }
        if {!$inSpec || $key ni {name figure statistic min max samples}} continue
        if {$key in {name figure statistic}} {
            if {![regexp {^"([^"]*)"$} $value - value]} {
                fail "unparsed line '$line'"
            }
        } elseif {![finite $value]} {
            fail "unparsed line '$line'"
        }
        dict set current $key $value
    }
    return $rows
}

# every sample of each row with samples and no statistic: count, least, greatest, mean, sigma and
# the share of samples inside the row's limits
proc arlen::mc::summary {values limits {expected 0}} {
    set result {}
    dict for {name row} $limits {
        if {![dict exists $row samples] || [dict exists $row statistic]} continue
        set samples {}
        set points {}
        foreach fields $values {
            lassign $fields row_name where value unit netlist
            if {$row_name ne $name || ![regexp {^(.*) sample [0-9]+$} $where - point]} continue
            lappend samples $value
            lappend points "$point ($netlist)"
        }
        set points [lsort -unique $points]
        if {[llength $points] > 1} {
            fail "row $name has samples at more than one point: [join $points {, }]"
        }
        set at [lindex $points 0]
        if {[llength $samples] == 0} continue
        set count [llength $samples]
        if {$expected > 0 && $count != $expected} {
            fail "row $name has $count samples, not $expected"
        }
        lassign [spread $samples] mean sigma
        set inside 0
        foreach value $samples {
            if {[dict exists $row min] && $value < [dict get $row min]} continue
            if {[dict exists $row max] && $value > [dict get $row max]} continue
            incr inside
        }
        dict set result $name [dict create point $at count $count \
            least [tcl::mathfunc::min {*}$samples] greatest [tcl::mathfunc::max {*}$samples] \
            mean $mean sigma $sigma yield [expr {double($inside) / $count}] \
            limit [limit_text $row]]
    }
    if {[dict size $result] == 0} {
        fail "no row with mismatch samples in the values"
    }
    return $result
}

proc arlen::mc::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[llength $parts] == 0} {
        return "no limit"
    }
    return [join $parts " and "]
}

proc arlen::mc::report {summary} {
    set lines [list [format "%-26s %-27s %7s %12s %12s %12s %12s %12s %8s  %s" \
        row point samples least greatest mean sigma "mean+-3sigma" yield limit]]
    dict for {name row} $summary {
        dict with row {
            set spread [format "%.4g..%.4g" [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
            lappend lines [format "%-26s %-27s %7d %12.5g %12.5g %12.5g %12.4g %12s %7.2f%%  %s" \
                $name $point $count $least $greatest $mean $sigma $spread [expr {100 * $yield}] $limit]
        }
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh lib/arlen/mc.tcl SAMPLES VALUES_CSV ... -- LIMITS_TOML ..."
    set at [lsearch -exact $::argv --]
    if {$at < 2 || $at == [llength $::argv] - 1} {
        puts stderr $usage
        exit 2
    }
    set status [catch {
        set expected [lindex $::argv 0]
        if {![string is integer -strict $expected] || $expected < 1} {
            arlen::mc::fail "sample count '$expected' is no whole number"
        }
        set limits {}
        foreach path [lrange $::argv $at+1 end] {
            set limits [dict merge $limits [arlen::mc::limits [arlen::figures::read_file $path]]]
        }
        set values {}
        foreach path [lrange $::argv 1 $at-1] {
            lappend values {*}[arlen::figures::values [arlen::figures::read_file $path]]
        }
        arlen::mc::report [arlen::mc::summary $values $limits $expected]
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
    puts $message
}
