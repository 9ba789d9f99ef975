source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval arlen::sizer {
    namespace path ::arlen

    # the locked corners: mos and resistor corner of each
    variable corners {tt {tt typ} ss {ss wcs} ff {ff bcs} ss_rlow {ss bcs} ff_rhigh {ff wcs}}
    variable temperatures {-20 27 85}

    # rules of the first half, each held at the point of highest R
    variable rules {
        fraction1 0.85
        gmid_unit 20
        l_unit 8
        gmid3 14
        gmid8 16
        gmid_cascode 20
        l_cascode 1
        k 4
        units_step 2
        id81 0.25
        sigmas 3
        cascode_bias 1
        mirror_bias 1
        vds8_margin 0.025
        vds {m1 0.4 mirror 0.2 core 0.4 cascode 0.2 cascode_check 0.1}
        start_l1 2
    }

    # passes of the L1 and current loop, and the relative change of L1 that ends it
    variable passes 10
    variable settle 1e-3

    variable mismatch {ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib}
}

proc arlen::sizer::fail {message} {
    return -code error -errorcode {ARLEN SIZER} "sizer: $message"
}

proc arlen::sizer::thermal_voltage {temp} {
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}
}

# W/L of a device
proc arlen::sizer::wl {device} {
    expr {double([dict get $device w]) / [dict get $device l]}
}

# resistance of an rppd chain of equal segments at one sheet resistance and head resistance
proc arlen::sizer::chain {device rsh heads} {
    set segments [dict get $device segments]
    expr {$segments * (double([dict get $device l]) / $segments / [dict get $device w] * $rsh + $heads)}
}

proc arlen::sizer::rule {name} {
    variable rules
    dict get $rules $name
}

proc arlen::sizer::vds {name} {
    dict get [rule vds] $name
}

# the 15 points: corner, mos corner, resistor corner, temperature
proc arlen::sizer::points {} {
    variable corners
    variable temperatures
    set result {}
    dict for {name pair} $corners {
        foreach temp $temperatures {
            lappend result [list $name {*}$pair $temp]
        }
    }
    return $result
}

proc arlen::sizer::label {point} {
    lassign $point name - - temp
    return "$name $temp C"
}

# sheet resistance of the resistor table at every (corner, temperature)
proc arlen::sizer::resistor {path} {
    set table [arlen::tables::read $path rppd]
    set result {}
    foreach row [dict get $table rows] {
        lassign $row corner temp rsh
        if {!($rsh > 0)} {
            fail "$path: sheet resistance $rsh at $corner $temp C"
        }
        dict set result $corner,$temp $rsh
    }
    foreach point [points] {
        lassign $point - - res temp
        if {![dict exists $result $res,$temp]} {
            fail "$path holds no row for res $res at $temp C"
        }
    }
    return $result
}

proc arlen::sizer::segments {l} {
    arlen::noise::segments $l
}

# table columns of a device at its own density ID L / W; a stack is read at its segment length
proc arlen::sizer::at_density {type corner temp vds l density} {
    arlen::tables::density $type $corner $temp $vds [expr {$l / [segments $l]}] $density
}

proc arlen::sizer::at_gmid {type corner temp vds l gmid} {
    arlen::tables::gmid $type $corner $temp $vds [expr {$l / [segments $l]}] $gmid
}

proc arlen::sizer::bias {type corner temp vds l w id} {
    set point [at_density $type $corner $temp $vds $l [expr {$id * $l / $w}]]
    dict set point gm [expr {[dict get $point gmid_s_per_a] * $id}]
    return $point
}

# the curves of one drain voltage, the segment length of l and the two table lengths around it
proc arlen::sizer::bracket {type corner temp vds l} {
    set curves [dict get [arlen::tables::curves $type $corner $temp] $vds]
    set segment [expr {$l / [segments $l]}]
    list $curves $segment {*}[arlen::tables::around [dict keys $curves] $segment]
}

# peak gm/ID of one length, blended in log L between the two table lengths around it
proc arlen::sizer::peak {type corner temp vds l} {
    lassign [bracket $type $corner $temp $vds $l] curves segment below above
    set g [arlen::tables::index gmid gmid_s_per_a]
    set low [lindex [arlen::tables::strong_side [dict get $curves $below]] 0 $g]
    if {$above == $below} {
        return $low
    }
    set high [lindex [arlen::tables::strong_side [dict get $curves $above]] 0 $g]
    expr {$low + ($high - $low) * (log($segment) - log($below)) / (log($above) - log($below))}
}

# highest R from the table, and among the mos corners paired with that resistor corner the one
# of the lowest peak gm/ID of the input type
proc arlen::sizer::reference {sheets type l} {
    set best {}
    foreach point [points] {
        lassign $point name mos res temp
        set r [dict get $sheets $res,$temp]
        set g [peak $type $mos $temp [vds m1] $l]
        if {$best eq "" || $r > [lindex $best 1] * (1 + 1e-12)
                || (abs($r - [lindex $best 1]) <= 1e-12 * $r && $g < [lindex $best 2])} {
            set best [list $point $r $g]
        }
    }
    lindex $best 0
}

# core current at every point over its value at the reference: Ib = ln K / (R gm/ID of MB2),
# MB2 at the unit density over K, solved in three passes since gm/ID moves with the density
proc arlen::sizer::core_ratios {sheets reference type density} {
    set k [rule k]
    lassign $reference - mos res temp
    set rref [dict get $sheets $res,$temp]
    set gref [dict get [at_density $type $mos $temp [vds core] [rule l_unit] [expr {$density / $k}]] gmid_s_per_a]
    set result {}
    foreach point [points] {
        lassign $point - mos res temp
        set ratio 1.0
        for {set pass 0} {$pass < 3} {incr pass} {
            set g [dict get [at_density $type $mos $temp [vds core] [rule l_unit] [expr {$ratio * $density / $k}]] gmid_s_per_a]
            set ratio [expr {$rref * $gref / ([dict get $sheets $res,$temp] * $g)}]
        }
        dict set result $point $ratio
    }
    return $result
}

proc arlen::sizer::coefficients {} {
    variable mismatch
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's matching coefficients cannot be read"
    }
    set path [file join $env(PDK_ROOT) {*}$mismatch]
    if {![file readable $path]} {
        fail "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach type {nmos pmos} {
        foreach name {delvto factuo} {
            set parameter sg13g2_lv_${type}_${name}_mm
            if {![regexp -line "^\\.param\\s+$parameter\\s*=\\s*(\\S+)" $text - value] || ![finite $value] || $value <= 0} {
                fail "$path states no $parameter"
            }
            dict set result $type $name $value
        }
    }
    dict set result path $path
    return $result
}

# relative sigma of the current of a mirror output against its reference: threshold and
# mobility terms of both, each per square root of its gate area
proc arlen::sizer::mirror_sigma {coefficients type gmid area reference} {
    set vt [dict get $coefficients $type delvto]
    set beta [dict get $coefficients $type factuo]
    set single [expr {($gmid * $vt) ** 2 + $beta ** 2}]
    expr {sqrt($single * (1.0 / $area + 1.0 / $reference))}
}

# sigma of ID8 = ID3 - ID1 at one point, and the floor sigmas / (1 - keep)
proc arlen::sizer::id8_floor {coefficients devices point keep} {
    lassign $point - mos - temp
    set result {}
    foreach name {m3 m11} {
        set device [dict get $devices $name]
        dict with device {
            set g [dict get [bias $type $mos $temp [vds mirror] $l $w [dict get $currents $point]] gmid_s_per_a]
            set sigma [mirror_sigma $coefficients $type $g [expr {$w * $l}] $reference]
        }
        dict set result $name $sigma
    }
    set id3 [dict get $devices m3 currents $point]
    set id1 [expr {[dict get $devices m11 currents $point] / 2.0}]
    set sigma [expr {hypot($id3 * [dict get $result m3], $id1 * [dict get $result m11])}]
    dict create sigma $sigma floor [expr {[rule sigmas] * $sigma / (1.0 - $keep)}] \
        m3 [dict get $result m3] m11 [dict get $result m11]
}

proc arlen::sizer::check_floor {id8 floor where} {
    if {!($id8 >= $floor)} {
        fail [format "ID8 %.4g uA at %s is under its floor %.4g uA" [expr {1e6 * $id8}] $where [expr {1e6 * $floor}]]
    }
}

# VDS8 of the low-voltage mirror whose cascode bias is a diode at r times the current density of
# M7 over a resistor carrying current: the diode and M7 share gate and bulk, so in weak
# inversion their sources differ by UT ln r, not n UT ln r (review finding R13)
proc arlen::sizer::cascode_vds8 {current resistance ratio temp} {
    foreach value [list $current $resistance $ratio] {
        if {![finite $value] || $value <= 0} {
            fail "cascode bias figure '$value' is not a positive number"
        }
    }
    if {![finite $temp]} {
        fail "temperature '$temp' is not a number"
    }
    expr {$current * $resistance + [thermal_voltage $temp] * log($ratio)}
}

# source of M7 above that of the bias diode at densities low and high (A) on one gate, from the
# tables: the integral of d ln ID / (n gm/ID), n from the peak gm/ID, which is UT ln r in weak
# inversion and grows as the diode moves towards moderate inversion
proc arlen::sizer::cascode_shift {type corner temp vds l low high} {
    foreach value [list $low $high] {
        if {![finite $value] || $value <= 0} {
            fail "current density '$value' is not a positive number"
        }
    }
    set ut [thermal_voltage $temp]
    set n [expr {1.0 / ($ut * [peak $type $corner $temp $vds $l])}]

    # below the table's first row, deep in weak inversion, the shift is UT per unit of ln ID
    set floor [bottom $type $corner $temp $vds $l]
    set sum 0.0
    if {$low < $floor} {
        set sum [expr {$ut * (log(min($high, $floor)) - log($low))}]
        set low [expr {min($high, $floor)}]
    }
    set steps 64
    set step [expr {(log($high) - log($low)) / $steps}]
    for {set i 0} {$i < $steps} {incr i} {
        set density [expr {exp(log($low) + ($i + 0.5) * $step)}]
        set sum [expr {$sum + $step / [dict get [at_density $type $corner $temp $vds $l $density] gmid_s_per_a] / $n}]
    }
    return $sum
}

# the least density that the table holds at one length, over the two lengths around it
proc arlen::sizer::bottom {type corner temp vds l} {
    lassign [bracket $type $corner $temp $vds $l] curves - below above
    set d [arlen::tables::index gmid id_wl_a]
    expr {max([lindex [dict get $curves $below] 0 $d], [lindex [dict get $curves $above] 0 $d])}
}

# common-mode window of one point, the edges as distances from the input type's rail, with VSD3
# at its saturation voltage. The low-voltage mirror holds OUT above VDS9 + VDSsat10, VDS9 being
# VDS8 (given at the point, or the rule's margin above VDSsat8); the self-biased one above
# VGS8 + VDSsat10
proc arlen::sizer::window_edges {devices point supply {mirror {}}} {
    lassign $point - mos - temp
    set at {}
    foreach name {m1 m3 m6 m8 m10 m11} vd {m1 mirror cascode mirror cascode mirror} {
        set device [dict get $devices $name]
        dict with device {
            dict set at $name [bias $type $mos $temp [vds $vd] $l $w [dict get $currents $point]]
        }
    }
    set sat [lmap name {m1 m3 m6 m10 m11} {dict get $at $name vdsat_v}]
    lassign $sat sat1 sat3 sat6 sat10 sat11
    set vgs1 [dict get $at m1 vgs_v]
    set vgs8 [dict get $at m8 vgs_v]
    if {![dict exists $mirror form] || [dict get $mirror form] eq "low_voltage"} {
        if {[dict exists $mirror vds8 $point]} {
            set vds8 [dict get $mirror vds8 $point]
        } else {
            set vds8 [expr {[dict get $at m8 vdsat_v] + [rule vds8_margin]}]
        }
        set near [expr {max($vds8 + $sat10, $vgs1 + $sat11)}]
    } else {
        set near [expr {max($vgs8 + $sat10, $vgs1 + $sat11)}]
    }
    set far [expr {min($supply - $sat3 - $sat6, $supply - $sat3 + $vgs1 - $sat1)}]
    list $near $far
}

proc arlen::sizer::window {devices type supply {mirror {}}} {
    set lows {}
    set highs {}
    foreach point [points] {
        lassign [window_edges $devices $point $supply $mirror] low high
        dict set lows $point $low
        dict set highs $point $high
    }
    window_of $lows $highs $type $supply
}

# the window of the worst edges over the points, each edge a distance from the input type's rail
proc arlen::sizer::window_of {nears fars type supply} {
    lassign [extreme $nears greatest] nearPoint near
    lassign [extreme $fars least] farPoint far
    if {$type eq "nmos"} {
        lassign [list $near $far] low high
    } else {
        lassign [list [expr {$supply - $far}] [expr {$supply - $near}]] low high
    }
    dict create low $low high $high width [expr {$far - $near}] vcm [expr {($low + $high) / 2.0}] \
        near [label $nearPoint] far [label $farPoint]
}

# currents of every point from the reference's, by the core ratios
proc arlen::sizer::scaled {ratios value} {
    set result {}
    dict for {point ratio} $ratios {
        dict set result $point [expr {$value * $ratio}]
    }
    return $result
}

proc arlen::sizer::extreme {values pick} {
    set best {}
    dict for {point value} $values {
        if {$best eq "" || ($pick eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $point $value]
        }
    }
    return $best
}

# one variant at its own optimum; type is the input type
proc arlen::sizer::variant {spec type sheets} {
    variable passes
    variable settle
    set other [arlen::noise::other $type]
    set supply [dict get $spec supply]
    set load [expr {1e-12 * ([dict get $spec load_cap] + [dict get $spec output_cap])}]
    set pi [expr {acos(-1)}]
    set gm1 [expr {2 * $pi * [dict get $spec unity_gain_bw] * (1 + [dict get $spec ugb_margin]) * $load}]
    set f [dict get $spec noise_frequency]
    set l3 [dict get $spec l3]
    set l8 [dict get $spec l8]
    set coefficients [coefficients]

    set l1 [rule start_l1]
    set tt [lsearch -inline -index 0 [lsearch -all -inline -index 3 [points] 27] tt]
    set steps {}
    set settled 0
    for {set pass 1} {$pass <= $passes} {incr pass} {

        # unit densities and core ratios at the reference of this L1
        set reference [reference $sheets $type $l1]
        lassign $reference - mos - temp
        set unit [dict get [at_gmid $type $mos $temp [vds mirror] [rule l_unit] [rule gmid_unit]] id_wl_a]
        set unit3 [dict get [at_gmid $other $mos $temp [vds mirror] $l3 [rule gmid3]] id_wl_a]
        set ratios [core_ratios $sheets $reference $type $unit]

        set peak1 [peak $type $mos $temp [vds m1] $l1]
        set gmid1 [expr {[rule fraction1] * $peak1}]
        set density1 [dict get [at_gmid $type $mos $temp [vds m1] $l1 $gmid1] id_wl_a]
        set id1 [expr {$gm1 / $gmid1}]
        set w1 [expr {$id1 * $l1 / $density1}]

        # the least gm1 of the 15 points meets the target, M1 held at its densities
        set gms {}
        foreach point [points] {
            lassign $point - pointMos - pointTemp
            set current [expr {$id1 * [dict get $ratios $point]}]
            dict set gms $point [dict get [bias $type $pointMos $pointTemp [vds m1] $l1 $w1 $current] gm]
        }
        lassign [extreme $gms least] leastPoint leastGm
        set scale [expr {max(1.0, $gm1 / $leastGm)}]
        set id1 [expr {$id1 * $scale}]
        set w1 [expr {$w1 * $scale}]

        # units of the core current, ID8/ID1 a quarter, ID3 raised where the floor asks
        set n1 [expr {[rule units_step] * int(ceil($id1 * [dict get $ratios $tt] / (1e-6 * [dict get $spec bias_branch]) / [rule units_step] - 1e-9))}]
        set ib [expr {$id1 / $n1}]
        set n3 [expr {int(round($n1 * (1 + [rule id81])))}]
        while 1 {
            set devices [devices $type $ratios $ib $n1 $n3 $w1 $l1 $l3 $l8 $unit $unit3 $reference]
            set floors {}
            set short {}
            foreach point [points] {
                set floor [id8_floor $coefficients $devices $point [dict get $spec id8_keep]]
                dict set floors $point $floor
                if {[dict get $devices m8 currents $point] < [dict get $floor floor]} {
                    set short $point
                }
            }
            if {$short eq ""} break
            incr n3
            if {$n3 > 2 * $n1} {
                fail "no ID3 up to twice ID1 lifts ID8 over its floor at [label $short]"
            }
        }

        set branches [branches $spec $ratios $ib $n3]
        budget $spec $branches

        # noise at every point, and the optimum at the worst
        set noise {}
        foreach point [points] {
            dict set noise $point [dict get [point_noise $devices $point $f] v2]
        }
        set worst [lindex [extreme $noise greatest] 0]
        lassign $worst - wmos - wtemp
        set m3 [bias $other $wmos $wtemp [vds mirror] $l3 [dict get $devices m3 w] [dict get $devices m3 currents $worst]]
        set m8 [bias $type $wmos $wtemp [vds mirror] $l8 [dict get $devices m8 w] [dict get $devices m8 currents $worst]]
        set params [dict create input $type corner $wmos temp $wtemp f $f w1 $w1 \
            id1 [dict get $devices m1 currents $worst] vds1 [vds m1] \
            l3 $l3 gmid3 [dict get $m3 gmid_s_per_a] id3 [dict get $devices m3 currents $worst] vds3 [vds mirror] \
            l8 $l8 gmid8 [dict get $m8 gmid_s_per_a] id8 [dict get $devices m8 currents $worst] vds8 [vds mirror]]
        set optimum [arlen::noise::optimum $params]
        set next [dict get $optimum l1]
        lappend steps [dict create pass $pass l1 $l1 next $next w1 $w1 id1 $id1 worst [label $worst] \
            total [lindex [extreme [totals $branches] greatest] 1]]
        if {abs($next - $l1) <= $settle * $l1} {
            set settled 1
            break
        }

        # W1 follows L1, so the passes swing about the answer; the secant on log(next / L1)
        # takes them there, and a jump out of the last two lengths' span falls back to their geometric mean
        set miss [expr {log($next) - log($l1)}]
        if {[info exists last]} {
            lassign $last lastL lastMiss
            set guess [expr {$miss != $lastMiss ? exp(log($l1) - $miss * (log($l1) - log($lastL)) / ($miss - $lastMiss)) : $next}]
            if {!($guess > min($l1, $next) / 2 && $guess < 2 * max($l1, $next))} {
                set guess [expr {sqrt($l1 * $next)}]
            }
        } else {
            set guess $next
        }
        set last [list $l1 $miss]
        set l1 $guess
    }
    if {!$settled} {
        fail "L1 of the $type variant did not settle in $passes passes ([join [lmap step $steps {format %.4g [dict get $step l1]}] {, }] um)"
    }

    # final figures at the settled L1
    set window [window $devices $type $supply]
    set totals [totals $branches]
    lassign [extreme $totals greatest] totalPoint total
    set worstFloor [extreme [dict map {point floor} $floors {
        expr {[dict get $devices m8 currents $point] / [dict get $floor floor]}
    }] least]
    set noiseHigh {}
    set noiseLow {}
    foreach point [points] {
        dict set noiseHigh $point [dict get [point_noise $devices $point $f] v2]
        dict set noiseLow $point [dict get [point_noise $devices $point 10] v2]
    }
    dict create type $type gm1 $gm1 reference $reference least [list $leastPoint $leastGm] scale $scale \
        gmid1 $gmid1 peak1 $peak1 density1 $density1 id1 $id1 w1 $w1 l1 $l1 optimum $optimum params $params \
        n1 $n1 n3 $n3 ib $ib ratios $ratios devices $devices floors $floors floor_margin $worstFloor \
        window $window window_min [expr {[dict get $spec step] + [dict get $spec window_margin]}] \
        branches $branches totals $totals total [list $totalPoint $total] \
        noise $noiseHigh noise_10 $noiseLow worst_noise [extreme $noiseHigh greatest] \
        worst_noise_10 [extreme $noiseLow greatest] steps $steps \
        r_reference [expr {log([rule k]) / ($ib * [dict get [at_density $type $mos $temp [vds core] [rule l_unit] [expr {$unit / [rule k]}]] gmid_s_per_a])}] \
        coefficients $coefficients
}

# the devices of the first half at the reference: widths from the rules, currents at every point
proc arlen::sizer::devices {type ratios ib n1 n3 w1 l1 l3 l8 unit unit3 reference} {
    set other [arlen::noise::other $type]
    lassign $reference - mos - temp
    set id1 [expr {$n1 * $ib}]
    set id3 [expr {$n3 * $ib}]
    set id8 [expr {$id3 - $id1}]
    set cascode [rule l_cascode]
    set w8 [expr {$id8 * $l8 / [dict get [at_gmid $type $mos $temp [vds mirror] $l8 [rule gmid8]] id_wl_a]}]
    set wi [expr {$id8 * $cascode / [dict get [at_gmid $type $mos $temp [vds cascode] $cascode [rule gmid_cascode]] id_wl_a]}]
    set wo [expr {$id8 * $cascode / [dict get [at_gmid $other $mos $temp [vds cascode] $cascode [rule gmid_cascode]] id_wl_a]}]
    dict create \
        m1 [dict create type $type w $w1 l $l1 currents [scaled $ratios $id1] vds [vds m1]] \
        m11 [dict create type $type w [expr {2 * $id1 * [rule l_unit] / $unit}] l [rule l_unit] \
            reference [expr {$ib * [rule l_unit] ** 2 / $unit}] currents [scaled $ratios [expr {2 * $id1}]] vds [vds mirror]] \
        m3 [dict create type $other w [expr {$id3 * $l3 / $unit3}] l $l3 reference [expr {$ib * $l3 ** 2 / $unit3}] \
            currents [scaled $ratios $id3] vds [vds mirror]] \
        m8 [dict create type $type w $w8 l $l8 currents [scaled $ratios $id8] vds [vds mirror]] \
        m6 [dict create type $other w $wo l $cascode currents [scaled $ratios $id8] vds [vds cascode]] \
        m10 [dict create type $type w $wi l $cascode currents [scaled $ratios $id8] vds [vds cascode]]
}

# branches of the supply current; the start-up branch is the spec's allowance at every point
proc arlen::sizer::branches {spec ratios ib n3} {
    set result {}
    foreach {name ratio} [list folding [expr {2 * $n3}] core_unit 1 core_k 1 cascode_bias [rule cascode_bias] \
            mirror_bias [rule mirror_bias]] {
        dict set result $name [dict create ratio $ratio currents [scaled $ratios [expr {$ratio * $ib}]]]
    }
    set allowance [expr {1e-6 * [dict get $spec start_up_branch]}]
    dict set result start_up [dict create ratio - currents [dict map {point ratio} $ratios {set allowance}]]
    return $result
}

proc arlen::sizer::point_noise {devices point f} {
    lassign $point - mos - temp
    set built {}
    foreach name {m1 m3 m8} {
        set device [dict get $devices $name]
        dict set built $name [dict create type [dict get $device type] l [dict get $device l] w [dict get $device w] \
            id [dict get $device currents $point] vds [dict get $device vds]]
    }
    arlen::noise::design_noise $mos $temp $f $built
}

proc arlen::sizer::totals {branches} {
    set result {}
    foreach point [points] {
        set sum 0.0
        dict for {name branch} $branches {
            set sum [expr {$sum + [dict get $branch currents $point]}]
        }
        dict set result $point $sum
    }
    return $result
}

# the current budget at the point of greatest total, margin included (R1)
proc arlen::sizer::budget {spec branches} {
    lassign [extreme [totals $branches] greatest] point total
    set limit [expr {1e-6 * [dict get $spec current_budget] / (1 + [dict get $spec budget_margin])}]
    if {$total > $limit} {
        set lines {}
        dict for {name branch} $branches {
            lappend lines [format "%s %.4g uA" $name [expr {1e6 * [dict get $branch currents $point]}]]
        }
        fail [format "supply current %.4g uA at %s is over the budget of %g uA less its margin of %g %% (%.4g uA): %s" \
            [expr {1e6 * $total}] [label $point] [dict get $spec current_budget] \
            [expr {100 * [dict get $spec budget_margin]}] [expr {1e6 * $limit}] [join $lines {, }]]
    }
}

# both variants at their own optimum, the choice among those with a window
proc arlen::sizer::size {spec {resistor {}}} {
    if {$resistor eq ""} {
        set resistor [arlen::tables::path rppd]
    }
    set sheets [resistor $resistor]
    set variants {}
    foreach type {nmos pmos} {
        if {[catch {variant $spec $type $sheets} result options]} {
            if {[lindex [dict get $options -errorcode] 1] ni {TABLES NOISE}} {
                return -options $options $result
            }
            set result [dict create type $type failed $result]
        }
        dict set variants $type $result
    }
    set choice [arlen::noise::polarity arlen::sizer::solved $variants]
    set chosen [dict get $variants [dict get $choice choice]]
    dict create spec $spec resistor $resistor variants $variants choice $choice chosen $chosen
}

# the solver that the polarity rule asks: a variant that failed has no window
proc arlen::sizer::solved {variant} {
    if {[dict exists $variant failed]} {
        return [dict create v2 1.0 l1 1.0 w1 1.0 window 0.0 window_min 1.0]
    }
    dict create v2 [lindex [dict get $variant worst_noise] 1] l1 [dict get $variant l1] w1 [dict get $variant w1] \
        window [dict get $variant window width] window_min [dict get $variant window_min]
}

proc arlen::sizer::wl_ratio {a b} {
    expr {(double([dict get $a w]) / [dict get $a l]) / (double([dict get $b w]) / [dict get $b l])}
}

proc arlen::sizer::times {values factor} {
    dict map {point value} $values {expr {$factor * $value}}
}

# the same predictions for a drawn design: its core current from its own resistor and K, every
# ratio from the W/L of the devices against their references
proc arlen::sizer::hand {spec sizes {resistor {}}} {
    if {$resistor eq ""} {
        set resistor [arlen::tables::path rppd]
    }
    set table [arlen::tables::read $resistor rppd]
    set heads {}
    foreach row [dict get $table rows] {
        lassign $row corner temp rsh head
        dict set heads $corner,$temp $head
    }
    set sheets [resistor $resistor]
    set devices [dict get $sizes devices]
    set type [dict get {n nmos p pmos} [dict get $sizes polarity]]
    foreach name {M1 M3 M5 M8 M10 M11 MB1 MB2 MB4 MB7 RB1} {
        if {![dict exists $devices $name]} {
            fail "the sizes hold no $name"
        }
        set $name [dict get $devices $name]
    }
    set k [wl_ratio $MB2 $MB1]
    set n1 [expr {[wl_ratio $M11 $MB1] / 2.0}]
    set n3 [wl_ratio $M3 $MB4]
    set wl2 [expr {double([dict get $MB2 w]) / [dict get $MB2 l]}]

    set core {}
    foreach point [points] {
        lassign $point - mos res temp
        set r [chain $RB1 [dict get $sheets $res,$temp] [dict get $heads $res,$temp]]
        set ib 2e-7
        for {set pass 0} {$pass < 4} {incr pass} {
            set g [dict get [at_density $type $mos $temp [vds core] [dict get $MB2 l] [expr {$ib / $wl2}]] gmid_s_per_a]
            set ib [expr {log($k) / ($r * $g)}]
        }
        dict set core $point $ib
    }
    set id1 [times $core $n1]
    set id3 [times $core $n3]
    set id8 [dict map {point value} $id3 {expr {$value - [dict get $id1 $point]}}]
    set built [dict create \
        m1 [dict create type $type w [dict get $M1 w] l [dict get $M1 l] currents $id1 vds [vds m1]] \
        m11 [dict create type $type w [dict get $M11 w] l [dict get $M11 l] reference [expr {[dict get $MB1 w] * [dict get $MB1 l]}] \
            currents [times $core [expr {2 * $n1}]] vds [vds mirror]] \
        m3 [dict create type [dict get $M3 type] w [dict get $M3 w] l [dict get $M3 l] reference [expr {[dict get $MB4 w] * [dict get $MB4 l]}] \
            currents $id3 vds [vds mirror]] \
        m8 [dict create type $type w [dict get $M8 w] l [dict get $M8 l] currents $id8 vds [vds mirror]] \
        m6 [dict create type [dict get $M5 type] w [dict get $M5 w] l [dict get $M5 l] currents $id8 vds [vds cascode]] \
        m10 [dict create type $type w [dict get $M10 w] l [dict get $M10 l] currents $id8 vds [vds cascode]]]
    set branches {}
    set factors [list folding [expr {2 * $n3}] core_unit 1 core_k 1 cascode_bias [wl_ratio $MB7 $MB1]]

    # the low-voltage mirror's bias branch and its VDS8 at every point
    set mirror [dict create form [expr {[dict exists $sizes mirror] ? [dict get $sizes mirror] : "self"}]]
    if {[dict get $mirror form] eq "low_voltage"} {
        foreach name {M7 MB5 MB6 RB2} {
            if {![dict exists $devices $name]} {
                fail "the sizes hold no $name for the low-voltage mirror"
            }
            set $name [dict get $devices $name]
        }
        lappend factors mirror_bias [wl_ratio $MB5 $MB4]
        foreach point [points] {
            lassign $point - mos res temp
            set bias [expr {[wl_ratio $MB5 $MB4] * [dict get $core $point]}]
            set r2 [chain $RB2 [dict get $sheets $res,$temp] [dict get $heads $res,$temp]]
            set d6 [expr {$bias / [wl $MB6]}]
            set d7 [expr {[dict get $id8 $point] / [wl $M7]}]
            dict set mirror vds8 $point [expr {$bias * $r2 + [cascode_shift $type $mos $temp [vds cascode_check] [dict get $MB6 l] $d7 $d6]}]
        }
    }
    foreach {name factor} $factors {
        dict set branches $name [dict create ratio $factor currents [times $core $factor]]
    }
    set allowance [expr {1e-6 * [dict get $spec start_up_branch]}]
    dict set branches start_up [dict create ratio - currents [dict map {point ib} $core {set allowance}]]

    set coefficients [coefficients]
    set floors {}
    foreach point [points] {
        dict set floors $point [id8_floor $coefficients $built $point [dict get $spec id8_keep]]
    }
    set noiseHigh {}
    set noiseLow {}
    foreach point [points] {
        dict set noiseHigh $point [dict get [point_noise $built $point [dict get $spec noise_frequency]] v2]
        dict set noiseLow $point [dict get [point_noise $built $point 10] v2]
    }
    set totals [totals $branches]
    dict create type $type k $k n1 $n1 n3 $n3 core $core devices $built branches $branches floors $floors \
        floor_margin [extreme [dict map {point floor} $floors {expr {[dict get $id8 $point] / [dict get $floor floor]}}] least] \
        window [window $built $type [dict get $spec supply] $mirror] mirror $mirror totals $totals total [extreme $totals greatest] \
        noise $noiseHigh noise_10 $noiseLow worst_noise [extreme $noiseHigh greatest] worst_noise_10 [extreme $noiseLow greatest]
}
