package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen study.tcl]

test study-least-first {the lesser gain wins when it comes first} -body {
    dict get [arlen::study::least "ss -20 0.55 70.1\nff 85 0.55 71.3"] 0.55
} -result {70.1 {ss -20}}

test study-least-second {the lesser gain wins when it comes second} -body {
    dict get [arlen::study::least "ff 85 0.55 71.3\nss -20 0.55 70.1"] 0.55
} -result {70.1 {ss -20}}

test study-levels {each level keeps its own least gain} -body {
    arlen::study::report [arlen::study::least "tt 27 0.40 61.0\ntt 27 0.55 74.0\nss_rlow 85 0.40 59.9\nff 85 0.55 71.5"]
} -result "vcm 0.40  least gain 59.90 dB  at ss_rlow 85\nvcm 0.55  least gain 71.50 dB  at ff 85"

test study-garbled {a garbled gain fails} -body {
    arlen::study::least "tt 27 0.55 nan-ish"
} -returnCodes error -match glob -result {*unparsed line*}

test study-short-line {a line with a missing field fails} -body {
    arlen::study::least "tt 27 0.55"
} -returnCodes error -match glob -result {*unparsed line*}

test study-failed-run {the line of a failed run fails the study} -body {
    arlen::study::least "tt 27 0.55 71.0\nss 85 0.55 ngspice failed"
} -returnCodes error -match glob -result {*unparsed line*}

test study-empty {no rows fail} -body {
    arlen::study::least ""
} -returnCodes error -match glob -result {*no rows*}

# design form corner temperature vgs8 vds8 vdsat8 vds7 vdsat7 vds9 vdsat9 vds10 vdsat10
set lowFirst "lv low_voltage ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300 0.140"
set lowSecond "lv low_voltage ss -20 0.347 0.200 0.127 0.147 0.102 0.200 0.127 0.200 0.095"

test study-margins-point {margins at one point in mV, the window the lesser of M8 and M7} -body {
    set point [lindex [dict get [arlen::study::margins $lowFirst] lv] 0]
    lmap key {m8 m7 width window m9 m10} {format %.1f [dict get $point $key]}
} -result {7.0 -77.0 -70.0 -77.0 7.0 160.0}

test study-margins-least-first {the least window wins when its point comes first} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowFirst\n$lowSecond"] lv]]
    list [format %.1f [lindex [dict get $least window] 0]] [lindex [dict get $least window] 1]
} -result {-77.0 {ff 85}}

test study-margins-least-second {the least window wins when its point comes second} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowSecond\n$lowFirst"] lv]]
    list [format %.1f [lindex [dict get $least window] 0]] [lindex [dict get $least window] 1]
} -result {-77.0 {ff 85}}

test study-margins-each-least {each margin keeps the point of its own least} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowSecond\n$lowFirst"] lv]]
    list [lindex [dict get $least m10] 1] [lindex [dict get $least m8] 1]
} -result {{ss -20} {ff 85}}

test study-margins-designs {rows of two designs stay apart} -body {
    dict keys [arlen::study::margins "$lowFirst\nsb self ss -20 0.347 0.347 0.147 0.200 0.102 0.347 0.147 0.300 0.095"]
} -result {lv sb}

test study-margins-self {the self-biased mirror has no window, its other margins stand} -body {
    set points [dict get [arlen::study::margins "sb self ss -20 0.347 0.347 0.147 0.200 0.102 0.347 0.147 0.300 0.095"] sb]
    set least [arlen::study::least_margins $points]
    list [dict exists $least window] [format %.1f [lindex [dict get $least m7] 0]]
} -result {0 98.0}

test study-margins-form {an unknown mirror form fails} -body {
    arlen::study::margins "lv cascode ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300 0.140"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-garbled {a garbled voltage fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 0.1x3 0.054 0.131 0.180 0.173 0.300 0.140"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-short {a line with a missing field fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-failed-run {the line of a failed run fails the study} -body {
    arlen::study::margins "$lowFirst\nlv low_voltage ss 85 ngspice failed"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-empty {no rows fail} -body {
    arlen::study::margins ""
} -returnCodes error -match glob -result {*no rows*}

cleanupTests
