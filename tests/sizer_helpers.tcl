# shared by tests/sizer.test and tests/sizer_design.test: the sizer, its paths and small readers
source [file join $root lib arlen sizer_report.tcl]
source [file join $root lib arlen write benches.tcl]
source [file join $root lib arlen swing.tcl]

set default [file join $root spec mems_readout.spec]
set cases [file join $root tests cases]
set rhigh [file join $cases tables_rhigh rppd.tsv]
set scratch [file join /tmp arlen-sizer-[pid]]
file mkdir $scratch

proc sized {{path {}}} {
    if {$path eq ""} {
        set path $::default
    }
    if {![info exists ::sized($path)]} {
        set ::sized($path) [arlen::sizer::size [arlen::spec::read $path]]
    }
    return $::sized($path)
}

proc chosen {key {path {}}} {
    dict get [sized $path] chosen $key
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc handNetlist {} {
    set path [file join $::scratch hand fc_ota.spice]
    file mkdir [file dirname $path]
    arlen::write::netlistFile [file join $::root design fc_ota_hand.sizes.tcl] $path
    return $path
}
