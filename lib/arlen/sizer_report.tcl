source [file join [file dirname [file normalize [info script]]] sizer.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

proc arlen::sizer::g {value {digits 4}} {
    format %.${digits}g $value
}

proc arlen::sizer::ua {value} {
    format "%.4g uA" [expr {1e6 * $value}]
}

proc arlen::sizer::nv {v2} {
    format "%.4g nV/rtHz" [expr {1e9 * sqrt($v2)}]
}

proc arlen::sizer::hertz {value} {
    if {$value >= 1e3} {
        return "[g [expr {1e-3 * $value}]] kHz"
    }
    return "[g $value] Hz"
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

proc arlen::sizer::at {pair} {
    label [lindex $pair 0]
}

# the steps of the chosen variant, each a title and rows of figure, value and source
proc arlen::sizer::steps {result} {
    set spec [dict get $result spec]
    set v [dict get $result chosen]
    set type [dict get $v type]
    set other [arlen::noise::other $type]
    lassign [dict get $v reference] refName refMos refRes refTemp
    set sheets [resistor [dict get $result resistor]]
    set devices [dict get $v devices]
    set tt [lsearch -inline -index 0 [lsearch -all -inline -index 3 [points] 27] tt]
    lassign [dict get $v least] leastPoint leastGm
    set n1 [dict get $v n1]
    set n3 [dict get $v n3]
    set ib [dict get $v ib]
    set id1 [dict get $v id1]
    set id3 [expr {$n3 * $ib}]
    set id8 [expr {$id3 - $id1}]

    set currents [list \
        [list "gm1 target" "[g [expr {1e6 * [dict get $v gm1]}]] uS" \
            "2 pi [g [expr {1e-6 * [dict get $spec unity_gain_bw]}]] MHz (1 + [g [expr {100 * [dict get $spec ugb_margin]}]] %) ([g [dict get $spec load_cap]] pF + [g [dict get $spec output_cap]] pF)"] \
        [list "point of highest R" [label [dict get $v reference]] \
            "res $refRes $refTemp C at [g [dict get $sheets $refRes,$refTemp] 5] ohm/sq, the highest of the resistor table, with $refMos of the lower peak gm/ID of $type"] \
        [list "gm/ID of M1" "[g [dict get $v gmid1]] S/A" \
            "[rule fraction1] of the peak [g [dict get $v peak1]] S/A, $type $refMos $refTemp C, L [g [dict get $v l1]] um, VDS [vds m1] V"] \
        [list "ID1 at the point of highest R" [ua $id1] \
            "gm1 target over gm/ID, times [format %.4f [dict get $v scale]] for the least gm1 of the 15 points ([g [expr {1e6 * $leastGm}]] uS at [label $leastPoint] before)"] \
        [list "units of the core current Ib" "ID1 = $n1 Ib, ID3 = $n3 Ib, tail [expr {2 * $n1}] Ib" \
            "ID1 a multiple of [rule units_step] units with Ib at tt 27 C ([ua [expr {$ib * [dict get $v ratios $tt]}]]) at most [g [dict get $spec bias_branch]] uA, ID8/ID1 = [g [expr {double($n3 - $n1) / $n1}]]"] \
        [list "Ib" [ua $ib] "ID1 / $n1 at [label [dict get $v reference]]"] \
        [list "ID3, ID8" "[ua $id3], [ua $id8]" "$n3 Ib, ID3 - ID1"] \
        [list "core resistor" "[g [expr {1e-3 * [dict get $v r_reference]}]] kohm" \
            "ln [rule k] / (Ib gm/ID of MB2) at [label [dict get $v reference]], MB2 at 1/[rule k] of the unit density"] \
        [list "supply current" "[ua [lindex [dict get $v total] 1]] at [at [dict get $v total]]" \
            "greatest of the 15 points, against the budget of [g [dict get $spec current_budget]] uA less [g [expr {100 * [dict get $spec budget_margin]}]] %"]]

    set floorPoint [lindex [dict get $v floor_margin] 0]
    set floor [dict get $v floors $floorPoint]
    set coefficients [dict get $v coefficients]
    set id8Floor [list \
        [list "threshold matching" \
            "$type [dict get $coefficients $type delvto] V um, $other [dict get $coefficients $other delvto] V um" \
            "sg13g2_lv_nmos_delvto_mm and sg13g2_lv_pmos_delvto_mm of the kit's sg13g2_moslv_mismatch.lib"] \
        [list "mobility matching" \
            "$type [dict get $coefficients $type factuo] um, $other [dict get $coefficients $other factuo] um" \
            "sg13g2_lv_nmos_factuo_mm and sg13g2_lv_pmos_factuo_mm of the same file"] \
        [list "sigma of ID3 and of the tail" "[format %.3f [expr {100 * [dict get $floor m3]}]] %, [format %.3f [expr {100 * [dict get $floor m11]}]] %" \
            "M3 ([g [dict get $devices m3 w]] um by [g [dict get $devices m3 l]] um) against MB4, M11 ([g [dict get $devices m11 w]] um by [g [dict get $devices m11 l]] um) against MB1, at [label $floorPoint]"] \
        [list "sigma of ID8" [ua [dict get $floor sigma]] "ID3 and ID1 terms in quadrature, at [label $floorPoint]"] \
        [list "ID8 floor" [ua [dict get $floor floor]] \
            "[rule sigmas] sigma over 1 - [g [dict get $spec id8_keep]], so that ID8 keeps [g [expr {100 * [dict get $spec id8_keep]}]] % of itself at [rule sigmas] sigma"] \
        [list "ID8 over its floor" "[format %.3f [lindex [dict get $v floor_margin] 1]] at [at [dict get $v floor_margin]]" "least of the 15 points"]]

    set passes {}
    foreach step [dict get $v steps] {
        lappend passes [list "pass [dict get $step pass]" "L1 [g [dict get $step l1]] um, W1 [g [dict get $step w1]] um" \
            "closed form [g [dict get $step next]] um at the worst noise point [dict get $step worst]"]
    }
    set optimum [dict get $v optimum]
    set worst [dict get $v worst_noise]
    lappend passes \
        [list "L1" "[g [dict get $v l1]] um" "[dict get $optimum result] point of Eq. (9) in the bin [dict get $optimum bin] um, effective mobilities and fitted KF at the working density"] \
        [list "W1" "[g [dict get $v w1]] um" "ID1 L1 over ID/(W/L) [g [dict get $v density1]] A at gm/ID [g [dict get $v gmid1]] S/A"] \
        [list "noise at [hertz [dict get $spec noise_frequency]]" "[nv [lindex $worst 1]] at [at $worst]" "M1, M3 and M8, flicker and thermal, greatest of the 15 points, against [g [dict get $spec input_noise]] nV/rtHz"] \
        [list "noise at 10 Hz" "[nv [lindex [dict get $v worst_noise_10] 1]] at [at [dict get $v worst_noise_10]]" "greatest of the 15 points"]

    set polarity {}
    set choice [dict get $result choice]
    foreach name {nmos pmos} {
        set variant [dict get $result variants $name]
        if {[dict exists $variant failed]} {
            lappend polarity [list $name - - - - "failed: [dict get $variant failed]"]
            continue
        }
        set window [dict get $variant window]
        lappend polarity [list $name "[g [dict get $variant l1]]" "[g [dict get $variant w1]]" \
            "[nv [lindex [dict get $variant worst_noise] 1]] at [at [dict get $variant worst_noise]]" \
            "[format %.3f [dict get $window low]] to [format %.3f [dict get $window high]] V ([format %.3f [dict get $window width]] V)" \
            [expr {$name eq [dict get $choice choice] ? "chosen: [dict get $choice rule]" : "not chosen"}]]
    }
    list currents $currents floor $id8Floor length $passes polarity $polarity
}

proc arlen::sizer::tables {result} {
    set sections [steps $result]
    set titles {currents "Currents" floor "ID8 floor" length "L1 and W1" polarity "Polarity"}
    set blocks {}
    dict for {name rows} $sections {
        if {$name eq "polarity"} {
            set table [arlen::markdown {input {L1 (um)} {W1 (um)} {worst noise} window verdict} $rows]
        } else {
            set table [arlen::markdown {figure value from} $rows]
        }
        dict set blocks $name $table
    }
    return $blocks
}

proc arlen::sizer::print {result} {
    set lines [list "sizing [dict get $result spec path] with the resistor table [relative [dict get $result resistor]]"]
    set titles {currents currents floor {ID8 floor} length {L1 and W1} polarity polarity}
    dict for {name table} [tables $result] {
        lappend lines "" [dict get $titles $name] $table
    }
    join $lines \n
}

# the figures of the sizing as a dict, for the writers of the second half
proc arlen::sizer::summary {result command} {
    set v [dict get $result chosen]
    set ib [dict get $v ib]
    dict create generator $command spec [dict get $result spec path] resistor [relative [dict get $result resistor]] \
        polarity [string index [dict get $v type] 0] input [dict get $v type] \
        choice [dict get $result choice] vcm_window [dict get $v window] \
        gm1_s [dict get $v gm1] reference [dict get $v reference] gmid1 [dict get $v gmid1] \
        id1_a [dict get $v id1] ib_a $ib n1 [dict get $v n1] n3 [dict get $v n3] \
        id3_a [expr {[dict get $v n3] * $ib}] id8_a [expr {([dict get $v n3] - [dict get $v n1]) * $ib}] \
        l1_um [dict get $v l1] w1_um [dict get $v w1] r_core_ohm [dict get $v r_reference] \
        devices [dict map {name device} [dict get $v devices] {dict remove $device currents}] \
        currents [dict map {name device} [dict get $v devices] {dict get $device currents}] \
        branches [dict get $v branches] total [dict get $v total] floors [dict get $v floors] \
        noise_v2 [dict get $v noise] noise_10_v2 [dict get $v noise_10]
}

proc arlen::sizer::write {result directory command} {
    file mkdir $directory
    set path [file join $directory [file rootname [file tail [dict get $result spec path]]].tcl]
    set channel [open $path w]
    dict for {key value} [summary $result $command] {
        puts $channel [list $key $value]
    }
    close $channel
    return $path
}

# sized against hand figures, each predicted by the same model
proc arlen::sizer::against {result hand} {
    set v [dict get $result chosen]
    set rows {}
    set ib [dict get $v ib]
    set hid1 [dict get $hand devices m1 currents]
    set hid3 [dict get $hand devices m3 currents]
    set hid8 [dict get $hand devices m8 currents]
    set reference [dict get $v reference]
    set sid1 [dict get $v devices m1 currents]
    set sid3 [dict get $v devices m3 currents]
    set sid8 [dict get $v devices m8 currents]
    lappend rows [list "ID1 at [label $reference]" [ua [dict get $sid1 $reference]] [ua [dict get $hid1 $reference]]]
    lappend rows [list "ID3 at [label $reference]" [ua [dict get $sid3 $reference]] [ua [dict get $hid3 $reference]]]
    lappend rows [list "ID8 at [label $reference]" [ua [dict get $sid8 $reference]] [ua [dict get $hid8 $reference]]]
    lappend rows [list "ID8/ID1" [g [expr {[dict get $sid8 $reference] / [dict get $sid1 $reference]}]] \
        [g [expr {[dict get $hid8 $reference] / [dict get $hid1 $reference]}]]]
    lappend rows [list "L1" "[g [dict get $v l1]] um" "[g [dict get $hand devices m1 l]] um"]
    lappend rows [list "W1" "[g [dict get $v w1]] um" "[g [dict get $hand devices m1 w]] um"]
    lappend rows [list "polarity" [dict get $v type] [dict get $hand type]]
    foreach key {worst_noise worst_noise_10} f [list [hertz [dict get $result spec noise_frequency]] "10 Hz"] {
        lappend rows [list "noise at $f" "[nv [lindex [dict get $v $key] 1]] at [at [dict get $v $key]]" \
            "[nv [lindex [dict get $hand $key] 1]] at [at [dict get $hand $key]]"]
    }
    lappend rows [list "supply current" "[ua [lindex [dict get $v total] 1]] at [at [dict get $v total]]" \
        "[ua [lindex [dict get $hand total] 1]] at [at [dict get $hand total]]"]
    lappend rows [list "ID8 over its floor" "[format %.3f [lindex [dict get $v floor_margin] 1]] at [at [dict get $v floor_margin]]" \
        "[format %.3f [lindex [dict get $hand floor_margin] 1]] at [at [dict get $hand floor_margin]]"]
    foreach name {v hand} {
        set window [dict get [set $name] window]
        lappend cells [format "%.3f to %.3f V" [dict get $window low] [dict get $window high]]
    }
    lappend rows [list "common-mode window" {*}$cells]
    arlen::markdown [list figure "sized ([dict get $result command])" {hand design (bin/arlen sizer)}] $rows
}

proc arlen::sizer::note {template specPath sizesPath netlist runs} {
    set spec [arlen::spec::read $specPath]
    set result [size $spec]
    dict set result command "bin/arlen size $specPath"
    set sizes [arlen::sizes::read $sizesPath]
    set hand [hand $spec $sizes]
    set checked [hand_check $hand $sizes $netlist $runs]
    set blocks [tables $result]
    set v [dict get $result chosen]
    arlen::fill $template [list \
        @GENERATOR@ "<!-- generated by bin/arlen sizer (lib/arlen/sizer.tcl) from $specPath, the tables in char/sg13g2 and $sizesPath; bin/arlen sizer fills in doc/templates/sizer.md -->" \
        @CURRENTS@ [dict get $blocks currents] @FLOOR@ [dict get $blocks floor] \
        @LENGTH@ [dict get $blocks length] @POLARITY@ [dict get $blocks polarity] \
        @AGAINST@ [against $result $hand] @SPEC@ [spec_table $spec] @RULES@ [rules_table] \
        @HAND_IB@ [hand_core $hand] @CHECK@ [check_table $checked] \
        @CHOICE@ [dict get $result choice choice] @RULE@ [dict get $result choice rule]]
}

proc arlen::sizer::hand_core {hand} {
    set rows {}
    foreach point [points] {
        lassign $point name - - temp
        if {$temp != 27 && $name ni {ss ff}} continue
        lappend rows [list [label $point] [ua [dict get $hand core $point]] [ua [dict get $hand devices m1 currents $point]] \
            [ua [dict get $hand totals $point]]]
    }
    arlen::markdown {point Ib ID1 {supply current}} $rows
}

proc arlen::sizer::spec_table {spec} {
    set rows {}
    foreach key [arlen::spec::keys] {
        set row [arlen::spec::row $key]
        lappend rows [list $key [g [dict get $spec $key] 6] [arlen::spec::unit $key] "[g [lindex $row 3]] to [g [lindex $row 4]]"]
    }
    arlen::markdown {key value {unit read as} range} $rows
}

proc arlen::sizer::rules_table {} {
    set about {
        fraction1 {gm/ID of M1 as a share of its peak at L1}
        gmid_unit {gm/ID of the core unit and of the tail M11, made of its units (S/A)}
        l_unit {length of the core unit and of M11 (um)}
        gmid3 {gm/ID of M3, M4 and their unit MB4, the top of 10 to 14 S/A of review finding R2 (S/A)}
        gmid8 {gm/ID of M8 and M9 (S/A)}
        gmid_cascode {gm/ID of the cascodes M5, M6, M7 and M10 (S/A)}
        l_cascode {length of the cascodes (um)}
        k {ratio K of the beta multiplier}
        units_step {ID1 in a multiple of this many units of Ib}
        id81 {ID8/ID1 before the floor}
        sigmas {sigmas of the mirror error under the ID8 floor}
        cascode_bias {current of the cascode bias branch of M5 and M6 in units of Ib}
        mirror_bias {current of the cascode bias branch of the low-voltage mirror in units of Ib}
        vds8_margin {VDS8 above VDSsat8 in the window of the first half, which does not size that bias (V)}
        vds {VDS at which the tables are read (V)}
        start_l1 {L1 of the first pass (um)}
    }
    set rows {}
    dict for {name text} $about {
        lappend rows [list $name [rule $name] $text]
    }
    arlen::markdown {rule value meaning} $rows
}

# second simulation of the current model: the hand design's operating point as a buffer at vcm
namespace eval arlen::sizer {
    variable checks {{tt tt typ 27} {ss ss wcs -20} {ff ff bcs 85}}
    variable checkLimit 0.1
}

proc arlen::sizer::check_deck {point netlist vcm} {
    lassign $point name mos res temp
    subst {operating point of fc_ota at $name, $temp C
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.temp $temp
.include $netlist
Vdd vdd 0 1.2
Vcm inp 0 $vcm
XDUT inp out out vdd 0 fc_ota
* Sparse with a hint on OUT, unlike the benches: under KLU the operating point at ff and 85 C
* passes through a singular matrix, which the runner refuses
.nodeset v(out)=$vcm
.control
set num_threads=1
op
let ib = @n.xdut.xmb1_s1.nsg13_lv_nmos\[ids\]
let id1 = @n.xdut.xm1.nsg13_lv_nmos\[ids\]
let idd = -i(vdd)
print ib id1 idd
.endc
.end
}
}

proc arlen::sizer::hand_check {hand sizes netlist base} {
    variable checks
    if {![file readable $netlist]} {
        fail "netlist $netlist not found (make netlist)"
    }
    set jobs {}
    foreach point $checks {
        lappend jobs [file join $base [lindex $point 0]_[arlen::tables::tag [lindex $point 3]]] \
            [check_deck $point $netlist [dict get $sizes vcm]]
    }
    set rows {}
    foreach point $checks {folder output} [arlen::ngspice::run $jobs] {
        set run [arlen::ngspice::values $output {ib id1 idd} [file join $folder deck.sp]]
        set full [lsearch -inline -exact [points] $point]
        if {$full eq ""} {
            fail "check point $point is none of the 15"
        }
        foreach {name predicted} [list ib [dict get $hand core $point] id1 [dict get $hand devices m1 currents $point] \
                idd [dict get $hand totals $point]] {
            set simulated [dict get $run $name]
            if {!($simulated > 0)} {
                fail "[file join $folder deck.sp]: $name is $simulated"
            }
            lappend rows [list [label $point] $name $predicted $simulated [expr {$predicted / $simulated}]]
        }
    }
    return $rows
}

proc arlen::sizer::check_verdict {name ratio} {
    variable checkLimit
    if {$name ne "ib"} {
        return "-"
    }
    expr {abs($ratio - 1) <= $checkLimit ? "within" : "miss"}
}

proc arlen::sizer::check_table {rows} {
    set names {ib Ib id1 ID1 idd {supply current}}
    arlen::markdown {point figure predicted simulated ratio verdict} [lmap row $rows {
        lassign $row point name predicted simulated ratio
        list $point [dict get $names $name] [ua $predicted] [ua $simulated] [format %.3f $ratio] [check_verdict $name $ratio]
    }]
}

# VDS8 of the design's cascode bias at each point: one operating point, against Ib RB2 plus
# UT ln r, plus the tables' shift, and plus that shift times n
proc arlen::sizer::cascode_check {sizesPath netlist base points} {
    set sizes [arlen::sizes::read $sizesPath]
    set devices [dict get $sizes devices]
    foreach name {M7 MB6 RB2} {
        if {![dict exists $devices $name]} {
            fail "$sizesPath holds no $name, so it has no cascode bias of the low-voltage mirror"
        }
    }
    set jobs {}
    foreach point $points {
        set deck [string map [list "print ib id1 idd" "let i6 = @n.xdut.xmb6.nsg13_lv_nmos\[ids\]\nlet i7 = @n.xdut.xm7.nsg13_lv_nmos\[ids\]\nlet vds8 = v(xdut.y1)\nprint i6 i7 vds8"] \
            [check_deck $point $netlist [dict get $sizes vcm]]]
        lappend jobs [file join $base [lindex $point 0]_[arlen::tables::tag [lindex $point 3]]] $deck
    }
    set table [arlen::tables::read [arlen::tables::path rppd] rppd]
    set rb2 [dict get $devices RB2]
    set l6 [dict get $devices MB6 l]
    set rows {}
    foreach point $points {folder output} [arlen::ngspice::run $jobs] {
        lassign $point - mos res temp
        set run [arlen::ngspice::values $output {i6 i7 vds8} [file join $folder deck.sp]]
        set row [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $table rows] $temp] $res]
        if {$row eq ""} {
            fail "no rppd row at res $res, $temp C"
        }
        set resistance [expr {[dict get $rb2 segments] * (double([dict get $rb2 l]) / [dict get $rb2 segments] / [dict get $rb2 w] * [lindex $row 2] + [lindex $row 3])}]
        set d6 [expr {[dict get $run i6] * $l6 / [dict get $devices MB6 w]}]
        set d7 [expr {[dict get $run i7] * [dict get $devices M7 l] / [dict get $devices M7 w]}]
        set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
        set n [expr {1.0 / ($ut * [peak nmos $mos $temp [vds cascode_check] $l6])}]
        set shift [cascode_shift nmos $mos $temp [vds cascode_check] $l6 $d7 $d6]
        set ir [expr {[dict get $run i6] * $resistance}]
        lappend rows [dict create point $point simulated [dict get $run vds8] ir $ir ratio [expr {$d6 / $d7}] \
            weak [expr {$ir + $ut * log($d6 / $d7)}] tables [expr {$ir + $shift}] slope [expr {$ir + $n * $shift}] n $n]
    }
    return $rows
}

proc arlen::sizer::cascode_table {rows} {
    arlen::markdown {point {VDS8 simulated (mV)} {Ib RB2 (mV)} r {Ib RB2 + UT ln r (mV)} {with the tables' shift (mV)} {with the shift times n (mV)}} [lmap row $rows {
        set mv [lmap key {simulated ir weak tables slope} {format %.1f [expr {1000 * [dict get $row $key]}]}]
        lassign $mv simulated ir weak tables slope
        list [label [dict get $row point]] $simulated $ir [format %.2f [dict get $row ratio]] $weak $tables $slope
    }]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "cascode"} {
    if {[catch {
        arlen::sizer::cascode_table [arlen::sizer::cascode_check design/fc_ota.sizes.tcl [file normalize views/fc_ota.spice] \
            [file normalize build/run/cascode] {{tt tt typ 27} {ss ss wcs 85} {ss ss wcs -20} {ff ff bcs 85} {ss_rlow ss bcs 85} {ff_rhigh ff wcs 85}}]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
