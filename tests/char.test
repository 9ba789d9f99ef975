package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen char run.tcl]
source [file join $root lib arlen char report.tcl]
set tablesRoot $arlen::tables::root
set noise [file join $root tests cases noise]
set runs [file join $root build run test_char]

# the regenerated bin is that of the input pair of fc_ota (L 8 um, W 80 um)
set lbin {5 inf document}
set wbin {15 100 document}
set tolerance 0.01

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc committedRows {table filters} {
    set result {}
    foreach row [dict get [arlen::tables::load {*}$table] rows] {
        set match 1
        foreach {index value} $filters {
            if {[lindex $row $index] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend result $row
        }
    }
    return $result
}

# with the bin, every end device of its width bin runs again, and the 20 um stack is compared
proc regenerated {} {
    global runs lbin wbin
    if {![info exists ::regenerated]} {
        set jobs [arlen::char::bin_jobs $runs nmos tt 27 $lbin $wbin]
        lappend jobs {*}[arlen::char::end_jobs $runs nmos tt 27 $wbin]
        set outputs [arlen::ngspice::run $jobs]
        set ::regenerated [arlen::char::bin_rows $runs $outputs nmos tt 27 $lbin $wbin]
        lappend ::regenerated [arlen::char::end_rows $runs $outputs nmos tt 27 $wbin]
    }
    return $::regenerated
}

test char-regenerate-bin {one bin at one corner, run again, matches the committed KF table within 1 %} -body {
    set fresh [lindex [regenerated] 0]
    set committed [committedRows {kf nmos} {0 tt 1 27 2 5-inf 3 15-100}]
    set bad {}
    foreach new $fresh old $committed {
        foreach column {vgs_v id_a gm_s kf_eq_v2f gamma_eff corner_hz id_wl_a} {
            set index [arlen::tables::index kf $column]
            if {![near [lindex $new $index] [lindex $old $index] $tolerance]} {
                lappend bad "$column [lindex $new $index] against [lindex $old $index]"
            }
        }
    }
    list [llength $fresh] [llength $committed] $bad
} -result {7 7 {}}

test char-regenerate-end {the 20 um stack of the same width bin, run again, matches the committed end rows within 1 %} -body {
    set fresh {}
    foreach row [lindex [regenerated] 2] {
        if {[lindex $row 3] == 20} {
            lappend fresh $row
        }
    }
    set committed [committedRows {kf_end nmos} {0 tt 1 27 2 15-100 3 20}]
    set bad {}
    foreach new $fresh old $committed {
        foreach column {vgs_v id_a gm_s kf_eq_v2f gamma_eff corner_hz id_wl_a peak_s_per_a} {
            set index [arlen::tables::index kf_end $column]
            if {![near [lindex $new $index] [lindex $old $index] $tolerance]} {
                lappend bad "[lindex $new 15] $column [lindex $new $index] against [lindex $old $index]"
            }
        }
    }
    list [llength $fresh] [llength $committed] [lsort -unique [lmap row $fresh {lindex $row 6}]] $bad
} -result {7 7 2 {}}

test char-end-missing-point {sg13_lv_pmos of 0.13 um at ff 85 C records 22 S/A as missing with its peak, and the fit goes on} -body {
    set folder [file join $runs end_pmos_ff_85]
    set outputs [arlen::ngspice::run [list $folder [arlen::char::noise_deck pmos ff 85 0.474 0.13 1 1]]]
    set points [arlen::char::noise_points $folder [dict get $outputs $folder] pmos 85 0.474 0.13 1]
    set missing {}
    set fitted {}
    dict for {point fit} $points {
        if {[dict get $fit missing]} {
            lappend missing $point [expr {[dict get $fit peak] > 19.5 && [dict get $fit peak] < 20.9}]
        } else {
            lappend fitted $point
        }
    }
    list $missing $fitted
} -result {{22 1} {8 15 p90 p95 p98 p100}}

test char-end-left-out {a target that the deck left out though the device reaches it fails} -body {
    set text "gmid_peak = 30\nreach_8 = 0\nreach_15 = 0\nreach_22 = 0\n"
    foreach point {p90 p95 p98 p100} {
        append text "vgs_$point = 0.3\ngm_$point = 1e-6\nid_$point = 4e-8\n"
    }
    arlen::char::noise_points [file join $runs none] $text nmos 27 1 1 1
} -returnCodes error -match glob -result {char: *none/deck.sp: gm/ID 8 left out though the peak is 30}

test char-reaches {22 S/A lies within reach of a peak just over 22 / 0.95 S/A, and out of reach of one just under it} -body {
    list [arlen::char::reaches 22 [expr {22 / 0.95 * 1.0001}]] [arlen::char::reaches 22 [expr {22 / 0.95 * 0.9999}]]
} -result {1 0}

# made-up tables (tests/cases/tables_along): the bin 2 to 5 um against its ends at 2 and 5 um, at
# 1e-6 and 1e-7 A inside the sample's range; the 22 S/A rows of 5 um lie at 1e-8 A, also inside
test char-end-spread-hand {the spread of a made-up bin: end over bin at each end row's density, the greatest either way} -setup {
    set arlen::tables::root [file join $root tests cases tables_along]
    set arlen::tables::cache {}
} -body {
    set spread [arlen::char::end_spread nmos 2-5 1.5-4.5]
    list [lrange [dict get $spread worst] 1 end] [format %.4f [lindex [dict get $spread worst] 0]] \
        [dict get $spread compared] [dict get $spread outside]
} -cleanup {
    set arlen::tables::root $tablesRoot
    set arlen::tables::cache {}
} -result {{tt 27 5 22} 1.5000 5 0}

test char-end-spread-refused {a look-up refused for another reason than its range fails the spread, not counted apart} -setup {
    set arlen::tables::root [file join $root tests cases tables_spread_order]
    set arlen::tables::cache {}
} -body {
    arlen::char::end_spread nmos 2-5 1.5-4.5
} -cleanup {
    set arlen::tables::root $tablesRoot
    set arlen::tables::cache {}
} -returnCodes error -match glob -result {tables: the nmos tt 27 C, L 2-5 um, W 1.5-4.5 um KF rows at ID/(W/L) * do not fall in gm/ID}

test char-end-spread-no-bin {the spread of a bin that the tables do not hold fails} -body {
    arlen::char::end_spread nmos 0.13-2 1-2
} -returnCodes error -result {char: no nmos sample rows for L 0.13-2 um, W 1-2 um}

test char-reached-garbled {a reach flag that is missing or neither 0 nor 1 fails} -body {
    list [catch {arlen::char::reached "reach_8 = 1\nreach_15 = 1\n" deck.sp} first] $first \
        [catch {arlen::char::reached "reach_8 = 1\nreach_15 = 0.5\nreach_22 = 0\n" deck.sp} second] $second
} -result {1 {deck.sp: no value for reach_22} 1 {char: deck.sp: reach_15 is 0.5, neither 0 nor 1}}

test char-end-lengths {the end devices: every finite bin edge once, and the stacks of 10 um segments} -body {
    arlen::char::end_lengths
} -result {0.13 1 2 1 5 1 20 2 60 6}

test char-end-deck {an end deck guards each fixed target by its reach flag, and a stack draws its segments in series} -body {
    set single [arlen::char::noise_deck nmos tt 27 5 0.13 1 1]
    set stack [arlen::char::noise_deck nmos tt 27 5 20 1 2]
    list [regexp {let reach_22 = gmid_peak \* 0.95 ge 22} $single] [regexp {if reach_22\nmeas dc vgs_22} $single] \
        [regexp {xm1 d g n1 0 sg13_lv_nmos w=5u l=10u} $stack] [regexp {xm2 n1 g 0 0 sg13_lv_nmos w=5u l=10u} $stack] \
        [expr {[string first "vgs_p100" $single] < [string first "vgs_8" $single]}]
} -result {1 1 1 1 1}

# the stack's own method against the single device's: a stack of two 5 um segments reads gm/ID from
# the slope of its sweep and gm from the gain of its noise run, the 10 um device from PSP's gm
test char-stack-against-single {a stack of two 5 um segments against one 10 um device at 8, 15 and 22 S/A: density within 5 %, KF_eq within 10 %} -body {
    set jobs [list [file join $runs stack_two] [arlen::char::noise_deck nmos tt 27 5 10 1 2] \
        [file join $runs stack_one] [arlen::char::noise_deck nmos tt 27 5 10 1 1]]
    set outputs [arlen::ngspice::run $jobs]
    set two [arlen::char::noise_points [file join $runs stack_two] [dict get $outputs [file join $runs stack_two]] nmos 27 5 10 1]
    set one [arlen::char::noise_points [file join $runs stack_one] [dict get $outputs [file join $runs stack_one]] nmos 27 5 10 1]
    set bad {}
    foreach point {8 15 22} {
        foreach {name tolerance} {density 0.05 kf 0.1} {
            if {![near [dict get $two $point $name] [dict get $one $point $name] $tolerance]} {
                lappend bad "$point $name [dict get $two $point $name] against [dict get $one $point $name]"
            }
        }
    }
    set bad
} -result {}

# second simulation along L: single devices of W 5 um at tt 27 C and 15 S/A, at the first bin's
# lower end, inside that bin, and a 20 um stack, against the look-up along L at their own density;
# the bin's own value is held against the run at 0.13 um too
proc alongRuns {} {
    global runs
    if {![info exists ::alongRuns]} {
        set jobs {}
        foreach {name l segments} {short 0.13 1 middle 1.5 1 stack 20 2} {
            lappend jobs [file join $runs along_$name] [arlen::char::noise_deck nmos tt 27 5 $l 1 $segments]
        }
        set outputs [arlen::ngspice::run $jobs]
        set ::alongRuns {}
        foreach {name l segments} {short 0.13 1 middle 1.5 1 stack 20 2} {
            set folder [file join $runs along_$name]
            set fit [dict get [arlen::char::noise_points $folder [dict get $outputs $folder] nmos 27 5 $l 1] 15]
            set gm [dict get $fit gm]
            set simulated [expr {[arlen::char::density_at [dict get $fit frequencies] [dict get $fit spectrum] 100] / ($gm * $gm)}]
            dict set ::alongRuns $name [dict create l $l gm $gm density [dict get $fit density] simulated $simulated]
        }
    }
    return $::alongRuns
}

proc alongRatio {name form} {
    set run [dict get [alongRuns] $name]
    set look [arlen::tables::kf nmos tt 27 [dict get $run l] 5 [dict get $run density] density $form]
    set predicted [arlen::char::predict [dict get $look kf] [dict get $look gamma] [dict get $run gm] 27 5 [dict get $run l] 100]
    expr {$predicted / [dict get $run simulated]}
}

test char-along-second-simulation {the look-up along L predicts .noise at 100 Hz at 0.13 um, 1.5 um and a 20 um stack within 20 % in power} -body {
    lmap name {short middle stack} {
        set ratio [alongRatio $name along]
        list $name [expr {abs($ratio - 1) <= 0.2}]
    }
} -result {{short 1} {middle 1} {stack 1}}

test char-bin-short-end {the bin value of 0.13 to 2 um predicts the run at 0.13 um within a factor of 1.5 in power} -body {
    set ratio [alongRatio short bin]
    expr {$ratio <= 1.5 && $ratio >= 1 / 1.5 ? "within" : [format "ratio %.3f" $ratio]}
} -result within

# second simulation: the fit of the sample device predicts another device of the same bin
test char-second-simulation {the fitted KF predicts .noise at 100 Hz of another W/L in the bin within 20 %, weak-inversion points too} -body {
    set verdicts {}
    foreach row [lindex [regenerated] 1] {
        lappend verdicts [lindex $row 7] [lindex $row end]
    }
    set verdicts
} -result {8 pass 15 pass 22 pass p90 pass p95 pass p98 pass p100 pass}

# the same at the bins and points where the committed check tables hold their least and
# greatest ratio, run again here
test char-second-simulation-extremes {the second simulation passes again at the extreme ratios of both types} -body {
    set verdicts {}
    set r [arlen::tables::index kf_check ratio]
    foreach type {nmos pmos} {
        set rows [dict get [arlen::tables::load kf_check $type] rows]
        foreach row [list [arlen::char::pick $rows $r least] [arlen::char::pick $rows $r greatest]] {
            lassign $row corner temp lengthName widthName
            set lbin {}
            set wbin {}
            foreach bin [dict get $arlen::char::noise length_bins] {
                if {[arlen::char::bin_name $bin] eq $lengthName} {set lbin $bin}
            }
            foreach bin [dict get $arlen::char::noise width_bins] {
                if {[arlen::char::bin_name $bin] eq $widthName} {set wbin $bin}
            }
            set outputs [arlen::ngspice::run [arlen::char::bin_jobs $runs $type $corner $temp $lbin $wbin]]
            foreach check [lindex [arlen::char::bin_rows $runs $outputs $type $corner $temp $lbin $wbin] 1] {
                if {[lindex $check 7] eq [lindex $row 7]} {
                    lappend verdicts [lindex $check end]
                }
            }
        }
    }
    set verdicts
} -result {pass pass pass pass}

test char-within-inside {a ratio just inside the tolerance passes, from either side} -body {
    list [arlen::char::within 1.19 1.0 0.2] [arlen::char::within 0.81 1.0 0.2] [arlen::char::within 1.0 1.19 0.2]
} -result {1 1 1}

test char-within-past {a ratio just past the tolerance fails, from either side} -body {
    list [arlen::char::within 1.21 1.0 0.2] [arlen::char::within 0.79 1.0 0.2] [arlen::char::within 121 100 0.2]
} -result {0 0 0}

test char-within-zero {a density that is not positive fails} -body {
    arlen::char::within 1.0 0 0.2
} -returnCodes error -match glob -result {*not positive*}

test char-regenerate-gmid {one length of one gm/ID table, run again, matches the committed table within 1 %} -body {
    set outputs [arlen::ngspice::run [list [file join $runs gmid] [arlen::char::gmid_deck nmos tt 27 1.14]]]
    set fresh [arlen::char::gmid_rows [file join $runs gmid] tt 27 1.14]
    set committed {}
    foreach row [dict get [arlen::tables::load gmid nmos tt 27] rows] {
        if {[lindex $row 3] == 1.14} {
            lappend committed $row
        }
    }
    set bad 0
    foreach new $fresh old $committed {
        foreach index {4 5 6 7 8 9 10} {
            if {![near [lindex $new $index] [lindex $old $index] $tolerance]} {
                incr bad
            }
        }
    }
    list [expr {[llength $fresh] == [llength $committed] && [llength $fresh] > 100}] $bad
} -result {1 0}

test char-regenerate-rppd {one rppd point, run again, matches the committed table within 1 %} -body {
    set folder [file join $runs rppd]
    set outputs [arlen::ngspice::run [list $folder [arlen::char::resistor_deck wcs -20]]]
    set fresh [lindex [arlen::char::resistor_rows $folder [dict get $outputs $folder] wcs -20] 0]
    set old [lindex [committedRows rppd {0 wcs 1 -20}] 0]
    list [near [lindex $fresh 2] [lindex $old 2] $tolerance] [near [lindex $fresh 3] [lindex $old 3] $tolerance]
} -result {1 1}

# hand calculation: in deep weak inversion gm/ID = 1 / (n UT), with n from the slope of the
# table's own current column between two rows
test char-slope-factor {gm/ID in weak inversion agrees with 1/(n UT) from the table's slope within 3 %} -body {
    set rows {}
    foreach row [dict get [arlen::tables::load gmid nmos tt 27] rows] {
        if {[lindex $row 2] == 0.4 && [lindex $row 3] == 1.14 && ([lindex $row 4] == 0.025 || [lindex $row 4] == 0.05)} {
            lappend rows $row
        }
    }
    lassign $rows first second
    set thermal [expr {$arlen::char::boltzmann * 300.15 / $arlen::char::charge}]
    set slope [expr {([lindex $second 4] - [lindex $first 4]) / ($thermal * log([lindex $second 6] / [lindex $first 6]))}]
    set table [expr {sqrt([lindex $first 5] * [lindex $second 5])}]
    list [expr {$slope > 1.0 && $slope < 1.6}] [near $table [expr {1 / ($slope * $thermal)}] 0.03]
} -result {1 1}

proc gmidRow {type corner temp vds l vgs} {
    lindex [committedRows [list gmid $type $corner $temp] [list 2 $vds 3 $l 4 $vgs]] 0
}

# every bin at every point holds two rows above 0.85 of the device's own peak gm/ID and one
# within 3 % of it; the peak is the p100 row, which the deck sets at the sweep's greatest gm/ID
test char-peak-coverage {the KF tables reach the peak of gm/ID in every bin at every point} -body {
    set short {}
    set groups 0
    set g [arlen::tables::index kf gmid_s_per_a]
    set name [arlen::tables::index kf point]
    foreach type {nmos pmos} {
        set peaks {}
        set rows [dict get [arlen::tables::load kf $type] rows]
        foreach row $rows {
            if {[lindex $row $name] eq "p100"} {
                dict set peaks [lrange $row 0 3] [lindex $row $g]
            }
        }
        foreach key [dict keys $peaks] {
            set above 0
            set near 0
            foreach row $rows {
                if {[lrange $row 0 3] ne $key} continue
                set ratio [expr {[lindex $row $g] / [dict get $peaks $key]}]
                if {$ratio > 0.85} {incr above}
                if {$ratio >= 0.97} {incr near}
            }
            incr groups
            if {$above < 2 || $near < 1} {
                lappend short "$type $key"
            }
        }
    }
    list $groups $short
} -result {270 {}}

# a table row in deep weak inversion (L 1.14 um, VGS 25 and 50 mV) against the density look-up
# halfway between them: gm/ID there against 1/(n UT) with n from the rows' own slope
test char-weak-side {the density look-up's weak-inversion side gives gm/ID = 1/(n UT) within 3 %} -body {
    set first [gmidRow nmos tt 27 0.4 1.14 0.025]
    set second [gmidRow nmos tt 27 0.4 1.14 0.05]
    set thermal [expr {$arlen::char::boltzmann * 300.15 / $arlen::char::charge}]
    set slope [expr {0.025 / ($thermal * log([lindex $second 6] / [lindex $first 6]))}]
    set point [arlen::tables::density nmos tt 27 0.4 1.14 [expr {sqrt([lindex $first 6] * [lindex $second 6])}]]
    set peak [arlen::tables::gmid nmos tt 27 0.4 1.14 [expr {0.99 * [lindex $second 5]}]]
    list [expr {$slope > 1.0 && $slope < 1.6}] [near [dict get $point gmid_s_per_a] [expr {1 / ($slope * $thermal)}] 0.03] \
        [expr {[dict get $point id_wl_a] < [dict get $peak id_wl_a]}]
} -result {1 1 1}

# hand calculation: in weak inversion ID rises as 1 - exp(-VDS/UT), so gds/ID at VDS 0.1 V is
# exp(-VDS/UT) / (UT (1 - exp(-VDS/UT))) plus the Early slope, read as gds/ID at 0.4 V
test char-low-vds-hand {gds/ID at VDS 0.1 V in weak inversion agrees with exp(-VDS/UT) and the Early slope within 15 %} -body {
    set thermal [expr {$arlen::char::boltzmann * 300.15 / $arlen::char::charge}]
    set low [gmidRow nmos tt 27 0.1 10 0.1]
    set saturated [gmidRow nmos tt 27 0.4 10 0.1]
    set decay [expr {exp(-0.1 / $thermal)}]
    set hand [expr {$decay / ($thermal * (1 - $decay)) + [lindex $saturated 7]}]
    set lookup [arlen::tables::density nmos tt 27 0.1 10 [lindex $low 6]]
    list [near [lindex $low 7] $hand 0.15] [near [dict get $lookup gds_id_per_v] $hand 0.15] \
        [expr {[lindex $low 7] > 2 * [lindex $saturated 7]}]
} -result {1 1 1}

test char-low-vds-refused {a drain voltage just under the lowest of the table is refused with the figure} -body {
    arlen::tables::gmid nmos tt 27 0.049 1.14 15
} -returnCodes error -result {tables: VDS 0.049 V outside the nmos tt 27 C table (0.05 to 0.6 V)}

# second simulation: one device of the table's width and length at VDS 0.3 V, between the table's
# 0.2 and 0.4 V, read where its own gm/ID is 15 S/A
proc vdsRun {type l vds target} {
    global runs
    set model [arlen::char::model $type]
    set wiring [arlen::char::sources $type]
    set path @n.xm.n$model
    set deck "[arlen::char::header "drain voltage check of $model" $type tt 27]"
    append deck "[format [dict get $wiring drain] "" ""] $vds\n[dict get $wiring gate] 0\n"
    append deck "xm dd g 0 0 $model w=10u l=${l}u ng=1\n[arlen::char::control_head]"
    append deck "save all $path\[gm\] $path\[ids\] $path\[gds\]\ndc vg 0 1.2 0.001\n"
    append deck "let gmid = $path\[gm\] / abs($path\[ids\])\nlet density = abs($path\[ids\]) * $l / 10\n"
    append deck "let gdsid = abs($path\[gds\] / $path\[ids\])\n"
    append deck "meas dc density_at find density when gmid=$target fall=last\n"
    append deck "meas dc gdsid_at find gdsid when gmid=$target fall=last\n.endc\n.end\n"
    set folder [file join $runs vds_$type]
    arlen::ngspice::values [lindex [arlen::ngspice::run [list $folder $deck] 1] 1] {density_at gdsid_at}
}

proc vdsBetween {type} {
    set run [vdsRun $type 1.14 0.3 15]
    set point [arlen::tables::gmid $type tt 27 0.3 1.14 15]
    list [near [dict get $point id_wl_a] [dict get $run density_at] 0.03] \
        [near [dict get $point gds_id_per_v] [dict get $run gdsid_at] 0.03]
}

test char-vds-between-nmos {an NMOS look-up at VDS 0.3 V agrees with a run at that VDS within 3 % in ID/(W/L) and gds/ID} -body {
    vdsBetween nmos
} -result {1 1}

test char-vds-between-pmos {a PMOS look-up at VSD 0.3 V agrees with a run at that VSD within 3 % in ID/(W/L) and gds/ID} -body {
    vdsBetween pmos
} -result {1 1}

# hand calculations on the committed gm/ID table: gds/ID against the slope between two drain
# voltages, the saturation voltage against 2 / (gm/ID) near gm/ID 8, and Cgg/(W L) in the linear
# region at long L against Cox
test char-table-hand {gds/ID, VDS at saturation and Cgg/(W L) agree with hand values} -body {
    set low [gmidRow nmos tt 27 0.4 1.14 0.3]
    set high [gmidRow nmos tt 27 0.6 1.14 0.3]
    set slope [expr {([lindex $high 6] - [lindex $low 6]) / 0.2 / sqrt([lindex $high 6] * [lindex $low 6])}]
    set column [expr {sqrt([lindex $high 7] * [lindex $low 7])}]
    set strong [gmidRow nmos tt 27 0.4 10 0.375]
    set linear [gmidRow nmos tt 27 0.2 10 1.2]
    list [near $column $slope 0.15] [near [lindex $strong 8] [expr {2 / [lindex $strong 5]}] 0.25] \
        [near [lindex $linear 9] [expr {$arlen::char::cox * 1e3}] 0.25]
} -result {1 1 1}

# hand calculation: rsh of the kit's res_typ over the width the model adds twice (weff and xw),
# and a head of rzspec / W at each end
test char-rppd-hand {the rppd sheet and head resistance at res_typ, 27 C agree with the kit's parameters} -body {
    set channel [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerRES.lib] r]
    set text [read $channel]
    close $channel
    regexp {rsh_rppd\s*=\s*([0-9.]+)} [string range $text [string first ".LIB res_typ\n" $text] end] - sheet
    set row [lindex [committedRows rppd {0 typ 1 27}] 0]
    list [near [lindex $row 2] [expr {$sheet * 0.5 / (0.5 + 0.006 + 0.006)}] 0.01] [near [lindex $row 3] [expr {2 * 35e-6 / 0.5e-6}] 0.01]
} -result {1 1}

# second computation of fT, the white floor and KF_eq from PSP's own operating-point outputs fug,
# sid and sfl (the 1/f density at 1 Hz), and of ID/(W/L) from a device of twice the width
test char-model-outputs {fT, gamma, KF_eq and ID/(W/L) agree with PSP's own outputs and a wider device within 3 %} -body {
    set ft [lindex [committedRows {gmid nmos tt 27} {2 0.4 3 1.14 4 0.3}] 0]
    set fit [lindex [committedRows {kf nmos} {0 tt 1 27 2 5-inf 3 15-100 8 22}] 0]
    set deck "operating point outputs\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append deck "vd d 0 0.4\nvg g 0 0.3\nvg2 g2 0 [lindex $fit 9]\n"
    append deck "xa d g 0 0 sg13_lv_nmos w=10u l=1.14u ng=1\n"
    append deck "xb d g2 0 0 sg13_lv_nmos w=[lindex $fit 6]u l=[lindex $fit 5]u ng=[lindex $fit 7]\n"
    append deck "xc d g 0 0 sg13_lv_nmos w=20u l=2.35u ng=2\n"
    append deck ".control\nset num_threads=1\nop\nlet fug = @n.xa.nsg13_lv_nmos\[fug\]\n"
    append deck "let sid = @n.xb.nsg13_lv_nmos\[sid\]\nlet sfl = @n.xb.nsg13_lv_nmos\[sfl\]\n"
    append deck "let gm = @n.xb.nsg13_lv_nmos\[gm\]\nlet id = @n.xc.nsg13_lv_nmos\[ids\]\n"
    append deck "print fug sid sfl gm id\n.endc\n.end\n"
    set folder [file join $runs model]
    set output [lindex [arlen::ngspice::run [list $folder $deck] 1] 1]
    set values [arlen::ngspice::values $output {fug sid sfl gm id}]
    set gm [dict get $values gm]
    set gamma [expr {[dict get $values sid] / (4 * $arlen::char::boltzmann * 300.15 * $gm)}]
    set kf [expr {[dict get $values sfl] / ($gm * $gm) * $arlen::char::cox * [lindex $fit 6] * 1e-6 * [lindex $fit 5] * 1e-6}]
    set current [lindex [gmidRow nmos tt 27 0.4 2.35 0.3] 6]
    list [near [lindex $ft 10] [dict get $values fug] 0.03] [near [lindex $fit 13] $gamma 0.03] \
        [near [lindex $fit 12] $kf 0.03] [near [expr {$current * 20 / 2.35}] [dict get $values id] 0.03]
} -result {1 1 1 1}

# the same for a weak-inversion row, p95 of the input pair's bin at tt 27 C
test char-model-outputs-weak {KF_eq and gamma of a weak-inversion row agree with PSP's own sfl and sid within 3 %} -body {
    set fit [lindex [committedRows {kf nmos} {0 tt 1 27 2 5-inf 3 15-100 16 p95}] 0]
    set deck "operating point outputs in weak inversion\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append deck "vd d 0 0.4\nvg g 0 [lindex $fit 9]\n"
    append deck "xb d g 0 0 sg13_lv_nmos w=[lindex $fit 6]u l=[lindex $fit 5]u ng=[lindex $fit 7]\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let sid = @n.xb.nsg13_lv_nmos\[sid\]\nlet sfl = @n.xb.nsg13_lv_nmos\[sfl\]\n"
    append deck "let gm = @n.xb.nsg13_lv_nmos\[gm\]\nprint sid sfl gm\n.endc\n.end\n"
    set folder [file join $runs model_weak]
    set values [arlen::ngspice::values [lindex [arlen::ngspice::run [list $folder $deck] 1] 1] {sid sfl gm}]
    set gm [dict get $values gm]
    set gamma [expr {[dict get $values sid] / (4 * $arlen::char::boltzmann * 300.15 * $gm)}]
    set kf [expr {[dict get $values sfl] / ($gm * $gm) * $arlen::char::cox * [lindex $fit 6] * 1e-6 * [lindex $fit 5] * 1e-6}]
    list [expr {[lindex $fit 8] > 28}] [near [lindex $fit 13] $gamma 0.03] [near [lindex $fit 12] $kf 0.03]
} -result {1 1 1}

# hand calculation: a made-up spectrum A/f + B gives back KF = A Cox W L / gm^2 and gamma = B / (4 k T gm)
test char-fit-hand {the fit recovers KF and gamma of a made-up 1/f plus white spectrum} -body {
    set gm 1e-5
    set flicker 1e-20
    set white [expr {4 * $arlen::char::boltzmann * 300.15 * 0.7 * $gm}]
    set frequencies {}
    set density {}
    for {set k 0} {$k <= 90} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        lappend frequencies $f
        lappend density [expr {$flicker / $f + $white}]
    }
    set fit [arlen::char::fit $frequencies $density $gm 27 10 5]
    set kf [expr {$flicker / ($gm * $gm) * $arlen::char::cox * 10e-6 * 5e-6}]
    list [near [dict get $fit kf] $kf 0.002] [near [dict get $fit gamma] 0.7 1e-4] [near [dict get $fit corner] [expr {$flicker / $white}] 0.002]
} -result {1 1 1}

test char-fit-no-white {a spectrum whose 1/f part never falls below the white share fails} -body {
    set frequencies {1 10 100 1000}
    set density {1e-20 1e-21 1e-22 1e-23}
    arlen::char::fit $frequencies $density 1e-5 27 10 5 made-up
} -returnCodes error -match glob -result {char: made-up: no white floor above the corner*}

test char-fit-no-band {a spectrum without a point in the flicker band fails} -body {
    arlen::char::fit {100 1000} {1e-22 1e-23} 1e-5 27 10 5 made-up
} -returnCodes error -result {char: made-up: no point between 1 and 10 Hz}

test char-spectrum-garbled {a garbled .noise output fails} -body {
    arlen::char::spectrum [file join $noise garbled.txt]
} -returnCodes error -match glob -result {*garbled value 'nan'}

test char-spectrum-empty {an empty .noise output fails} -body {
    arlen::char::spectrum [file join $noise empty.txt]
} -returnCodes error -match glob -result {*holds no data}

test char-spectrum-missing {a .noise output that was not written fails} -body {
    arlen::char::spectrum [file join $noise none.txt]
} -returnCodes error -match glob -result {*none.txt not written}

test char-missing-ngspice {characterisation without ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $runs nothing]
} -body {
    arlen::char::version
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice: ngspice is not on PATH}

test char-wrong-type {a device type that the kit file does not name fails} -body {
    arlen::char::noise_deck nokit tt 27 1 1
} -returnCodes error -result {char: no device type 'nokit' (nmos or pmos)}

test char-wrong-corner {a corner that the kit file does not name fails} -body {
    arlen::char::gmid_deck nmos sf 27
} -returnCodes error -result {char: no MOS corner 'sf'}

test char-samples {closed bins are sampled at their centre, open bins at twice the lower edge, checks inside} -body {
    set result {}
    set outside {}
    foreach bin [concat [dict get $arlen::char::noise length_bins] [dict get $arlen::char::noise width_bins]] {
        lassign $bin lower upper
        lappend result [arlen::char::sample $bin]
        foreach point [list [arlen::char::check_point $bin upper] [arlen::char::check_point $bin lower]] {
            if {$point < $lower || ($upper ne "inf" && $point >= $upper) || $point == [arlen::char::sample $bin]} {
                lappend outside $point
            }
        }
    }
    list $result $outside
} -result {{0.51 3.16 10 0.474 2.6 8.22 38.7 200} {}}


proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# made-up KF rows: corner, temperature, bins, origin, L, W, ng, gm/ID, VGS, ID, gm, KF_eq, ...
proc kfRow {point target kf} {
    list {*}$point 5-inf 15-100 document 10 38.7 4 $target 0.2 1e-6 2e-5 $kf 0.7 1000 1e-7 $target
}

test report-committed {the characterisation note is what the report makes of the committed tables} -body {
    expr {[arlen::char::report [file join $root doc templates characterisation.md] [file join $root design fc_ota_hand.sizes.tcl]]
        eq [readText [file join $root doc characterisation.md]]}
} -result 1

test report-first-line {the note names its generator in its first line} -body {
    string match "<!-- generated by bin/arlen char*bin/arlen report*" [lindex [split [readText [file join $root doc characterisation.md]] \n] 0]
} -result 1

test report-favoured {a type is favoured when its KF_eq is the lower at every row, in either order} -body {
    set low [list [kfRow {tt 27} 8 1e-24] [kfRow {ss 85} 8 2e-24]]
    set high [list [kfRow {tt 27} 8 3e-24] [kfRow {ss 85} 8 3e-24]]
    list [lindex [arlen::char::favoured $low $high] 0] [lindex [arlen::char::favoured $high $low] 0] \
        [lindex [arlen::char::favoured $low $high] 1 end] [lindex [arlen::char::favoured $low $high] 2 end]
} -result {nmos pmos 1.5 3.0}

test report-favoured-split {a split between rows favours neither type} -body {
    set nmos [list [kfRow {tt 27} 8 1e-24] [kfRow {ss 85} 8 3e-24]]
    set pmos [list [kfRow {tt 27} 8 2e-24] [kfRow {ss 85} 8 2e-24]]
    lindex [arlen::char::favoured $nmos $pmos] 0
} -result neither

test report-favoured-unmatched {tables of different rows fail} -body {
    arlen::char::favoured [list [kfRow {tt 27} 8 1e-24]] [list [kfRow {ss 85} 8 2e-24]]
} -returnCodes error -match glob -result {char: no NMOS row for*}

test report-greatest-least {the greatest and least rows, with unequal values in both orders} -body {
    set rows {{a 1} {b 3} {c 2}}
    list [arlen::char::greatest $rows 1] [arlen::char::greatest [lreverse $rows] 1] \
        [arlen::char::least $rows 1] [arlen::char::least [lreverse $rows] 1]
} -result {{b 3} {b 3} {a 1} {a 1}}

test report-no-rows {a pick from no rows fails} -body {
    arlen::char::greatest {} 1
} -returnCodes error -result {char: no rows to pick from}

test report-unknown-figure {a template figure that the report does not fill fails} -setup {
    file mkdir $runs
    set template [file join $runs template.md]
    set channel [open $template w]
    puts $channel "@GENERATOR@\n@DECKS@ decks, @UNKNOWN@"
    close $channel
} -body {
    arlen::char::report $template [file join $root design fc_ota_hand.sizes.tcl]
} -returnCodes error -match glob -result {char: *template.md: no figure for @UNKNOWN@}

test char-end-spread {every bin's value lies within a factor of 1.5 in power of its end devices, read at their own density} -body {
    set misses {}
    foreach entry [arlen::char::spreads] {
        lassign $entry type lengthName widthName spread
        if {[arlen::char::beyond [lindex [dict get $spread worst] 0] 1.5]} {
            lappend misses "$type $lengthName $widthName"
        }
    }
    set misses
} -result {}

test char-end-spread-pending {signoff/pending holds the rows arlen:char:ends-* that the committed tables give, and no others} -body {
    set channel [open [file join $root signoff pending] r]
    set text [read $channel]
    close $channel
    set committed [lsearch -all -inline [split $text \n] arlen:char:ends-*]
    expr {$committed eq [arlen::char::spread_pending [arlen::char::spreads]]}
} -result 1

test report-worst-ratio {the greatest departure from 1 either way, unequal values in both orders} -body {
    set rows {{2.0 a} {0.45 b} {1.2 c}}
    list [lindex [arlen::char::worst_ratio $rows] 1] [lindex [arlen::char::worst_ratio [lreverse $rows]] 1] \
        [lindex [arlen::char::worst_ratio {{0.6 a} {1.7 b}}] 1] [lindex [arlen::char::worst_ratio {{1.7 b} {0.6 a}}] 1]
} -result {b b b b}

test report-beyond {a ratio just past the factor either way is beyond it, one just inside is not} -body {
    list [arlen::char::beyond 1.5001 1.5] [arlen::char::beyond [expr {1 / 1.5001}] 1.5] \
        [arlen::char::beyond 1.4999 1.5] [arlen::char::beyond [expr {1 / 1.4999}] 1.5]
} -result {1 1 0 0}

test report-worst-ratio-garbled {no ratios, a ratio that is text and a ratio of zero fail} -body {
    list [catch {arlen::char::worst_ratio {}} first] $first [catch {arlen::char::worst_ratio {{1.1 a} {x b}}} second] $second \
        [catch {arlen::char::worst_ratio {{0 a}}} third] $third
} -result {1 {char: no ratios to pick from} 1 {char: a ratio of 'x'} 1 {char: a ratio of '0'}}

test report-with-pending {the ends rows replace the old ones in the place of the first, or go last when there were none} -body {
    set old "a  one\narlen:char:ends-x  old\nb  two\narlen:char:ends-y  old\n"
    list [arlen::char::with_pending $old {{arlen:char:ends-z  new}}] [arlen::char::with_pending "a  one\n" {{arlen:char:ends-z  new}}] \
        [arlen::char::with_pending $old {}]
} -result [list "a  one\narlen:char:ends-z  new\nb  two\n" "a  one\narlen:char:ends-z  new\n" "a  one\nb  two\n"]

cleanupTests
