source [file join [file dirname [file normalize [info script]]] tables.tcl]
source [file join [file dirname [file normalize [info script]]] topology.tcl]

namespace eval arlen::noise {
    variable boltzmann 1.380649e-23
    variable types {nmos pmos}

    # mobility passes per bin, and the relative change of L1 that ends them
    variable passes 10
    variable settle 1e-4

    # relative step for the slope on either side of a bin edge
    variable step 1e-4

    # predicted figures this close are a tie
    variable tie 1e-6
}

proc arlen::noise::fail {message} {
    return -code error -errorcode {ARLEN NOISE} "noise: $message"
}

proc arlen::noise::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$name is '$value', not a number"
    }
    return $value
}

proc arlen::noise::positive {params names} {
    foreach name $names {
        if {![dict exists $params $name]} {
            fail "no value for $name"
        }
        if {[number $name [dict get $params $name]] <= 0} {
            fail "$name is [dict get $params $name], must be above zero"
        }
    }
}

proc arlen::noise::values {params names} {
    lmap name $names {dict get $params $name}
}

proc arlen::noise::input {params} {
    variable types
    if {![dict exists $params input]} {
        fail "no value for input"
    }
    set type [dict get $params input]
    if {$type ni $types} {
        fail "input type '$type' is neither nmos nor pmos"
    }
    return $type
}

proc arlen::noise::other {type} {
    dict get {nmos pmos pmos nmos} $type
}

# mu3/mu1: the folding source is of the other type
proc arlen::noise::mobility_ratio {input mun_mup} {
    positive [dict create mun_mup $mun_mup] mun_mup
    switch -- [arlen::noise::input [dict create input $input]] {
        pmos {return [expr {double($mun_mup)}]}
        nmos {return [expr {1.0 / $mun_mup}]}
    }
}

# Eq. (6) to (9) in one form: v2 = 2 KF1 / (Cox W1 f) * (1/L1 + slope L1) and L1 = slope^(-1/2);
# lengths and widths in um, KF in V2 F, Cox in F/m2, v2 in V2/Hz
proc arlen::noise::slope {form params} {
    switch -- $form {
        2s {
            positive $params {kf1 kf3 mu31 l3}
            lassign [values $params {kf1 kf3 mu31 l3}] kf1 kf3 mu31 l3
            return [expr {$kf3 * $mu31 / $kf1 / ($l3 * $l3)}]
        }
        fc {
            positive $params {kf1 kf3 kf8 mu31 id31 l3 l8}
            if {![dict exists $params id81]} {
                fail "no value for id81"
            }
            if {[number id81 [dict get $params id81]] < 0} {
                fail "id81 is [dict get $params id81], must not be negative"
            }
            set mu81 1.0
            if {[dict exists $params mu81]} {
                positive $params mu81
                set mu81 [dict get $params mu81]
            }
            lassign [values $params {kf1 kf3 kf8 mu31 id31 id81 l3 l8}] kf1 kf3 kf8 mu31 id31 id81 l3 l8
            return [expr {($kf3 * $mu31 * $id31 / ($l3 * $l3) + $kf8 * $mu81 * $id81 / ($l8 * $l8)) / $kf1}]
        }
    }
    fail "form '$form' is neither 2s nor fc"
}

proc arlen::noise::v2 {form params l1} {
    positive [dict create l1 $l1] l1
    set slope [slope $form $params]
    positive $params {cox w1 f}
    set prefactor [expr {2 * [dict get $params kf1] / ([dict get $params cox] * [dict get $params w1] * [dict get $params f])}]
    expr {$prefactor * 1e12 * (1.0 / $l1 + $slope * $l1)}
}

proc arlen::noise::l1 {form params} {
    expr {1.0 / sqrt([slope $form $params])}
}

proc arlen::noise::v2_2s {params l1} {v2 2s $params $l1}
proc arlen::noise::l1_2s {params} {l1 2s $params}
proc arlen::noise::v2_fc {params l1} {v2 fc $params $l1}
proc arlen::noise::l1_fc {params} {l1 fc $params}

proc arlen::noise::edges {name} {
    lassign [split $name -] lower upper
    if {![string is double -strict $lower] || !($upper eq "inf" || [string is double -strict $upper])} {
        fail "bin '$name' is not lower-upper in um"
    }
    list $lower [expr {$upper eq "inf" ? Inf : $upper}]
}

# the model's errors of range end a bin's search as a note; any other error stops
proc arlen::noise::ask {model args} {
    if {[catch {{*}$model {*}$args} value options]} {
        if {[lindex [dict get $options -errorcode] 1] eq "TABLES"} {
            return [list 0 $value]
        }
        return -options $options $value
    }
    list 1 $value
}

# where the passes of a bin begin: the first of its middle, lower edge and top at which the model
# can be evaluated, so that a bin is not lost because its middle lies outside the KF fits
proc arlen::noise::start {model bin lower upper} {
    variable step
    if {$upper < Inf} {
        set middle [expr {$lower > 0 ? sqrt($lower * $upper) : $upper / 2.0}]
        set starts [list $middle $lower [expr {$upper * (1 - $step)}]]
    } else {
        set starts [list $lower [expr {2.0 * $lower}] [expr {4.0 * $lower}]]
    }
    foreach l $starts {
        if {$l > 0 && [lindex [ask $model length $bin $l] 0]} {
            return $l
        }
    }
    lindex $starts 0
}

# the next pass's L1. Passes that keep their direction and shrink are a contraction, which in weak
# inversion (mu1 growing with L1) only halves the distance each time; there the secant in log L
# of the last two passes is taken, exact for a closed form that goes as a power of L1. A jump that
# the tables refuse is replaced by the plain pass
proc arlen::noise::secant {last l next} {
    if {[llength $last] != 2} {
        return $next
    }
    lassign $last before after
    set previous [expr {$after - $before}]
    set current [expr {$next - $l}]
    if {$previous * $current <= 0 || abs($current) >= abs($previous) || $l == $before
            || $before <= 0 || $after <= 0 || $l <= 0 || $next <= 0} {
        return $next
    }
    set power [expr {(log($next) - log($after)) / (log($l) - log($before))}]
    if {!($power < 0.95)} {
        return $next
    }
    set jump [expr {exp((log($next) - $power * log($l)) / (1 - $power))}]
    if {!($jump > 0 && $jump < Inf)} {
        return $next
    }
    return $jump
}

# per-bin stationary points of a noise model whose flicker coefficient steps at length bins.
# bins: names lower-upper in um, contiguous, each [lower, upper); range: the lengths the model
# covers; model: a command prefix, '{*}$model length BIN L' the closed-form L1 with the bin's
# values at the point L, '{*}$model noise BIN L' the predicted noise there
proc arlen::noise::stationary {bins range model} {
    variable passes
    variable settle
    variable step
    lassign $range floor ceiling
    set ceiling [expr {$ceiling eq "inf" ? Inf : $ceiling}]
    set spans {}
    set previous {}
    foreach name $bins {
        lassign [edges $name] lower upper
        if {$previous ne "" && $lower != $previous} {
            fail "bins leave a gap or overlap at $previous um ($name)"
        }
        set previous $upper
        set lower [expr {max($lower, $floor)}]
        set upper [expr {min($upper, $ceiling)}]
        if {$lower < $upper} {
            lappend spans [list $name $lower $upper]
        }
    }
    if {[llength $spans] == 0} {
        fail "no bin inside the range $floor to $ceiling um"
    }

    # closed form once per bin, with the mobility passes of models that depend on L
    set points {}
    set notes {}
    foreach span $spans {
        lassign $span name lower upper
        set l [start $model $name $lower $upper]
        set settled 0
        set last {}
        set plain {}
        for {set pass 1} {$pass <= $passes} {incr pass} {
            lassign [ask $model length $name $l] ok next
            if {!$ok && $plain ne "" && $plain != $l} {
                set l $plain
                set last {}
                set plain {}
                continue
            }
            if {!$ok} {
                lappend notes [dict create kind unevaluated stage search bin $name l $l reason $next]
                break
            }
            if {$next < $floor || $next > $ceiling} {
                lappend notes [dict create kind outside-range bin $name l $next]
                break
            }
            if {abs($next - $l) <= $settle * $l} {
                set settled 1
                set l $next
                break
            }
            set following [secant $last $l $next]
            set last [list $l $next]
            set plain $next
            set l $following
        }
        if {!$ok || $next < $floor || $next > $ceiling} continue
        if {!$settled} {
            lappend notes [dict create kind unsettled bin $name l $next passes $passes]
            continue
        }
        set inside [expr {$l >= $lower && ($l < $upper || ($upper == $ceiling && $l <= $upper))}]
        if {!$inside} {
            lappend notes [dict create kind outside-bin bin $name l $l]
            continue
        }
        lassign [ask $model noise $name $l] ok v2
        if {!$ok} {
            lappend notes [dict create kind unevaluated stage search bin $name l $l reason $v2]
            continue
        }
        lappend points [dict create kind stationary bin $name l $l v2 $v2 passes $pass]
    }

    # minima at the edges: between two bins, and at the ends of the range
    set edges {}
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] name lower upper
        if {$i == 0 && $lower > 0} {
            lassign [ask $model noise $name $lower] ok here
            lassign [ask $model noise $name [expr {$lower * (1 + $step)}]] okInside inside
            if {$ok && $okInside && $inside > $here} {
                lappend edges [dict create kind edge side end bin $name l $lower v2 $here]
            } elseif {!($ok && $okInside)} {
                lappend notes [dict create kind unevaluated stage edge bin $name l $lower reason [expr {$ok ? $inside : $here}]]
            }
        }
        if {$i == [llength $spans] - 1} {
            if {$upper < Inf} {
                lassign [ask $model noise $name $upper] ok here
                lassign [ask $model noise $name [expr {$upper * (1 - $step)}]] okInside inside
                if {$ok && $okInside && $inside > $here} {
                    lappend edges [dict create kind edge side end bin $name l $upper v2 $here]
                } elseif {!($ok && $okInside)} {
                    lappend notes [dict create kind unevaluated stage edge bin $name l $upper reason [expr {$ok ? $inside : $here}]]
                }
            }
            continue
        }
        set next [lindex $spans $i+1 0]
        set values {}
        foreach {bin l} [list $name $upper $name [expr {$upper * (1 - $step)}] \
                $next $upper $next [expr {$upper * (1 + $step)}]] {
            lassign [ask $model noise $bin $l] ok value
            if {!$ok} {
                lappend notes [dict create kind unevaluated stage edge bin $bin l $l reason $value]
                break
            }
            lappend values $value
        }
        if {!$ok} continue
        lassign $values below belowInside above aboveInside
        if {$below < $above && $belowInside > $below} {
            lappend edges [dict create kind edge side below bin $name l $upper v2 $below]
        } elseif {$above < $below && $aboveInside > $above} {
            lappend edges [dict create kind edge side above bin $next l $upper v2 $above]
        } elseif {$above == $below && $belowInside > $below && $aboveInside > $above} {
            lappend edges [dict create kind edge side both bin $next l $upper v2 $above]
        }
    }

    # least noise among the stationary points; an edge only where no bin holds its own solution
    set pool [expr {[llength $points] > 0 ? $points : $edges}]
    if {[llength $pool] == 0} {
        fail "no stationary point and no edge minimum between $floor and $ceiling um ([join $notes {; }])"
    }
    set best 0
    for {set i 1} {$i < [llength $pool]} {incr i} {
        if {[dict get [lindex $pool $i] v2] < [dict get [lindex $pool $best] v2]} {
            set best $i
        }
    }
    set winner [lindex $pool $best]
    set others [lreplace $pool $best $best]
    if {[llength $points] > 0} {
        lappend others {*}$edges
    }
    dict create result [dict get $winner kind] l1 [dict get $winner l] v2 [dict get $winner v2] \
        bin [dict get $winner bin] winner $winner notes [concat $others $notes]
}

# KF tables in the document's layout: per type, the width bins and one row of values per length bin
proc arlen::noise::table_value {table type lengthBin w} {
    if {![dict exists $table $type lengths $lengthBin]} {
        fail "no $type KF row for L $lengthBin um"
    }
    set widths [dict get $table $type widths]
    set values [dict get $table $type lengths $lengthBin]
    if {[llength $values] != [llength $widths]} {
        fail "$type KF row $lengthBin um holds [llength $values] values for [llength $widths] width bins"
    }
    foreach name $widths value $values {
        lassign [edges $name] lower upper
        if {$w >= $lower && $w < $upper} {
            positive [dict create "$type KF at L $lengthBin um, W $name um" $value] \
                [list "$type KF at L $lengthBin um, W $name um"]
            return $value
        }
    }
    fail "no $type KF column for W $w um ([join $widths {, }])"
}

proc arlen::noise::table_bins {table type} {
    if {![dict exists $table $type lengths]} {
        fail "no $type KF table"
    }
    dict keys [dict get $table $type lengths]
}

proc arlen::noise::table_kf {table type l w} {
    positive [dict create l $l w $w] {l w}
    foreach name [table_bins $table $type] {
        lassign [edges $name] lower upper
        if {$l >= $lower && $l < $upper} {
            return [table_value $table $type $name $w]
        }
    }
    fail "no $type KF row for L $l um"
}

proc arlen::noise::table_model {form base table input w1 what bin l} {
    set params [dict replace $base kf1 [table_value $table $input $bin $w1]]
    switch -- $what {
        length {l1 $form $params}
        noise {v2 $form $params $l}
    }
}

# the document's form with fixed KF per bin: params input, mun_mup, l3, w3, w1, cox, f, and for
# the folded cascode l8, w8, id31 and id81
proc arlen::noise::document_optimum {form table params} {
    set type [input $params]
    positive $params {mun_mup l3 w3 w1 cox f}
    set base [dict create \
        kf3 [table_kf $table [other $type] [dict get $params l3] [dict get $params w3]] \
        mu31 [mobility_ratio $type [dict get $params mun_mup]]]
    foreach name {l3 w1 cox f} {
        dict set base $name [dict get $params $name]
    }
    if {$form eq "fc"} {
        positive $params {l8 w8 id31}
        dict set base kf8 [table_kf $table $type [dict get $params l8] [dict get $params w8]]
        foreach name {l8 id31 id81} {
            if {![dict exists $params $name]} {
                fail "no value for $name"
            }
            dict set base $name [dict get $params $name]
        }
    } elseif {$form ne "2s"} {
        fail "form '$form' is neither 2s nor fc"
    }
    slope $form [dict replace $base kf1 1]
    set model [list arlen::noise::table_model $form $base $table $type [dict get $params w1]]
    set result [stationary [table_bins $table $type] {0 inf} $model]
    dict set result w1 [dict get $params w1]
    return $result
}

# the general form on the characterised tables; params: input, corner, temp (C), f (Hz), w1 (um),
# id1 (A), vds1, and l3, gmid3, id3, vds3, l8, gmid8, id8, vds8 of the folding source and the mirror
proc arlen::noise::kit_check {params} {
    set type [input $params]
    if {![dict exists $params corner]} {
        fail "no value for corner"
    }
    if {![dict exists $params temp]} {
        fail "no value for temp"
    }
    number temp [dict get $params temp]
    positive $params {f w1 id1 vds1 l3 gmid3 id3 vds3 l8 gmid8 id8 vds8}
    return $type
}

proc arlen::noise::segments {l} {
    expr {int(ceil($l / $arlen::topology::maxLength - 1e-9))}
}

# one Cox for both types, as the KF fits used it; Eq. (8) mixes their KF and mobilities
proc arlen::noise::cox {} {
    set nmos [arlen::tables::cox nmos]
    set pmos [arlen::tables::cox pmos]
    if {$nmos != $pmos} {
        fail "the nmos and pmos KF tables state different Cox ($nmos and $pmos F/m2)"
    }
    return $nmos
}

proc arlen::noise::mobility {type gmid density} {
    expr {$gmid * $gmid * $density / (2 * [cox])}
}

# the KF form of the closed form's look-ups (arlen::tables::kf): bin, the default, or lower or upper
# for the closed form at the bin ends
proc arlen::noise::kf_form {params} {
    if {![dict exists $params kf_form]} {
        return bin
    }
    set form [dict get $params kf_form]
    if {$form ni {bin lower upper}} {
        fail "a closed form of KF form '$form' (bin, lower or upper)"
    }
    return $form
}

# a device held at its gm/ID; a length above the model range is a series stack as in the netlist,
# looked up at its segment length, since ID/(W/L) at one gm/ID hardly moves with L beyond a few um;
# its KF in the form given
proc arlen::noise::device {type corner temp vds l gmid id {form bin}} {
    set point [arlen::tables::gmid $type $corner $temp $vds [expr {$l / [segments $l]}] $gmid]
    set density [dict get $point id_wl_a]
    set w [expr {$id * $l / $density}]
    set fit [arlen::tables::kf $type $corner $temp $l $w $gmid gmid $form]
    dict create type $type l $l w $w id $id gmid $gmid gm [expr {$gmid * $id}] \
        mu [mobility $type $gmid $density] kf [dict get $fit kf] gamma [dict get $fit gamma]
}

# the input device at fixed W1 and ID1: its gm/ID follows from ID1 L1 / W1, and its KF is read at
# that density, since gm/ID hardly moves near its peak
proc arlen::noise::input_device {type corner temp vds l w id} {
    set density [expr {$id * $l / $w}]
    set point [arlen::tables::density $type $corner $temp $vds [expr {$l / [segments $l]}] $density]
    set gmid [dict get $point gmid_s_per_a]
    dict create type $type l $l w $w id $id gmid $gmid gm [expr {$gmid * $id}] density $density \
        mu [mobility $type $gmid [dict get $point id_wl_a]]
}

proc arlen::noise::kit_folded {params m3 m8 bin l} {
    lassign [values $params {input corner temp vds1 w1 id1 id3 id8 l3 l8 f}] input corner temp vds1 w1 id1 id3 id8 l3 l8 f
    set m1 [input_device $input $corner $temp $vds1 $l $w1 $id1]
    set lower [lindex [edges $bin] 0]
    set fit [arlen::tables::kf $input $corner $temp $lower $w1 [dict get $m1 density] density [kf_form $params]]
    dict create kf1 [dict get $fit kf] kf3 [dict get $m3 kf] kf8 [dict get $m8 kf] \
        mu31 [expr {[dict get $m3 mu] / [dict get $m1 mu]}] mu81 [expr {[dict get $m8 mu] / [dict get $m1 mu]}] \
        id31 [expr {$id3 / $id1}] id81 [expr {$id8 / $id1}] l3 $l3 l8 $l8 \
        cox [cox] w1 $w1 f $f gmid1 [dict get $m1 gmid]
}

proc arlen::noise::kit_model {params m3 m8 what bin l} {
    set folded [kit_folded $params $m3 $m8 $bin $l]
    switch -- $what {
        length {l1 fc $folded}
        noise {v2 fc $folded $l}
    }
}

proc arlen::noise::kit_devices {params {form {}}} {
    set type [kit_check $params]
    if {$form eq ""} {
        set form [kf_form $params]
    }
    lassign [values $params {corner temp vds3 l3 gmid3 id3 vds8 l8 gmid8 id8}] corner temp vds3 l3 gmid3 id3 vds8 l8 gmid8 id8
    list [device [other $type] $corner $temp $vds3 $l3 $gmid3 $id3 $form] [device $type $corner $temp $vds8 $l8 $gmid8 $id8 $form]
}

proc arlen::noise::optimum {params} {
    set type [kit_check $params]
    lassign [kit_devices $params] m3 m8
    set bins [dict get [arlen::tables::kf_bins $type] lengths]
    set floor [lindex [edges [lindex $bins 0]] 0]
    set result [stationary $bins [list $floor inf] [list arlen::noise::kit_model $params $m3 $m8]]
    dict set result w1 [dict get $params w1]
    dict set result form [kit_folded $params $m3 $m8 [dict get $result bin] [dict get $result l1]]
    dict set result m3 $m3
    dict set result m8 $m8
    return $result
}

# gate-referred density of one device: flicker KF / (Cox W L f) and thermal 4 k T gamma_eff / gm
proc arlen::noise::density {device temp f} {
    variable boltzmann
    positive $device {kf gamma gm w l}
    set cox [cox]
    dict create \
        flicker [expr {[dict get $device kf] / ($cox * [dict get $device w] * [dict get $device l] * 1e-12 * $f)}] \
        thermal [expr {4 * $boltzmann * ($temp + 273.15) * [dict get $device gamma] / [dict get $device gm]}]
}

# the predicted input noise of the pair at one L1 and fixed W1, term by term; M3 and M8 are
# referred by (gm / gm1)^2, and each half of the circuit counts once. KF_eq and gamma_eff are read
# along L (form along), so the curve has no step at a bin edge, or in the bin form (form bin)
proc arlen::noise::predicted {params l1 {form along}} {
    set type [kit_check $params]
    positive [dict create l1 $l1] l1
    if {$form ni {along bin}} {
        fail "a predicted curve of KF form '$form' (along or bin)"
    }
    lassign [kit_devices $params $form] m3 m8
    lassign [values $params {corner temp vds1 w1 id1 f}] corner temp vds1 w1 id1 f
    sum_terms [fixed_device $type $corner $temp $vds1 $l1 $w1 $id1 $form] $m3 $m8 $temp $f
}

# a device of a drawn design: its W, L, current and VDS fix its density, and gm/ID, KF_eq and
# gamma_eff are all read at that density
proc arlen::noise::fixed_device {type corner temp vds l w id {form bin}} {
    set device [input_device $type $corner $temp $vds $l $w $id]
    set fit [arlen::tables::kf $type $corner $temp $l $w [dict get $device density] density $form]
    dict set device kf [dict get $fit kf]
    dict set device gamma [dict get $fit gamma]
    return $device
}

# the predicted input noise of a drawn design; devices holds m1, m3 and m8, each a dict of
# type, l, w, id and vds
proc arlen::noise::design_noise {corner temp f devices} {
    set built {}
    foreach name {m1 m3 m8} {
        if {![dict exists $devices $name]} {
            fail "no device $name"
        }
        positive [dict get $devices $name] {l w id vds}
        lassign [values [dict get $devices $name] {l w id vds}] l w id vds
        dict set built $name [fixed_device [dict get $devices $name type] $corner $temp $vds $l $w $id]
    }
    sum_terms [dict get $built m1] [dict get $built m3] [dict get $built m8] $temp $f
}

proc arlen::noise::sum_terms {m1 m3 m8 temp f} {
    set gm1 [dict get $m1 gm]
    set terms {}
    set total 0.0
    foreach {name device} [list m1 $m1 m3 $m3 m8 $m8] {
        set gain [expr {2 * ([dict get $device gm] / $gm1) ** 2}]
        set parts [density $device $temp $f]
        set flicker [expr {$gain * [dict get $parts flicker]}]
        set thermal [expr {$gain * [dict get $parts thermal]}]
        dict set terms $name [dict create flicker $flicker thermal $thermal]
        set total [expr {$total + $flicker + $thermal}]
    }
    dict create v2 $total terms $terms m1 $m1 m3 $m3 m8 $m8
}

proc arlen::noise::curve {params lengths {form along}} {
    set result {}
    foreach l $lengths {
        lappend result $l [dict get [predicted $params $l $form] v2]
    }
    return $result
}

proc arlen::noise::least {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        fail "no curve to search"
    }
    lassign $pairs bestL bestV
    foreach {l v} $pairs {
        if {$v < $bestV} {
            set bestL $l
            set bestV $v
        }
    }
    list $bestL $bestV
}

# both input types at their own optimum; variants holds the parameters of each, and solver is a
# command prefix that takes them and returns the optimum's dict (l1, v2, w1, and where the window is
# known its width window and the least width window_min). A variant whose window is narrower than
# its least width is never chosen
proc arlen::noise::polarity {solver variants} {
    variable types
    variable tie
    set figures {}
    set areas {}
    set lengths {}
    set windows {}
    foreach type $types {
        if {![dict exists $variants $type]} {
            fail "no $type variant"
        }
    }
    foreach type $types {
        set result [{*}$solver [dict replace [dict get $variants $type] input $type]]
        positive $result {v2 l1 w1}
        dict set figures $type [dict get $result v2]
        dict set lengths $type [dict get $result l1]
        dict set areas $type [expr {[dict get $result w1] * [dict get $result l1]}]
        if {[dict exists $result window]} {
            number window [dict get $result window]
            positive $result window_min
            dict set windows $type [list [dict get $result window] [dict get $result window_min]]
        }
    }
    set open {}
    foreach type $types {
        if {![dict exists $windows $type] || [lindex [dict get $windows $type] 0] >= [lindex [dict get $windows $type] 1]} {
            lappend open $type
        }
    }
    if {[llength $open] == 0} {
        fail "no variant has a common-mode window ([join [lmap type $types {format "%s %.3g V against %.3g V" $type {*}[dict get $windows $type]}] {, }])"
    }
    set tied 0
    if {[llength $open] == 1} {
        set choice [lindex $open 0]
        set rule "the only variant with a common-mode window"
    } else {
        lassign [dict values $figures] n p
        if {abs($n - $p) > $tie * max($n, $p)} {
            set choice [expr {$n < $p ? "nmos" : "pmos"}]
            set rule "lower predicted noise"
        } else {
            set tied 1
            lassign [dict values $areas] an ap
            set wn [expr {[dict exists $windows nmos] ? [lindex [dict get $windows nmos] 0] : 0}]
            set wp [expr {[dict exists $windows pmos] ? [lindex [dict get $windows pmos] 0] : 0}]
            if {[dict size $windows] == 2 && abs($wn - $wp) > $tie * max(abs($wn), abs($wp))} {
                set choice [expr {$wn > $wp ? "nmos" : "pmos"}]
                set rule "tie in noise: the wider common-mode window"
            } elseif {abs($an - $ap) > $tie * max($an, $ap)} {
                set choice [expr {$an < $ap ? "nmos" : "pmos"}]
                set rule "tie in noise: the smaller input gate area W1 L1, for the lower input capacitance"
            } else {
                set choice nmos
                set rule "tie in noise and gate area: nmos, for its higher mobility and so the higher fT at one gm/ID"
            }
        }
    }
    dict create choice $choice tie $tied rule $rule figures $figures lengths $lengths areas $areas windows $windows
}
