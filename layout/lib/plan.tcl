namespace eval arlen::layout::plan {
    namespace export *
    namespace ensemble create
    namespace path ::arlen::layout

    # internal units
    variable row_gap 120
    # LU.b: with taps at both edges a band of this content keeps every device within 20 um of a tie
    variable content_max 6800
    variable limit_step 100
    variable resistor_segment_max 12.0
}

proc arlen::layout::plan::row_gap {} {
    variable row_gap
    return $row_gap
}

# One item per MOS instance, and one per chain of series rppd instances of the same device,
# which is drawn as a single serpentine of straight segments.
proc arlen::layout::plan::items {instances} {
    set items {}
    set chain {}
    foreach instance $instances {
        set model [dict get $instance model]
        if {[kit is_resistor $model]} {
            if {$chain ne {} && [dict get $chain name] eq [dict get $instance device]
                    && [lindex [dict get $chain parts] end 2] eq [lindex [dict get $instance nets] 0]} {
                dict lappend chain parts [resistor_part $instance]
                continue
            }
            if {$chain ne {}} {
                lappend items $chain
            }
            set chain [dict create name [dict get $instance device] kind resistor model $model \
                polarity "" body [lindex [dict get $instance nets] 2] \
                w [dict get $instance w] row [dict get $instance row] \
                parts [list [resistor_part $instance]]]
            continue
        }
        if {$chain ne {}} {
            lappend items $chain
            set chain {}
        }
        set polarity [kit polarity $model]
        if {$polarity eq ""} {
            error "layout: no generator for model $model of [dict get $instance name]"
        }
        set ng [dict get $instance ng]
        set finger [kit snap [expr {[dict get $instance w] / double($ng)}]]
        if {$finger < [kit finger_min] - 1e-9} {
            error "layout: [dict get $instance name] has fingers of $finger um, below the [kit finger_min] um the layout can draw"
        }
        lappend items [dict create name [dict get $instance name] kind mos model $model \
            polarity $polarity body [lindex [dict get $instance nets] 3] \
            nets [dict get $instance nets] ng $ng l [dict get $instance l] finger $finger \
            row [dict get $instance row]]
    }
    if {$chain ne {}} {
        lappend items $chain
    }
    foreach item $items {
        if {[dict get $item kind] eq "resistor"} {
            check_chain $item
        }
    }
    return $items
}

proc arlen::layout::plan::resistor_part {instance} {
    lassign [dict get $instance nets] first last
    return [list [dict get $instance name] $first $last [dict get $instance l]]
}

proc arlen::layout::plan::check_chain {item} {
    set length [lindex [dict get $item parts] 0 3]
    foreach part [dict get $item parts] {
        if {abs([lindex $part 3] - $length) > 1e-9} {
            error "layout: the parts of [dict get $item name] differ in length"
        }
    }
}

# segments drawn for each part of a resistor chain, and their length
proc arlen::layout::plan::segmentation {item} {
    variable resistor_segment_max
    set length [lindex [dict get $item parts] 0 3]
    set count [expr {int(ceil($length / $resistor_segment_max - 1e-9))}]
    return [list $count [kit snap [expr {double($length) / $count}]]]
}

# units that fold into rows: fingers of a MOS, parts of a resistor chain
proc arlen::layout::plan::units {item} {
    if {[dict get $item kind] eq "mos"} {
        return [dict get $item ng]
    }
    return [llength [dict get $item parts]]
}

# the pieces of an item folded into the given number of rows, bottom row first
proc arlen::layout::plan::pieces {item rows} {
    set units [units $item]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend counts [expr {($units * ($r + 1)) / $rows - ($units * $r) / $rows}]
    }
    set name [dict get $item name]
    set result {}
    set start 0
    set r 0
    foreach count $counts {
        set label [expr {$rows > 1 ? "${name}_r$r" : $name}]
        if {[dict get $item kind] eq "mos"} {
            lappend result [dict create name $label kind mos model [dict get $item model] \
                polarity [dict get $item polarity] nets [dict get $item nets] \
                finger [dict get $item finger] l [dict get $item l] nf $count \
                width [expr {[dict exists $item width] ? [dict get $item width] : 0}]]
        } else {
            lassign [segmentation $item] per_part length
            set parts [lrange [dict get $item parts] $start [expr {$start + $count - 1}]]
            lappend result [dict create name $label kind resistor model [dict get $item model] \
                w [dict get $item w] length $length segments [expr {$count * $per_part}] \
                nets [list [lindex $parts 0 1] [lindex $parts end 2]]]
        }
        incr start $count
        incr r
    }
    return $result
}

# width of one folded row and height of one piece, from a single generated unit
proc arlen::layout::plan::measure {item folder} {
    set probe [lindex [pieces $item 1] 0]
    if {[dict get $item kind] eq "mos"} {
        dict set probe nf 1
        set built [device build $probe $folder]
        set unit 1
    } else {
        set unit [lindex [segmentation $item] 0]
        dict set probe segments [expr {max(2, $unit)}]
        set built [device build $probe $folder]
        dict set built span [expr {[dict get $built span] - (max(2, $unit) - 1) * [dict get $built pitch]}]
    }
    lassign [dict get $built frame] x1 y1 x2 y2
    return [dict create span [dict get $built span] pitch [dict get $built pitch] \
        height [expr {$y2 - $y1}] unit $unit]
}

proc arlen::layout::plan::width {measure count} {
    set span [dict get $measure span]
    set pitch [dict get $measure pitch]
    set unit [dict get $measure unit]
    set width [expr {$span + ($count * $unit - 1) * $pitch}]
    return [expr {max($width, [device minimum_width])}]
}

# every distinct folding of an item as {rows width height}
proc arlen::layout::plan::options {item measure} {
    variable row_gap
    set units [units $item]
    set result {}
    for {set rows 1} {$rows <= $units} {incr rows} {
        set widest [expr {($units + $rows - 1) / $rows}]
        if {($units + $widest - 1) / $widest != $rows} {
            continue
        }
        set height [expr {$rows * [dict get $measure height] + ($rows - 1) * $row_gap}]
        # every row brings three terminals, each needing its own Metal4 column
        set width [expr {max([width $measure $widest], 3 * $rows * [router slot_pitch])}]
        lappend result [list $rows $width $height]
    }
    return $result
}

# of the options whose element bounded is within bound, the one with the least element key;
# when none is within, the one with the least element bounded
proc arlen::layout::plan::least {options bounded bound key} {
    set best {}
    foreach option $options {
        if {[lindex $option $bounded] <= $bound
                && ($best eq {} || [lindex $option $key] < [lindex $best $key])} {
            set best $option
        }
    }
    if {$best eq {}} {
        set best [lindex [lsort -integer -index $bounded $options] 0]
    }
    return $best
}

# the folding of each item in a band for a height limit: the narrowest that fits, else the lowest
proc arlen::layout::plan::fit {options limit} {
    return [least $options 2 $limit 1]
}

# items of a band in columns no higher than the limit, each item at its narrowest folding that fits;
# every row in a column brings three terminals, each needing its own Metal4 column across its width
proc arlen::layout::plan::columns {band limit} {
    variable row_gap
    set slots [expr {3 * [router slot_pitch]}]
    set columns {}
    set column {}
    dict for {group items} [dict get $band groups] {
        foreach item $items {
            lassign [fit [dict get $item options] $limit] rows width height
            dict set item rows $rows
            if {$column ne {} && [dict get $column group] eq $group
                    && [dict get $column height] + $row_gap + $height <= $limit} {
                dict set column height [expr {[dict get $column height] + $row_gap + $height}]
                dict set column rows [expr {[dict get $column rows] + $rows}]
                dict set column width [expr {max([dict get $column width], $width,
                                                 [dict get $column rows] * $slots)}]
                dict lappend column items $item
                continue
            }
            if {$column ne {}} {
                lappend columns $column
            }
            set column [dict create group $group width $width height $height rows $rows \
                items [list $item]]
        }
    }
    if {$column ne {}} {
        lappend columns $column
    }

    set result {}
    foreach column $columns {
        set items {}
        foreach item [dict get $column items] {
            dict set item width [dict get $column width]
            lappend items $item
        }
        dict set column items $items
        lappend result $column
    }
    return $result
}

proc arlen::layout::plan::shape {columns} {
    lassign [row gaps] device_gap group_gap
    set width 0
    set height 0
    set group ""
    foreach column $columns {
        if {$group ne ""} {
            incr width [expr {[dict get $column group] eq $group ? $device_gap : $group_gap}]
        }
        set group [dict get $column group]
        incr width [dict get $column width]
        set height [expr {max($height, [dict get $column height])}]
    }
    return [list $width $height]
}

# choose one height limit per band so that the bounding box of all bands is smallest
proc arlen::layout::plan::arrange {bands} {
    variable limit_step
    variable content_max

    set shapes {}
    set widths {}
    foreach band $bands {
        set floor 0
        dict for {group items} [dict get $band groups] {
            foreach item $items {
                set lowest [lindex [lsort -integer -index 2 [dict get $item options]] 0 2]
                set floor [expr {max($floor, $lowest)}]
            }
        }
        set choices {}
        for {set limit $floor} {$limit <= max($floor, $content_max)} {incr limit $limit_step} {
            set trial [dict merge $band [dict create columns [columns $band $limit]]]
            lassign [shape [dict get $trial columns]] width height
            lappend choices [list $limit $width [row height $trial $height]]
            lappend widths $width
        }
        lappend shapes $choices
    }

    set best {}
    foreach target [lsort -integer -unique $widths] {
        set total 0
        set widest 0
        set limits {}
        foreach choices $shapes {
            lassign [least $choices 1 $target 2] limit width height
            incr total [expr {$height + [row band_gap]}]
            set widest [expr {max($widest, $width)}]
            lappend limits $limit
        }
        set area [expr {double($widest) * $total}]
        if {$best eq {} || $area < [lindex $best 0]} {
            set best [list $area $limits]
        }
    }

    set result {}
    foreach band $bands limit [lindex $best 1] {
        dict set band columns [columns $band $limit]
        lappend result $band
    }
    return $result
}

# bands in the order of the given rows; bias items join the band of their polarity with the least
# area so far, and resistors, which sit on the substrate, go with the NMOS
proc arlen::layout::plan::bands {items rows} {
    set bands {}
    foreach row $rows {
        set band {}
        foreach item $items {
            if {[dict get $item row] ne $row} {
                continue
            }
            if {$band eq {}} {
                set band [row band $row [dict get $item polarity]]
            }
            row add band main $item
        }
        if {$band ne {}} {
            lappend bands $band
        }
    }

    foreach item $items {
        if {[dict get $item row] in $rows} {
            continue
        }
        set polarity [dict get $item polarity]
        if {$polarity eq ""} {
            set polarity n
        }
        set choice -1
        set least Inf
        set index 0
        foreach band $bands {
            if {[dict get $band polarity] eq $polarity && [dict get $band body] eq [dict get $item body]
                    && [row area $band] < $least} {
                set least [row area $band]
                set choice $index
            }
            incr index
        }
        if {$choice < 0} {
            lappend bands [row band [dict get $item row]_$polarity $polarity]
            set choice [expr {[llength $bands] - 1}]
        }
        set band [lindex $bands $choice]
        row add band [dict get $item row] $item
        lset bands $choice $band
    }
    return $bands
}
