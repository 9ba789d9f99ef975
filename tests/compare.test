package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen compare.tcl]
cd $root

set sample {nmos_id_ua = 1.55
pmos_id_ua = 1.55
nmos_vds = 0.6
pmos_vsd = 0.6
nmos_gm_us = 42.8
pmos_gm_us = 32.8
nmos_vn10_nv = 169
nmos_vn1k_nv = 23.0
nmos_vn100k_nv = 15.8
pmos_vn10_nv = 296
pmos_vn1k_nv = 39.0
pmos_vn100k_nv = 25.7}

test compare-deck {the input-type deck runs and the NMOS device is quieter} -body {
    set result [arlen::compare::run design/input_type.sp build/run/compare_test]
    arlen::compare::quieter $result
} -result nmos

# white floor against 4 k T gamma / gm with gamma = n/2 and n = 1 / (UT gm/ID), weak inversion
test compare-white-floor {the NMOS white floor agrees with the weak-inversion hand value within 15 %} -body {
    set result [arlen::compare::run design/input_type.sp build/run/compare_test]
    set kT [expr {1.380649e-23 * 300.15}]
    set thermal [expr {$kT / 1.602177e-19}]
    set gm [expr {[dict get $result nmos_gm_us] * 1e-6}]
    set slope [expr {1.0 / ($thermal * $gm / ([dict get $result nmos_id_ua] * 1e-6))}]
    set hand [expr {sqrt(4 * $kT * $slope / 2 / $gm) * 1e9}]
    set ratio [expr {[dict get $result nmos_vn100k_nv] / $hand}]
    expr {$ratio > 0.85 && $ratio < 1.15}
} -result 1

test compare-quieter-nmos {NMOS quieter at both frequencies} -body {
    arlen::compare::quieter [arlen::compare::parse $sample]
} -result nmos

test compare-quieter-pmos {the same figures in the other order pick PMOS} -body {
    set swapped [string map {nmos_vds pmos_vsd pmos_vsd nmos_vds nmos_ pmos_ pmos_ nmos_} $sample]
    arlen::compare::quieter [arlen::compare::parse $swapped]
} -result pmos

test compare-split {quieter at 10 Hz but not at 1 kHz is no choice} -body {
    arlen::compare::quieter [arlen::compare::parse [string map {"nmos_vn1k_nv = 23.0" "nmos_vn1k_nv = 39.5"} $sample]]
} -returnCodes error -match glob -result {*no type is quieter*}

test compare-split-reversed {quieter at 1 kHz but not at 10 Hz is no choice} -body {
    arlen::compare::quieter [arlen::compare::parse [string map {"nmos_vn10_nv = 169" "nmos_vn10_nv = 300"} $sample]]
} -returnCodes error -match glob -result {*no type is quieter*(pmos nmos)*}

test compare-tie {equal figures are no choice} -body {
    arlen::compare::quieter [arlen::compare::parse [string map {"nmos_vn10_nv = 169" "nmos_vn10_nv = 296" "nmos_vn1k_nv = 23.0" "nmos_vn1k_nv = 39.0"} $sample]]
} -returnCodes error -match glob -result {*no type is quieter*}

test compare-missing {a missing figure fails} -body {
    arlen::compare::parse [string map {"pmos_vn1k_nv = 39.0" ""} $sample]
} -returnCodes error -result {compare: no value for pmos_vn1k_nv}

test compare-garbled {a garbled figure fails} -body {
    arlen::compare::parse [string map {"nmos_gm_us = 42.8" "nmos_gm_us = nan"} $sample]
} -returnCodes error -match glob -result {*nmos_gm_us has the garbled value*}

test compare-duplicate {a figure printed twice fails} -body {
    arlen::compare::parse "$sample\nnmos_vn1k_nv = 23.0"
} -returnCodes error -result {compare: nmos_vn1k_nv printed twice}

test compare-empty {empty ngspice output fails} -body {
    arlen::compare::parse ""
} -returnCodes error -match glob -result {compare: no value for *}

cleanupTests
