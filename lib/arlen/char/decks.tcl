namespace eval arlen::char {}

proc arlen::char::model {type} {
    variable kit
    if {![dict exists $kit models $type]} {
        return -code error -errorcode {ARLEN CHAR} "char: no device type '$type' (nmos or pmos)"
    }
    dict get $kit models $type
}

# the source and bulk sit at ground; a PMOS gets its gate and drain below ground, so every sweep
# runs from 0 upwards in VGS or VSG
proc arlen::char::sources {type} {
    if {$type eq "nmos"} {
        return {gate "vg g 0" drain "vd%s dd%s 0"}
    }
    return {gate "vg 0 g" drain "vd%s 0 dd%s"}
}

proc arlen::char::header {title type corner temp} {
    variable kit
    model $type
    if {$corner ni [dict get $kit corners]} {
        return -code error -errorcode {ARLEN CHAR} "char: no MOS corner '$corner'"
    }
    return "$title\n.lib [dict get $kit moslib] mos_$corner\n.temp $temp\n"
}

proc arlen::char::control_head {} {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
}

# the devices of a gm/ID deck: name, drain source index, drain voltage and length
proc arlen::char::gmid_devices {lengths} {
    variable gmid
    set devices {}
    set vdsIndex 0
    foreach vds [dict get $gmid vds] {
        incr vdsIndex
        set lIndex 0
        foreach l $lengths {
            incr lIndex
            lappend devices m${lIndex}_$vdsIndex $vdsIndex $vds $l
        }
    }
    return $devices
}

# one deck a type, corner and temperature: every length at every drain voltage on one gate sweep
proc arlen::char::gmid_deck {type corner temp {lengths {}}} {
    variable gmid
    set model [model $type]
    set w [dict get $gmid w]
    if {$lengths eq ""} {
        set lengths [dict get $gmid lengths]
    }
    set deck [header "gm/ID sweep of $model, $corner, $temp C" $type $corner $temp]
    set wiring [sources $type]
    append deck "[dict get $wiring gate] 0\n"
    set vdsIndex 0
    foreach vds [dict get $gmid vds] {
        incr vdsIndex
        append deck "[format [dict get $wiring drain] $vdsIndex $vdsIndex] $vds\n"
    }
    set saves {}
    set lets {}
    set names {}
    foreach {device vdsIndex vds l} [gmid_devices $lengths] {
        append deck "x$device dd$vdsIndex g 0 0 $model w=${w}u l=${l}u ng=[fingers $w]\n"
        set path @n.x$device.n$model
        foreach op [dict get $gmid outputs] {
            lappend saves "$path\[$op\]"
            lappend lets "let ${op}_$device = $path\[$op\]"
            lappend names ${op}_$device
        }
    }
    append deck [control_head]
    append deck "save [join $saves]\n"
    append deck "dc vg 0 [dict get $gmid vgs_stop] [dict get $gmid vgs_step]\n"
    append deck [join $lets \n]\n
    append deck "wrdata sweep.txt [join $names]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# gate sweep, then an operating point and a drain-current noise run at each fit point; the
# CCVS turns the drain current into a noiseless voltage of 1 V per A. The peak is the greatest
# gm/ID of the sweep from 0 V, and p100 sits at its VGS; v(g) stands for the sweep because the
# control language reads v-sweep as a difference. An end device (end 1) runs its pNN points first
# and a fixed gm/ID only where it lies at most at the reach fraction of the peak, printing reach_NN;
# a stack of segments draws the device as the netlist does, gm/ID from the sweep's derivative and
# gm at each point from the noise run's gain at its lowest frequency, its drain current read at
# 1 V per uA
proc arlen::char::noise_deck {type corner temp w l {end 0} {segments 1}} {
    variable noise
    set model [model $type]
    set wiring [sources $type]
    set title "drain noise of $model, W $w um, L $l um"
    if {$segments > 1} {
        append title " in $segments segments"
    }
    set deck [header "$title, $corner, $temp C" $type $corner $temp]
    append deck "[format [dict get $wiring drain] "" ""] [dict get $noise vds]\n"
    append deck "vsense dd d 0\n"
    append deck "[dict get $wiring gate] dc 0 ac 1\n"
    if {$segments == 1} {
        append deck "xm d g 0 0 $model w=${w}u l=${l}u ng=[fingers $w]\n"
    } else {
        set part [number [expr {$l / double($segments)}]]
        for {set j 1} {$j <= $segments} {incr j} {
            set top [expr {$j == 1 ? "d" : "n[expr {$j - 1}]"}]
            set bottom [expr {$j == $segments ? 0 : "n$j"}]
            append deck "xm$j $top g $bottom 0 $model w=${w}u l=${part}u ng=[fingers $w]\n"
        }
    }
    if {$segments == 1} {
        append deck "hout out 0 vsense 1\n"
    } else {
        # 1 V per uA: ngspice holds the gain of a noise run at 1e-10 or more, above gm of a stack
        # of pA; the first Newton pass from zero finds the inner nodes of an off stack singular
        append deck "hout out 0 vsense 1e6\n"
        append deck ".option noopiter\n"
    }
    set path @n.xm.n$model
    append deck [control_head]
    if {$segments == 1} {
        append deck "save all $path\[gm\] $path\[ids\]\n"
        append deck "dc vg 0 1.2 0.002\n"
        append deck "let gmid = $path\[gm\] / abs($path\[ids\])\n"
    } else {
        append deck "save all\n"
        append deck "dc vg 0 1.2 0.002\n"
        # the slope of ln ID over 20 mV: a slope over the 2 mV step reads the sweep's convergence
        # error of about 1e-3 as some 2 % of gm/ID
        append deck "let current = abs(i(vsense))\n"
        append deck "let gmid = deriv(current) / current\n"
        append deck "let logi = ln(current)\nlet sw = v(g)\nlet k = 5\nlet last = length(current) - 6\n"
        append deck "while k <= last\nlet gmid\[k\] = (logi\[k + 5\] - logi\[k - 5\]) / abs(sw\[k + 5\] - sw\[k - 5\])\n"
        append deck "let k = k + 1\nend\n"
    }
    append deck "let gmid_peak = vecmax(gmid)\n"
    append deck "print gmid_peak\n"
    set order [expr {$end ? [end_points] : [points]}]
    foreach point $order {
        if {$point eq "p100"} {
            append deck "let top = 0\nlet k = 1\nlet count = length(gmid)\n"
            append deck "while k < count\nif gmid\[k\] > gmid\[top\]\nlet top = k\nend\nlet k = k + 1\nend\n"
            append deck "let sweep = abs(v(g))\nlet vgs_p100 = sweep\[top\]\nprint vgs_p100\n"
        } elseif {[string index $point 0] eq "p"} {
            append deck "let target_$point = [string range $point 1 end] / 100 * gmid_peak\n"
            append deck "meas dc vgs_$point find v-sweep when gmid=\$&target_$point fall=last\n"
        } elseif {$end} {
            append deck "let reach_$point = gmid_peak * [dict get $noise reach] ge $point\n"
            append deck "print reach_$point\n"
        } else {
            append deck "meas dc vgs_$point find v-sweep when gmid=$point fall=last\n"
        }
    }
    set plot 1
    foreach point $order {
        set fixed [expr {$end && [string index $point 0] ne "p"}]
        append deck "setplot dc1\n"
        if {$fixed} {
            append deck "if reach_$point\n"
            append deck "meas dc vgs_$point find v-sweep when gmid=$point fall=last\n"
        }
        append deck "alter vg dc = \$&vgs_$point\n"
        append deck "op\n"
        if {$segments == 1} {
            append deck "let gm_$point = $path\[gm\]\n"
            append deck "let id_$point = abs($path\[ids\])\n"
            append deck "print gm_$point id_$point\n"
        } else {
            append deck "let id_$point = abs(i(vsense))\n"
            append deck "print id_$point\n"
        }
        append deck "noise v(out) vg dec 10 1 1g\n"
        append deck "setplot noise$plot\n"
        if {$segments > 1} {
            append deck "let gm_$point = onoise_spectrum\[0\] / inoise_spectrum\[0\] / 1e6\n"
            append deck "print gm_$point\n"
            append deck "let onoise_spectrum = onoise_spectrum / 1e6\n"
        }
        append deck "wrdata noise_$point.txt onoise_spectrum\n"
        if {$fixed} {
            append deck "end\n"
        }
        incr plot 2
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc arlen::char::noise_names {{reached {}}} {
    set names gmid_peak
    foreach point [points] {
        if {[dict exists $reached $point]} {
            lappend names reach_$point
            if {![dict get $reached $point]} continue
        }
        lappend names vgs_$point gm_$point id_$point
    }
    return $names
}

# two bars of one width at one resistor corner; a volt source each, the body at ground
proc arlen::char::resistor_deck {corner temp} {
    variable kit
    variable resistor
    if {$corner ni [dict get $kit resistor_corners]} {
        return -code error -errorcode {ARLEN CHAR} "char: no resistor corner '$corner'"
    }
    set model [dict get $resistor model]
    set w [dict get $resistor w]
    set deck "sheet resistance of $model, res_$corner, $temp C\n"
    append deck ".lib [dict get $kit reslib] res_$corner\n.temp $temp\n"
    set index 0
    foreach l [dict get $resistor lengths] {
        incr index
        append deck "v$index a$index 0 [dict get $resistor volts]\n"
        append deck "xr$index a$index 0 0 $model w=${w}u l=${l}u b=0\n"
    }
    append deck [control_head]
    append deck "op\n"
    set index 0
    foreach l [dict get $resistor lengths] {
        incr index
        append deck "let r_$index = [dict get $resistor volts] / abs(i(v$index))\n"
        append deck "print r_$index\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}
