namespace eval arlen::char {}

source [file join [file dirname [file dirname [file normalize [info script]]]] sizes.tcl]

source [file join [file dirname [file dirname [file normalize [info script]]]] markdown.tcl]

proc arlen::char::kf_rows {type filters} {
    set result {}
    foreach row [dict get [arlen::tables::load kf $type] rows] {
        set match 1
        foreach {column value} $filters {
            if {[lindex $row [arlen::tables::index kf $column]] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend result $row
        }
    }
    return $result
}

# the row of greatest or least value in one column; ties keep the first
proc arlen::char::pick {rows index sense} {
    if {[llength $rows] == 0} {
        fail "char: no rows to pick from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        set value [lindex $row $index]
        if {($sense eq "greatest" && $value > [lindex $best $index])
                || ($sense eq "least" && $value < [lindex $best $index])} {
            set best $row
        }
    }
    return $best
}

proc arlen::char::greatest {rows index} {
    pick $rows $index greatest
}

proc arlen::char::least {rows index} {
    pick $rows $index least
}

proc arlen::char::point_name {row} {
    return "[lindex $row 0] [lindex $row 1] C"
}

# KF_eq and gamma_eff of one bin at tt 27 C and their greatest over the nine points, at each fit point
proc arlen::char::working {lengthBin widthBin} {
    set k [arlen::tables::index kf kf_eq_v2f]
    set y [arlen::tables::index kf gamma_eff]
    set g [arlen::tables::index kf gmid_s_per_a]
    set d [arlen::tables::index kf id_wl_a]
    set rows {}
    foreach type {nmos pmos} {
        foreach point [points] {
            set all [kf_rows $type [list l_bin_um $lengthBin w_bin_um $widthBin point $point]]
            set typical [lindex [kf_rows $type [list l_bin_um $lengthBin w_bin_um $widthBin point $point corner tt temp_c 27]] 0]
            if {$typical eq ""} {
                fail "char: no $type row at tt 27 C for L $lengthBin um, W $widthBin um, point $point"
            }
            set kf [greatest $all $k]
            set gamma [greatest $all $y]
            lappend rows [list [model $type] $point [lindex $typical $g] [lindex $typical $d] [lindex $typical $k] \
                "[lindex $kf $k] ([point_name $kf])" [lindex $typical $y] "[lindex $gamma $y] ([point_name $gamma])"]
        }
    }
    return $rows
}

# the second simulation's misses: their bins and points, and their least and greatest ratio
proc arlen::char::check_misses {} {
    set r [arlen::tables::index kf_check ratio]
    set text {}
    foreach type {nmos pmos} {
        set misses {}
        foreach row [dict get [arlen::tables::load kf_check $type] rows] {
            if {[lindex $row end] ne "pass"} {
                lappend misses $row
            }
        }
        if {[llength $misses] == 0} {
            lappend text "[model $type] has no miss."
            continue
        }
        set bins [lsort -unique [lmap row $misses {format "L %s um, W %s um (check device W %s um, L %s um)" \
            [lindex $row 2] [lindex $row 3] [lindex $row 5] [lindex $row 4]}]]
        set names [lsort -unique [lmap row $misses {lindex $row 7}]]
        set low [least $misses $r]
        set high [greatest $misses $r]
        lappend text "[model $type] misses [llength $misses] rows, all in the bin [join $bins {, }] at the points\
            [join $names {, }], with ratios from [lindex $low $r] ([point_name $low], [lindex $low 7]) to\
            [lindex $high $r] ([point_name $high], [lindex $high 7])."
    }
    join $text " "
}

# PMOS over NMOS KF_eq at every bin, point and target; a type is favoured only when every
# ratio lies on its side
proc arlen::char::favoured {nmos pmos} {
    set k [arlen::tables::index kf kf_eq_v2f]
    set key [list 0 1 2 3 [arlen::tables::index kf point]]
    set lookup {}
    foreach row $nmos {
        set name {}
        foreach index $key {lappend name [lindex $row $index]}
        dict set lookup $name [lindex $row $k]
    }
    set ratios {}
    foreach row $pmos {
        set name {}
        foreach index $key {lappend name [lindex $row $index]}
        if {![dict exists $lookup $name]} {
            fail "char: no NMOS row for $name"
        }
        lappend ratios [list {*}$name [expr {[lindex $row $k] / double([dict get $lookup $name])}]]
    }
    if {[llength $ratios] != [llength $nmos] || [llength $ratios] == 0} {
        fail "char: the NMOS and PMOS tables hold different rows"
    }
    set low [least $ratios 5]
    set high [greatest $ratios 5]
    if {[lindex $low 5] > 1} {
        set type nmos
    } elseif {[lindex $high 5] < 1} {
        set type pmos
    } else {
        set type neither
    }
    list $type $low $high
}

proc arlen::char::ratio_name {row} {
    format "%.2f (%s %s C, L %s um, W %s um, point %s)" [lindex $row 5] {*}[lrange $row 0 4]
}

proc arlen::char::check_summary {} {
    set rows {}
    set r [arlen::tables::index kf_check ratio]
    foreach type {nmos pmos} {
        set all [dict get [arlen::tables::load kf_check $type] rows]
        set misses 0
        foreach row $all {
            if {[lindex $row end] ne "pass"} {
                incr misses
            }
        }
        set low [least $all $r]
        set high [greatest $all $r]
        lappend rows [list [model $type] [llength $all] $misses \
            "[lindex $low $r] ([point_name $low], L [lindex $low 4] um, W [lindex $low 5] um, point [lindex $low 7])" \
            "[lindex $high $r] ([point_name $high], L [lindex $high 4] um, W [lindex $high 5] um, point [lindex $high 7])"]
    }
    return $rows
}

proc arlen::char::bins_table {} {
    variable noise
    set rows {}
    foreach bin [dict get $noise length_bins] {
        lappend rows [list length [bin_name $bin] [sample $bin] [check_point $bin upper] [lindex $bin 2]]
    }
    foreach bin [dict get $noise width_bins] {
        lappend rows [list width [bin_name $bin] [sample $bin] [check_point $bin lower] [lindex $bin 2]]
    }
    arlen::markdown {dimension {bin (um)} {sample (um)} {check device (um)} origin} $rows
}

proc arlen::char::resistor_table {} {
    set rows {}
    foreach row [dict get [arlen::tables::load rppd] rows] {
        lappend rows [list res_[lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row 3]]
    }
    set low [least [dict get [arlen::tables::load rppd] rows] 2]
    set high [greatest [dict get [arlen::tables::load rppd] rows] 2]
    list [arlen::markdown {corner {temperature (C)} {sheet resistance (ohm/sq)} {both heads (ohm)}} $rows] \
        [format %.3f [expr {[lindex $high 2] / [lindex $low 2]}]] "res_[lindex $high 0] [lindex $high 1] C" \
        "res_[lindex $low 0] [lindex $low 1] C"
}

proc arlen::char::bins {dimension} {
    variable noise
    lmap bin [dict get $noise ${dimension}_bins] {bin_name $bin}
}

proc arlen::char::deck_count {} {
    variable kit
    variable noise
    set points [expr {[llength [dict get $kit corners]] * [llength [dict get $kit temperatures]]}]
    set bins [expr {[llength [dict get $noise length_bins]] * [llength [dict get $noise width_bins]]}]
    expr {2 * $points * (1 + 2 * $bins) + [llength [dict get $kit resistor_corners]] * [llength [dict get $kit temperatures]]}
}

# the note: the template with every figure read from the tables
proc arlen::char::report {template sizes} {
    variable gmid
    variable noise
    variable cox
    set pair [dict get [arlen::sizes::read $sizes] devices M1]
    set pairL [dict get $pair l]
    set pairW [dict get $pair w]
    set lengthBin [arlen::tables::bin [bins length] $pairL L]
    set widthBin [arlen::tables::bin [bins width] $pairW W]
    lassign [favoured [dict get [arlen::tables::load kf nmos] rows] [dict get [arlen::tables::load kf pmos] rows]] \
        type low high
    lassign [resistor_table] resistors spread highest lowest
    set working {device point {gm/ID at tt 27 C (S/A)} {ID/(W/L) at tt 27 C (A)} {KF_eq at tt 27 C (V2 F)} {greatest KF_eq (V2 F)} {gamma_eff at tt 27 C} {greatest gamma_eff}}
    set map [list \
        @GENERATOR@ "<!-- [string range [generator] 2 end]; bin/arlen report fills in doc/templates/characterisation.md -->" \
        @DECKS@ [deck_count] \
        @LENGTHS@ [join [dict get $gmid lengths] {, }] \
        @VDS@ [join [dict get $gmid vds] {, }] \
        @VGS_STEP@ [expr {round([dict get $gmid vgs_step] * 1000)}] \
        @NOISE_VDS@ [dict get $noise vds] \
        @TARGETS@ [join [dict get $noise targets] {, }] \
        @COX@ $cox \
        @BINS@ [bins_table] \
        @PAIR_L@ $pairL \
        @PAIR_W@ $pairW \
        @PAIR_LBIN@ $lengthBin \
        @PAIR_WBIN@ $widthBin \
        @WORKING@ [arlen::markdown $working [working $lengthBin $widthBin]] \
        @FRACTIONS@ [join [lmap fraction [dict get $noise peak_fractions] {expr {round($fraction * 100)}}] {, }] \
        @CHECK_MISSES@ [check_misses] \
        @FAVOURED@ [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos neither {neither type}} $type] \
        @LEAST_RATIO@ [ratio_name $low] \
        @GREATEST_RATIO@ [ratio_name $high] \
        @CHECKS@ [arlen::markdown {device rows misses {least ratio} {greatest ratio}} [check_summary]] \
        @CHECK_TOLERANCE@ [expr {round([dict get $noise check_tolerance] * 100)}] \
        @RESISTORS@ $resistors \
        @RESISTOR_SPREAD@ $spread \
        @RESISTOR_HIGHEST@ $highest \
        @RESISTOR_LOWEST@ $lowest]
    if {[catch {arlen::fill $template $map} text]} {
        fail "char: $text"
    }
    return $text
}
