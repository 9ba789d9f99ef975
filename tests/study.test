package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen study.tcl]
cd $root

test study-least-first {the lesser gain wins when it comes first} -body {
    dict get [arlen::study::least "ss -20 0.55 70.1\nff 85 0.55 71.3"] 0.55
} -result {70.1 {ss -20}}

test study-least-second {the lesser gain wins when it comes second} -body {
    dict get [arlen::study::least "ff 85 0.55 71.3\nss -20 0.55 70.1"] 0.55
} -result {70.1 {ss -20}}

test study-levels {each level keeps its own least gain} -body {
    arlen::study::report [arlen::study::least "tt 27 0.40 61.0\ntt 27 0.55 74.0\nss_rlow 85 0.40 59.9\nff 85 0.55 71.5"]
} -result "vcm 0.40  least gain 59.90 dB  at ss_rlow 85\nvcm 0.55  least gain 71.50 dB  at ff 85"

proc windowRows {gains} {
    set rows {}
    foreach level {0.35 0.40 0.45 0.50 0.55} gain $gains {
        lappend rows "tt 27 $level $gain"
    }
    arlen::study::least [join $rows \n]
}

test study-window-edges {the edges are interpolated in dB between the last level inside and the first outside} -body {
    lmap edge [arlen::study::window [windowRows {50 62 70 64 55}] 0.45 60] {format %.4f $edge}
} -result {0.3917 0.5222}

test study-window-vcm-between {vcm between two levels inside the window is held} -body {
    lmap edge [arlen::study::window [windowRows {50 62 70 64 55}] 0.47 60] {format %.4f $edge}
} -result {0.3917 0.5222}

test study-window-just-inside {a level at exactly the floor is inside} -body {
    lmap edge [arlen::study::window [windowRows {50 60 70 60 55}] 0.45 60] {format %.4f $edge}
} -result {0.4000 0.5000}

test study-window-just-outside {a level just under the floor beside vcm leaves vcm outside} -body {
    arlen::study::window [windowRows {50 62 59.99 64 55}] 0.45 60
} -returnCodes error -match glob -result {*vcm 0.45 is not inside a run*}

test study-window-other-run {a run of levels that does not hold vcm is not the window} -body {
    arlen::study::window [windowRows {50 62 55 58 50}] 0.50 60
} -returnCodes error -match glob -result {*vcm 0.50 is not inside a run*}

test study-window-end {a window that reaches the last level cannot be interpolated} -body {
    arlen::study::window [windowRows {50 62 70 64 61}] 0.45 60
} -returnCodes error -match glob -result {*widen the sweep*}

test study-window-garbled-vcm {a vcm that is no number fails} -body {
    arlen::study::window [windowRows {50 62 70 64 55}] nan 60
} -returnCodes error -match glob -result {*vcm 'nan'*}

test study-garbled {a garbled gain fails} -body {
    arlen::study::least "tt 27 0.55 nan-ish"
} -returnCodes error -match glob -result {*unparsed line*}

test study-nan-gain {a nan gain fails and names its line} -body {
    arlen::study::least "tt 27 0.55 71.0\nss 85 0.55 nan"
} -returnCodes error -match glob -result {*unparsed line 'ss 85 0.55 nan'*}

test study-inf-gain {an inf gain fails and names its line} -body {
    arlen::study::least "tt 27 0.55 71.0\nss 85 0.55 inf"
} -returnCodes error -match glob -result {*unparsed line 'ss 85 0.55 inf'*}

test study-minus-inf-gain {a gain of -Inf fails and names its line} -body {
    arlen::study::least "ss 85 0.55 -Inf\ntt 27 0.55 71.0"
} -returnCodes error -match glob -result {*unparsed line 'ss 85 0.55 -Inf'*}

test study-short-line {a line with a missing field fails} -body {
    arlen::study::least "tt 27 0.55"
} -returnCodes error -match glob -result {*unparsed line*}

test study-failed-run {the line of a failed run fails the study} -body {
    arlen::study::least "tt 27 0.55 71.0\nss 85 0.55 ngspice failed"
} -returnCodes error -match glob -result {*unparsed line*}

test study-empty {no rows fail} -body {
    arlen::study::least ""
} -returnCodes error -match glob -result {*no rows*}

# design form corner temperature vgs8 vds8 vdsat8 vds7 vdsat7 vds9 vdsat9 vds10 vdsat10
set lowFirst "lv low_voltage ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300 0.140"
set lowSecond "lv low_voltage ss -20 0.347 0.200 0.127 0.147 0.102 0.200 0.127 0.200 0.095"

test study-margins-point {margins at one point in mV, the window the lesser of M8 and M7} -body {
    set point [lindex [dict get [arlen::study::margins $lowFirst] lv] 0]
    lmap key {m8 m7 width window m9 m10} {format %.1f [dict get $point $key]}
} -result {7.0 -77.0 -70.0 -77.0 7.0 160.0}

test study-margins-least-first {the least window wins when its point comes first} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowFirst\n$lowSecond"] lv]]
    list [format %.1f [lindex [dict get $least window] 0]] [lindex [dict get $least window] 1]
} -result {-77.0 {ff 85}}

test study-margins-least-second {the least window wins when its point comes second} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowSecond\n$lowFirst"] lv]]
    list [format %.1f [lindex [dict get $least window] 0]] [lindex [dict get $least window] 1]
} -result {-77.0 {ff 85}}

test study-margins-each-least {each margin keeps the point of its own least} -body {
    set least [arlen::study::least_margins [dict get [arlen::study::margins "$lowSecond\n$lowFirst"] lv]]
    list [lindex [dict get $least m10] 1] [lindex [dict get $least m8] 1]
} -result {{ss -20} {ff 85}}

test study-binding-m9 {the binding margin is that of M9 when M9 is below M10 and M8, and M7 lower still is passed over} -body {
    set point [lindex [dict get [arlen::study::margins "lv low_voltage tt 27 0.300 0.200 0.150 0.100 0.180 0.160 0.140 0.300 0.250"] lv] 0]
    list [format %.1f [dict get $point binding]] [dict get $point binding_device] [format %.1f [dict get $point m7]]
} -result {20.0 M9 -80.0}

test study-binding-m10 {the binding margin is that of M10 when M10 is below M9 and M8} -body {
    set point [lindex [dict get [arlen::study::margins "lv low_voltage tt 27 0.300 0.200 0.150 0.100 0.180 0.200 0.140 0.300 0.280"] lv] 0]
    list [format %.1f [dict get $point binding]] [dict get $point binding_device]
} -result {20.0 M10}

test study-binding-least-both-orders {the least binding margin over two points, in either order, with its device} -body {
    set low "lv low_voltage ff 85 0.300 0.200 0.150 0.100 0.180 0.160 0.150 0.300 0.250"
    set high "lv low_voltage ss -20 0.300 0.200 0.150 0.100 0.180 0.200 0.140 0.300 0.250"
    lmap text [list "$low\n$high" "$high\n$low"] {
        lassign [dict get [arlen::study::least_margins [dict get [arlen::study::margins $text] lv]] binding] value where
        list [format %.1f $value] $where
    }
} -result {{10.0 {ff 85 M9}} {10.0 {ff 85 M9}}}

test study-mirror-report-binding {the report names the least binding margin and its device, and M7 as information} -body {
    set text [arlen::study::mirror_report [arlen::study::margins "lv low_voltage tt 27 0.300 0.200 0.150 0.100 0.180 0.160 0.140 0.300 0.250"]]
    list [regexp {least binding 20.0 mV at tt 27, of M9} $text] [regexp {M7, window and width are information} $text]
} -result {1 1}

test study-margins-designs {rows of two designs stay apart} -body {
    dict keys [arlen::study::margins "$lowFirst\nsb self ss -20 0.347 0.347 0.147 0.200 0.102 0.347 0.147 0.300 0.095"]
} -result {lv sb}

test study-margins-self {the self-biased mirror has no window, its other margins stand} -body {
    set points [dict get [arlen::study::margins "sb self ss -20 0.347 0.347 0.147 0.200 0.102 0.347 0.147 0.300 0.095"] sb]
    set least [arlen::study::least_margins $points]
    list [dict exists $least window] [format %.1f [lindex [dict get $least m7] 0]]
} -result {0 98.0}

test study-margins-form {an unknown mirror form fails} -body {
    arlen::study::margins "lv cascode ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300 0.140"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-garbled {a garbled voltage fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 0.1x3 0.054 0.131 0.180 0.173 0.300 0.140"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-nan {a nan voltage fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 nan 0.054 0.131 0.180 0.173 0.300 0.140"
} -returnCodes error -match glob -result {*unparsed line 'lv low_voltage ff 85 0.234 0.180 nan *}

test study-margins-inf {an inf voltage fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 inf 0.140"
} -returnCodes error -match glob -result {*unparsed line 'lv low_voltage ff 85 * inf 0.140'*}

test study-margins-short {a line with a missing field fails} -body {
    arlen::study::margins "lv low_voltage ff 85 0.234 0.180 0.173 0.054 0.131 0.180 0.173 0.300"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-failed-run {the line of a failed run fails the study} -body {
    arlen::study::margins "$lowFirst\nlv low_voltage ss 85 ngspice failed"
} -returnCodes error -match glob -result {*unparsed line*}

test study-margins-empty {no rows fail} -body {
    arlen::study::margins ""
} -returnCodes error -match glob -result {*no rows*}

# corner temperature and the 16 figures of design/op_points.sh
set pointRow "tt 27 0.200369 0.201358 0.100097 0.00139169 1.63248 45.5657 2.17611 41.0618 0.54349 8.26473 115.933 5.67301 168.347 123.593 4.85536 0.204112"
set pointLine "tt          27   0.200   0.201   0.100   0.001   1.632  45.566   2.176  41.062   0.543   8.265 115.933   5.673 168.347 123.593   4.855   0.204   0.333"

# the row of a run with the figure at index replaced
proc point_row {corner temperature index value} {
    lreplace [lreplace $::pointRow 0 1 $corner $temperature] $index+2 $index+2 $value
}

test study-points-good {a good row gives the table's header and line} -body {
    arlen::study::points_report [arlen::study::points $pointRow]
} -result "point temp ib_ua ibk_ua ibias_casc_ua istart_ua id1_ua gm1_us id3_ua gm3_us id8_ua gm8_us cgg8_ff pole8_mhz vsd3_mv vsdsat3_mv idd_ua ibias_mirror_ua id8_id1\n$pointLine"

test study-points-ratio {id8_id1 is id8 over id1 to three decimals} -body {
    set row [point_row ss 85 8 0.773]
    set row [lreplace $row 6 6 2.193]
    lindex [split [arlen::study::points_report [arlen::study::points $row]] \n] 1 end
} -result 0.352

test study-points-order {rows come by corner, then by temperature} -body {
    set text [join [list [point_row ss 85 0 1] [point_row ff_rhigh -20 0 1] [point_row ff 27 0 1] \
        [point_row ff 85 0 1] [point_row ff -20 0 1]] \n]
    lmap row [arlen::study::points $text] {list [dict get $row corner] [dict get $row temp]}
} -result {{ff -20} {ff 27} {ff 85} {ff_rhigh -20} {ss 85}}

test study-points-short {a missing figure fails and names the run} -body {
    arlen::study::points "$pointRow\n[lrange [point_row ss 85 0 1] 0 end-1]"
} -returnCodes error -result {study: point ss 85: 15 figures, 16 expected}

test study-points-extra {an extra figure fails and names the run} -body {
    arlen::study::points "$pointRow\n[point_row ss 85 0 1] 4.2"
} -returnCodes error -result {study: point ss 85: 17 figures, 16 expected}

test study-points-garbled {a garbled figure fails and names the run and the figure} -body {
    arlen::study::points "$pointRow\n[point_row ss 85 9 8.2x5]"
} -returnCodes error -result {study: point ss 85: gm8_us has the garbled value '8.2x5'}

test study-points-nan {a nan figure fails} -body {
    arlen::study::points "[point_row ss 85 14 nan]\n$pointRow"
} -returnCodes error -result {study: point ss 85: idd_ua has the garbled value 'nan'}

test study-points-inf {an inf figure fails} -body {
    arlen::study::points "[point_row ff -20 0 -inf]\n$pointRow"
} -returnCodes error -result {study: point ff -20: ib_ua has the garbled value '-inf'}

test study-points-failed-run {a failed run fails and is named} -body {
    arlen::study::points "$pointRow\nss_rlow 85 ngspice failed"
} -returnCodes error -result {study: point ss_rlow 85: ngspice failed}

test study-points-no-figures {a run without figures fails and is named} -body {
    arlen::study::points "$pointRow\nff_rhigh -20 no figures"
} -returnCodes error -result {study: point ff_rhigh -20: no figures}

test study-points-every-failure {every failing run is named, not only the first} -body {
    arlen::study::points "ss 85 ngspice failed\n$pointRow\n[point_row ff 27 3 nan]"
} -returnCodes error -result "study: point ff 27: istart_ua has the garbled value 'nan'\nstudy: point ss 85: ngspice failed"

test study-points-id1-zero {an id1 of zero fails, since id8_id1 would be undefined} -body {
    arlen::study::points [point_row tt 27 4 0]
} -returnCodes error -result {study: point tt 27: id1_ua is not positive}

test study-points-id1-small {an id1 just above zero still gives a row} -body {
    dict get [lindex [arlen::study::points [point_row tt 27 4 1e-9]] 0] id1_ua
} -result 1e-9

test study-points-two-rows {a run given twice fails} -body {
    arlen::study::points "$pointRow\n$pointRow"
} -returnCodes error -result {study: point tt 27: two rows}

test study-points-no-row {a run of the study without a row fails} -body {
    arlen::study::points $pointRow {{tt 27} {ss 85}}
} -returnCodes error -result {study: point ss 85: no row}

test study-points-unknown-run {a row of no run of the study fails} -body {
    arlen::study::points "$pointRow\n[point_row ss 85 0 1]" {{tt 27}}
} -returnCodes error -result {study: point ss 85: not a run of the study}

test study-points-unparsed {a line without a temperature fails} -body {
    arlen::study::points "$pointRow\nngspice failed"
} -returnCodes error -result {study: unparsed line 'ngspice failed'}

test study-points-empty {no rows fail} -body {
    arlen::study::points ""
} -returnCodes error -result {study: no rows}

# the rows of the four benches at one crossing
proc crossing_rows {crossing idd gain ugb margin noise} {
    join [list "$crossing op idd_ua=$idd" "$crossing ac gain_db=$gain ugb_hz=$ugb" \
        "$crossing stb pm_deg=$margin" "$crossing noise vn_10_nv=472.93 vn_1k_nv=$noise"] \n
}

# the first has the worse gain, phase margin and supply current, the second the worse UGB and noise
set crossingFirst [crossing_rows "sf res_bcs 85" 6.65526 7.391854e+01 1.386565e+06 7.155714e+01 60.5209]
set crossingSecond [crossing_rows "sf res_wcs -20" 3.63422 7.594093e+01 1.126462e+06 7.222660e+01 62.6585]

# the crossing of each worst figure, the crossings taken in the order given
proc worst {args} {
    set result [dict merge {*}[lmap text $args {arlen::study::crossings $text}]]
    set extremes [arlen::study::crossing_extremes $result]
    lmap name {gain_db ugb_hz pm_deg vn_1k_nv idd_ua} {lindex [dict get $extremes $name] 1}
}

test study-crossings-good {good rows give one line a crossing and the summary} -body {
    arlen::study::crossings_report [arlen::study::crossings $crossingFirst]
} -result {sf res_bcs   85 idd_ua=6.655 gain_db=73.92 ugb_hz=1.387e+06 pm_deg=71.56 vn_1k_nv=60.52

least gain 73.92 dB at sf res_bcs 85
least UGB 1.387 MHz at sf res_bcs 85
least phase margin 71.6 deg at sf res_bcs 85
greatest noise at 1 kHz 60.52 nV/rtHz at sf res_bcs 85
greatest supply current 6.655 uA at sf res_bcs 85}

test study-crossings-equal {of equal figures the first crossing in order wins} -body {
    worst [crossing_rows "sf res_wcs 85" 1 1 1 1 1] [crossing_rows "fs res_bcs 85" 1 1 1 1 1]
} -result {{sf res_wcs 85} {sf res_wcs 85} {sf res_wcs 85} {sf res_wcs 85} {sf res_wcs 85}}

test study-crossings-order {crossings come by process, resistor and temperature} -body {
    set text [join [list $crossingFirst $crossingSecond [crossing_rows "fs res_bcs 85" 1 1 1 1 1] \
        [crossing_rows "fs res_bcs -20" 1 1 1 1 1]] \n]
    lmap line [lrange [split [arlen::study::crossings_report [arlen::study::crossings $text]] \n] 0 3] {
        lrange $line 0 2
    }
} -result {{fs res_bcs -20} {fs res_bcs 85} {sf res_bcs 85} {sf res_wcs -20}}

test study-crossings-worst-first {each worst figure wins when its crossing comes first} -body {
    worst $crossingFirst $crossingSecond
} -result {{sf res_bcs 85} {sf res_wcs -20} {sf res_bcs 85} {sf res_wcs -20} {sf res_bcs 85}}

test study-crossings-worst-second {each worst figure wins when its crossing comes second} -body {
    worst $crossingSecond $crossingFirst
} -result {{sf res_bcs 85} {sf res_wcs -20} {sf res_bcs 85} {sf res_wcs -20} {sf res_bcs 85}}

test study-crossings-missing {a figure the run did not print fails and names the run} -body {
    arlen::study::crossings [string map {" ugb_hz=1.126462e+06" ""} "$crossingFirst\n$crossingSecond"]
} -returnCodes error -result {study: crossing sf res_wcs -20 ac: no ugb_hz}

test study-crossings-repeated {a figure printed twice fails} -body {
    arlen::study::crossings [string map {"pm_deg=7.155714e+01" "pm_deg=7.155714e+01 pm_deg=7.155714e+01"} $crossingFirst]
} -returnCodes error -result {study: crossing sf res_bcs 85 stb: pm_deg printed 2 times}

test study-crossings-nan {a nan figure fails} -body {
    arlen::study::crossings [string map {vn_1k_nv=62.6585 vn_1k_nv=nan} "$crossingFirst\n$crossingSecond"]
} -returnCodes error -result {study: crossing sf res_wcs -20 noise: vn_1k_nv has the garbled value 'nan'}

test study-crossings-inf {an inf figure fails} -body {
    arlen::study::crossings [string map {idd_ua=6.65526 idd_ua=inf} $crossingFirst]
} -returnCodes error -result {study: crossing sf res_bcs 85 op: idd_ua has the garbled value 'inf'}

test study-crossings-garbled {a garbled figure fails} -body {
    arlen::study::crossings [string map {gain_db=7.391854e+01 gain_db=7.39x854e+01} $crossingFirst]
} -returnCodes error -result {study: crossing sf res_bcs 85 ac: gain_db has the garbled value '7.39x854e+01'}

test study-crossings-empty-value {a figure without a value fails} -body {
    arlen::study::crossings [string map {pm_deg=7.155714e+01 pm_deg=} $crossingFirst]
} -returnCodes error -result {study: crossing sf res_bcs 85 stb: pm_deg has the garbled value ''}

test study-crossings-failed-run {a failed run fails and is named} -body {
    arlen::study::crossings [string map {"stb pm_deg=7.222660e+01" "stb ngspice failed"} "$crossingFirst\n$crossingSecond"]
} -returnCodes error -result {study: crossing sf res_wcs -20 stb: ngspice failed}

test study-crossings-no-row {a bench without a row fails} -body {
    arlen::study::crossings [join [lrange [split $crossingFirst \n] 0 2] \n]
} -returnCodes error -result {study: crossing sf res_bcs 85 noise: no row}

test study-crossings-two-rows {a bench given twice fails} -body {
    arlen::study::crossings "$crossingFirst\nsf res_bcs 85 stb pm_deg=70.1"
} -returnCodes error -result {study: crossing sf res_bcs 85 stb: two rows}

test study-crossings-no-run {a crossing of the study without rows fails for every bench} -body {
    arlen::study::crossings $crossingFirst {{sf res_bcs 85} {fs res_wcs 85}}
} -returnCodes error -result "study: crossing fs res_wcs 85 ac: no row\nstudy: crossing fs res_wcs 85 noise: no row\nstudy: crossing fs res_wcs 85 op: no row\nstudy: crossing fs res_wcs 85 stb: no row"

test study-crossings-unknown-bench {a row of an unknown bench fails} -body {
    arlen::study::crossings "$crossingFirst\nsf res_bcs 85 swing vout_max=1.0"
} -returnCodes error -result {study: unparsed line 'sf res_bcs 85 swing vout_max=1.0'}

test study-crossings-unparsed-figure {a word that is no figure fails} -body {
    arlen::study::crossings [string map {"op idd_ua=6.65526" "op idd_ua 6.65526"} $crossingFirst]
} -returnCodes error -match glob -result {study: crossing sf res_bcs 85 op: no idd_ua*unparsed figure 'idd_ua'*}

test study-crossings-empty {no rows fail} -body {
    arlen::study::crossings ""
} -returnCodes error -result {study: no rows}

# runs a study script from the repository root with tests/cases/study_ngspice.sh as ngspice; the
# deck titled run fails as fault says
proc study_script {script {run {}} {fault {}}} {
    set folder [file join $::root build run study_test]
    set bin [file join $folder bin]
    file mkdir $bin
    file copy -force [file join $::root tests cases study_ngspice.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    exec env PATH=$bin:$::env(PATH) ARLEN_STUDY_RUN=$folder STUDY_FAULT_RUN=$run STUDY_FAULT=$fault \
        SIZES=[file join $::root design fc_ota_hand.sizes.tcl] \
        bash $script 4 2>@1
}

test study-points-script {op_points.sh prints the header and 15 rows when every point is good} -body {
    set lines [split [string trim [study_script design/op_points.sh]] \n]
    list [llength $lines] [llength [lsearch -all -exact $lines $pointLine]] [lindex $lines 0 end] \
        [lsort -unique [lmap line [lrange $lines 1 end] {llength $line}]]
} -result {16 1 id8_id1 19}

test study-points-script-nan {op_points.sh fails and names the point that printed nan} -body {
    study_script design/op_points.sh "points ss 27 C" nan
} -returnCodes error -match glob -result {study: point ss 27: idd_ua has the garbled value 'nan'*}

test study-points-script-silent {op_points.sh fails and names the point that printed nothing} -body {
    study_script design/op_points.sh "points ff_rhigh 85 C" none
} -returnCodes error -match glob -result {study: point ff_rhigh 85: no figures*}

test study-points-script-failed {op_points.sh fails and names the point whose run failed} -body {
    study_script design/op_points.sh "points tt -20 C" exit
} -returnCodes error -match glob -result {study: point tt -20: ngspice failed*}

test study-window-script {window.sh prints the least gain at 14 levels and the window interpolated in dB (hand: 0.35 + 0.05 x 5/9 = 0.378 V)} -body {
    set lines [split [string trim [study_script design/window.sh]] \n]
    list [llength $lines] [lindex $lines end]
} -result {15 {window with at least 60 dB about vcm 0.55: 0.378 to 0.822 V}}

test study-window-script-nan {window.sh fails and names the point that printed nan} -body {
    study_script design/window.sh "window ss 85 C vcm 0.70" nan
} -returnCodes error -match glob -result {study: unparsed line 'ss 85 0.70 nan'*}

test study-window-script-silent {window.sh fails and names the point that printed no gain} -body {
    study_script design/window.sh "window ff_rhigh -20 C vcm 0.40" none
} -returnCodes error -match glob -result {study: unparsed line 'ff_rhigh -20 0.40 no gain_db'*}

test study-window-script-failed {window.sh fails and names the point whose run failed} -body {
    study_script design/window.sh "window tt 27 C vcm 0.55" exit
} -returnCodes error -match glob -result {study: unparsed line 'tt 27 0.55 ngspice failed'*}

test study-window-count {a level with a point short fails and names the level} -body {
    arlen::study::least "tt 27 0.40 61\nss 27 0.40 62\ntt 27 0.55 70" 2
} -returnCodes error -match glob -result {*level 0.55 has 1 of 2 points*}

test study-window-count-extra {a level with a point too many fails} -body {
    arlen::study::least "tt 27 0.40 61\nss 27 0.40 62\nff 27 0.40 62\ntt 27 0.55 70\nss 27 0.55 70" 2
} -returnCodes error -match glob -result {*level 0.40 has 3 of 2 points*}

test study-crossings-script {crossings.sh prints 8 crossings and the summary when every run is good} -body {
    set lines [split [string trim [study_script design/crossings.sh]] \n]
    list [llength [lsearch -all -regexp $lines {^(sf|fs) res_(bcs|wcs) +(-20|85) idd_ua=4\.855 gain_db=73\.92 ugb_hz=1\.387e\+06 pm_deg=71\.56 vn_1k_nv=60\.52$}]] \
        [llength $lines] [lindex $lines 9]
} -result {8 14 {least gain 73.92 dB at fs res_bcs -20}}

test study-crossings-script-nan {crossings.sh fails and names the run that printed nan} -body {
    study_script design/crossings.sh "crossing fs res_wcs 85 C stb" nan
} -returnCodes error -match glob -result {study: crossing fs res_wcs 85 stb: pm_deg has the garbled value 'nan'*}

test study-crossings-script-silent {crossings.sh fails and names the run that printed nothing} -body {
    study_script design/crossings.sh "crossing sf res_bcs -20 C ac" none
} -returnCodes error -match glob -result "study: crossing sf res_bcs -20 ac: no gain_db\nstudy: crossing sf res_bcs -20 ac: no ugb_hz*"

test study-crossings-script-failed {crossings.sh fails and names the run that failed} -body {
    study_script design/crossings.sh "crossing sf res_wcs -20 C noise" exit
} -returnCodes error -match glob -result {study: crossing sf res_wcs -20 noise: ngspice failed*}

cleanupTests
