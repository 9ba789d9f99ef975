namespace eval arlen::layout::device {
    namespace export *
    namespace ensemble create
    namespace path ::arlen::layout

    # drawn sizes in internal units
    variable bar 60
    variable drain_gap 50
    # keeps the drain tap's Metal3 pad 0.21 um from the source bar of a narrow finger
    variable drain_clearance 100
    # M1.d with some margin, in square internal units
    variable metal_area 4000
    variable gate_gap 50
    variable frame_margin 62
    variable frame_min 320
    variable strip_width 60
    variable strip_length 100
    variable resistor_margin 100
    variable resistor_bar_step 140
    variable resistor_keepout 180
    # Metal1 to Metal3 pad for minimum area, width and length
    variable pad {60 100}
}

# A piece is one generated cell: a row of MOS fingers, or a row of resistor segments in series.
# build returns its terminals and frame in cell coordinates; place puts it down and wires it.

proc arlen::layout::device::build {piece folder} {
    if {[dict get $piece kind] eq "mos"} {
        return [build_mos $piece $folder]
    }
    return [build_resistor $piece $folder]
}

proc arlen::layout::device::build_mos {piece folder} {
    variable bar
    variable metal_area
    variable drain_clearance
    variable drain_gap
    variable gate_gap
    variable frame_margin
    variable frame_min

    set polarity [dict get $piece polarity]
    set cell [kit make_mos [dict get $piece model] [dict get $piece finger] \
        [dict get $piece l] [dict get $piece nf]]
    set shapes [read_cell $cell $folder]

    set columns [lsort -integer -index 0 [shapes $shapes [kit contact_type $polarity]]]
    set diffusion [union [concat [shapes $shapes ${polarity}diff] [shapes $shapes ${polarity}mos] $columns]]
    lassign $diffusion dx1 dy1 dx2 dy2

    # source and drain columns alternate from the left, drain first
    set strips {}
    set extensions {}
    foreach column $columns {
        lassign $column cx1 cy1 cx2 cy2
        set strip {}
        foreach metal [concat [shapes $shapes via1] [shapes $shapes metal2]] {
            lassign $metal mx1 my1 mx2 my2
            if {$mx1 < $cx2 && $mx2 > $cx1 && $my1 < $dy2 && $my2 > $dy1} {
                lappend strip $metal
            }
        }
        if {$strip eq {}} {
            error "layout: [dict get $piece name] has a column without Via1"
        }
        lappend strips [union $strip]

        # contacts of a narrow finger carry too little Metal1 (M1.d), so it is drawn downwards
        set metal {}
        foreach shape [concat [shapes $shapes metal1] [shapes $shapes via1] [list $column]] {
            lassign $shape mx1 my1 mx2 my2
            if {$mx1 < $cx2 && $mx2 > $cx1 && $my1 < $dy2 && $my2 > $dy1} {
                lappend metal $shape
            }
        }
        lassign [union $metal] mx1 my1 mx2 my2
        set short [expr {($metal_area + $mx2 - $mx1 - 1) / ($mx2 - $mx1) - ($my2 - $my1)}]
        if {$short > 0} {
            lappend extensions [list $mx1 [expr {$my1 - $short}] $mx2 $my2]
        }
    }

    set gate {}
    foreach metal [concat [shapes $shapes metal1] [shapes $shapes polycont]] {
        if {[lindex $metal 1] > $dy2} {
            lappend gate $metal
        }
    }
    set gate [union $gate]
    lassign $gate gx1 gy1 gx2 gy2

    set span [expr {$dx2 - $dx1 + 2 * $frame_margin}]
    set x1 [expr {$dx1 - $frame_margin}]
    set x2 [expr {$dx2 + $frame_margin}]
    set wanted [expr {max($frame_min, [dict get $piece width])}]
    if {$span < $wanted} {
        set grow [expr {($wanted - $span + 1) / 2}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
    }
    set centre [expr {($dy1 + $dy2) / 2}]
    set drain_top [expr {min($dy1 - $drain_gap, $centre - $drain_clearance)}]
    set drain_bar [list $x1 [expr {$drain_top - $bar}] $x2 $drain_top]
    set source_bar [list $x1 [expr {$centre - $bar / 2}] $x2 [expr {$centre + $bar / 2}]]
    set gate_bottom [expr {$gy2 + $gate_gap}]
    set gate_bar [list $x1 $gate_bottom $x2 [expr {$gate_bottom + $bar}]]

    lassign [dict get $piece nets] drain gate_net source body
    set terminals [list \
        [list net $drain level 2 box $drain_bar] \
        [list net $source level 3 box $source_bar] \
        [list net $gate_net level 1 box $gate_bar]]

    set pitch 0
    if {[llength $strips] > 1} {
        set pitch [expr {[lindex $strips 1 0] - [lindex $strips 0 0]}]
    }
    return [dict merge $piece [dict create cell $cell strips $strips extensions $extensions \
        gate $gate centre $centre \
        drain_bar $drain_bar source_bar $source_bar gate_bar $gate_bar \
        frame [list $x1 [lindex $drain_bar 1] $x2 [lindex $gate_bar 3]] \
        span $span pitch $pitch terminals $terminals]]
}

proc arlen::layout::device::build_resistor {piece folder} {
    variable bar
    variable resistor_margin
    variable resistor_bar_step
    variable resistor_keepout

    set segments [dict get $piece segments]
    set cell [kit make_resistor [dict get $piece model] [dict get $piece w] \
        [dict get $piece length] $segments]
    set shapes [read_cell $cell $folder]

    # ends of each segment, bottom then top, as their Metal1 boxes
    set metal [clusters [concat [shapes $shapes metal1] [shapes $shapes polycont]]]
    set ends {}
    foreach contact [lsort -integer -index 0 [shapes $shapes polycont]] {
        foreach m $metal {
            if {[overlaps $m $contact]} {
                lappend ends $m
                break
            }
        }
    }
    set columns {}
    foreach {a b} $ends {
        if {[lindex $a 1] > [lindex $b 1]} {
            lappend columns [list $b $a]
        } else {
            lappend columns [list $a $b]
        }
    }
    if {[llength $columns] != $segments} {
        error "layout: [dict get $piece name] drew [llength $columns] segments, expected $segments"
    }

    # segments in series, joined alternately at the top and at the bottom
    set links {}
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        set a [lindex $columns $k $side]
        set b [lindex $columns [expr {$k + 1}] $side]
        lappend links [union [list $a $b]]
    }
    set first [lindex $columns 0 0]
    set last [lindex $columns end [expr {$segments % 2}]]
    set last_on_top [expr {$segments % 2}]

    # The first end is taken down to a Metal2 bar under the resistor, the last end on Metal3 to a
    # bar above it or, when it also ends at the bottom, below the first bar.
    lassign [extent $shapes] x1 y1 x2 y2
    lassign [centre $first] first_x first_y
    lassign [centre $last] last_x last_y
    set first_bar [expr {$first_y - $resistor_bar_step}]
    if {$last_on_top} {
        set last_bar [expr {$last_y + $resistor_bar_step}]
    } else {
        set last_bar [expr {$first_y - 2 * $resistor_bar_step}]
    }
    set fx1 [expr {$x1 - $resistor_margin}]
    set fx2 [expr {$x2 + $resistor_margin}]
    set half [expr {$bar / 2}]
    set bars [list [list $fx1 [expr {$first_bar - $half}] $fx2 [expr {$first_bar + $half}]] \
                   [list $fx1 [expr {$last_bar - $half}] $fx2 [expr {$last_bar + $half}]]]

    # the first bar's taps keep clear of the Metal3 drop from a last end at the bottom
    lassign [dict get $piece nets] one two
    set reach [lindex $bars 0]
    if {!$last_on_top} {
        lset reach 2 [expr {$last_x - $resistor_keepout}]
    }
    set terminals [list [list net $one level 2 box $reach] [list net $two level 3 box [lindex $bars 1]]]

    set low [expr {min($y1, [lindex $bars 0 1], [lindex $bars 1 1]) - $resistor_margin}]
    set high [expr {max($y2, [lindex $bars 1 3]) + $resistor_margin}]
    set pitch 0
    if {$segments > 1} {
        set pitch [expr {[lindex $columns 1 0 0] - [lindex $columns 0 0 0]}]
    }
    return [dict merge $piece [dict create cell $cell links $links bars $bars \
        ends [list $first_x $first_y $last_x $last_y] frame [list $fx1 $low $fx2 $high] \
        span [expr {$fx2 - $fx1}] pitch $pitch terminals $terminals]]
}

proc arlen::layout::device::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc arlen::layout::device::minimum_width {} {
    variable frame_min
    return $frame_min
}

# place a built piece with its cell origin at (x, y) and draw its own wiring
proc arlen::layout::device::place {piece x y} {
    box values $x $y $x $y
    getcell [dict get $piece cell] child 0 0 parent $x $y
    identify X[dict get $piece name]

    if {[dict get $piece kind] eq "resistor"} {
        draw_resistor_wiring $piece $x $y
    } else {
        draw_mos_wiring $piece $x $y
    }

    set placed $piece
    dict set placed origin [list $x $y]
    dict set placed frame [shift [dict get $piece frame] $x $y]
    set terminals {}
    foreach terminal [dict get $piece terminals] {
        dict set terminal box [shift [dict get $terminal box] $x $y]
        dict set terminal device [dict get $piece name]
        lappend terminals $terminal
    }
    dict set placed terminals $terminals
    return $placed
}

proc arlen::layout::device::draw_resistor_wiring {piece x y} {
    variable pad
    foreach link [dict get $piece links] {
        rect m1 {*}[shift $link $x $y]
    }
    lassign [dict get $piece ends] first_x first_y last_x last_y
    lassign [dict get $piece bars] first_bar last_bar
    set first_bar [shift $first_bar $x $y]
    set last_bar [shift $last_bar $x $y]
    set first_x [expr {$first_x + $x}]
    set first_y [expr {$first_y + $y}]
    set last_x [expr {$last_x + $x}]
    set last_y [expr {$last_y + $y}]
    lassign $pad width length

    foreach {px py} [list $first_x $first_y $last_x $last_y] {
        rect m1 [expr {$px - $width / 2}] [expr {$py - $length / 2}] \
            [expr {$px + $width / 2}] [expr {$py + $length / 2}]
    }
    kit via 1 $first_x $first_y
    rect m2 [expr {$first_x - $width / 2}] [lindex $first_bar 1] [expr {$first_x + $width / 2}] $first_y
    rect m2 {*}$first_bar

    kit via 1 $last_x $last_y
    rect m2 [expr {$last_x - $width / 2}] [expr {$last_y - $length / 2}] \
        [expr {$last_x + $width / 2}] [expr {$last_y + $length / 2}]
    kit via 2 $last_x $last_y
    rect m3 [expr {$last_x - $width / 2}] [expr {min($last_y, [lindex $last_bar 1])}] \
        [expr {$last_x + $width / 2}] [expr {max($last_y, [lindex $last_bar 3])}]
    rect m3 {*}$last_bar
}

proc arlen::layout::device::draw_mos_wiring {piece x y} {
    variable strip_width
    variable strip_length

    set strips [dict get $piece strips]
    lassign [shift [dict get $piece drain_bar] $x $y] bx1 by1 bx2 by2
    lassign [shift [dict get $piece source_bar] $x $y] sx1 sy1 sx2 sy2
    set centre [expr {[dict get $piece centre] + $y}]

    rect m2 $bx1 $by1 $bx2 $by2
    rect m3 $sx1 $sy1 $sx2 $sy2
    foreach extension [dict get $piece extensions] {
        rect m1 {*}[shift $extension $x $y]
    }
    set index 0
    foreach strip $strips {
        lassign [shift $strip $x $y] px1 py1 px2 py2
        set middle [expr {($px1 + $px2) / 2}]
        if {$index % 2 == 0} {
            rect m2 $px1 $by1 $px2 $py1
        } else {
            kit via 2 $middle $centre
            if {$py2 - $py1 < $strip_length} {
                # a short source strip is widened and drawn upwards for the Metal2 minimum area
                rect m2 [expr {$middle - $strip_width / 2}] $py1 \
                    [expr {$middle + $strip_width / 2}] [expr {$py1 + $strip_length}]
            }
        }
        incr index
    }

    lassign [shift [dict get $piece gate] $x $y] gx1 gy1 gx2 gy2
    lassign [shift [dict get $piece gate_bar] $x $y] tx1 ty1 tx2 ty2
    rect m1 $gx1 $gy1 $gx2 $ty2
    rect m1 $tx1 $ty1 $tx2 $ty2
}
