package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen sizer_report.tcl]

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
    set gm1 [expr {2 * acos(-1) * 1e6 * 1.1 * (5e-12 + 0.2e-12)}]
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

test sizer-default {the default spec gives an NMOS input in the window, within budget and at ID8/ID1 of a quarter} -body {
    set window [chosen window]
    list [dict get [sized] choice choice] [chosen n1] [chosen n3] \
        [expr {[dict get $window width] >= [chosen window_min]}] \
        [expr {[lindex [chosen total] 1] < 8e-6 / 1.1}] \
        [expr {[chosen l1] > 5 && [chosen l1] < 10}]
} -result {nmos 8 10 1 1 1}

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
    dict set spec id8_keep 0.85
    set v [dict get [arlen::sizer::size $spec] chosen]
    set short 0
    dict for {point floor} [dict get $v floors] {
        if {[dict get $v devices m8 currents $point] < [dict get $floor floor]} {
            incr short
        }
    }
    list [expr {[dict get $v n3] > 10}] $short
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
    list [near [expr {[dict get $b gm1] / [dict get $a gm1]}] [expr {8.2 / 5.2}] 1e-9] \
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

test sizer-command {bin/arlen size prints the steps and writes the dict} -body {
    set out [file join $scratch out]
    set text [exec [info nameofexecutable] [file join $root bin arlen] size $default $out]
    set written [readText [file join $out mems_readout.tcl]]
    list [string match "sizing *mems_readout.spec*" $text] [dict get $written polarity] [dict get $written n1] \
        [near [dict get $written l1_um] [chosen l1] 1e-9]
} -result {1 n 8 1}

test sizer-hand-core {the hand design's core current lies within 10 % of its operating point at three points} -body {
    set spec [arlen::spec::read $default]
    set sizes [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]
    set hand [arlen::sizer::hand $spec $sizes]
    set rows [arlen::sizer::hand_check $hand $sizes [file join $root views fc_ota.spice] [file join $root build run test_sizer]]
    lmap row [lsearch -all -inline -index 1 $rows ib] {arlen::sizer::check_verdict ib [lindex $row 4]}
} -result {within within within}

test sizer-cascode-vds8-figure {VDS8 of the cascode bias is I R plus UT ln r} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [near [arlen::sizer::cascode_vds8 2e-7 4e5 16 27] [expr {0.08 + $ut * log(16)}] 1e-12] \
        [catch {arlen::sizer::cascode_vds8 2e-7 nan 16 27}] [catch {arlen::sizer::cascode_vds8 2e-7 4e5 0 27}]
} -result {1 1 1}

# R13: the design's cascode bias at tt 27 C, one ngspice operating point against Ib RB2 plus the
# source shift of M7 over MB6 from the tables (UT ln r in weak inversion); the shift times n must miss
test sizer-cascode-vds8-run {VDS8 at tt 27 C lies within 6 mV of Ib RB2 plus the tables' shift, and more than 6 mV from the shift times n} -body {
    set row [lindex [arlen::sizer::cascode_check [file join $root design fc_ota.sizes.tcl] [file join $root views fc_ota.spice] \
        [file join $root build run test_sizer_vds8] {{tt tt typ 27}}] 0]
    set simulated [dict get $row simulated]
    list [expr {abs([dict get $row tables] - $simulated) < 0.006}] [expr {abs([dict get $row slope] - $simulated) > 0.006}] \
        [expr {[dict get $row ratio] > 8}] [expr {[dict get $row n] > 1.1}]
} -result {1 1 1 1}

test sizer-cascode-vds8-literal {VDS8 at tt 27 C lies within 6 mV of Ib RB2 + UT ln r as the plan writes it} -body {
    set row [lindex [arlen::sizer::cascode_check [file join $root design fc_ota.sizes.tcl] [file join $root views fc_ota.spice] \
        [file join $root build run test_sizer_vds8_literal] {{tt tt typ 27}}] 0]
    expr {abs([dict get $row weak] - [dict get $row simulated]) < 0.006}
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
    set text [arlen::sizer::note [file join $root doc templates sizer.md] spec/mems_readout.spec design/fc_ota.sizes.tcl \
        [file join $root views fc_ota.spice] [file join $root build run test_sizer_note]]
    expr {$text eq [readText [file join $root doc sizer.md]]}
} -result 1

file delete -force $scratch
cleanupTests
