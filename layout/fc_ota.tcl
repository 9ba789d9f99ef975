# run by magic in batch from the repository root, see layout/layout.mk

set root [pwd]
foreach name {kit geometry device plan row router} {
    source [file join $root layout lib $name.tcl]
}
source [file join $root lib arlen sizes.tcl]
source [file join $root lib arlen topology.tcl]

proc build_fc_ota {root sizes_file} {
    set work [file join $root build layout]
    file mkdir $work
    cd $work
    set sizes [arlen::sizes::read $sizes_file]
    set items [arlen::layout::plan items [arlen::topology::instances $sizes]]

    units internal
    drc off
    cellname rename (UNNAMED) fc_ota

    # foldings measured on one generated unit of each item
    set measured {}
    foreach item $items {
        set measure [arlen::layout::plan measure $item $work]
        dict set item options [arlen::layout::plan options $item $measure]
        lappend measured $item
    }
    load fc_ota

    set bands [arlen::layout::plan bands $measured {top middle bottom}]
    set bands [arlen::layout::plan arrange $bands]

    # bands stacked downwards from y = 0
    set placed {}
    set top 0
    foreach band $bands {
        set band [arlen::layout::row::build $band $work]
        set bottom [expr {$top - [dict get $band height]}]
        lappend placed [arlen::layout::row::place $band 0 $bottom]
        set top [expr {$bottom - [arlen::layout::row::band_gap]}]
    }

    set routes [arlen::layout::router::route $placed]
    set index 1
    foreach pin {INP INN OUT VDD VSS} {
        arlen::layout::router::pin $routes $pin $index
        incr index
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "fc_ota: %.2f um by %.2f um" [arlen::layout::kit::microns [expr {$x2 - $x1}]] \
        [arlen::layout::kit::microns [expr {$y2 - $y1}]]]
    writeall force
    # magic leaves EXTBlock out, layout/extblock.py adds it on the way to build/gds
    gds write [file join $work fc_ota.gds]
}

set sizes_file [file join $root design fc_ota.sizes.tcl]
if {[info exists env(ARLEN_SIZES)]} {
    set sizes_file $env(ARLEN_SIZES)
}
if {[catch {build_fc_ota $root $sizes_file} message]} {
    puts stderr "fc_ota: $message"
    exit 1
}
quit -noprompt
