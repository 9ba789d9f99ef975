package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc faultPatches {} {
    lsort [glob -directory [file join $::root tests faults] *.patch]
}

# a patch that needs an offset or fuzz may land on the wrong lines
proc appliesExactly {patch} {
    set status [catch {exec patch -p1 --dry-run --fuzz=0 -d $::root -i $patch 2>@1} output]
    expr {$status == 0 && ![regexp -nocase {offset|fuzz|reversed|failed} $output]}
}

test faults-listed {every planted fault in tests/faults is an entry of the sign-off configuration} -body {
    set channel [open [file join $root signoff fc_ota.toml] r]
    set text [read $channel]
    close $channel
    lmap patch [faultPatches] {
        set name tests/faults/[file tail $patch]
        if {[string first "patch = \"$name\"" $text] >= 0} continue
        set name
    }
} -result {}

test faults-first-lines {every patch says in its first line that it is a deliberate test bug} -body {
    lmap patch [faultPatches] {
        set channel [open $patch r]
        gets $channel line
        close $channel
        if {[string match "deliberate test bug: *" $line]} continue
        file tail $patch
    }
} -result {}

test faults-apply-exactly {every patch applies to today's sources without offset or fuzz} -body {
    lmap patch [faultPatches] {
        if {[appliesExactly $patch]} continue
        file tail $patch
    }
} -result {}

test faults-stale-patch {a patch whose context no longer matches is refused} -body {
    set folder [file join $root build run faults_stale]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root tests faults startup_removed.patch] r]
    set text [read $channel]
    close $channel
    set stale [file join $folder stale.patch]
    set channel [open $stale w]
    puts -nonewline $channel [string map {"MB8 {kind o row bias   pins {vbc vbc far}}" "MB8 {kind o row bias   pins {vbc vbc nokit}}"} $text]
    close $channel
    appliesExactly $stale
} -result 0

cleanupTests
