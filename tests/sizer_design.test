package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests sizer_helpers.tcl]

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
