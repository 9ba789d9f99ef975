namespace eval arlen::layout::row {
    namespace path ::arlen::layout

    # internal units
    variable tap_height 60
    variable tap_gap 120
    variable device_gap 80
    variable group_gap 400
    variable top_margin 60
    variable band_gap 300
    variable well_grow 80
    variable track_pitch 120
}

# a band is one horizontal strip of devices of one polarity over a shared body tap
proc arlen::layout::row::band {name polarity} {
    return [dict create name $name polarity $polarity groups {} body ""]
}

proc arlen::layout::row::add {bandVar group devices} {
    upvar 1 $bandVar band
    foreach device $devices {
        set body [dict get $device body]
        if {[dict get $band body] eq ""} {
            dict set band body $body
        } elseif {[dict get $band body] ne $body} {
            error "layout: [dict get $device name] has body $body in a band tied to [dict get $band body]"
        }
    }
    set groups [dict get $band groups]
    if {[dict exists $groups $group]} {
        dict set groups $group [concat [dict get $groups $group] $devices]
    } else {
        dict set groups $group $devices
    }
    dict set band groups $groups
}

proc arlen::layout::row::width {band} {
    variable device_gap
    variable group_gap
    set total 0
    dict for {group devices} [dict get $band groups] {
        if {$total > 0} {
            incr total $group_gap
        }
        foreach device $devices {
            lassign [dict get $device frame] x1 y1 x2 y2
            incr total [expr {$x2 - $x1 + $device_gap}]
        }
    }
    return $total
}

proc arlen::layout::row::nets {band} {
    set nets [list [dict get $band body]]
    dict for {group devices} [dict get $band groups] {
        foreach device $devices {
            foreach terminal [dict get $device terminals] {
                lappend nets [dict get $terminal net]
            }
        }
    }
    return [lsort -unique $nets]
}

# place the band with its lower left corner at (x0, y0); returns the placed band
proc arlen::layout::row::place {band x0 y0} {
    variable tap_height
    variable tap_gap
    variable device_gap
    variable group_gap
    variable top_margin
    variable track_pitch

    set frame_bottom [expr {$y0 + $tap_height + $tap_gap}]
    set x $x0
    set placed {}
    set top $frame_bottom
    set first 1
    dict for {group devices} [dict get $band groups] {
        if {!$first} {
            incr x [expr {$group_gap - $device_gap}]
        }
        set first 0
        foreach device $devices {
            lassign [dict get $device frame] fx1 fy1 fx2 fy2
            set origin_x [expr {$x - $fx1}]
            set origin_y [expr {$frame_bottom - $fy1}]
            lappend placed [device::place $device $origin_x $origin_y]
            set top [expr {max($top, $origin_y + $fy2)}]
            set x [expr {$x + $fx2 - $fx1 + $device_gap}]
        }
    }
    set x1 $x0
    set x2 [expr {$x - $device_gap}]
    set y1 $y0
    set y2 [expr {$top + $top_margin}]

    # room for one track per net over the band
    set needed [expr {([llength [nets $band]] + 1) * $track_pitch}]
    if {$y2 - $y1 < $needed} {
        set y2 [expr {$y1 + $needed}]
    }

    draw_body [dict get $band polarity] $x1 $y1 $x2 $y2

    dict set band devices $placed
    dict set band box [list $x1 $y1 $x2 $y2]
    dict set band tap [list $x1 $y0 $x2 [expr {$y0 + $tap_height}]]
    return $band
}

proc arlen::layout::row::draw_body {polarity x1 y1 x2 y2} {
    variable tap_height
    variable well_grow
    kit::tap $polarity $x1 $y1 $x2 [expr {$y1 + $tap_height}]
    set well [dict get $kit::well $polarity]
    rect $well [expr {$x1 - $well_grow}] [expr {$y1 - $well_grow}] \
        [expr {$x2 + $well_grow}] [expr {$y2 + $well_grow}]
}

proc arlen::layout::row::terminals {band} {
    set result {}
    foreach device [dict get $band devices] {
        lappend result {*}[dict get $device terminals]
    }
    lassign [dict get $band tap] x1 y1 x2 y2
    lappend result [list net [dict get $band body] level 1 device tap \
        box [list $x1 $y1 $x2 $y2]]
    return $result
}
