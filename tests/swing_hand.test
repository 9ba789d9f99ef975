package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {ngspice swing sizes topology} {
    source [file join $root lib arlen $name.tcl]
}

namespace eval swing_hand {
    variable runs [file join $::root build run swing_hand]
    variable vcm [dict get [arlen::sizes::read [file join $::root design fc_ota.sizes.tcl]] vcm]
    variable header [join [list \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".temp 27" ".param vdd=1.2" \
        ".include [file join $::root views fc_ota.spice]"] \n]
}

# operating point of the unity-gain buffer at vcm, tt and 27 C, schematic netlist
proc swing_hand::op_deck {} {
    variable header
    variable vcm
    return [join [list "swing hand calculation, operating point" $header \
        "vdd VDD 0 1.2" "vss VSS 0 0" "vin INP 0 $vcm" "XDUT INP OUT OUT VDD VSS fc_ota" \
        ".control" "set num_threads=1" "op" \
        "let vds9 = v(xdut.y2)" \
        "let vdsat10 = @n.xdut.xm10.nsg13_lv_nmos\[vdss\]" \
        "let vsd3 = 1.2 - v(xdut.f2)" \
        "let vsdsat6 = @n.xdut.xm6.nsg13_lv_pmos\[vdss\]" \
        "let vds8 = v(xdut.y1)" \
        "let vds7 = v(xdut.x1) - v(xdut.y1)" \
        "let gmid8 = @n.xdut.xm8.nsg13_lv_nmos\[gm\] / @n.xdut.xm8.nsg13_lv_nmos\[ids\]" \
        "let gmid7 = @n.xdut.xm7.nsg13_lv_nmos\[gm\] / @n.xdut.xm7.nsg13_lv_nmos\[ids\]" \
        "print vds9 vdsat10 vsd3 vsdsat6 vds8 vds7 gmid8 gmid7" \
        ".endc" ".end"] \n]
}

# the generated swing bench with the models and the netlist after its title line
proc swing_hand::swing_deck {} {
    variable header
    set channel [open [file join $::root benches swing.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    return [join [linsert $lines 1 $header] \n]
}

proc swing_hand::run {} {
    variable runs
    set op [file join $runs op]
    set swing [file join $runs swing]
    set outputs [arlen::ngspice::run [list $op [op_deck] $swing [swing_deck]]]
    set values [arlen::ngspice::values [dict get $outputs $op] \
        {vds9 vdsat10 vsd3 vsdsat6 vds8 vds7 gmid8 gmid7} "swing hand op"]
    set text [arlen::swing::main $swing]
    set edges {}
    foreach line [split $text \n] {
        lassign $line name - value
        dict set edges $name $value
    }
    return [list $values $edges]
}

# saturation voltage from the inversion coefficient (EKV): 2 UT sqrt(IC + 0.25) + 3 UT, with n = 1.3
proc swing_hand::vdsat {gmid} {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set n 1.3
    set ratio [expr {2.0 / ($n * $ut * $gmid) - 1}]
    set ic [expr {max(0.0, ($ratio * $ratio - 1) / 4)}]
    return [expr {2 * $ut * sqrt($ic + 0.25) + 3 * $ut}]
}

test swing-hand-tt {at tt and 27 C the edges lie within 0.1 V of VDS9 + VDSsat10 and VDD - VSD3 - VSDsat6} -body {
    lassign [swing_hand::run] values edges
    set low [expr {[dict get $values vds9] + [dict get $values vdsat10]}]
    set high [expr {1.2 - [dict get $values vsd3] - [dict get $values vsdsat6]}]
    puts [format "swing at tt 27 C: lower edge %.3f V, saturation estimate %.3f V; upper edge %.3f V, saturation estimate %.3f V" \
        [dict get $edges output_low_v] $low [dict get $edges output_high_v] $high]
    list [expr {abs([dict get $edges output_low_v] - $low) < 0.1}] \
        [expr {abs([dict get $edges output_high_v] - $high) < 0.1}]
} -result {1 1}

test swing-hand-window {the mirror study's M8 and M7 margins at tt and 27 C against VDSsat from gm/ID} -body {
    set status [catch {exec bash design/mirror.sh 2 design/fc_ota.sizes.tcl 2>@1} report]
    if {$status} {
        error "mirror study failed: $report"
    }
    set channel [open [file join $root build run mirror margins.txt] r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set row [lsearch -inline $rows "fc_ota [arlen::topology::mirror [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]] tt 27 *"]
    if {$row eq ""} {
        error "mirror study has no row at tt 27"
    }
    lassign [lrange $row 5 end] vds8 vdsat8 vds7 vdsat7
    set study8 [expr {$vds8 - $vdsat8}]
    set study7 [expr {$vds7 - $vdsat7}]
    lassign [swing_hand::run] values
    set hand8 [expr {[dict get $values vds8] - [swing_hand::vdsat [dict get $values gmid8]]}]
    set hand7 [expr {[dict get $values vds7] - [swing_hand::vdsat [dict get $values gmid7]]}]
    puts [format "mirror at tt 27 C: M8 margin %.1f mV, EKV estimate %.1f mV; M7 margin %.1f mV, EKV estimate %.1f mV" \
        [expr {1000 * $study8}] [expr {1000 * $hand8}] [expr {1000 * $study7}] [expr {1000 * $hand7}]]
    list [expr {abs($study8 - $hand8) < 0.025}] [expr {abs($study7 - $hand7) < 0.025}]
} -result {1 1}

cleanupTests
