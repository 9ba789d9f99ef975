namespace eval arlen::layout {}

proc arlen::layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc arlen::layout::union {boxes} {
    if {$boxes eq {}} {
        return {}
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc arlen::layout::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# rectangles of a generated cell by layer, read back from its .mag file
proc arlen::layout::read_cell {cell folder} {
    variable cache
    if {[info exists cache($cell)]} {
        return $cache($cell)
    }
    writeall force $cell
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel

    # a file without magscale is written in lambda
    lassign [tech lambda] numerator denominator
    set scale [expr {$denominator / $numerator}]
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {$scale * $numerator / $denominator}]
    }

    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    dict unset shapes checkpaint
    set cache($cell) [dict create shapes $shapes]
    return $cache($cell)
}

proc arlen::layout::shapes {cell layer} {
    set shapes [dict get $cell shapes]
    if {[dict exists $shapes $layer]} {
        return [dict get $shapes $layer]
    }
    return {}
}

proc arlen::layout::extent {cell} {
    set all {}
    dict for {layer boxes} [dict get $cell shapes] {
        lappend all {*}$boxes
    }
    return [union $all]
}

# touching boxes gathered into connected groups, each returned as its bounding box
proc arlen::layout::clusters {boxes} {
    set groups {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set grown [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
        set joined [list $box]
        set rest {}
        foreach group $groups {
            set touching 0
            foreach member $group {
                if {[overlaps $grown $member]} {
                    set touching 1
                    break
                }
            }
            if {$touching} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $joined]
    }
    return [lsort -integer -index 0 [lmap group $groups {union $group}]]
}

proc arlen::layout::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
