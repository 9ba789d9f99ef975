source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
source [file join [file dirname [file normalize [info script]]] write netlist.tcl]

namespace eval arlen::noise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # name, MOS corner, resistor corner and temperature of the specification's points; the
    # comparison runs at the first three, the pair's bias is also read at ss -20 C
    variable checkPoints {
        {tt tt typ 27}
        {ss ss wcs 85}
        {ff ff bcs -20}
        {ss ss wcs -20}
    }
    variable compared 3
    # frequency in Hz and the noise bench's figure there
    variable checkFrequencies {10 vn_10_nv 1000 vn_1k_nv}
    variable checkLimit 1.5
    variable checkVds 0.6
    variable checkNames {id1 id3 id8 vds1 vds3 vds8 vn_10_nv vn_1k_nv}
}

# the noise bench on the schematic netlist at one point, with the operating point of M1, M3 and
# M8 read first in the same run
proc arlen::noise::check_deck {point netlist template vcm} {
    lassign $point name mos res temp
    if {![file readable $template]} {
        fail "bench template $template not found"
    }
    set channel [open $template r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck "noise check of fc_ota at $name, $temp C\n"
    append deck ".lib cornerMOSlv.lib mos_$mos\n.lib cornerRES.lib res_$res\n.temp $temp\n"
    append deck ".param vdd=1.2\n.include $netlist\n"
    set operating {op
let id1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
let id3 = abs(@n.xdut.xm3_s1.nsg13_lv_pmos[ids])
let id8 = @n.xdut.xm8.nsg13_lv_nmos[ids]
let vds1 = v(xdut.f1) - v(xdut.tail)
let vds3 = v(vdd) - v(xdut.f1)
let vds8 = v(xdut.y1)
print id1 id3 id8 vds1 vds3 vds8}
    set placed 0
    foreach line $lines {
        append deck [string map [list @VCM@ $vcm] $line] \n
        if {[string trim $line] eq "set num_threads=1"} {
            append deck $operating \n
            set placed 1
        }
    }
    if {!$placed} {
        fail "bench template $template has no control block to read the operating point in"
    }
    return $deck
}

# every point's operating point and simulated noise: a dict of point name and temperature to values
proc arlen::noise::check_runs {base sizes} {
    variable root
    variable checkPoints
    variable checkNames
    set design [arlen::sizes::read $sizes]

    # the netlist of this sizes file, not the one in views, which the design in use writes
    file mkdir $base
    set netlist [file join $base fc_ota.spice]
    arlen::write::netlistFile $sizes $netlist
    set template [file join $root benches templates noise.sp]
    set jobs {}
    foreach point $checkPoints {
        lappend jobs [file join $base [lindex $point 0]_[arlen::tables::tag [lindex $point 3]]] \
            [check_deck $point $netlist $template [dict get $design vcm]]
    }
    set result {}
    foreach point $checkPoints {folder output} [arlen::ngspice::run $jobs] {
        dict set result [lindex $point 0]/[lindex $point 3] \
            [arlen::ngspice::values $output $checkNames [file join $folder deck.sp]]
    }
    return $result
}

# M1, M3 and M8 of the sizes file at one run's currents and drain voltages. The pair's drain sits
# near 0.7 V, above the gm/ID tables' 0.6 V, and is read at 0.6 V, where gm/ID at the pair's
# density moves by about 0.3 % from 0.4 V
proc arlen::noise::check_devices {sizes run} {
    variable checkVds
    set design [arlen::sizes::read $sizes]
    set devices {}
    foreach name {M1 M3 M8} {
        if {![dict exists $design devices $name]} {
            fail "$sizes has no device $name"
        }
        set device [dict get $design devices $name]
        set digit [string index $name end]
        dict set devices [string tolower $name] [dict create type [dict get $device type] \
            l [dict get $device l] w [dict get $device w] id [dict get $run id$digit] \
            vds [expr {min([dict get $run vds$digit], $checkVds)}]]
    }
    return $devices
}

proc arlen::noise::check_verdict {ratio} {
    variable checkLimit
    expr {$ratio <= $checkLimit && $ratio >= 1.0 / $checkLimit ? "within" : "miss"}
}

# predicted against simulated input noise: point, frequency, both densities and their ratio in power
proc arlen::noise::check_rows {sizes runs} {
    variable checkPoints
    variable compared
    variable checkFrequencies
    set rows {}
    foreach point [lrange $checkPoints 0 $compared-1] {
        lassign $point name - - temp
        set run [dict get $runs $name/$temp]
        set devices [check_devices $sizes $run]
        foreach {f figure} $checkFrequencies {
            set simulated [dict get $run $figure]
            set predicted [expr {sqrt([dict get [design_noise $name $temp $f $devices] v2]) * 1e9}]
            set ratio [expr {($predicted / $simulated) ** 2}]
            lappend rows [list $name $temp $f $predicted $simulated $ratio [check_verdict $ratio]]
        }
    }
    return $rows
}

# the input pair at its own bias at each point: current, density, and the fits read there
proc arlen::noise::pair_rows {sizes runs} {
    variable checkPoints
    set rows {}
    foreach point $checkPoints {
        lassign $point name - - temp
        set m1 [dict get [check_devices $sizes [dict get $runs $name/$temp]] m1]
        set device [fixed_device [dict get $m1 type] $name $temp [dict get $m1 vds] [dict get $m1 l] \
            [dict get $m1 w] [dict get $m1 id]]
        lappend rows [list $name $temp [dict get $m1 id] [dict get $device density] [dict get $device gmid] \
            [dict get $device kf] [dict get $device gamma]]
    }
    return $rows
}
