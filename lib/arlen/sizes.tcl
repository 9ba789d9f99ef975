source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval arlen::sizes {
    variable required {cell polarity vdd vcm devices}
    variable known {cell origin polarity vdd vcm cl_pf mirror devices branches figures}
    variable types {nmos pmos rppd}
    variable mosKeys {type w l ng count role}
    variable resKeys {type w l segments role}
}

proc arlen::sizes::fail {where message} {
    return -code error -errorcode {ARLEN SIZES} "$where: $message"
}

proc arlen::sizes::read {path} {
    if {![file readable $path]} {
        fail $path "sizes file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc arlen::sizes::parse {text {where sizes}} {
    variable required
    variable known
    regsub -all -line {^#.*$} $text {} text
    if {[catch {dict size $text}]} {
        fail $where "not a Tcl dict"
    }
    foreach key $required {
        if {![dict exists $text $key]} {
            fail $where "missing key '$key'"
        }
    }
    foreach key [dict keys $text] {
        if {$key ni $known} {
            fail $where "unknown key '$key'"
        }
    }
    set polarity [dict get $text polarity]
    if {$polarity ni {n p}} {
        fail $where "polarity '$polarity' is neither n nor p"
    }
    foreach key {vdd vcm cl_pf} {
        if {[dict exists $text $key]} {
            positive $where $key [dict get $text $key]
        }
    }
    if {[dict get $text vcm] >= [dict get $text vdd]} {
        fail $where "vcm [dict get $text vcm] is not below vdd [dict get $text vdd]"
    }
    set devices [dict get $text devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        fail $where "devices is not a non-empty dict"
    }
    dict for {name device} $devices {
        device $where $name $device
    }
    return $text
}

# a variant of a design: its origin, its mirror form, the devices it replaces or adds and those it
# removes; the base's branch currents and figures belong to the base alone and are dropped
proc arlen::sizes::variant {base text {where variant}} {
    if {[catch {dict size $text}]} {
        fail $where "not a Tcl dict"
    }
    foreach key {branches figures} {
        dict unset base $key
    }
    dict for {key value} $text {
        switch -- $key {
            origin - mirror {
                dict set base $key $value
            }
            devices {
                if {[catch {dict size $value}]} {
                    fail $where "devices is not a dict"
                }
                dict for {name device} $value {
                    dict set base devices $name $device
                }
            }
            remove {
                foreach name $value {
                    if {![dict exists $base devices $name]} {
                        fail $where "removes $name, which the base does not hold"
                    }
                    dict unset base devices $name
                }
            }
            default {
                fail $where "unknown key '$key' in a variant"
            }
        }
    }
    return [parse $base $where]
}

proc arlen::sizes::read_variant {base_path path} {
    if {![file readable $path]} {
        fail $path "variant file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [variant [read $base_path] $text $path]
}

proc arlen::sizes::positive {where key value} {
    if {![arlen::finite $value]} {
        fail $where "'$key' has the garbled value '$value'"
    }
    if {$value <= 0} {
        fail $where "'$key' must be positive, not $value"
    }
}

proc arlen::sizes::device {where name device} {
    variable types
    variable mosKeys
    variable resKeys
    if {[catch {dict size $device}]} {
        fail $where "device $name is not a dict"
    }
    if {![dict exists $device type]} {
        fail $where "device $name: missing key 'type'"
    }
    set type [dict get $device type]
    if {$type ni $types} {
        fail $where "device $name: unknown device type '$type'"
    }
    set keys [expr {$type eq "rppd" ? $resKeys : $mosKeys}]
    foreach key $keys {
        if {![dict exists $device $key]} {
            fail $where "device $name: missing key '$key'"
        }
    }
    foreach key [dict keys $device] {
        if {$key ni $keys} {
            fail $where "device $name: unknown key '$key'"
        }
    }
    foreach key {w l} {
        positive "$where: device $name" $key [dict get $device $key]
    }
    foreach key {ng count segments} {
        if {![dict exists $device $key]} continue
        set value [dict get $device $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail $where "device $name: '$key' must be a whole number of at least 1, not '$value'"
        }
    }
    if {$type ne "rppd"} {
        set finger [expr {[dict get $device w] / [dict get $device ng]}]
        if {$finger < 0.15 - 1e-9 || $finger > 10 + 1e-9} {
            fail $where "device $name: finger width $finger um is outside the model range 0.15 to 10 um"
        }
        if {[dict get $device l] < 0.13 - 1e-9} {
            fail $where "device $name: length [dict get $device l] um is below the model range"
        }
    }
}
