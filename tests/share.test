package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen share.tcl]

proc shareRows {spreads} {
    set rows {}
    dict for {group spread} $spreads {
        foreach seed {1 2 3 4} step {-1 1 -1 1} {
            lappend rows "$group $seed [expr {1e6 + $step * $spread}]"
        }
    }
    join $rows \n
}

test share-largest-first {the group of the larger share wins when it comes first} -body {
    lindex [arlen::share::shares [arlen::share::read_rows [shareRows {core_n 3e4 tail 1e4}] 4 {core_n tail}]] 1
} -result core_n

test share-largest-second {the group of the larger share wins when it comes second} -body {
    lindex [arlen::share::shares [arlen::share::read_rows [shareRows {tail 1e4 core_n 3e4}] 4 {tail core_n}]] 1
} -result core_n

test share-fractions {shares are the variance of each group over the summed variance} -body {
    set result [lindex [arlen::share::shares [arlen::share::read_rows [shareRows {core_n 3e4 tail 1e4}] 4 {core_n tail}]] 0]
    list [format %.3f [dict get $result core_n share]] [format %.3f [dict get $result tail share]]
} -result {0.900 0.100}

test share-count {a group with a sample short fails and names it} -body {
    arlen::share::read_rows [shareRows {core_n 3e4 tail 1e4}] 5 {core_n tail}
} -returnCodes error -match glob -result {*group core_n has 4 of 5 samples*}

test share-missing-group {a group without rows fails} -body {
    arlen::share::read_rows [shareRows {core_n 3e4}] 4 {core_n tail}
} -returnCodes error -match glob -result {*group tail has 0 of 4 samples*}

test share-garbled {a failed run and a nan figure fail with their lines} -body {
    arlen::share::read_rows "[shareRows {core_n 3e4}]\ncore_n 5 ngspice failed\ncore_n 6 nan" 4 {core_n}
} -returnCodes error -match glob -result {*unparsed line 'core_n 5 ngspice failed'*unparsed line 'core_n 6 nan'*}

test share-two-rows {a seed with two rows fails} -body {
    arlen::share::read_rows "[shareRows {core_n 3e4}]\ncore_n 4 1e6" 4 {core_n}
} -returnCodes error -match glob -result {*seed 4: two rows*}

# n UT = 1 / (gm/ID) = 33.33 mV, so n UT ln 4 = 46.21 mV; sigma VT is 4 mV um over 4 um and over 8 um;
# sqrt((1 mV (1 / 46.21 mV + 0.03 / mV))^2 + (0.5 mV / 46.21 mV)^2) = 5.276 %
test share-hand-figures {the hand figure of the core at one point against a calculation written out} -body {
    set sizes {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}}
    format %.4f [dict get [arlen::share::hand_core $sizes 27 30 30 0.004] fraction]
} -result 0.0528

test share-hand-garbled {a garbled operating point fails} -body {
    arlen::share::hand_core {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}} 27 nan 30 0.004
} -returnCodes error -match glob -result {*garbled hand input 'nan'*}

# gm/ID of 1 / (1.3 UT) at each temperature, the hottest point first
proc pointRows {} {
    set rows {}
    foreach corner {tt ss ff ss_rlow ff_rhigh} {
        foreach temp {85 27 -20} gmid {24.8 29.7 35.3} {
            lappend rows "$corner $temp $gmid $gmid"
        }
    }
    join $rows \n
}

test share-points-coldest-first {the hand figure is greatest where UT is smallest and comes first} -body {
    set rows [arlen::share::points [pointRows] {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}} 0.004]
    list [llength $rows] [lindex $rows 0 1] [lindex $rows end 1]
} -result {15 -20 85}

test share-points-short {fewer than 15 points fail} -body {
    arlen::share::points [join [lrange [split [pointRows] \n] 1 end] \n] {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}} 0.004
} -returnCodes error -match glob -result {*14 of 15 points*}

test share-points-garbled {a point whose run printed no figures fails with its line} -body {
    arlen::share::points "[pointRows]\nss -20 no figures" {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}} 0.004
} -returnCodes error -match glob -result {*unparsed line 'ss -20 no figures'*}

test share-hand-equal-temperature {a gm/ID of zero fails even when the temperature reads the same} -body {
    arlen::share::hand_core {devices {MB1 {w 4 l 4} MB2 {w 16 l 4}}} 0 0 30 0.004
} -returnCodes error -match glob -result {*garbled hand input '0'*}

# 100 samples of the beta multiplier alone at ss and -20 C; the hand figure leaves out the body
# effect of MB2 and the sublinear gm of the pair, and reads about 20 % high
test share-core-hand {sigma(UGB)/UGB of the beta multiplier alone lies within 0.6 to 1.4 of the hand figure} -body {
    set status [catch {exec env ARLEN_STUDY_RUN=[file join $root build run share_test] \
        bash [file join $root design share.sh] 100 4 core_n 2>@1} output]
    if {$status} {
        error "share study failed: $output"
    }
    if {![regexp {ratio ([0-9.]+)} $output - ratio]} {
        error "share study printed no ratio: $output"
    }
    puts [lindex [split $output \n] end]
    expr {$ratio > 0.6 && $ratio < 1.4}
} -result 1

cleanupTests
