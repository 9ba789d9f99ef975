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

cleanupTests
