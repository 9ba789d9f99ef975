source [file join [file dirname [file normalize [info script]]] sizer.tcl]

# the second half of the sizer: every other device, the bias core, the start-up, the noise
# remedies and the sizes file, on the currents, pair and polarity of the first half
namespace eval arlen::sizer {
    variable design_rules {
        finger 10
        core_finger 4
        grid 0.01
        core_sigmas 4
        core_lengths {1 2 3 4}
        fraction_fold 0.9
        l_fold 2
        fraction_diode 0.8
        l_diode 2
        r_mirror 16
        rb_w 0.5
        rb1_segment 10
        rb2_segment 20
        rb2_margin 0.015
        vsd3_margin 0.015
        body_n 0.15
        mb8_w 0.3
        mb8_lengths {1 10 0.25}
        high_margin 0.015
        pole_ugb 3
        gmid3_low 10
        gmid3_step 1
        id1_step 1.1
        w1_step 1.1
        remedy_passes 20
        vcm_grid 0.01
        cin_max 5e-12
        fold_pole_ugb 3
        start_up {MS1 {w 0.3 l 4} MS2 {w 4 l 1} MSC {w 4 l 4}}
        ms3_w 0.3
        ms3_segment 10
        ms3_segments 20
        vds_low 0.05
        vds_high 0.6
    }
}

namespace eval arlen::sizer {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc arlen::sizer::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc arlen::sizer::second {name} {
    variable design_rules
    dict get $design_rules $name
}

proc arlen::sizer::clip_vds {value} {
    expr {min([second vds_high], max([second vds_low], $value))}
}

proc arlen::sizer::snap {value} {
    set grid [second grid]
    expr {$grid * round($value / $grid)}
}

# a MOS device of at least one finger of at most the rule's width, each finger on the grid
proc arlen::sizer::mos {type w l role {ng {}}} {
    if {$ng eq ""} {
        set ng [expr {max(1, int(ceil($w / [second finger] - 1e-9)))}]
    } elseif {$w / $ng > [second finger]} {
        set ng [expr {$ng * int(ceil($w / $ng / [second finger] - 1e-9))}]
    }
    set finger [snap [expr {$w / $ng}]]
    if {$finger < 0.15} {
        set finger 0.15
    }
    dict create type $type w [snap [expr {$finger * $ng}]] l [snap $l] ng $ng count 1 role $role
}

proc arlen::sizer::fingers {type finger ng l role} {
    dict create type $type w [snap [expr {$finger * $ng}]] l [snap $l] ng $ng count 1 role $role
}

proc arlen::sizer::segment_length {l} {
    expr {$l / [segments $l]}
}

# VGS of a diode at its current: VDS = VGS, read at the segment length of a stack
proc arlen::sizer::diode_vgs {type corner temp l w id} {
    set density [expr {$id * $l / $w}]
    set vds 0.2
    for {set pass 0} {$pass < 4} {incr pass} {
        set point [arlen::tables::density $type $corner $temp [clip_vds $vds] [segment_length $l] $density]
        set vds [dict get $point vgs_v]
    }
    return $point
}

# current of a device held at a gate voltage, at its own drain voltage (review of the first half:
# a mirror read at the drain voltages of both sides)
proc arlen::sizer::held {type corner temp vgs vds l w} {
    set point [arlen::tables::vgs $type $corner $temp [clip_vds $vds] [segment_length $l] $vgs]
    dict set point id [expr {[dict get $point id_wl_a] * $w / $l}]
    return $point
}

# a device in weak inversion below the table's first row reads that row: gm/ID and VDSsat are
# flat there
proc arlen::sizer::weak_bias {type corner temp vds l w id} {
    lassign [bracket $type $corner $temp $vds $l] curves - below above
    set d [arlen::tables::index gmid id_wl_a]
    set top [expr {min([lindex [dict get $curves $below] end $d], [lindex [dict get $curves $above] end $d])}]

    # and a design that drives it past the table's last row, which a later check refuses, reads that row
    set density [expr {min($top, max($id * $l / $w, [bottom $type $corner $temp $vds $l]))}]
    set point [at_density $type $corner $temp $vds $l $density]
    dict set point gm [expr {[dict get $point gmid_s_per_a] * $id}]
    return $point
}

# a drawn rppd chain at a point, from the resistor table
proc arlen::sizer::resistance {device corner temp} {
    set rows [lsearch -all -inline -exact -index 0 [dict get [arlen::tables::load rppd] rows] $corner]
    set row [lsearch -inline -real -index 1 $rows $temp]
    if {$row eq ""} {
        fail "no rppd row at res $corner, $temp C"
    }
    lassign $row - - rsh heads
    chain $device $rsh $heads
}

# n segments of one length at the rule's width
proc arlen::sizer::rppd {segments length corner temp} {
    resistance [dict create segments $segments l [expr {$segments * $length}] w [second rb_w]] $corner $temp
}

# relative sigma of the core current (review finding R12): MB1's threshold moves the core by
# 1 / (n UT ln K) and the tail by gm/ID of M11 more, MB2's by 1 / (n UT ln K)
proc arlen::sizer::core_sigma {coefficients type area k n temp gmid11} {
    set vt [dict get $coefficients $type delvto]
    set s1 [expr {$vt / sqrt($area)}]
    set s2 [expr {$vt / sqrt($k * $area)}]
    set core [expr {1.0 / ($n * [thermal_voltage $temp] * log($k))}]
    expr {hypot($s1 * ($core + $gmid11), $s2 * $core)}
}

# pole of a diode-connected mirror of two equal devices, gm / (2 pi 2 cgg), from the tables
proc arlen::sizer::mirror_pole {type corner temp l w id} {
    set point [bias $type $corner $temp [vds mirror] $l $w $id]
    set cgg [expr {1e-15 * [dict get $point cgg_wl_ff_per_um2] * $w * $l}]
    expr {[dict get $point gm] / (4 * acos(-1) * $cgg)}
}

# the L8 limit (review finding R7): the longest L8 whose mirror pole at ss 85 C stays at least
# pole_ugb times the unity-gain bandwidth there, M8 sized at the rule's gm/ID at the point of
# highest R (reference, its ID8 idRef) and carrying id8 at ss 85 C
proc arlen::sizer::l8_limit {type reference idRef id8 ugb} {
    set pole {{l} {
        upvar type type reference reference idRef idRef id8 id8
        lassign $reference - mos - temp
        set segment [arlen::sizer::segment_length $l]
        set w [expr {$idRef * $l / [dict get [arlen::tables::gmid $type $mos $temp [arlen::sizer::vds mirror] $segment [arlen::sizer::rule gmid8]] id_wl_a]}]
        arlen::sizer::mirror_pole $type ss 85 $l $w $id8
    }}
    set target [expr {[second pole_ugb] * $ugb}]
    set low 0.13
    set high 100.0
    if {[apply $pole $low] < $target} {
        return $low
    }
    if {[apply $pole $high] >= $target} {
        return $high
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[apply $pole $mid] >= $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return $low
}

proc arlen::sizer::check_l8 {l8 limit} {
    if {!($l8 <= $limit)} {
        fail [format "L8 %g um of the spec is longer than its limit %.3g um, where the mirror pole falls to %g times the unity-gain bandwidth at ss 85 C (review finding R7)" \
            $l8 $limit [second pole_ugb]]
    }
}

proc arlen::sizer::check_window {window least} {
    if {!([dict get $window width] >= $least)} {
        fail [format "common-mode window %.3f to %.3f V (%.1f mV, %s to %s) is narrower than the step plus its margin, %.1f mV (review finding R2)" \
            [dict get $window low] [dict get $window high] [expr {1e3 * [dict get $window width]}] \
            [dict get $window near] [dict get $window far] [expr {1e3 * $least}]]
    }
}

# every figure of a drawn set of devices at one point; ib is the core current there, vcm the
# buffer's input. VSD3 follows from the cascode bias and sets ID3, which sets ID8 and VSG5, so the
# point is solved in passes
proc arlen::sizer::at_point {devices point ib vcm supply} {
    lassign $point - mos res temp
    set type [dict get $devices M1 type]
    set other [arlen::noise::other $type]
    foreach name {M1 M3 M5 M7 M8 M11 MB1 MB4 MB5 MB6 MB7 MB8 MS3 RB2} {
        set $name [dict get $devices $name]
    }
    set b1 [diode_vgs $type $mos $temp [dict get $MB1 l] [dict get $MB1 w] $ib]
    set b4 [diode_vgs $other $mos $temp [dict get $MB4 l] [dict get $MB4 w] $ib]
    set vgsB1 [dict get $b1 vgs_v]
    set vgsB4 [dict get $b4 vgs_v]

    # the tail at vcm less VGS1, solved with ID1
    set vtail 0.3
    for {set pass 0} {$pass < 4} {incr pass} {
        set tail [held $type $mos $temp $vgsB1 $vtail [dict get $M11 l] [dict get $M11 w]]
        set id1 [expr {[dict get $tail id] / 2.0}]
        set m1 [bias $type $mos $temp [vds m1] [dict get $M1 l] [dict get $M1 w] $id1]
        set vtail [expr {$vcm - [dict get $m1 vgs_v]}]
    }

    # cascode bias of M5 and M6: VSD3 = (VSG8 - VSG5) / n5, n5 from the peak gm/ID of M5
    set sink [held $type $mos $temp $vgsB1 0.6 [dict get $MB7 l] [dict get $MB7 w]]
    set icb [dict get $sink id]
    set mb8 [diode_vgs $other $mos $temp [dict get $MB8 l] [dict get $MB8 w] $icb]
    set n5 [expr {1.0 / ([thermal_voltage $temp] * [peak $other $mos $temp [vds cascode] [dict get $M5 l]]) + [second body_n]}]
    set vsd3 0.2
    for {set pass 0} {$pass < 6} {incr pass} {
        set m3 [held $other $mos $temp $vgsB4 $vsd3 [dict get $M3 l] [dict get $M3 w]]
        set id3 [dict get $m3 id]
        set id8 [expr {$id3 - $id1}]
        # a design that leaves M8 no current reads it at a thousandth of ID1, which every floor refuses
        if {!($id8 > 1e-3 * $id1)} {
            set id8 [expr {1e-3 * $id1}]
        }
        set m5 [weak_bias $other $mos $temp [vds cascode] [dict get $M5 l] [dict get $M5 w] $id8]
        set vsd3 [expr {max([second vds_low], ([dict get $mb8 vgs_v] - [dict get $m5 vgs_v]) / $n5)}]
    }
    set sat3 [dict get [bias $other $mos $temp [clip_vds $vsd3] [dict get $M3 l] [dict get $M3 w] $id3] vdsat_v]

    # the low-voltage mirror's bias: MB5 into MB6 over RB2, VDS8 = I RB2 + the shift of M7 over MB6
    set m8 [weak_bias $type $mos $temp [vds mirror] [dict get $M8 l] [dict get $M8 w] $id8]
    set vbn 0.4
    for {set pass 0} {$pass < 3} {incr pass} {
        set imb [dict get [held $other $mos $temp $vgsB4 [expr {$supply - $vbn}] [dict get $MB5 l] [dict get $MB5 w]] id]
        set r2 [resistance $RB2 $res $temp]
        set d6 [expr {$imb * [dict get $MB6 l] / [dict get $MB6 w]}]
        set d7 [expr {$id8 * [dict get $M7 l] / [dict get $M7 w]}]
        set mb6 [arlen::tables::density $type $mos $temp [vds cascode] [segment_length [dict get $MB6 l]] $d6]
        set vbn [expr {$imb * $r2 + [dict get $mb6 vgs_v]}]
    }
    set vds8 [expr {$imb * $r2 + [cascode_shift $type $mos $temp [vds cascode_check] [dict get $MB6 l] $d7 $d6]}]

    set ist [start_current $devices $point $ib $supply]

    set m6 [weak_bias $other $mos $temp [vds cascode] [dict get $M5 l] [dict get $M5 w] $id8]
    set m10 [weak_bias $type $mos $temp [vds cascode] [dict get $M7 l] [dict get $M7 w] $id8]
    set m11 [bias $type $mos $temp [clip_vds $vtail] [dict get $M11 l] [dict get $M11 w] [expr {2 * $id1}]]
    set near [expr {max($vds8 + [dict get $m10 vdsat_v], [dict get $m1 vgs_v] + [dict get $m11 vdsat_v])}]
    set far [expr {min($supply - $vsd3 - [dict get $m6 vdsat_v], $supply - $vsd3 + [dict get $m1 vgs_v] - [dict get $m1 vdsat_v])}]
    dict create ib $ib id1 $id1 id3 $id3 id8 $id8 icb $icb imb $imb ist $ist gm1 [dict get $m1 gm] \
        gmid1 [dict get $m1 gmid_s_per_a] vgs1 [dict get $m1 vgs_v] vtail $vtail vsd3 $vsd3 vsdsat3 $sat3 \
        vds8 $vds8 r2 $r2 vdsat8 [dict get $m8 vdsat_v] vgs8 [dict get $m8 vgs_v] gm8 [dict get $m8 gm] \
        cgg8 [expr {1e-15 * [dict get $m8 cgg_wl_ff_per_um2] * [dict get $M8 w] * [dict get $M8 l]}] \
        near $near far $far out_low [expr {$vds8 + [dict get $m10 vdsat_v]}] \
        out_high [expr {$supply - $vsd3 - [dict get $m6 vdsat_v]}] gmid11 [dict get $m11 gmid_s_per_a] \
        supply_current [expr {2 * $id3 + 2 * $ib + $icb + $imb + $ist}]
}

# the core current of a drawn core at every point: Ib = ln K / (R gm/ID of MB2), MB2 at its own
# density, R from its segments at the point
proc arlen::sizer::core_currents {devices} {
    set type [dict get $devices MB2 type]
    set k [wl_ratio [dict get $devices MB2] [dict get $devices MB1]]
    set rb1 [dict get $devices RB1]
    set result {}
    foreach point [points] {
        lassign $point - mos res temp
        set r [resistance $rb1 $res $temp]
        set ib 2e-7
        set wl2 [expr {double([dict get $devices MB2 w]) / [dict get $devices MB2 l]}]
        for {set pass 0} {$pass < 5} {incr pass} {
            set g [dict get [at_density $type $mos $temp [vds core] [dict get $devices MB2 l] [expr {$ib / $wl2}]] gmid_s_per_a]
            set ib [expr {log($k) / ($r * $g)}]
        }
        dict set result $point $ib
    }
    return $result
}

# all 15 points of a drawn set of devices, with the window and vcm at its centre
proc arlen::sizer::predict {devices spec f {vcm {}}} {
    set supply [dict get $spec supply]
    set core [core_currents $devices]
    if {$vcm eq ""} {
        set vcm [expr {$supply / 2.0}]
        set passes 3
    } else {
        set passes 1
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set figures {}
        foreach point [points] {
            dict set figures $point [at_point $devices $point [dict get $core $point] $vcm $supply]
        }
        set window [predicted_window $figures [dict get $devices M1 type] $supply]
        if {$passes > 1} {
            set grid [second vcm_grid]
            set vcm [expr {$grid * round([dict get $window vcm] / $grid)}]
        }
    }
    set noise {}
    set noise10 {}
    foreach point [points] {
        lassign $point - mos - temp
        set at [dict get $figures $point]
        set built {}
        foreach name {m1 m3 m8} key {M1 M3 M8} current {id1 id3 id8} vd {m1 mirror mirror} {
            set device [dict get $devices $key]
            dict set built $name [dict create type [dict get $device type] l [dict get $device l] w [dict get $device w] \
                id [dict get $at $current] vds [vds $vd]]
        }
        dict set noise $point [arlen::noise::design_noise $mos $temp $f $built]
        dict set noise10 $point [dict get [arlen::noise::design_noise $mos $temp 10 $built] v2]
    }
    set worst [extreme [dict map {point value} $noise {dict get $value v2}] greatest]
    dict create figures $figures window $window vcm $vcm noise $noise worst_noise $worst \
        worst_noise_10 [extreme $noise10 greatest] \
        total [extreme [dict map {point at} $figures {dict get $at supply_current}] greatest] \
        least_gm1 [extreme [dict map {point at} $figures {dict get $at gm1}] least]
}

proc arlen::sizer::predicted_window {figures type supply} {
    window_of [dict map {point at} $figures {dict get $at near}] [dict map {point at} $figures {dict get $at far}] $type $supply
}

# the whole amplifier on the first half's result; returns the devices and their predictions
proc arlen::sizer::design {result} {
    set spec [dict get $result spec]
    set v [dict get $result chosen]
    set type [dict get $v type]
    set other [arlen::noise::other $type]
    set f [dict get $spec noise_frequency]
    set supply [dict get $spec supply]
    set coefficients [dict get $v coefficients]
    set reference [dict get $v reference]
    lassign $reference - refMos - refTemp
    set ib [dict get $v ib]
    set k [rule k]
    set pi [expr {acos(-1)}]
    set load [expr {1e-12 * ([dict get $spec load_cap] + [dict get $spec output_cap])}]

    # L8 against its limit, M8 at the rule's gm/ID at ss 85 C with the first half's ID8 there
    set ss85 [lsearch -inline -exact [points] {ss ss wcs 85}]
    set ugb85 [expr {[dict get [bias $type ss 85 [vds m1] [dict get $v l1] [dict get $v w1] [dict get $v devices m1 currents $ss85]] gm] / (2 * $pi * $load)}]
    set l8limit [l8_limit $type $reference [dict get $v devices m8 currents $reference] [dict get $v devices m8 currents $ss85] $ugb85]
    set l8 [dict get $spec l8]
    check_l8 $l8 $l8limit

    # core unit (R12): the unit of the first half's W/L, stacked in lengths of l_unit until
    # core_sigmas sigma of the core current fit within the margin of gm1 at every point
    set unit [dict get [at_gmid $type $refMos $refTemp [vds mirror] [rule l_unit] [rule gmid_unit]] id_wl_a]
    set wl [expr {$ib / $unit}]
    foreach multiple [second core_lengths] {
        set lu [expr {$multiple * [rule l_unit]}]
        set wu [expr {$wl * $lu}]
        set worstSigma {}
        foreach point [points] {
            lassign $point - mos - temp
            set n [expr {1.0 / ([thermal_voltage $temp] * [peak $type $mos $temp [vds core] [rule l_unit]])}]
            set g11 [dict get [at_density $type $mos $temp [vds mirror] [rule l_unit] $unit] gmid_s_per_a]
            set sigma [core_sigma $coefficients $type [expr {$wu * $lu}] $k $n $temp $g11]
            if {$worstSigma eq "" || $sigma > [lindex $worstSigma 1]} {
                set worstSigma [list $point $sigma]
            }
        }
        if {[second core_sigmas] * [lindex $worstSigma 1] <= [dict get $spec ugb_margin]} break
    }
    if {[second core_sigmas] * [lindex $worstSigma 1] > [dict get $spec ugb_margin]} {
        fail [format "no core unit up to %g um long holds %g sigma of the core current (%.3g %% at %s) within the gm1 margin of %g %%" \
            $lu [second core_sigmas] [expr {100 * [lindex $worstSigma 1]}] [label [lindex $worstSigma 0]] [expr {100 * [dict get $spec ugb_margin]}]]
    }
    # every device of one mirror in fingers of one width: the kit's model carries a different
    # current per W/L in a finger of another width (an 8.97 um finger of MB1 against 3.97 um ones of
    # M11 gave ID1 at 0.70 of the ratio of W/L in a probe of make points)
    set ngUnit [expr {max(1, int(round($wu / [second core_finger])))}]
    set finger [snap [expr {$wu / $ngUnit}]]
    set wu [expr {$finger * $ngUnit}]

    # core resistor from the first half's R at the point of highest R, in segments of rb1_segment
    lassign $reference - - refRes
    set segment [rppd 1 [second rb1_segment] $refRes $refTemp]
    set rb1Segments [expr {max(1, int(round([dict get $v r_reference] / $segment)))}]

    set units [expr {2 * [dict get $v n1]}]
    set devices [dict create \
        M1 [mos $type [dict get $v w1] [dict get $v l1] {input pair A}] \
        M2 [mos $type [dict get $v w1] [dict get $v l1] {input pair B}] \
        MB1 [mos $type $wu $lu "beta multiplier, unit device" $ngUnit] \
        MB2 [mos $type [expr {$k * $wu}] $lu "beta multiplier, K = $k units" [expr {$k * $ngUnit}]] \
        RB1 [dict create type rppd w [second rb_w] l [expr {$rb1Segments * [second rb1_segment]}] segments $rb1Segments \
            role "beta multiplier resistor, $rb1Segments segments of [second rb1_segment] um"]]

    # tail at l_unit, its first width from the first half's units, M3 in units of MB4
    set l3 [dict get $spec l3]
    set unit3 [dict get $v devices m3 w]
    set n3 [dict get $v n3]
    set w4 [expr {$unit3 / $n3}]
    set w11 [expr {[dict get $v devices m11 w]}]
    dict set devices M11 [fingers $type $finger [expr {max(1, int(ceil($w11 / $finger - 1e-9)))}] [rule l_unit] "tail source"]
    dict set devices MB4 [mos $other $w4 $l3 "beta multiplier diode, unit of M3 and M4" 1]
    dict set devices MB3 [mos $other $w4 $l3 "beta multiplier mirror" 1]
    set devices [folding $devices $n3]
    dict set devices MB5 [dict replace [dict get $devices MB4] role "cascode bias source of the mirror, one unit of MB4"]

    # first guesses of the rest, set again below from the predicted ID8
    dict set devices M8 [mos $type [dict get $v devices m8 w] $l8 "mirror, diode side, gate on x1"]
    dict set devices M9 [dict get $devices M8]
    foreach {name role} {M5 "folding cascode" M7 "mirror cascode, diode side" MB6 "cascode bias diode of the mirror"} {
        dict set devices $name [mos [expr {$name eq "M5" ? $other : $type}] 4 1 $role]
    }
    # the sink of the cascode bias: fingers of the unit at the tail's length, like M11, each
    # carrying about the unit's current over ngUnit
    set ng7 [expr {max(1, int(round([rule cascode_bias] * $ngUnit * [rule l_unit] / $lu)))}]
    dict set devices MB7 [fingers $type $finger $ng7 [rule l_unit] "cascode bias sink, $ng7 of the unit's fingers at the tail's length"]
    dict set devices MB8 [mos $other [second mb8_w] 5 "cascode bias diode"]
    dict set devices RB2 [dict create type rppd w [second rb_w] l [second rb2_segment] segments 1 role "cascode bias resistor of the mirror"]
    dict set devices MS3 [mos $other [second ms3_w] [expr {10 * [second ms3_segment]}] "start-up pull-up on vbi"]

    # passes: the tail trimmed so that the least gm1 of the 15 points meets the target, ID3 raised
    # over the ID8 floor, then the devices that follow ID8
    set vcm [expr {$supply / 2.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set core [core_currents $devices]
        for {set trim 0} {$trim < 4} {incr trim} {
            set gms {}
            foreach point [points] {
                dict set gms $point [dict get [at_point $devices $point [dict get $core $point] $vcm $supply] gm1]
            }
            lassign [extreme $gms least] leastPoint leastGm
            set scale [expr {[dict get $v gm1] / $leastGm}]
            set ng11 [expr {max(1, int(ceil([dict get $devices M11 w] * $scale / $finger - 1e-9)))}]
            dict set devices M11 [fingers $type $finger $ng11 [rule l_unit] \
                "tail source, $ng11 fingers of the unit's, [format %.2f [expr {$ng11 * $finger / [rule l_unit] / $wl}]] times its W/L"]
        }
        # ID3 in whole units of MB4 for ID8/ID1 of the first half's rule at the point of highest R
        set at [at_point $devices $reference [dict get $core $reference] $vcm $supply]
        set perUnit [expr {[dict get $at id3] / $n3}]
        set n3 [expr {max(1, int(round([dict get $at id1] * (1 + [rule id81]) / $perUnit)))}]
        set devices [folding $devices $n3]
        lassign [over_floor $devices $n3 $spec $v $vcm $l8] devices n3
        set predicted [predict $devices $spec $f]
        set vcm [dict get $predicted vcm]
    }
    lassign [over_floor $devices $n3 $spec $v $vcm $l8] devices n3
    set predicted [predict $devices $spec $f]
    check_window [dict get $predicted window] [expr {[dict get $spec step] + [dict get $spec window_margin]}]
    design_budget $spec $predicted

    set state [dict create devices $devices n3 $n3 vcm [dict get $predicted vcm]]
    lassign [remedies $state $spec $v] state steps
    set devices [dict get $state devices]

    # after a kept remedy the devices that follow ID8 and vcm are set again
    set n3 [dict get $state n3]
    set predicted [predict $devices $spec $f]
    dict create devices $devices predicted $predicted steps $steps l8_limit $l8limit ugb_ss85 $ugb85 \
        core_sigma $worstSigma rb1_segments $rb1Segments unit_wl $wl n3 $n3 \
        vcm [dict get $predicted vcm]
}

# the devices that follow ID8 set for the ID8 at the point of highest R, then ID3 raised a unit of MB4
# at a time, and those devices set again, until ID8 clears its floor at every point
proc arlen::sizer::over_floor {devices n3 spec v vcm l8} {
    set reference [dict get $v reference]
    set supply [dict get $spec supply]
    set followed 0
    while 1 {
        set short [floor_short $devices $spec $v $vcm]
        if {$short eq ""} {
            if {$followed} {
                return [list $devices $n3]
            }
            set core [core_currents $devices]
            set devices [follow $devices $spec $v $vcm [dict get [at_point $devices $reference [dict get $core $reference] $vcm $supply] id8] $l8]
            set followed 1
            continue
        }
        set followed 0
        incr n3
        if {$n3 > 4 * [dict get $v n1]} {
            fail "no ID3 up to [expr {4 * [dict get $v n1]}] units lifts ID8 over its floor at [label $short]"
        }
        set devices [folding $devices $n3]
    }
}

# the first point where ID8 is under its floor, or nothing
proc arlen::sizer::floor_short {devices spec v vcm} {
    set core [core_currents $devices]
    foreach point [points] {
        set at [at_point $devices $point [dict get $core $point] $vcm [dict get $spec supply]]
        if {[dict get $at id8] < [floor_at [dict get $v coefficients] $devices $point $at [dict get $spec id8_keep]]} {
            return $point
        }
    }
    return {}
}

# the devices that follow ID8 at the reference: M8 at the rule's gm/ID, the cascodes in weak
# inversion, MB6 and M7 at the rule's density ratio, RB2 for VDS8 over VDSsat8, MB8 for the upper
# output edge with VSD3 over VDSsat3, MS3 under the start-up allowance
proc arlen::sizer::follow {devices spec v vcm id8 l8} {
    set type [dict get $devices M1 type]
    set other [arlen::noise::other $type]
    set supply [dict get $spec supply]
    lassign [dict get $v reference] - refMos - refTemp
    set tt [lsearch -inline -exact [points] {tt tt typ 27}]

    set d8 [dict get [at_gmid $type $refMos $refTemp [vds mirror] [segment_length $l8] [rule gmid8]] id_wl_a]
    dict set devices M8 [mos $type [expr {$id8 * $l8 / $d8}] $l8 "mirror, diode side, gate on x1"]
    dict set devices M9 [dict replace [dict get $devices M8] role "mirror, output side, gate on x1"]

    set l5 [second l_fold]
    set d5 [dict get [at_gmid $other $refMos $refTemp [vds cascode] $l5 [expr {[second fraction_fold] * [peak $other $refMos $refTemp [vds cascode] $l5]}]] id_wl_a]
    dict set devices M5 [mos $other [expr {$id8 * $l5 / $d5}] $l5 "folding cascode, [second fraction_fold] of the peak gm/ID"]
    dict set devices M6 [dict get $devices M5]

    # MB6 at fraction_diode of its peak with the unit current of MB5; M7 and M10 at 1/r_mirror of
    # its density at tt 27 C
    set core [core_currents $devices]
    set at [at_point $devices $tt [dict get $core $tt] $vcm $supply]
    set l6 [second l_diode]
    set d6 [dict get [at_gmid $type tt 27 [vds cascode] $l6 [expr {[second fraction_diode] * [peak $type tt 27 [vds cascode] $l6]}]] id_wl_a]
    dict set devices MB6 [mos $type [expr {[dict get $at imb] * $l6 / $d6}] $l6 \
        "cascode bias diode of the mirror, [second r_mirror] times the current density of M7 at tt 27 C"]
    set l7 [rule l_cascode]
    set w7 [expr {[second r_mirror] * [dict get $at id8] * $l7 / $d6}]
    dict set devices M7 [mos $type $w7 $l7 "mirror cascode, diode side, gate on vbn"]
    dict set devices M10 [dict replace [dict get $devices M7] role "mirror cascode, output side, gate on vbn"]

    # RB2: the fewest segments that hold VDS8 at least rb2_margin over VDSsat8 at every point,
    # from the resistance each point asks, then checked
    set segments 1
    foreach point [points] {
        lassign $point - mos res temp
        set at [at_point $devices $point [dict get $core $point] $vcm $supply]
        set shift [expr {[dict get $at vds8] - [dict get $at imb] * [dict get $at r2]}]
        set r [expr {([dict get $at vdsat8] + [second rb2_margin] - $shift) / [dict get $at imb]}]
        set n [expr {int(ceil($r / [rppd 1 [second rb2_segment] $res $temp] - 1e-9))}]
        set segments [expr {max($segments, $n)}]
    }
    while 1 {
        dict set devices RB2 [dict create type rppd w [second rb_w] l [expr {$segments * [second rb2_segment]}] segments $segments \
            role "cascode bias resistor of the mirror, $segments segments of [second rb2_segment] um, VDS8 = I RB2 + the shift of M7 over MB6"]
        set least [least_vds8 $devices $core $vcm $supply]
        if {[lindex $least 1] >= [second rb2_margin]} break
        incr segments
        if {$segments > 200} {
            fail "no RB2 up to 200 segments holds VDS8 [second rb2_margin] V over VDSsat8 ([format %.1f [expr {1e3 * [lindex $least 1]}]] mV at [label [lindex $least 0]])"
        }
    }

    # MB8: the cascode bias trades the upper output edge, lowest at 85 C, against VSD3 over VDSsat3,
    # least at -20 C, where the bandwidth falls as M3 leaves saturation; the longest MB8 whose
    # predicted upper edge holds output_high with high_margin, which must leave VSD3 at least
    # vsd3_margin over VDSsat3 at every point
    # the edge falls as MB8 lengthens, so the search walks the grid from MB8's present length
    set lengths [mb8_lengths]
    set holds {{devices l} {
        upvar other other core core vcm vcm supply supply spec spec high high
        dict set devices MB8 [arlen::sizer::mos $other [arlen::sizer::second mb8_w] $l "cascode bias diode"]
        set high [arlen::sizer::extreme [arlen::sizer::each_point $devices $core $vcm $supply {dict get $at out_high}] least]
        expr {[lindex $high 1] >= [dict get $spec output_high] + [arlen::sizer::second high_margin]}
    }}
    set i 0
    foreach l $lengths {
        if {$l > [dict get $devices MB8 l] + 1e-9} break
        set i [lsearch -exact $lengths $l]
    }
    set chosen {}
    if {[apply $holds $devices [lindex $lengths $i]]} {
        set chosen [lindex $lengths $i]
        while {$i + 1 < [llength $lengths] && [apply $holds $devices [lindex $lengths $i+1]]} {
            incr i
            set chosen [lindex $lengths $i]
        }
    } else {
        while {$i > 0} {
            incr i -1
            if {[apply $holds $devices [lindex $lengths $i]]} {
                set chosen [lindex $lengths $i]
                break
            }
        }
    }
    if {$chosen eq ""} {
        fail [format "no MB8 of at least %g um holds the upper output edge %.3f V (%s) at %g V plus %g V" [lindex [mb8_lengths] 0] \
            [lindex $high 1] [label [lindex $high 0]] [dict get $spec output_high] [second high_margin]]
    }
    dict set devices MB8 [mos $other [second mb8_w] $chosen "cascode bias diode, VSD3 = (VSG(MB8) - VSG5) / n"]
    set least [least_vsd3 $devices $core $vcm $supply]
    if {[lindex $least 1] < [second vsd3_margin]} {
        fail [format "MB8 of %g um, the longest that holds the upper output edge, leaves VSD3 %.1f mV over VDSsat3 at %s, under %g mV" \
            $chosen [expr {1e3 * [lindex $least 1]}] [label [lindex $least 0]] [expr {1e3 * [second vsd3_margin]}]]
    }

    # MS3: the fewest segments whose pull-up stays under the start-up allowance at every point
    set allowance [expr {1e-6 * [dict get $spec start_up_branch]}]
    for {set count 1} {$count <= [second ms3_segments]} {incr count} {
        dict set devices MS3 [mos $other [second ms3_w] [expr {$count * [second ms3_segment]}] \
            "start-up pull-up on vbi, $count segments of [second ms3_segment] um under the start-up allowance"]
        set starts {}
        foreach point [points] {
            dict set starts $point [start_current $devices $point [dict get $core $point] $supply]
        }
        set greatest [extreme $starts greatest]
        if {[lindex $greatest 1] <= $allowance} break
    }
    if {[lindex $greatest 1] > $allowance} {
        fail [format "no MS3 of up to %d segments keeps the start-up pull-up (%.4g uA at %s) under %g uA" \
            [second ms3_segments] [expr {1e6 * [lindex $greatest 1]}] [label [lindex $greatest 0]] [dict get $spec start_up_branch]]
    }
    dict for {name size} [second start_up] {
        set role [dict get {MS1 {start-up injector, the least finger, long for little off-state leakage into vbo}
            MS2 {start-up release, holds ns low against MS3} MSC {start-up coupling capacitor}} $name]
        dict set devices $name [mos [expr {$name eq "MS1" || $name eq "MS2" ? $type : $other}] [dict get $size w] [dict get $size l] $role]
    }
    return $devices
}

# the lengths of MB8 tried, from the rule's first to last in its steps
proc arlen::sizer::mb8_lengths {} {
    lassign [second mb8_lengths] first last step
    set result {}
    for {set i 0} {$first + $i * $step <= $last + 1e-9} {incr i} {
        lappend result [expr {$first + $i * $step}]
    }
    return $result
}

# M3 and M4 of n3 units of MB4, finger for finger
proc arlen::sizer::folding {devices n3} {
    set unit [dict get $devices MB4]
    dict set devices M3 [mos [dict get $unit type] [expr {$n3 * [dict get $unit w]}] [dict get $unit l] \
        "folding source, $n3 units of MB4" [expr {$n3 * [dict get $unit ng]}]]
    dict set devices M4 [dict get $devices M3]
    return $devices
}

proc arlen::sizer::each_point {devices core vcm supply script} {
    set result {}
    foreach point [points] {
        set at [at_point $devices $point [dict get $core $point] $vcm $supply]
        dict set result $point [apply [list at $script] $at]
    }
    return $result
}

proc arlen::sizer::least_vds8 {devices core vcm supply} {
    extreme [each_point $devices $core $vcm $supply {expr {[dict get $at vds8] - [dict get $at vdsat8]}}] least
}

proc arlen::sizer::least_vsd3 {devices core vcm supply} {
    extreme [each_point $devices $core $vcm $supply {expr {[dict get $at vsd3] - [dict get $at vsdsat3]}}] least
}

# the start-up pull-up: MS3 with VDD less vbi on its gate
proc arlen::sizer::start_current {devices point ib supply} {
    lassign $point - mos - temp
    set type [dict get $devices MB1 type]
    set vgs [dict get [diode_vgs $type $mos $temp [dict get $devices MB1 l] [dict get $devices MB1 w] $ib] vgs_v]
    set ms3 [dict get $devices MS3]
    dict get [held [dict get $ms3 type] $mos $temp [expr {$supply - $vgs}] 0.6 [dict get $ms3 l] [dict get $ms3 w]] id
}

# the ID8 floor of a drawn design at one point: M3 against MB4 and M11 against MB1
proc arlen::sizer::floor_at {coefficients devices point at keep} {
    lassign $point - mos - temp
    set built {}
    foreach name {m3 m11} key {M3 M11} reference {MB4 MB1} current {id3 id1} factor {1 2} {
        set device [dict get $devices $key]
        dict set built $name [dict create type [dict get $device type] w [dict get $device w] l [dict get $device l] \
            reference [expr {[dict get $devices $reference w] * [dict get $devices $reference l]}] \
            currents [dict create $point [expr {$factor * [dict get $at $current]}]]]
    }
    dict get [id8_floor $coefficients $built $point $keep] floor
}

proc arlen::sizer::design_budget {spec predicted} {
    lassign [dict get $predicted total] point total
    set limit [expr {1e-6 * [dict get $spec current_budget] / (1 + [dict get $spec budget_margin])}]
    if {$total > $limit} {
        set at [dict get $predicted figures $point]
        fail [format "supply current %.4g uA at %s is over the budget of %g uA less its margin (%.4g uA): folding %.4g uA, core %.4g uA, cascode bias %.4g uA, mirror bias %.4g uA, start-up %.4g uA" \
            [expr {1e6 * $total}] [label $point] [dict get $spec current_budget] [expr {1e6 * $limit}] \
            [expr {2e6 * [dict get $at id3]}] [expr {2e6 * [dict get $at ib]}] [expr {1e6 * [dict get $at icb]}] \
            [expr {1e6 * [dict get $at imb]}] [expr {1e6 * [dict get $at ist]}]]
    }
}

# the noise remedies (review case C2), while the worst predicted noise misses the spec: where the
# thermal part dominates at the worst point, gm3 falls (M3 and M4 of more units at a lower gm/ID,
# within the window) or ID1 rises (within the budget); only then ID8 falls (not below its floor)
# or W1 grows (within the folding-node pole and the input capacitance). A step is kept only if the
# predicted worst-point noise falls
proc arlen::sizer::remedies {state spec v {order {}}} {
    set limit [expr {1e-18 * [dict get $spec input_noise] ** 2}]
    set steps {}
    set f [dict get $spec noise_frequency]
    for {set pass 0} {$pass < [second remedy_passes]} {incr pass} {
        set predicted [predict [dict get $state devices] $spec $f [dict get $state vcm]]
        lassign [dict get $predicted worst_noise] worstPoint worst
        if {$worst <= $limit} break
        set terms [dict get $predicted noise $worstPoint terms]
        set thermal 0.0
        set flicker 0.0
        dict for {name term} $terms {
            set thermal [expr {$thermal + [dict get $term thermal]}]
            set flicker [expr {$flicker + [dict get $term flicker]}]
        }
        set names [expr {$order ne "" ? $order : $thermal > $flicker ? {gm3 id1 id8 w1} : {id8 w1}}]
        set kept 0
        foreach name $names {
            # a step that a rule refuses is not kept, with the rule's words; any other error stops
            if {[refused {remedy_$name $state $spec $v} candidate]} {
                lappend steps [dict create step $name kept 0 reason $candidate worst $worst]
                continue
            }
            # the candidate with the devices that follow ID8 set again and ID8 over its floor
            if {[refused {
                lassign [over_floor [dict get $candidate devices] [dict get $candidate n3] $spec $v [dict get $state vcm] [dict get $spec l8]] devices n3
                dict set candidate devices $devices
                dict set candidate n3 $n3
                predict $devices $spec $f [dict get $state vcm]
            } next]} {
                lappend steps [dict create step $name kept 0 reason $next worst $worst]
                continue
            }
            set after [lindex [dict get $next worst_noise] 1]
            if {[refused {
                check_window [dict get $next window] [expr {[dict get $spec step] + [dict get $spec window_margin]}]
                design_budget $spec $next
            } reason]} {
                lappend steps [dict create step $name kept 0 reason $reason worst $worst after $after]
                continue
            }
            if {$after < $worst} {
                lappend steps [dict create step $name kept 1 worst $worst after $after]
                set state $candidate
                set kept 1
                break
            }
            lappend steps [dict create step $name kept 0 reason "the worst-point noise does not fall" worst $worst after $after]
        }
        if {!$kept} break
    }
    list $state $steps
}

# 1 where the script stops on a refusal of the project's own (errorcode ARLEN), its message in
# the named variable; 0 where it runs through; any other error goes on up
proc arlen::sizer::refused {script name} {
    upvar $name result
    if {[catch {uplevel 1 $script} result options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ARLEN"} {
            return -options $options $result
        }
        return 1
    }
    return 0
}

# gm3 falls: M3 and M4 keep their current and lengthen their units' density by one step of gm/ID
proc arlen::sizer::remedy_gm3 {state spec v} {
    set devices [dict get $state devices]
    set other [dict get $devices M3 type]
    lassign [dict get $v reference] - mos - temp
    set l3 [dict get $devices M3 l]
    set current [dict get $v ib]
    set density [expr {$current * $l3 / [dict get $devices MB4 w]}]
    set gmid [dict get [at_density $other $mos $temp [vds mirror] $l3 $density] gmid_s_per_a]
    set lower [expr {$gmid - [second gmid3_step]}]
    if {$lower < [second gmid3_low]} {
        fail [format "gm/ID of M3 would fall to %.3g S/A, below %g S/A" $lower [second gmid3_low]]
    }
    set w4 [expr {$current * $l3 / [dict get [at_gmid $other $mos $temp [vds mirror] $l3 $lower] id_wl_a]}]
    set n3 [dict get $state n3]
    foreach name {MB4 MB3 MB5} {
        dict set devices $name [mos $other $w4 $l3 [dict get $devices $name role] 1]
    }
    set devices [folding $devices $n3]
    dict set state devices $devices
    return $state
}

# ID1 rises: the tail widens by id1_step
proc arlen::sizer::remedy_id1 {state spec v} {
    set devices [dict get $state devices]
    set m11 [dict get $devices M11]
    set finger [expr {[dict get $m11 w] / [dict get $m11 ng]}]
    set ng [expr {int(ceil([dict get $m11 ng] * [second id1_step] - 1e-9))}]
    dict set devices M11 [fingers [dict get $m11 type] $finger $ng [dict get $m11 l] "tail source, $ng fingers of the unit's"]
    dict set state devices $devices
    return $state
}

# ID8 falls: one unit less in M3 and M4, not below the floor
proc arlen::sizer::remedy_id8 {state spec v} {
    set devices [dict get $state devices]
    set n3 [expr {[dict get $state n3] - 1}]
    set devices [folding $devices $n3]
    set short [floor_short $devices $spec $v [dict get $state vcm]]
    if {$short ne ""} {
        fail "ID8 would fall under its floor at [label $short]"
    }
    dict set state devices $devices
    dict set state n3 $n3
    return $state
}

# W1 grows by w1_step, while the pair's gate capacitance stays under cin_max and the folding-node
# pole gm5 / (2 pi C) at least fold_pole_ugb times the unity-gain bandwidth
proc arlen::sizer::remedy_w1 {state spec v} {
    set devices [dict get $state devices]
    set m1 [dict get $devices M1]
    set w [expr {[dict get $m1 w] * [second w1_step]}]
    set type [dict get $m1 type]
    set point [lsearch -inline -exact [points] {ss ss wcs 85}]
    set id1 [dict get $v devices m1 currents $point]
    set at [bias $type ss 85 [vds m1] [dict get $m1 l] $w $id1]
    set cin [expr {1e-15 * [dict get $at cgg_wl_ff_per_um2] * $w * [dict get $m1 l]}]
    if {$cin > [second cin_max]} {
        fail [format "the pair's gate capacitance would reach %.3g pF, over %g pF" [expr {1e12 * $cin}] [expr {1e12 * [second cin_max]}]]
    }
    set m5 [dict get $devices M5]
    set id8 [dict get $v devices m8 currents $point]
    set g5 [dict get [bias [dict get $m5 type] ss 85 [vds cascode] [dict get $m5 l] [dict get $m5 w] $id8] gm]
    set pi [expr {acos(-1)}]
    set load [expr {1e-12 * ([dict get $spec load_cap] + [dict get $spec output_cap])}]
    set pole [expr {$g5 / (2 * $pi * $cin / 2)}]
    set ugb [expr {[dict get $at gm] / (2 * $pi * $load)}]
    if {$pole < [second fold_pole_ugb] * $ugb} {
        fail [format "the folding-node pole would fall to %.3g MHz, under %g times the unity-gain bandwidth" [expr {1e-6 * $pole}] [second fold_pole_ugb]]
    }
    foreach name {M1 M2} {
        dict set devices $name [mos $type $w [dict get $m1 l] [dict get $devices $name role]]
    }
    dict set state devices $devices
    return $state
}

# the sizes file: its first line names the generator and the spec; every writer reads it
proc arlen::sizer::sizes_text {result sized command} {
    set spec [dict get $result spec]
    set v [dict get $result chosen]
    set predicted [dict get $sized predicted]
    set path [relative [dict get $spec path]]
    set lines [list "# generated by $command (lib/arlen/sizer.tcl, lib/arlen/sizer_design.tcl) from $path on the tables in char/sg13g2; do not edit" \
        "cell fc_ota" \
        "origin {bin/arlen size $path}" \
        "polarity [string index [dict get $v type] 0]" \
        "vdd [g [dict get $spec supply] 6]" \
        "mirror low_voltage" \
        "vcm [format %.2f [dict get $sized vcm]]" \
        "cl_pf [g [dict get $spec load_cap] 6]" \
        "devices \{"]
    set order {M1 M2 M11 M3 M4 M5 M6 M7 M10 M8 M9 MB1 MB2 RB1 MB3 MB4 MB7 MB8 MB5 MB6 RB2 MS1 MS2 MS3 MSC}
    set devices [dict get $sized devices]
    if {[lsort $order] ne [lsort [dict keys $devices]]} {
        fail "the sized devices [lsort [dict keys $devices]] are not those of fc_ota"
    }
    foreach name $order {
        set device [dict get $devices $name]
        if {[dict get $device type] eq "rppd"} {
            set keys {type w l segments}
        } else {
            set keys {type w l ng count}
        }
        set fields {}
        foreach key $keys {
            set value [dict get $device $key]
            lappend fields $key [expr {[string is double -strict $value] && $key in {w l} ? [g $value 6] : $value}]
        }
        lappend fields role [dict get $device role]
        lappend lines "    [format %-4s $name]\{$fields\}"
    }
    lappend lines "\}"
    set tt [lsearch -inline -exact [points] {tt tt typ 27}]
    set branches {core_unit {devices {MB1 MB3} key ib} core_k {devices {MB2 MB4 RB1} key ib}
        cascode_bias {devices {MB7 MB8} key icb} mirror_bias {devices {MB5 MB6 RB2} key imb}
        start_up {devices {MS1 MS2 MS3 MSC} key ist}}
    lappend lines "branches \{"
    dict for {name branch} $branches {
        set key [dict get $branch key]
        lassign [extreme [dict map {point at} [dict get $predicted figures] {dict get $at $key}] greatest] worst value
        lappend lines "    [format %-12s $name] {devices {[dict get $branch devices]} tt_ua [format %.3f [expr {1e6 * [dict get $predicted figures $tt $key]}]] worst_ua [format %.3f [expr {1e6 * $value}]] worst {[lindex $worst 0] [lindex $worst 3]} run {$command}}"
    }
    lappend lines "\}"
    lassign [dict get $predicted least_gm1] gmPoint gm
    lassign [dict get $predicted total] totalPoint total
    lassign [dict get $predicted worst_noise] noisePoint noise
    set window [dict get $predicted window]
    lappend lines "figures \{" \
        "    gm1_least_us       {value [format %.1f [expr {1e6 * $gm}]] point {[lindex $gmPoint 0] [lindex $gmPoint 3]} run {$command}}" \
        "    idd_greatest_ua    {value [format %.2f [expr {1e6 * $total}]] point {[lindex $totalPoint 0] [lindex $totalPoint 3]} run {$command}}" \
        "    noise_worst_nv     {value [format %.1f [expr {1e9 * sqrt($noise)}]] point {[lindex $noisePoint 0] [lindex $noisePoint 3]} run {$command}}" \
        "    window_v           {value {[format %.3f [dict get $window low]] [format %.3f [dict get $window high]]} point {vcm [format %.2f [dict get $sized vcm]]} run {$command}}" \
        "\}"
    return "[join $lines \n]\n"
}
