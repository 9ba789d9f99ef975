source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval arlen::share {
    namespace path ::arlen
    variable groups {core_n core_p resistor tail folding pair rest all}
}

# rows of "group seed ugb_hz"; every group with exactly count samples, each a finite figure
proc arlen::share::read_rows {text count {groups {}}} {
    if {[llength $groups] == 0} {
        set groups $arlen::share::groups
    }
    set result {}
    set failures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} length] || $length != 3} {
            lappend failures "unparsed line '$line'"
            continue
        }
        lassign $line group seed value
        if {$group ni $groups || ![string is integer -strict $seed] || ![finite $value]} {
            lappend failures "unparsed line '$line'"
            continue
        }
        if {[dict exists $result $group $seed]} {
            lappend failures "group $group seed $seed: two rows"
            continue
        }
        dict set result $group $seed $value
    }
    foreach group $groups {
        set seen [expr {[dict exists $result $group] ? [dict size [dict get $result $group]] : 0}]
        if {$seen != $count} {
            lappend failures "group $group has $seen of $count samples"
        }
    }
    if {[llength $failures] > 0} {
        error [join [lmap failure $failures {string cat "share: " $failure}] \n]
    }
    return $result
}

# sigma of each group alone, its share of the summed variance, and the group of the largest share
proc arlen::share::shares {rows} {
    set result {}
    set total 0.0
    dict for {group samples} $rows {
        lassign [spread [dict values $samples]] mean sigma
        dict set result $group [dict create mean $mean sigma $sigma]
        if {$group ne "all"} {
            set total [expr {$total + $sigma ** 2}]
        }
    }
    if {$total <= 0} {
        error "share: no group spreads the figure"
    }
    set largest ""
    dict for {group figures} $result {
        if {$group eq "all"} continue
        set share [expr {[dict get $figures sigma] ** 2 / $total}]
        dict set result $group share $share
        if {$largest eq "" || $share > [dict get $result $largest share]} {
            set largest $group
        }
    }
    if {[dict exists $result all]} {
        dict set result all share [expr {[dict get $result all sigma] ** 2 / $total}]
    }
    return [list $result $largest [expr {sqrt($total)}]]
}

# hand figure of sigma(UGB)/UGB from the beta multiplier alone: a threshold step d1 of MB1 moves the core
# current by d1 / (n UT ln K) and the tail by gm/ID of M11 times d1 more, a step d2 of MB2 moves the
# core current by -d2 / (n UT ln K), and the bandwidth follows the tail current in weak inversion
proc arlen::share::hand_core {sizes temp gmid2 gmid11 delvto} {
    if {![finite $temp]} {
        error "share: garbled hand input '$temp'"
    }
    foreach value [list $gmid2 $gmid11 $delvto] {
        if {![finite $value] || $value <= 0} {
            error "share: garbled hand input '$value'"
        }
    }
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set n [expr {1.0 / ($ut * $gmid2)}]
    lassign [lmap name {MB1 MB2} {dict get $sizes devices $name}] mb1 mb2
    set k [expr {(double([dict get $mb2 w]) / [dict get $mb2 l]) / (double([dict get $mb1 w]) / [dict get $mb1 l])}]
    set v0 [expr {$n * $ut * log($k)}]
    set sigma1 [expr {$delvto / sqrt(double([dict get $mb1 w]) * [dict get $mb1 l])}]
    set sigma2 [expr {$delvto / sqrt(double([dict get $mb2 w]) * [dict get $mb2 l])}]
    set term1 [expr {$sigma1 * (1.0 / $v0 + $gmid11)}]
    set term2 [expr {$sigma2 / $v0}]
    dict create n $n v0 $v0 sigma1 $sigma1 sigma2 $sigma2 fraction [expr {sqrt($term1 ** 2 + $term2 ** 2)}]
}

# rows of "corner temperature gmid2 gmid11" at the 15 points; the hand figure at each, greatest first
proc arlen::share::points {text sizes delvto} {
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} length] || $length != 4} {
            error "share: unparsed line '$line'"
        }
        lassign $line corner temp gmid2 gmid11
        if {[catch {hand_core $sizes $temp $gmid2 $gmid11 $delvto} hand]} {
            error "share: unparsed line '$line'"
        }
        lappend result [list $corner $temp [dict get $hand fraction]]
    }
    if {[llength $result] != 15} {
        error "share: [llength $result] of 15 points"
    }
    lsort -real -decreasing -index 2 $result
}

proc arlen::share::report {shares point {hand {}}} {
    lassign $shares result largest summed
    set lines [list "sigma of the unity-gain bandwidth at $point, mismatch in one group at a time" \
        [format "%-9s %12s %10s %9s %7s" group mean_hz sigma_hz sigma_pct share]]
    dict for {group figures} $result {
        dict with figures {
            lappend lines [format "%-9s %12.5g %10.4g %8.2f%% %6.1f%%" $group $mean $sigma \
                [expr {100 * $sigma / $mean}] [expr {100 * $share}]]
        }
    }
    if {[dict exists $result all]} {
        lappend lines [format "groups summed in quadrature %.4g Hz against %.4g Hz with all on" $summed \
            [dict get $result all sigma]]
    }
    lappend lines "largest share: $largest"
    if {$hand ne {} && [dict exists $result core_n]} {
        set simulated [expr {[dict get $result core_n sigma] / [dict get $result core_n mean]}]
        lappend lines [format "core_n hand figure: %.2f%% (n %.3f, n UT ln K %.1f mV, sigma VT %.3f and %.3f mV) against %.2f%% simulated, ratio %.3f" \
            [expr {100 * [dict get $hand fraction]}] [dict get $hand n] [expr {1000 * [dict get $hand v0]}] \
            [expr {1000 * [dict get $hand sigma1]}] [expr {1000 * [dict get $hand sigma2]}] \
            [expr {100 * $simulated}] [expr {$simulated / [dict get $hand fraction]}]]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && [lindex $::argv 0] eq "points"} {
    if {[catch {
        set sizes [arlen::sizes::read [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] design fc_ota.sizes.tcl]}]]
        set lines {"hand sigma(UGB)/UGB from MB1 and MB2, greatest first"}
        foreach row [arlen::share::points [read stdin] $sizes [lindex $::argv 1]] {
            lassign $row corner temp fraction
            lappend lines [format "%-9s %4s %6.2f%%" $corner $temp [expr {100 * $fraction}]]
        }
        join $lines \n
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $message
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || ![string is integer -strict [lindex $::argv 0]]} {
        puts stderr "usage: tclsh lib/arlen/share.tcl SAMPLES POINT \"op GMID2 GMID11 DELVTO\" ?GROUP ...? < rows"
        exit 2
    }
    if {[catch {
        set rows [arlen::share::read_rows [read stdin] [lindex $::argv 0] [lrange $::argv 3 end]]
        set op [lindex $::argv 2]
        if {[llength $op] != 4 || [lindex $op 0] ne "op"} {
            error "share: unparsed operating point '$op'"
        }
        set sizes [arlen::sizes::read [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] design fc_ota.sizes.tcl]}]]
        set hand [arlen::share::hand_core $sizes [lindex [lindex $::argv 1] end] {*}[lrange $op 1 end]]
        arlen::share::report [arlen::share::shares $rows] [lindex $::argv 1] $hand
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
