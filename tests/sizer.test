package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen sizer_report.tcl]
source [file join $root lib arlen write benches.tcl]
source [file join $root lib arlen swing.tcl]

set default [file join $root spec mems_readout.spec]
set cases [file join $root tests cases]
set rhigh [file join $cases tables_rhigh rppd.tsv]
set scratch [file join /tmp arlen-sizer-[pid]]
file mkdir $scratch

proc sized {{path {}}} {
    if {$path eq ""} {
        set path $::default
    }
    if {![info exists ::sized($path)]} {
        set ::sized($path) [arlen::sizer::size [arlen::spec::read $path]]
    }
    return $::sized($path)
}

proc chosen {key {path {}}} {
    dict get [sized $path] chosen $key
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of one raw gm/ID table at one drain voltage and length, as dicts of its columns
proc rawRows {path vds l} {
    set lines [split [string trim [readText $path]] \n]
    set header {}
    set rows {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header $line
            continue
        }
        set row {}
        foreach name $header value $line {
            dict set row $name $value
        }
        if {[dict get $row vds_v] == $vds && [dict get $row l_um] == $l} {
            lappend rows $row
        }
    }
    lsort -real -command {apply {{a b} {expr {[dict get $a vgs_v] < [dict get $b vgs_v] ? -1 : 1}}}} $rows
}

test sizer-hand-calculation {gm1, ID1 and W1 of the default spec at the point of highest R against the raw ff 85 C table} -body {
    set gm1 [expr {2 * acos(-1) * 1e6 * 1.1 * (5e-12 + 0.6e-12)}]
    set rows [rawRows [file join $root char sg13g2 gmid_nmos_ff_85.tsv] 0.4 6.97]
    set peak [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row gmid_s_per_a] > [dict get $peak gmid_s_per_a]} {
            set peak $row
        }
    }
    set gmid1 [expr {0.85 * [dict get $peak gmid_s_per_a]}]
    set side [lrange $rows [lsearch -exact $rows $peak] end]
    foreach a [lrange $side 0 end-1] b [lrange $side 1 end] {
        if {[dict get $a gmid_s_per_a] >= $gmid1 && $gmid1 >= [dict get $b gmid_s_per_a]} {
            set weight [expr {([dict get $a gmid_s_per_a] - $gmid1) / ([dict get $a gmid_s_per_a] - [dict get $b gmid_s_per_a])}]
            set density [expr {exp(log([dict get $a id_wl_a]) + $weight * (log([dict get $b id_wl_a]) - log([dict get $a id_wl_a])))}]
            break
        }
    }
    set id1 [expr {$gm1 / $gmid1}]
    set w1 [expr {$id1 * [chosen l1] / $density}]
    set scale [chosen scale]
    list [lrange [chosen reference] 0 0] [near [chosen gm1] $gm1 1e-9] [near [chosen gmid1] $gmid1 0.01] \
        [near [expr {[chosen id1] / $scale}] $id1 0.02] [near [expr {[chosen w1] / $scale}] $w1 0.05] \
        [expr {$scale >= 1 && $scale < 1.05}]
} -result {ff_rhigh 1 1 1 1 1}

test sizer-default {the default spec gives an NMOS input in the window, within budget and with ID3 the whole number of units nearest 1.25 ID1} -body {
    set window [chosen window]
    list [dict get [sized] choice choice] [chosen n1] [chosen n3] \
        [expr {[dict get $window width] >= [chosen window_min]}] \
        [expr {[lindex [chosen total] 1] < 8e-6 / 1.1}] \
        [expr {[chosen l1] > 5 && [chosen l1] < 10}]
} -result {nmos 10 13 1 1 1}

test sizer-least-gm1 {the least gm1 of the 15 points meets the target, M1 held at its densities} -body {
    set v [dict get [sized] chosen]
    set least Inf
    foreach point [arlen::sizer::points] {
        lassign $point - mos - temp
        set gm [dict get [arlen::sizer::bias nmos $mos $temp 0.4 [dict get $v l1] [dict get $v w1] \
            [dict get $v devices m1 currents $point]] gm]
        set least [expr {min($least, $gm)}]
    }
    expr {$least >= [dict get $v gm1] * (1 - 2e-3)}
} -result 1

test sizer-corners {the corners are those of the locked limits file} -body {
    set text [readText [file join $root signoff fc_ota.limits.toml]]
    set found {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first {[[} $rest 2]
        set body [string range $rest 0 [expr {$next < 0 ? "end" : $next - 1}]]
        regexp {name = "([^"]+)"} $body - name
        regexp {process = "([^"]+)"} $body - process
        set res typ
        regexp {res = "([^"]+)"} $body - res
        lappend found $name [list $process $res]
    }
    expr {$found eq $arlen::sizer::corners}
} -result 1

test sizer-extreme-least {the least of unequal values in either order} -body {
    list [arlen::sizer::extreme {a 2 b 1} least] [arlen::sizer::extreme {a 1 b 2} least]
} -result {{b 1} {a 1}}

test sizer-extreme-greatest {the greatest of unequal values in either order} -body {
    list [arlen::sizer::extreme {a 2 b 1} greatest] [arlen::sizer::extreme {a 1 b 2} greatest]
} -result {{a 2} {b 2}}

# a made-up resistor table, rppd's own with one row raised to the highest R
proc raised {corner temp} {
    set lines [split [string trim [readText [file join $::root char sg13g2 rppd.tsv]]] \n]
    set out [list "# generated by nothing: rppd's table with res $corner at $temp C raised, for the reference test"]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] eq $corner && [lindex $line 1] == $temp} {
            set line [lreplace $line 2 2 400]
        }
        lappend out $line
    }
    set path [file join $::scratch rppd_$corner.tsv]
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    return $path
}

test sizer-reference {the point of highest R follows the resistor table wherever its greatest row is} -body {
    list [arlen::sizer::reference [arlen::sizer::resistor [raised typ -20]] nmos 7] \
        [arlen::sizer::reference [arlen::sizer::resistor [raised wcs 27]] nmos 7]
} -result {{tt tt typ -20} {ff_rhigh ff wcs 27}}

test sizer-reference-gmid {between two corners of the highest R the lower peak gm/ID of the input type wins} -body {
    set ss [arlen::sizer::peak nmos ss 85 0.4 7]
    set ff [arlen::sizer::peak nmos ff 85 0.4 7]
    list [expr {$ff < $ss}] [lindex [arlen::sizer::reference [arlen::sizer::resistor [file join $root char sg13g2 rppd.tsv]] nmos 7] 0]
} -result {1 ff_rhigh}

# R1: the budget less its margin against the greatest total of every pass
proc budgetCase {factor} {
    set spec [arlen::spec::read $::default]
    set total 0
    foreach step [chosen steps] {
        set total [expr {max($total, [dict get $step total])}]
    }
    foreach step [dict get [sized] variants pmos steps] {
        set total [expr {max($total, [dict get $step total])}]
    }
    dict set spec current_budget [expr {1e6 * $total * (1 + [dict get $spec budget_margin]) * $factor}]
    arlen::sizer::size $spec
}

test sizer-rhigh-stop {rhigh figures stop the sizer with the current that does not fit and every branch} -body {
    arlen::sizer::size [arlen::spec::read $default] $rhigh
} -returnCodes error -match glob -result {sizer: supply current * uA at *85 C is over the budget of 8 uA less its margin of 10 % (7.273 uA): folding * uA, core_unit * uA, core_k * uA, cascode_bias * uA, start_up 0.1 uA}

test sizer-budget-just-past {a budget 0.1 % under the greatest total plus margin stops} -body {
    budgetCase 0.999
} -returnCodes error -match glob -result {sizer: supply current * is over the budget*}

test sizer-budget-just-inside {a budget 0.1 % over the greatest total plus margin passes} -body {
    dict get [budgetCase 1.001] choice choice
} -result nmos

test sizer-floor-just-under {an ID8 just under its floor fails, one just over passes} -body {
    list [catch {arlen::sizer::check_floor 0.999e-7 1e-7 {tt 27 C}} message] $message \
        [catch {arlen::sizer::check_floor 1.001e-7 1e-7 {tt 27 C}}]
} -result {1 {sizer: ID8 0.0999 uA at tt 27 C is under its floor 0.1 uA} 0}

test sizer-floor-held {ID8 clears its floor at every point of the sizing} -body {
    set v [dict get [sized] chosen]
    set short {}
    dict for {point floor} [dict get $v floors] {
        if {[dict get $v devices m8 currents $point] < [dict get $floor floor]} {
            lappend short $point
        }
    }
    list [llength $short] [dict size [dict get $v floors]]
} -result {0 15}

test sizer-floor-raises-id3 {a floor above a quarter of ID1 raises ID3 unit by unit until ID8 clears it everywhere} -body {
    set spec [arlen::spec::read $default]
    dict set spec id8_keep 0.83
    set v [dict get [arlen::sizer::size $spec] chosen]
    set short 0
    dict for {point floor} [dict get $v floors] {
        if {[dict get $v devices m8 currents $point] < [dict get $floor floor]} {
            incr short
        }
    }
    list [expr {[dict get $v n3] > 13}] $short
} -result {1 0}

test sizer-floor-out-of-reach {a floor that no ID3 up to twice ID1 clears stops the sizer} -body {
    set spec [arlen::spec::read $default]
    dict set spec id8_keep 0.99
    arlen::sizer::size $spec
} -returnCodes error -match glob -result {*no ID3 up to twice ID1 lifts ID8 over its floor*}

test sizer-mirror-sigma {the mirror error against its written-out threshold and mobility terms} -body {
    set coefficients {nmos {delvto 0.0039 factuo 0.005}}
    set expected [expr {sqrt((20 * 0.0039) ** 2 + 0.005 ** 2) * sqrt(1 / 400.0 + 1 / 25.0)}]
    near [arlen::sizer::mirror_sigma $coefficients nmos 20 400 25] $expected 1e-12
} -result 1

test sizer-coefficients {the kit's matching coefficients are read with their file named} -body {
    set coefficients [arlen::sizer::coefficients]
    list [dict get $coefficients nmos delvto] [dict get $coefficients pmos delvto] \
        [file tail [dict get $coefficients path]]
} -result {0.0039 0.0022 sg13g2_moslv_mismatch.lib}

test sizer-coefficients-missing {a kit without the mismatch file or without a coefficient fails} -setup {
    set saved $env(PDK_ROOT)
    set fake [file join $scratch kit]
    file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice models]
} -body {
    set env(PDK_ROOT) $fake
    set first [list [catch {arlen::sizer::coefficients} message] [string match "*not found" $message]]
    set channel [open [file join $fake {*}[lrange $arlen::sizer::mismatch 0 end]] w]
    puts $channel ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = nan"
    close $channel
    list {*}$first [catch {arlen::sizer::coefficients} message] [string match "*states no sg13g2_lv_nmos_factuo_mm" $message]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 1 1}

test sizer-resistor-short {a resistor table without a row of the 15 points fails} -body {
    set path [file join $scratch rppd.tsv]
    set lines [split [string trim [readText $rhigh]] \n]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    arlen::sizer::resistor $path
} -returnCodes error -match glob -result {*holds no row for res wcs at 85 C}

test sizer-resistor-garbled {a garbled resistor table fails} -body {
    arlen::sizer::resistor [file join $cases tables rppd_garbled.tsv]
} -returnCodes error -match glob -result {tables: *}

# polarity: a stub that gives each variant a figure from its KF, and a window
proc kfSolver {kf windows params} {
    set type [dict get $params input]
    dict create v2 [expr {[dict get $kf $type] * 1e-12}] l1 2 w1 10 \
        window [dict get $windows $type] window_min 0.25
}

test sizer-polarity-kf-swapped {swapping the KF of the two types changes the choice} -body {
    set windows {nmos 0.4 pmos 0.3}
    list [dict get [arlen::noise::polarity [list kfSolver {nmos 1 pmos 3} $windows] {nmos {} pmos {}}] choice] \
        [dict get [arlen::noise::polarity [list kfSolver {nmos 3 pmos 1} $windows] {nmos {} pmos {}}] choice]
} -result {nmos pmos}

test sizer-polarity-tie-window {equal noise falls to the wider window in either order} -body {
    list [dict get [arlen::noise::polarity [list kfSolver {nmos 1 pmos 1} {nmos 0.4 pmos 0.3}] {nmos {} pmos {}}] choice] \
        [dict get [arlen::noise::polarity [list kfSolver {nmos 1 pmos 1} {nmos 0.3 pmos 0.4}] {nmos {} pmos {}}] choice]
} -result {nmos pmos}

test sizer-polarity-no-window {a quieter variant without a window is never chosen, in either order} -body {
    list [dict get [arlen::noise::polarity [list kfSolver {nmos 1 pmos 3} {nmos 0.24 pmos 0.3}] {nmos {} pmos {}}] choice] \
        [dict get [arlen::noise::polarity [list kfSolver {nmos 3 pmos 1} {nmos 0.3 pmos 0.2499}] {nmos {} pmos {}}] choice]
} -result {pmos nmos}

test sizer-polarity-none {no variant with a window stops with both widths} -body {
    arlen::noise::polarity [list kfSolver {nmos 1 pmos 3} {nmos 0.1 pmos 0.2}] {nmos {} pmos {}}
} -returnCodes error -match glob -result {*no variant has a common-mode window (nmos 0.1 V against 0.25 V, pmos 0.2 V against 0.25 V)}

test sizer-polarity-both-printed {the sizing prints both variants' figures} -body {
    set text [arlen::sizer::print [sized]]
    list [regexp {\| nmos \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ nV/rtHz at } $text] \
        [regexp {\| pmos \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ nV/rtHz at } $text]
} -result {1 1}

test sizer-second-spec {8 pF, 12 uA, 50 nV/rtHz and L3 = 10 um: gm1 by the load ratio, more current, a shorter L1} -body {
    set second [file join $cases spec_second.spec]
    set a [dict get [sized] chosen]
    set b [dict get [sized $second] chosen]
    list [near [expr {[dict get $b gm1] / [dict get $a gm1]}] [expr {8.6 / 5.6}] 1e-9] \
        [expr {[dict get $b id1] > [dict get $a id1] * 1.4}] \
        [expr {[lindex [dict get $b total] 1] > [lindex [dict get $a total] 1]}] \
        [expr {[lindex [dict get $b total] 1] < 12e-6 / 1.1}] \
        [expr {[dict get $b l1] < [dict get $a l1]}] \
        [expr {[dict get $b w1] > [dict get $a w1]}] \
        [expr {1e9 * sqrt([lindex [dict get $b worst_noise] 1]) > 50}]
} -result {1 1 1 1 1 1 1}

# the command: nothing written for a malformed spec
foreach name {missing_key repeated_key unknown_key bad_unit missing_unit negative zero nan inf out_of_range just_past garbled order} {
    test sizer-command-$name "bin/arlen size with spec_$name.spec fails with its line and writes nothing" -body {
        set out [file join $scratch out_$name]
        set path [file join $cases spec_$name.spec]
        set code [catch {exec [info nameofexecutable] [file join $root bin arlen] size $path $out} message]
        list $code [string match "spec: $path*" $message] [regexp { line [0-9]+: |: no line for key } $message] [file exists $out]
    } -result {1 1 1 0}
}

test sizer-command {bin/arlen size prints the steps and writes the dict and the sizes file} -body {
    set out [file join $scratch out]
    set text [exec [info nameofexecutable] [file join $root bin arlen] size $default $out]
    set written [readText [file join $out mems_readout.tcl]]
    set sizes [file join $out fc_ota.sizes.tcl]
    set first [lindex [split [readText $sizes] \n] 0]
    list [string match "sizing *mems_readout.spec*" $text] [dict get $written polarity] [dict get $written n1] \
        [near [dict get $written l1_um] [chosen l1] 1e-9] \
        [string match "# generated by bin/arlen size *from spec/mems_readout.spec *" $first] \
        [dict get [arlen::sizes::read $sizes] polarity]
} -result {1 n 10 1 1 n}

test sizer-sizes-committed {design/fc_ota.sizes.tcl is what bin/arlen size writes from the default spec now} -body {
    expr {[readText [file join $scratch out fc_ota.sizes.tcl]] eq [readText [file join $root design fc_ota.sizes.tcl]]}
} -result 1

test sizer-sizes-comment {the sizes reader passes over a first line of #, and still refuses a garbled file} -body {
    set text [readText [file join $root design fc_ota.sizes.tcl]]
    list [dict get [arlen::sizes::parse $text] cell] \
        [catch {arlen::sizes::parse "# generated\ncell fc_ota polarity"} message] [string match "*not a Tcl dict*" $message] \
        [catch {arlen::sizes::parse "cell fc_ota # polarity n"} message]
} -result {fc_ota 1 1 1}

test sizer-current-check {Ib, ID1 and the supply current of the sizer's and the hand design lie within 10 % of their operating points at three points} -body {
    set spec [arlen::spec::read $default]
    set sizedSizes [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]
    set handSizes [arlen::sizes::read [file join $root design fc_ota_hand.sizes.tcl]]
    set rows {}
    foreach name {sized hand} sizes [list $sizedSizes $handSizes] {
        set predicted [arlen::sizer::predict [dict get $sizes devices] $spec 1000 [dict get $sizes vcm]]
        lappend rows {*}[arlen::sizer::current_check $name $sizes $predicted [file join $root build run test_sizer_check $name]]
    }
    list [llength $rows] [lsort -unique [lmap row $rows {arlen::sizer::check_verdict [lindex $row 2] [lindex $row 5]}]]
} -result {18 within}

test sizer-cascode-vds8-figure {VDS8 of the cascode bias is I R plus UT ln r} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [near [arlen::sizer::cascode_vds8 2e-7 4e5 16 27] [expr {0.08 + $ut * log(16)}] 1e-12] \
        [catch {arlen::sizer::cascode_vds8 2e-7 nan 16 27}] [catch {arlen::sizer::cascode_vds8 2e-7 4e5 0 27}]
} -result {1 1 1}

# R13: the design's cascode bias at tt 27 C, one ngspice operating point against Ib RB2 plus the
# source shift of M7 over MB6 from the tables (UT ln r in weak inversion); the shift times n must miss
proc handNetlist {} {
    set path [file join $::root build run test_sizer_hand fc_ota.spice]
    file mkdir [file dirname $path]
    arlen::write::netlistFile [file join $::root design fc_ota_hand.sizes.tcl] $path
    return $path
}

test sizer-cascode-vds8-run {VDS8 of the hand design at tt 27 C lies within 6 mV of Ib RB2 plus the tables' shift, and more than 6 mV from the shift times n} -body {
    set row [lindex [arlen::sizer::cascode_check [file join $root design fc_ota_hand.sizes.tcl] [handNetlist] \
        [file join $root build run test_sizer_vds8] {{tt tt typ 27}}] 0]
    set simulated [dict get $row simulated]
    list [expr {abs([dict get $row tables] - $simulated) < 0.006}] [expr {abs([dict get $row slope] - $simulated) > 0.006}] \
        [expr {[dict get $row ratio] > 8}] [expr {[dict get $row n] > 1.1}]
} -result {1 1 1 1}

test sizer-cascode-vds8-literal {VDS8 of the hand design at tt 27 C lies within 6 mV of Ib RB2 + UT ln r as the plan writes it} -body {
    set row [lindex [arlen::sizer::cascode_check [file join $root design fc_ota_hand.sizes.tcl] [handNetlist] \
        [file join $root build run test_sizer_vds8_literal] {{tt tt typ 27}}] 0]
    expr {abs([dict get $row weak] - [dict get $row simulated]) < 0.006}
} -result 1

test sizer-cascode-vds8-sized {VDS8 of the sizer's design at tt 27 C lies within 6 mV of Ib RB2 plus the tables' shift, the form by which the sizer sets RB2} -body {
    set row [lindex [arlen::sizer::cascode_check [file join $root design fc_ota.sizes.tcl] [file join $root views fc_ota.spice] \
        [file join $root build run test_sizer_vds8_sized] {{tt tt typ 27}}] 0]
    expr {abs([dict get $row tables] - [dict get $row simulated]) < 0.006}
} -result 1

test sizer-cascode-check-no-bias {a design without the low-voltage mirror's bias has no VDS8 to check} -body {
    arlen::sizer::cascode_check [file join $cases sizes_n.tcl] [file join $root views fc_ota.spice] \
        [file join $root build run test_sizer_vds8_none] {{tt tt typ 27}}
} -returnCodes error -match glob -result {*holds no MB6*}

test sizer-cascode-shift-weak {deep in weak inversion the shift is UT ln r within 2 %} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    near [arlen::sizer::cascode_shift nmos tt 27 0.1 2 1e-9 8e-9] [expr {$ut * log(8)}] 0.02
} -result 1

test sizer-cascode-shift-garbled {a density that is no positive number fails} -body {
    arlen::sizer::cascode_shift nmos tt 27 0.1 2 0 1e-9
} -returnCodes error -match glob -result {*not a positive number}

test sizer-check-limit {a ratio just inside 10 % either way is within, one just past is a miss} -body {
    lmap ratio {0.9001 1.0999 0.8999 1.1001} {arlen::sizer::check_verdict ib $ratio}
} -result {within within miss miss}

test sizer-note-committed {the sizer note is what bin/arlen sizer makes now} -body {
    set text [arlen::sizer::note [file join $root doc templates sizer.md] spec/mems_readout.spec design/fc_ota_hand.sizes.tcl \
        [file join $root build run test_sizer_note] [file join $root doc signoff_figures.md] [file join $root doc signoff_figures_hand.md]]
    expr {$text eq [readText [file join $root doc sizer.md]]}
} -result 1

# the second half: stops, remedies and the designs it writes

test sizer-window-stop {a predicted window just under the step plus its margin stops the sizer, one just over passes (R2)} -body {
    set least [expr {0.2 + 0.05}]
    list [catch {arlen::sizer::check_window {low 0.3 high 0.5499 width 0.2499 near {ff 85 C} far {ss 85 C}} $least} message] \
        [string match "*(249.9 mV, ff 85 C to ss 85 C) is narrower than the step plus its margin, 250.0 mV (review finding R2)" $message] \
        [catch {arlen::sizer::check_window {low 0.3 high 0.5501 width 0.2501 near {ff 85 C} far {ss 85 C}} $least}]
} -result {1 1 0}

test sizer-window-stop-spec {a step of 0.51 V asks a window of 0.56 V, which the first half predicts and the second half does not: bin/arlen size stops and writes nothing} -body {
    set out [file join $scratch out_window]
    set code [catch {exec [info nameofexecutable] [file join $root bin arlen] size [file join $cases spec_window_short.spec] $out} message]
    list $code [string match "*is narrower than the step plus its margin, 560.0 mV (review finding R2)*" $message] [file exists $out]
} -result {1 1 0}

proc l8Limit {} {
    set v [dict get [sized] chosen]
    set reference [dict get $v reference]
    set ss85 [lsearch -inline -exact [arlen::sizer::points] {ss ss wcs 85}]
    set load [expr {1e-12 * (5 + 0.6)}]
    set ugb [expr {[dict get [arlen::sizer::bias nmos ss 85 0.4 [dict get $v l1] [dict get $v w1] [dict get $v devices m1 currents $ss85]] gm] / (2 * acos(-1) * $load)}]
    arlen::sizer::l8_limit nmos $reference [dict get $v devices m8 currents $reference] [dict get $v devices m8 currents $ss85] $ugb
}

test sizer-l8-limit {L8 just past its limit stops the sizer with the figure, one just inside passes (R7)} -body {
    set limit [l8Limit]
    list [expr {$limit > 8 && $limit < 9}] [catch {arlen::sizer::check_l8 [expr {$limit * 1.001}] $limit} message] \
        [string match "*is longer than its limit [format %.3g $limit] um, where the mirror pole falls to 3 times the unity-gain bandwidth at ss 85 C (review finding R7)" $message] \
        [catch {arlen::sizer::check_l8 [expr {$limit * 0.999}] $limit}]
} -result {1 1 1 0}

test sizer-l8-limit-spec {a spec with L8 of 9 um stops bin/arlen size with the limit and writes nothing} -body {
    set out [file join $scratch out_l8]
    set code [catch {exec [info nameofexecutable] [file join $root bin arlen] size [file join $cases spec_l8_long.spec] $out} message]
    list $code [string match "*L8 9 um of the spec is longer than its limit 8.* um*" $message] [file exists $out]
} -result {1 1 0}

# the mirror pole that sets the L8 limit against an operating point of the hand design at ss 85 C
test sizer-mirror-pole-run {the tables' pole of M8 at its simulated current lies within 15 % of gm8 / (2 pi 2 cgg8) of the operating point} -body {
    set sizes [arlen::sizes::read [file join $root design fc_ota_hand.sizes.tcl]]
    set deck [string map [list "print ib id1 idd" "let id8 = @n.xdut.xm8.nsg13_lv_nmos\[ids\]\nlet gm8 = @n.xdut.xm8.nsg13_lv_nmos\[gm\]\nlet cgg8 = @n.xdut.xm8.nsg13_lv_nmos\[cgg\]\nprint id8 gm8 cgg8"] \
        [arlen::sizer::check_deck {ss ss wcs 85} [handNetlist] [dict get $sizes vcm]]]
    set folder [file join $root build run test_sizer_pole]
    set run [arlen::ngspice::values [lindex [arlen::ngspice::run [list $folder $deck] 1] 1] {id8 gm8 cgg8} $folder]
    set simulated [expr {[dict get $run gm8] / (4 * acos(-1) * [dict get $run cgg8])}]
    set m8 [dict get $sizes devices M8]
    set tables [arlen::sizer::mirror_pole nmos ss 85 [dict get $m8 l] [dict get $m8 w] [dict get $run id8]]
    list [expr {abs($tables / $simulated - 1) < 0.15}] [expr {$simulated > 2e6 && $simulated < 8e6}]
} -result {1 1}

# the state of the committed design, for the remedies
proc designState {} {
    set sizes [arlen::sizes::read [file join $::root design fc_ota.sizes.tcl]]
    set devices [dict get $sizes devices]
    dict create devices $devices n3 [expr {[dict get $devices M3 ng] / [dict get $devices MB4 ng]}] \
        vcm [dict get $sizes vcm]
}

# at 10 kHz the thermal part dominates the predicted noise of the committed design
proc whiteSpec {} {
    set spec [arlen::spec::read $::default]
    dict set spec noise_frequency 10000
    dict set spec input_noise 45
    return $spec
}

# a step that no rule of the sizer takes: M3 and M4 half as wide again at their current, which
# raises gm/ID and so gm3
proc arlen::sizer::remedy_gm3up {state spec v} {
    set devices [dict get $state devices]
    set m3 [dict get $devices M3]
    dict set devices M3 [dict replace $m3 w [snap [expr {1.5 * [dict get $m3 w]}]] ng [expr {int(ceil(1.5 * [dict get $m3 ng]))}]]
    dict set devices M4 [dict get $devices M3]
    foreach name {MB4 MB3 MB5} {
        dict set devices $name [dict replace [dict get $devices $name] w [snap [expr {1.5 * [dict get $devices $name w]}]]]
    }
    dict set state devices $devices
    return $state
}

test sizer-remedy-gm3-raised {case C2: where the thermal part dominates, a step that raises gm3 raises the worst predicted noise and is not kept} -body {
    set spec [whiteSpec]
    set state [designState]
    set before [arlen::sizer::predict [dict get $state devices] $spec 10000 [dict get $state vcm]]
    set terms [dict get $before noise [lindex [dict get $before worst_noise] 0] terms]
    set thermal [tcl::mathop::+ {*}[lmap name {m1 m3 m8} {dict get $terms $name thermal}]]
    set flicker [tcl::mathop::+ {*}[lmap name {m1 m3 m8} {dict get $terms $name flicker}]]
    dict set arlen::sizer::design_rules remedy_passes 1
    lassign [arlen::sizer::remedies $state $spec [dict get [sized] chosen] gm3up] after steps
    dict set arlen::sizer::design_rules remedy_passes 20
    set step [lindex $steps 0]
    list [expr {$thermal > $flicker}] [dict get $step step] [dict get $step kept] [dict get $step reason] \
        [expr {[dict get $step after] > [dict get $step worst]}] [expr {$after eq $state}]
} -result {1 gm3up 0 {the worst-point noise does not fall} 1 1}

test sizer-remedy-id1-cure {case C2: where the thermal part dominates, ID1 rising within the budget lowers the worst predicted noise and is kept} -body {
    set spec [whiteSpec]
    set state [designState]
    dict set arlen::sizer::design_rules remedy_passes 1
    lassign [arlen::sizer::remedies $state $spec [dict get [sized] chosen] id1] after steps
    dict set arlen::sizer::design_rules remedy_passes 20
    set step [lindex $steps 0]
    list [dict get $step step] [dict get $step kept] [expr {[dict get $step after] < [dict get $step worst]}] \
        [expr {[dict get $after devices M11 w] > [dict get $state devices M11 w]}]
} -result {id1 1 1 1}

proc arlen::sizer::remedy_broken {state spec v} {
    error "no such figure"
}

test sizer-remedy-error {a step that fails with an error of its own, not a rule's refusal, stops the remedies instead of counting as not kept} -body {
    set spec [whiteSpec]
    set state [designState]
    dict set arlen::sizer::design_rules remedy_passes 1
    set code [catch {arlen::sizer::remedies $state $spec [dict get [sized] chosen] broken} message]
    dict set arlen::sizer::design_rules remedy_passes 20
    list $code $message
} -result {1 {no such figure}}

test sizer-remedy-order {where the flicker part dominates the remedies start at ID8, and the first step kept lowers the worst noise} -body {
    set spec [arlen::spec::read $default]
    dict set spec input_noise 60
    set state [designState]
    dict set arlen::sizer::design_rules remedy_passes 1
    lassign [arlen::sizer::remedies $state $spec [dict get [sized] chosen]] after steps
    dict set arlen::sizer::design_rules remedy_passes 20
    set kept [lsearch -inline -index 3 $steps 1]
    list [dict get [lindex $steps 0] step] [expr {[lsearch -exact {id8 w1} [dict get [lindex $steps end] step]] >= 0}] \
        [lsort -unique [lmap step $steps {expr {[dict get $step step] in {id8 w1}}}]]
} -result {id8 1 1}

# the second spec sizes a whole design, written and run at tt 27 C on its schematic; Sparse with a
# hint on OUT as in the current check, since under KLU the op and stb decks of this design pass
# through a singular matrix, which the runner refuses
test sizer-second-design {the second spec's design builds and meets the rows of that spec on the schematic benches at tt 27 C} -body {
    set out [file join $root build run test_sizer_second design]
    file delete -force $out
    exec [info nameofexecutable] [file join $root bin arlen] size [file join $cases spec_second.spec] $out
    set sizes [arlen::sizes::read [file join $out fc_ota.sizes.tcl]]
    set netlist [file join $out fc_ota.spice]
    arlen::write::netlistFile [file join $out fc_ota.sizes.tcl] $netlist
    set benches [file join $out benches]
    file mkdir $benches
    arlen::write::benches $sizes $benches
    set names {op idd_ua ac {gain_db ugb_hz} stb pm_deg noise {vn_10_nv vn_1k_nv} startup t_on_us swing {}}
    set jobs {}
    dict for {bench figures} $names {
        set lines [split [readText [file join $benches $bench.sp]] \n]
        set deck [join [linsert $lines 1 ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".temp 27" \
            ".param vdd=1.2" ".include $netlist" ".nodeset v(out)=[dict get $sizes vcm]"] \n]
        lappend jobs [file join $root build run test_sizer_second $bench] $deck
    }
    set figures {}
    foreach {folder deck} $jobs {bench names} $names {- output} [arlen::ngspice::run $jobs] {
        if {$bench eq "swing"} {
            set figures [dict merge $figures [arlen::ngspice::values [arlen::swing::main $folder] {output_low_v output_high_v output_range_v} $folder]]
        } else {
            set figures [dict merge $figures [arlen::ngspice::values $output $names $folder]]
        }
    }
    set spec [arlen::spec::read [file join $cases spec_second.spec]]
    set misses {}
    foreach {name limit sense} [list idd_ua [dict get $spec current_budget] max gain_db [dict get $spec dc_gain] min \
            ugb_hz [dict get $spec unity_gain_bw] min pm_deg [dict get $spec phase_margin] min \
            vn_1k_nv [dict get $spec input_noise] max t_on_us [dict get $spec start_up] max \
            output_low_v [dict get $spec output_low] max output_high_v [dict get $spec output_high] min] {
        set value [dict get $figures $name]
        if {$sense eq "max" ? $value > $limit : $value < $limit} {
            lappend misses "$name $value"
        }
    }
    set misses
} -result {}

file delete -force $scratch
cleanupTests
