namespace eval arlen::layout::row {
    namespace export *
    namespace ensemble create
    namespace path ::arlen::layout

    # internal units
    variable tap_height 60
    variable tap_gap 120
    variable device_gap 80
    variable group_gap 400
    variable band_gap 300
    variable well_grow 80
}

# A band is one horizontal strip of items of one polarity between two body taps, bottom and top,
# so that no device lies farther than half a band from a tie (LU.b).
proc arlen::layout::row::band {name polarity} {
    return [dict create name $name polarity $polarity groups {} body ""]
}

proc arlen::layout::row::gaps {} {
    variable device_gap
    variable group_gap
    return [list $device_gap $group_gap]
}

proc arlen::layout::row::band_gap {} {
    variable band_gap
    return $band_gap
}

proc arlen::layout::row::add {band_variable group item} {
    upvar 1 $band_variable band
    set body [dict get $item body]
    if {[dict get $band body] eq ""} {
        dict set band body $body
    } elseif {[dict get $band body] ne $body} {
        error "layout: [dict get $item name] has body $body in a band tied to [dict get $band body]"
    }
    set groups [dict get $band groups]
    dict lappend groups $group $item
    dict set band groups $groups
}

proc arlen::layout::row::area {band} {
    set total 0
    dict for {group items} [dict get $band groups] {
        foreach item $items {
            lassign [lindex [dict get $item options] 0] rows width height
            incr total [expr {$width * $height}]
        }
    }
    return $total
}

# nets that reach the band's tracks: the terminals of every piece of the band's columns and the
# body, so the nodes inside a resistor serpentine take no track
proc arlen::layout::row::nets {band} {
    set nets [list [dict get $band body]]
    foreach column [dict get $band columns] {
        foreach item [dict get $column items] {
            if {[dict get $item kind] eq "mos"} {
                lappend nets {*}[lrange [dict get $item nets] 0 2]
                continue
            }
            foreach piece [plan pieces $item [dict get $item rows]] {
                lappend nets {*}[dict get $piece nets]
            }
        }
    }
    return [lsort -unique $nets]
}

# band height around devices of the given height, with room for one track per net
proc arlen::layout::row::height {band content} {
    variable tap_height
    variable tap_gap
    set height [expr {2 * ($tap_height + $tap_gap) + $content}]
    return [expr {max($height, ([llength [nets $band]] + 1) * [router track_pitch])}]
}

# generate the pieces of every item, stacked upwards in each column in the order of their rows
proc arlen::layout::row::build {band folder} {
    set columns {}
    set content 0
    foreach column [dict get $band columns] {
        set pieces {}
        set stack 0
        foreach item [dict get $column items] {
            foreach piece [plan pieces $item [dict get $item rows]] {
                set piece [device build $piece $folder]
                lassign [dict get $piece frame] fx1 fy1 fx2 fy2
                if {$pieces ne {}} {
                    incr stack [plan row_gap]
                }
                dict set piece offset $stack
                incr stack [expr {$fy2 - $fy1}]
                lappend pieces $piece
            }
        }
        dict set column pieces $pieces
        lappend columns $column
        set content [expr {max($content, $stack)}]
    }
    dict set band columns $columns
    dict set band height [height $band $content]
    return $band
}

# place a built band with its lower left corner at (x0, y0)
proc arlen::layout::row::place {band x0 y0} {
    variable tap_height
    variable tap_gap
    variable device_gap
    variable group_gap

    set frame_bottom [expr {$y0 + $tap_height + $tap_gap}]
    set x $x0
    set placed {}
    set group ""
    foreach column [dict get $band columns] {
        if {$group ne ""} {
            incr x [expr {[dict get $column group] eq $group ? $device_gap : $group_gap}]
        }
        set group [dict get $column group]
        set widest 0
        foreach piece [dict get $column pieces] {
            lassign [dict get $piece frame] fx1 fy1 fx2 fy2
            set origin_x [expr {$x - $fx1}]
            set origin_y [expr {$frame_bottom + [dict get $piece offset] - $fy1}]
            lappend placed [device place $piece $origin_x $origin_y]
            set widest [expr {max($widest, $fx2 - $fx1)}]
        }
        incr x $widest
    }
    set x1 $x0
    set x2 $x
    set y1 $y0
    set y2 [expr {$y0 + [dict get $band height]}]

    set polarity [dict get $band polarity]
    set taps [list [list $x1 $y1 $x2 [expr {$y1 + $tap_height}]] \
                   [list $x1 [expr {$y2 - $tap_height}] $x2 $y2]]
    foreach tap $taps {
        kit tap $polarity {*}$tap
    }
    draw_well $polarity $x1 $y1 $x2 $y2

    dict set band devices $placed
    dict set band box [list $x1 $y1 $x2 $y2]
    dict set band taps $taps
    return $band
}

proc arlen::layout::row::draw_well {polarity x1 y1 x2 y2} {
    variable well_grow
    rect [kit well_type $polarity] [expr {$x1 - $well_grow}] [expr {$y1 - $well_grow}] \
        [expr {$x2 + $well_grow}] [expr {$y2 + $well_grow}]
}

proc arlen::layout::row::terminals {band} {
    set result {}
    foreach device [dict get $band devices] {
        lappend result {*}[dict get $device terminals]
    }
    foreach tap [dict get $band taps] {
        lappend result [list net [dict get $band body] level 1 device tap box $tap]
    }
    return $result
}
