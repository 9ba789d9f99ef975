namespace eval arlen::layout::device {
    namespace path ::arlen::layout

    # drawn sizes in internal units
    variable bar 60
    variable drain_gap 50
    variable gate_gap 50
    variable frame_margin 62
    variable frame_min 320
    variable resistor_margin 100
    variable resistor_segment_max 12.0
}

# generate the kit cell of one instance and work out its terminals in cell coordinates
proc arlen::layout::device::build {instance folder} {
    set model [dict get $instance model]
    if {[kit::polarity $model] ne ""} {
        return [build_mos $instance $folder]
    }
    if {[kit::is_resistor $model]} {
        return [build_resistor $instance $folder]
    }
    error "layout: no generator for model $model of [dict get $instance name]"
}

proc arlen::layout::device::build_mos {instance folder} {
    variable bar
    variable drain_gap
    variable gate_gap
    variable frame_margin
    variable frame_min

    set model [dict get $instance model]
    set polarity [kit::polarity $model]
    set ng [dict get $instance ng]
    set finger [expr {[dict get $instance w] / double($ng)}]
    set finger [expr {round($finger / $kit::unit) * $kit::unit}]
    set cell [kit::make_mos $model $finger [dict get $instance l] $ng]
    set shapes [read_cell $cell $folder]

    set contact [dict get $kit::diffusion_contact $polarity]
    set columns [lsort -integer -index 0 [shapes $shapes $contact]]
    set diffusion [union [concat [shapes $shapes ${polarity}diff] [shapes $shapes ${polarity}mos] $columns]]
    lassign $diffusion dx1 dy1 dx2 dy2

    # source and drain columns alternate from the left, drain first
    set strips {}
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
            error "layout: [dict get $instance name] has a column without Via1"
        }
        lappend strips [union $strip]
    }

    set gate {}
    foreach metal [concat [shapes $shapes metal1] [shapes $shapes polycont]] {
        if {[lindex $metal 1] > $dy2} {
            lappend gate $metal
        }
    }
    set gate [union $gate]
    lassign $gate gx1 gy1 gx2 gy2

    set x1 [expr {$dx1 - $frame_margin}]
    set x2 [expr {$dx2 + $frame_margin}]
    if {$x2 - $x1 < $frame_min} {
        set grow [expr {($frame_min - ($x2 - $x1) + 1) / 2}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
    }
    set drain_top [expr {$dy1 - $drain_gap}]
    set drain_bar [list $x1 [expr {$drain_top - $bar}] $x2 $drain_top]
    set centre [expr {($dy1 + $dy2) / 2}]
    set source_bar [list $x1 [expr {$centre - $bar / 2}] $x2 [expr {$centre + $bar / 2}]]
    set gate_bottom [expr {$gy2 + $gate_gap}]
    set gate_bar [list $x1 $gate_bottom $x2 [expr {$gate_bottom + $bar}]]

    lassign [dict get $instance nets] drain gate_net source body
    set terminals [list \
        [list net $drain level 2 box $drain_bar] \
        [list net $source level 3 box $source_bar] \
        [list net $gate_net level 1 box $gate_bar]]

    return [dict create name [dict get $instance name] kind mos polarity $polarity \
        cell $cell body $body strips $strips gate $gate centre $centre \
        drain_bar $drain_bar source_bar $source_bar gate_bar $gate_bar \
        frame [list $x1 [lindex $drain_bar 1] $x2 [lindex $gate_bar 3]] \
        terminals $terminals]
}

proc arlen::layout::device::build_resistor {instance folder} {
    variable resistor_margin
    variable resistor_segment_max

    set total [dict get $instance l]
    set segments [expr {int(ceil($total / $resistor_segment_max))}]
    set length [expr {$total / double($segments)}]
    set length [expr {round($length / $kit::unit) * $kit::unit}]
    set cell [kit::make_resistor [dict get $instance model] [dict get $instance w] $length $segments]
    set shapes [read_cell $cell $folder]

    # ends of each segment, bottom then top, as their Metal1 boxes
    set metal [clusters [shapes $shapes metal1]]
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
        error "layout: [dict get $instance name] drew [llength $columns] segments, expected $segments"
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

    lassign [dict get $instance nets] one two body
    set terminals {}
    foreach {net end} [list $one $first $two $last] {
        lassign $end x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        lappend terminals [list net $net level 1 box [list $x $y $x $y]]
    }

    lassign [extent $shapes] x1 y1 x2 y2
    set frame [list [expr {$x1 - $resistor_margin}] [expr {$y1 - $resistor_margin}] \
                    [expr {$x2 + $resistor_margin}] [expr {$y2 + $resistor_margin}]]
    return [dict create name [dict get $instance name] kind resistor polarity "" \
        cell $cell body $body links $links frame $frame terminals $terminals \
        segments $segments length $length]
}

# place a built device with its cell origin at (x, y) and draw its own wiring
proc arlen::layout::device::place {device x y} {
    box values $x $y $x $y
    getcell [dict get $device cell] child 0 0 parent $x $y
    identify X[dict get $device name]

    if {[dict get $device kind] eq "resistor"} {
        foreach link [dict get $device links] {
            rect m1 {*}[shift $link $x $y]
        }
    } else {
        draw_mos_wiring $device $x $y
    }

    set placed $device
    dict set placed origin [list $x $y]
    dict set placed frame [shift [dict get $device frame] $x $y]
    set terminals {}
    foreach terminal [dict get $device terminals] {
        dict set terminal box [shift [dict get $terminal box] $x $y]
        dict set terminal device [dict get $device name]
        lappend terminals $terminal
    }
    dict set placed terminals $terminals
    return $placed
}

proc arlen::layout::device::draw_mos_wiring {device x y} {
    set strips [dict get $device strips]
    lassign [shift [dict get $device drain_bar] $x $y] bx1 by1 bx2 by2
    lassign [shift [dict get $device source_bar] $x $y] sx1 sy1 sx2 sy2
    set centre [expr {[dict get $device centre] + $y}]

    rect m2 $bx1 $by1 $bx2 $by2
    rect m3 $sx1 $sy1 $sx2 $sy2
    set index 0
    foreach strip $strips {
        lassign [shift $strip $x $y] px1 py1 px2 py2
        if {$index % 2 == 0} {
            rect m2 $px1 $by1 $px2 $py1
        } else {
            kit::via 2 [expr {($px1 + $px2) / 2}] $centre
        }
        incr index
    }

    lassign [shift [dict get $device gate] $x $y] gx1 gy1 gx2 gy2
    lassign [shift [dict get $device gate_bar] $x $y] tx1 ty1 tx2 ty2
    rect m1 $gx1 $gy1 $gx2 $ty2
    rect m1 $tx1 $ty1 $tx2 $ty2
}
