namespace eval arlen::layout {}

proc arlen::layout::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc arlen::layout::union {boxes} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b2)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$x1 == Inf} {
        return {}
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc arlen::layout::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# rectangles of a generated cell by layer, read back from its .mag file
proc arlen::layout::read_cell {cell folder} {
    writeall force $cell
    set path [file join $folder $cell.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel

    set shapes [dict create]
    set labels [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} \
                       $line -> type x1 y1 x2 y2 text]} {
            dict lappend labels $text [list $type $x1 $y1 $x2 $y2]
        }
    }
    dict unset shapes checkpaint
    dict unset shapes labels
    dict unset shapes properties
    return [dict create shapes $shapes labels $labels]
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

# merge touching boxes of one layer into connected groups, each returned as its bounding box
proc arlen::layout::clusters {boxes} {
    set groups {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set grown [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
        set joined [list $b]
        set rest {}
        foreach g $groups {
            set hit 0
            foreach member $g {
                if {[overlaps $grown $member]} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                lappend joined {*}$g
            } else {
                lappend rest $g
            }
        }
        set groups [linsert $rest end $joined]
    }
    set result {}
    foreach g $groups {
        lappend result [union $g]
    }
    return [lsort -integer -index 0 $result]
}

proc arlen::layout::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
