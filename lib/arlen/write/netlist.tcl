set here [file dirname [file normalize [info script]]]
source [file join $here .. sizes.tcl]
source [file join $here .. topology.tcl]

namespace eval arlen::write {}

proc arlen::write::micron {value} {
    return [format %.6gu $value]
}

proc arlen::write::netlist {sizes} {
    set cell [dict get $sizes cell]
    set lines [list "* $cell, written by lib/arlen/write/netlist.tcl from the sizes file; do not edit" \
        ".subckt $cell INP INN OUT VDD VSS"]
    foreach inst [arlen::topology::instances $sizes] {
        set line "X[dict get $inst name] [join [dict get $inst nets]] [dict get $inst model]"
        append line " w=[micron [dict get $inst w]] l=[micron [dict get $inst l]]"
        if {[dict get $inst model] eq "rppd"} {
            append line " b=[dict get $inst b]"
        } else {
            append line " ng=[dict get $inst ng]"
        }
        lappend lines $line
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc arlen::write::netlistFile {sizesPath spicePath} {
    set text [netlist [arlen::sizes::read $sizesPath]]
    set channel [open $spicePath w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh lib/arlen/write/netlist.tcl SIZES SPICE"
        exit 2
    }
    if {[catch {arlen::write::netlistFile {*}$argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
