package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen runs.tcl]

namespace eval runs_test {}

set runs_test::before {row,where,value,unit,netlist
dc_gain,ss_rlow temp=85,71.299,dB,layout
dc_gain,tt temp=27,74.537,dB,layout
cmrr_1k,tt temp=27,82.8774,dB,layout
supply_current,ff temp=85,7.1955,uA,layout
output_low,ss_rlow temp=85,0.2632,V,layout
start_up,ff_rhigh temp=85,15.078,us,layout
settle_rise,tt temp=-20,1.8589,us,layout
}

proc runs_test::with {text row where value} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$row,$where,*" $line]} {
            set fields [split $line ,]
            set line [join [lreplace $fields 2 2 $value] ,]
        }
        lappend lines $line
    }
    join $lines \n
}

proc runs_test::verdict {before after row} {
    set found [lsearch -inline -index 0 [arlen::runs::compare $before $after] $row]
    list [lindex $found 2] [lindex $found end]
}

test runs-same {two equal runs hold every row with no change} -body {
    lmap row [arlen::runs::compare $runs_test::before $runs_test::before] {lindex $row end}
} -result {held held held held held held}

test runs-gain-inside {0.009 dB of gain holds} -body {
    runs_test::verdict $runs_test::before [runs_test::with $runs_test::before dc_gain "tt temp=27" 74.546] dc_gain
} -result {{0.009 dB} held}

test runs-gain-past {0.011 dB of gain moves, in either order of the runs} -body {
    set after [runs_test::with $runs_test::before dc_gain "tt temp=27" 74.548]
    list [runs_test::verdict $runs_test::before $after dc_gain] [runs_test::verdict $after $runs_test::before dc_gain]
} -result {{{0.011 dB} moved} {{0.011 dB} moved}}

test runs-cmrr {cmrr takes 0.1 dB: 0.09 holds and 0.11 moves} -body {
    list [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before cmrr_1k "tt temp=27" 82.7874] cmrr_1k] 1] \
        [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before cmrr_1k "tt temp=27" 82.7674] cmrr_1k] 1]
} -result {held moved}

test runs-current {a current takes 0.1 %: 0.099 % holds and 0.101 % moves, both ways} -body {
    set inside [runs_test::with $runs_test::before supply_current "ff temp=85" [expr {7.1955 * 1.00099}]]
    set past [runs_test::with $runs_test::before supply_current "ff temp=85" [expr {7.1955 * 0.99899}]]
    list [lindex [runs_test::verdict $runs_test::before $inside supply_current] 1] \
        [lindex [runs_test::verdict $runs_test::before $past supply_current] 1] \
        [lindex [runs_test::verdict $past $runs_test::before supply_current] 1]
} -result {held moved moved}

test runs-edge {a swing edge takes 2 mV} -body {
    list [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before output_low "ss_rlow temp=85" 0.2651] output_low] 1] \
        [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before output_low "ss_rlow temp=85" 0.2611] output_low] 1]
} -result {held moved}

test runs-start-up {a start-up time takes 1 us, a settling time 1 %} -body {
    list [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before start_up "ff_rhigh temp=85" 16.07] start_up] 1] \
        [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before start_up "ff_rhigh temp=85" 16.09] start_up] 1] \
        [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before settle_rise "tt temp=-20" 1.877] settle_rise] 1] \
        [lindex [runs_test::verdict $runs_test::before [runs_test::with $runs_test::before settle_rise "tt temp=-20" 1.878] settle_rise] 1]
} -result {held moved held moved}

# one row of each rule, just inside and just past its allowed change
test runs-every-rule {every kind of row holds just inside its allowed change and moves just past it} -body {
    set found {}
    foreach {row unit was inside past} {
        mc_dc_gain_worst dB 71.0 71.0099 71.0101
        psrr_vss_1k dB 70.0 70.099 70.101
        mc_phase_margin deg 67.0 67.049 67.051
        unity_gain_bw Hz 1.2e6 1.20119e6 1.20121e6
        chargeamp_noise_1k nV/rtHz 1000.0 1000.99 1001.01
        mc_supply_current_worst uA 7.0 7.00699 7.00701
        output_high V 0.87 0.8719 0.8721
        mc_offset mV -0.5 1.49 1.51
        slew_fall V/us 0.3 0.30299 0.30301
        settling_1pct us 2.0 2.0199 2.0201
        start_up_release us 7.0 7.99 8.01
        area um2 16681.284 16681.284 16681.285
    } {
        foreach value [list $inside $past] {
            set verdict [runs_test::verdict "row,where,value,unit,netlist\n$row,tt,$was,$unit,layout" \
                "row,where,value,unit,netlist\n$row,tt,$value,$unit,layout" $row]
            lappend found [lindex $verdict 1]
        }
    }
    lsort -unique [lmap {inside past} $found {list $inside $past}]
} -result {{held moved}}

test runs-greatest-first {the greater of two changes in one row is reported with its point} -body {
    set after [runs_test::with $runs_test::before dc_gain "ss_rlow temp=85" 71.305]
    set after [runs_test::with $after dc_gain "tt temp=27" 74.539]
    lindex [arlen::runs::compare $runs_test::before $after] 0
} -result {dc_gain 2 {0.006 dB} {ss_rlow temp=85 (layout)} 71.299 71.305 {0.01 dB} held}

test runs-greatest-second {the greater change is found when it comes second} -body {
    set after [runs_test::with $runs_test::before dc_gain "ss_rlow temp=85" 71.301]
    set after [runs_test::with $after dc_gain "tt temp=27" 74.545]
    lrange [lindex [arlen::runs::compare $runs_test::before $after] 0] 1 3
} -result {2 {0.008 dB} {tt temp=27 (layout)}}

test runs-missing-after {a point that the second run lacks fails} -body {
    arlen::runs::compare $runs_test::before [string map {"cmrr_1k,tt temp=27,82.8774,dB,layout\n" ""} $runs_test::before]
} -returnCodes error -match glob -result {*cmrr_1k at tt temp=27 (layout) is missing after*}

test runs-missing-before {a point that the first run lacks fails} -body {
    arlen::runs::compare [string map {"cmrr_1k,tt temp=27,82.8774,dB,layout\n" ""} $runs_test::before] $runs_test::before
} -returnCodes error -match glob -result {*missing before*}

test runs-garbled {a garbled or void figure fails} -body {
    lmap value {x nan {}} {
        catch {arlen::runs::compare $runs_test::before [runs_test::with $runs_test::before dc_gain "tt temp=27" $value]} message
        string match "*unparsed line*" $message
    }
} -result {1 1 1}

test runs-bounds {both bounds of a 3sigma row are compared in their order} -body {
    set text "$runs_test::before\noffset_3sigma,\"tt, 3sigma of 40 samples\",-0.98,mV,layout\noffset_3sigma,\"tt, 3sigma of 40 samples\",0.63,mV,layout"
    set moved [string map {0.63,mV 2.64,mV} $text]
    list [lindex [runs_test::verdict $text $text offset_3sigma] 1] [runs_test::verdict $text $moved offset_3sigma]
} -result {held {{2.01 mV} moved}}

test runs-bound-missing {a 3sigma row with one bound left after fails} -body {
    set text "$runs_test::before\noffset_3sigma,\"tt, 3sigma of 40 samples\",-0.98,mV,layout"
    arlen::runs::compare "$text\noffset_3sigma,\"tt, 3sigma of 40 samples\",0.63,mV,layout" $text
} -returnCodes error -match glob -result {*offset_3sigma at tt, 3sigma of 40 samples (layout), value 2 is missing after*}

test runs-unknown-row {a row with no allowed change fails} -body {
    set text "$runs_test::before\nnew_row,tt temp=27,1,V,layout"
    arlen::runs::compare $text $text
} -returnCodes error -match glob -result {*no allowed change for row new_row*}

test runs-unit {a point whose unit differs between the runs fails} -body {
    arlen::runs::compare $runs_test::before [string map {"82.8774,dB" "82.8774,V"} $runs_test::before]
} -returnCodes error -match glob -result {*in dB before and V after*}

test runs-command {the command exits 0 when every row holds, 1 when one moves or a file is missing} -setup {
    set folder [file join $root build run runs_command]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list before.csv $runs_test::before same.csv $runs_test::before \
            moved.csv [runs_test::with $runs_test::before dc_gain "tt temp=27" 74.6]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
} -body {
    set script [file join $root lib arlen runs.tcl]
    lmap second {same.csv moved.csv absent.csv} {
        catch {exec [info nameofexecutable] $script [file join $folder before.csv] [file join $folder $second]}
    }
} -result {0 1 1}

cleanupTests
