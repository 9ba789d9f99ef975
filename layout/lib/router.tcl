namespace eval arlen::layout::router {
    namespace export *
    namespace ensemble create
    namespace path ::arlen::layout

    # internal units: Metal4 columns go up from every terminal, Metal5 tracks run along each band,
    # and nets on several bands meet on Metal4 spines at the left
    variable slot_pitch 120
    variable slot_step 10
    variable wire 60
    variable pad_length 100
    variable track_pitch 120
    variable spine_pitch 120
    variable spine_gap 240
}

proc arlen::layout::router::slot_pitch {} {
    variable slot_pitch
    return $slot_pitch
}

proc arlen::layout::router::track_pitch {} {
    variable track_pitch
    return $track_pitch
}

proc arlen::layout::router::route {bands} {
    variable spine_pitch
    variable spine_gap

    # nets met on more than one band get a spine
    set seen [dict create]
    foreach band $bands {
        foreach net [terminal_nets $band] {
            dict lappend seen $net [dict get $band name]
        }
    }
    set shared {}
    dict for {net names} $seen {
        if {[llength $names] > 1} {
            lappend shared $net
        }
    }
    set left Inf
    foreach band $bands {
        set left [expr {min($left, [lindex [dict get $band box] 0])}]
    }
    set spines [dict create]
    set x [expr {int($left) - $spine_gap - [llength $shared] * $spine_pitch}]
    foreach net [order_spines $shared $bands] {
        dict set spines $net [dict create x $x ys {}]
        incr x $spine_pitch
    }

    set tracks [dict create]
    foreach band $bands {
        set columns [assign_slots [row terminals $band]]
        set placed [assign_tracks $band $columns]
        foreach {net y} $placed {
            set xs [lmap column $columns {
                expr {[dict get $column net] eq $net ? [dict get $column x] : [continue]}
            }]
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net x]
                dict set spines $net ys [linsert [dict get $spines $net ys] end $y]
            }
            draw_track $xs $y
            dict lappend tracks $net [list [dict get $band name] [tcl::mathfunc::min {*}$xs] $y]
        }
        foreach column $columns {
            draw_column $column [dict get $placed [dict get $column net]]
        }
    }

    dict for {net spine} $spines {
        draw_spine [dict get $spine x] [dict get $spine ys]
    }
    return [dict create tracks $tracks spines $spines]
}

proc arlen::layout::router::terminal_nets {band} {
    return [lsort -unique [lmap terminal [row terminals $band] {dict get $terminal net}]]
}

# nets on the most bands take the outermost spines
proc arlen::layout::router::order_spines {nets bands} {
    set keyed {}
    foreach net $nets {
        set count 0
        foreach band $bands {
            if {$net in [terminal_nets $band]} {
                incr count
            }
        }
        lappend keyed [list $net $count]
    }
    return [lmap item [lsort -integer -decreasing -index 1 $keyed] {lindex $item 0}]
}

# one Metal4 column for each terminal, kept a full pitch away from every other column of the band;
# the most constrained terminals choose first, each at the leftmost free place
proc arlen::layout::router::assign_slots {terminals} {
    variable slot_pitch
    variable slot_step
    variable wire

    set keyed {}
    foreach terminal $terminals {
        lassign [dict get $terminal box] x1 y1 x2 y2
        lappend keyed [list [expr {$x2 - $x1}] $terminal]
    }
    set taken {}
    set columns {}
    foreach item [lsort -integer -index 0 $keyed] {
        set terminal [lindex $item 1]
        lassign [dict get $terminal box] x1 y1 x2 y2
        set low [expr {$x1 + $wire / 2}]
        set high [expr {$x2 - $wire / 2}]
        set best ""
        for {set x $low} {$x <= $high} {incr x $slot_step} {
            set free 1
            foreach other $taken {
                if {abs($other - $x) < $slot_pitch} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set best $x
                break
            }
        }
        if {$best eq ""} {
            error "layout: no free column for net [dict get $terminal net] at [dict get $terminal device]"
        }
        lappend taken $best
        dict set terminal x $best
        dict set terminal y [expr {($y1 + $y2) / 2}]
        lappend columns $terminal
    }
    return $columns
}

# one Metal5 track per net inside the band, lowest nets lowest
proc arlen::layout::router::assign_tracks {band columns} {
    variable track_pitch
    lassign [dict get $band box] x1 y1 x2 y2
    set sums [dict create]
    foreach net [terminal_nets $band] {
        dict set sums $net {0 0}
    }
    foreach column $columns {
        set net [dict get $column net]
        lassign [dict get $sums $net] total count
        dict set sums $net [list [expr {$total + [dict get $column y]}] [incr count]]
    }
    set keyed {}
    dict for {net sum} $sums {
        lassign $sum total count
        lappend keyed [list $net [expr {$count ? $total / double($count) : 0}]]
    }
    set nets [lmap item [lsort -real -index 1 $keyed] {lindex $item 0}]
    set pitch [expr {($y2 - $y1) / ([llength $nets] + 1)}]
    if {$pitch < $track_pitch} {
        error "layout: band [dict get $band name] is too low for [llength $nets] tracks"
    }
    set placed [dict create]
    set y $y1
    foreach net $nets {
        incr y $pitch
        dict set placed $net $y
    }
    return $placed
}

proc arlen::layout::router::draw_track {xs y} {
    variable wire
    variable pad_length
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $wire / 2, $x1 + $pad_length)}]
    rect m5 $x1 [expr {$y - $wire / 2}] $x2 [expr {$y + $wire / 2}]
}

# a Metal4 wire at x over every y given, with half a pad beyond each end
proc arlen::layout::router::riser {x ys} {
    variable wire
    variable pad_length
    set low [expr {[tcl::mathfunc::min {*}$ys] - $pad_length / 2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $pad_length / 2}]
    rect m4 [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
}

proc arlen::layout::router::draw_column {column track} {
    set x [dict get $column x]
    set y [dict get $column y]
    stack $x $y [dict get $column level] 4
    riser $x [list $y $track]
    kit via 4 $x $track
}

proc arlen::layout::router::draw_spine {x ys} {
    riser $x $ys
    foreach y $ys {
        kit via 4 $x $y
    }
}

# vias from metal level `from` up to `to` at (x, y), with pads on the levels between for minimum area
proc arlen::layout::router::stack {x y from to} {
    variable wire
    variable pad_length
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect [kit metal $level] \
                [expr {$x - $wire / 2}] [expr {$y - $pad_length / 2}] \
                [expr {$x + $wire / 2}] [expr {$y + $pad_length / 2}]
        }
        kit via $level $x $y
    }
}

# a port label on the net's track of the first band that carries it
proc arlen::layout::router::pin {routes net index} {
    variable wire
    set tracks [dict get $routes tracks]
    if {![dict exists $tracks $net]} {
        error "layout: pin $net has no wire"
    }
    lassign [lindex [dict get $tracks $net] 0] band x y
    set half [expr {$wire / 2}]
    box values $x [expr {$y - $half}] [expr {$x + $wire}] [expr {$y + $half}]
    label $net c m5
    select area label
    port make $index
    select clear
}
