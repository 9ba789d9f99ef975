package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen write netlist.tcl]
set cases [file join $root tests cases]

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizesCase {name} {
    arlen::sizes::read [file join $::cases $name]
}

proc instanceLines {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

test netlist-committed {views/fc_ota.spice is what the writer makes of the sizes file} -body {
    set sizes [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]
    expr {[arlen::write::netlist $sizes] eq [readText [file join $root views fc_ota.spice]]}
} -result 1

test netlist-first-line {the netlist names its generator in its first line} -body {
    string match "*lib/arlen/write/netlist.tcl*" [lindex [split [readText [file join $root views fc_ota.spice]] \n] 0]
} -result 1

test netlist-ports {one subcircuit with the five ports in order} -body {
    set text [arlen::write::netlist [sizesCase sizes_n.tcl]]
    lsearch -all -inline -regexp [split $text \n] {^\.(subckt|ends)}
} -result {{.subckt fc_ota INP INN OUT VDD VSS} {.ends fc_ota}}

test netlist-polarity-n {variant N: NMOS input pair on the tail, PMOS folding sources at VDD} -body {
    set lines [instanceLines [arlen::write::netlist [sizesCase sizes_n.tcl]]]
    list [lsearch -inline $lines {XM1 *}] [lsearch -inline $lines {XM3 *}] [lsearch -inline $lines {XM11 *}]
} -result {{XM1 f1 INP tail VSS sg13_lv_nmos w=20u l=4u ng=2} {XM3 f1 vbo VDD VDD sg13_lv_pmos w=10u l=5u ng=2} {XM11 tail vbi VSS VSS sg13_lv_nmos w=4u l=2u ng=4}}

test netlist-polarity-p {variant P mirrors the rails and the types} -body {
    set lines [instanceLines [arlen::write::netlist [sizesCase sizes_p.tcl]]]
    list [lsearch -inline $lines {XM1 *}] [lsearch -inline $lines {XM3 *}] [lsearch -inline $lines {XM11 *}] [lsearch -inline $lines {XRB1 *}]
} -result {{XM1 f1 INP tail VDD sg13_lv_pmos w=20u l=4u ng=2} {XM3 f1 vbo VSS VSS sg13_lv_nmos w=10u l=5u ng=2} {XM11 tail vbi VDD VDD sg13_lv_pmos w=4u l=2u ng=4} {XRB1 nr VDD VSS rppd w=0.5u l=100u b=0}}

test netlist-stack-20um {a 20 um length becomes two 10 um devices in series with joined gates} -body {
    set lines [instanceLines [arlen::write::netlist [sizesCase sizes_l20.tcl]]]
    lsearch -all -inline $lines {XM3_*}
} -result {{XM3_s1 f1 vbo m3_n1 VDD sg13_lv_pmos w=10u l=10u ng=2} {XM3_s2 m3_n1 vbo VDD VDD sg13_lv_pmos w=10u l=10u ng=2}}

test netlist-stack-limit {no transistor is longer than 10 um, and 10 um itself is not split} -body {
    set lengths {}
    foreach line [lsearch -all -inline [instanceLines [arlen::write::netlist [sizesCase sizes_l20.tcl]]] {* sg13_lv_*}] {
        regexp { l=([0-9.e+-]+)u} $line - length
        lappend lengths $length
    }
    list [tcl::mathfunc::max {*}$lengths] [llength [lsearch -all [instanceLines [arlen::write::netlist [sizesCase sizes_n.tcl]]] {XM8 *}]]
} -result {10 1}

test netlist-count {a count of 3 gives three instances and no m=} -body {
    set lines [instanceLines [arlen::write::netlist [sizesCase sizes_count.tcl]]]
    list [llength [lsearch -all $lines {XM11_*}]] [llength [lsearch -all $lines {* m=*}]]
} -result {3 0}

test netlist-kit-only {every instance is a kit device} -body {
    set models {}
    foreach line [instanceLines [arlen::write::netlist [sizesCase sizes_n.tcl]]] {
        lappend models [lindex [regexp -inline {(sg13_lv_nmos|sg13_lv_pmos|rppd) } $line] 1]
    }
    lsort -unique $models
} -result {rppd sg13_lv_nmos sg13_lv_pmos}

test netlist-missing-key {a sizes file with a missing key fails and names it} -body {
    sizesCase sizes_missing_key.tcl
} -returnCodes error -match glob -result {*device M5: missing key 'ng'*}

test netlist-unknown-type {an unknown device type fails and names it} -body {
    sizesCase sizes_unknown_type.tcl
} -returnCodes error -match glob -result {*device M2: unknown device type 'nokit_nmos'*}

test netlist-garbled {a garbled value fails and names it} -body {
    sizesCase sizes_garbled.tcl
} -returnCodes error -match glob -result {*device M1: 'w' has the garbled value '2O'*}

test netlist-not-a-dict {a file that is no dict fails} -body {
    arlen::sizes::parse "polarity n vcm"
} -returnCodes error -match glob -result {*not a Tcl dict*}

test netlist-missing-file {a missing sizes file fails} -body {
    arlen::sizes::read [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*sizes file not found*}

test netlist-wrong-type-for-polarity {a PMOS input pair under polarity n fails} -body {
    arlen::write::netlist [sizesCase sizes_wrong_polarity.tcl]
} -returnCodes error -match glob -result {*device M1 is pmos, but polarity n needs nmos*}

test netlist-missing-device {a sizes file without a device of the circuit fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict unset sizes devices MS1
    arlen::write::netlist $sizes
} -returnCodes error -match glob -result {*device MS1 is missing*}

test netlist-finger-range {a finger wider than the model range fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes devices M1 ng 1
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*device M1: finger width 20 um is outside*}

test sizes-nan {NaN as a value fails and names the key} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes devices M1 l NaN
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*device M1: 'l' has the garbled value 'NaN'*}

test sizes-inf {Inf as a value fails and names the key} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes vdd Inf
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*'vdd' has the garbled value 'Inf'*}

test sizes-nan-load {a load capacitance of nan fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes cl_pf nan
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*'cl_pf' has the garbled value 'nan'*}

test sizes-unknown-key {an unknown key at the top of a sizes file fails and names it} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes vcn 0.6
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*unknown key 'vcn'*}

test sizes-polarity {a polarity other than n or p fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes polarity np
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*polarity 'np' is neither n nor p*}

test sizes-vcm-at-vdd {vcm equal to vdd fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes vcm 1.2
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*vcm 1.2 is not below vdd 1.2*}

test sizes-vcm-above-vdd {vcm above vdd fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes vcm 1.3
    arlen::sizes::parse $sizes
} -returnCodes error -match glob -result {*vcm 1.3 is not below vdd 1.2*}

test sizes-vcm-below-vdd {vcm just below vdd is read} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes vcm 1.199
    dict get [arlen::sizes::parse $sizes] vcm
} -result 1.199

test sizes-whole-numbers {ng, count and segments of zero, a fraction or a word fail} -body {
    set base [sizesCase sizes_n.tcl]
    set messages {}
    foreach {device key value} {M1 ng 0 M3 count 1.5 RB1 segments two M11 ng -4} {
        set sizes $base
        dict set sizes devices $device $key $value
        catch {arlen::sizes::parse $sizes} message
        lappend messages [string match "*device $device: '$key' must be a whole number of at least 1, not '$value'*" $message]
    }
    set messages
} -result {1 1 1 1}

test sizes-length-floor {L just below 0.13 um fails and 0.13 um is read} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes devices MS3 l 0.129
    set below [catch {arlen::sizes::parse $sizes} message]
    dict set sizes devices MS3 l 0.13
    list $below [string match {*device MS3: length 0.129 um is below the model range*} $message] \
        [dict get [arlen::sizes::parse $sizes] devices MS3 l]
} -result {1 1 0.13}

test sizes-finger-ends {a finger just inside each end of 0.15 to 10 um is read, just outside fails} -body {
    set base [sizesCase sizes_n.tcl]
    set result {}
    foreach w {0.15 0.149 10 10.01} {
        set sizes $base
        dict set sizes devices M7 w $w
        dict set sizes devices M7 ng 1
        lappend result [catch {arlen::sizes::parse $sizes}]
    }
    set result
} -result {0 1 0 1}

test netlist-mirror-self {the self-biased mirror: M7 and M8 diodes, M10 on x1, M9 on y1} -body {
    set lines [instanceLines [arlen::write::netlist [sizesCase sizes_n.tcl]]]
    lmap name {XM7 XM8 XM9 XM10} {lrange [lsearch -inline $lines "$name *"] 1 4}
} -result {{x1 x1 y1 VSS} {y1 y1 VSS VSS} {y2 y1 VSS VSS} {OUT x1 y2 VSS}}

proc lowVoltage {{resistor 0}} {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes mirror low_voltage
    dict set sizes devices MB5 {type pmos w 2 l 5 ng 1 count 1 role {cascode bias source}}
    dict set sizes devices MB6 {type nmos w 0.5 l 4 ng 1 count 1 role {cascode bias diode}}
    if {$resistor} {
        dict set sizes devices RB2 {type rppd w 0.5 l 20 segments 2 role {cascode bias resistor}}
    }
    return $sizes
}

test netlist-mirror-low-voltage {the low-voltage mirror: M8 and M9 on x1, M7 and M10 on vbn from MB5 into MB6} -body {
    set lines [instanceLines [arlen::write::netlist [lowVoltage]]]
    lmap name {XM7 XM8 XM9 XM10 XMB5 XMB6} {lrange [lsearch -inline $lines "$name *"] 1 4}
} -result {{x1 vbn y1 VSS} {y1 x1 VSS VSS} {y2 x1 VSS VSS} {OUT vbn y2 VSS} {vbn vbo VDD VDD} {vbn vbn VSS VSS}}

test netlist-mirror-resistor {RB2 in the sizes goes between MB6 and the near rail} -body {
    set lines [instanceLines [arlen::write::netlist [lowVoltage 1]]]
    list [lrange [lsearch -inline $lines "XMB6 *"] 1 4] [lsearch -all -inline $lines "XRB2*"]
} -result {{vbn vbn nbn VSS} {{XRB2_s1 nbn rb2_n1 VSS rppd w=0.5u l=10u b=0} {XRB2_s2 rb2_n1 VSS VSS rppd w=0.5u l=10u b=0}}}

test netlist-mirror-low-voltage-missing {the low-voltage mirror without its bias devices fails} -body {
    set sizes [sizesCase sizes_n.tcl]
    dict set sizes mirror low_voltage
    arlen::write::netlist $sizes
} -returnCodes error -match glob -result {*device MB5 is missing*}

test netlist-mirror-unknown {an unknown mirror form fails and names it} -body {
    set sizes [lowVoltage]
    dict set sizes mirror cascode
    arlen::write::netlist $sizes
} -returnCodes error -match glob -result {*mirror 'cascode' is neither self nor low_voltage*}

test sizes-variant-replaces {a variant replaces a device of the base and keeps the others} -body {
    set sizes [arlen::sizes::variant [sizesCase sizes_n.tcl] \
        {devices {M8 {type nmos w 0.5 l 10 ng 1 count 1 role mirror}}}]
    list [dict get $sizes devices M8 w] [dict get $sizes devices M9 w]
} -result {0.5 2}

test sizes-variant-adds {a variant adds devices and sets the mirror form} -body {
    set sizes [arlen::sizes::variant [sizesCase sizes_n.tcl] {mirror low_voltage devices {
        MB5 {type pmos w 2 l 5 ng 1 count 1 role {cascode bias source}}
        MB6 {type nmos w 0.5 l 4 ng 1 count 1 role {cascode bias diode}}}}]
    list [dict get $sizes mirror] [dict exists $sizes devices MB6] [lrange [lsearch -inline \
        [instanceLines [arlen::write::netlist $sizes]] "XM8 *"] 1 4]
} -result {low_voltage 1 {y1 x1 VSS VSS}}

test sizes-variant-removes {a variant removes devices of the base, and the self-biased form then netlists} -body {
    set base [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]
    set sizes [arlen::sizes::variant $base {mirror self remove {MB5 MB6 RB2}}]
    list [dict exists $sizes devices MB6] [dict exists $sizes devices RB2] [lrange [lsearch -inline \
        [instanceLines [arlen::write::netlist $sizes]] "XM8 *"] 1 4]
} -result {0 0 {y1 y1 VSS VSS}}

test sizes-variant-removes-missing {a variant that removes a device the base does not hold fails} -body {
    arlen::sizes::variant [sizesCase sizes_n.tcl] {remove {MB9}}
} -returnCodes error -match glob -result {*removes MB9, which the base does not hold*}

test sizes-variant-drops-figures {the base's branch currents and figures do not pass to a variant} -body {
    set base [arlen::sizes::read [file join $root design fc_ota.sizes.tcl]]
    set sizes [arlen::sizes::variant $base {origin {a variant}}]
    list [dict exists $base figures] [dict exists $sizes figures] [dict exists $sizes branches]
} -result {1 0 0}

test sizes-variant-unknown-key {a variant with a key other than origin, mirror, devices and remove fails} -body {
    arlen::sizes::variant [sizesCase sizes_n.tcl] {vcm 0.7}
} -returnCodes error -match glob -result {*unknown key 'vcm' in a variant*}

test sizes-variant-garbled-device {a garbled device of a variant fails and names it} -body {
    arlen::sizes::variant [sizesCase sizes_n.tcl] {devices {M8 {type nmos w 0.x l 10 ng 1 count 1 role mirror}}}
} -returnCodes error -match glob -result {*device M8*garbled*}

test sizes-variant-not-dict {a variant that is no dict fails} -body {
    arlen::sizes::variant [sizesCase sizes_n.tcl] {origin}
} -returnCodes error -match glob -result {*not a Tcl dict*}

test sizes-variant-missing {a missing variant file fails} -body {
    arlen::sizes::read_variant [file join $root design fc_ota.sizes.tcl] [file join $root design mirror nokit.tcl]
} -returnCodes error -match glob -result {*variant file not found*}

cleanupTests
