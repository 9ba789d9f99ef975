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
    set ends [expr {[llength [dict get $noise width_bins]] * [llength [end_lengths]] / 2}]
    expr {2 * $points * (1 + 2 * $bins + $ends) + [llength [dict get $kit resistor_corners]] * [llength [dict get $kit temperatures]]}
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
    set spreads [spreads]
    set lines [spread_pending $spreads]
    set misses [expr {[llength $lines] ? [join [lmap line $lines {lindex $line 0}] {, }] : "none"}]
    lassign [open_without_longest] longest without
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
        @RESISTOR_LOWEST@ $lowest \
        @END_LENGTHS@ [join [lmap {l segments} [end_lengths] {expr {$segments > 1 ? "$l ($segments segments)" : $l}}] {, }] \
        @REACH@ [expr {round([dict get $noise reach] * 100)}] \
        @REPORT_POINT@ [dict get $noise report_point] \
        @SPREAD@ [spread_table $spreads] \
        @SPREAD_FACTOR@ [dict get $noise end_spread] \
        @SPREAD_MISSES@ $misses \
        @LONGEST@ $longest \
        @WITHOUT_LONGEST@ $without \
        @MISSING_POINTS@ [missing_points]]
    if {[catch {arlen::fill $template $map} text]} {
        fail "char: $text"
    }
    return $text
}

# the greatest departure of a list of {ratio ...} rows from 1, as a factor in power either way;
# ties keep the first
proc arlen::char::worst_ratio {rows} {
    if {[llength $rows] == 0} {
        fail "char: no ratios to pick from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        set ratio [lindex $row 0]
        if {![string is double -strict $ratio] || !($ratio > 0)} {
            fail "char: a ratio of '$ratio'"
        }
        if {max($ratio, 1.0 / $ratio) > max([lindex $best 0], 1.0 / [lindex $best 0])} {
            set best $row
        }
    }
    return $best
}

# a ratio in power beyond the factor either way
proc arlen::char::beyond {ratio factor} {
    expr {max($ratio, 1.0 / $ratio) > $factor}
}

# the spread of one bin along its length. Every fitted row of an end device of the bin (its lower
# end, its upper end and, for the open bin, every stack) is held against the bin's value read at
# the row's own ID/(W/L) in the bin form; a row outside the sample's fitted range has no bin value
# and is counted apart, and any other refusal of the look-up fails. KF_eq of the lower end, sample
# and upper end are given at tt 27 C and the report point
proc arlen::char::end_spread {type lengthName widthName {skip {}}} {
    variable noise
    set samples [kf_rows $type [list l_bin_um $lengthName w_bin_um $widthName]]
    if {[llength $samples] == 0} {
        fail "char: no $type sample rows for L $lengthName um, W $widthName um"
    }
    set w [lindex $samples 0 [arlen::tables::index kf w_um]]
    set sampleL [lindex $samples 0 [arlen::tables::index kf l_um]]
    lassign [split $lengthName -] lower upper
    set k [arlen::tables::index kf_end kf_eq_v2f]
    set d [arlen::tables::index kf_end id_wl_a]
    set p [arlen::tables::index kf_end point]
    set f [arlen::tables::index kf_end fit]
    set lengths {}
    set ratios {}
    set outside 0
    foreach row [arlen::tables::ends $type] {
        lassign $row corner temp rowW l
        if {$rowW ne $widthName || $l < $lower * (1 - 1e-9) || ($upper ne "inf" && $l > $upper * (1 + 1e-9))} continue
        if {$l ni $lengths} {
            lappend lengths $l
        }
        if {[lindex $row $f] ne "fitted" || $l in $skip} continue
        if {[catch {arlen::tables::kf $type $corner $temp $lower $w [lindex $row $d] density bin} look options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "TABLES" || ![string match "*outside the fitted range*" $look]} {
                return -options $options $look
            }
            incr outside
            continue
        }
        lappend ratios [list [expr {[lindex $row $k] / [dict get $look kf]}] $corner $temp $l [lindex $row $p]]
    }
    if {[llength $lengths] == 0} {
        fail "char: no $type end devices for L $lengthName um, W $widthName um"
    }
    set lengths [lsort -real $lengths]
    set point [dict get $noise report_point]
    set typical {}
    foreach {name l} [list lower [lindex $lengths 0] upper [lindex $lengths end]] {
        set value -
        foreach row [arlen::tables::ends $type] {
            lassign $row corner temp rowW rowL
            if {$corner eq "tt" && $temp == 27 && $rowW eq $widthName && $rowL == $l && [lindex $row $p] eq $point && [lindex $row $f] eq "fitted"} {
                set value [lindex $row $k]
            }
        }
        dict set typical $name [list $l $value]
    }
    set sample [kf_rows $type [list l_bin_um $lengthName w_bin_um $widthName corner tt temp_c 27 point $point]]
    dict set typical sample [list $sampleL [expr {[llength $sample] ? [lindex $sample 0 [arlen::tables::index kf kf_eq_v2f]] : "-"}]]
    dict create typical $typical worst [worst_ratio $ratios] compared [llength $ratios] outside $outside w $w
}

# every bin's spread: type, bins and the figures of end_spread
proc arlen::char::spreads {} {
    variable noise
    set result {}
    foreach type {nmos pmos} {
        foreach lbin [dict get $noise length_bins] {
            foreach wbin [dict get $noise width_bins] {
                lappend result [list $type [bin_name $lbin] [bin_name $wbin] [end_spread $type [bin_name $lbin] [bin_name $wbin]]]
            }
        }
    }
    return $result
}

proc arlen::char::ratio_where {worst} {
    lassign $worst ratio corner temp l point
    format "%.3f (%s %s C, L %s um, %s)" $ratio $corner $temp $l $point
}

# the open bin's greatest ratio of each type with its longest stack left out
proc arlen::char::open_without_longest {} {
    variable noise
    set open [bin_name [lindex [dict get $noise length_bins] end]]
    set longest [lindex [end_lengths] end-1]
    set parts {}
    foreach type {nmos pmos} {
        set rows {}
        foreach wbin [dict get $noise width_bins] {
            lappend rows [dict get [end_spread $type $open [bin_name $wbin] $longest] worst]
        }
        lappend parts "[ratio_where [worst_ratio $rows]] for [model $type]"
    }
    list $longest [join $parts " and "]
}

# the end devices that do not reach a fixed gm/ID: type, point and the least and greatest peak
proc arlen::char::missing_points {} {
    set parts {}
    foreach type {nmos pmos} {
        set peaks {}
        set where {}
        foreach row [arlen::tables::ends $type] {
            if {[lindex $row end] eq "missing"} {
                lappend peaks [lindex $row end-1]
                set key "[lindex $row 0] [lindex $row 1] C, L [lindex $row 3] um"
                if {$key ni $where} {
                    lappend where $key
                }
            }
        }
        if {[llength $peaks] == 0} {
            lappend parts "[model $type] reaches every target"
            continue
        }
        set peaks [lsort -real $peaks]
        lappend parts "[model $type] leaves out [llength $peaks] rows, at [join $where {, }], with peaks from [lindex $peaks 0] to [lindex $peaks end] S/A"
    }
    join $parts "; "
}

proc arlen::char::spread_table {spreads} {
    set rows {}
    foreach entry $spreads {
        lassign $entry type lengthName widthName spread
        set typical [dict get $spread typical]
        lappend rows [list [model $type] $lengthName $widthName \
            "[lindex [dict get $typical lower] 1] ([lindex [dict get $typical lower] 0])" \
            "[lindex [dict get $typical sample] 1] ([lindex [dict get $typical sample] 0])" \
            "[lindex [dict get $typical upper] 1] ([lindex [dict get $typical upper] 0])" \
            [ratio_where [dict get $spread worst]] [dict get $spread compared] [dict get $spread outside]]
    }
    arlen::markdown {device {L bin (um)} {W bin (um)} {lower end (L um)} {sample (L um)} {upper end (L um)} {greatest end / bin} compared {outside the sample's range}} $rows
}

# the pending rows of the bins whose value misses an end device by more than the factor, one row a
# type and length bin, each width bin with its figure
proc arlen::char::spread_pending {spreads} {
    variable noise
    set factor [dict get $noise end_spread]
    set groups {}
    foreach entry $spreads {
        lassign $entry type lengthName widthName spread
        set worst [dict get $spread worst]
        if {[beyond [lindex $worst 0] $factor]} {
            dict lappend groups "$type $lengthName" "W $widthName um [ratio_where $worst]"
        }
    }
    set lines {}
    dict for {key parts} $groups {
        lassign $key type lengthName
        lappend lines "arlen:char:ends-$type-$lengthName  listed miss (char-end-spread in tests/misses): the bin's KF_eq\
            misses one of its end devices by more than a factor of $factor in power, as end over bin value at the end's\
            own ID/(W/L), greatest at [join $parts {; }] (bin/arlen report, doc/characterisation.md)"
    }
    return $lines
}

# pending with its arlen:char:ends rows replaced by these, in the place of the first old one
proc arlen::char::with_pending {text lines} {
    set out {}
    set placed 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "arlen:char:ends-*" $line]} {
            if {!$placed} {
                lappend out {*}$lines
                set placed 1
            }
            continue
        }
        lappend out $line
    }
    if {!$placed} {
        lappend out {*}$lines
    }
    return "[join $out \n]\n"
}
