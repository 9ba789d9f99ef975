namespace eval arlen::char {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc arlen::char::fail {message} {
    return -code error -errorcode {ARLEN CHAR} $message
}

proc arlen::char::kelvin {temp} {
    expr {$temp + 273.15}
}

# a wrdata noise file: frequency and the output noise in A/rtHz (1 ohm CCVS); returns the
# frequencies and the drain-current density in A^2/Hz
proc arlen::char::spectrum {path} {
    set data [arlen::ngspice::columns $path {frequency onoise_spectrum}]
    set frequencies [dict get $data frequency]
    set density {}
    foreach value [dict get $data onoise_spectrum] {
        if {$value <= 0} {
            fail "char: $path has a noise density of $value"
        }
        lappend density [expr {$value * $value}]
    }
    if {[llength $frequencies] < 2} {
        fail "char: $path holds fewer than two frequencies"
    }
    return [list $frequencies $density]
}

# KF_eq = (Svg - white) f Cox W L averaged over the flicker band; the white floor is the least of
# Sid - A/f where the 1/f part A/f is at most the white share of Sid, so it lies above the corner.
# A first pass without the floor gives A, and the second takes the floor off the band, which
# matters deep in weak inversion where the corner falls to some 10 Hz
proc arlen::char::fit {frequencies density gm temp w l {where noise}} {
    variable noise
    variable cox
    variable boltzmann
    if {$gm <= 0} {
        fail "char: $where: gm is $gm"
    }
    set white 0.0
    foreach pass {1 2} {
        set flicker [flicker_part $frequencies $density $white $where]
        set white [white_floor $frequencies $density $flicker $where]
    }
    set area [expr {$w * 1e-6 * $l * 1e-6}]
    set kf [expr {$flicker / ($gm * $gm) * $cox * $area}]
    set gamma [expr {$white / (4 * $boltzmann * [kelvin $temp] * $gm)}]
    return [dict create kf $kf gamma $gamma corner [expr {$flicker / $white}]]
}

# A of A/f: the mean of (Sid - white) f over the flicker band
proc arlen::char::flicker_part {frequencies density white where} {
    variable noise
    lassign [dict get $noise flicker_band] low high
    set sum 0.0
    set count 0
    foreach f $frequencies sid $density {
        if {$f < $low * (1 - 1e-6) || $f > $high * (1 + 1e-6)} continue
        set sum [expr {$sum + ($sid - $white) * $f}]
        incr count
    }
    if {$count == 0} {
        fail "char: $where: no point between $low and $high Hz"
    }
    if {$sum <= 0} {
        fail "char: $where: no 1/f part between $low and $high Hz above the white floor"
    }
    expr {$sum / $count}
}

proc arlen::char::white_floor {frequencies density flicker where} {
    variable noise
    set white {}
    foreach f $frequencies sid $density {
        set part [expr {$flicker / $f}]
        if {$part > [dict get $noise white_share] * $sid} continue
        set floor [expr {$sid - $part}]
        if {$white eq "" || $floor < $white} {
            set white $floor
        }
    }
    if {$white eq ""} {
        fail "char: $where: no white floor above the corner up to [lindex $frequencies end] Hz"
    }
    return $white
}

# gate-referred density predicted from a fit: KF / (Cox W L f) + 4 k T gamma / gm
proc arlen::char::predict {kf gamma gm temp w l f} {
    variable cox
    variable boltzmann
    set area [expr {$w * 1e-6 * $l * 1e-6}]
    expr {$kf / ($cox * $area * $f) + 4 * $boltzmann * [kelvin $temp] * $gamma / $gm}
}

proc arlen::char::within {predicted simulated tolerance} {
    if {$simulated <= 0 || $predicted <= 0} {
        fail "char: a noise density that is not positive ($predicted, $simulated)"
    }
    expr {abs(double($predicted) / $simulated - 1) <= $tolerance}
}

# the density at one frequency of the sweep
proc arlen::char::density_at {frequencies density f} {
    foreach point $frequencies value $density {
        if {abs($point / $f - 1) < 1e-6} {
            return $value
        }
    }
    fail "char: no point at $f Hz in the noise sweep"
}
