namespace eval arlen::topology {
    variable maxLength 10.0
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos rppd rppd}

    # variant N: kind i is the input type, o the other type; near is the
    # input type's body rail, far the other rail
    variable circuit {
        M1  {kind i row middle pins {f1 INP tail}}
        M2  {kind i row middle pins {f2 INN tail}}
        M11 {kind i row middle pins {tail vbi near}}
        M3  {kind o row top    pins {f1 vbo far}}
        M4  {kind o row top    pins {f2 vbo far}}
        M5  {kind o row top    pins {x1 vbc f1}}
        M6  {kind o row top    pins {OUT vbc f2}}
        M7  {kind i row bottom pins {x1 x1 y1}}
        M10 {kind i row bottom pins {OUT x1 y2}}
        M8  {kind i row bottom pins {y1 y1 near}}
        M9  {kind i row bottom pins {y2 y1 near}}
        MB1 {kind i row bias   pins {vbi vbi near}}
        MB2 {kind i row bias   pins {vbo vbi nr}}
        RB1 {kind r row bias   pins {nr near}}
        MB3 {kind o row bias   pins {vbi vbo far}}
        MB4 {kind o row bias   pins {vbo vbo far}}
        MB7 {kind i row bias   pins {vbc vbi near}}
        MB8 {kind o row bias   pins {vbc vbc far}}
        MS1 {kind i row bias   pins {vbo ns near}}
        MS2 {kind i row bias   pins {ns vbi near}}
        MS3 {kind o row bias   pins {ns vbi far}}
        MSC {kind o row bias   pins {far ns far}}
    }

    # low-voltage cascode mirror: M8 and M9 take their gates from M7's drain, M7 and M10 take
    # vbn from MB5 into the diode MB6, with RB2 under MB6 where the sizes hold it
    variable lowVoltage {
        M7  {kind i row bottom pins {x1 vbn y1}}
        M10 {kind i row bottom pins {OUT vbn y2}}
        M8  {kind i row bottom pins {y1 x1 near}}
        M9  {kind i row bottom pins {y2 x1 near}}
        MB5 {kind o row bias   pins {vbn vbo far}}
        MB6 {kind i row bias   pins {vbn vbn near}}
    }
    variable mirrors {self low_voltage}
}

proc arlen::topology::fail {message} {
    return -code error -errorcode {ARLEN TOPOLOGY} $message
}

proc arlen::topology::rails {polarity} {
    if {$polarity eq "n"} {
        return {near VSS far VDD i nmos o pmos}
    }
    return {near VDD far VSS i pmos o nmos}
}

proc arlen::topology::body {type} {
    return [expr {$type eq "pmos" ? "VDD" : "VSS"}]
}

proc arlen::topology::mirror {sizes} {
    variable mirrors
    set form self
    if {[dict exists $sizes mirror]} {
        set form [dict get $sizes mirror]
    }
    if {$form ni $mirrors} {
        fail "mirror '$form' is neither [join $mirrors { nor }]"
    }
    return $form
}

# the circuit of the sizes' mirror form
proc arlen::topology::circuit {sizes} {
    variable circuit
    variable lowVoltage
    set result $circuit
    if {[mirror $sizes] eq "self"} {
        return $result
    }
    dict for {name entry} $lowVoltage {
        dict set result $name $entry
    }
    if {[dict exists [dict get $sizes devices] RB2]} {
        dict set result MB6 pins {vbn vbn nbn}
        dict set result RB2 {kind r row bias pins {nbn near}}
    }
    return $result
}

# instances of the kit's devices, in netlist order
proc arlen::topology::instances {sizes} {
    variable models
    set circuit [circuit $sizes]
    set map [rails [dict get $sizes polarity]]
    set devices [dict get $sizes devices]
    foreach name [dict keys $devices] {
        if {![dict exists $circuit $name]} {
            fail "device $name is not part of the fc_ota circuit"
        }
    }
    set result {}
    dict for {name entry} $circuit {
        if {![dict exists $devices $name]} {
            fail "device $name is missing from the sizes"
        }
        set device [dict get $devices $name]
        set type [dict get $device type]
        set kind [dict get $entry kind]
        set expected [expr {$kind eq "r" ? "rppd" : [dict get $map $kind]}]
        if {$type ne $expected} {
            fail "device $name is $type, but polarity [dict get $sizes polarity] needs $expected"
        }
        set pins {}
        foreach net [dict get $entry pins] {
            lappend pins [expr {$net in {near far} ? [dict get $map $net] : $net}]
        }
        set row [dict get $entry row]
        if {$type eq "rppd"} {
            lappend result {*}[resistor $name $device $pins $row [body nmos]]
            continue
        }
        set count [dict get $device count]
        for {set k 1} {$k <= $count} {incr k} {
            set base [expr {$count > 1 ? "${name}_$k" : $name}]
            lappend result {*}[stack $base $name $device $pins $row \
                [dict get $models $type] [body $type]]
        }
    }
    return $result
}

# a length above the model range becomes equal devices in series, gates joined
proc arlen::topology::stack {base name device pins row model body} {
    variable maxLength
    lassign $pins drain gate source
    set length [dict get $device l]
    set parts [expr {int(ceil($length / $maxLength - 1e-9))}]
    set part [expr {$length / $parts}]
    set result {}
    set top $drain
    for {set j 1} {$j <= $parts} {incr j} {
        if {$j == $parts} {
            set bottom $source
        } else {
            set bottom [string tolower $base]_n$j
        }
        set label [expr {$parts > 1 ? "${base}_s$j" : $base}]
        lappend result [dict create name $label device $name model $model \
            nets [list $top $gate $bottom $body] w [dict get $device w] l $part \
            ng [dict get $device ng] role [dict get $device role] row $row]
        set top $bottom
    }
    return $result
}

proc arlen::topology::resistor {name device pins row body} {
    lassign $pins first last
    set segments [dict get $device segments]
    set part [expr {[dict get $device l] / double($segments)}]
    set result {}
    set top $first
    for {set j 1} {$j <= $segments} {incr j} {
        set bottom [expr {$j == $segments ? $last : "[string tolower $name]_n$j"}]
        set label [expr {$segments > 1 ? "${name}_s$j" : $name}]
        lappend result [dict create name $label device $name model rppd \
            nets [list $top $bottom $body] w [dict get $device w] l $part b 0 \
            role [dict get $device role] row $row]
        set top $bottom
    }
    return $result
}
