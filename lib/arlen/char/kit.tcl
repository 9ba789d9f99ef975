namespace eval arlen::char {
    variable kit {
        name sg13g2
        pdk ihp-sg13g2
        models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
        moslib cornerMOSlv.lib
        reslib cornerRES.lib
        corners {tt ss ff}
        resistor_corners {typ bcs wcs}
        temperatures {-20 27 85}
        lmin 0.13
        lmax 10
        finger_max 10
    }

    # gm/ID tables
    variable gmid {
        w 10
        lengths {0.13 0.187 0.268 0.385 0.553 0.794 1.14 1.64 2.35 3.38 4.85 6.97 10}
        vds {0.05 0.1 0.15 0.2 0.4 0.6}
        vgs_stop 1.2
        vgs_step 0.025
        outputs {gm ids gds vdss cgg cgsol cgdol}
    }

    # flicker bins in um, rows and columns of the document's Tables 1 and 2, each [lower, upper).
    # The width bin below 1.5 um is the project's own extension
    variable noise {
        vds 0.4
        targets {8 15 22}
        peak_fractions {0.9 0.95 0.98 1}
        length_bins {{0.13 2 document} {2 5 document} {5 inf document}}
        width_bins {{0.15 1.5 extension} {1.5 4.5 document} {4.5 15 document} {15 100 document} {100 inf document}}
        flicker_band {1 10}
        check_frequency 100
        check_tolerance 0.2
        white_share 0.1
        reach 0.95
        stack_segments {2 6}
        end_spread 1.5
        report_point 15
    }

    # one Cox for the fit and the equation core, 3.9 eps0 over the 2.2404 nm oxide of sg13_lv_nmos.
    # sg13_lv_pmos has 1.9704 nm, but KF_eq / (Cox W L) stays exact for both types with one value
    variable cox 1.5413e-2

    # rppd test bars of the design's width; the difference of two lengths removes the heads
    variable resistor {
        model rppd
        w 0.5
        lengths {10 20}
        volts 0.1
    }
}

# the fit points of a noise deck: the gm/ID targets, then pNN at NN % of the device's own peak
proc arlen::char::points {} {
    variable noise
    set names [dict get $noise targets]
    foreach fraction [dict get $noise peak_fractions] {
        lappend names p[expr {round($fraction * 100)}]
    }
    return $names
}

# an end device's fit points: its own pNN first, then the gm/ID targets rising, so a target that
# the device does not reach leaves out only the last noise runs of the deck
proc arlen::char::end_points {} {
    concat [lsearch -all -inline -glob [points] p*] [lsort -real [lsearch -all -inline -not -glob [points] p*]]
}

# the fitted lengths beyond the samples, each with its segments: every finite edge of a length bin,
# one device serving the bins on both sides, and the stacks of the longest model length that extend
# the open bin
proc arlen::char::end_lengths {} {
    variable kit
    variable noise
    set lengths {}
    foreach bin [dict get $noise length_bins] {
        foreach edge [lrange $bin 0 1] {
            if {$edge ne "inf" && $edge ni $lengths} {
                lappend lengths $edge
            }
        }
    }
    set result {}
    foreach l [lsort -real $lengths] {
        lappend result $l 1
    }
    foreach count [dict get $noise stack_segments] {
        lappend result [number [expr {$count * [dict get $kit lmax]}]] $count
    }
    return $result
}

# the gm/ID a point asks for, given the deck's own peak
proc arlen::char::point_gmid {point peak} {
    if {[string index $point 0] eq "p"} {
        return [expr {[string range $point 1 end] / 100.0 * $peak}]
    }
    return $point
}

proc arlen::char::fingers {w} {
    variable kit
    expr {max(1, int(ceil($w / double([dict get $kit finger_max]) - 1e-9)))}
}

# closed bins are sampled at their geometric centre, open bins at twice their lower edge; the
# check device sits between the sample and an edge of the same bin
proc arlen::char::sample {bin} {
    lassign $bin lower upper
    if {$upper eq "inf"} {
        return [format %.3g [expr {2.0 * $lower}]]
    }
    format %.3g [expr {sqrt($lower * $upper)}]
}

proc arlen::char::check_point {bin towards} {
    lassign $bin lower upper
    if {$upper eq "inf"} {
        return [format %.3g [expr {1.4 * $lower}]]
    }
    set weight [expr {$towards eq "upper" ? 0.8 : 0.2}]
    format %.3g [expr {exp((1 - $weight) * log($lower) + $weight * log($upper))}]
}

proc arlen::char::bin_name {bin} {
    lassign $bin lower upper
    return $lower-$upper
}
