source [file join [file dirname [file normalize [info script]]] sizer.tcl]
source [file join [file dirname [file normalize [info script]]] sizer_design.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] write netlist.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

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

proc arlen::sizer::note {template specPath handPath runs sizedFigures handFigures} {
    set spec [arlen::spec::read $specPath]
    set result [size $spec]
    dict set result command "bin/arlen size $specPath"
    set sized [design $result]
    set sizedText [sizes_text $result $sized "bin/arlen size"]
    set handSizes [arlen::sizes::read $handPath]
    set hand [hand $spec $handSizes]
    set handPredicted [predict [dict get $handSizes devices] $spec [dict get $spec noise_frequency] [dict get $handSizes vcm]]
    set checked [concat \
        [current_check sized [arlen::sizes::parse $sizedText sized] [dict get $sized predicted] [file join $runs sized]] \
        [current_check hand $handSizes $handPredicted [file join $runs hand]]]
    set blocks [tables $result]
    set second [design_tables $result $sized]
    arlen::fill $template [list \
        @GENERATOR@ "<!-- generated by bin/arlen sizer (lib/arlen/sizer.tcl, lib/arlen/sizer_design.tcl) from $specPath, the tables in char/sg13g2, $handPath and the sign-off figures notes [relative $sizedFigures] and [relative $handFigures]; bin/arlen sizer fills in doc/templates/sizer.md -->" \
        @CURRENTS@ [dict get $blocks currents] @FLOOR@ [dict get $blocks floor] \
        @LENGTH@ [dict get $blocks length] @POLARITY@ [dict get $blocks polarity] \
        @AGAINST@ [against $result $hand] @SPEC@ [spec_table $spec] @RULES@ [rules_table] \
        @DESIGN_RULES@ [design_rules_table] @DESIGN@ [dict get $second rules] @DEVICES@ [dict get $second devices] \
        @POINTS@ [dict get $second points] @REMEDIES@ [dict get $second steps] @BODY_N@ [second body_n] \
        @SIGNED@ [signed_table $spec [dict get $sized predicted] $handPredicted $sizedFigures $handFigures] \
        @SIGNED_RUNS@ [signed_runs $sizedFigures $handFigures] \
        @HAND_IB@ [hand_core $handPredicted] @CHECK@ [check_table $checked] \
        @CHOICE@ [dict get $result choice choice] @RULE@ [dict get $result choice rule]]
}

proc arlen::sizer::hand_core {predicted} {
    set rows {}
    foreach point [points] {
        set at [dict get $predicted figures $point]
        lappend rows [list [label $point] [ua [dict get $at ib]] [ua [dict get $at id1]] [ua [dict get $at id8]] [ua [dict get $at supply_current]]]
    }
    arlen::markdown {point Ib ID1 ID8 {supply current}} $rows
}

proc arlen::sizer::design_rules_table {} {
    set about {
        finger {widest finger of a device that no mirror sets (um)}
        grid {grid of widths and lengths (um)}
        core_finger {finger of the core unit, shared by every device of its mirror (um)}
        core_sigmas {sigmas of the core current held within the gm1 margin (review finding R12)}
        core_lengths {lengths of the core unit in units of l_unit, shortest first}
        fraction_fold {gm/ID of M5 and M6 as a share of their peak, weak inversion, at the point of highest R}
        l_fold {length of M5 and M6, for the output resistance (um)}
        fraction_diode {gm/ID of MB6 as a share of its peak at tt 27 C}
        l_diode {length of MB6 (um)}
        r_mirror {current density of MB6 over that of M7 and M10 at tt 27 C}
        rb_w {width of the rppd segments (um)}
        rb1_segment {length of a core resistor segment (um)}
        rb2_segment {length of a segment of RB2 (um)}
        rb2_margin {least VDS8 - VDSsat8 over the 15 points, which sets RB2 (V)}
        vsd3_margin {least VSD3 - VSDsat3 over the 15 points that MB8 must leave (V)}
        high_margin {predicted upper output edge over output_high of the spec, which sets MB8 (V)}
        body_n {added to n of M5 for its body effect in VSD3 = (VSG(MB8) - VSG5) / n}
        mb8_w {width of MB8, the least finger the layout draws (um)}
        mb8_lengths {lengths of MB8 tried: first, last and step (um)}
        pole_ugb {mirror pole over the unity-gain bandwidth at ss 85 C at the L8 limit (review finding R7)}
        gmid3_low {least gm/ID of M3 that the gm3 remedy may reach (S/A)}
        gmid3_step {step of gm/ID of M3 in the gm3 remedy (S/A)}
        id1_step {factor of the tail width in the ID1 remedy}
        w1_step {factor of W1 in the W1 remedy}
        remedy_passes {most remedy steps}
        vcm_grid {grid of vcm (V)}
        cin_max {largest gate capacitance of one input device in the W1 remedy (F)}
        fold_pole_ugb {least folding-node pole over the unity-gain bandwidth in the W1 remedy}
        start_up {start-up devices MS1, MS2 and MSC at the hand design's sizes (fc_ota hand sizing, Start-up)}
        ms3_w {width of MS3 (um)}
        ms3_segment {segment length of MS3 (um)}
        ms3_segments {most segments of MS3}
        vds_low {least drain voltage at which the tables are read (V)}
        vds_high {greatest drain voltage at which the tables are read (V)}
    }
    set rows {}
    dict for {name text} $about {
        lappend rows [list $name [second $name] $text]
    }
    arlen::markdown {rule value meaning} $rows
}

# the worst figure of each row in a sign-off figures note, by the row's text
namespace eval arlen::sizer {
    variable signedRows {
        unity_gain_bw {open-loop unity-gain bandwidth} least
        noise_1k {input-referred noise density at 1 kHz} greatest
        noise_10 {input-referred noise density at 10 Hz} greatest
        supply_current {total supply current} greatest
        output_low {lower edge of the output range} greatest
        output_high {upper edge of the output range} least
    }
}

proc arlen::sizer::signed_figures {path} {
    variable signedRows
    set text [arlen::figures::read_file $path]
    set start [string first "| Row |" $text]
    if {$start < 0} {
        fail "$path holds no table of rows"
    }
    # the table ends at its first blank line, so a sentence may follow it
    set lines {}
    foreach line [split [string range $text $start end] \n] {
        if {[string trim $line] eq ""} break
        lappend lines $line
    }
    set rows [arlen::figures::table [join $lines \n]]
    set result {}
    foreach {key prefix sense} $signedRows {
        set found [lsearch -all -inline -glob -index 0 $rows "$prefix*"]
        if {[llength $found] != 1} {
            fail "$path holds [llength $found] rows that start '$prefix'"
        }
        set row [lindex $found 0]
        if {![arlen::finite [lindex $row 2]]} {
            fail "$path: the worst figure of '$prefix' is '[lindex $row 2]'"
        }
        dict set result $key [list [lindex $row 2] [lindex $row 3] [lindex $row 4]]
    }
    return $result
}

proc arlen::sizer::signed_runs {sizedFigures handFigures} {
    foreach path [list $sizedFigures $handFigures] {
        arlen::figures::read_file $path
    }
    return "The signed-off figures of the sizer's design are those of the Sign-off figures note,\nwritten by `make figures` after the sign-off run of `make test`; those of the hand design are that\nnote as the run of commit 166a002 left it."
}

proc arlen::sizer::signed_table {spec sized hand sizedFigures handFigures} {
    set signed [signed_figures $sizedFigures]
    set handSigned [signed_figures $handFigures]
    set load [expr {2 * acos(-1) * 1e-12 * ([dict get $spec load_cap] + [dict get $spec output_cap])}]
    set rows {}
    foreach {key name} {unity_gain_bw {unity-gain bandwidth} noise_1k {noise at 1 kHz} noise_10 {noise at 10 Hz}
            supply_current {supply current} output_low {lower output edge} output_high {upper output edge}} {
        set cells {}
        foreach predicted [list $sized $hand] figures [list $signed $handSigned] {
            switch -- $key {
                unity_gain_bw {
                    lassign [dict get $predicted least_gm1] point gm
                    set text "[g [expr {$gm / $load}]] Hz at [label $point]"
                }
                noise_1k - noise_10 {
                    lassign [dict get $predicted [dict get {noise_1k worst_noise noise_10 worst_noise_10} $key]] point v2
                    set text "[g [expr {1e9 * sqrt($v2)}]] nV/rtHz at [label $point]"
                }
                supply_current {
                    lassign [dict get $predicted total] point value
                    set text "[g [expr {1e6 * $value}]] uA at [label $point]"
                }
                output_low - output_high {
                    lassign [dict get {output_low {out_low greatest} output_high {out_high least}} $key] figure pick
                    lassign [extreme [dict map {p at} [dict get $predicted figures] {dict get $at $figure}] $pick] point value
                    set text "[format %.3f $value] V at [label $point]"
                }
            }
            lassign [dict get $figures $key] worst unit where
            lappend cells $text "$worst $unit at $where"
        }
        lappend rows [list $name {*}$cells]
    }
    arlen::markdown {row {sized, predicted} {sized, signed off} {hand, predicted} {hand, signed off}} $rows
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

proc arlen::sizer::check_deck {point netlist vcm {mb1 xmb1_s1}} {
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
* passes through a singular matrix, which the runner refuses; the first plain Newton pass is
* skipped, as in the noise bench, since on the sizer's design it is singular at ff and 85 C
.nodeset v(out)=$vcm
.option noopiter
.control
set num_threads=1
op
let ib = @n.xdut.$mb1.nsg13_lv_nmos\[ids\]
let id1 = @n.xdut.xm1.nsg13_lv_nmos\[ids\]
let idd = -i(vdd)
print ib id1 idd
.endc
.end
}
}

proc arlen::sizer::current_check {name sizes predicted base} {
    variable checks
    file mkdir $base
    set netlist [file join $base fc_ota.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [arlen::write::netlist $sizes]
    close $channel
    set jobs {}
    foreach point $checks {
        lappend jobs [file join $base [lindex $point 0]_[arlen::tables::tag [lindex $point 3]]] \
            [check_deck $point $netlist [dict get $sizes vcm] \
                [expr {[dict get $sizes devices MB1 l] > 10 ? "xmb1_s1" : "xmb1"}]]
    }
    set rows {}
    foreach point $checks {folder output} [arlen::ngspice::run $jobs] {
        set run [arlen::ngspice::values $output {ib id1 idd} [file join $folder deck.sp]]
        if {[lsearch -exact [points] $point] < 0} {
            fail "check point $point is none of the 15"
        }
        set at [dict get $predicted figures $point]
        foreach {figure key} {ib ib id1 id1 idd supply_current} {
            set simulated [dict get $run $figure]
            if {!($simulated > 0)} {
                fail "[file join $folder deck.sp]: $figure is $simulated"
            }
            set value [dict get $at $key]
            lappend rows [list $name [label $point] $figure $value $simulated [expr {$value / $simulated}]]
        }
    }
    return $rows
}

proc arlen::sizer::check_verdict {name ratio} {
    variable checkLimit
    expr {abs($ratio - 1) <= $checkLimit ? "within" : "miss"}
}

proc arlen::sizer::check_table {rows} {
    set names {ib Ib id1 ID1 idd {supply current}}
    arlen::markdown {design point figure predicted simulated ratio verdict} [lmap row $rows {
        lassign $row design point name predicted simulated ratio
        list [dict get {sized {sized} hand {hand}} $design] $point [dict get $names $name] [ua $predicted] [ua $simulated] [format %.3f $ratio] [check_verdict $name $ratio]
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
        set resistance [chain $rb2 [lindex $row 2] [lindex $row 3]]
        set d6 [expr {[dict get $run i6] / [wl [dict get $devices MB6]]}]
        set d7 [expr {[dict get $run i7] / [wl [dict get $devices M7]]}]
        set n [expr {1.0 / ([thermal_voltage $temp] * [peak nmos $mos $temp [vds cascode_check] $l6])}]
        set shift [cascode_shift nmos $mos $temp [vds cascode_check] $l6 $d7 $d6]
        set ir [expr {[dict get $run i6] * $resistance}]
        lappend rows [dict create point $point simulated [dict get $run vds8] ir $ir ratio [expr {$d6 / $d7}] \
            weak [cascode_vds8 [dict get $run i6] $resistance [expr {$d6 / $d7}] $temp] tables [expr {$ir + $shift}] slope [expr {$ir + $n * $shift}] n $n]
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
    set sizesPath [expr {[llength $::argv] > 1 ? [lindex $::argv 1] : "design/fc_ota.sizes.tcl"}]
    if {[catch {
        arlen::sizer::cascode_table [arlen::sizer::cascode_check $sizesPath [file normalize views/fc_ota.spice] \
            [file normalize build/run/cascode] {{tt tt typ 27} {ss ss wcs 85} {ss ss wcs -20} {ff ff bcs 85} {ss_rlow ss bcs 85} {ff_rhigh ff wcs 85}}]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}

# the second half: each device with its rule, the figures that set them, and the prediction at
# every point
proc arlen::sizer::design_tables {result sized} {
    set spec [dict get $result spec]
    set predicted [dict get $sized predicted]
    set devices {}
    dict for {name device} [dict get $sized devices] {
        if {[dict get $device type] eq "rppd"} {
            lappend devices [list $name rppd [g [dict get $device w]] [g [dict get $device l]] "[dict get $device segments] segments" [dict get $device role]]
        } else {
            lappend devices [list $name [dict get $device type] [g [dict get $device w]] [g [dict get $device l]] [dict get $device ng] [dict get $device role]]
        }
    }
    lassign [dict get $sized core_sigma] sigmaPoint sigma
    lassign [dict get $predicted total] totalPoint total
    lassign [dict get $predicted least_gm1] gmPoint gm
    set window [dict get $predicted window]
    set pi [expr {acos(-1)}]
    set load [expr {[dict get $spec load_cap] + [dict get $spec output_cap]}]
    set rules [list \
        [list "L8 limit" "[g [dict get $sized l8_limit]] um" \
            "mirror pole gm8 / (2 pi 2 cgg8) at ss 85 C at [second pole_ugb] times [g [expr {1e-6 * [dict get $sized ugb_ss85]}]] MHz there, M8 at [rule gmid8] S/A at the point of highest R; L8 of the spec [g [dict get $spec l8]] um"] \
        [list "core unit" "[g [dict get $sized devices MB1 w]] um by [g [dict get $sized devices MB1 l]] um" \
            "[second core_sigmas] sigma of the core current [format %.2f [expr {100 * [second core_sigmas] * $sigma}]] % at [label $sigmaPoint], within the gm1 margin of [g [expr {100 * [dict get $spec ugb_margin]}]] % (review finding R12)"] \
        [list "core resistor" "[dict get $sized rb1_segments] segments" \
            "[g [expr {1e-3 * [dict get $result chosen r_reference]}]] kohm of the first half at [label [dict get $result chosen reference]] in segments of [second rb1_segment] um"] \
        [list "least gm1" "[g [expr {1e6 * $gm}]] uS at [label $gmPoint]" \
            "the tail trimmed in whole fingers so that it meets [g [expr {1e6 * [dict get $result chosen gm1]}]] uS, 2 pi UGB (1 + margin) ([g $load] pF)"] \
        [list "ID3" "[dict get $sized n3] units of MB4" "ID8/ID1 nearest [rule id81] at the point of highest R, then raised over the ID8 floor at every point"] \
        [list "common-mode window" [format "%.3f to %.3f V" [dict get $window low] [dict get $window high]] \
            "lower edge at [dict get $window near], upper at [dict get $window far], against [g [expr {[dict get $spec step] + [dict get $spec window_margin]}]] V (review finding R2)"] \
        [list "vcm" "[format %.2f [dict get $sized vcm]] V" "the centre of the window on a [second vcm_grid] V grid"] \
        [list "supply current" "[ua $total] at [label $totalPoint]" \
            "2 ID3, the core, both cascode biases and the start-up pull-up, against [g [dict get $spec current_budget]] uA less [g [expr {100 * [dict get $spec budget_margin]}]] %"] \
        [list "noise at [hertz [dict get $spec noise_frequency]]" "[nv [lindex [dict get $predicted worst_noise] 1]] at [at [dict get $predicted worst_noise]]" \
            "M1, M3 and M8 at the predicted currents, against [g [dict get $spec input_noise]] nV/rtHz"] \
        [list "noise at 10 Hz" "[nv [lindex [dict get $predicted worst_noise_10] 1]] at [at [dict get $predicted worst_noise_10]]" "greatest of the 15 points"]]
    set points {}
    foreach point [points] {
        set at [dict get $predicted figures $point]
        lappend points [list [label $point] [ua [dict get $at ib]] [ua [dict get $at id1]] [ua [dict get $at id3]] [ua [dict get $at id8]] \
            "[g [expr {1e6 * [dict get $at gm1]}]] uS" \
            [format %.1f [expr {1e3 * ([dict get $at vsd3] - [dict get $at vsdsat3])}]] \
            [format %.1f [expr {1e3 * ([dict get $at vds8] - [dict get $at vdsat8])}]] \
            [format %.3f [dict get $at out_low]] [format %.3f [dict get $at out_high]] \
            [ua [dict get $at supply_current]] [nv [dict get $predicted noise $point v2]]]
    }
    set steps {}
    foreach step [dict get $sized steps] {
        lappend steps [list [dict get $step step] [nv [dict get $step worst]] \
            [expr {[dict exists $step after] ? [nv [dict get $step after]] : "-"}] \
            [expr {[dict get $step kept] ? "kept" : "not kept: [regsub {^sizer: } [dict get $step reason] {}]"}]]
    }
    if {$steps eq ""} {
        set steps [list [list - - - "none: the worst predicted noise meets the spec"]]
    }
    dict create devices [arlen::markdown {device type {W (um)} {L (um)} {fingers} rule} $devices] \
        rules [arlen::markdown {figure value from} $rules] \
        points [arlen::markdown {point Ib ID1 ID3 ID8 gm1 {VSD3 - VSDsat3 (mV)} {VDS8 - VDSsat8 (mV)} {output low edge (V)} {output high edge (V)} {supply current} noise} $points] \
        steps [arlen::markdown {step {worst noise before} after verdict} $steps]
}

proc arlen::sizer::print_design {result sized} {
    set lines {}
    dict for {name table} [design_tables $result $sized] {
        lappend lines "" [dict get {devices devices rules {the rest of the amplifier} points {predicted at the 15 points} steps {noise remedies}} $name] $table
    }
    join [lrange $lines 1 end] \n
}
