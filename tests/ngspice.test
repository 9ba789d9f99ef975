package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen ngspice.tcl]
set decks [file join $root tests cases decks]
set noise [file join $root tests cases noise]
set runs [file join $root build run test_ngspice]

proc deck {name} {
    set channel [open [file join $::decks $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test ngspice-run {decks run in their own folders, with outputs in the order given} -body {
    set result [arlen::ngspice::run [list [file join $runs a] [deck values.sp] [file join $runs b] [deck values.sp]] 2]
    set values [arlen::ngspice::values [lindex $result 1] {half current_ua}]
    list [lindex $result 0] [lindex $result 2] [file exists [file join $runs b run.txt]] \
        [file exists [file join $runs b .spiceinit]] [format %.4f [dict get $values half]] \
        [format %.1f [dict get $values current_ua]]
} -result [list [file join $runs a] [file join $runs b] 1 1 0.7500 250.0]

test ngspice-error {a deck that ngspice rejects fails with the deck named} -body {
    arlen::ngspice::run [list [file join $runs bad] [deck nokit_model.sp]] 1
} -returnCodes error -match glob -result "ngspice: [file join $runs bad deck.sp]*"

test ngspice-failed-measure {a failed measurement fails the run} -body {
    arlen::ngspice::run [list [file join $runs measure] [deck failed_measure.sp]] 1
} -returnCodes error -match glob -result "ngspice: [file join $runs measure deck.sp]*"

test ngspice-missing {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $runs nothing]
} -body {
    arlen::ngspice::run [list [file join $runs a] [deck values.sp]] 1
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice: ngspice is not on PATH}

test ngspice-no-kit {a missing PDK_ROOT fails} -setup {
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    arlen::ngspice::run [list [file join $runs a] [deck values.sp]] 1
} -cleanup {
    set env(PDK_ROOT) $kit
} -returnCodes error -result {ngspice: PDK_ROOT is not set}

test ngspice-values {name = value lines parse to numbers} -body {
    arlen::ngspice::values "Circuit: x\nNo. of Data Rows : 1\ngm_8 = 6.87e-05\nid_8              =  8.58e-06\n" {gm_8 id_8}
} -result {gm_8 6.87e-05 id_8 8.58e-06}

test ngspice-values-missing {a value that was not printed fails} -body {
    arlen::ngspice::values "gm_8 = 6.87e-05\n" {gm_8 id_8} deck.sp
} -returnCodes error -result {deck.sp: no value for id_8}

test ngspice-values-nan {a nan fails} -body {
    arlen::ngspice::values "gm_8 = nan\nid_8 = 1e-6\n" {gm_8 id_8} deck.sp
} -returnCodes error -result {deck.sp: gm_8 has the garbled value 'nan'}

test ngspice-values-text {a value that is no number fails} -body {
    arlen::ngspice::values "gm_8 = 6.87e-05 S\nid_8 = 1e-6\n" {gm_8 id_8} deck.sp
} -returnCodes error -result {deck.sp: gm_8 has the garbled value '6.87e-05 S'}

test ngspice-values-unparsed {a result line of an unknown name is unparsed} -body {
    arlen::ngspice::values "gm_8 = 1\nid_8 = 1e-6\ngm_9 = 2\n" {gm_8 id_8} deck.sp
} -returnCodes error -result {deck.sp: unparsed line 'gm_9 = 2'}

test ngspice-values-twice {a value printed twice fails} -body {
    arlen::ngspice::values "gm_8 = 1\nid_8 = 1e-6\ngm_8 = 2\n" {gm_8 id_8} deck.sp
} -returnCodes error -result {deck.sp: gm_8 printed twice}

test ngspice-values-empty {empty output fails} -body {
    arlen::ngspice::values "" {gm_8} deck.sp
} -returnCodes error -result {deck.sp: no value for gm_8}

test ngspice-check {an error line in the output fails} -body {
    arlen::ngspice::check build/run/x "half = 1\nError: no such vector onoise_spectrum\n"
} -returnCodes error -result {ngspice: build/run/x/deck.sp: Error: no such vector onoise_spectrum}

test ngspice-check-gmin-rescued {a failed gmin stepping that source stepping then completes passes, for each kind of stepping} -body {
    list [arlen::ngspice::check build/run/x "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\ngain_db = 70\n"] \
        [arlen::ngspice::check build/run/x "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n"]
} -result {{} {}}

test ngspice-check-gmin-alone {a failed gmin stepping with no completed source stepping after it fails, and so does a failed source stepping} -body {
    list [catch {arlen::ngspice::check build/run/x "Note: Source stepping completed\nWarning: spice3 gmin stepping failed\ngain_db = 70\n"} first] $first \
        [catch {arlen::ngspice::check build/run/x "Warning: spice3 gmin stepping failed\nWarning: source stepping failed\n"} second] $second
} -result {1 {ngspice: build/run/x/deck.sp: Warning: spice3 gmin stepping failed, and no source stepping completed after it} 1 {ngspice: build/run/x/deck.sp: Warning: source stepping failed}}

test ngspice-columns {a wrdata file reads by column name} -body {
    dict get [arlen::ngspice::columns [file join $noise garbled.txt] frequency] frequency
} -returnCodes error -match glob -result {*garbled.txt line 3: garbled value 'nan'}

test ngspice-columns-short {a short row is unparsed} -body {
    arlen::ngspice::columns [file join $noise short_row.txt] {frequency onoise_spectrum}
} -returnCodes error -match glob -result {*short_row.txt line 3: unparsed line*}

test ngspice-columns-empty {an empty data file fails} -body {
    arlen::ngspice::columns [file join $noise empty.txt] {frequency onoise_spectrum}
} -returnCodes error -match glob -result {*empty.txt holds no data}

test ngspice-columns-missing {a data file without the column fails} -body {
    arlen::ngspice::columns [file join $noise wrong_column.txt] {frequency onoise_spectrum}
} -returnCodes error -match glob -result {*wrong_column.txt has no column onoise_spectrum}

test ngspice-columns-no-file {a data file that was not written fails} -body {
    arlen::ngspice::columns [file join $noise none.txt] {frequency}
} -returnCodes error -match glob -result {*none.txt not written}

cleanupTests
