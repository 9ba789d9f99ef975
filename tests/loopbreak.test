package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen loopbreak.tcl]
cd $root
set scratch [file join $root build run loopbreak_unit]

# crossings as forced voltage in V and supply current in uA
proc crossings {rows} {
    lmap crossing [arlen::loopbreak::crossings $rows] {
        format "%.6f %.6f" [lindex $crossing 0] [expr {1e6 * [lindex $crossing 1]}]
    }
}

# a sweep as wrdata writes it, 0 to stop mV in steps of 1 mV, with returned given as an expression
# of forced; the default crosses at 0.7733 V, where the supply is 4.8554 uA
proc sweep_text {{returned {0.38665 + 0.5 * $forced}} {stop 1200} {every 1}} {
    set lines [list " v-sweep         forced          returned        supply         "]
    for {set step 0} {$step <= $stop} {incr step $every} {
        set forced [expr {$step / 1000.0}]
        set supply [expr {4.8554e-6 * exp(7.4 * (0.7733 - $forced))}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " $forced $forced [expr $returned] $supply]
    }
    return "[join $lines \n]\n"
}

set goodSweep [sweep_text]
set goodRuns {{tt tt typ 27 startup} {tt tt typ 27 no_startup} {ss ss wcs 85 startup}
    {ss ss wcs 85 no_startup} {tt tt typ 27 op}}
set goodRows {{tt 27 startup ran} {tt 27 no_startup ran} {ss 85 startup ran} {ss 85 no_startup ran}
    {tt 27 op 0.773306 4.85536}}

# writes a run folder and checks it; sweeps maps a run such as {ss 85 startup} to the text of its
# sweep file, or to missing for none, and every other sweep run gets the good sweep. Returns the
# report, or the failures.
proc study {name args} {
    set options [dict merge [dict create runs $::goodRuns rows $::goodRows sweeps {}] $args]
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {runs rows} {
        set channel [open [file join $folder $file.txt] w]
        puts $channel [join [dict get $options $file] \n]
        close $channel
    }
    foreach run [dict get $options runs] {
        lassign $run corner - - temperature form
        if {$form eq "op"} continue
        set key [list $corner $temperature $form]
        set text $::goodSweep
        if {[dict exists $options sweeps $key]} {
            set text [dict get $options sweeps $key]
        }
        if {$text eq "missing"} continue
        file mkdir [file join $folder ${corner}_${temperature}_$form]
        set channel [open [file join $folder ${corner}_${temperature}_$form sweep.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    lassign [arlen::loopbreak::study $folder 1.2] report failures
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
    return $report
}

# the good sweep with one line replaced
proc sweep_with {number line} {
    join [lreplace [split $::goodSweep \n] $number $number $line] \n
}

test loopbreak-one {one sign change gives one crossing, hand value 0.5 + 0.5 x 0.1/0.4 = 0.625 V} -body {
    crossings {{0 0.5 1e-6} {0.5 0.6 2e-6} {1.0 0.7 3e-6}}
} -result {{0.625000 2.250000}}

test loopbreak-interpolation {the steps about the tt 27 C crossing of the real sweep give the hand figures 0.773258 V and 4.858855 uA} -body {
    crossings {{0.772 0.772717914 4.90381676e-06} {0.773 0.773146726 4.86807603e-06}
        {0.774 0.773577707 4.83231744e-06} {0.775 0.774010288 4.79657918e-06}}
} -result {{0.773258 4.858855}}

test loopbreak-two {two sign changes give two crossings, hand values 0.5 x 0.5/0.6 = 0.4167 and 0.75 V} -body {
    crossings {{0 0.5 1e-6} {0.5 0.4 2e-6} {1.0 1.1 3e-6}}
} -result {{0.416667 1.833333} {0.750000 2.500000}}

test loopbreak-none {returned above forced over the whole sweep gives no crossing} -body {
    crossings {{0 0.5 1e-6} {0.5 0.6 2e-6} {1.0 1.1 3e-6}}
} -result {}

test loopbreak-none-below {returned below forced over the whole sweep gives no crossing} -body {
    crossings {{0 -0.1 1e-6} {0.5 0.4 2e-6} {1.0 0.9 3e-6}}
} -result {}

test loopbreak-on-step {a step where returned equals forced is one crossing at that step} -body {
    crossings {{0 0.1 1e-6} {0.5 0.5 2e-6} {1.0 0.8 3e-6}}
} -result {{0.500000 2.000000}}

test loopbreak-touch {a step of zero difference counts even where the sign does not change across it} -body {
    crossings {{0 0.1 1e-6} {0.5 0.5 2e-6} {1.0 1.1 3e-6}}
} -result {{0.500000 2.000000}}

test loopbreak-zero-run {a run of steps of zero difference counts once, at its first step} -body {
    crossings {{0 0.1 1e-6} {0.4 0.4 2e-6} {0.5 0.5 2.5e-6} {1.0 0.8 3e-6}}
} -result {{0.400000 2.000000}}

test loopbreak-zero-then-change {a zero step and a later sign change are two crossings} -body {
    crossings {{0 0.1 1e-6} {0.5 0.5 2e-6} {0.6 0.5 3e-6} {1.0 1.1 4e-6}}
} -result {{0.500000 2.000000} {0.800000 3.500000}}

test loopbreak-zero-first {a zero difference at the first step is a crossing} -body {
    crossings {{0 0 1e-6} {0.5 0.4 2e-6} {1.0 0.8 3e-6}}
} -result {{0.000000 1.000000}}

# the comparison with the operating point 0.7733 V and 4.8554 uA
proc compare {forced supply} {
    lindex [arlen::loopbreak::compare {tt 27 startup} [list $forced $supply] {0.7733 4.8554}] 1
}

test loopbreak-compare-voltage-inside-above {a crossing 4.9 mV above v(vbo) passes} -body {
    compare 0.7782 4.8554e-6
} -result {}

test loopbreak-compare-voltage-inside-below {a crossing 4.9 mV below v(vbo) passes} -body {
    compare 0.7684 4.8554e-6
} -result {}

test loopbreak-compare-voltage-outside-above {a crossing 5.1 mV above v(vbo) fails} -body {
    compare 0.7784 4.8554e-6
} -result {{run tt 27 startup: crossing 5.100 mV from v(xdut.vbo) of the operating point}}

test loopbreak-compare-voltage-outside-below {a crossing 5.1 mV below v(vbo) fails} -body {
    compare 0.7682 4.8554e-6
} -result {{run tt 27 startup: crossing 5.100 mV from v(xdut.vbo) of the operating point}}

test loopbreak-compare-current-inside-above {a supply 1.99 % above the operating point passes} -body {
    compare 0.7733 [expr {4.8554e-6 * 1.0199}]
} -result {}

test loopbreak-compare-current-inside-below {a supply 1.99 % below the operating point passes} -body {
    compare 0.7733 [expr {4.8554e-6 * 0.9801}]
} -result {}

test loopbreak-compare-current-outside-above {a supply 2.01 % above the operating point fails} -body {
    compare 0.7733 [expr {4.8554e-6 * 1.0201}]
} -result {{run tt 27 startup: supply at the crossing 2.010 % from the operating point}}

test loopbreak-compare-current-outside-below {a supply 2.01 % below the operating point fails} -body {
    compare 0.7733 [expr {4.8554e-6 * 0.9799}]
} -result {{run tt 27 startup: supply at the crossing 2.010 % from the operating point}}

test loopbreak-compare-lines {the comparison prints both differences and their limits} -body {
    join [lindex [arlen::loopbreak::compare {tt 27 startup} {0.77326 4.8589e-6} {0.773306 4.85536}] 0] \n
} -result {tt 27 startup: crossing at 0.77326 V, v(xdut.vbo) of the uncut operating point 0.77331 V, 0.046 mV apart, limit 5 mV
tt 27 startup: supply 4.8589 uA at the crossing, -i(vdd) of the uncut operating point 4.8554 uA, 0.073 % apart, limit 2 %}

test loopbreak-study-good {a good run folder gives one crossing a run and the comparison} -body {
    study good
} -result {point     temp form       crossings  forced (V) and supply (uA) at each
tt          27 startup            1  0.7733 4.8554
tt          27 no_startup         1  0.7733 4.8554
ss          85 startup            1  0.7733 4.8554
ss          85 no_startup         1  0.7733 4.8554

tt 27 startup: crossing at 0.77330 V, v(xdut.vbo) of the uncut operating point 0.77331 V, 0.006 mV apart, limit 5 mV
tt 27 startup: supply 4.8554 uA at the crossing, -i(vdd) of the uncut operating point 4.8554 uA, 0.001 % apart, limit 2 %}

test loopbreak-study-on-step {a crossing exactly on a step of the sweep counts once} -body {
    lindex [split [study on_step sweeps [list {ss 85 startup} [sweep_text {0.4 + 0.5 * $forced}]]] \n] 3
} -result {ss          85 startup            1  0.8000 3.9849}

test loopbreak-study-two {a run with two crossings fails and is named} -body {
    study two sweeps [list {ss 85 no_startup} [sweep_text {$forced + (0.7733 - $forced) * (1.1505 - $forced)}]]
} -returnCodes error -result {run ss 85 no_startup: 2 crossings}

test loopbreak-study-none {a run without a crossing fails and is named} -body {
    study none sweeps [list {tt 27 no_startup} [sweep_text {$forced - 0.01}]]
} -returnCodes error -result {run tt 27 no_startup: 0 crossings}

test loopbreak-study-none-compare {without a crossing at tt 27 the comparison fails too} -body {
    study none_compare sweeps [list {tt 27 startup} [sweep_text {$forced + 0.01}]]
} -returnCodes error -result "run tt 27 startup: 0 crossings\nrun tt 27 startup: no single crossing to compare with the operating point"

test loopbreak-study-compare-outside {an operating point 5.1 mV from the crossing fails the study} -body {
    study compare_outside rows [lreplace $goodRows end end {tt 27 op 0.7784 4.8554}]
} -returnCodes error -result {run tt 27 startup: crossing 5.100 mV from v(xdut.vbo) of the operating point}

test loopbreak-study-compare-inside {an operating point 4.9 mV from the crossing passes the study} -body {
    lindex [split [study compare_inside rows [lreplace $goodRows end end {tt 27 op 0.7782 4.8554}]] \n] end-1
} -result {tt 27 startup: crossing at 0.77330 V, v(xdut.vbo) of the uncut operating point 0.77820 V, 4.900 mV apart, limit 5 mV}

test loopbreak-study-garbled {a garbled line fails and names the run and line} -body {
    study garbled sweeps [list {ss 85 startup} [sweep_with 300 " 2.99000000e-01  2.99000000e-01  5.3x5e-01  1.0e-05 "]]
} -returnCodes error -result {run ss 85 startup: garbled line 301 ' 2.99000000e-01  2.99000000e-01  5.3x5e-01  1.0e-05 '}

test loopbreak-study-short-line {a line with a missing column fails} -body {
    study short_line sweeps [list {ss 85 startup} [sweep_with 5 " 4.00000000e-03  4.00000000e-03  3.8865e-01"]]
} -returnCodes error -result {run ss 85 startup: garbled line 6 ' 4.00000000e-03  4.00000000e-03  3.8865e-01'}

test loopbreak-study-nan {a nan fails and names the run} -body {
    study nan sweeps [list {tt 27 no_startup} [sweep_with 600 " 5.99000000e-01  5.99000000e-01  nan  1.0e-05 "]]
} -returnCodes error -result {run tt 27 no_startup: garbled line 601 ' 5.99000000e-01  5.99000000e-01  nan  1.0e-05 '}

test loopbreak-study-inf {an inf fails and names the run} -body {
    study inf sweeps [list {tt 27 no_startup} [sweep_with 600 " 5.99000000e-01  5.99000000e-01  6.8e-01  -inf "]]
} -returnCodes error -result {run tt 27 no_startup: garbled line 601 ' 5.99000000e-01  5.99000000e-01  6.8e-01  -inf '}

test loopbreak-study-stops-short {a sweep that stops at 1 V fails} -body {
    study stops_short sweeps [list {ss 85 no_startup} [sweep_text {0.38665 + 0.5 * $forced} 1000]]
} -returnCodes error -result {run ss 85 no_startup: the sweep ends at 1 V, not VDD 1.2 V}

test loopbreak-study-late-start {a sweep that does not start at 0 fails} -body {
    study late_start sweeps [list {ss 85 startup} [join [lreplace [split $goodSweep \n] 1 1] \n]]
} -returnCodes error -result {run ss 85 startup: the sweep starts at 0.001 V, not 0}

test loopbreak-study-coarse {a sweep in steps of 10 mV fails} -body {
    study coarse sweeps [list {ss 85 startup} [sweep_text {0.38665 + 0.5 * $forced} 1200 10]]
} -returnCodes error -result {run ss 85 startup: step of 10 mV from 0.0000 V}

test loopbreak-study-gap {a sweep with a step left out fails} -body {
    study gap sweeps [list {ss 85 startup} [join [lreplace [split $goodSweep \n] 500 500] \n]]
} -returnCodes error -result {run ss 85 startup: step of 2 mV from 0.4980 V}

# the good sweep with the forced voltage of one step moved by shift volts
proc sweep_shifted {step shift} {
    set lines [split $::goodSweep \n]
    lassign [lindex $lines $step+1] forced - returned supply
    set forced [expr {$forced + $shift}]
    join [lreplace $lines $step+1 $step+1 [format " %.10e  %.10e  %.8e  %.8e " $forced $forced $returned $supply]] \n
}

test loopbreak-study-step-inside {a step of 1.0009 mV passes} -body {
    lindex [split [study step_inside sweeps [list {ss 85 startup} [sweep_shifted 300 0.9e-6]]] \n] 3
} -result {ss          85 startup            1  0.7733 4.8554}

test loopbreak-study-step-outside {a step of 1.002 mV fails} -body {
    study step_outside sweeps [list {ss 85 startup} [sweep_shifted 300 2e-6]]
} -returnCodes error -result {run ss 85 startup: step of 1.002 mV from 0.2990 V}

test loopbreak-study-start-inside {a sweep that starts 0.9 uV from 0 passes} -body {
    lindex [split [study start_inside sweeps [list {ss 85 startup} [sweep_shifted 0 0.9e-6]]] \n] 3
} -result {ss          85 startup            1  0.7733 4.8554}

test loopbreak-study-start-outside {a sweep that starts 2 uV from 0 fails} -body {
    study start_outside sweeps [list {ss 85 startup} [sweep_shifted 0 2e-6]]
} -returnCodes error -result {run ss 85 startup: the sweep starts at 2e-06 V, not 0}

test loopbreak-study-end-inside {a sweep that ends 0.9 uV short of VDD passes} -body {
    lindex [split [study end_inside sweeps [list {ss 85 startup} [sweep_shifted 1200 -0.9e-6]]] \n] 3
} -result {ss          85 startup            1  0.7733 4.8554}

test loopbreak-study-end-outside {a sweep that ends 2 uV short of VDD fails} -body {
    study end_outside sweeps [list {ss 85 startup} [sweep_shifted 1200 -2e-6]]
} -returnCodes error -result {run ss 85 startup: the sweep ends at 1.199998 V, not VDD 1.2 V}

test loopbreak-study-header {a sweep without its header fails} -body {
    study header sweeps [list {ss 85 startup} [join [lrange [split $goodSweep \n] 1 end] \n]]
} -returnCodes error -result {run ss 85 startup: header '0.00000000e+00  0.00000000e+00  3.86650000e-01  1.48402236e-03', 'v-sweep forced returned supply' expected}

test loopbreak-study-empty {an empty sweep file fails} -body {
    study empty sweeps [list {ss 85 no_startup} ""]
} -returnCodes error -result {run ss 85 no_startup: header '', 'v-sweep forced returned supply' expected}

test loopbreak-study-no-sweep {a run without its sweep file fails} -body {
    study no_sweep sweeps {{ss 85 no_startup} missing}
} -returnCodes error -result {run ss 85 no_startup: no sweep file}

test loopbreak-study-no-row {a run of the study without a row fails} -body {
    study no_row rows [lreplace $goodRows 2 2]
} -returnCodes error -result {run ss 85 startup: no row}

test loopbreak-study-failed {a failed run fails and is named} -body {
    study failed rows [lreplace $goodRows 1 1 {tt 27 no_startup ngspice failed}]
} -returnCodes error -result {run tt 27 no_startup: ngspice failed}

test loopbreak-study-no-form {a point with a sweep in one form only fails} -body {
    study no_form runs [lreplace $goodRuns 3 3] rows [lreplace $goodRows 3 3]
} -returnCodes error -result {point ss 85: no no_startup run}

test loopbreak-study-unknown-run {a row of no run of the study fails} -body {
    study unknown_run rows [concat $goodRows {{ff 85 startup ran}}]
} -returnCodes error -result {run ff 85 startup: not a run of the study}

test loopbreak-study-two-rows {a run with two rows fails} -body {
    study two_rows rows [concat $goodRows {{ss 85 startup ran}}]
} -returnCodes error -result {run ss 85 startup: two rows}

test loopbreak-study-garbled-row {a row that is no status fails} -body {
    study garbled_row rows [lreplace $goodRows 1 1 {tt 27 no_startup ran away}]
} -returnCodes error -result {run tt 27 no_startup: unparsed row 'ran away'}

test loopbreak-study-no-op {a study without an operating point fails} -body {
    study no_op runs [lrange $goodRuns 0 3] rows [lrange $goodRows 0 3]
} -returnCodes error -result {no operating point to compare with}

test loopbreak-study-op-failed {an operating point whose run failed fails} -body {
    study op_failed rows [lreplace $goodRows end end {tt 27 op ngspice failed}]
} -returnCodes error -result {run tt 27 op: ngspice failed}

test loopbreak-study-op-no-figures {an operating point that printed no figures fails} -body {
    study op_silent rows [lreplace $goodRows end end {tt 27 op no figures}]
} -returnCodes error -result {run tt 27 op: no figures}

test loopbreak-study-op-nan {an operating point with nan fails} -body {
    study op_nan rows [lreplace $goodRows end end {tt 27 op 0.773306 nan}]
} -returnCodes error -result {run tt 27 op: garbled figures '0.773306 nan'}

test loopbreak-study-no-runs {a folder without runs.txt fails} -body {
    set folder [file join $scratch no_runs]
    file delete -force $folder
    file mkdir $folder
    lindex [arlen::loopbreak::study $folder 1.2] 1
} -result [list "no runs.txt in [file join $scratch no_runs]"]

test loopbreak-study-garbled-run {a garbled line of runs.txt fails} -body {
    study garbled_run runs [concat $goodRuns {{ff ff bcs hot startup}}]
} -returnCodes error -result {unparsed run 'ff ff bcs hot startup'}

# runs design/loopbreak.sh from the repository root with tests/cases/loopbreak_ngspice.sh as
# ngspice; the deck titled run fails as fault says
proc loopbreak_script {{run {}} {fault {}} {netlist {}}} {
    set folder [file join $::root build run loopbreak_test]
    set bin [file join $folder bin]
    file mkdir $bin
    file copy -force [file join $::root tests cases loopbreak_ngspice.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    if {$netlist eq ""} {
        set netlist [file join $folder fc_ota.spice]
        exec [info nameofexecutable] lib/arlen/write/netlist.tcl design/fc_ota.sizes.tcl $netlist
    }
    exec env PATH=$bin:$::env(PATH) ARLEN_STUDY_RUN=$folder netlist=$netlist \
        LOOPBREAK_FAULT_RUN=$run LOOPBREAK_FAULT=$fault bash design/loopbreak.sh 4 2>@1
}

test loopbreak-script {loopbreak.sh passes with one crossing in each of the 22 runs and the comparison at tt 27 C} -body {
    set lines [split [loopbreak_script] \n]
    list [llength $lines] [llength [lsearch -all -regexp $lines {^\S+ +-?\d+ (startup|no_startup) +1  0\.7733 4\.8554$}]] \
        [lindex $lines 21] [lrange [lindex $lines end] end-5 end]
} -result {26 22 {tt          27 startup            1  0.7733 4.8554} {0.001 % apart, limit 2 %}}

test loopbreak-script-two {loopbreak.sh fails and names the run with two crossings} -body {
    loopbreak_script "loopbreak ss 85 C no_startup" two
} -returnCodes error -match glob -result {*ss          85 no_startup         2  0.7733 4.8554  1.1505 0.2978*loopbreak: run ss 85 no_startup: 2 crossings*}

test loopbreak-script-failed {loopbreak.sh fails and names the run whose ngspice failed} -body {
    loopbreak_script "loopbreak ff_rhigh -20 C startup" exit
} -returnCodes error -match glob -result {*loopbreak: run ff_rhigh -20 startup: ngspice failed*}

test loopbreak-script-short {loopbreak.sh fails and names the run whose sweep stopped short} -body {
    loopbreak_script "loopbreak ff 85 C startup" short
} -returnCodes error -match glob -result {*loopbreak: run ff 85 startup: the sweep ends at 1 V, not VDD 1.2 V*}

test loopbreak-script-nan {loopbreak.sh fails and names the run that wrote nan} -body {
    loopbreak_script "loopbreak tt -20 C no_startup" nan
} -returnCodes error -match glob -result {*loopbreak: run tt -20 no_startup: garbled line 602 *nan**}

test loopbreak-script-op-failed {loopbreak.sh fails when the uncut operating point fails} -body {
    loopbreak_script "loopbreak tt 27 C op" exit
} -returnCodes error -match glob -result {*loopbreak: run tt 27 op: ngspice failed*}

test loopbreak-script-no-mb3 {loopbreak.sh fails on a netlist without MB3, since it has no loop to cut} -body {
    set folder [file join $root build run loopbreak_netlist]
    file mkdir $folder
    set netlist [file join $folder fc_ota.spice]
    exec [info nameofexecutable] lib/arlen/write/netlist.tcl design/fc_ota.sizes.tcl $netlist
    exec sed -i {/^XMB3_/d} $netlist
    loopbreak_script {} {} $netlist
} -returnCodes error -match glob -result {*loopbreak: no instance of MB3 in the netlist**}

test loopbreak-script-no-startup-devices {loopbreak.sh fails on a netlist without MSC, since every start-up device must be there to remove} -body {
    set folder [file join $root build run loopbreak_netlist]
    file mkdir $folder
    set netlist [file join $folder fc_ota.spice]
    exec [info nameofexecutable] lib/arlen/write/netlist.tcl design/fc_ota.sizes.tcl $netlist
    exec sed -i {/^XMSC /d} $netlist
    loopbreak_script {} {} $netlist
} -returnCodes error -match glob -result {*loopbreak: the netlist lacks one of MS1, MS2, MS3 and MSC**}

test loopbreak-script-no-netlist {loopbreak.sh fails without a netlist} -body {
    loopbreak_script {} {} [file join $root build run loopbreak_netlist missing.spice]
} -returnCodes error -match glob -result {loopbreak: no netlist *missing.spice; run make netlist**}

cleanupTests
