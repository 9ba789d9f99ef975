namespace eval arlen::layout::kit {
    namespace export *
    namespace ensemble create
    variable library sg13g2
    variable cells [dict create]

    # magic internal unit, with the kit's magicrc grid of 5 nm
    variable unit 0.005

    variable mos_models {sg13_lv_nmos n sg13_lv_pmos p}
    variable resistor_models {rppd}

    # generator settings: gate contacts on top only, no ring of its own, vias on source and drain
    variable mos_options {topc 1 botc 0 guard 0 viagate 0 viasrc 100 viadrn 100 doports 1}
    # bar 0 is needed for CntB.h1, vias 0 leaves the ends on Metal1
    variable resistor_options {bar 0 guard 0 vias 0 snake 0 doports 1}

    variable diffusion_contact {n ndiffc p pdiffc}
    variable well {n pwell p nwell}
    variable tap {n {psd psc} p {nsd nsc}}

    variable metals {m1 m2 m3 m4 m5}

    # below this finger width the generator's source and drain vias come within 0.18 um of the
    # gate contact's Metal1 (M1.b)
    variable finger_min 0.3

    # rule values in um
    variable contact_size 0.16
    variable diffusion_surround 0.07
    variable contact_metal_surround 0.05
    variable via_size 0.2
}

proc arlen::layout::kit::units {um} {
    variable unit
    return [expr {int(round($um / $unit))}]
}

proc arlen::layout::kit::microns {units} {
    variable unit
    return [expr {$units * $unit}]
}

proc arlen::layout::kit::snap {um} {
    variable unit
    return [expr {round($um / $unit) * $unit}]
}

proc arlen::layout::kit::metal {level} {
    variable metals
    return [lindex $metals [expr {$level - 1}]]
}

proc arlen::layout::kit::contact_type {polarity} {
    variable diffusion_contact
    return [dict get $diffusion_contact $polarity]
}

proc arlen::layout::kit::well_type {polarity} {
    variable well
    return [dict get $well $polarity]
}

proc arlen::layout::kit::polarity {model} {
    variable mos_models
    if {[dict exists $mos_models $model]} {
        return [dict get $mos_models $model]
    }
    return ""
}

proc arlen::layout::kit::finger_min {} {
    variable finger_min
    return $finger_min
}

proc arlen::layout::kit::is_resistor {model} {
    variable resistor_models
    return [expr {$model in $resistor_models}]
}

proc arlen::layout::kit::make_mos {model w l ng} {
    variable mos_options
    set parameters [dict merge $mos_options [list w $w l $l nf $ng m 1]]
    if {$ng > 1} {
        dict set parameters conn_gates 1
    }
    return [make_cell $model $parameters]
}

proc arlen::layout::kit::make_resistor {model w l segments} {
    variable resistor_options
    set parameters [dict merge $resistor_options [list w $w l $l nx $segments m 1]]
    return [make_cell $model $parameters]
}

# one cell for each distinct set of parameters
proc arlen::layout::kit::make_cell {device parameters} {
    variable library
    variable cells
    set parameters [dict merge [${library}::${device}_defaults] $parameters]
    set parameters [${library}::${device}_check $parameters]
    set key [list $device $parameters]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell ${library}::$device {*}$parameters]
    }
    return [dict get $cells $key]
}

# viaN between metal N and metal N+1, a minimum cut centred on (x, y)
proc arlen::layout::kit::via {level x y} {
    variable library
    variable via_size
    set half [expr {[units $via_size] / 2}]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    ${library}::via${level}_draw
}

proc arlen::layout::kit::tap {polarity x1 y1 x2 y2} {
    variable library
    variable tap
    variable unit
    variable contact_size
    variable diffusion_surround
    variable contact_metal_surround
    lassign [dict get $tap $polarity] diffusion contact
    set width [expr {($x2 - $x1) * $unit - 2 * $diffusion_surround}]
    set height [expr {($y2 - $y1) * $unit - 2 * $diffusion_surround}]
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
        [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    ${library}::draw_contact $width $height $diffusion_surround $contact_metal_surround \
        $contact_size $diffusion $contact m1 full
}
