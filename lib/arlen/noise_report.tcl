source [file join [file dirname [file normalize [info script]]] noise_check.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]
source [file join [file dirname [file normalize [info script]]] sizer.tcl]

namespace eval arlen::noise {
    # the document's cases; every case shares mun_mup, cox and f with the two-stage case
    variable cases {
        two-stage {input pmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1}
        {folded cascode without M8} {input pmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1
            l8 14 w8 64 id31 1.6 id81 0}
        {folded cascode} {input pmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1
            l8 14 w8 64 id31 1.6 id81 0.6}
        {long M8} {input pmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1
            l8 1000 w8 64 id31 2 id81 1}
        C3 {input nmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1
            l8 1.2 w8 64 id31 1.25 id81 0.25}
    }

    # L1 in um as the document states it
    variable reported {two-stage 4.0 {folded cascode} 3.1}

    # M1 at the pair's width and current (tail of 15 units), M3 and M8 at the gm/ID that the
    # gm/ID tables give the hand design's devices at their nominal currents, tt and 27 C
    variable kit {
        input nmos corner tt temp 27 f 10 w1 80 id1 1.5e-6 vds1 0.4
        l3 20 gmid3 15.2 id3 2.2e-6 vds3 0.4 l8 8 gmid8 14 id8 0.7e-6 vds8 0.2
    }

    # predicted curve: first and last L1 in um and the relative step of its geometric grid, and
    # every how many grid points the note prints it
    variable sweep {from 1 to 30 step 0.02}
    variable every 8

    # R17's case: the hand pair at ff, 27 C and 1 kHz
    variable r17 {corner ff temp 27 f 1000}
}

proc arlen::noise::figure {value {digits 3}} {
    format %.${digits}g $value
}

# long decimals in a message of the tables, cut to four digits
proc arlen::noise::rounded {text} {
    set result ""
    set start 0
    foreach pair [regexp -all -inline -indices {[0-9]+\.[0-9]{5,}(?:e[-+]?[0-9]+)?} $text] {
        lassign $pair first last
        append result [string range $text $start $first-1] [figure [string range $text $first $last] 4]
        set start [expr {$last + 1}]
    }
    append result [string range $text $start end]
}

proc arlen::noise::bin_name {name} {
    lassign [edges $name] lower upper
    expr {$upper == Inf ? "from $lower" : "$lower to $upper"}
}

proc arlen::noise::kf_tables {path} {
    variable types
    if {![file readable $path]} {
        fail "KF tables $path not found"
    }
    if {[catch {source $path} table]} {
        fail "KF tables $path: $table"
    }
    foreach type $types {
        if {[catch {dict get $table $type widths}] || [catch {dict get $table $type lengths}]} {
            fail "KF tables $path hold no $type table"
        }
    }
    return $table
}

proc arlen::noise::kf_markdown {table} {
    set widths [dict get $table nmos widths]
    if {[dict get $table pmos widths] ne $widths} {
        fail "the NMOS and PMOS KF tables hold different width bins"
    }
    set rows {}
    foreach type {nmos pmos} {
        foreach name [table_bins $table $type] {
            set row [list [string toupper $type] [bin_name $name]]
            foreach width $widths {
                lappend row [table_value $table $type $name [lindex [edges $width] 0]]
            }
            lappend rows $row
        }
    }
    arlen::markdown [concat type {{L bin (um)}} [lmap width $widths {format "W [bin_name $width] um"}]] $rows
}

proc arlen::noise::case_markdown {} {
    variable cases
    set rows {}
    dict for {name params} $cases {
        foreach key {mun_mup cox f} {
            if {[dict get $params $key] != [dict get $cases two-stage $key]} {
                fail "case $name differs from the two-stage case in $key"
            }
        }
        set row [list $name [string toupper [dict get $params input]]]
        foreach key {l3 w3 w1 id31 l8 w8 id81} {
            lappend row [expr {[dict exists $params $key] ? [dict get $params $key] : "-"}]
        }
        lappend rows $row
    }
    arlen::markdown {case input {L3 (um)} {W3 (um)} {W1 (um)} ID3/ID1 {L8 (um)} {W8 (um)} ID8/ID1} $rows
}

# winner first, then every note; v2 relative to the winner's
proc arlen::noise::candidates {result} {
    set winner [dict get $result winner]
    set rows {}
    foreach entry [concat [list $winner] [dict get $result notes]] {
        set kind [dict get $entry kind]
        if {$entry eq $winner} {
            set kind "$kind (winner)"
        }
        set remark ""
        if {[dict exists $entry side]} {
            set remark "side [dict get $entry side]"
        } elseif {[dict exists $entry reason]} {
            set remark [rounded [dict get $entry reason]]
        }
        set relative -
        if {[dict exists $entry v2]} {
            set relative [format %.3f [expr {[dict get $entry v2] / [dict get $winner v2]}]]
        }
        lappend rows [list $kind [bin_name [dict get $entry bin]] [figure [dict get $entry l]] $relative $remark]
    }
    arlen::markdown {kind {bin (um)} {L1 (um)} {v2 / v2 of winner} remark} $rows
}

# the closed-form L1 of every bin that reached one, inside its bin or not
proc arlen::noise::bin_lengths {result} {
    set lengths {}
    foreach entry [concat [list [dict get $result winner]] [dict get $result notes]] {
        if {[dict get $entry kind] in {stationary outside-bin}} {
            dict set lengths [dict get $entry bin] [dict get $entry l]
        }
    }
    return $lengths
}

proc arlen::noise::two_stage_figures {table} {
    variable cases
    variable reported
    set result [document_optimum 2s $table [dict get $cases two-stage]]
    set winner [dict get $result v2]
    set lower {}
    foreach entry [dict get $result notes] {
        if {[dict get $entry kind] eq "edge" && [dict get $entry v2] < $winner} {
            lappend lower "The edge at [figure [dict get $entry l]] um (side [dict get $entry side]) predicts\
                [format %.3f [expr {[dict get $entry v2] / $winner}]] of the winner's noise, but it is only listed\
                because a bin holds its own solution."
        }
    }
    list @2S_L1@ [figure [dict get $result l1]] @2S_BIN@ [bin_name [dict get $result bin]] \
        @2S_V2@ [figure [dict get $result v2]] @2S_REPORTED@ [dict get $reported two-stage] \
        @2S_CANDIDATES@ [candidates $result] @2S_EDGES@ [join $lower " "]
}

proc arlen::noise::folded_figures {table} {
    variable cases
    variable reported
    set rows {}
    set lengths {}
    foreach name {{folded cascode without M8} {folded cascode}} {
        set result [document_optimum fc $table [dict get $cases $name]]
        dict set lengths $name [dict get $result l1]
        lappend rows [list $name [dict get $result result] [bin_name [dict get $result bin]] \
            [figure [dict get $result l1]] [figure [dict get $result v2]]]
    }
    set document [dict get $reported {folded cascode}]
    set without [expr {abs([dict get $lengths {folded cascode without M8}] - $document)}]
    set with [expr {abs([dict get $lengths {folded cascode}] - $document)}]
    set closer [expr {$without < $with ? "without the M8 term" : "with it"}]
    list @FC_TABLE@ [arlen::markdown {case result {bin (um)} {L1 (um)} {v2 (V2/Hz)}} $rows] \
        @FC_REPORTED@ $document @FC_CLOSER@ $closer \
        @FC_L8@ [dict get $cases {folded cascode} l8] @FC_W8@ [dict get $cases {folded cascode} w8]
}

proc arlen::noise::relation_figures {table} {
    variable cases
    set two [document_optimum 2s $table [dict get $cases two-stage]]
    set params [dict get $cases {long M8}]
    set folded [document_optimum fc $table $params]
    set twoLengths [bin_lengths $two]
    set foldedLengths [bin_lengths $folded]
    set rows {}
    foreach name [table_bins $table [dict get $params input]] {
        if {![dict exists $twoLengths $name] || ![dict exists $foldedLengths $name]} continue
        set a [dict get $twoLengths $name]
        set b [dict get $foldedLengths $name]
        lappend rows [list [bin_name $name] [figure $a] [figure $b] [format %.4f [expr {$b / $a}]]]
    }
    if {[llength $rows] == 0} {
        fail "no bin holds a closed-form L1 of both the two-stage and the long-M8 case"
    }

    # share of the M8 term in the slope, to show that L8 is long enough
    set type [dict get $params input]
    dict with params {}
    set m3 [expr {[table_kf $table [other $type] $l3 $w3] * [mobility_ratio $type $mun_mup] * $id31 / ($l3 * $l3)}]
    set m8 [expr {[table_kf $table $type $l8 $w8] * $id81 / ($l8 * $l8)}]

    set winners ""
    if {[dict get $two bin] ne [dict get $folded bin]} {
        set winners "The two winners lie in different bins ([bin_name [dict get $two bin]] and\
            [bin_name [dict get $folded bin]] um), so their own ratio is\
            [format %.4f [expr {[dict get $folded l1] / [dict get $two l1]}]]. The relation holds within one bin."
    }
    list @RELATION_TABLE@ [arlen::markdown {{bin (um)} {L1 two-stage (um)} {L1 folded cascode (um)} ratio} $rows] \
        @INVERSE_ROOT@ [format %.4f [expr {1 / sqrt(2)}]] @RELATION_L8@ $l8 \
        @RELATION_SHARE@ [figure [expr {$m8 / $m3}] 2] @RELATION_WINNERS@ $winners
}

proc arlen::noise::c3_figures {table} {
    variable cases
    set params [dict get $cases C3]
    set result [document_optimum fc $table $params]
    set winner [dict get $result winner]
    set polarity [polarity [list arlen::noise::document_optimum fc $table] [dict create nmos $params pmos $params]]
    set rows {}
    foreach type {nmos pmos} {
        lappend rows [list [string toupper $type] [figure [dict get $polarity lengths $type]] \
            [figure [dict get $polarity figures $type]]]
    }
    set l1 [figure [dict get $result l1]]
    set bin [bin_name [dict get $result bin]]
    if {[dict get $result result] eq "edge"} {
        set sentence "In case C3 no bin holds its own solution, so the core returns the edge result L1 = $l1 um,\
            side [dict get $winner side], in the bin $bin um."
    } else {
        set sentence "In case C3 the bin $bin um holds its own solution, L1 = $l1 um."
    }
    list @C3_SENTENCE@ $sentence @C3_CANDIDATES@ [candidates $result] \
        @POLARITY@ [arlen::markdown {input {L1 (um)} {v2 (V2/Hz)}} $rows] \
        @POLARITY_CHOICE@ [string toupper [dict get $polarity choice]] @POLARITY_RULE@ [dict get $polarity rule]
}

proc arlen::noise::kit_figures {} {
    variable kit
    variable sweep
    variable passes
    variable settle
    set result [optimum $kit]
    set l1 [dict get $result l1]
    set form [dict get $result form]
    set here [predicted $kit $l1]
    set settled ""
    if {[dict exists $result winner passes]} {
        set settled " after [dict get $result winner passes] passes"
    }

    set lengths [grid]
    lassign [least [curve $kit $lengths]] best bestV2
    set there [predicted $kit $best]

    # devices
    set m1 [dict get $here m1]
    set rows [list [list M1 [string toupper [dict get $m1 type]] "L1" [dict get $kit w1] [dict get $kit id1] \
        "follows" [dict get $kit vds1]]]
    foreach name {m3 m8} {
        set device [dict get $result $name]
        set digit [string index $name end]
        lappend rows [list [string toupper $name] [string toupper [dict get $device type]] [dict get $device l] \
            [figure [dict get $device w]] [dict get $device id] [dict get $device gmid] [dict get $kit vds$digit]]
    }
    set devices [arlen::markdown {device type {L (um)} {W (um)} {ID (A)} {gm/ID (S/A)} {VDS (V)}} $rows]

    # terms at the closed-form L1
    set rows {}
    set flicker 0.0
    set thermal 0.0
    foreach name {m1 m3 m8} {
        set term [dict get $here terms $name]
        set flicker [expr {$flicker + [dict get $term flicker]}]
        set thermal [expr {$thermal + [dict get $term thermal]}]
        lappend rows [list [string toupper $name] [figure [dict get $term flicker]] [figure [dict get $term thermal]] \
            [format %.3f [expr {([dict get $term flicker] + [dict get $term thermal]) / [dict get $here v2]}]]]
    }
    lappend rows [list sum [figure $flicker] [figure $thermal] [format %.3f [expr {($flicker + $thermal) / [dict get $here v2]}]]]
    set terms [arlen::markdown {device {flicker (V2/Hz)} {thermal (V2/Hz)} {share of v2}} $rows]

    # closed form against the curve
    set mobility1 [expr {[dict get $here m1 mu] * 1e4}]
    set mobility2 [expr {[dict get $there m1 mu] * 1e4}]
    set rows [list \
        [list {L1 (um)} [figure $l1] [figure $best] [format %.3f [expr {$l1 / $best}]]] \
        [list {v2 (V2/Hz)} [figure [dict get $here v2]] [figure $bestV2] [format %.4f [expr {[dict get $here v2] / $bestV2}]]] \
        [list {noise (nV/rtHz)} [figure [expr {sqrt([dict get $here v2]) * 1e9}]] [figure [expr {sqrt($bestV2) * 1e9}]] \
            [format %.4f [expr {sqrt([dict get $here v2] / $bestV2)}]]] \
        [list {gm/ID of M1 (S/A)} [figure [dict get $here m1 gmid]] [figure [dict get $there m1 gmid]] \
            [format %.3f [expr {[dict get $here m1 gmid] / [dict get $there m1 gmid]}]]] \
        [list {mu1 (cm2/Vs)} [figure $mobility1] [figure $mobility2] [format %.3f [expr {$mobility1 / $mobility2}]]]]
    set compare [arlen::markdown {quantity {closed form} {curve minimum} ratio} $rows]

    if {$l1 < $best && $mobility1 < $mobility2} {
        set why "The closed form lands below the curve's minimum. Each pass holds mu1 and KF1 at their values at the\
            current L1, while in weak and moderate inversion the effective mobility of M1 grows with L1, which\
            the derivative behind Eq. (9) does not see."
    } elseif {$l1 < $best} {
        set why "The closed form lands below the curve's minimum."
    } else {
        set why "The closed form lands at or above the curve's minimum."
    }

    # gm/ID range of the fits
    set low Inf
    set high -Inf
    set g [arlen::tables::index kf gmid_s_per_a]
    foreach type {nmos pmos} {
        foreach row [dict get [arlen::tables::load kf $type] rows] {
            set low [expr {min($low, [lindex $row $g])}]
            set high [expr {max($high, [lindex $row $g])}]
        }
    }

    list @KIT_CORNER@ [dict get $kit corner] @KIT_TEMP@ [dict get $kit temp] @KIT_F@ [dict get $kit f] \
        @KIT_DEVICES@ $devices @KIT_COX@ [cox] \
        @PASSES@ $passes @SETTLE@ $settle @SEGMENT@ [figure $arlen::topology::maxLength] \
        @KIT_L1@ [figure $l1 4] @KIT_BIN@ [bin_name [dict get $result bin]] @KIT_RESULT@ [dict get $result result] \
        @KIT_PASSES@ $settled @KIT_GMID1@ [figure [dict get $form gmid1]] \
        @KIT_MU31@ [figure [dict get $form mu31]] @KIT_MU81@ [figure [dict get $form mu81]] \
        @KIT_KF1@ [figure [dict get $form kf1]] @KIT_CANDIDATES@ [candidates $result] \
        @KIT_TERMS@ $terms @KIT_FROM@ [dict get $sweep from] @KIT_TO@ [dict get $sweep to] \
        @KIT_STEP@ [figure [expr {[dict get $sweep step] * 100}]] @KIT_POINTS@ [llength $lengths] \
        @KIT_COMPARE@ $compare @KIT_WHY@ $why @FIT_LOW@ [figure $low] @FIT_HIGH@ [figure $high]
}

# the least point of a curve, and its bin edge when it lies within one grid step of one
proc arlen::noise::least_point {pairs step type} {
    lassign [least $pairs] l v2
    set edge -
    foreach name [dict get [arlen::tables::kf_bins $type] lengths] {
        set upper [lindex [edges $name] 1]
        if {$upper < Inf && abs(log($l / $upper)) <= log(1 + $step) * (1 + 1e-9)} {
            set edge $upper
        }
    }
    list $l $v2 $edge
}

# the predicted curve of the hand design's pair read along L and in the bin form, every few grid
# points and each curve's least point, and the least points of R17's case (ff, 27 C, 1 kHz)
proc arlen::noise::along_figures {} {
    variable kit
    variable sweep
    variable every
    variable r17
    set lengths [grid]
    set along [curve $kit $lengths along]
    set bin [curve $kit $lengths bin]
    set rows {}
    set index 0
    foreach {l a} $along {- b} $bin {
        if {$index % $every == 0 || $index == [llength $lengths] - 1} {
            lappend rows [list [figure $l 4] [figure [expr {sqrt($a) * 1e9}] 5] [figure [expr {sqrt($b) * 1e9}] 5] \
                [format %.4f [expr {$b / $a}]]]
        }
        incr index
    }
    set curves [arlen::markdown {{L1 (um)} {along L (nV/rtHz)} {bin form (nV/rtHz)} {bin / along in power}} $rows]
    set step [dict get $sweep step]
    set rows {}
    foreach {name params} [list "hand pair, [dict get $kit corner] [dict get $kit temp] C, [dict get $kit f] Hz" $kit \
            "R17: hand pair, [dict get $r17 corner] [dict get $r17 temp] C, [dict get $r17 f] Hz" [dict merge $kit $r17]] {
        foreach form {along bin} {
            lassign [least_point [curve $params $lengths $form] $step [input $params]] l v2 edge
            lappend rows [list $name $form [figure $l 4] [figure [expr {sqrt($v2) * 1e9}] 5] \
                [expr {$edge eq "-" ? "-" : "within one step of $edge um"}]]
        }
    }
    list @ALONG_EVERY@ $every @ALONG_CURVES@ $curves \
        @ALONG_LEAST@ [arlen::markdown {case {KF form} {least L1 (um)} {noise (nV/rtHz)} {bin edge}} $rows]
}

proc arlen::noise::grid {} {
    variable sweep
    set lengths {}
    for {set l [dict get $sweep from]} {$l <= [dict get $sweep to] * (1 + 1e-9)} {set l [expr {$l * (1 + [dict get $sweep step])}]} {
        lappend lengths $l
    }
    return $lengths
}

# the closed form of one pair solved with each bin's value and with each bin's two end values; the
# stationary points as bin:L1, and the winner
proc arlen::noise::end_solutions {params} {
    set result {}
    foreach form {bin lower upper} {
        set solved [optimum [dict replace $params kf_form $form]]
        set points {}
        foreach entry [concat [list [dict get $solved winner]] [dict get $solved notes]] {
            if {[dict get $entry kind] eq "stationary"} {
                lappend points [list [dict get $entry bin] [dict get $entry l]]
            }
        }
        dict set result $form [dict create kind [dict get $solved result] bin [dict get $solved bin] \
            l1 [dict get $solved l1] points [lsort -index 0 $points]]
    }
    return $result
}

# a change against the bin form: the winner's kind or bin, or the bins that hold a stationary point
proc arlen::noise::end_change {base other} {
    set changes {}
    if {[dict get $base kind] ne [dict get $other kind] || [dict get $base bin] ne [dict get $other bin]} {
        lappend changes winner
    }
    if {[lmap p [dict get $base points] {lindex $p 0}] ne [lmap p [dict get $other points] {lindex $p 0}]} {
        lappend changes "stationary set"
    }
    return $changes
}

proc arlen::noise::points_text {points} {
    if {[llength $points] == 0} {
        return none
    }
    join [lmap p $points {format "%s um in %s" [figure [lindex $p 1] 4] [bin_name [lindex $p 0]]}] ", "
}

# the closed form at the bin ends (R24) for the hand design's pair and the sizer's pair, at 10 Hz
# and the spec's noise frequency; the cases that change, with both lengths
proc arlen::noise::end_figures {spec} {
    variable kit
    set sized [dict get [arlen::sizer::size [arlen::spec::read $spec]] chosen params]
    set frequency [dict get [arlen::spec::read $spec] noise_frequency]
    set rows {}
    set changed {}
    foreach {name params} [list "hand pair, [dict get $kit corner] [dict get $kit temp] C" $kit \
            "sizer's pair, [dict get $sized corner] [dict get $sized temp] C" $sized] {
        foreach f [list 10 $frequency] {
            set solutions [end_solutions [dict replace $params f $f]]
            set base [dict get $solutions bin]
            foreach form {bin lower upper} {
                set one [dict get $solutions $form]
                set change [expr {$form eq "bin" ? "" : [end_change $base $one]}]
                lappend rows [list $name [figure $f 4] $form "[dict get $one kind] [figure [dict get $one l1] 4] um in [bin_name [dict get $one bin]]" \
                    [points_text [dict get $one points]] [expr {$change eq "" ? "-" : [join $change ", "]}]]
                if {$change ne ""} {
                    lappend changed [list $name $f $form [dict get $base l1] [dict get $one l1] $change]
                }
            }
        }
    }
    set text [expr {[llength $changed] == 0 ? "No case changes its winner or its set of stationary points." : ""}]
    if {[llength $changed]} {
        set parts [lmap c $changed {
            lassign $c name f form l1 l2 change
            format "%s at %s Hz with the %s ends (%s: %s um with the bins' values, %s um with the ends)" \
                $name [figure $f 4] $form [join $change " and "] [figure $l1 4] [figure $l2 4]
        }]
        set text "Listed, with both lengths: [join $parts {; }]."
    }
    list @ENDS_TABLE@ [arlen::markdown {pair {f (Hz)} {KF form} winner {stationary points} {change against the bins' values}} $rows] \
        @ENDS_CHANGED@ $text @SIZED_W1@ [figure [dict get $sized w1] 4]
}

# the hand design's predicted noise against the noise bench on its schematic, and the fits at
# the pair's own bias
proc arlen::noise::check_figures {sizes base} {
    variable checkLimit
    set runs [check_runs $base $sizes]
    set rows {}
    set misses 0
    set low Inf
    set high 0
    foreach row [check_rows $sizes $runs] {
        lassign $row name temp f predicted simulated ratio verdict
        if {$verdict ne "within"} {
            incr misses
        }
        set low [expr {min($low, $ratio)}]
        set high [expr {max($high, $ratio)}]
        lappend rows [list "$name $temp C" $f [figure $predicted 4] [figure $simulated 5] [format %.3f $ratio] $verdict]
    }
    set check [arlen::markdown {point {f (Hz)} {predicted (nV/rtHz)} {simulated (nV/rtHz)} {ratio in power} verdict} $rows]
    if {$misses == 0} {
        set verdict "Every ratio lies within 1/$checkLimit to $checkLimit, from [format %.3f $low] to [format %.3f $high]."
    } else {
        set verdict "$misses of [llength $rows] ratios lie outside 1/$checkLimit to $checkLimit and stand as misses."
    }
    set rows {}
    foreach row [pair_rows $sizes $runs] {
        lassign $row name temp id density gmid kf gamma
        lappend rows [list "$name $temp C" [figure [expr {$id * 1e6}] 4] [figure $density 4] [figure $gmid 4] \
            [figure $kf 4] [figure $gamma 4]]
    }
    list @CHECK@ $check @CHECK_VERDICT@ $verdict @CHECK_LIMIT@ $checkLimit \
        @PAIR_BIAS@ [arlen::markdown {point {ID1 (uA)} {ID/(W/L) (A)} {gm/ID (S/A)} {KF_eq (V2 F)} gamma_eff} $rows]
}

# the note: the template with every figure computed by the core
proc arlen::noise::report {template fixture {sizes {}} {base {}} {spec {}}} {
    variable root
    if {$spec eq ""} {
        set spec [file join $root spec mems_readout.spec]
    }
    if {$sizes eq ""} {
        set sizes [file join $root design fc_ota_hand.sizes.tcl]
    }
    if {$base eq ""} {
        set base [file join $root build run core]
    }
    if {![file readable $template]} {
        fail "template $template not found"
    }
    set table [kf_tables $fixture]
    set common [dict get $arlen::noise::cases two-stage]
    set map [list \
        @GENERATOR@ "<!-- generated by bin/arlen core (lib/arlen/noise.tcl) from the document's KF tables and the tables in char/sg13g2; bin/arlen core fills in doc/templates/equation_core.md -->" \
        @KF_TABLES@ [kf_markdown $table] \
        @MERGED@ [lindex [edges [lindex [table_bins $table nmos] 0]] 1] \
        @CASES@ [case_markdown] \
        @MUN_MUP@ [dict get $common mun_mup] @COX@ [dict get $common cox] @FREQUENCY@ [dict get $common f] \
        {*}[two_stage_figures $table] \
        {*}[folded_figures $table] \
        {*}[relation_figures $table] \
        {*}[c3_figures $table] \
        {*}[kit_figures] \
        {*}[along_figures] \
        {*}[end_figures $spec] \
        {*}[check_figures $sizes $base]]
    if {[catch {arlen::fill $template $map} text]} {
        fail $text
    }
    regsub -all {\n{3,}} $text "\n\n"
}
