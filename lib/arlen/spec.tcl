namespace eval arlen::spec {
    # key, dimension, canonical unit and the inclusive range in that unit, in file order
    variable table {
        {supply voltage V 0.8 1.6}
        {load_cap capacitance pF 0.1 100}
        {current_budget current uA 0.5 1000}
        {noise_frequency frequency Hz 0.1 1e6}
        {l3 length um 0.13 100}
        {l8 length um 0.13 100}
        {dc_gain gain dB 20 120}
        {unity_gain_bw frequency Hz 1e3 1e9}
        {phase_margin angle deg 30 90}
        {input_noise noise nV/rtHz 1 1e4}
        {output_low voltage V 0.01 1.6}
        {output_high voltage V 0.01 1.6}
        {area area um2 100 1e7}
        {start_up time us 0.1 1e5}
        {ugb_margin fraction fraction 0.001 1}
        {budget_margin fraction fraction 0.001 1}
        {window_margin voltage V 0.001 0.5}
        {step voltage V 0.01 1}
        {id8_keep fraction fraction 0.01 0.99}
        {output_cap capacitance pF 0.001 10}
        {bias_branch current uA 0.01 10}
        {start_up_branch current uA 0.001 10}
    }

    # accepted units and their power of ten against the canonical unit
    variable units {
        voltage {V 0 mV -3}
        capacitance {fF -3 pF 0 nF 3}
        current {nA -3 uA 0 mA 3}
        frequency {Hz 0 kHz 3 MHz 6}
        length {nm -3 um 0}
        gain {dB 0}
        angle {deg 0}
        noise {nV/rtHz 0 uV/rtHz 3}
        area {um2 0}
        time {ns -3 us 0 ms 3}
        fraction {% -2}
    }
}

proc arlen::spec::fail {message} {
    return -code error -errorcode {ARLEN SPEC} "spec: $message"
}

proc arlen::spec::keys {} {
    variable table
    lmap row $table {lindex $row 0}
}

proc arlen::spec::row {key} {
    variable table
    set at [lsearch -exact -index 0 $table $key]
    if {$at < 0} {
        fail "unknown key '$key'"
    }
    lindex $table $at
}

proc arlen::spec::unit {key} {
    lindex [row $key] 2
}

# the scaling is done on the decimal text, so that 50 mV gives the same double as 0.05 V and a
# value at a bound in another unit stays inside it
proc arlen::spec::scale {value shift} {
    regexp {^([^eE]*)(?:[eE](.*))?$} $value - mantissa exponent
    set exponent [expr {($exponent eq "" ? 0 : [scan $exponent %d]) + $shift}]
    expr {double("${mantissa}e$exponent")}
}

proc arlen::spec::read {path} {
    variable units
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read ($channel)"
    }
    fconfigure $channel -encoding utf-8
    set problem [catch {::read $channel} text]
    close $channel
    if {$problem} {
        fail "$path: cannot be read ($text)"
    }

    set spec [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] == 2} {
            fail "$where: no unit after '[join $words]'"
        }
        if {[llength $words] != 3} {
            fail "$where: expected 'key value unit', found '[string trim $line]'"
        }
        lassign $words key value unit
        if {$key ni [keys]} {
            fail "$where: unknown key '$key'"
        }
        if {[dict exists $lines $key]} {
            fail "$where: key $key repeated, first given on line [dict get $lines $key]"
        }
        lassign [row $key] - dimension canonical low high

        set shifts [dict get $units $dimension]
        if {![dict exists $shifts $unit]} {
            fail "$where: unit '$unit' is not one of $key's ([join [dict keys $shifts] {, }])"
        }

        # decimal text only, because string is double would also take nan, inf, hex and octal
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            fail "$where: value '$value' of $key is not a decimal number"
        }
        set plain [scale $value 0]
        if {$plain < 0} {
            fail "$where: $key $value $unit is negative"
        }
        if {$plain == 0} {
            fail "$where: $key $value $unit is zero"
        }
        set scaled [scale $value [dict get $shifts $unit]]
        if {$scaled < $low || $scaled > $high} {
            fail "$where: $key $value $unit lies outside $low to $high $canonical"
        }
        dict set spec $key $scaled
        dict set lines $key $number
    }

    foreach key [keys] {
        if {![dict exists $spec $key]} {
            fail "$path: no line for key $key"
        }
    }
    lassign [lmap key {output_low output_high supply} {dict get $spec $key}] bottom top supply
    if {!($bottom < $top && $top < $supply)} {
        fail "$path line [dict get $lines output_high]: output_high $top V must lie above\
            output_low $bottom V and below supply $supply V"
    }
    dict set spec lines $lines
    dict set spec path $path
}
