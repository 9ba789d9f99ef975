package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen swing.tcl]

namespace eval swing_test {}

# stand-in gain curve: vout from 0.10 to 1.10 V in 10 mV steps, gain from a formula of v
proc swing_test::curve {formula} {
    set lines [list "vout gain_db"]
    for {set step 0} {$step <= 100} {incr step} {
        set v [expr {0.10 + 0.01 * $step}]
        lappend lines [format "%.4f %.4f" $v [expr $formula]]
    }
    return [join $lines \n]
}

proc swing_test::edges {text {operating 0.55}} {
    set result [arlen::swing::edges [arlen::swing::parse $text] $operating]
    return [lmap key {low high range} {format %.4f [dict get $result $key]}]
}

# 74 dB plateau falling by 200 dB/V outside 0.30 to 0.90 V: 60 dB at 0.23 and 0.97 V
set swing_test::plateau {74 - 200 * (($v < 0.30 ? 0.30 - $v : 0) + ($v > 0.90 ? $v - 0.90 : 0))}

test swing-both-edges {a curve crossing 60 dB at both ends gives both edges} -body {
    swing_test::edges [swing_test::curve $swing_test::plateau]
} -result {0.2300 0.9700 0.7400}

test swing-interpolated {an edge between two steps is interpolated in dB} -body {
    swing_test::edges [swing_test::curve {70 - 400 * abs($v - 0.555)}]
} -result {0.5300 0.5800 0.0500}

test swing-never {a curve that never reaches 60 dB gives no figure} -body {
    swing_test::edges [swing_test::curve {55 - 10 * abs($v - 0.55)}]
} -returnCodes error -match glob -result {*below 60 dB at the operating point*}

test swing-just-below {a peak just below 60 dB gives no figure} -body {
    swing_test::edges [swing_test::curve {59.99 - 100 * abs($v - 0.55)}]
} -returnCodes error -match glob -result {*below 60 dB*}

test swing-just-at {a peak of exactly 60 dB at the operating point is a range of one step} -body {
    swing_test::edges [swing_test::curve {60 - 100 * abs($v - 0.55)}]
} -result {0.5500 0.5500 0.0000}

test swing-lower-only {a curve that stays above 60 dB to the top of the sweep fails} -body {
    swing_test::edges [swing_test::curve {74 - 200 * ($v < 0.30 ? 0.30 - $v : 0)}]
} -returnCodes error -match glob -result {*no upper crossing*}

test swing-upper-only {a curve that stays above 60 dB to the bottom of the sweep fails} -body {
    swing_test::edges [swing_test::curve {74 - 200 * ($v > 0.90 ? $v - 0.90 : 0)}]
} -returnCodes error -match glob -result {*no lower crossing*}

# two runs above 60 dB with a dip between: the run that holds the operating point counts
set swing_test::two {$v > 0.585 && $v < 0.615 ? 50 : 74 - 200 * (($v < 0.30 ? 0.30 - $v : 0) + ($v > 0.90 ? $v - 0.90 : 0))}

test swing-run-first {the operating point in the lower run gives the lower run} -body {
    swing_test::edges [swing_test::curve $swing_test::two] 0.45
} -result {0.2300 0.5858 0.3558}

test swing-run-second {the operating point in the upper run gives the upper run} -body {
    swing_test::edges [swing_test::curve $swing_test::two] 0.75
} -result {0.6142 0.9700 0.3558}

test swing-order {rows out of order are sorted by vout} -body {
    set lines [split [swing_test::curve $swing_test::plateau] \n]
    swing_test::edges [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
} -result {0.2300 0.9700 0.7400}

test swing-garbled {a garbled line fails} -body {
    swing_test::edges [string map {"0.5500 74.0000" "0.5500 74.0.0"} [swing_test::curve $swing_test::plateau]]
} -returnCodes error -match glob -result {*unparsed line '0.5500 74.0.0'*}

test swing-nan {a nan gain fails} -body {
    swing_test::edges [string map {"0.5500 74.0000" "0.5500 nan"} [swing_test::curve $swing_test::plateau]]
} -returnCodes error -match glob -result {*unparsed line*}

test swing-short {a line with one field fails} -body {
    swing_test::edges [string map {"0.5500 74.0000" "0.5500"} [swing_test::curve $swing_test::plateau]]
} -returnCodes error -match glob -result {*unparsed line*}

test swing-header {a curve without its header fails} -body {
    swing_test::edges [join [lrange [split [swing_test::curve $swing_test::plateau] \n] 1 end] \n]
} -returnCodes error -match glob -result {*no header*}

test swing-empty {an empty file fails} -body {
    swing_test::edges ""
} -returnCodes error -match glob -result {*no header*}

test swing-repeated {two rows at one vout fail} -body {
    swing_test::edges "vout gain_db\n0.5 70\n0.5 71\n0.6 50"
} -returnCodes error -match glob -result {*two rows at vout 0.5*}

test swing-outside {an operating point outside the sweep fails} -body {
    swing_test::edges [swing_test::curve $swing_test::plateau] 1.15
} -returnCodes error -match glob -result {*outside the sweep*}

test swing-missing-file {a run folder without swing.txt fails} -body {
    set folder [file join $root build run swing_missing]
    file delete -force $folder
    file mkdir $folder
    arlen::swing::main $folder
} -returnCodes error -match glob -result {*swing.txt not found*}

test swing-post {the post script prints the three figures from a run folder} -body {
    set folder [file join $root build run swing_post]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder swing.txt] w]
    puts $channel [swing_test::curve $swing_test::plateau]
    close $channel
    set channel [open [file join $folder vcm.txt] w]
    puts $channel 0.55
    close $channel
    exec [info nameofexecutable] [file join $root lib arlen swing.tcl] $folder
} -result "output_low_v = 0.2300\noutput_high_v = 0.9700\noutput_range_v = 0.7400"

test swing-post-fails {the post script exits non-zero on a garbled file} -body {
    set folder [file join $root build run swing_post_bad]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder swing.txt] w]
    puts $channel "vout gain_db\n0.5 x"
    close $channel
    set channel [open [file join $folder vcm.txt] w]
    puts $channel 0.55
    close $channel
    list [catch {exec [info nameofexecutable] [file join $root lib arlen swing.tcl] $folder} message] $message
} -match glob -result {1 *unparsed line*}

cleanupTests
